TROCA convert mode: trim search, interstage gain, eight DC inputs and power

.include $ROOT/benches/troca_ctrl_ams.sp
.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* One transient, because the co-simulated controller does not survive a reset. Frames 1
* and 3 measure gain and DAC step at trim codes 16 and 48; the run then stops, the code
* found is set on the trim word, and frames 6 to 14 convert a zero input and the eight
* inputs. Frame f, cycle c starts at the rising edge at 200 ns + f us + c 100 ns.
.param period=100n
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver.
.options klu

* RESET AND MODE
vrst rst_n 0 pwl(0 0 150n 0 150.5n {vdd})
vmode mode 0 0

* TRIM WORD
* Loaded in cycle 2 of frames 0, 2 and 5. Each bit is the search code's bit from a PWL
* source, which falls to 0 at 4400n, in series with the found code's bit from a DC
* source that the search sets while the transient is stopped.
vload trim_load 0 pwl(0 0 330n 0 330.5n {vdd} 430n {vdd} 430.5n 0
+ 2330n 0 2330.5n {vdd} 2430n {vdd} 2430.5n 0
+ 5330n 0 5330.5n {vdd} 5430n {vdd} 5430.5n 0)
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param code_low=16 code_high=48
vts0 trim_in0 tf0 pwl(0 {vdd*bit(code_low,0)} 2200n {vdd*bit(code_low,0)} 2200.5n {vdd*bit(code_high,0)}
+ 4400n {vdd*bit(code_high,0)} 4400.5n 0)
vtf0 tf0 0 dc 0
vts1 trim_in1 tf1 pwl(0 {vdd*bit(code_low,1)} 2200n {vdd*bit(code_low,1)} 2200.5n {vdd*bit(code_high,1)}
+ 4400n {vdd*bit(code_high,1)} 4400.5n 0)
vtf1 tf1 0 dc 0
vts2 trim_in2 tf2 pwl(0 {vdd*bit(code_low,2)} 2200n {vdd*bit(code_low,2)} 2200.5n {vdd*bit(code_high,2)}
+ 4400n {vdd*bit(code_high,2)} 4400.5n 0)
vtf2 tf2 0 dc 0
vts3 trim_in3 tf3 pwl(0 {vdd*bit(code_low,3)} 2200n {vdd*bit(code_low,3)} 2200.5n {vdd*bit(code_high,3)}
+ 4400n {vdd*bit(code_high,3)} 4400.5n 0)
vtf3 tf3 0 dc 0
vts4 trim_in4 tf4 pwl(0 {vdd*bit(code_low,4)} 2200n {vdd*bit(code_low,4)} 2200.5n {vdd*bit(code_high,4)}
+ 4400n {vdd*bit(code_high,4)} 4400.5n 0)
vtf4 tf4 0 dc 0
vts5 trim_in5 tf5 pwl(0 {vdd*bit(code_low,5)} 2200n {vdd*bit(code_low,5)} 2200.5n {vdd*bit(code_high,5)}
+ 4400n {vdd*bit(code_high,5)} 4400.5n 0)
vtf5 tf5 0 dc 0
vts6 trim_in6 tf6 pwl(0 {vdd*bit(code_low,0)} 2200n {vdd*bit(code_low,0)} 2200.5n {vdd*bit(code_high,0)}
+ 4400n {vdd*bit(code_high,0)} 4400.5n 0)
vtf6 tf6 0 dc 0
vts7 trim_in7 tf7 pwl(0 {vdd*bit(code_low,1)} 2200n {vdd*bit(code_low,1)} 2200.5n {vdd*bit(code_high,1)}
+ 4400n {vdd*bit(code_high,1)} 4400.5n 0)
vtf7 tf7 0 dc 0
vts8 trim_in8 tf8 pwl(0 {vdd*bit(code_low,2)} 2200n {vdd*bit(code_low,2)} 2200.5n {vdd*bit(code_high,2)}
+ 4400n {vdd*bit(code_high,2)} 4400.5n 0)
vtf8 tf8 0 dc 0
vts9 trim_in9 tf9 pwl(0 {vdd*bit(code_low,3)} 2200n {vdd*bit(code_low,3)} 2200.5n {vdd*bit(code_high,3)}
+ 4400n {vdd*bit(code_high,3)} 4400.5n 0)
vtf9 tf9 0 dc 0
vts10 trim_in10 tf10 pwl(0 {vdd*bit(code_low,4)} 2200n {vdd*bit(code_low,4)} 2200.5n {vdd*bit(code_high,4)}
+ 4400n {vdd*bit(code_high,4)} 4400.5n 0)
vtf10 tf10 0 dc 0
vts11 trim_in11 tf11 pwl(0 {vdd*bit(code_low,5)} 2200n {vdd*bit(code_low,5)} 2200.5n {vdd*bit(code_high,5)}
+ 4400n {vdd*bit(code_high,5)} 4400.5n 0)
vtf11 tf11 0 dc 0

* INPUT
* Differential through 1 kOhm a side, stepped in cycle 5 of the frame before.
vinc inc 0 0.9
vinh inp_source inc pwl(0 0.15655 4700n 0.15655 4701n 0 6700n 0 6701n -0.225 7700n -0.225 7701n -0.155
+ 8700n -0.155 8701n -0.085 9700n -0.085 9701n -0.02 10700n -0.02 10701n 0.03
+ 11700n 0.03 11701n 0.095 12700n 0.095 12701n 0.165 13700n 0.165 13701n 0.225)
vinl inc inn_source pwl(0 0.15655 4700n 0.15655 4701n 0 6700n 0 6701n -0.225 7700n -0.225 7701n -0.155
+ 8700n -0.155 8701n -0.085 9700n -0.085 9701n -0.02 10700n -0.02 10701n 0.03
+ 11700n 0.03 11701n 0.095 12700n 0.095 12701n 0.165 13700n 0.165 13701n 0.225)
rinp inp_source vinp 1k
rinn inn_source vinn 1k

* CONTROLLER
xctrl vdd 0 clk rst_n mode trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_in6 trim_in7 trim_in8 trim_in9 trim_in10 trim_in11 a_hi a_lo b_hi b_lo
+ sel_in cal_a cal_b cal_pol trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code_valid rnd_bit rnd_valid cal_done escape troca_ctrl_ams

* LOOP
xloop vdd 0 clk vinp vinn refp refn vcm sel_in cal_a cal_b cal_pol
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a_hi a_lo b_hi b_lo troca_loop

.control
save v(xloop.aoutp) v(xloop.aoutn) v(xloop.boutp) v(xloop.boutn) v(refp) v(refn) v(vcm) v(vdd)
+ v(a_hi) v(a_lo) v(b_hi) v(b_lo) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) i(vvdd) i(vrefp) i(vrefn) i(vvcm) v(vinp) v(vinn)
let failures = 0
let code_low = 16
let code_high = 48
let vdd_level = 0

* SEARCH
stop when time = 4300n
tran 1n 15350n

* Each amplification of the loop gives out = G in - D VD + offset, with in and out read
* at the ends of the two stages' amplify phases and D from the stage's comparators. A
* least-squares fit over a frame gives G and VD of each stage. A's amplification in
* cycle 1 takes the input, read at the MDAC's input pins.
let vi = v(vinp) - v(vinn)
let va = v(xloop.aoutp) - v(xloop.aoutn)
let vb = v(xloop.boutp) - v(xloop.boutn)
let vr = v(refp) - v(refn)
let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1
let vdd_level = v(vdd)[length(v(vdd)) - 1]

* Vref as the DAC switches see it, at the ends of A's amplify phases in frames 1 to 3
let vref = 0
let f = 1
while f < 4
  let c = 1
  while c < 10
    let level = -10
    let at = 200n + f * 1u + c * 100n + 49n
    meas tran level find vr at=$&at
    if level lt -5
      let failures = failures + 1
    end
    let vref = vref + level / 27
    let c = c + 1
  end
  let f = f + 1
end
echo "vref_v = $&vref"

let ratio = vector(4)
let search_step = 0
while search_step < 2
  let frame = 1 + 2 * search_step
  let stage = 0
  while stage < 2
    let first = frame
    let last = frame + 1
    let n = 0
    let sx = 0
    let sd = 0
    let sy = 0
    let sxx = 0
    let sxd = 0
    let sdd = 0
    let sxy = 0
    let sdy = 0
    let f = first
    while f < last
      let c = 1
      while c < 11
        let t = 200n + f * 1u + c * 100n
        let level = -10
        if stage eq 0
          let at = t - 1n
          if c eq 1
            meas tran level find vi at=$&at
          else
            meas tran level find vb at=$&at
          end
        else
          let at = t + 49n
          meas tran level find va at=$&at
        end
        let x = level
        let level = -10
        if stage eq 0
          let at = t + 49n
          meas tran level find va at=$&at
        else
          let at = t + 99n
          meas tran level find vb at=$&at
        end
        let y = level
        let level = -10
        if stage eq 0
          let at = t + 45n
          meas tran level find da at=$&at
        else
          let at = t + 95n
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
      let f = f + 1
    end

* normal equations for G, -VD and the offset, by Cramer's rule
    let det = sxx * (sdd * n - sd * sd) - sxd * (sxd * n - sd * sx) + sx * (sxd * sd - sdd * sx)
    if abs(det) lt 1e-6
      echo "ERROR: the fit of stage $&stage has no spread of decisions"
      let det = 1
    end
    let gain = (sxy * (sdd * n - sd * sd) - sxd * (sdy * n - sd * sy) + sx * (sdy * sd - sdd * sy)) / det
    let step = -(sxx * (sdy * n - sd * sy) - sxy * (sxd * n - sd * sx) + sx * (sxd * sy - sdy * sx)) / det
    let ratio[2 * search_step + stage] = vref * gain / step - 1
    echo "search code step $&search_step stage $&stage: gain $&gain, dac step $&step, points $&n"
    let stage = stage + 1
  end
  let search_step = search_step + 1
end

* Cf/Cs = Vref G / VD - 1 is linear in the code; the code nearest Cf = Cs is loaded
let found_a = code_low + (1 - ratio[0]) * (code_high - code_low) / (ratio[2] - ratio[0])
let found_b = code_low + (1 - ratio[1]) * (code_high - code_low) / (ratio[3] - ratio[1])
let load_a = floor(found_a + 0.5)
let load_b = floor(found_b + 0.5)
let load_a = load_a * (load_a gt 0) - (load_a - 63) * (load_a gt 63)
let load_b = load_b * (load_b gt 0) - (load_b - 63) * (load_b gt 63)
echo "trim_code_a = $&load_a"
echo "trim_code_b = $&load_b"
echo "found codes $&found_a $&found_b"

* set the found code on the trim word and go on
let k = 0
while k < 12
  let code = load_a * (k lt 6) + load_b * (k ge 6)
  let b = k - 6 * (k ge 6)
  let level = vdd_level * (floor(code / 2^b) - 2 * floor(code / 2^(b + 1)))
  alter vtf$&k dc = $&level
  let k = k + 1
end
resume

* CONVERSION
let vi = v(vinp) - v(vinn)
let va = v(xloop.aoutp) - v(xloop.aoutn)
let vb = v(xloop.boutp) - v(xloop.boutn)
let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1

* gain after trim, over the nine conversion frames
let stage = 0
while stage < 2
    let first = 6
    let last = 15
    let n = 0
    let sx = 0
    let sd = 0
    let sy = 0
    let sxx = 0
    let sxd = 0
    let sdd = 0
    let sxy = 0
    let sdy = 0
    let f = first
    while f < last
      let c = 1
      while c < 11
        let t = 200n + f * 1u + c * 100n
        let level = -10
        if stage eq 0
          let at = t - 1n
          if c eq 1
            meas tran level find vi at=$&at
          else
            meas tran level find vb at=$&at
          end
        else
          let at = t + 49n
          meas tran level find va at=$&at
        end
        let x = level
        let level = -10
        if stage eq 0
          let at = t + 49n
          meas tran level find va at=$&at
        else
          let at = t + 99n
          meas tran level find vb at=$&at
        end
        let y = level
        let level = -10
        if stage eq 0
          let at = t + 45n
          meas tran level find da at=$&at
        else
          let at = t + 95n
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
      let f = f + 1
    end

* normal equations for G, -VD and the offset, by Cramer's rule
    let det = sxx * (sdd * n - sd * sd) - sxd * (sxd * n - sd * sx) + sx * (sxd * sd - sdd * sx)
    if abs(det) lt 1e-6
      echo "ERROR: the fit of stage $&stage has no spread of decisions"
      let det = 1
    end
    let gain = (sxy * (sdd * n - sd * sd) - sxd * (sdy * n - sd * sy) + sx * (sdy * sd - sdd * sy)) / det
    let step = -(sxx * (sdy * n - sd * sy) - sxy * (sxd * n - sd * sx) + sx * (sxd * sy - sdy * sx)) / det
    echo "gain = $&gain"
  let stage = stage + 1
end

* codes of frames 6 to 14, read in cycle 7; D1 against the input's zone in cycle 1
let codev = 0
let b = 0
while b < 9
  let codev = codev + (v(code$&b) gt 0.9) * 2^b
  let b = b + 1
end
* compose would read "0 -0.45" as one difference, so the inputs are set one by one
let inputs = vector(9)
let inputs[0] = 0
let inputs[1] = -0.45
let inputs[2] = -0.31
let inputs[3] = -0.17
let inputs[4] = -0.04
let inputs[5] = 0.06
let inputs[6] = 0.19
let inputs[7] = 0.33
let inputs[8] = 0.45
let codes = vector(9)
let d1_errors = 0
let f = 0
while f < 9
  let level = -10
  let t = 6900n + f * 1u
  meas tran level find codev at=$&t
  if level lt -5
    let failures = failures + 1
  end
  let codes[f] = level
  let level = -10
  let t = 6345n + f * 1u
  meas tran level find da at=$&t
  if level lt -5
    let failures = failures + 1
  end
  let zone = (inputs[f] gt 0.125) - (inputs[f] lt -0.125)
  if level ne zone
    let d1_errors = d1_errors + 1
  end
  let f = f + 1
end
let lsb = 0.5 / 256
let code_zero = codes[0]
echo "code_zero = $&code_zero"
let f = 1
while f < 9
  let ideal = floor(inputs[f] / lsb + 0.5)
  let error = abs(codes[f] - codes[0] - ideal)
  let code = codes[f]
  echo "input $&f: code $&code, ideal offset $&ideal"
  echo "code_error_lsb = $&error"
  let f = f + 1
end
echo "d1_errors = $&d1_errors"

* power over the nine conversion frames, every supply and reference pin
let p_pins = -(v(vdd) * i(vvdd) + v(refp) * i(vrefp) + v(refn) * i(vrefn) + v(vcm) * i(vvcm))
let level = -10
meas tran level avg p_pins from=6200n to=15200n
if level lt -5
  let failures = failures + 1
end
let power = level * 1000
echo "power_mw = $&power"
if failures gt 0
  echo "ERROR: $&failures measures found nothing"
end
echo "measure_failures = $&failures"
.endc
.end
