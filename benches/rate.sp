* lift_shift_mirror_1 highest converting rate with lift_inv_1 driving A

* STIMULUS
* lift_inv_1 on the corner's VDD drives A, and X carries 10 fF. The inverter's input is a
* square wave with 1 ns edges that starts low, so X starts high and must be within 10% of
* the far VDDH rail just before each of the next 40 input edges (20 periods). The read is
* taken 1% of a half period before the edge.
.param rate=1meg
.param half={0.5/rate}
.param edge=1n

vh vddh 0 {vddh}
vl vddl 0 {vdd}
vin in 0 pulse(0 {vdd} {half} {edge} {edge} {half - edge} {2*half})
xdrive in a vddl 0 lift_inv_1
xdut a x vddl vddh 0 lift_shift_mirror_1
cx x 0 10f

.control
set num_threads=1
set rate_mhz = 0
set slower_converts = 1

foreach mhz 1 3 10 20
  let rate_value = $mhz*1e6
  alterparam rate = $&rate_value
  reset
  let half = 0.5/rate_value
  let stop = 41*half
  let step = half/200
  tran $&step $&stop
  let rail = v(vddh)[0]
  let half = 0.5/($mhz*1e6)

  * Edge k of the input starts at k half periods. X is high before an odd edge and low
  * before an even one.
  let misses = 0
  let edge_index = 2
  while edge_index <= 41
    let at = edge_index*half - half/100
    meas tran x_read find v(x) at=$&at
    let high = edge_index - 2*floor(edge_index/2)
    if high = 0 & x_read > 0.1*rail
      let misses = misses + 1
    end
    if high = 1 & x_read < 0.9*rail
      let misses = misses + 1
    end
    let edge_index = edge_index + 1
  end

  set converts = 0
  if misses = 0
    set converts = 1
  end
  echo "mirror_converts_{$mhz}mhz = $converts"
  if $converts = 1 & $slower_converts = 1
    set rate_mhz = $mhz
  end
  if $converts = 0
    set slower_converts = 0
  end
end

echo "mirror_rate_mhz = $rate_mhz"
.endc

.end
