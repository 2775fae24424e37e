MACRO lift_fill_4
  SIZE 1.92 BY 3.36 ;
END lift_fill_4
