TROCA stage bench: trim search, gain after trim, settling and calibration residues

.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* Stage A is loaded by stage B and B by A. A samples the input every cycle, and cycles
* 3 to 10 carry +-50, +-100, +-150 and +-200 mV. Each amplification gives
* out = G in - D VD + offset, and a least-squares fit gives G and VD of each stage.
* Cycle c starts at the rising edge at (c + 1) period.
.param period=100n code_a=16 code_b=16
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver.
.options klu

* INPUT
* changed in the middle of each cycle, away from A's sampling phase's end
.func mid(c) {(c + 1.5)*period}
vinc inc 0 0.9
vinh inp_source inc pwl(0 0 {mid(2)} 0 {mid(2)+1n} 0.025 {mid(3)} 0.025 {mid(3)+1n} -0.025
+ {mid(4)} -0.025 {mid(4)+1n} 0.05 {mid(5)} 0.05 {mid(5)+1n} -0.05 {mid(6)} -0.05 {mid(6)+1n} 0.075
+ {mid(7)} 0.075 {mid(7)+1n} -0.075 {mid(8)} -0.075 {mid(8)+1n} 0.1 {mid(9)} 0.1 {mid(9)+1n} -0.1
+ {mid(10)} -0.1 {mid(10)+1n} 0)
vinl inc inn_source pwl(0 0 {mid(2)} 0 {mid(2)+1n} 0.025 {mid(3)} 0.025 {mid(3)+1n} -0.025
+ {mid(4)} -0.025 {mid(4)+1n} 0.05 {mid(5)} 0.05 {mid(5)+1n} -0.05 {mid(6)} -0.05 {mid(6)+1n} 0.075
+ {mid(7)} 0.075 {mid(7)+1n} -0.075 {mid(8)} -0.075 {mid(8)+1n} 0.1 {mid(9)} 0.1 {mid(9)+1n} -0.1
+ {mid(10)} -0.1 {mid(10)+1n} 0)
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* CONTROLS
* cal_a (rising edges) is high in cycles 12 and 14, cal_b (falling edges) in the second
* halves of cycles 16 and 18, and cal_pol swaps the arrangement for the second of each pair.
.func rise(c) {(c + 1)*period + 1n}
.func fall(c) {(c + 1.5)*period + 1n}
vsel sel_source 0 {vdd}
vcala cal_a_source 0 pwl(0 0 {rise(12)} 0 {rise(12)+0.5n} {vdd} {rise(13)} {vdd} {rise(13)+0.5n} 0
+ {rise(14)} 0 {rise(14)+0.5n} {vdd} {rise(15)} {vdd} {rise(15)+0.5n} 0)
vcalb cal_b_source 0 pwl(0 0 {fall(16)} 0 {fall(16)+0.5n} {vdd} {fall(17)} {vdd} {fall(17)+0.5n} 0
+ {fall(18)} 0 {fall(18)+0.5n} {vdd} {fall(19)} {vdd} {fall(19)+0.5n} 0)
vpol cal_pol_source 0 pwl(0 0 {rise(14)} 0 {rise(14)+0.5n} {vdd} {rise(15)} {vdd} {rise(15)+0.5n} 0
+ {fall(18)} 0 {fall(18)+0.5n} {vdd} {fall(19)} {vdd} {fall(19)+0.5n} 0)
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vta5 trim_a5_source 0 {vdd*bit(code_a, 5)}
vta4 trim_a4_source 0 {vdd*bit(code_a, 4)}
vta3 trim_a3_source 0 {vdd*bit(code_a, 3)}
vta2 trim_a2_source 0 {vdd*bit(code_a, 2)}
vta1 trim_a1_source 0 {vdd*bit(code_a, 1)}
vta0 trim_a0_source 0 {vdd*bit(code_a, 0)}
vtb5 trim_b5_source 0 {vdd*bit(code_b, 5)}
vtb4 trim_b4_source 0 {vdd*bit(code_b, 4)}
vtb3 trim_b3_source 0 {vdd*bit(code_b, 3)}
vtb2 trim_b2_source 0 {vdd*bit(code_b, 2)}
vtb1 trim_b1_source 0 {vdd*bit(code_b, 1)}
vtb0 trim_b0_source 0 {vdd*bit(code_b, 0)}

* control drivers, as the controller's
xbsel sel_source 0 0 vdd vdd sel_in sky130_fd_sc_hd__buf_2
xbcala cal_a_source 0 0 vdd vdd cal_a sky130_fd_sc_hd__buf_2
xbcalb cal_b_source 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
xbpol cal_pol_source 0 0 vdd vdd cal_pol sky130_fd_sc_hd__buf_2
xbta5 trim_a5_source 0 0 vdd vdd trim_a5 sky130_fd_sc_hd__buf_2
xbta4 trim_a4_source 0 0 vdd vdd trim_a4 sky130_fd_sc_hd__buf_2
xbta3 trim_a3_source 0 0 vdd vdd trim_a3 sky130_fd_sc_hd__buf_2
xbta2 trim_a2_source 0 0 vdd vdd trim_a2 sky130_fd_sc_hd__buf_2
xbta1 trim_a1_source 0 0 vdd vdd trim_a1 sky130_fd_sc_hd__buf_2
xbta0 trim_a0_source 0 0 vdd vdd trim_a0 sky130_fd_sc_hd__buf_2
xbtb5 trim_b5_source 0 0 vdd vdd trim_b5 sky130_fd_sc_hd__buf_2
xbtb4 trim_b4_source 0 0 vdd vdd trim_b4 sky130_fd_sc_hd__buf_2
xbtb3 trim_b3_source 0 0 vdd vdd trim_b3 sky130_fd_sc_hd__buf_2
xbtb2 trim_b2_source 0 0 vdd vdd trim_b2 sky130_fd_sc_hd__buf_2
xbtb1 trim_b1_source 0 0 vdd vdd trim_b1 sky130_fd_sc_hd__buf_2
xbtb0 trim_b0_source 0 0 vdd vdd trim_b0 sky130_fd_sc_hd__buf_2

* MISMATCH FLAG
* 1 in a mismatch sample, which needs only the gain after trim; the quarter-rate run
* for the settling error is left to the corner runs.
vmismatch mismatch_flag 0 {MC_MM_SWITCH}

* LOOP
xloop vdd 0 clk vinp vinn refp refn vcm sel_in cal_a cal_b cal_pol
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a_hi a_lo b_hi b_lo troca_loop

.control
save v(xloop.aoutp) v(xloop.aoutn) v(xloop.boutp) v(xloop.boutn) v(refp) v(refn) v(mismatch_flag)
+ v(vinp) v(vinn) v(a_hi) v(a_lo) v(b_hi) v(b_lo)
let failures = 0
let codes_a = vector(4)
let codes_a[0] = 16
let codes_a[1] = 32
let codes_a[3] = 32
let codes_b = codes_a
let gains = vector(8)
let steps = vector(8)
let residues = vector(8)
let vref = 0.5

* Runs 0 and 1 search at codes 16 and 32 and take the calibration residues there, run 2
* loads the code found, and run 3 repeats code 32 at a quarter of the clock rate.
let run = 0
let runs = 4
while run < runs
  if run gt 0
    let this_a = codes_a[run]
    let this_b = codes_b[run]
    alterparam code_a = $&this_a
    alterparam code_b = $&this_b
    if run eq 3
      alterparam period = 400n
    end
    reset
  end
  let p = 100n + 300n * (run eq 3)
  let stop = 13.2 * p + 8 * p * (run lt 2)
  tran 1n $&stop
  if run eq 0
    let runs = 4 - (v(mismatch_flag)[0] gt 0.5)
  end
  let vi = v(vinp) - v(vinn)
  let va = v(xloop.aoutp) - v(xloop.aoutn)
  let vb = v(xloop.boutp) - v(xloop.boutn)
  let vr = v(refp) - v(refn)
  let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
  let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1

* A amplifies the input of cycles 3 to 10 in the next cycle, B amplifies A's residue
* half a cycle later
  let stage = 0
  while stage < 2
    let n = 0
    let sx = 0
    let sd = 0
    let sy = 0
    let sxx = 0
    let sxd = 0
    let sdd = 0
    let sxy = 0
    let sdy = 0
    let c = 4
    while c < 12
      let t = (c + 1) * p
      let level = -10
      if stage eq 0
        let at = t - 1n
        meas tran level find vi at=$&at
      else
        let at = t + p / 2 - 1n
        meas tran level find va at=$&at
      end
      let x = level
      let level = -10
      if stage eq 0
        let at = t + p / 2 - 1n
        meas tran level find va at=$&at
      else
        let at = t + p - 1n
        meas tran level find vb at=$&at
      end
      let y = level
      let level = -10
      if stage eq 0
        let at = t + p / 2 - 5n
        meas tran level find da at=$&at
      else
        let at = t + p - 5n
        meas tran level find db at=$&at
      end
      if level lt -5
        let failures = failures + 1
      end
      let d = level
      let n = n + 1
      let sx = sx + x
      let sd = sd + d
      let sy = sy + y
      let sxx = sxx + x * x
      let sxd = sxd + x * d
      let sdd = sdd + d * d
      let sxy = sxy + x * y
      let sdy = sdy + d * y
      let c = c + 1
    end
    let det = sxx * (sdd * n - sd * sd) - sxd * (sxd * n - sd * sx) + sx * (sxd * sd - sdd * sx)
    if abs(det) lt 1e-6
      echo "ERROR: the fit of stage $&stage in run $&run has no spread of decisions"
      let det = 1
    end
    let gains[2 * run + stage] = (sxy * (sdd * n - sd * sd) - sxd * (sdy * n - sd * sy) + sx * (sdy * sd - sdd * sy)) / det
    let steps[2 * run + stage] = -(sxx * (sdy * n - sd * sy) - sxy * (sxd * n - sd * sx) + sx * (sxd * sy - sdy * sx)) / det
    let stage = stage + 1
  end

  if run lt 2
* Vref as the MDAC's DAC switches see it at the end of each amplify phase
    let vref = 0
    let c = 4
    while c < 12
      let level = -10
      let at = (c + 1.5) * p - 1n
      meas tran level find vr at=$&at
      if level lt -5
        let failures = failures + 1
      end
      let vref = vref + level / 8
      let c = c + 1
    end

* calibration residues, half the difference of the two arrangements: A at the ends of
* the first halves of cycles 13 and 15, B at the ends of cycles 17 and 19
    let level = -10
    let at = 14.5 * p - 1n
    meas tran level find va at=$&at
    let first = level
    let level = -10
    let at = 16.5 * p - 1n
    meas tran level find va at=$&at
    if level lt -5
      let failures = failures + 1
    end
    let residues[2 * run] = (first - level) / 2
    let level = -10
    let at = 19 * p - 1n
    meas tran level find vb at=$&at
    let first = level
    let level = -10
    let at = 21 * p - 1n
    meas tran level find vb at=$&at
    if level lt -5
      let failures = failures + 1
    end
    let residues[2 * run + 1] = (first - level) / 2
  end

* Cf/Cs = Vref G / VD - 1 is linear in the code; the code nearest Cf = Cs is loaded
  if run eq 1
    let ratio_a0 = vref * gains[0] / steps[0] - 1
    let ratio_a1 = vref * gains[2] / steps[2] - 1
    let ratio_b0 = vref * gains[1] / steps[1] - 1
    let ratio_b1 = vref * gains[3] / steps[3] - 1
    let found_a = 16 + 16 * (1 - ratio_a0) / (ratio_a1 - ratio_a0)
    let found_b = 16 + 16 * (1 - ratio_b0) / (ratio_b1 - ratio_b0)
    let codes_a[2] = floor(found_a + 0.5)
    let codes_b[2] = floor(found_b + 0.5)
    let codes_a[2] = codes_a[2] * (codes_a[2] gt 0) - (codes_a[2] - 63) * (codes_a[2] gt 63)
    let codes_b[2] = codes_b[2] * (codes_b[2] gt 0) - (codes_b[2] - 63) * (codes_b[2] gt 63)
  end
  let run = run + 1
end

echo "vref_v = $&vref"
let this_a = codes_a[2]
let this_b = codes_b[2]
echo "loaded_code = $&this_a"
echo "loaded_code = $&this_b"
let g = gains[4]
echo "gain = $&g"
let g = gains[5]
echo "gain = $&g"

if runs eq 4
  let settling = 100 * (gains[6] - gains[2]) / gains[6]
  echo "settling_error_pct = $&settling"
  let settling = 100 * (gains[7] - gains[3]) / gains[7]
  echo "settling_error_pct = $&settling"
end

* calibration residue against m Vref from the measured gain and DAC step, m = Cs/Cf - 1
let k = 0
while k < 4
  let m = 1 / (vref * gains[k] / steps[k] - 1) - 1
  let error = 1000 * abs(residues[k] - m * vref)
  let residue = 1000 * residues[k]
  echo "calibration residue $&k: $&residue mV"
  echo "cal_check_mv = $&error"
  let k = k + 1
end
echo "measure_failures = $&failures"
.endc
.end
