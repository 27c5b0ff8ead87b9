# TROCA datasheet

TROCA converts a differential input of 1 Vpp full scale into a 9-bit code at 1 MS/s, and the same loop, left closed, gives random bits at 20 Mbit/s raw and 5 Mbit/s after decimation. It runs from 1.62 to 1.98 V over -40 to 125 C on SKY130, from a 10 MHz clock and three references (refp 1.15 V, refn 0.65 V, vcm 0.9 V).

Every figure here is from ngspice. The OTA and the MDAC are drawn (layout/) and every bench simulates their extracted netlists (capacitance only) in both stages. The bias, comparators and clock generator are schematic netlists with estimated wire loads, and so are the wires between blocks. No figure is from the model, which is not built yet.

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
| troca_ota | 110.1 x 158.4 | clean (KLayout and Magic) | 73 devices, 12 ports | open-loop DC gain with its load, 72 dB or more |
| troca_mdac | 202.6 x 141.5 | clean (KLayout and Magic) | 304 devices, 32 ports | Cf/Cs at trim code 32 within 1 %, summing-node to own-output coupling within 0.1 fF |

Cs and Cf of each side are a 2 x 2 common centroid inside a ring of dummies, with the 6-bit trim array and its bridge beside them and the P and N halves mirrored. The OTA's input pair, tail units and sink units are common-centroid rows. Pictures: doc/plots/troca_ota_layout.png and doc/plots/troca_mdac_layout.png (`make plots`, from the GDS that `make layout` writes).

## Results

Figures from the .ci/run of 2026-12-20 on a clean clone, on the schematic netlists.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Interstage gain after trim, stage A / B (convert) | 1.9980 / 1.9977 | 1.9972 / 1.9971 | 1.9655 / 1.9786 | 1.9999 / 1.9985 | 1.996 to 2.004 |
| Largest code error of the eight DC inputs (LSB) | 0 | 0 | 3 | 1 | 2 |
| Interstage gain over 10 mismatch samples (stage bench) | 1.9969 to 1.9990 | | | | 1.996 to 2.004 |
| Raw fraction of ones over 100 cycles | 0.47 | 0.40 | 0.565 | 0.495 | 0.38 to 0.62 |
| Longest run at a rail (cycles) | 0 | 0 | 0 | 0 | 8 |
| OTA phase margin (deg) | 73.8 | 81.2 | 84.6 | 69.8 | 55 |
| OTA DC gain (dB) | 78.7 | 76.2 | 77.0 | 78.7 | 72 (budget) |
| Common-mode loop phase margin (deg) | 93.5 | 98.4 | 96.1 | 91.8 | 45 |
| Bias start-up after the supply's 90 % point (us) | 0 | 0 | 0 | 0 | 10 |
| Bias current (uA) | 10.5 | 10.8 | 7.3 | 11.0 | 10 +-35 % (budget) |
| Settling error at 10 MHz, trim code 32 (%) | -0.005 | 0.053 | 0.159 | -0.021 | 0.02 (budget) |
| Comparator decision at 5 mV (ns) | 1.37 | 2.11 | 1.80 | 0.95 | 1.5 (budget) |
| Switch resistance, worst over 0.65 to 1.15 V (Ohm) | 473 | 765 | 1517 | 192 | 2000 |
| Power in convert mode (mW) | 1.39 | 1.28 | 0.88 | 1.60 | 5 at tt |

At ss_cold the convert bench's trim search measured its first code before the loop had started and loaded codes 63 and 48. The stage bench, whose search starts later, finds code 31 there.

The input-referred noise of the OTA in the amplify phase, from .noise, is 199 uV rms at tt (175 to 247 uV over the corners). ngspice's devices are silent in transient, so this is an estimate and no transient figure includes noise.

## Run times

Wall time of each bench run in the .ci/run of 2026-12-20 on 8 cores (from scripts/runtimes.tcl on its output folder). The spec check took 64.5 minutes and the whole CI run about 67.

| Bench | Runs | Longest run (min) |
|---|---|---|
| cal_residue | 4 | 2.2 |
| clockgen | 4 | 0.3 |
| cm_loop | 4 | 0.0 |
| comparator | 4 | 0.9 |
| convert | 4 | 45.7 |
| ctrl_cosim | 4 | 0.1 |
| generate | 4 | 35.9 |
| logic | 1 | 0.0 |
| ota_loop | 4 | 0.0 |
| stage | 14 | 13.2 |
| startup | 4 | 0.0 |
| switch | 4 | 0.2 |

The benches that carry the co-simulated controller (convert and generate) run at about half the speed of the others, as noted in the loop design notes, and they set the length of a CI run (about an hour rather than the 30 minutes aimed at).
