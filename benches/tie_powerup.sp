* lift_tie power-up on a fast supply ramp

* VDD rises from 0 in 10 ps with every node at 0. HI carries 100 fF, about forty gate inputs,
* and LO nothing, the load with which LO is coupled highest through the PMOS gate and HI
* rises slowest.
vtie vdd_tie 0 pwl(0 0 10p {vdd})
xtie hi lo vdd_tie 0 lift_tie
chi hi 0 100f

.tran 1n 20u 0 10n uic

* HI is judged at 90% of VDD and LO at the end of the window, as a share of VDD.
.meas tran hi_settle when v(hi)={0.9*vdd} rise=1
.meas tran hi_settle_us param='hi_settle*1e6'
.meas tran lo_end find v(lo) at=20u
.meas tran lo_share param='abs(lo_end)/vdd'

.end
