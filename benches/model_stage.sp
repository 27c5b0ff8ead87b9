TROCA model parameters: stage gain, DAC step, offset and calibration residues at two trim codes, settling

.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* Stage A samples the input every cycle and is loaded by stage B, as in the stage bench.
* Each amplification gives out = G in - D VD + offset, fitted over five cycles a code.
* After four cycles of warm-up at code_low the fits take cycles 4 to 8, both stages take
* the calibration sample in cycles 8 and 9, and the residues come out in cycles 9 and 10.
* The trim word changes to code_high in cycle 11, whose amplifications are lost, and
* cycles 12 to 18 repeat the fits and residues. Cycle c starts at the rising edge at
* (c + 1) period. From cycle 19 on, the clock runs at half rate for three cycles, which
* repeat the inputs of cycles 12 to 14.
.param period=100n code_low=16 code_high=32
.param half_start={20*period}
.csparam code_low={code_low}
.csparam code_high={code_high}
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver. Plain
* trapezoidal integration rings from one time point to the next at the largest step,
* by up to 30 uV on B's output, which is more than the settling error at tt, so xmu
* damps it (OTA notes, trapezoidal ringing in the settle deck). It also runs faster.
.options klu xmu=0.4

* INPUT
* Half the differential input, set at the start of A's sampling phase for A's next
* amplification. Each fit sees decisions of 0 from -0.1 to 0.1 V and decisions of +1
* and -1 in both stages, at the stage bench's amplitudes. With one sign of non-zero
* decision only, that point's settling error goes into VD, and B's cal_check at ss_cold
* read 0.2 mV higher. What A samples in cycles 8, 9, 16 and 17 is the calibration
* sample, whatever the input. B's output moves by up to 50 uV with the input that A
* samples during B's amplify phase, so the half-rate cycles see the steps of cycles 12
* to 15 at the same points of the cycle.
.func mid(c) {(c + 1.5)*period}
.func half_mid(h) {half_start + (2*h + 1)*period}
vinc inc 0 0.9
vinh inp_source inc pwl(0 0 {mid(2)} 0 {mid(2)+1n} 0.05
+ {mid(3)} 0.05 {mid(3)+1n} -0.05 {mid(4)} -0.05 {mid(4)+1n} 0.1 {mid(5)} 0.1 {mid(5)+1n} -0.1
+ {mid(6)} -0.1 {mid(6)+1n} 0.05 {mid(7)} 0.05 {mid(7)+1n} 0 {mid(8)} 0 {mid(8)+1n} 0.05
+ {mid(11)} 0.05 {mid(11)+1n} -0.05 {mid(12)} -0.05 {mid(12)+1n} 0.1 {mid(13)} 0.1 {mid(13)+1n} -0.1
+ {mid(14)} -0.1 {mid(14)+1n} 0.05 {mid(15)} 0.05 {mid(15)+1n} 0 {mid(16)} 0 {mid(16)+1n} 0.05
+ {mid(18)} 0.05 {mid(18)+1n} -0.05 {half_mid(0)} -0.05 {half_mid(0)+1n} 0.1
+ {half_mid(1)} 0.1 {half_mid(1)+1n} -0.1 {half_mid(2)} -0.1 {half_mid(2)+1n} 0.05)
vinl inc inn_source pwl(0 0 {mid(2)} 0 {mid(2)+1n} 0.05
+ {mid(3)} 0.05 {mid(3)+1n} -0.05 {mid(4)} -0.05 {mid(4)+1n} 0.1 {mid(5)} 0.1 {mid(5)+1n} -0.1
+ {mid(6)} -0.1 {mid(6)+1n} 0.05 {mid(7)} 0.05 {mid(7)+1n} 0 {mid(8)} 0 {mid(8)+1n} 0.05
+ {mid(11)} 0.05 {mid(11)+1n} -0.05 {mid(12)} -0.05 {mid(12)+1n} 0.1 {mid(13)} 0.1 {mid(13)+1n} -0.1
+ {mid(14)} -0.1 {mid(14)+1n} 0.05 {mid(15)} 0.05 {mid(15)+1n} 0 {mid(16)} 0 {mid(16)+1n} 0.05
+ {mid(18)} 0.05 {mid(18)+1n} -0.05 {half_mid(0)} -0.05 {half_mid(0)+1n} 0.1
+ {half_mid(1)} 0.1 {half_mid(1)+1n} -0.1 {half_mid(2)} -0.1 {half_mid(2)+1n} 0.05)
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* CONTROLS
* cal_a rises in cycles 8 and 16 and falls two cycles later, cal_b does the same half a
* cycle later, and cal_pol selects arrangement 1 for the second sample of each pair.
* The last fitted amplification of each code is the one in which cal_a or cal_b rises,
* because the latched cal only changes the sampling sources (A's point moves by about
* 5 uV).
.func rise(c) {(c + 1)*period + 1n}
.func fall(c) {(c + 1.5)*period + 1n}
vsel sel_source 0 {vdd}
vcala cal_a_source 0 pwl(0 0 {rise(8)} 0 {rise(8)+0.5n} {vdd} {rise(10)} {vdd} {rise(10)+0.5n} 0
+ {rise(16)} 0 {rise(16)+0.5n} {vdd} {rise(18)} {vdd} {rise(18)+0.5n} 0)
vcalb cal_b_source 0 pwl(0 0 {fall(8)} 0 {fall(8)+0.5n} {vdd} {fall(10)} {vdd} {fall(10)+0.5n} 0
+ {fall(16)} 0 {fall(16)+0.5n} {vdd} {fall(18)} {vdd} {fall(18)+0.5n} 0)
vpol cal_pol_source 0 pwl(0 0 {rise(9)} 0 {rise(9)+0.5n} {vdd} {rise(11)} {vdd} {rise(11)+0.5n} 0
+ {rise(17)} 0 {rise(17)+0.5n} {vdd})

* TRIM WORD
* Both stages take code_low up to cycle 11 and code_high after it.
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vt0 trim_source0 0 pwl(0 {vdd*bit(code_low,0)} {rise(11)} {vdd*bit(code_low,0)}
+ {rise(11)+0.5n} {vdd*bit(code_high,0)})
vt1 trim_source1 0 pwl(0 {vdd*bit(code_low,1)} {rise(11)} {vdd*bit(code_low,1)}
+ {rise(11)+0.5n} {vdd*bit(code_high,1)})
vt2 trim_source2 0 pwl(0 {vdd*bit(code_low,2)} {rise(11)} {vdd*bit(code_low,2)}
+ {rise(11)+0.5n} {vdd*bit(code_high,2)})
vt3 trim_source3 0 pwl(0 {vdd*bit(code_low,3)} {rise(11)} {vdd*bit(code_low,3)}
+ {rise(11)+0.5n} {vdd*bit(code_high,3)})
vt4 trim_source4 0 pwl(0 {vdd*bit(code_low,4)} {rise(11)} {vdd*bit(code_low,4)}
+ {rise(11)+0.5n} {vdd*bit(code_high,4)})
vt5 trim_source5 0 pwl(0 {vdd*bit(code_low,5)} {rise(11)} {vdd*bit(code_low,5)}
+ {rise(11)+0.5n} {vdd*bit(code_high,5)})

* control drivers, as the controller's
xbsel sel_source 0 0 vdd vdd sel_in sky130_fd_sc_hd__buf_2
xbcala cal_a_source 0 0 vdd vdd cal_a sky130_fd_sc_hd__buf_2
xbcalb cal_b_source 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
xbpol cal_pol_source 0 0 vdd vdd cal_pol sky130_fd_sc_hd__buf_2
xbta0 trim_source0 0 0 vdd vdd trim_a0 sky130_fd_sc_hd__buf_2
xbta1 trim_source1 0 0 vdd vdd trim_a1 sky130_fd_sc_hd__buf_2
xbta2 trim_source2 0 0 vdd vdd trim_a2 sky130_fd_sc_hd__buf_2
xbta3 trim_source3 0 0 vdd vdd trim_a3 sky130_fd_sc_hd__buf_2
xbta4 trim_source4 0 0 vdd vdd trim_a4 sky130_fd_sc_hd__buf_2
xbta5 trim_source5 0 0 vdd vdd trim_a5 sky130_fd_sc_hd__buf_2
xbtb0 trim_source0 0 0 vdd vdd trim_b0 sky130_fd_sc_hd__buf_2
xbtb1 trim_source1 0 0 vdd vdd trim_b1 sky130_fd_sc_hd__buf_2
xbtb2 trim_source2 0 0 vdd vdd trim_b2 sky130_fd_sc_hd__buf_2
xbtb3 trim_source3 0 0 vdd vdd trim_b3 sky130_fd_sc_hd__buf_2
xbtb4 trim_source4 0 0 vdd vdd trim_b4 sky130_fd_sc_hd__buf_2
xbtb5 trim_source5 0 0 vdd vdd trim_b5 sky130_fd_sc_hd__buf_2

* LOOP
xloop vdd 0 clk vinp vinn refp refn vcm sel_in cal_a cal_b cal_pol
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a_hi a_lo b_hi b_lo troca_loop

.control
set num_threads=1
save v(xloop.aoutp) v(xloop.aoutn) v(xloop.boutp) v(xloop.boutn) v(refp) v(refn) v(vdd)
+ v(vinp) v(vinn) v(a_hi) v(a_lo) v(b_hi) v(b_lo)
let failures = 0
let fit_residual_limit = 2m
let p = 100n
let half_start = 20 * p

* HALF-RATE CLOCK
* The transient stops while the clock is low in cycle 18, and the clock source goes on
* at 200 ns from the rising edge that starts cycle 19.
stop when time = 1960n
tran 1n 2600n
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let delay = half_start - 0.25n
alter @vclk[pulse] = [ 0 $&vdd_level $&delay 0.5n 0.5n 99.5n 200n ]
resume

let vi = v(vinp) - v(vinn)
let va = v(xloop.aoutp) - v(xloop.aoutn)
let vb = v(xloop.boutp) - v(xloop.boutn)
let vr = v(refp) - v(refn)
let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1

* VREF
* as the MDAC's DAC switches see it, at the ends of A's amplify phases at code_high
let vref = 0
let k = 0
while k < 5
  let level = -10
  let at = (12 + k + 1.5) * p - 1n
  meas tran level find vr at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let vref = vref + level / 5
  let k = k + 1
end
echo "vref_v = $&vref"
echo "code_low = $&code_low"
echo "code_high = $&code_high"

* FITS AT 10 MHZ
* Cycles 4 to 8 at code_low and 12 to 16 at code_high, then the first three of the
* latter again for the settling error.
let gains = vector(4)
let steps = vector(4)
let fast_gains = vector(2)
let job = 0
while job < 3
  let first = 4 + 8 * (job gt 0)
  let points = 5 - 2 * (job eq 2)
  set code = low
  if job gt 0
    set code = high
  end
  let stage = 0
  while stage < 2
    let fit_sampled = (first + 1 + vector(points)) * p + stage * p / 2
    let fit_amplified = fit_sampled + p / 2
    if stage eq 0
      set name = a
      set fit_in_wave = vi
      set fit_out_wave = va
      set fit_d_wave = da
    else
      set name = b
      set fit_in_wave = va
      set fit_out_wave = vb
      set fit_d_wave = db
    end
.include $ROOT/benches/fit_points.inc
    set fit_label = "stage $name at code_$code, job $&job"
.include $ROOT/benches/stage_fit.inc
    if job lt 2
      let gains[2 * job + stage] = fit_gain
      let steps[2 * job + stage] = fit_step
      echo "gain_{$name}_{$code} = $&fit_gain"
      echo "step_{$name}_{$code} = $&fit_step"
      echo "offset_{$name}_{$code} = $&fit_offset"
    else
      let fast_gains[stage] = fit_gain
    end
    let stage = stage + 1
  end
  let job = job + 1
end

* SETTLING
* The half-rate fits take the inputs of cycles 12 to 14, so they are exact through three
* points, and the 10 MHz gain that they are held against comes from the same three.
let stage = 0
while stage < 2
  let fit_sampled = (half_start + 2 * p * vector(3)) + stage * p
  let fit_amplified = fit_sampled + p
  if stage eq 0
    set name = a
    set fit_in_wave = vi
    set fit_out_wave = va
    set fit_d_wave = da
  else
    set name = b
    set fit_in_wave = va
    set fit_out_wave = vb
    set fit_d_wave = db
  end
.include $ROOT/benches/fit_points.inc
  set fit_label = "stage $name at half rate"
.include $ROOT/benches/stage_fit.inc
  let settling = (fit_gain - fast_gains[stage]) / fit_gain
  let settling_pct = 100 * settling
  echo "settling_{$name} = $&settling"
  echo "settling_error_pct = $&settling_pct"
  let stage = stage + 1
end

* CALIBRATION RESIDUES
* A's come out at the ends of the first halves of cycles 9 and 10 (17 and 18), B's at
* the ends of their second halves, arrangement 0 first. The check holds half their
* difference against m Vref from the same code's G and VD, m = Cs/Cf - 1.
let job = 0
while job < 2
  set code = low
  if job gt 0
    set code = high
  end
  let stage = 0
  while stage < 2
    if stage eq 0
      set name = a
      set wave = va
    else
      set name = b
      set wave = vb
    end
    let residues = vector(2)
    let k = 0
    while k < 2
      let level = -10
      let at = (10 + 8 * job + k + 0.5 + 0.5 * stage) * p - 1n
      meas tran level find $wave at=$&at
      if level lt -5
        let failures = failures + 1
      end
      let residues[k] = level
      echo "residue_{$name}_{$code}_$&k = $&level"
      let k = k + 1
    end
    let m = 1 / (vref * gains[2 * job + stage] / steps[2 * job + stage] - 1) - 1
    let half_difference = 1000 * (residues[0] - residues[1]) / 2
    let expected = 1000 * m * vref
    let error = abs(half_difference - expected)
    echo "calibration residue of stage $name at code_$code: $&half_difference mV against $&expected mV"
    echo "cal_check_mv = $&error"
    let stage = stage + 1
  end
  let job = job + 1
end

if failures gt 0
  echo "ERROR: $&failures measures found nothing"
end
.endc
.end
