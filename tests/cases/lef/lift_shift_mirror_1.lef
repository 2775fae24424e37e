MACRO lift_shift_mirror_1
  SIZE 9.12 BY 6.72 ;
END lift_shift_mirror_1
