troca bias: start-up from 10 us and 1 ms supply ramps

* SUPPLY RAMP THROUGH 10 OHM
.param tramp = 10u
vramp vsrc 0 pwl(0 0 {tramp} {vdd})
rsrc vsrc vdd 10
cdec vdd 0 100p   $ supply decoupling estimate

xdut vdd 0 ia ib troca_bias

* OTA BIAS LOADS
* Each output sinks from a diode-connected PMOS like the OTA's, through a 0 V
* ammeter.
vsa vdd la 0
vsb vdd lb 0
xla ga ga la vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb gb gb lb vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rla ga ia 1
rlb gb ib 1

.control
set num_threads=1
save vdd i(vsa) i(vsb) i(vramp)
* 10 US RAMP
tran 10n 40u
let vfinal = v(vdd)[length(v(vdd)) - 1]
let v90 = 0.9 * vfinal
let t90 = -1
let ta = -1
let tb = -1
meas tran t90 when v(vdd)=v90 rise=1
meas tran ta when i(vsa)=5u cross=last
meas tran tb when i(vsb)=5u cross=last
let ia_end = i(vsa)[length(i(vsa)) - 1]
let ib_end = i(vsb)[length(i(vsb)) - 1]
let itot_end = -i(vramp)[length(i(vramp)) - 1]
if t90 > 0 & ta > 0 & tb > 0 & ia_end > 5u & ib_end > 5u
  let tlast = ta
  if tb > ta
    let tlast = tb
  end
  let start10 = 1e6 * (tlast - t90)
  if start10 < 0
    let start10 = 0
  end
else
  echo "10 us ramp: no start, t90 ta tb =" $&t90 $&ta $&tb
  let start10 = 1000
end
let ibias = 1e6 * ia_end
let ibias_b = 1e6 * ib_end
let supply = 1e6 * itot_end

* The next run opens a new plot, so the first run's figures are kept as strings.
set first_start = "$&start10"
set first_ibias = "$&ibias"
set first_ibias_b = "$&ibias_b"
set first_supply = "$&supply"

* 1 MS RAMP
alterparam tramp = 1m
reset
tran 200n 1.04m
let vfinal = v(vdd)[length(v(vdd)) - 1]
let v90 = 0.9 * vfinal
let t90 = -1
let ta = -1
let tb = -1
meas tran t90 when v(vdd)=v90 rise=1
meas tran ta when i(vsa)=5u cross=last
meas tran tb when i(vsb)=5u cross=last
let ia_end = i(vsa)[length(i(vsa)) - 1]
let ib_end = i(vsb)[length(i(vsb)) - 1]
if t90 > 0 & ta > 0 & tb > 0 & ia_end > 5u & ib_end > 5u
  let tlast = ta
  if tb > ta
    let tlast = tb
  end
  let start1m = 1e6 * (tlast - t90)
  if start1m < 0
    let start1m = 0
  end
else
  echo "1 ms ramp: no start, t90 ta tb =" $&t90 $&ta $&tb
  let start1m = 1000
end

let start10 = $first_start
let start = start10
if start1m > start
  let start = start1m
end
echo "start_time_us = $&start"
echo "start_time_10us_us = $&start10"
echo "start_time_1ms_us = $&start1m"
echo "ibias_ua = $first_ibias"
echo "ibias_b_ua = $first_ibias_b"
echo "supply_ua = $first_supply"
.endc

.end
