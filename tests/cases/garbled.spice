* garbled netlist
.SUBCKT garbled A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=0.52u l=0.13u
this line means nothing
.ENDS
