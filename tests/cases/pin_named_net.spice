* shifter front end whose inner node took the input pin's name in another case
.SUBCKT named_front A X VDD VSS
xm1 a A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm2 X a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
