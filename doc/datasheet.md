# TROCA datasheet

TROCA converts a differential input of 1 Vpp full scale into a 9-bit code at 1 MS/s, and the same loop, left closed, gives random bits at 20 Mbit/s raw and 5 Mbit/s after decimation. It runs from 1.62 to 1.98 V over -40 to 125 C on SKY130, from a 10 MHz clock and three references (refp 1.15 V, refn 0.65 V, vcm 0.9 V).

- 9-bit cyclic ADC, 1 MS/s, one frame of 10 clock cycles a conversion
- true random number source from the same loop, 5 Mbit/s after parity-of-4 decimation
- start-up calibration of each stage's interstage gain, done within 369 clock cycles of reset release
- two 1.5-bit RSD flip-around stages with a 6-bit trim of the feedback capacitor
- folded-cascode OTAs with switched-capacitor common-mode feedback, StrongARM comparators, beta-multiplier bias
- synthesisable controller for calibration, sequencing, RSD correction and decimation

## Design

The loop has two identical stages, A and B. Each stage is an MDAC (sampling capacitor Cs, feedback capacitor Cf with its trim array, switches and a 3-level DAC), a fully differential OTA and two comparators at +Vref/4 and -Vref/4. Stage A amplifies while B samples, and B amplifies while A samples, so one residue goes round the loop once a clock period and is doubled twice. A stage's output is

    out = 2 in - D Vref,    D in {-1, 0, +1}

where D is the stage's decision on its input. The thresholds come from a resistor ladder across refp and refn (taps at 3/8 and 5/8), and the two non-overlapping phases from a clock generator with early phases for bottom-plate sampling.

```
            vinp/vinn (1 kOhm)                refp refn vcm (50 Ohm)
                  |                                 |
   +------------- v ---------------+   +----------- v ----------------+
   | stage A: mdac + ota + 2 comps |-->| stage B: mdac + ota + 2 comps |--+
   +-------------------------------+   +------------------------------+  |
        ^  loop input (mode switch in A's MDAC)                           |
        +-----------------------------------------------------------------+
   clk --> troca_clockgen --> p1 p2 p1e p2e and complements to both stages
   troca_bias --> 10 uA to each OTA      ladder --> vcm +- 62.5 mV thresholds
   a_hi a_lo b_hi b_lo --> troca_ctrl --> sel_in cal_a cal_b cal_pol trim_a trim_b
```

### Convert mode

A frame is 10 clock cycles. Stage A takes the input in the second half of cycle 0 (sel_in high), and the loop then gives eight decisions D1 to D8 on alternate stages by the falling edge of cycle 4. The controller adds them with RSD weights, so the code is

    code = 256 + sum(Dk 2^(8 - k)),  k = 1 to 8

from 1 to 511, and one LSB is Vref/256 = 1.953 mV. The code is valid with code_valid for one cycle, in cycle 5 of the same frame. The loop runs free for the rest of the frame.

### Generate mode

Stage A takes one seed from the input, and the loop then stays closed and iterates the piecewise-affine map x' = 2x - D Vref. Each stage decides once a cycle, and each decision gives the raw bit hi XOR lo. An output bit is the parity of four raw bits 8 positions apart, so the output rate is a quarter of the 20 Mbit/s raw rate. After every seed the first 16 raw bits are dropped. Two successive equal non-zero decisions mean that the residue has left the map's invariant interval (+-Vref/2). The controller then reseeds stage A with one sample in the calibration arrangement, whose residue is a few mV, and pulses escape.

### Start-up calibration

After reset release the controller trims both stages on its own and raises cal_done. It waits 128 cycles for the bias and the common-mode loops, then measures stage A and then stage B in eight pairs of windows each. A window takes one charge-redistribution sample of the stage (cal_a or cal_b for one cycle, with the DAC forced to zero in the following amplify phase) and converts its residue over twelve RSD passes. The two windows of a pair use the two arrangements of the capacitors (cal_pol low, then high) at one trim code, and their difference, about 2^13 (Cs/Cf - 1), cancels the stage's offset. Six pairs set the trim bits MSB first, and the last two measure the search's code c and c + 1 again to round to the nearer one. trim_load writes both codes from trim_in at any time and raises cal_done at once, which ends or forestalls the calibration. It does not wait for the bias and the common-mode loops, so after power-up a host that uses trim_load waits the same 128 cycles before it uses a code or a random bit. A reset starts again with the wait.

## Pins

The analog loop (spice/troca_loop.sp). Voltages are to vss. Every figure of this datasheet was taken with the default conditions.

| Pin | Direction | Legal range | Default condition | Function |
|---|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | 1.8 V, -40 to 125 C | analog and clock supply |
| vss | supply | 0 V | | ground |
| clk | input | 0 to vdd, 50 % duty, 10 MHz | 0.5 ns edges through 50 Ohm | p1 follows it high, p2 low |
| vinp, vinn | input | 0.65 to 1.15 V each, 0.9 V common mode (1 Vpp differential full scale) | through 1 kOhm | differential input, sampled by stage A |
| refp | input | 1.15 V | through 50 Ohm | upper reference, top of the threshold ladder |
| refn | input | 0.65 V | through 50 Ohm | lower reference, bottom of the ladder |
| vcm | input | 0.9 V | through 50 Ohm | common mode of the OTAs and the sampled signal |
| sel_in, cal_a, cal_b, cal_pol | input | 0 or vdd | kit buffer (buf_2) from troca_ctrl | controls, latched in each stage's amplify phase |
| trim_a5 to trim_a0, trim_b5 to trim_b0 | input | 0 or vdd | kit buffer (buf_2) from troca_ctrl | trim code of each stage's feedback capacitor, 32 nominal |
| a_hi, a_lo, b_hi, b_lo | output | 0 or vdd | the controller's input bridge | comparator decisions of stages A and B, held by SR latches |

## Controller

rtl/troca_ctrl.sv, one clock domain on clk, with registers on both edges and an asynchronous active-low reset.

| Port | Width | Direction | Function |
|---|---|---|---|
| clk | 1 | input | 10 MHz clock |
| rst_n | 1 | input | asynchronous reset, active low; its release starts the calibration |
| mode | 1 | input | 0 convert, 1 generate; ignored until cal_done |
| trim_load | 1 | input | loads trim_in into both trim codes and raises cal_done |
| trim_in | 12 | input | [5:0] stage A's code, [11:6] stage B's code |
| a_hi, a_lo | 1 each | input | stage A's comparators, taken at the falling edge |
| b_hi, b_lo | 1 each | input | stage B's comparators, taken at the rising edge |
| sel_in | 1 | output | stage A samples the input pins in the coming cycle (frame start or seed) |
| cal_a, cal_b | 1 each | output | one calibration sample of stage A (from a rising edge) or B (from a falling edge); cal_a also reseeds generate mode |
| cal_pol | 1 | output | capacitor arrangement of the calibration sample |
| trim_a, trim_b | 6 each | output | trim codes of the two stages |
| code | 9 | output | conversion result, held until the next one |
| code_valid | 1 | output | high for one cycle when code is new |
| rnd_bit, rnd_valid | 1 each | output | decimated random bit and its strobe; rnd_valid stays low until cal_done |
| cal_done | 1 | output | the calibration has ended or trim_load was seen |
| escape | 1 | output | pulse when generate mode reseeds after an escape |

Reset values are mode-independent: trim codes 32, code 256, every strobe low, cal_done low.

| Control state | Result |
|---|---|
| after rst_n rises | 128 cycles of wait, 240 cycles of calibration, then cal_done; frames or the first seed follow in cycle 369 |
| mode = 0 after cal_done | a frame every 10 cycles, code_valid in cycle 5 of each |
| mode = 1 after cal_done | one seed, then 8 random bits every 16 cycles once the first 16 raw bits after the seed are dropped |
| mode changed | the running frame ends, and the new mode starts at the next edge (a seed, or a frame) |
| trim_load = 1 | both trims from trim_in at the next rising edge, cal_done high, calibration ended, no 128-cycle wait for the bias and common-mode loops |

## Timing

One conversion frame in convert mode. A samples in p2 (clk low), amplifies in p1 (clk high) and decides at the start of p1, B the other way round.

```
cycle        0     1     2     3     4     5     6     7     8     9     0
clk          /--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__/--\__
sel_in       ------\_____________________________________________________/-----
A samples       vin
A decides          D1    D3    D5    D7
B decides             D2    D4    D6    D8
code_valid   ______________________________/-----\_____________________________
code         ==== previous ================X====== new =========================
```

The calibration after reset release, and one pair of windows inside it (stage A; stage B is the same, with cal_b from the falling edge):

```
cycle        0 to 127     128 to 247          248 to 367          368
activity     wait         stage A, 8 pairs    stage B, 8 pairs    cal_done rises
trim_a       32           trial codes         found               found
trim_b       32           32                  trial codes         found

pair cycle   0  1  2  3  4  5  6  7  8  9  10 11 12 13 14 15
window       0                    1                       0
cal_a        ---\_________________/--\____________________/--
cal_pol      _____________________/-----------------------\__
trim_a       c                                            next
```

During the calibration sel_in, code_valid and escape stay low, mode is ignored, and rnd_valid stays low until cal_done in either mode. The calibration notes give the window timing and the search step by step.

## Results

Every figure below is from the clean-clone .ci/run of 2026-12-22 on commit 4fef7bd (19.9 minutes on 8 cores with an empty HOME, exit 0). It gave SIGNOFF OPEN on signoff/troca.toml, with 31 of 37 spec items passed and every other one listed in signoff/pending, and its faults check caught all three faults (the ladder segment, the calibration's rounding and the bias start-up device). troca_ota.toml and troca_mdac.toml each gave SIGNOFF PASS (DRC, LVS and the layout fault). Every figure equals those of a signoff run of the same sources in the working tree earlier that day (values.csv compared row by row). The tables are generated by scripts/datasheet_tables.tcl from that run's output folder, and every figure in them is one that a bench printed. The Source column says what was simulated:

- layout: ngspice on the whole loop (or one stage and its load) with the drawn OTA and MDAC of both stages as their reduced extraction (capacitance only, fingers as m, scripts/reduce_extracted.tcl), and the bias, comparators, clock generator, ladder and the controller's kit buffers as schematics with estimated wire loads. signoff matches the reduced netlists against the schematics, and the drawn blocks' own configurations judge Magic's full netlists.
- schematic: the block's own bench on its schematic netlist, with its real load.
- layout (model bench) and layout (.noise): block simulations that the model bench runs at each corner on the same netlists as layout.
- model: the real-number model (model/troca_model.sv) around the controller's RTL, with the parameters that the model bench takes from those block simulations at the same corner.
- RTL, RTL in ngspice and routed layout: the controller in Icarus, through ngspice's d_cosim bridges and kit buffers, and through the stock OpenROAD flow.

The corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125 C, high passives), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_cold (ff, 1.98 V, -40 C, low passives). The mismatch rows are fixed-seed samples at tt. A limit marked budget is the plan's, held by an own row of the project.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Interstage gain after trim, stage A / B | layout | 1.9978 / 1.9979 | 1.9996 / 1.9984 | 1.9997 / 1.9998 | 1.9994 / 1.9991 | 1.996 to 2.004 |
| Trim code loaded, A / B | layout | 33 / 33 | 30 / 31 | 30 / 30 | 34 / 34 | 0 to 63 |
| Interstage gain at the upper code around the residue null, A / B | layout |  |  | 1.9986 / 1.9986 |  | 1.996 to 2.004 |
| That code, A / B | layout |  |  | 31 / 31 |  | 0 to 63 |
| Largest code error of the eight DC inputs (LSB) | layout | 1 | 0 | 0 | 1 | 2 |
| Frames whose first decision disagrees with the input's zone | layout | 0 | 0 | 0 | 0 | 0 |
| Model codes less transistor codes, largest on the nine inputs (LSB) | model against layout | 1 | 0 | 0 | 1 | 1 |
| Power in convert mode (mW) | layout | 1.89 | 1.75 | 1.19 | 2.17 | 5 at tt |
| Interstage gain over 10 mismatch samples, both stages (stage bench) | layout | 1.9974 to 1.9989 |  |  |  | 1.996 to 2.004 |
| Generate mode, raw fraction of ones over 100 cycles | layout | 0.515 | 0.490 | 0.505 | 0.520 | 0.38 to 0.62 |
| Generate mode, escapes in those cycles | layout | 0 | 0 | 0 | 0 |  |
| Generate mode, longest run at a rail (cycles) | layout | 0 | 0 | 0 | 0 | 8 |
| OTA phase margin, amplify phase with the drawn MDACs as load (deg) | layout | 78.4 | 83.8 | 85.5 | 75.8 | 55 |
| OTA unity-gain frequency (MHz) | layout | 33.9 | 27.7 | 32.4 | 42.1 |  |
| OTA DC gain (dB) | layout | 79.1 | 76.5 | 77.5 | 79.3 | 72 (budget) |
| OTA output common mode less vcm (mV) | layout | -0.10 | 0.67 | -0.10 | -0.09 | -10 to 10 |
| OTA input-referred noise, amplify phase (uV rms) | layout | 139 | 172 | 147 | 120 | 250 (budget) |
| Common-mode loop phase margin (deg) | layout | 94.2 | 99.1 | 99.5 | 92.7 | 45 |
| Bias current (uA) | schematic | 10.5 | 10.8 | 7.3 | 11.0 | 10 +-35 % (budget) |
| Bias start-up after the supply's 90 % point, 10 us and 1 ms ramps (us) | schematic | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 10 |
| Settling error at 10 MHz against half rate, code 32, A / B (%) | layout (model bench) | 0.001 / -0.000 | 0.042 / 0.005 | 0.059 / 0.048 | -0.004 / -0.000 | -0.02 to 0.02 |
| Calibration residue against m Vref, largest at codes 16 and 32 (mV) | layout (model bench) | 0.41 | 0.15 | 0.17 | 0.22 | 0.5 |
| Calibration residue at code 22, one arrangement, 0.2 V input (mV) | layout | 5.35 | 4.58 | 4.55 | 6.05 | 2.5 to 8.5 |
| Comparator decision at 5 mV overdrive (ns) | schematic | 1.37 | 2.11 | 1.80 | 0.95 | 1.5 (budget) |
| Comparator offset, sigma over 20 mismatch samples (mV) | schematic | 12.3 |  |  |  | 5 (budget) |
| Non-overlap gap between p1 and p2 (ns) | schematic | 1.39 | 1.98 | 2.31 | 1.04 | 0.8 to 3 |
| Lead of the early phases (ns) | schematic | 0.59 | 0.91 | 0.95 | 0.41 | 0.3 |
| Switch resistance, worst over 0.65 to 1.15 V (Ohm) | schematic | 473 | 765 | 1517 | 192 | 2000 |
| Controller frames with a wrong code through the co-simulation bridges | RTL in ngspice | 0 | 0 | 0 | 0 | 0 |
| Controller testbench around the model, failed checks / unknown outputs | RTL | 0 / 0 |  |  |  | 0 |
| Controller unit testbench, failed checks | RTL | 0 |  |  |  | 0 |
| Controller routing violations | routed layout | 0 |  |  |  | 0 |
| Controller setup slack, slow / fast Liberty, 5 % derate (ns) | routed layout | 6.976 / 8.806 |  |  |  | 0 |
| Controller hold slack, slow / fast Liberty, 5 % derate (ns) | routed layout | 0.654 / 0.148 |  |  |  | 0 |

Notes on the results:

- Missed, and listed in signoff/pending with their attempts: the settling error at ss_hot and ss_cold (the next stage's sampling path), the comparator's decision time at ss_hot and ss_cold and its offset, the calibration search at tt (each stage two codes away in 8 start-ups of 100, design review F3), and the random stream's rows (design review E1).
- The gain at the upper code around each stage's residue null is the lower-gain code on which the start-up calibration can end (search_gain, design review D6). CI holds it at ss_cold. The same bench run with signoff sim on the sources of commit 4fef7bd gave 1.9988 / 1.9988 at tt (code 32), 1.9984 / 1.9985 at ss_hot (31) and 1.9991 / 1.9994 at ff_cold (34).
- Generate mode's 100 cycles fall inside the calibration's 128-cycle wait, so the loop runs at the reset trims (32, 32). The loop is chaotic, so the orbit, and with it the fraction of ones, moves whenever the netlist's order changes the time steps.
- The power row takes every supply and reference pin in convert mode. Generate mode runs the same circuits at the same clock and was not measured apart.
- rst_n is asynchronous and has no synchroniser in the controller. The flow times its release against the rising edge, so the host must release it on that edge or add a two-flop synchroniser.

## Noise

ngspice's devices are silent in transient, so no transient figure includes noise. The noise is an estimate from .noise on held phases (benches/model_noise.sp), with every held MDAC in loop mode at trim code 32:

- The charge that Cs, Cf and the trim bridge keep when the top plates open, referred to the stage input, against 2kT/C of 116 uV rms for the nominal 611 fF at 27 C.
- The amplify phase's noise at the OTA's output as the next stage keeps it, less that stage's own kT/C.
- One stage input-referred is the root sum of squares of the first and of the second over the gain of 2, inside the plan's 250 uV budget at every corner (model table).

The model adds both to every amplification as one Gaussian sample from a fixed seed, so the SNDR and the stream include them. At 1 LSB of 1.953 mV the stage noise is about 0.08 LSB rms.

## Power and figures of merit

At tt the whole IP draws 1.89 mW in convert mode at 1 MS/s. With the model's SNDR of 54.7 dB (8.8 effective bits) that is a Walden figure of 4.2 pJ a conversion step. The OTAs take most of it (about 0.49 mA each at tt, 1.5 times the plan's 0.3 mA, which buys their settling at ss_cold). As a random source the same power gives 94 pJ a raw bit at 20 Mbit/s and 378 pJ a decimated bit at 5 Mbit/s.

| Design | Kind | Rate | Power | Resolution or quality | Energy |
|---|---|---|---|---|---|
| TROCA (SKY130, OTA and MDAC extracted, SNDR from the model) | 9-bit cyclic | 1 MS/s | 1.89 mW | 8.8 ENOB | 4.2 pJ/step |
| TROCA as a random source | chaotic map | 5 Mbit/s decimated | 1.89 mW (convert mode) | bias and autocorrelation from the model | 378 pJ/bit |
| SUN_SAR9B (Wulff, SKY130, schematic) | 9-bit SAR | 8 MS/s | 183 uW | 8.08 ENOB without device noise | 85 fJ/step |
| TT06 SAR (Wulff, SKY130, extracted) | 8-bit SAR | 8 MS/s | about 84 uW | 6.8 ENOB | 93 fJ/step |
| Differential current-mode chaos RNG (IEEE TVLSI, 2008) | chaos TRNG, 90 nm | 25 Mbit/s | 0.8 mW | FIPS 140-2 on hardware | 32 pJ/bit |
| Piecewise-affine Markov map RNG (0.35 um) | chaos TRNG | 40 Mbit/s | 29 mW | NIST SP 800-22 | 725 pJ/bit |

A SAR converter of the same resolution spends far less, because TROCA's two OTAs settle a residue twice every clock period whatever the mode. The cyclic loop buys the random source and a small area instead. The other designs' figures are their authors' and were not rerun here.

## Drawn blocks

| Block | Size (um) | DRC | LVS | Own row on the extracted netlist |
|---|---|---|---|---|
| troca_ota | 110.1 x 163.3 | clean (KLayout and Magic) | 73 devices, 12 ports | open-loop DC gain with its load, 72 dB or more |
| troca_mdac | 215.4 x 141.5 | clean (KLayout and Magic) | 432 devices, 32 ports | Cf/Cs at trim code 32 within 1 %, summing-node to own-output coupling within 0.1 fF |
| troca_ctrl (flow) | 171.6 x 171.6 | routed with no violation | not run (the flow's make lvs fails as installed) | setup and hold slack at slow and fast corners with a 5 % derate |

Cs and Cf of each side are a 2 x 2 common centroid inside a ring of dummies, with the 6-bit trim array and its bridge beside them and the P and N halves mirrored. The OTA's input pair, tail units and sink units are common-centroid rows. The controller is about 1,140 cells after synthesis and 1,264 placed logic cells after the flow's repairs, at 40 % core utilisation (flow notes).

## Model

The model bench runs three block simulations at each corner, through the corner's models and the drawn blocks' reduced extraction: the loop at 10 MHz with stage fits at trim codes 16 and 32, the calibration residues in both arrangements and a half-rate segment (2.6 us), the trip points of one stage's comparators on the ladder, and the noise above. The model then runs around the controller's RTL, compiled by Verilator (model notes), for the start-up calibration at 100 noise seeds, three streams of 2^20 decimated bits and a sine. The comparators' offset patterns of design review E1 move every comparator by three times the comparator_offset row's sigma (12.29 mV at tt, typed into the bench), so that each stage's middle zone widens, or narrows.

| Figure | Source | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Noise kept at sampling, input-referred (uV rms) | layout (.noise) | 103 | 109 | 78 | 96 |  |
| Amplify-phase noise kept by the next stage (uV rms) | layout (.noise) | 233 | 244 | 171 | 222 |  |
| Stage noise, input-referred (uV rms) | layout (.noise) | 156 | 164 | 116 | 147 | 250 (budget) |
| Comparator trip point less +-Vref/4, hi / lo (mV) | schematic | 3.72 / -3.72 | 0.81 / -0.81 | 4.33 / -4.24 | 7.78 / -7.73 |  |
| Trim code from G and VD before rounding, A / B | layout (model bench) | 32.50 / 32.66 | 30.51 / 30.62 | 30.01 / 30.54 | 33.70 / 34.07 |  |
| Stream with the simulated offsets: bias / largest autocorrelation | model | 0.0008 / 0.0013 (lag 3) | 0.0008 / 0.0020 (lag 2) | 0.0008 / 0.0018 (lag 6) | 0.0004 / 0.0022 (lag 3) | 0.002 / 0.005 |
| Zones widened by 3 sigma: bias / largest autocorrelation | model | 0.0063 / 0.0112 (lag 1) | 0.0044 / 0.0062 (lag 1) | 0.0057 / 0.0081 (lag 1) | 0.0069 / 0.0072 (lag 1) | 0.002 / 0.005 |
| Zones narrowed by 3 sigma: bias / largest autocorrelation | model | 0.0021 / 0.0019 (lag 1) | 0.0002 / 0.0031 (lag 1) | 0.0013 / 0.0026 (lag 1) | 0.0010 / 0.0028 (lag 1) | 0.002 / 0.005 |
| Cycles for 2^20 bits, nominal / widened / narrowed (millions) | model | 2.10 / 2.10 / 9.65 | 2.10 / 2.10 / 18.49 | 2.10 / 2.10 / 8.60 | 2.10 / 2.72 / 4.28 |  |
| SNDR, 0.47 V sine in bin 1031 of 4096 conversions (dB) | model | 54.73 | 54.75 | 55.04 | 54.88 | 53 (stretch) |
| Start-up calibration, cycles from reset release to cal_done | model | 369 | 369 | 369 | 369 | 400 |
| Codes found at 100 noise seeds, stage A | model | 31 (8), 32 (92) | 30 (76), 31 (24) | 30 (89), 31 (11) | 33 (31), 34 (69) |  |
| Codes found at 100 noise seeds, stage B | model | 31 (8), 32 (92) | 30 (70), 31 (30) | 30 (80), 31 (20) | 33 (34), 34 (66) |  |
| Largest distance from the code of G and VD (codes) | model | 2 | 1 | 1 | 1 | 1 |
| Stage calibrations more than one code away, of 200 | model | 16 | 0 | 0 | 0 |  |

The calibration runs from reset release with the simulated comparator offsets and the model's noise. At tt both stages' residue nulls lie near 31.9 (design review F3) while G and VD at 10 MHz put them at 32.50 and 32.66, and the search's noise of about a quarter of a step then ends each stage at 31 in 8 start-ups of 100, two codes from the 33 that the benches load. The rows rng_bias and rng_autocorrelation take the worse of the two patterns and miss at every corner in the widened pattern, and the narrowed pattern's bias misses at tt too (design review E1). The narrowed zones set off the escape detector, which reseeds and discards, so those streams take 2 to 9 times the cycles. The convert bench runs the model with its own run's G, VD and offset of each stage at the loaded code, no noise and nominal comparators, and the model's codes stay within 1 LSB of the transistors' (results table).

## Plots

Each plot names the run that made it in its footnote. The pictures in doc/plots come from `make plots` on the clean clone of commit 4fef7bd on 2026-12-22 that ran the CI above, and its model and generate runs at tt gave the same figures as that CI run. `make plots` draws them again from a model run and a generate run at tt (scripts/plot_model.tcl and scripts/plot_return_map.tcl, about 7 minutes on one core in that run) and the layout pictures from the GDS that `make layout` writes.

- doc/plots/troca_model_transfer.png and troca_model_linearity.png: the model's codes over a slow ramp of 256 inputs a code at tt, and its DNL and end-point INL over codes 2 to 510 (largest |DNL| 0.14 LSB, largest |INL| 0.21 LSB, no missing code).
- doc/plots/troca_model_spectrum.png: the model bench's own sine record at tt, 4096 conversions with SNDR 54.73 dB.
- doc/plots/troca_return_map.png: generate mode's residues x(n + 1) against x(n) from the transistor generate bench at tt, 200 residues over 100 cycles, against the ideal map (largest departure from 2x - D Vref 0.36 mV).
- doc/plots/troca_ota_layout.png and troca_mdac_layout.png: the drawn OTA and MDAC.

## Run times

Wall time of each bench run in the same clean-clone run, from scripts/runtimes.tcl on its output folder, with the runs of the three planted faults of signoff/troca.toml. Each run is one ngspice or command process on one thread (the flow runs OpenROAD with one thread), so the sum is in core-minutes. The machine ran only this CI.

| Bench | Run | Minutes |
|---|---|---|
| cal_residue | ff_cold | 0.7 |
| cal_residue | ss_cold | 0.6 |
| cal_residue | ss_hot | 0.5 |
| cal_residue | tt | 0.5 |
| clockgen | ff_cold | 0.1 |
| clockgen | ss_cold | 0.1 |
| clockgen | ss_hot | 0.1 |
| clockgen | tt | 0.1 |
| cm_loop | ff_cold | 0.1 |
| cm_loop | ss_cold | 0.1 |
| cm_loop | ss_hot | 0.1 |
| cm_loop | tt | 0.1 |
| comparator | ff_cold | 0.4 |
| comparator | ss_cold | 0.3 |
| comparator | ss_hot | 0.3 |
| comparator | tt | 0.3 |
| comparator_offset | tt_sample_1 | 0.1 |
| comparator_offset | tt_sample_2 | 0.1 |
| comparator_offset | tt_sample_3 | 0.1 |
| comparator_offset | tt_sample_4 | 0.1 |
| comparator_offset | tt_sample_5 | 0.1 |
| comparator_offset | tt_sample_6 | 0.1 |
| comparator_offset | tt_sample_7 | 0.1 |
| comparator_offset | tt_sample_8 | 0.1 |
| comparator_offset | tt_sample_9 | 0.1 |
| comparator_offset | tt_sample_10 | 0.1 |
| comparator_offset | tt_sample_11 | 0.1 |
| comparator_offset | tt_sample_12 | 0.1 |
| comparator_offset | tt_sample_13 | 0.1 |
| comparator_offset | tt_sample_14 | 0.1 |
| comparator_offset | tt_sample_15 | 0.1 |
| comparator_offset | tt_sample_16 | 0.1 |
| comparator_offset | tt_sample_17 | 0.1 |
| comparator_offset | tt_sample_18 | 0.1 |
| comparator_offset | tt_sample_19 | 0.1 |
| comparator_offset | tt_sample_20 | 0.1 |
| convert | ff_cold | 6.2 |
| convert | ss_cold | 7.4 |
| convert | ss_hot | 6.0 |
| convert | tt | 6.4 |
| ctrl_cosim | ff_cold | 0.1 |
| ctrl_cosim | ss_cold | 0.1 |
| ctrl_cosim | ss_hot | 0.1 |
| ctrl_cosim | tt | 0.0 |
| flow | tt | 4.0 |
| generate | ff_cold | 4.8 |
| generate | ss_cold | 4.8 |
| generate | ss_hot | 3.6 |
| generate | tt | 3.3 |
| logic | tt | 0.0 |
| model | ff_cold | 3.2 |
| model | ss_cold | 2.0 |
| model | ss_hot | 2.3 |
| model | tt | 2.4 |
| ota_loop | ff_cold | 0.1 |
| ota_loop | ss_cold | 0.2 |
| ota_loop | ss_hot | 0.1 |
| ota_loop | tt | 0.1 |
| search_gain | ss_cold | 6.5 |
| stage | tt_sample_1 | 1.0 |
| stage | tt_sample_2 | 1.2 |
| stage | tt_sample_3 | 1.1 |
| stage | tt_sample_4 | 1.1 |
| stage | tt_sample_5 | 1.1 |
| stage | tt_sample_6 | 1.2 |
| stage | tt_sample_7 | 1.0 |
| stage | tt_sample_8 | 1.1 |
| stage | tt_sample_9 | 1.1 |
| stage | tt_sample_10 | 2.0 |
| startup | ff_cold | 0.0 |
| startup | ss_cold | 0.0 |
| startup | ss_hot | 0.0 |
| startup | tt | 0.0 |
| switch | ff_cold | 0.0 |
| switch | ss_cold | 0.0 |
| switch | ss_hot | 0.1 |
| switch | tt | 0.0 |
| startup under fault bias_kick_wrong_node | ff_cold | 0.0 |
| startup under fault bias_kick_wrong_node | ss_cold | 0.0 |
| startup under fault bias_kick_wrong_node | ss_hot | 0.0 |
| startup under fault bias_kick_wrong_node | tt | 0.0 |
| logic under fault calibration_rounding_dropped | tt | 0.0 |
| model under fault ladder_segment_long | ff_cold | 3.0 |
| model under fault ladder_segment_long | ss_cold | 2.0 |
| model under fault ladder_segment_long | ss_hot | 1.6 |
| model under fault ladder_segment_long | tt | 1.9 |
| all benches | sum | 91.4 |

The sum, 91.4 core-minutes, is inside the 200 that a two-core machine needs to finish CI within two hours, and the whole run took 19.9 minutes on 8 cores. search_gain adds 6.5 core-minutes at ss_cold. The clean-clone run of 6c297de summed 199.1 core-minutes in 38.6 minutes without it, on a slower machine: the controller's flow, which nothing here changes, took 4.0 minutes in this run against 8.6 then, and the convert runs 6.0 to 7.4 against 15.3 to 17.9. At that machine's speed the benches of this run would sum to about 200 core-minutes, so a bench added later must still win back time first, for example in the ladder fault's four model runs (8.5 core-minutes here).
