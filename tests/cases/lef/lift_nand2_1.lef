MACRO lift_nand2_1
  SIZE 1.92 BY 3.36 ;
END lift_nand2_1
