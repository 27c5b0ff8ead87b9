TROCA interstage gain at the code where the calibration search ends

.include $ROOT/benches/troca_ctrl_ams.sp
.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* The convert bench's run, with a code that the calibration search ends on in place of
* the code from G and VD. In cycles 5 to 7 of frame 0 both stages take the calibration's
* charge-redistribution sample in both arrangements at code_search. The run stops after
* frame 1's cycle 8, each stage's residue null is put at code_search plus m / trim_step,
* and the upper of the two codes around it is loaded at the first edge of frame 2. The
* search rounds between those two codes, and its noise ends it on either (model bench),
* so this is the one with the lower gain. Frames 2 to 10 convert the zero and the eight
* inputs, and out = G in - D VD + offset is fitted over their cycles 1 to 9, as
* interstage_gain is. Frame f, cycle c starts at the rising edge at 200 ns + f us +
* c 100 ns.
.param period=100n code_search=32
.csparam code_search={code_search}
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver.
.options klu

.include $ROOT/benches/convert_sources.inc

* CALIBRATION SAMPLES
* The controller holds cal_a, cal_b and cal_pol low once trim_load has ended its wait, so
* these drivers stand in for its outputs. cal_a rises in frame 0's cycle 5 and falls two
* cycles later, cal_b does the same half a cycle later, and cal_pol selects arrangement
* 1 for the second sample.
.param cal_start=0.7u
.csparam cal_start={cal_start}
vcala cal_a_source 0 pwl(0 0 {cal_start+1n} 0 {cal_start+1.5n} {vdd} {cal_start+2*period+1n} {vdd}
+ {cal_start+2*period+1.5n} 0)
vcalb cal_b_source 0 pwl(0 0 {cal_start+period/2+1n} 0 {cal_start+period/2+1.5n} {vdd}
+ {cal_start+2.5*period+1n} {vdd} {cal_start+2.5*period+1.5n} 0)
vpol cal_pol_source 0 pwl(0 0 {cal_start+period+1n} 0 {cal_start+period+1.5n} {vdd}
+ {cal_start+3*period+1n} {vdd} {cal_start+3*period+1.5n} 0)
xbcala cal_a_source 0 0 vdd vdd cal_a sky130_fd_sc_hd__buf_2
xbcalb cal_b_source 0 0 vdd vdd cal_b sky130_fd_sc_hd__buf_2
xbpol cal_pol_source 0 0 vdd vdd cal_pol sky130_fd_sc_hd__buf_2

* CONTROLLER
* its calibration outputs drive only their own buffers
xctrl vdd 0 clk rst_n mode trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_in6 trim_in7 trim_in8 trim_in9 trim_in10 trim_in11 a_hi a_lo b_hi b_lo
+ sel_in ctrl_cal_a ctrl_cal_b ctrl_cal_pol trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code_valid rnd_bit rnd_valid cal_done escape troca_ctrl_ams

* LOOP
xloop vdd 0 clk vinp vinn refp refn vcm sel_in cal_a cal_b cal_pol
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a_hi a_lo b_hi b_lo troca_loop

.control
set num_threads=1
save v(xloop.aoutp) v(xloop.aoutn) v(xloop.boutp) v(xloop.boutn) v(refp) v(refn) v(vdd)
+ v(a_hi) v(a_lo) v(b_hi) v(b_lo) v(vinp) v(vinn) v(ctrl_cal_a) v(ctrl_cal_b)
let failures = 0
let fit_residual_limit = 2m
let trim_step = 1m
let nulls = vector(2)

* The controller's bridges would drop ngspice's trtol to 1, which doubles the time points.
set xtrtol=7
stop when time = 2110n
tran 1n 11250n

let va = v(xloop.aoutp) - v(xloop.aoutn)
let vb = v(xloop.boutp) - v(xloop.boutn)
let vr = v(refp) - v(refn)

* RESIDUE NULLS
* A's residues come out at the ends of the first halves of frame 0's cycles 6 and 7,
* B's at the ends of their second halves, arrangement 0 first, and half their
* difference is m Vref. Vref is read with each residue.
let stage = 0
while stage < 2
  if stage eq 0
    set wave = va
  else
    set wave = vb
  end
  let residues = vector(2)
  let vref = 0
  let k = 0
  while k < 2
    let at = cal_start + (k + 1.5 + 0.5 * stage) * 100n - 1n
    let level = -10
    meas tran level find $wave at=$&at
    if level lt -5
      let failures = failures + 1
    end
    let residues[k] = level
    let level = -10
    meas tran level find vr at=$&at
    if level lt -5
      let failures = failures + 1
    end
    let vref = vref + level / 2
    let k = k + 1
  end
  let half = 1000 * (residues[0] - residues[1]) / 2
  echo "calibration residue of stage $&stage at code_search: $&half mV"
  let nulls[stage] = code_search + (residues[0] - residues[1]) / (2 * vref * trim_step)
  let stage = stage + 1
end
let null_a = nulls[0]
let null_b = nulls[1]
echo "residue_null = $&null_a"
echo "residue_null = $&null_b"
let load_a = floor(null_a) + 1
let load_b = floor(null_b) + 1
let load_a = load_a * (load_a gt 0) - (load_a - 63) * (load_a gt 63)
let load_b = load_b * (load_b gt 0) - (load_b - 63) * (load_b gt 63)
echo "search_code = $&load_a"
echo "search_code = $&load_b"
.include $ROOT/benches/trim_word.inc
resume

* GAIN AT THAT CODE
* cycles 1 to 9 of frames 2 to 10; A's amplification in cycle 1 takes the input, read at
* the MDAC's input pins
let vi = v(vinp) - v(vinn)
let va = v(xloop.aoutp) - v(xloop.aoutn)
let vb = v(xloop.boutp) - v(xloop.boutn)
let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1
let points = vector(81)
let point_frames = 2 + floor(points / 9)
let point_cycles = 1 + points - 9 * floor(points / 9)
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
  set fit_label = "stage $&stage at the search's code"
.include $ROOT/benches/stage_fit.inc
  echo "gain = $&fit_gain"
  let stage = stage + 1
end

* the controller's own calibration outputs stayed low once its reset was over
let level = -10
meas tran level max v(ctrl_cal_a) from=400n to=11200n
let level_b = -10
meas tran level_b max v(ctrl_cal_b) from=400n to=11200n
if level gt 0.5 or level_b gt 0.5
  echo "ERROR: the controller drove a calibration sample"
end
if failures gt 0
  echo "ERROR: $&failures measures found nothing"
end
echo "measure_failures = $&failures"
.endc
.end
