# TROCA datasheet

TROCA converts a differential input of 1 Vpp full scale into a 9-bit code at 1 MS/s, and the same loop, left closed, gives random bits at 20 Mbit/s raw and 5 Mbit/s after decimation. It runs from 1.62 to 1.98 V over -40 to 125 C on SKY130, from a 10 MHz clock and three references (refp 1.15 V, refn 0.65 V, vcm 0.9 V).

Every figure here is from ngspice. The OTA and the MDAC are drawn (layout/) and every loop bench simulates their extracted netlists (capacitance only) in both stages, as scripts/reduce_extracted.tcl reduces them: the gate fingers that Magic writes one by one are written as one instance of one finger's width with m the count, and wiring coupling under 0.1 fF is moved to ground at both nets except on the summing nodes, trim bridges, OTA inputs and outputs. signoff matches the reduced netlists against the schematics, and the drawn blocks' own configurations judge Magic's full netlists. The bias, comparators and clock generator are schematic netlists with estimated wire loads, and so are the wires between blocks. The random stream, SNDR and the model's codes come from the real-number model (model/troca_model.sv) around the controller's RTL, whose parameters the model bench takes from block simulations at the same corner (section Model).

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 10 MHz, 50 % duty; p1 follows it high, p2 low |
| vinp, vinn | input | differential input, 0.9 V common mode, driven through 1 kOhm |
| refp, refn, vcm | input | references, driven through 50 Ohm |
| sel_in, cal_a, cal_b, cal_pol | input | controls from troca_ctrl, latched in each stage's amplify phase |
| trim_a[5:0], trim_b[5:0] | input | feedback-capacitor trim of each stage, code 32 nominal |
| a_hi, a_lo, b_hi, b_lo | output | comparator decisions of stages A and B, held by SR latches |

The controller (rtl/troca_ctrl.sv) adds clk, rst_n, mode, trim_load and trim_in[11:0] as inputs, and code[8:0], code_valid, rnd_bit, rnd_valid, cal_done and escape as outputs.

## Operation

In convert mode a frame is 10 clock cycles. Stage A samples the input in the second half of cycle 0, and the decisions D1 to D8 alternate between the stages. The code is 256 + sum(Dk 2^(8-k)) and is valid from cycle 5 of the same frame (code_valid for one cycle). One LSB is Vref/256 = 1.953 mV.

In generate mode stage A takes one seed sample from the input, and the loop then runs closed. Each stage decides once a cycle, and each decision gives the raw bit hi XOR lo. An output bit is the parity of four raw bits 8 positions apart. After every seed the first 16 raw bits are dropped and rnd_valid stays low until the parity logic holds only later bits. Two successive equal non-zero decisions mean the residue has left the map's invariant interval; the controller then reseeds stage A with one sample in the calibration arrangement and pulses escape.

## Start-up calibration

After reset release the controller trims both stages on its own and raises cal_done. It waits 128 cycles for the bias and the common-mode loops, then measures stage A and then stage B in eight pairs of windows each. A pair takes one charge-redistribution sample of the stage (cal_a or cal_b for one cycle, with the DAC forced to zero in the following amplify phase) in each arrangement (cal_pol low, then high) at one trim code, and the loop converts each residue over twelve RSD passes. The difference of the two conversions, about 2^13 (Cs/Cf - 1), sets one trim bit, MSB first, and the last two pairs measure the search's code c and c + 1 again to round to the nearer one.

| Cycles after reset release | Activity |
|---|---|
| 0 to 127 | wait; the sequencer runs with the reset trims (32, 32), and codes are given |
| 128 to 247 | stage A: pairs of windows of 7 and 8 cycles |
| 248 to 367 | stage B, with stage A at its found code |
| 368 | trim_a and trim_b final, cal_done high; the first frame or seed follows in cycle 369 |

| Signal | During the calibration (cycles 128 to 367) |
|---|---|
| cal_a | high for one cycle from a rising edge, once a window of stage A |
| cal_b | high for one cycle from a falling edge, once a window of stage B |
| cal_pol | low in the first window of a pair and high in the second, low outside the calibration |
| trim_a, trim_b | the code under test in the stage being measured |
| sel_in, code_valid, escape | low; mode is ignored until cal_done |
| rnd_valid | low until cal_done, in either mode |

trim_load writes both codes from trim_in and raises cal_done at once, which ends or forestalls the calibration. The transistor benches load in this way the code that they compute from each run's measured gain G and DAC step VD at two codes, since VD/G = Vref Cs/(Cs + Cf) whatever the OTA's gain, and the code nearest Cf = Cs. A reset starts again with the wait. The calibration notes give the window timing (One pair of windows) and the search step by step (The search).

## Drawn blocks

| Block | Size (um) | DRC | LVS | Own row on the extracted netlist |
|---|---|---|---|---|
| troca_ota | 110.1 x 163.3 | clean (KLayout and Magic) | 73 devices, 12 ports | open-loop DC gain with its load, 72 dB or more |
| troca_mdac | 202.6 x 141.5 | clean (KLayout and Magic) | 304 devices, 32 ports | Cf/Cs at trim code 32 within 1 %, summing-node to own-output coupling within 0.1 fF |

Cs and Cf of each side are a 2 x 2 common centroid inside a ring of dummies, with the 6-bit trim array and its bridge beside them and the P and N halves mirrored. The OTA's input pair, tail units and sink units are common-centroid rows. Pictures: doc/plots/troca_ota_layout.png and doc/plots/troca_mdac_layout.png (`make plots`, from the GDS that `make layout` writes).

## Results

Figures from the bench logs of the clean-clone .ci/run of 2026-12-21 on commit e16d9cc (ngspice on the reduced extraction of the OTA and MDAC, fingers as m, and the schematic bias, comparators, clock generator and ladder). The run took 28.8 minutes on 8 cores with an empty HOME, exit 0, with SIGNOFF OPEN on signoff/troca.toml (26 of 36 items passed, every other one listed in signoff/pending, and both faults caught, the ladder's and the calibration's logic fault) and SIGNOFF PASS on both drawn blocks (DRC, LVS, and the layout fault caught). The rows of the controller's flow are not measured yet, and every miss stands in signoff/pending. Against the previous clean-clone run (commit 8fcec6a) every figure of the transistor benches is the same except generate mode's fraction of ones.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Interstage gain after trim, stage A / B (convert) | 1.9981 / 1.9980 | 1.9997 / 1.9984 | 1.9984 / 1.9981 | 1.9995 / 1.9991 | 1.996 to 2.004 |
| Trim code loaded, A / B (convert) | 33 / 33 | 30 / 31 | 30 / 30 | 34 / 34 | 0 to 63 |
| Largest code error of the eight DC inputs (LSB) | 1 | 1 | 0 | 1 | 2 |
| Largest difference of the model's codes from the transistors' on the nine inputs (LSB) | 1 | 1 | 0 | 1 | 1 |
| Interstage gain over 10 mismatch samples (stage bench) | 1.9978 to 1.9992 | | | | 1.996 to 2.004 |
| Raw fraction of ones over 100 cycles | 0.485 | 0.455 | 0.515 | 0.45 | 0.38 to 0.62 |
| Escapes in those 100 cycles | 0 | 0 | 0 | 0 |  |
| Longest run at a rail (cycles) | 0 | 0 | 0 | 0 | 8 |
| OTA phase margin with the drawn MDAC as its load (deg) | 77.3 | 84.4 | 84.4 | 73.7 | 55 |
| OTA unity-gain frequency (MHz) | 40.3 | 33.8 | 42.0 | 49.9 |  |
| OTA DC gain (dB) | 79.1 | 76.5 | 77.5 | 79.3 | 72 (budget) |
| Common-mode loop phase margin (deg) | 94.4 | 100.4 | 102.3 | 92.4 | 45 |
| Bias current (uA) | 10.5 | 10.8 | 7.3 | 11.0 | 10 +-35 % (budget) |
| Bias start-up after the supply's 90 % point (us) | 0 | 0 | 0 | 0 | 10 |
| Settling error at 10 MHz against half rate, code 32, A / B (%) (model bench) | 0.003 / -0.000 | 0.048 / 0.016 | 0.134 / 0.164 | -0.005 / -0.000 | 0.02 (missed at ss_hot and ss_cold) |
| Calibration residue against m Vref, worse of codes 16 and 32, A / B (mV) (model bench) | 0.24 / 0.32 | 0.07 / 0.20 | 0.15 / 0.60 | 0.01 / 0.17 | 0.5 (missed at ss_cold) |
| Calibration residue at code 22, one arrangement, 0.2 V at the input (mV) | 5.34 | 4.59 | 4.39 | 6.04 | 2.5 to 8.5 |
| Comparator decision at 5 mV (ns) | 1.37 | 2.11 | 1.80 | 0.95 | 1.5 (budget, missed) |
| Comparator offset, sigma over 20 samples (mV) | 12.3 | | | | 5 (budget, missed) |
| Non-overlap gap (ns) | 1.39 | 1.98 | 2.31 | 1.04 | 0.8 to 3 |
| Early-phase lead (ns) | 0.59 | 0.91 | 0.95 | 0.41 | 0.3 |
| Switch resistance, worst over 0.65 to 1.15 V (Ohm) | 473 | 765 | 1517 | 192 | 2000 |
| Power in convert mode (mW) | 1.89 | 1.74 | 1.19 | 2.17 | 5 at tt |

The mismatch row judges the stage bench's ten samples at tt, both stages in each: A gives 1.9978 to 1.9990 and B 1.9982 to 1.9992. Generate mode is chaotic, so its 100 cycles follow another orbit whenever the netlist's order changes the time steps. Its fraction of ones moved from 0.435 to 0.535 in the previous run to 0.45 to 0.515 here. The controller's cal_b now comes from a register that leaves reset at the first falling clock edge, so the bridge holds it at mid-supply for the first 150 ns where it was tied low, and the time steps of the first cycles change. The settling error and the calibration residues are now taken by the model bench's stage simulation at codes 16 and 32, with xmu 0.4 (loop notes), where the stage bench took them at code 32 and at the loaded code.

Noise. ngspice's devices are silent in transient, so no transient figure includes noise, and the noise is an estimate from .noise on held phases (benches/model_noise.sp). The charge that Cs, Cf and the trim bridge keep when the top plates open gives 103 uV rms differential at the stage input at tt (78 to 109 uV over the corners, against 2kT/C of 116 uV for the nominal 611 fF). The amplify phase leaves 252 uV rms at the output as the next stage keeps it (172 to 254 uV). One stage is then 163 uV rms input-referred at a gain of 2 (116 to 167 uV), inside the plan's 250 uV. The model adds both to every amplification as one Gaussian sample.

Power. The OTAs draw about 0.49 mA each at tt, 1.5 times the plan's 0.3 mA, which buys their settling at ss_cold.

Corner crossings outside CI are in doc/crossings.md, and stage A's DAC drive against the amplify phase for decisions at the thresholds in doc/dac_timing.md.

## Model

The model bench runs three block simulations at each corner, through the corner's models and the drawn blocks' reduced extraction: the loop at 10 MHz with stage fits at trim codes 16 and 32, the calibration residues in both arrangements and a half-rate segment (2.6 us), the trip points of one stage's comparators on the ladder, and the noise above. The model then runs around the controller's RTL, compiled by Verilator (model notes), for three streams of 2^20 decimated bits and a sine. The comparators' offset patterns of design review E1 move every comparator by three times the comparator_offset row's sigma (12.29 mV at tt in the clean-clone CI run of 6e881a5, typed into the bench), so that each stage's middle zone widens, or narrows. The figures below are from the same CI run as the results above, and the stream and SNDR figures are the same as in the run of 8fcec6a.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Comparator trip point less +-Vref/4, hi / lo (mV) | 3.72 / -3.72 | 0.81 / -0.81 | 4.33 / -4.24 | 7.78 / -7.73 | |
| Trim code from G and VD at codes 16 and 32, A / B | 32 / 33 | 30 / 31 | 30 / 31 | 34 / 34 | |
| Stream with the simulated offsets: bias / largest autocorrelation | 0.00051 / 0.0013 | 0.00014 / 0.0015 | 0.00038 / 0.0019 | 0.00050 / 0.0010 | 0.002 / 0.005 |
| Zones widened by 3 sigma: bias / largest autocorrelation (lag 1) | 0.0062 / 0.0115 | 0.0044 / 0.0070 | 0.0068 / 0.0098 | 0.0061 / 0.0081 | 0.002 / 0.005 (missed) |
| Zones narrowed by 3 sigma: bias / largest autocorrelation (lag 1) | 0.0007 / 0.0010 | 0.0012 / 0.0041 | 0.0016 / 0.0023 | 0.0007 / 0.0017 | 0.002 / 0.005 |
| Cycles for 2^20 bits, nominal / widened / narrowed (millions) | 2.10 / 2.10 / 9.66 | 2.10 / 2.10 / 18.4 | 2.10 / 2.10 / 8.42 | 2.10 / 2.73 / 4.30 | |
| SNDR, 0.47 V sine in bin 1031 of 4096 conversions (dB) | 54.80 | 54.79 | 54.86 | 54.85 | 53 (stretch) |
| Trim code from G and VD before rounding, A / B | 32.34 / 32.52 | 30.47 / 30.72 | 30.10 / 31.43 | 33.73 / 33.97 | |
| Start-up calibration, cycles from reset release to cal_done | 369 | 369 | 369 | 369 | 400 |
| Codes found by the calibration at 100 noise seeds, stage A | 31 (7), 32 (93) | 30 (76), 31 (24) | 30 (84), 31 (16) | 33 (31), 34 (69) | |
| Codes found by the calibration at 100 noise seeds, stage B | 31 (8), 32 (91), 33 (1) | 30 (68), 31 (32) | 30 (79), 31 (21) | 33 (34), 34 (66) | |
| Largest distance from the code of G and VD (codes) | 2 | 1 | 1 | 1 | 1 (missed at tt) |
| Stage calibrations more than one code away, of 200 | 8 | 0 | 0 | 0 | |

The calibration runs from reset release with the simulated comparator offsets and the model's noise, whose residues come from the stage simulation's two codes in both arrangements. At tt stage B's residue null lies at 31.94 while G and VD at 10 MHz put it at 32.52, and the search's noise of about a quarter of a step then ends B at 31 in 8 start-ups of 100, two codes from the 33 that the benches load (design review F3, signoff/pending). The rows rng_bias and rng_autocorrelation take the worse of the two patterns and miss at every corner, in the widened pattern (design review E1). The narrowed zones set off the escape detector, which reseeds and discards: 0.12 to 1.14 million escapes for 2^20 bits. The convert bench runs the model with its own run's G, VD and offset of each stage at the loaded code, no noise and nominal comparators, and the model's codes stay within 1 LSB of the transistors' (table above).

## Run times

Wall time of each bench run in the clean-clone .ci/run of 2026-12-21 on commit f35ac56 (27.5 minutes on 8 cores, exit 0, every figure the same as in the run of e16d9cc above), from scripts/runtimes.tcl on its output folder, with the runs of both planted faults. Each run is one ngspice or command process on one thread, so the sum is in core-minutes. The machine ran only this CI.

| Bench | Run | Minutes |
|---|---|---|
| cal_residue | ff_cold | 1.1 |
| cal_residue | ss_cold | 1.0 |
| cal_residue | ss_hot | 0.9 |
| cal_residue | tt | 0.9 |
| clockgen | ff_cold | 0.1 |
| clockgen | ss_cold | 0.1 |
| clockgen | ss_hot | 0.1 |
| clockgen | tt | 0.2 |
| cm_loop | ff_cold | 0.2 |
| cm_loop | ss_cold | 0.2 |
| cm_loop | ss_hot | 0.2 |
| cm_loop | tt | 0.1 |
| comparator | ff_cold | 0.6 |
| comparator | ss_cold | 0.5 |
| comparator | ss_hot | 0.5 |
| comparator | tt | 0.5 |
| comparator_offset | tt_sample_1 | 0.2 |
| comparator_offset | tt_sample_2 | 0.2 |
| comparator_offset | tt_sample_3 | 0.2 |
| comparator_offset | tt_sample_4 | 0.2 |
| comparator_offset | tt_sample_5 | 0.2 |
| comparator_offset | tt_sample_6 | 0.2 |
| comparator_offset | tt_sample_7 | 0.2 |
| comparator_offset | tt_sample_8 | 0.2 |
| comparator_offset | tt_sample_9 | 0.2 |
| comparator_offset | tt_sample_10 | 0.2 |
| comparator_offset | tt_sample_11 | 0.2 |
| comparator_offset | tt_sample_12 | 0.2 |
| comparator_offset | tt_sample_13 | 0.2 |
| comparator_offset | tt_sample_14 | 0.2 |
| comparator_offset | tt_sample_15 | 0.2 |
| comparator_offset | tt_sample_16 | 0.2 |
| comparator_offset | tt_sample_17 | 0.2 |
| comparator_offset | tt_sample_18 | 0.2 |
| comparator_offset | tt_sample_19 | 0.2 |
| comparator_offset | tt_sample_20 | 0.2 |
| convert | ff_cold | 17.6 |
| convert | ss_cold | 16.6 |
| convert | ss_hot | 15.1 |
| convert | tt | 16.1 |
| ctrl_cosim | ff_cold | 0.1 |
| ctrl_cosim | ss_cold | 0.1 |
| ctrl_cosim | ss_hot | 0.1 |
| ctrl_cosim | tt | 0.1 |
| generate | ff_cold | 10.2 |
| generate | ss_cold | 9.6 |
| generate | ss_hot | 8.3 |
| generate | tt | 9.5 |
| logic | tt | 0.0 |
| model | ff_cold | 4.0 |
| model | ss_cold | 4.1 |
| model | ss_hot | 3.9 |
| model | tt | 4.3 |
| ota_loop | ff_cold | 0.3 |
| ota_loop | ss_cold | 0.3 |
| ota_loop | ss_hot | 0.2 |
| ota_loop | tt | 0.3 |
| stage | tt_sample_1 | 3.0 |
| stage | tt_sample_2 | 3.0 |
| stage | tt_sample_3 | 2.8 |
| stage | tt_sample_4 | 2.8 |
| stage | tt_sample_5 | 2.8 |
| stage | tt_sample_6 | 2.9 |
| stage | tt_sample_7 | 2.9 |
| stage | tt_sample_8 | 2.9 |
| stage | tt_sample_9 | 2.9 |
| stage | tt_sample_10 | 2.7 |
| startup | ff_cold | 0.0 |
| startup | ss_cold | 0.0 |
| startup | ss_hot | 0.0 |
| startup | tt | 0.0 |
| switch | ff_cold | 0.1 |
| switch | ss_cold | 0.1 |
| switch | ss_hot | 0.1 |
| switch | tt | 0.1 |
| logic under fault calibration_rounding_dropped | tt | 0.0 |
| model under fault ladder_segment_long | ff_cold | 5.2 |
| model under fault ladder_segment_long | ss_cold | 4.7 |
| model under fault ladder_segment_long | ss_hot | 4.4 |
| model under fault ladder_segment_long | tt | 4.8 |
| all benches | sum | 180.1 |

The sum, 180.1 core-minutes, is inside the 200 that a two-core machine needs to finish CI within two hours. The calibration adds 100 short model runs to each corner of the model bench and the testbench around the model to the logic bench, both well under a minute, and the logic fault reruns only the logic bench. The model bench takes 3.9 to 4.3 minutes a corner, of which its stage simulation takes about three quarters, and 4.4 to 5.2 minutes under the ladder fault, whose widened zones escape and take longer to give 2^20 bits. The same benches added up to 185.8 core-minutes in the clean-clone run of e16d9cc, 189.8 in that of 8fcec6a and 174 to 197 in the earlier runs of 6e881a5, 994e3c0 and 9585afd, and the machine's speed alone moves the sum by about 13 %, so the margin under 200 is thin.
