MACRO lift_shift_mirror_1
  CLASS CORE ;
  SIZE 9.12 BY 6.72 ;
  SITE LiftSite ;
END lift_shift_mirror_1
