MACRO lift_inv_1
  SIZE 1.44 BY 3.36 ;
END lift_inv_1
