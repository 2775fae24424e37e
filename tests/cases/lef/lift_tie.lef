MACRO lift_tie
  SIZE 1.92 BY 3.36 ;
END lift_tie
