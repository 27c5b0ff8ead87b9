TROCA controller co-simulation through the XSPICE bridges and kit buffers

.include $ROOT/benches/troca_ctrl_ams.sp

* SUPPLY, CLOCK AND RESET
vvdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 100n 0.5n 0.5n 49.5n 100n)
rclk clk_source clk 50
vrst rst_n 0 pwl(0 0 150n 0 150.5n {vdd})
vmode mode 0 0

* TRIM WORD
* trim_a = 22 and trim_b = 41, loaded at the rising edge of 2.6 us
vload trim_load 0 pwl(0 0 2530n 0 2530.5n {vdd} 2630n {vdd} 2630.5n 0)
vti0 trim_in0 0 0
vti1 trim_in1 0 {vdd}
vti2 trim_in2 0 {vdd}
vti3 trim_in3 0 0
vti4 trim_in4 0 {vdd}
vti5 trim_in5 0 0
vti6 trim_in6 0 {vdd}
vti7 trim_in7 0 0
vti8 trim_in8 0 0
vti9 trim_in9 0 {vdd}
vti10 trim_in10 0 0
vti11 trim_in11 0 {vdd}

* COMPARATOR DECISIONS
* Frame f starts at 200 ns + f us. A's decision changes 3 ns after each rising
* edge and B's 3 ns after each falling edge, as the comparators' strobes do.
* Cycles 1 to 4 carry D1 to D8 of the frame, the others A = -1 and B = +1,
* so a capture one edge off gives a different code.
*   frame 0: +1 -1 +1 -1 +1 -1 +1 -1  code 341
*   frame 1: -1  0 +1 +1  0 -1  0 +1  code 173
*   frame 2:  0 +1 -1  0 +1 +1 -1 -1  code 297
*   frame 3: +1 +1 +1 +1 +1 +1 +1 +1  code 511
va_hi a_hi 0 pwl(0 0 303n 0 303.2n {vdd} 703n {vdd} 703.2n 0 1403n 0 1403.2n {vdd}
+ 1503n {vdd} 1503.2n 0 2503n 0 2503.2n {vdd} 2603n {vdd} 2603.2n 0 3303n 0 3303.2n {vdd}
+ 3703n {vdd} 3703.2n 0)
va_lo a_lo 0 pwl(0 0 303n 0 303.2n {vdd} 703n {vdd} 703.2n 0 1403n 0 1403.2n {vdd}
+ 1703n {vdd} 1703.2n 0 2303n 0 2303.2n {vdd} 2403n {vdd} 2403.2n 0 2503n 0 2503.2n {vdd}
+ 2603n {vdd} 2603.2n 0 3303n 0 3303.2n {vdd} 3703n {vdd} 3703.2n 0)
vb_hi b_hi 0 pwl(0 {vdd} 353n {vdd} 353.2n 0 753n 0 753.2n {vdd} 1353n {vdd} 1353.2n 0
+ 1453n 0 1453.2n {vdd} 1553n {vdd} 1553.2n 0 1653n 0 1653.2n {vdd} 2453n {vdd} 2453.2n 0
+ 2553n 0 2553.2n {vdd} 2653n {vdd} 2653.2n 0 2753n 0 2753.2n {vdd})
vb_lo b_lo 0 pwl(0 {vdd} 353n {vdd} 353.2n 0 753n 0 753.2n {vdd} 1553n {vdd} 1553.2n 0
+ 1653n 0 1653.2n {vdd} 2653n {vdd} 2653.2n 0 2753n 0 2753.2n {vdd})

* CONTROLLER
xctrl vdd 0 clk rst_n mode trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ trim_in6 trim_in7 trim_in8 trim_in9 trim_in10 trim_in11 a_hi a_lo b_hi b_lo
+ sel_in cal_a cal_b cal_pol trim_a0 trim_a1 trim_a2 trim_a3 trim_a4 trim_a5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 code0 code1 code2 code3 code4 code5
+ code6 code7 code8 code_valid rnd_bit rnd_valid cal_done escape troca_ctrl_ams

* MDAC LATCH INPUTS
csel sel_in 0 10f
ccal_a cal_a 0 10f
ccal_b cal_b 0 10f
ccal_pol cal_pol 0 10f

.control
save v(sel_in) v(cal_a) v(cal_b) v(cal_pol) v(code_valid) v(cal_done) v(escape)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(trim_a0) v(trim_a1) v(trim_a2) v(trim_a3) v(trim_a4) v(trim_a5)
+ v(trim_b0) v(trim_b1) v(trim_b2) v(trim_b3) v(trim_b4) v(trim_b5)
tran 1n 4.3u

let code_errors = 0
let valid_errors = 0
let sel_errors = 0
let trim_errors = 0
let cal_errors = 0
let measure_failures = 0

* Every measure starts from -10, so one that fails is counted and never reused.

* CODES
compose code_expected values 341 173 297 511
let f = 0
while f < 4
  let t = 770n + f * 1u
  let code = 0
  let b = 0
  while b < 9
    let level = -10
    meas tran level find v(code$&b) at=$&t
    if level lt -5
      let measure_failures = measure_failures + 1
    end
    let code = code + (level gt 0.9) * 2^b
    let b = b + 1
  end
  echo "code_frame$&f = $&code"
  if code ne code_expected[f]
    let code_errors = code_errors + 1
  end
  let f = f + 1
end

* CODE_VALID IN CYCLE 5 AND SEL_IN IN CYCLE 0 OF EACH FRAME
let f = 0
while f < 4
  let cycle = 0
  while cycle < 10
    let t = 270n + f * 1u + cycle * 100n
    let level = -10
    meas tran level find v(code_valid) at=$&t
    if level lt -5
      let measure_failures = measure_failures + 1
    end
    if (level gt 0.9) ne (cycle eq 5)
      let valid_errors = valid_errors + 1
    end
    let level = -10
    meas tran level find v(sel_in) at=$&t
    if level lt -5
      let measure_failures = measure_failures + 1
    end
    if (level gt 0.9) ne (cycle eq 0)
      let sel_errors = sel_errors + 1
    end
    let cycle = cycle + 1
  end
  let f = f + 1
end

* TRIM AND CAL_DONE BEFORE AND AFTER THE LOAD
compose trim_expected values 32 32 0 22 41 1
let i = 0
foreach when 2550n 2700n
  foreach bus trim_a trim_b
    let word = 0
    let b = 0
    while b < 6
      let level = -10
      meas tran level find v($bus$&b) at=$when
      if level lt -5
        let measure_failures = measure_failures + 1
      end
      let word = word + (level gt 0.9) * 2^b
      let b = b + 1
    end
    if word ne trim_expected[i]
      let trim_errors = trim_errors + 1
    end
    let i = i + 1
  end
  let level = -10
  meas tran level find v(cal_done) at=$when
  if level lt -5
    let measure_failures = measure_failures + 1
  end
  if (level gt 0.9) ne trim_expected[i]
    let trim_errors = trim_errors + 1
  end
  let i = i + 1
end

* CALIBRATION CONTROLS AND ESCAPE STAY LOW IN CONVERT MODE
foreach line cal_a cal_b cal_pol escape
  let level = -10
  meas tran level max v($line) from=200n to=4.3u
  if level lt -5
    let measure_failures = measure_failures + 1
  end
  if level gt 0.9
    let cal_errors = cal_errors + 1
  end
end

echo "code_errors = $&code_errors"
echo "valid_errors = $&valid_errors"
echo "sel_errors = $&sel_errors"
echo "trim_errors = $&trim_errors"
echo "cal_errors = $&cal_errors"
echo "measure_failures = $&measure_failures"
.endc
.end
