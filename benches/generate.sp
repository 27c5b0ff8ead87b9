TROCA generate mode: seed in convert mode, then 100 cycles of the closed loop

.include $ROOT/benches/troca_ctrl_ams.sp
.include $ROOT/spice/troca_stage.sp
.include $ROOT/spice/troca_loop.sp

.param seed=0.1234

.param period=100n
.include $ROOT/benches/fixture.sp

* KLU solves the loop about twice as fast as the default sparse solver. chgtol raises the
* floor of the time-step error tolerance for every charge under 0.1 pC, which saves a
* quarter of the run. The stage bench at tt moves its fitted gain by 0.04 % with it, far
* inside what the fraction of ones and the rail count can see, so only this deck takes it.
.options klu chgtol=1e-13

* CLOCK, RESET AND MODE
* Cycle c starts at the rising edge at 200 ns + c 100 ns. Generate mode is asked for
* ahead of cycle 4, so the seed is taken in cycle 4 and the 100 cycles follow.
vrst rst_n 0 pwl(0 0 150n 0 150.5n {vdd})
vmode mode 0 pwl(0 0 530n 0 530.5n {vdd})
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

* SEED INPUT
vinp inp_source 0 {0.9 + seed/2}
vinn inn_source 0 {0.9 - seed/2}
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
save v(xloop.aoutp) v(xloop.aoutn) v(xloop.boutp) v(xloop.boutn)
+ v(a_hi) v(a_lo) v(b_hi) v(b_lo) v(sel_in) v(escape) v(vdd)
* The controller's bridges would drop ngspice's trtol to 1, which doubles the time points.
set xtrtol=7
tran 1n 10.75u 0 2n
let failures = 0
let va = v(xloop.aoutp) - v(xloop.aoutn)
let vb = v(xloop.boutp) - v(xloop.boutn)
let raw_a = (v(a_hi) gt 0.9) ne (v(a_lo) gt 0.9)
let raw_b = (v(b_hi) gt 0.9) ne (v(b_lo) gt 0.9)

* the seed cycle is the one whose rising edge ends sel_in after the mode change
let level = -10
meas tran level when v(sel_in)=0.9 fall=1 from=530n
if level lt -5
  let failures = failures + 1
end
let first = floor((level - 200n) / 100n + 0.5)
echo "seed_cycle = $&first"

* A decides at the start of each cycle and B half a cycle later; raw bit is hi xor lo
let ones = 0
let run = 0
let rail_cycles = 0
let cycle = 0
while cycle < 100
  let t = 200n + (first + cycle) * 100n
  let level = -10
  let at = t + 45n
  meas tran level find raw_a at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let ones = ones + level
  let level = -10
  let at = t + 95n
  meas tran level find raw_b at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let ones = ones + level

* residues at the end of each amplify phase
  let level = -10
  let at = t + 49n
  meas tran level find va at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let railed = abs(level) gt 0.55
  let level = -10
  let at = t + 99n
  meas tran level find vb at=$&at
  if level lt -5
    let failures = failures + 1
  end
  let railed = railed or (abs(level) gt 0.55)
  if railed
    let run = run + 1
  else
    let run = 0
  end
  if run gt rail_cycles
    let rail_cycles = run
  end
  let cycle = cycle + 1
end
let ones_fraction = ones / 200
echo "ones_fraction = $&ones_fraction"
echo "rail_cycles = $&rail_cycles"
let level = -10
meas tran level integ v(escape) from=530n to=10.75u
if level lt -5
  let failures = failures + 1
end
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let escapes = floor(level / 100n / vdd_level + 0.5)
echo "escapes = $&escapes"
echo "measure_failures = $&failures"
.endc
.end
