* lift_tie power-up over supply ramps and output loads

* Sixteen ties share one VDD ramp of {ramp} from 0 V, with every node at 0. HI and LO each carry
* nothing (o), 10 fF (c10), 100 fF (c100) or one sg13g2_inv_1 input (g), in every pairing. A
* gate on LO is the hard case: the inverter's PMOS couples LO towards VDD while VDD rises, and
* LO holds mp's gate. The load inverters run from the same VDD.
.param ramp=10p
vtie vdd_tie 0 pwl(0 0 {ramp} {vdd})

* CASES (name: HI load, LO load)
xtie_o_o hi_o_o lo_o_o vdd_tie 0 lift_tie
xtie_o_c10 hi_o_c10 lo_o_c10 vdd_tie 0 lift_tie
clo_o_c10 lo_o_c10 0 10f
xtie_o_c100 hi_o_c100 lo_o_c100 vdd_tie 0 lift_tie
clo_o_c100 lo_o_c100 0 100f
xtie_o_g hi_o_g lo_o_g vdd_tie 0 lift_tie
xload_lo_o_g out_lo_o_g lo_o_g vdd_tie 0 sg13g2_inv_1
xtie_c10_o hi_c10_o lo_c10_o vdd_tie 0 lift_tie
chi_c10_o hi_c10_o 0 10f
xtie_c10_c10 hi_c10_c10 lo_c10_c10 vdd_tie 0 lift_tie
chi_c10_c10 hi_c10_c10 0 10f
clo_c10_c10 lo_c10_c10 0 10f
xtie_c10_c100 hi_c10_c100 lo_c10_c100 vdd_tie 0 lift_tie
chi_c10_c100 hi_c10_c100 0 10f
clo_c10_c100 lo_c10_c100 0 100f
xtie_c10_g hi_c10_g lo_c10_g vdd_tie 0 lift_tie
chi_c10_g hi_c10_g 0 10f
xload_lo_c10_g out_lo_c10_g lo_c10_g vdd_tie 0 sg13g2_inv_1
xtie_c100_o hi_c100_o lo_c100_o vdd_tie 0 lift_tie
chi_c100_o hi_c100_o 0 100f
xtie_c100_c10 hi_c100_c10 lo_c100_c10 vdd_tie 0 lift_tie
chi_c100_c10 hi_c100_c10 0 100f
clo_c100_c10 lo_c100_c10 0 10f
xtie_c100_c100 hi_c100_c100 lo_c100_c100 vdd_tie 0 lift_tie
chi_c100_c100 hi_c100_c100 0 100f
clo_c100_c100 lo_c100_c100 0 100f
xtie_c100_g hi_c100_g lo_c100_g vdd_tie 0 lift_tie
chi_c100_g hi_c100_g 0 100f
xload_lo_c100_g out_lo_c100_g lo_c100_g vdd_tie 0 sg13g2_inv_1
xtie_g_o hi_g_o lo_g_o vdd_tie 0 lift_tie
xload_hi_g_o out_hi_g_o hi_g_o vdd_tie 0 sg13g2_inv_1
xtie_g_c10 hi_g_c10 lo_g_c10 vdd_tie 0 lift_tie
xload_hi_g_c10 out_hi_g_c10 hi_g_c10 vdd_tie 0 sg13g2_inv_1
clo_g_c10 lo_g_c10 0 10f
xtie_g_c100 hi_g_c100 lo_g_c100 vdd_tie 0 lift_tie
xload_hi_g_c100 out_hi_g_c100 hi_g_c100 vdd_tie 0 sg13g2_inv_1
clo_g_c100 lo_g_c100 0 100f
xtie_g_g hi_g_g lo_g_g vdd_tie 0 lift_tie
xload_hi_g_g out_hi_g_g hi_g_g vdd_tie 0 sg13g2_inv_1
xload_lo_g_g out_lo_g_g lo_g_g vdd_tie 0 sg13g2_inv_1

.tran 1n {ramp+30u} 0 10n uic

* HI is timed at 90% of VDD from the end of the ramp, and LO is read 20 us after it.
.meas tran hi_at_o_o when v(hi_o_o)={0.9*vdd} rise=1
.meas tran hi_at_o_c10 when v(hi_o_c10)={0.9*vdd} rise=1
.meas tran hi_at_o_c100 when v(hi_o_c100)={0.9*vdd} rise=1
.meas tran hi_at_o_g when v(hi_o_g)={0.9*vdd} rise=1
.meas tran hi_at_c10_o when v(hi_c10_o)={0.9*vdd} rise=1
.meas tran hi_at_c10_c10 when v(hi_c10_c10)={0.9*vdd} rise=1
.meas tran hi_at_c10_c100 when v(hi_c10_c100)={0.9*vdd} rise=1
.meas tran hi_at_c10_g when v(hi_c10_g)={0.9*vdd} rise=1
.meas tran hi_at_c100_o when v(hi_c100_o)={0.9*vdd} rise=1
.meas tran hi_at_c100_c10 when v(hi_c100_c10)={0.9*vdd} rise=1
.meas tran hi_at_c100_c100 when v(hi_c100_c100)={0.9*vdd} rise=1
.meas tran hi_at_c100_g when v(hi_c100_g)={0.9*vdd} rise=1
.meas tran hi_at_g_o when v(hi_g_o)={0.9*vdd} rise=1
.meas tran hi_at_g_c10 when v(hi_g_c10)={0.9*vdd} rise=1
.meas tran hi_at_g_c100 when v(hi_g_c100)={0.9*vdd} rise=1
.meas tran hi_at_g_g when v(hi_g_g)={0.9*vdd} rise=1
.meas tran lo_end_o_o find v(lo_o_o) at={ramp+20u}
.meas tran lo_end_o_c10 find v(lo_o_c10) at={ramp+20u}
.meas tran lo_end_o_c100 find v(lo_o_c100) at={ramp+20u}
.meas tran lo_end_o_g find v(lo_o_g) at={ramp+20u}
.meas tran lo_end_c10_o find v(lo_c10_o) at={ramp+20u}
.meas tran lo_end_c10_c10 find v(lo_c10_c10) at={ramp+20u}
.meas tran lo_end_c10_c100 find v(lo_c10_c100) at={ramp+20u}
.meas tran lo_end_c10_g find v(lo_c10_g) at={ramp+20u}
.meas tran lo_end_c100_o find v(lo_c100_o) at={ramp+20u}
.meas tran lo_end_c100_c10 find v(lo_c100_c10) at={ramp+20u}
.meas tran lo_end_c100_c100 find v(lo_c100_c100) at={ramp+20u}
.meas tran lo_end_c100_g find v(lo_c100_g) at={ramp+20u}
.meas tran lo_end_g_o find v(lo_g_o) at={ramp+20u}
.meas tran lo_end_g_c10 find v(lo_g_c10) at={ramp+20u}
.meas tran lo_end_g_c100 find v(lo_g_c100) at={ramp+20u}
.meas tran lo_end_g_g find v(lo_g_g) at={ramp+20u}

* The worst case of each. The measures are added at zero weight because ngspice's max() passes
* over a failed first argument, and a case that never settles must fail the figure.
.meas tran hi_latest param='max(hi_at_o_o, max(hi_at_o_c10, max(hi_at_o_c100, max(hi_at_o_g, max(hi_at_c10_o, max(hi_at_c10_c10, max(hi_at_c10_c100, max(hi_at_c10_g, max(hi_at_c100_o, max(hi_at_c100_c10, max(hi_at_c100_c100, max(hi_at_c100_g, max(hi_at_g_o, max(hi_at_g_c10, max(hi_at_g_c100, hi_at_g_g)))))))))))))))'
.meas tran hi_sum param='hi_at_o_o + hi_at_o_c10 + hi_at_o_c100 + hi_at_o_g + hi_at_c10_o + hi_at_c10_c10 + hi_at_c10_c100 + hi_at_c10_g + hi_at_c100_o + hi_at_c100_c10 + hi_at_c100_c100 + hi_at_c100_g + hi_at_g_o + hi_at_g_c10 + hi_at_g_c100 + hi_at_g_g'
.meas tran hi_settle_us param='(max(hi_latest - ramp, 0) + 0*hi_sum)*1e6'
.meas tran lo_highest param='max(abs(lo_end_o_o), max(abs(lo_end_o_c10), max(abs(lo_end_o_c100), max(abs(lo_end_o_g), max(abs(lo_end_c10_o), max(abs(lo_end_c10_c10), max(abs(lo_end_c10_c100), max(abs(lo_end_c10_g), max(abs(lo_end_c100_o), max(abs(lo_end_c100_c10), max(abs(lo_end_c100_c100), max(abs(lo_end_c100_g), max(abs(lo_end_g_o), max(abs(lo_end_g_c10), max(abs(lo_end_g_c100), abs(lo_end_g_g))))))))))))))))'
.meas tran lo_sum param='abs(lo_end_o_o) + abs(lo_end_o_c10) + abs(lo_end_o_c100) + abs(lo_end_o_g) + abs(lo_end_c10_o) + abs(lo_end_c10_c10) + abs(lo_end_c10_c100) + abs(lo_end_c10_g) + abs(lo_end_c100_o) + abs(lo_end_c100_c10) + abs(lo_end_c100_c100) + abs(lo_end_c100_g) + abs(lo_end_g_o) + abs(lo_end_g_c10) + abs(lo_end_g_c100) + abs(lo_end_g_g)'
.meas tran lo_share param='(lo_highest + 0*lo_sum)/vdd'

.end
