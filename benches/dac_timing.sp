TROCA stage A: DAC drive against the amplify phase for decisions at a threshold

.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* side 1 searches the upper threshold, side -1 the lower one
.param period=100n code=32 side=1
.include $ROOT/benches/fixture.sp
.options klu

* INPUT
* Cycles alternate between an input far on the other side, so that the latches hold the
* opposite decision, and an input at the threshold that a binary search drives to the
* comparator's trip point. Input k is set at the start of A's sampling phase at
* (k + 4.5) period and decided at (k + 5) period; the near inputs have k odd.
vinc inc 0 0.9
vpat pat 0 pulse(-0.3 0.125 549.5n 1n 1n 99n 200n)
einp inp_source inc pat acc {0.5*side}
einn inn_source inc pat acc {-0.5*side}
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* SEARCH
* The near input is side (125 mV - acc). After each near decision acc moves by the step
* against it, and the steps shrink by 0.6 from 8 mV, from 7.5 mV inside the threshold.
vstep step 0 pwl(0 0 620.0n 0 621.0n 0.008 630.0n 0.008 631.0n 0 820.0n 0 821.0n 0.0048 830.0n 0.0048
+ 831.0n 0 1020.0n 0 1021.0n 0.00288 1030.0n 0.00288 1031.0n 0 1220.0n 0 1221.0n 0.001728 1230.0n 0.001728
+ 1231.0n 0 1420.0n 0 1421.0n 0.0010368 1430.0n 0.0010368 1431.0n 0 1620.0n 0 1621.0n 0.00062208 1630.0n 0.00062208
+ 1631.0n 0 1820.0n 0 1821.0n 0.000373248 1830.0n 0.000373248 1831.0n 0 2020.0n 0 2021.0n 0.000223949 2030.0n 0.000223949
+ 2031.0n 0 2220.0n 0 2221.0n 0.000134369 2230.0n 0.000134369 2231.0n 0 2420.0n 0 2421.0n 8.06216e-05 2430.0n 8.06216e-05
+ 2431.0n 0 2620.0n 0 2621.0n 4.83729e-05 2630.0n 4.83729e-05 2631.0n 0 2820.0n 0 2821.0n 2.90238e-05 2830.0n 2.90238e-05
+ 2831.0n 0 3020.0n 0 3021.0n 1.74143e-05 3030.0n 1.74143e-05 3031.0n 0 3220.0n 0 3221.0n 1.04486e-05 3230.0n 1.04486e-05
+ 3231.0n 0 3420.0n 0 3421.0n 6.26913e-06 3430.0n 6.26913e-06 3431.0n 0 3620.0n 0 3621.0n 3.76148e-06 3630.0n 3.76148e-06
+ 3631.0n 0)
bacc 0 acc i = 0.1p * v(step) / 10n * ({(1+side)/2} * (2 * v(a_hi) - v(vdd)) + {(1-side)/2} * (v(vdd) - 2 * v(a_lo))) / v(vdd)
cacc acc 0 0.1p
racc acc 0 1T
.ic v(acc)=7.5m

* CONTROLS
* A samples the input every cycle, no calibration, trim code 32 on both stages
vsel sel_source 0 {vdd}
xbsel sel_source 0 0 vdd vdd sel_in sky130_fd_sc_hd__buf_2
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vt5 trim5_source 0 {vdd*bit(code, 5)}
vt4 trim4_source 0 {vdd*bit(code, 4)}
vt3 trim3_source 0 {vdd*bit(code, 3)}
vt2 trim2_source 0 {vdd*bit(code, 2)}
vt1 trim1_source 0 {vdd*bit(code, 1)}
vt0 trim0_source 0 {vdd*bit(code, 0)}
xbt5 trim5_source 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbt4 trim4_source 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbt3 trim3_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbt2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbt1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbt0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

* LOOP
xloop vdd 0 clk vinp vinn refp refn vcm sel_in 0 0 0
+ trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 0 0 0 0
+ a_hi a_lo b_hi b_lo troca_loop

.control
save v(xloop.p1) v(xloop.p2eb) v(xloop.xsa.xmdac.dacp_b) v(xloop.xsa.xmdac.dacm_b)
+ v(xloop.xsa.xmdac.dacz_b) v(a_hi) v(a_lo) v(vinp) v(vinn) v(xloop.aoutp) v(xloop.aoutn)
tran 1n 3750n
let vd = v(vinp) - v(vinn)
let va = v(xloop.aoutp) - v(xloop.aoutn)
let dd = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
let on_p = v(xloop.xsa.xmdac.dacp_b) lt 0.9
let on_m = v(xloop.xsa.xmdac.dacm_b) lt 0.9
let on_z = v(xloop.xsa.xmdac.dacz_b) lt 0.9
let failures = 0
let worst = -1
let k = 1
while k < 32
  let t0 = (k + 5) * 100n - 3n
  let t1 = t0 + 40n
  let tpa = -1
  meas tran tpa when v(xloop.p1)=0.9 rise=1 from=$&t0
  let tstb = -1
  meas tran tstb when v(xloop.p2eb)=0.9 rise=1 from=$&t0
  if tpa lt 0 or tstb lt 0
    let failures = failures + 1
  end

* the last edge of any DAC drive in the amplify phase, as the last time point at which
* a drive differs from its state at t1; a drive that does not change has none
  let last = 0
  foreach drive on_p on_m on_z
    let state = 0
    meas tran state find $drive at=$&t1
    let differs = (time ge t0) * (time le t1) * ($drive ne state)
    let tl = vecmax(time * differs)
    if tl gt last
      let last = tl
    end
  end
  if last le 0
    let failures = failures + 1
  end
  let at = t0 - 10n
  let vin = 0
  meas tran vin find vd at=$&at
  let vin = vin * 1000
  let at = tpa + 45n
  let out = 0
  meas tran out find va at=$&at
  let dec = 0
  meas tran dec find dd at=$&at
  let rest = (out * 1000 - 2 * vin)
  let after_pa = (last - tpa) * 1e9
  let after_strobe = (last - tstb) * 1e9
  let pa_after_strobe = (tpa - tstb) * 1e9
  echo "case $&k input_mv $&vin pa_after_strobe_ns $&pa_after_strobe dac_after_strobe_ns $&after_strobe dac_after_pa_ns $&after_pa decision $&dec out_minus_2in_mv $&rest"
  if after_pa gt worst
    let worst = after_pa
  end
  let k = k + 2
end
echo "dac_after_pa_ns = $&worst"
echo "measure_failures = $&failures"
.endc
.end
