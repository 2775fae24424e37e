* lift_nand2_1 with a port beyond A B Y VDD VSS, test case
.subckt lift_nand2_1 A B Y VDD VSS stack
X0 Y A stack VSS sg13_lv_nmos w=0.78u l=0.13u pre_layout=0
X1 stack B VSS VSS sg13_lv_nmos w=0.78u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u pre_layout=0
X3 VDD B Y VDD sg13_lv_pmos w=0.5u l=0.13u pre_layout=0
.ends lift_nand2_1
