* lift_shift_mirror_1 lowest converting VDDL, delay and energy per conversion

* STIMULUS
* A 100 kHz square wave on A starts low, so X is read low, high, low, high at the end
* of the four half periods. vlow is the VDDL under test; the search moves it. The
* recent-edge runs at the end start A at either level and change its edges.
.param vlow=0.6
.param half=5u
.param edge=1n
.param first=0 second={vlow} start={half} width={half} period={2*half}

* Tolerances are tightened for femtofarad nodes. With the defaults the VDDH charge of a
* period came out 5% low at typ against a run at a fortieth of the time step.
.option trtol=1 reltol=1e-4 chgtol=1e-16

vc corner 0 {vdd}
vh vddh 0 {vddh}
vl vddl 0 {vlow}
va a 0 pulse({first} {second} {start} {edge} {edge} {width} {period})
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

* STEADY STATE
* The fourth period at the corner's VDDL. The first period starts from the operating
* point, which no later period returns to.
let level = $top/100
alterparam vlow = $&level
reset
tran 2n 45u
let rail = v(vddh)[0]
let level = $top/100
meas tran steady_x1 find v(x) at=34.99u
meas tran steady_x2 find v(x) at=39.99u
meas tran steady_x3 find v(x) at=44.99u
if steady_x1 <= 0.1*rail & steady_x2 >= 0.9*rail & steady_x3 <= 0.1*rail
  let a_mid = level/2
  let x_mid = rail/2
  meas tran steady_rise trig v(a) val=$&a_mid rise=1 td=35u targ v(x) val=$&x_mid rise=1 td=35u
  meas tran steady_fall trig v(a) val=$&a_mid fall=1 td=40u targ v(x) val=$&x_mid fall=1 td=40u
  meas tran steady_h integ i(vh) from=34.9u to=44.9u
  meas tran steady_l integ i(vl) from=34.9u to=44.9u
  let rise_ns = steady_rise*1e9
  let fall_ns = steady_fall*1e9
  let delay_ns = rise_ns
  if fall_ns > rise_ns
    let delay_ns = fall_ns
  end
  let energy_fj = -(rail*steady_h + level*steady_l)/2*1e15
  echo "mirror_steady_rise_ns = $&rise_ns"
  echo "mirror_steady_fall_ns = $&fall_ns"
  echo "mirror_steady_delay_ns = $&delay_ns"
  echo "mirror_steady_energy_fj = $&energy_fj"
end

* RECENT EDGES
* A moves with a 45 ns ramp, the Liberty's slowest input slew of 27 ns (20-80), at the
* corner's VDDL. Each edge is taken from rest (the operating point) and 100 ns after the
* opposite edge, A's crossings of VDDL/2 being 100 ns apart. Before its second edge A
* must have moved X to within 10% of the far rail, or the recent figure is not printed.
* X is also read just before A first moves and must then be within 10% of the rail it
* starts from. Without that read an X held at one rail left the delay measure without a
* crossing, and the error voided every figure of the run.
alterparam edge = 45n
alterparam start = 1u
alterparam period = 100u
set rest_rise = 0
set rest_fall = 0
set recent_rise = 0
set recent_fall = 0

* REST RISE
alterparam first = 0
alterparam second = $&level
alterparam width = 10u
reset
tran 1n 3u
let rail = v(vddh)[0]
let level = $top/100
let a_mid = level/2
let x_mid = rail/2
meas tran x_start find v(x) at=0.99u
meas tran x_before find v(x) at=1.1u
meas tran x_after find v(x) at=2.99u
if x_start <= 0.1*rail & x_after >= 0.9*rail
  meas tran edge_delay trig v(a) val=$&a_mid rise=1 targ v(x) val=$&x_mid rise=1 td=0.99u
  let edge_ns = edge_delay*1e9
  set rest_rise = "$&edge_ns"
end

* RECENT FALL
alterparam first = 0
alterparam second = $&level
alterparam width = 55n
reset
tran 1n 3u
let rail = v(vddh)[0]
let level = $top/100
let a_mid = level/2
let x_mid = rail/2
meas tran x_start find v(x) at=0.99u
meas tran x_before find v(x) at=1.1u
meas tran x_after find v(x) at=2.99u
if x_start <= 0.1*rail & x_before >= 0.9*rail & x_after <= 0.1*rail
  meas tran edge_delay trig v(a) val=$&a_mid fall=1 td=1.1u targ v(x) val=$&x_mid fall=1 td=1.1u
  let edge_ns = edge_delay*1e9
  set recent_fall = "$&edge_ns"
end

* REST FALL
alterparam first = $&level
alterparam second = 0
alterparam width = 10u
reset
tran 1n 3u
let rail = v(vddh)[0]
let level = $top/100
let a_mid = level/2
let x_mid = rail/2
meas tran x_start find v(x) at=0.99u
meas tran x_before find v(x) at=1.1u
meas tran x_after find v(x) at=2.99u
if x_start >= 0.9*rail & x_after <= 0.1*rail
  meas tran edge_delay trig v(a) val=$&a_mid fall=1 targ v(x) val=$&x_mid fall=1 td=0.99u
  let edge_ns = edge_delay*1e9
  set rest_fall = "$&edge_ns"
end

* RECENT RISE
alterparam first = $&level
alterparam second = 0
alterparam width = 55n
reset
tran 1n 3u
let rail = v(vddh)[0]
let level = $top/100
let a_mid = level/2
let x_mid = rail/2
meas tran x_start find v(x) at=0.99u
meas tran x_before find v(x) at=1.1u
meas tran x_after find v(x) at=2.99u
if x_start >= 0.9*rail & x_before <= 0.1*rail & x_after >= 0.9*rail
  meas tran edge_delay trig v(a) val=$&a_mid rise=1 td=1.1u targ v(x) val=$&x_mid rise=1 td=1.1u
  let edge_ns = edge_delay*1e9
  set recent_rise = "$&edge_ns"
end

* FIGURES
* A delay is set only where it was measured, so 0 stands for none.
if $rest_rise > 0
  echo "mirror_rest_rise_ns = $rest_rise"
end
if $recent_rise > 0
  echo "mirror_recent_rise_ns = $recent_rise"
end
if $rest_rise > 0 & $recent_rise > 0
  let ratio = $recent_rise/$rest_rise
  echo "mirror_recent_rise_ratio = $&ratio"
end
if $rest_fall > 0
  echo "mirror_rest_fall_ns = $rest_fall"
end
if $recent_fall > 0
  echo "mirror_recent_fall_ns = $recent_fall"
end
if $rest_fall > 0 & $recent_fall > 0
  let ratio = $recent_fall/$rest_fall
  echo "mirror_recent_fall_ratio = $&ratio"
end
.endc

.end
