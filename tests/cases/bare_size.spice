* inverter whose sizes lost their unit
.SUBCKT bare_inv A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=0.52 l=0.13 ng=1
xmp Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
