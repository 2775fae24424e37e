* lift_shift_mirror_1 standby current, settled states and VDDL off

* STATES
* A is low, high and low again for 20 us each. The figure takes the high state and the
* second low state, each averaged over its last microsecond, so both follow a real
* transition. The first low state only sets up the cell from the operating point.
.param state=20u
.param edge=1n

* Tolerances are tightened for femtofarad nodes, as in benches/convert.sp.
.option trtol=1 reltol=1e-4 chgtol=1e-16

vh vddh 0 {vddh}
vl vddl 0 {vdd}
va a 0 pwl(0 0 {state} 0 {state+edge} {vdd} {2*state} {vdd} {2*state+edge} 0)
xdut a x vddl vddh 0 lift_shift_mirror_1
cx x 0 5f

* VDDL OFF
* A second copy has VDDL and A at 0 with VDDH up, as at power-up of the high domain.
vh_off vddh_off 0 {vddh}
vl_off vddl_off 0 0
xoff 0 x_off vddl_off vddh_off 0 lift_shift_mirror_1
cx_off x_off 0 5f

.control
set num_threads=1
tran 2n 60u

let rail = v(vddh)[0]
meas tran x_high min v(x) from=39u to=40u
meas tran x_low max v(x) from=59u to=60u

* The state currents are measured only once X has settled within 10% of the right
* rail, so a state that is not reached leaves mirror_idd_na without a value.
let settled = 0
if x_high >= 0.9*rail
  meas tran h_high avg i(vh) from=39u to=40u
  meas tran l_high avg i(vl) from=39u to=40u
  let settled = settled + 1
end
if x_low <= 0.1*rail
  meas tran h_low avg i(vh) from=59u to=60u
  meas tran l_low avg i(vl) from=59u to=60u
  let settled = settled + 1
end
echo "states_settled = $&settled"
if settled = 2
  let high_na = -(h_high + l_high)*1e9
  let low_na = -(h_low + l_low)*1e9
  let mirror_idd_na = high_na
  if low_na > high_na
    let mirror_idd_na = low_na
  end
  echo "mirror_high_idd_na = $&high_na"
  echo "mirror_low_idd_na = $&low_na"
  echo "mirror_idd_na = $&mirror_idd_na"
end

meas tran h_off avg i(vh_off) from=59u to=60u
meas tran l_off avg i(vl_off) from=59u to=60u
let off_na = -(h_off + l_off)*1e9
echo "mirror_off_idd_na = $&off_na"
meas tran mirror_off_x_v find v(x_off) at=60u
.endc

.end
