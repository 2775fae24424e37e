* lift_inv_1 beside sg13g2_inv_1, same input edge and load

* EDGE AND LOAD
* 11 fF is four inputs of either cell (2.7 to 2.9 fF each, Miller charge included), so FO4.
* 450 ps (20-80%) is about what both cells give into it at the typical corner (410 to 490 ps).
* Both are kept at the slow corner, where the ramp is sharp against 5 ns delays.
.param slew=450p
.param ramp={slew/0.6}
.param cload=11f

* Tolerances are tightened for femtofarad nets, because the defaults give 10% slew errors on
* fast edges.
.option trtol=1 reltol=1e-4 chgtol=1e-16

* SWITCHING CELLS
vin a 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 41n {vdd} {41n+ramp} 0)

vlift vdd_lift 0 {vdd}
xlift a y_lift vdd_lift 0 lift_inv_1
clift y_lift 0 {cload}

vkit vdd_kit 0 {vdd}
xkit y_kit a vdd_kit 0 sg13g2_inv_1
ckit y_kit 0 {cload}

* LEAKAGE COPIES
* Each supply feeds one copy held at A = 0 and one at A = 1, so its current is the sum of the
* two static states. A .dc beside the .tran would lose its measures in batch mode.
vhigh high 0 {vdd}

vlift_leak vdd_lift_leak 0 {vdd}
xlift_low 0 y_lift_low vdd_lift_leak 0 lift_inv_1
xlift_high high y_lift_high vdd_lift_leak 0 lift_inv_1

vkit_leak vdd_kit_leak 0 {vdd}
xkit_low y_kit_low 0 vdd_kit_leak 0 sg13g2_inv_1
xkit_high y_kit_high high vdd_kit_leak 0 sg13g2_inv_1

.tran 2p 81n 0 2p

* DELAY
.meas tran lift_fall trig v(a) val={vdd/2} rise=1 targ v(y_lift) val={vdd/2} fall=1
.meas tran lift_rise trig v(a) val={vdd/2} fall=1 targ v(y_lift) val={vdd/2} rise=1
.meas tran kit_fall trig v(a) val={vdd/2} rise=1 targ v(y_kit) val={vdd/2} fall=1
.meas tran kit_rise trig v(a) val={vdd/2} fall=1 targ v(y_kit) val={vdd/2} rise=1
.meas tran lift_tphl_ps param='lift_fall*1e12'
.meas tran lift_tplh_ps param='lift_rise*1e12'
.meas tran kit_tphl_ps param='kit_fall*1e12'
.meas tran kit_tplh_ps param='kit_rise*1e12'
* The delays are added at zero weight because ngspice's max() passes over a failed first
* argument, and a failed delay must fail the ratio rather than drop out of it.
.meas tran delay_ratio param='(max(lift_fall, lift_rise) + 0*(lift_fall + lift_rise))/(max(kit_fall, kit_rise) + 0*(kit_fall + kit_rise))'

* ENERGY
* Energy drawn from the cell's own VDD source per output transition, the mean of one fall and
* one rise of Y. It holds the load's CV^2 share, the cell's own capacitance and the crossover
* current. Each 40 ns window also holds leakage, under 0.1% of the total.
.meas tran lift_charge_fall integ i(vlift) from=0 to=40n
.meas tran lift_charge_rise integ i(vlift) from=40n to=80n
.meas tran kit_charge_fall integ i(vkit) from=0 to=40n
.meas tran kit_charge_rise integ i(vkit) from=40n to=80n
.meas tran lift_energy_fj param='-vdd*(lift_charge_fall+lift_charge_rise)/2*1e15'
.meas tran kit_energy_fj param='-vdd*(kit_charge_fall+kit_charge_rise)/2*1e15'
.meas tran energy_ratio param='lift_energy_fj/kit_energy_fj'

* LEAKAGE
.meas tran lift_static find i(vlift_leak) at=80n
.meas tran kit_static find i(vkit_leak) at=80n
.meas tran lift_leak_pw param='-vdd*lift_static/2*1e12'
.meas tran kit_leak_pw param='-vdd*kit_static/2*1e12'
.meas tran leakage_ratio param='lift_leak_pw/kit_leak_pw'

.end
