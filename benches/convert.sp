* lift_shift_mirror_1 lowest converting VDDL, delay and energy per conversion

* STIMULUS
* A 100 kHz square wave on A starts low, so X is read low, high, low, high at the end
* of the four half periods. vlow is the VDDL under test; the search moves it.
.param vlow=0.6
.param half=5u
.param edge=1n

* Tolerances are tightened for femtofarad nodes. With the defaults the VDDH charge of a
* period came out 5% low at typ against a run at a fortieth of the time step.
.option trtol=1 reltol=1e-4 chgtol=1e-16

vc corner 0 {vdd}
vh vddh 0 {vddh}
vl vddl 0 {vlow}
va a 0 pulse(0 {vlow} {half} {edge} {edge} {half} {2*half})
xdut a x vddl vddh 0 lift_shift_mirror_1
cx x 0 5f

.control
set num_threads=1

* SEARCH
* VDDL in steps of 10 mV: 0.05 V is taken to fail, the corner's VDDL must convert.
* The figure is printed only when the result converts again and 10 mV below fails, so a
* cell that still converts at 0.05 V gets no figure.
* Phases: 0 the corner's VDDL, 1 bisection, 2 the result again, 3 10 mV below it.
* Vectors belong to the plot of one run, so the state lives in shell variables.
op
let corner_steps = floor(v(corner)*100 + 0.5)
set top = "$&corner_steps"
set low = 5
set high = $top
set phase = 0
set runs = 0
set top_converts = 0
set result_converts = 0
set below_converts = 1

while $phase < 4
  if $phase = 0
    set k = $top
  end
  if $phase = 1
    let middle = floor(($low + $high)/2)
    set k = "$&middle"
  end
  if $phase = 2
    set k = $high
  end
  if $phase = 3
    let below = $high - 1
    set k = "$&below"
  end
  let level = $k/100
  alterparam vlow = $&level
  reset
  tran 2n 20u
  let count = $runs + 1
  set runs = "$&count"
  let rail = v(vddh)[0]
  let level = $k/100

  meas tran x1 find v(x) at=4.99u
  meas tran x2 find v(x) at=9.99u
  meas tran x3 find v(x) at=14.99u
  meas tran x4 find v(x) at=19.99u
  set converts = 0
  if x1 <= 0.1*rail & x2 >= 0.9*rail & x3 <= 0.1*rail & x4 >= 0.9*rail
    set converts = 1
  end

  * DELAY AND ENERGY AT THE CORNER'S VDDL
  if $phase = 0
    set top_converts = $converts
    if $converts = 1
      let a_mid = level/2
      let x_mid = rail/2
      meas tran rise_delay trig v(a) val=$&a_mid rise=1 targ v(x) val=$&x_mid rise=1 td=5u
      meas tran fall_delay trig v(a) val=$&a_mid fall=1 targ v(x) val=$&x_mid fall=1 td=10u
      meas tran charge_h integ i(vh) from=4.9u to=14.9u
      meas tran charge_l integ i(vl) from=4.9u to=14.9u
      let rise_ns = rise_delay*1e9
      let fall_ns = fall_delay*1e9
      let delay_ns = rise_ns
      if fall_ns > rise_ns
        let delay_ns = fall_ns
      end
      let energy_fj = -(rail*charge_h + level*charge_l)/2*1e15
      echo "mirror_rise_ns = $&rise_ns"
      echo "mirror_fall_ns = $&fall_ns"
      echo "mirror_delay_ns = $&delay_ns"
      echo "mirror_energy_fj = $&energy_fj"
    end
  end

  * NEXT PHASE
  if $phase = 3
    set below_converts = $converts
    set phase = 4
  end
  if $phase = 2
    set result_converts = $converts
    set phase = 3
  end
  if $phase = 1
    if $converts = 1
      set high = $k
    else
      set low = $k
    end
  end
  if $phase = 0
    set phase = 1
    if $converts = 0
      set phase = 4
    end
  end
  if $phase = 1
    if $high - $low <= 1
      set phase = 2
    end
  end
end

echo "convert_runs = $runs"
echo "convert_top = $top_converts"
if $top_converts = 1
  let found = $high/100
  let below_level = ($high - 1)/100
  echo "convert_result_converts = $result_converts"
  echo "convert_below_converts = $below_converts"
  echo "convert_below_v = $&below_level"
  if $result_converts = 1 & $below_converts = 0
    echo "mirror_vddl_min_v = $&found"
  end
end
.endc

.end
