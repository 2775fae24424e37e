MACRO lift_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.36 ;
  SITE LiftSite ;
END lift_inv_1
