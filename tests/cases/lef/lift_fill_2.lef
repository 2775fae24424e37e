MACRO lift_fill_2
  SIZE 0.96 BY 3.36 ;
END lift_fill_2
