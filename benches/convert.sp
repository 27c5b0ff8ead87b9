TROCA convert mode: trim search, interstage gain, eight DC inputs and power

.include $ROOT/benches/troca_ctrl_ams.sp
.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* The search transient runs frames 1 and 2 at trim code code_low and frames 4 and 5 at
* code_high; the conversion transient loads the code found and converts a zero input
* (frame 1) and the eight inputs (frames 2 to 9).
.param code_low=16 code_high=48 code_a=32 code_b=32 search=1
.param period=100n
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver.
.options klu

* RESET AND MODE
* Frame f, cycle c starts at the rising edge at 200 ns + f us + c 100 ns.
vrst rst_n 0 pwl(0 0 150n 0 150.5n {vdd})
vmode mode 0 0

* TRIM WORD
* Loaded in cycle 2 of frame 0, and in the search again in cycle 2 of frame 3, whose
* amplifications the change disturbs.
vload trim_load 0 pwl(0 0 330n 0 330.5n {vdd} 430n {vdd} 430.5n 0
+ 3330n 0 3330.5n {search*vdd} 3430n {search*vdd} 3430.5n 0)
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
.param first_a = {search*code_low + (1-search)*code_a}
.param first_b = {search*code_low + (1-search)*code_b}
.param second_a = {search*code_high + (1-search)*code_a}
.param second_b = {search*code_high + (1-search)*code_b}
vti0 trim_in0 0 pwl(0 {vdd*bit(first_a,0)} 3200n {vdd*bit(first_a,0)}
+ 3200.5n {vdd*bit(second_a,0)})
vti1 trim_in1 0 pwl(0 {vdd*bit(first_a,1)} 3200n {vdd*bit(first_a,1)}
+ 3200.5n {vdd*bit(second_a,1)})
vti2 trim_in2 0 pwl(0 {vdd*bit(first_a,2)} 3200n {vdd*bit(first_a,2)}
+ 3200.5n {vdd*bit(second_a,2)})
vti3 trim_in3 0 pwl(0 {vdd*bit(first_a,3)} 3200n {vdd*bit(first_a,3)}
+ 3200.5n {vdd*bit(second_a,3)})
vti4 trim_in4 0 pwl(0 {vdd*bit(first_a,4)} 3200n {vdd*bit(first_a,4)}
+ 3200.5n {vdd*bit(second_a,4)})
vti5 trim_in5 0 pwl(0 {vdd*bit(first_a,5)} 3200n {vdd*bit(first_a,5)}
+ 3200.5n {vdd*bit(second_a,5)})
vti6 trim_in6 0 pwl(0 {vdd*bit(first_b,0)} 3200n {vdd*bit(first_b,0)}
+ 3200.5n {vdd*bit(second_b,0)})
vti7 trim_in7 0 pwl(0 {vdd*bit(first_b,1)} 3200n {vdd*bit(first_b,1)}
+ 3200.5n {vdd*bit(second_b,1)})
vti8 trim_in8 0 pwl(0 {vdd*bit(first_b,2)} 3200n {vdd*bit(first_b,2)}
+ 3200.5n {vdd*bit(second_b,2)})
vti9 trim_in9 0 pwl(0 {vdd*bit(first_b,3)} 3200n {vdd*bit(first_b,3)}
+ 3200.5n {vdd*bit(second_b,3)})
vti10 trim_in10 0 pwl(0 {vdd*bit(first_b,4)} 3200n {vdd*bit(first_b,4)}
+ 3200.5n {vdd*bit(second_b,4)})
vti11 trim_in11 0 pwl(0 {vdd*bit(first_b,5)} 3200n {vdd*bit(first_b,5)}
+ 3200.5n {vdd*bit(second_b,5)})

* INPUT
* Differential steps through 1 kOhm a side, changed in cycle 5 of the frame before.
vinc inc 0 0.9
vins1 ins1 inc pwl(0 {search*0.0617} 1700n {search*0.0617} 1701n {search*-0.10355}
+ 2700n {search*-0.10355} 2701n {search*0} 3700n {search*0} 3701n {search*0.0617}
+ 4700n {search*0.0617} 4701n {search*-0.10355})
vins2 inp_source ins1 pwl(0 {(1-search)*0} 1700n {(1-search)*0} 1701n {(1-search)*-0.225}
+ 2700n {(1-search)*-0.225} 2701n {(1-search)*-0.155} 3700n {(1-search)*-0.155}
+ 3701n {(1-search)*-0.085} 4700n {(1-search)*-0.085} 4701n {(1-search)*-0.02}
+ 5700n {(1-search)*-0.02} 5701n {(1-search)*0.03} 6700n {(1-search)*0.03}
+ 6701n {(1-search)*0.095} 7700n {(1-search)*0.095} 7701n {(1-search)*0.165}
+ 8700n {(1-search)*0.165} 8701n {(1-search)*0.225})
vind1 inc ind1 pwl(0 {search*0.0617} 1700n {search*0.0617} 1701n {search*-0.10355}
+ 2700n {search*-0.10355} 2701n {search*0} 3700n {search*0} 3701n {search*0.0617}
+ 4700n {search*0.0617} 4701n {search*-0.10355})
vind2 ind1 inn_source pwl(0 {(1-search)*0} 1700n {(1-search)*0} 1701n {(1-search)*-0.225}
+ 2700n {(1-search)*-0.225} 2701n {(1-search)*-0.155} 3700n {(1-search)*-0.155}
+ 3701n {(1-search)*-0.085} 4700n {(1-search)*-0.085} 4701n {(1-search)*-0.02}
+ 5700n {(1-search)*-0.02} 5701n {(1-search)*0.03} 6700n {(1-search)*0.03}
+ 6701n {(1-search)*0.095} 7700n {(1-search)*0.095} 7701n {(1-search)*0.165}
+ 8700n {(1-search)*0.165} 8701n {(1-search)*0.225})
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

* Each amplification of the free-running loop gives out = G in - D VD + offset, with
* in and out read at the ends of the two stages' amplify phases and D from the stage's
* comparators. A least-squares fit over a run of frames gives G and VD of each stage.
* A's amplification in cycle 1 takes the input, read at the MDAC's input pins.

* SEARCH
tran 1n 6.2u
* Vref as the DAC switches see it, at the ends of A's amplify phases in frames 1 to 5
let vr = v(refp) - v(refn)
let vref = 0
let f = 1
while f < 6
  let c = 1
  while c < 10
    let level = -10
    let at = 200n + f * 1u + c * 100n + 49n
    meas tran level find vr at=$&at
    if level lt -5
      let failures = failures + 1
    end
    let vref = vref + level / 45
    let c = c + 1
  end
  let f = f + 1
end
echo "vref_v = $&vref"
let ratio = vector(4)
let search_step = 0
while search_step < 2
  let first_frame = 1 + 3 * search_step
  let frames = 2
  let vi = v(vinp) - v(vinn)
  let va = v(xloop.aoutp) - v(xloop.aoutn)
  let vb = v(xloop.boutp) - v(xloop.boutn)
  let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
  let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1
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
    let syy = 0
    let f = 0
    while f < frames
      let c = 1
      while c < 11
        let t = 200n + (first_frame + f) * 1u + c * 100n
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
        let syy = syy + y * y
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

* CONVERSION
alterparam search=0
alterparam code_a=$&load_a
alterparam code_b=$&load_b
reset
tran 1n 10.2u
let vi = v(vinp) - v(vinn)
let va = v(xloop.aoutp) - v(xloop.aoutn)
let vb = v(xloop.boutp) - v(xloop.boutn)
let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1

* gain after trim, over the nine conversion frames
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
  let f = 1
  while f < 10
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
  let det = sxx * (sdd * n - sd * sd) - sxd * (sxd * n - sd * sx) + sx * (sxd * sd - sdd * sx)
  if abs(det) lt 1e-6
    echo "ERROR: the fit of stage $&stage has no spread of decisions"
    let det = 1
  end
  let gain = (sxy * (sdd * n - sd * sd) - sxd * (sdy * n - sd * sy) + sx * (sdy * sd - sdd * sy)) / det
  echo "gain = $&gain"
  let stage = stage + 1
end

* codes of frames 1 to 9, read in cycle 7; D1 against the input's zone in cycle 1
let codev = 0
let b = 0
while b < 9
  let codev = codev + (v(code$&b) gt 0.9) * 2^b
  let b = b + 1
end
compose inputs values 0 -0.45 -0.31 -0.17 -0.04 0.06 0.19 0.33 0.45
let codes = vector(9)
let d1_errors = 0
let f = 0
while f < 9
  let level = -10
  let t = 1900n + f * 1u
  meas tran level find codev at=$&t
  if level lt -5
    let failures = failures + 1
  end
  let codes[f] = level
  let level = -10
  let t = 1345n + f * 1u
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
meas tran level avg p_pins from=1200n to=10200n
if level lt -5
  let failures = failures + 1
end
let power = level * 1000
echo "power_mw = $&power"
echo "measure_failures = $&failures"
.endc
.end
