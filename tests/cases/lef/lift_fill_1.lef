MACRO lift_fill_1
  SIZE 0.48 BY 3.36 ;
END lift_fill_1
