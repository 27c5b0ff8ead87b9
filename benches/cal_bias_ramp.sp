TROCA bias alone through a supply ramp, for the calibration run that starts at its 90 % point

* The supply rises from 0 to vdd in ramp, as in the calibration deck. The bias core's
* nodes are printed lead before the 90 % point, where that run starts.
.param ramp=1m lead=150n
.csparam ramp={ramp}
.csparam lead={lead}
vvdd vdd 0 pwl(0 0 {ramp} {vdd})

xdut vdd 0 ia ib troca_bias

* OTA BIAS LOADS
* Each output sinks from a diode-connected PMOS like the OTA's, through a 0 V ammeter, as
* on the start-up bench.
vsa vdd la 0
vsb vdd lb 0
xla ga ga la vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb gb gb lb vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rla ga ia 1
rlb gb ib 1

.control
set num_threads=1
save v(vdd) v(xdut.vn) v(xdut.vp) v(xdut.kick) i(vsa) i(vsb)
let failures = 0
let stop = 1.04 * ramp
let step = ramp / 2000
tran $&step $&stop 0 $&step

* START AND TRACKING
* The bias counts as started once both outputs carry 5 uA, as on the start-up bench.
let ia = i(vsa) * 1e6
let ib = i(vsb) * 1e6
let least = ia * (ia lt ib) + ib * (ib le ia)
let t_start = -1
meas tran t_start when least=5 rise=1
let t90 = 0.9 * ramp
let start_us = (t_start - t90) * 1e6
let level = -10
meas tran level find v(vdd) at=$&t_start
if t_start lt 0 or level lt -5
  let failures = failures + 1
end
let start_v = level
echo "start_after_90_us = $&start_us"
echo "start_supply_v = $&start_v"

let n = 0
foreach share 0.5 0.9 1.0 1.04
  let at = $share * ramp
  let level = -10
  meas tran level find ia at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let current = level
  let level = -10
  meas tran level find ib at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let current_b = level
  let level = -10
  meas tran level find v(vdd) at=$&at
  if level lt -5
    let failures = failures + 1
  end
  echo "point share $share vdd_v $&level ibias_a_ua $&current ibias_b_ua $&current_b"
end

* NODES WHERE THE CALIBRATION RUN STARTS
let at = t90 - lead
foreach node vn vp kick
  let level = -10
  meas tran level find v(xdut.$node) at=$&at
  if level lt -5
    let failures = failures + 1
  end
  echo "restart_$node = $&level"
end
if failures gt 0
  echo "ERROR: $&failures measures found nothing"
end
echo "measure_failures = $&failures"
.endc
.end
