SITE LiftSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.36 ;
END LiftSite
