MACRO lift_tap
  CLASS CORE WELLTAP ;
  SIZE 0.96 BY 3.36 ;
  SITE LiftSite ;
END lift_tap
