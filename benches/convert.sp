TROCA convert mode: trim search, interstage gain, eight DC inputs and power

.include $ROOT/benches/troca_ctrl_ams.sp
.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* One transient, because the co-simulated controller does not survive a reset. Frame 1
* measures gain and DAC step at code_search; the run then stops after frame 1's cycle 8,
* the code found is set on the trim word and loaded at the first edge of frame 2, and
* frames 2 to 10 convert a zero input and the eight inputs. Frame f, cycle c starts at
* the rising edge at 200 ns + f us + c 100 ns.
.param period=100n code_search=32
.csparam code_search={code_search}
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver.
.options klu

.include $ROOT/benches/convert_sources.inc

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
set num_threads=1
save v(xloop.aoutp) v(xloop.aoutn) v(xloop.boutp) v(xloop.boutn) v(refp) v(refn) v(vcm) v(vdd)
+ v(a_hi) v(a_lo) v(b_hi) v(b_lo) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) i(vvdd) i(vrefp) i(vrefn) i(vvcm) v(vinp) v(vinn)
let failures = 0
let fit_residual_limit = 2m
let gains = vector(4)
let steps = vector(4)
let offsets = vector(4)
let vref = 0
let load_a = 0
let load_b = 0

* The controller's bridges would drop ngspice's trtol to 1, which doubles the time points.
set xtrtol=7
stop when time = 2110n
tran 1n 11250n

* Each amplification of the loop gives out = G in - D VD + offset, with in and out read
* at the ends of the two stages' amplify phases and D from the stage's comparators. Fits
* over cycles 1 to 8 of frame 1 (code_search) and 1 to 9 of frames 2 to 10 (the code
* found) give G and VD of each stage. A's amplification in cycle 1 takes the input, read
* at the MDAC's input pins.
let job = 0
while job < 2
  if job eq 1
.include $ROOT/benches/trim_code.inc
    resume
  end

  let vi = v(vinp) - v(vinn)
  let va = v(xloop.aoutp) - v(xloop.aoutn)
  let vb = v(xloop.boutp) - v(xloop.boutn)
  let vr = v(refp) - v(refn)
  let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
  let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1
  let first = 1 + job
  let frames = 1 + 8 * (job eq 1)
  let cycles = 9 - (job eq 0)

* Vref as the DAC switches see it, at the ends of A's amplify phases in frame 1
  if job eq 0
    let c = 1
    while c < 9
      let level = -10
      let at = 200n + first * 1u + c * 100n + 49n
      meas tran level find vr at=$&at
      if level lt -5
        let failures = failures + 1
      end
      let vref = vref + level / 8
      let c = c + 1
    end
    echo "vref_v = $&vref"
  end

  let points = vector(cycles * frames)
  let point_frames = first + floor(points / cycles)
  let point_cycles = 1 + points - cycles * floor(points / cycles)
  set fit_pin_wave = vi
  let stage = 0
  while stage < 2
    let fit_sampled = 200n + point_frames * 1u + point_cycles * 100n + stage * 50n
    let fit_amplified = fit_sampled + 50n
    let fit_pins = (point_cycles eq 1) * (stage eq 0)
    if stage eq 0
      set fit_in_wave = vb
      set fit_out_wave = va
      set fit_d_wave = da
    else
      set fit_in_wave = va
      set fit_out_wave = vb
      set fit_d_wave = db
    end
.include $ROOT/benches/fit_points.inc
    set fit_label = "stage $&stage, fit $&job"
.include $ROOT/benches/stage_fit.inc
    let gains[2 * job + stage] = fit_gain
    let steps[2 * job + stage] = fit_step
    let offsets[2 * job + stage] = fit_offset
    let stage = stage + 1
  end
  let job = job + 1
end

echo "trim_code_a = $&load_a"
echo "trim_code_b = $&load_b"
let g = gains[2]
echo "gain = $&g"
let g = gains[3]
echo "gain = $&g"

* each stage at its loaded code, for the model of the same conversions
let g = gains[2]
let d = steps[2]
let o = offsets[2]
echo "loaded_gain_a = $&g"
echo "loaded_step_a = $&d"
echo "loaded_offset_a = $&o"
let g = gains[3]
let d = steps[3]
let o = offsets[3]
echo "loaded_gain_b = $&g"
echo "loaded_step_b = $&d"
echo "loaded_offset_b = $&o"

* codes of frames 2 to 10, read in cycle 7; D1 against the input's zone in cycle 1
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
  let t = 2900n + f * 1u
  meas tran level find codev at=$&t
  if level lt -5
    let failures = failures + 1
  end
  let codes[f] = floor(level + 0.5)
  let level = -10
  let t = 2345n + f * 1u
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
let f = 0
while f < 9
  let level = inputs[f]
  let code = codes[f]
  echo "conversion_input = $&level"
  echo "conversion_code = $&code"
  let f = f + 1
end
let f = 1
while f < 9
  let ideal = floor(inputs[f] / lsb + 0.5)
  let error = abs(codes[f] - codes[0] - ideal)
  echo "code_error_lsb = $&error"
  let f = f + 1
end
echo "d1_errors = $&d1_errors"

* power over the nine conversion frames, every supply and reference pin
let p_pins = -(v(vdd) * i(vvdd) + v(refp) * i(vrefp) + v(refn) * i(vrefn) + v(vcm) * i(vvcm))
let level = -10
meas tran level avg p_pins from=2200n to=11200n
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
