* lift_nand2_1 beside sg13g2_nand2_1, same input edge and load

* EDGE AND LOAD
* The ramp and load are those of inv_compare, so the two benches read side by side.
.param slew=450p
.param ramp={slew/0.6}
.param cload=11f

* Tolerances are tightened for femtofarad nets, because the defaults give 10% slew errors on
* fast edges.
.option trtol=1 reltol=1e-4 chgtol=1e-16

* INPUTS
* One ramp drives the switching input of every instance. The other input is held on its own
* source, so neither its gate charge nor its leakage is booked to a cell supply.
vin in 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 41n {vdd} {41n+ramp} 0)
vhigh high 0 {vdd}

* SWITCHING CELLS
vlift_a vdd_lift_a 0 {vdd}
xlift_a in high y_lift_a vdd_lift_a 0 lift_nand2_1
clift_a y_lift_a 0 {cload}

vlift_b vdd_lift_b 0 {vdd}
xlift_b high in y_lift_b vdd_lift_b 0 lift_nand2_1
clift_b y_lift_b 0 {cload}

vkit_a vdd_kit_a 0 {vdd}
xkit_a y_kit_a in high vdd_kit_a 0 sg13g2_nand2_1
ckit_a y_kit_a 0 {cload}

vkit_b vdd_kit_b 0 {vdd}
xkit_b y_kit_b high in vdd_kit_b 0 sg13g2_nand2_1
ckit_b y_kit_b 0 {cload}

* LEAKAGE COPIES
* Each supply feeds one copy in each of the four input states, so its current is the sum of
* the four static states.
vlift_leak vdd_lift_leak 0 {vdd}
xlift_00 0 0 y_lift_00 vdd_lift_leak 0 lift_nand2_1
xlift_01 0 high y_lift_01 vdd_lift_leak 0 lift_nand2_1
xlift_10 high 0 y_lift_10 vdd_lift_leak 0 lift_nand2_1
xlift_11 high high y_lift_11 vdd_lift_leak 0 lift_nand2_1

vkit_leak vdd_kit_leak 0 {vdd}
xkit_00 y_kit_00 0 0 vdd_kit_leak 0 sg13g2_nand2_1
xkit_01 y_kit_01 0 high vdd_kit_leak 0 sg13g2_nand2_1
xkit_10 y_kit_10 high 0 vdd_kit_leak 0 sg13g2_nand2_1
xkit_11 y_kit_11 high high vdd_kit_leak 0 sg13g2_nand2_1

.tran 2p 81n 0 2p

* DELAY
.meas tran lift_a_fall trig v(in) val={vdd/2} rise=1 targ v(y_lift_a) val={vdd/2} fall=1
.meas tran lift_a_rise trig v(in) val={vdd/2} fall=1 targ v(y_lift_a) val={vdd/2} rise=1
.meas tran lift_b_fall trig v(in) val={vdd/2} rise=1 targ v(y_lift_b) val={vdd/2} fall=1
.meas tran lift_b_rise trig v(in) val={vdd/2} fall=1 targ v(y_lift_b) val={vdd/2} rise=1
.meas tran kit_a_fall trig v(in) val={vdd/2} rise=1 targ v(y_kit_a) val={vdd/2} fall=1
.meas tran kit_a_rise trig v(in) val={vdd/2} fall=1 targ v(y_kit_a) val={vdd/2} rise=1
.meas tran kit_b_fall trig v(in) val={vdd/2} rise=1 targ v(y_kit_b) val={vdd/2} fall=1
.meas tran kit_b_rise trig v(in) val={vdd/2} fall=1 targ v(y_kit_b) val={vdd/2} rise=1
.meas tran lift_a_tphl_ps param='lift_a_fall*1e12'
.meas tran lift_a_tplh_ps param='lift_a_rise*1e12'
.meas tran lift_b_tphl_ps param='lift_b_fall*1e12'
.meas tran lift_b_tplh_ps param='lift_b_rise*1e12'
.meas tran kit_a_tphl_ps param='kit_a_fall*1e12'
.meas tran kit_a_tplh_ps param='kit_a_rise*1e12'
.meas tran kit_b_tphl_ps param='kit_b_fall*1e12'
.meas tran kit_b_tplh_ps param='kit_b_rise*1e12'

* The delays are added at zero weight because ngspice's max() passes over a failed first
* argument, and a failed delay must fail the ratio rather than drop out of it.
.meas tran lift_worst param='max(max(lift_a_fall, lift_a_rise), max(lift_b_fall, lift_b_rise)) + 0*(lift_a_fall + lift_a_rise + lift_b_fall + lift_b_rise)'
.meas tran kit_worst param='max(max(kit_a_fall, kit_a_rise), max(kit_b_fall, kit_b_rise)) + 0*(kit_a_fall + kit_a_rise + kit_b_fall + kit_b_rise)'
.meas tran delay_ratio param='lift_worst/kit_worst'

* ENERGY
* Energy drawn from each instance's own VDD source per output transition, the mean of one fall
* and one rise of Y for A switching and for B switching. It holds the load's CV^2 share, the
* cell's own capacitance and the crossover current. Each 40 ns window also holds leakage, under
* 0.1% of the total.
.meas tran lift_a_charge_fall integ i(vlift_a) from=0 to=40n
.meas tran lift_a_charge_rise integ i(vlift_a) from=40n to=80n
.meas tran lift_b_charge_fall integ i(vlift_b) from=0 to=40n
.meas tran lift_b_charge_rise integ i(vlift_b) from=40n to=80n
.meas tran kit_a_charge_fall integ i(vkit_a) from=0 to=40n
.meas tran kit_a_charge_rise integ i(vkit_a) from=40n to=80n
.meas tran kit_b_charge_fall integ i(vkit_b) from=0 to=40n
.meas tran kit_b_charge_rise integ i(vkit_b) from=40n to=80n
.meas tran lift_energy_fj param='-vdd*(lift_a_charge_fall+lift_a_charge_rise+lift_b_charge_fall+lift_b_charge_rise)/4*1e15'
.meas tran kit_energy_fj param='-vdd*(kit_a_charge_fall+kit_a_charge_rise+kit_b_charge_fall+kit_b_charge_rise)/4*1e15'
.meas tran energy_ratio param='lift_energy_fj/kit_energy_fj'

* LEAKAGE
.meas tran lift_static find i(vlift_leak) at=80n
.meas tran kit_static find i(vkit_leak) at=80n
.meas tran lift_leak_pw param='-vdd*lift_static/4*1e12'
.meas tran kit_leak_pw param='-vdd*kit_static/4*1e12'
.meas tran leakage_ratio param='lift_leak_pw/kit_leak_pw'

.end
