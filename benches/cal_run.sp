TROCA start-up calibration on transistors: controller, loop and supply from reset release

.include $ROOT/benches/troca_ctrl_ams.sp
.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

* The supply rises from 0 to vdd in ramp and reaches 90 % at t90, where reset is released
* (at 150 ns if t90 is earlier). The defaults give a settled supply. A t90 in the first
* 0.9 ramp starts the run part-way up the ramp, and bias_hold = 1 then sets the bias core
* at the start to bias_vn, bias_vp and bias_kick. The run ends 60 ns after the rising edge
* that starts cycle number cycles.
.param period=100n ramp=10u t90=-10u cycles=143 clock_to_out=300p
.param bias_hold=0 bias_vn=0 bias_vp=0 bias_kick=0
.csparam period={period}
.csparam cycles={cycles}
.csparam release={max(t90, 150n)}

* KLU solves the loop about twice as fast as the default sparse solver.
.options klu

* SUPPLY
* The references, the common mode and the clock's swing follow the supply in proportion,
* so that no pin stands above a supply that is still low.
.param ramp_start={t90-0.9*ramp}
.param supply_start={vdd*min(1,max(0,-ramp_start/ramp))}
.param ramp_flat={max(ramp_start,0.5n)}
.param ramp_end={max(ramp_start+ramp,ramp_flat+0.5n)}
vvdd vdd 0 pwl(0 {supply_start} {ramp_flat} {supply_start} {ramp_end} {vdd})
brefp refp_source 0 v = 1.15 * v(vdd) / {vdd}
brefn refn_source 0 v = 0.65 * v(vdd) / {vdd}
bvcm vcm_source 0 v = 0.9 * v(vdd) / {vdd}
rrefp refp_source refp 50
rrefn refn_source refn 50
rvcm vcm_source vcm 50

* CLOCK
* cycle c starts at the rising edge at (c + 1) period, as in the fixture
vclk_unit clk_unit 0 pulse(0 1 {period - 0.25n} 0.5n 0.5n {period/2 - 0.5n} {period})
bclk clk_source 0 v = v(clk_unit) * v(vdd)
rclk clk_source clk 50

* COMPARATOR OUTPUT WIRES TO THE CONTROLLER
cahi a_hi 0 5f
calo a_lo 0 5f
cbhi b_hi 0 5f
cblo b_lo 0 5f

* BIAS CORE AT THE START
* Each node is pulled to its value through 1 S in the operating point, and the pull fades
* out over the first nanosecond. With bias_hold = 0 the sources carry nothing.
bhold_vn 0 xloop.xbias.vn i = {bias_hold} * ({bias_vn} - v(xloop.xbias.vn)) * max(0, 1 - time/1n)
bhold_vp 0 xloop.xbias.vp i = {bias_hold} * ({bias_vp} - v(xloop.xbias.vp)) * max(0, 1 - time/1n)
bhold_kick 0 xloop.xbias.kick i = {bias_hold} * ({bias_kick} - v(xloop.xbias.kick)) * max(0, 1 - time/1n)

* RESET, MODE AND TRIM WORD
* trim_load stays low, so the controller calibrates from its reset codes.
vrst rst_n 0 pwl(0 0 {max(t90, 150n)} 0 {max(t90, 150n) + 0.5n} {vdd})
vmode mode 0 0
vload trim_load 0 0
vti0 trim_in0 0 0
vti1 trim_in1 0 0
vti2 trim_in2 0 0
vti3 trim_in3 0 0
vti4 trim_in4 0 0
vti5 trim_in5 0 0
vti6 trim_in6 0 0
vti7 trim_in7 0 0
vti8 trim_in8 0 0
vti9 trim_in9 0 0
vti10 trim_in10 0 0
vti11 trim_in11 0 0

* INPUT
rinp vcm vinp 1k
rinn vcm vinn 1k

* CONTROLLER
xctrl vdd 0 clk rst_n mode trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_in6 trim_in7 trim_in8 trim_in9 trim_in10 trim_in11 a_hi a_lo b_hi b_lo
+ sel_in cal_a cal_b cal_pol trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code_valid rnd_bit rnd_valid cal_done escape troca_ctrl_ams
+ clock_to_out={clock_to_out}

* LOOP
xloop vdd 0 clk vinp vinn refp refn vcm sel_in cal_a cal_b cal_pol
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a_hi a_lo b_hi b_lo troca_loop

.control
set num_threads=1
save v(xloop.aoutp) v(xloop.aoutn) v(xloop.boutp) v(xloop.boutn) v(vcm) v(vdd)
+ v(a_hi) v(a_lo) v(b_hi) v(b_lo) v(cal_a) v(cal_b) v(cal_pol) v(cal_done) v(xloop.xbias.vn)
+ v(trim_a0) v(trim_a1) v(trim_a2) v(trim_a3) v(trim_a4) v(trim_a5)
+ v(trim_b0) v(trim_b1) v(trim_b2) v(trim_b3) v(trim_b4) v(trim_b5)
let failures = 0

* EDGES
* Cycle n after reset release starts at first + n period. A release within 10 ns of a
* clock edge would leave the count to the bridge's delay.
let first = period * (floor(release / period) + 1)
let phase = release / period - floor(release / period)
if phase lt 0.1 or phase gt 0.9
  echo "ERROR: reset release at $&release s lies within 10 ns of a clock edge"
  let failures = failures + 1
end
let last = cycles
let stop = first + last * period + 60n

* The controller's bridges would drop ngspice's trtol to 1, which doubles the time points.
set xtrtol=7
tran 1n $&stop

let da = (v(a_hi) gt 0.9) + (v(a_lo) gt 0.9) - 1
let db = (v(b_hi) gt 0.9) + (v(b_lo) gt 0.9) - 1
let va = v(xloop.aoutp) - v(xloop.aoutn)
let vb = v(xloop.boutp) - v(xloop.boutn)
let cma = (v(xloop.aoutp) + v(xloop.aoutn)) / 2 - v(vcm)
let cmb = (v(xloop.boutp) + v(xloop.boutn)) / 2 - v(vcm)
let code_a = (v(trim_a0) gt 0.9) + 2 * (v(trim_a1) gt 0.9) + 4 * (v(trim_a2) gt 0.9)
+ + 8 * (v(trim_a3) gt 0.9) + 16 * (v(trim_a4) gt 0.9) + 32 * (v(trim_a5) gt 0.9)
let code_b = (v(trim_b0) gt 0.9) + 2 * (v(trim_b1) gt 0.9) + 4 * (v(trim_b2) gt 0.9)
+ + 8 * (v(trim_b3) gt 0.9) + 16 * (v(trim_b4) gt 0.9) + 32 * (v(trim_b5) gt 0.9)
let pol = v(cal_pol) gt 0.9
let ca = v(cal_a) gt 0.9
let cb = v(cal_b) gt 0.9
let done = v(cal_done) gt 0.9

* STATE AT RESET RELEASE
let at = release + 1n
let vdd_release = -10
meas tran vdd_release find v(vdd) at=$&at
let level = -10
meas tran level find v(xloop.xbias.vn) at=$&at
if level lt -5
  let failures = failures + 1
end
let bias_release = level
let release_ns = release * 1e9
let first_ns = first * 1e9
echo "release_ns = $&release_ns"
echo "first_edge_ns = $&first_ns"
echo "vdd_release_v = $&vdd_release"
echo "bias_vn_release_v = $&bias_release"

* WINDOWS
* A window starts at edge W where its stage's cal pulse is found high, cal_a 40 ns after
* the edge and cal_b 90 ns after it, and every window whose decisions lie in the run is
* measured. The stage's code and cal_pol are read 40 ns after W, its cal where it must be
* low, high and low again, and decision i where the controller reads it: A's at the
* falling edge after it, B's at the rising edge after it. A's sample is amplified with D
* forced to zero in cycle W + 1 and B's in the second half of that cycle, where the
* residues are read.
let count_a = 0
let count_b = 0
let n = 0
while n le last - 8
  let tw = first + n * period
  let at = tw + 40n
  let level = -10
  meas tran level find ca at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let hit_a = level
  let at = tw + 90n
  let level = -10
  meas tran level find cb at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let hit_b = level

  let stage = 0
  while stage lt 2
    if ((stage eq 0) and (hit_a gt 0.5)) or ((stage eq 1) and (hit_b gt 0.5))
      let index = count_a * (stage eq 0) + count_b * (stage eq 1)
      let at = tw + 40n
      let level = -10
      meas tran level find code_a at=$&at
      if level lt -5
        let failures = failures + 1
      end
      let trim_a = level
      let level = -10
      meas tran level find code_b at=$&at
      if level lt -5
        let failures = failures + 1
      end
      let trim_b = level
      let level = -10
      meas tran level find pol at=$&at
      if level lt -5
        let failures = failures + 1
      end
      let polarity = level
      let level = -10
      meas tran level find v(vdd) at=$&at
      if level lt -5
        let failures = failures + 1
      end
      let supply = level

      let c = 0
      while c lt 3
        let at = tw - 10n + 50n * (stage + c + (c eq 2))
        let level = -10
        if stage eq 0
          meas tran level find ca at=$&at
        else
          meas tran level find cb at=$&at
        end
        if level lt -5
          let failures = failures + 1
        end
        let cal$&c = level
        let c = c + 1
      end

      let value = 0
      let i = 1
      while i le 12
        let odd = i - 2 * floor(i / 2)
        let level = -10
        if stage eq 0
          let at = tw + (1 + floor(i / 2)) * period + 45n + 50n * odd
          if odd
            meas tran level find db at=$&at
          else
            meas tran level find da at=$&at
          end
        else
          let at = tw + (1 + floor((i + 1) / 2)) * period + 95n - 50n * odd
          if odd
            meas tran level find da at=$&at
          else
            meas tran level find db at=$&at
          end
        end
        if level lt -5
          let failures = failures + 1
        end
        let d$&i = level
        let value = value + level * 2^(12 - i)
        let i = i + 1
      end

      let level = -10
      let at = tw + period + 49n + 50n * stage
      if stage eq 0
        meas tran level find va at=$&at
      else
        meas tran level find vb at=$&at
      end
      if level lt -5
        let failures = failures + 1
      end
      let residue = level * 1000
      let level = -10
      if stage eq 0
        meas tran level find cma at=$&at
      else
        meas tran level find cmb at=$&at
      end
      if level lt -5
        let failures = failures + 1
      end
      let common = level * 1000
      echo "window stage $&stage index $&index cycle $&n vdd_v $&supply trim_a $&trim_a trim_b $&trim_b pol $&polarity cal $&cal0 $&cal1 $&cal2 decisions $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8 $&d9 $&d10 $&d11 $&d12 value $&value residue_mv $&residue common_mode_mv $&common"
      let count_a = count_a + (stage eq 0)
      let count_b = count_b + (stage eq 1)
    end
    let stage = stage + 1
  end
  let n = n + 1
end
echo "windows_a = $&count_a"
echo "windows_b = $&count_b"

* END OF THE RUN
* Both codes as the controller holds them after the last edge, and cal_done there and a
* cycle before.
let tend = first + last * period
let at = tend + 40n
let level = -10
meas tran level find code_a at=$&at
if level lt -5
  let failures = failures + 1
end
let trim_a_end = level
let level = -10
meas tran level find code_b at=$&at
if level lt -5
  let failures = failures + 1
end
let trim_b_end = level
let level = -10
meas tran level find done at=$&at
if level lt -5
  let failures = failures + 1
end
let done_end = level
let at = tend - period + 40n
let level = -10
meas tran level find done at=$&at
if level lt -5
  let failures = failures + 1
end
let done_before = level
echo "trim_a_end = $&trim_a_end"
echo "trim_b_end = $&trim_b_end"
echo "cal_done_before = $&done_before"
echo "cal_done_end = $&done_end"
if failures gt 0
  echo "ERROR: $&failures measures found nothing"
end
echo "measure_failures = $&failures"
.endc
.end
