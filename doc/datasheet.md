# TROCA datasheet

TROCA converts a differential input of 1 Vpp full scale into a 9-bit code at 1 MS/s, and the same loop, left closed, gives random bits at 20 Mbit/s raw and 5 Mbit/s after decimation. It runs from 1.62 to 1.98 V over -40 to 125 C on SKY130, from a 10 MHz clock and three references (refp 1.15 V, refn 0.65 V, vcm 0.9 V).

Every figure here is from ngspice. The OTA and the MDAC are drawn (layout/) and every loop bench simulates their extracted netlists (capacitance only) in both stages, as scripts/reduce_extracted.tcl reduces them: the gate fingers that Magic writes one by one are written as one instance of one finger's width with m the count, and wiring coupling under 0.1 fF is moved to ground at both nets except on the summing nodes, trim bridges, OTA inputs and outputs. signoff matches the reduced netlists against the schematics, and the drawn blocks' own configurations judge Magic's full netlists. The bias, comparators and clock generator are schematic netlists with estimated wire loads, and so are the wires between blocks. No figure is from the model, which is not built yet.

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

Until the start-up calibration is built, the trim codes are loaded through trim_load. The benches compute them from each run's measured gain G and DAC step VD at two codes, since VD/G = Vref Cs/(Cs + Cf) whatever the OTA's gain, and load the code nearest Cf = Cs.

## Drawn blocks

| Block | Size (um) | DRC | LVS | Own row on the extracted netlist |
|---|---|---|---|---|
| troca_ota | 110.1 x 163.3 | clean (KLayout and Magic) | 73 devices, 12 ports | open-loop DC gain with its load, 72 dB or more |
| troca_mdac | 202.6 x 141.5 | clean (KLayout and Magic) | 304 devices, 32 ports | Cf/Cs at trim code 32 within 1 %, summing-node to own-output coupling within 0.1 fF |

Cs and Cf of each side are a 2 x 2 common centroid inside a ring of dummies, with the 6-bit trim array and its bridge beside them and the P and N halves mirrored. The OTA's input pair, tail units and sink units are common-centroid rows. Pictures: doc/plots/troca_ota_layout.png and doc/plots/troca_mdac_layout.png (`make plots`, from the GDS that `make layout` writes).

## Results

Figures from the bench logs of the clean-clone .ci/run of 2026-12-21 on commit 6e881a5 (ngspice on the reduced extraction of the OTA and MDAC, fingers as m, and the schematic bias, comparators and clock generator). The run took 24.3 minutes on 8 cores with an empty HOME, exit 0, with SIGNOFF OPEN on signoff/troca.toml (22 of 34 items passed, every other one listed in signoff/pending) and SIGNOFF PASS on both drawn blocks (DRC, LVS, and the layout fault caught). Rows of the model and of the controller's flow are not measured yet, and every miss stands in signoff/pending.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Interstage gain after trim, stage A / B (convert) | 1.9981 / 1.9980 | 1.9997 / 1.9984 | 1.9987 / 1.9981 | 1.9995 / 1.9991 | 1.996 to 2.004 |
| Trim code loaded, A / B (convert) | 33 / 33 | 30 / 31 | 30 / 30 | 34 / 34 | 0 to 63 |
| Largest code error of the eight DC inputs (LSB) | 1 | 1 | 0 | 1 | 2 |
| Interstage gain over 10 mismatch samples (stage bench) | 1.9978 to 1.9992 | | | | 1.996 to 2.004 |
| Raw fraction of ones over 100 cycles | 0.485 | 0.47 | 0.5 | 0.46 | 0.38 to 0.62 |
| Escapes in those 100 cycles | 0 | 0 | 0 | 0 |  |
| Longest run at a rail (cycles) | 0 | 0 | 0 | 0 | 8 |
| OTA phase margin with the drawn MDAC as its load (deg) | 77.3 | 84.4 | 84.4 | 73.7 | 55 |
| OTA unity-gain frequency (MHz) | 40.3 | 33.8 | 42.0 | 49.9 |  |
| OTA DC gain (dB) | 79.1 | 76.5 | 77.5 | 79.3 | 72 (budget) |
| Common-mode loop phase margin (deg) | 94.4 | 100.4 | 102.3 | 92.4 | 45 |
| Bias current (uA) | 10.5 | 10.8 | 7.3 | 11.0 | 10 +-35 % (budget) |
| Bias start-up after the supply's 90 % point (us) | 0 | 0 | 0 | 0 | 10 |
| Settling error at 10 MHz against half rate, A / B (%) | 0.014 / 0.001 | 0.023 / 0.013 | 0.156 / 0.125 | 0.026 / 0.000 | 0.02 (missed at ss_hot, ss_cold and ff_cold) |
| Calibration residue against m Vref, A / B (mV) | 0.39 / 0.32 | 0.02 / 0.32 | 0.15 / 0.29 | 0.17 / 0.19 | 0.5 |
| Calibration residue at code 22, one arrangement, 0.2 V at the input (mV) | 5.34 | 4.59 | 4.39 | 6.04 | 2.5 to 8.5 |
| Comparator decision at 5 mV (ns) | 1.37 | 2.11 | 1.80 | 0.95 | 1.5 (budget, missed) |
| Comparator offset, sigma over 20 samples (mV) | 12.3 | | | | 5 (budget, missed) |
| Non-overlap gap (ns) | 1.39 | 1.98 | 2.31 | 1.04 | 0.8 to 3 |
| Early-phase lead (ns) | 0.59 | 0.91 | 0.95 | 0.41 | 0.3 |
| Switch resistance, worst over 0.65 to 1.15 V (Ohm) | 473 | 765 | 1517 | 192 | 2000 |
| Power in convert mode (mW) | 1.89 | 1.74 | 1.19 | 2.17 | 5 at tt |

The stage bench's gains at the loaded code (A / B) are 1.9981 / 1.9983 at tt, 1.9997 / 1.9990 at ss_hot, 1.9990 / 1.9956 at ss_cold and 1.9991 / 1.9994 at ff_cold. Both benches search once at trim code 32, and the settling error is taken there (OTA notes, settling at the trim codes). The mismatch row judges the same bench's ten samples at tt, both stages in each: A gives 1.9978 to 1.9990 and B 1.9982 to 1.9992.

Noise. The OTA's input-referred noise in the amplify phase, from .noise on ota_loop with its real load, is 156 uV rms at tt (134 to 198 uV over the corners), in the same CI run. ngspice's devices are silent in transient, so this is an estimate and no transient figure includes noise.

Power. The OTAs draw about 0.49 mA each at tt, 1.5 times the plan's 0.3 mA, which buys their settling at ss_cold.

Corner crossings outside CI are in doc/crossings.md, and stage A's DAC drive against the amplify phase for decisions at the thresholds in doc/dac_timing.md.

## Run times

Wall time of each bench run in the clean-clone .ci/run of 2026-12-21 on commit 9585afd (24.8 minutes on 8 cores, exit 0, the same results table and verdicts as the run of 6e881a5 above; 9585afd differs from it in documents and comments only), from scripts/runtimes.tcl on its output folder. Each run is one ngspice process on one thread, so the sum is in core-minutes. The machine ran only this CI.

| Bench | Run | Minutes |
|---|---|---|
| cal_residue | ff_cold | 1.4 |
| cal_residue | ss_cold | 0.9 |
| cal_residue | ss_hot | 0.8 |
| cal_residue | tt | 0.9 |
| clockgen | ff_cold | 0.3 |
| clockgen | ss_cold | 0.2 |
| clockgen | ss_hot | 0.2 |
| clockgen | tt | 0.3 |
| cm_loop | ff_cold | 0.2 |
| cm_loop | ss_cold | 0.2 |
| cm_loop | ss_hot | 0.2 |
| cm_loop | tt | 0.2 |
| comparator | ff_cold | 0.9 |
| comparator | ss_cold | 0.8 |
| comparator | ss_hot | 0.8 |
| comparator | tt | 0.8 |
| comparator_offset | tt_sample_1 | 0.3 |
| comparator_offset | tt_sample_2 | 0.3 |
| comparator_offset | tt_sample_3 | 0.3 |
| comparator_offset | tt_sample_4 | 0.3 |
| comparator_offset | tt_sample_5 | 0.3 |
| comparator_offset | tt_sample_6 | 0.3 |
| comparator_offset | tt_sample_7 | 0.3 |
| comparator_offset | tt_sample_8 | 0.3 |
| comparator_offset | tt_sample_9 | 0.3 |
| comparator_offset | tt_sample_10 | 0.3 |
| comparator_offset | tt_sample_11 | 0.3 |
| comparator_offset | tt_sample_12 | 0.3 |
| comparator_offset | tt_sample_13 | 0.3 |
| comparator_offset | tt_sample_14 | 0.3 |
| comparator_offset | tt_sample_15 | 0.3 |
| comparator_offset | tt_sample_16 | 0.3 |
| comparator_offset | tt_sample_17 | 0.3 |
| comparator_offset | tt_sample_18 | 0.3 |
| comparator_offset | tt_sample_19 | 0.3 |
| comparator_offset | tt_sample_20 | 0.3 |
| convert | ff_cold | 18.9 |
| convert | ss_cold | 18.0 |
| convert | ss_hot | 16.1 |
| convert | tt | 17.0 |
| ctrl_cosim | ff_cold | 0.2 |
| ctrl_cosim | ss_cold | 0.2 |
| ctrl_cosim | ss_hot | 0.2 |
| ctrl_cosim | tt | 0.2 |
| generate | ff_cold | 10.8 |
| generate | ss_cold | 10.3 |
| generate | ss_hot | 8.8 |
| generate | tt | 10.3 |
| logic | tt | 0.0 |
| ota_loop | ff_cold | 0.5 |
| ota_loop | ss_cold | 0.4 |
| ota_loop | ss_hot | 0.3 |
| ota_loop | tt | 0.4 |
| stage | ff_cold | 5.5 |
| stage | ss_cold | 5.0 |
| stage | ss_hot | 4.2 |
| stage | tt | 4.4 |
| stage | tt_sample_1 | 3.1 |
| stage | tt_sample_2 | 3.1 |
| stage | tt_sample_3 | 2.9 |
| stage | tt_sample_4 | 3.2 |
| stage | tt_sample_5 | 3.1 |
| stage | tt_sample_6 | 3.2 |
| stage | tt_sample_7 | 3.0 |
| stage | tt_sample_8 | 2.9 |
| stage | tt_sample_9 | 3.1 |
| stage | tt_sample_10 | 3.0 |
| startup | ff_cold | 0.0 |
| startup | ss_cold | 0.0 |
| startup | ss_hot | 0.0 |
| startup | tt | 0.0 |
| switch | ff_cold | 0.1 |
| switch | ss_cold | 0.1 |
| switch | ss_hot | 0.1 |
| switch | tt | 0.1 |
| all benches | sum | 179.0 |

The sum, 179 core-minutes, is inside the 200 that a two-core machine needs to finish CI within two hours. The convert and stage benches search once at trim code 32 (convert simulates 11.25 us a corner, a mismatch sample 1.9 us), and generate mode runs with a charge tolerance of 0.1 pC (loop notes, trim search from one code; the deck's comment). The same benches added up to 174.0 core-minutes in the run of 6e881a5 and to 196.7 in one of 994e3c0 an hour later, where every run took 6 to 27 % longer: the machine's speed alone moves the sum by that much, so the margin under 200 is thin. The sum was 217 and 232 core-minutes in the clean-clone runs of commits c98c66c and 2cdd025, and 480 in that of commit 8e13f92, on Magic's full netlists.
