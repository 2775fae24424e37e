MACRO lift_tap
  SIZE 0.96 BY 3.36 ;
END lift_tap
