* lift_inv_1 FO4 delay, second simulation beside cells/inv/sizing.py
.lib cornerMOSlv.lib mos_tt
.temp 25
.option num_threads=1
VDD vdd 0 0.6
VIN in 0 pwl(0 0 1n 0 1.1n 0.6 5n 0.6 5.1n 0)
* driver
XP0 a in vdd vdd sg13_lv_pmos w=0.93u l=0.13u ng=1
XN0 a in 0 0 sg13_lv_nmos w=0.70u l=0.13u ng=1
* device under test
XP1 y a vdd vdd sg13_lv_pmos w=0.93u l=0.13u ng=1
XN1 y a 0 0 sg13_lv_nmos w=0.70u l=0.13u ng=1
* four loads
XP2 o2 y vdd vdd sg13_lv_pmos w=0.93u l=0.13u ng=1
XN2 o2 y 0 0 sg13_lv_nmos w=0.70u l=0.13u ng=1
XP3 o3 y vdd vdd sg13_lv_pmos w=0.93u l=0.13u ng=1
XN3 o3 y 0 0 sg13_lv_nmos w=0.70u l=0.13u ng=1
XP4 o4 y vdd vdd sg13_lv_pmos w=0.93u l=0.13u ng=1
XN4 o4 y 0 0 sg13_lv_nmos w=0.70u l=0.13u ng=1
XP5 o5 y vdd vdd sg13_lv_pmos w=0.93u l=0.13u ng=1
XN5 o5 y 0 0 sg13_lv_nmos w=0.70u l=0.13u ng=1
.tran 0.5p 9n
.meas tran tplh trig v(a) val=0.3 fall=1 targ v(y) val=0.3 rise=1
.meas tran tphl trig v(a) val=0.3 rise=1 targ v(y) val=0.3 fall=1
.end
