* lift_nand2_1 in the form signoff extract writes, test case
.subckt lift_nand2_1 A B Y VDD VSS
X0 Y A a_stack VSS sg13_lv_nmos ad=0.2652p pd=2.24u as=0.1404p ps=0.36u w=0.78u l=0.13u pre_layout=0
X1 a_stack B VSS VSS sg13_lv_nmos ad=0.1404p pd=0.36u as=0.2652p ps=2.24u w=0.78u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X3 VDD B Y VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.095p ps=0.88u
+ w=0.5u l=0.13u pre_layout=0
Cw0 A VSS 1.1e-16
Cw1 B VSS 1.2e-16
Cw2 A Y 9.5e-17
Cw3 B Y 8.7e-17
Cw4 VDD Y 1.4e-16
Cw5 VSS Y 1.1e-16
.ends lift_nand2_1
