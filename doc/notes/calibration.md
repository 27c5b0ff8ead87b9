# Calibration notes

## The sequence
The controller trims each stage's feedback capacitor at start-up so that m = Cs/Cf - 1 is nearest zero. A charge-redistribution sample leaves m Vref plus the stage's offset at its output, the loop converts that residue over twelve RSD passes, and the same sample in the swapped arrangement gives -m Vref plus the same offset. The difference of the two conversions is about 2^13 m, or 8.3 to 8.9 counts a trim step in the model at the four corners' parameters (the sequence review's model runs), and its sign sets one trim bit, MSB first. The search then rounds, as the transistor benches do (design review R8).

Cycle n is the clock period that starts at the n-th rising edge after reset release, counting from 0. A falling edge is written n + 0.5.

| cycles | what runs |
|---|---|
| 0 to 127 | wait for the bias and the CMFB (design review R6); the sequencer runs in the selected mode with the reset trims (32, 32) |
| 128 to 247 | stage A, eight pairs of windows |
| 248 to 367 | stage B, eight pairs of windows |
| 368 | both trims loaded, cal_done high from the edge that starts cycle 368 |

From cycle 128 until cal_done the calibration owns the loop. sel_in, code_valid, rnd_valid and escape stay low, and the frame counter and the generate state are held at their reset values, so the first frame or seed comes in the cycle after cal_done rises. rnd_valid is only asserted once cal_done is high, so no random bit leaves the controller from an untrimmed loop. Codes are given during the wait, with the reset trims. A trim_load writes both codes and raises cal_done at once, which ends or forestalls the calibration, and the transistor benches use it so. It skips the wait that covers the bias start-up and the CMFB's settling, so after power-up a host that loads stored codes waits those 128 cycles itself. A reset at any time starts again with the wait.

## One pair of windows
A pair measures one code t in arrangement 0 (cal_pol low) and then in arrangement 1. The first window starts at edge W and the second at W + 7, because the trim does not change within the pair. The next pair starts at W + 15, once the second window's last decision has been read.

| edge | stage A | stage B |
|---|---|---|
| W | trim_a = t, cal_pol set, cal_a rises | trim_b = t, cal_pol set |
| W + 0.5 | A's latch takes cal, cal_pol and trim, A samples the references | cal_b rises |
| W + 1 | cal_a falls, A amplifies with D forced to 0 | B's latch takes cal, cal_pol and trim, B samples the references |
| W + 1.5 | B decides D1 on A's residue | cal_b falls, B amplifies with D forced to 0 |
| W + 2 | A decides D2 | A decides D1 on B's residue |
| W + 7 | A decides D12 | |
| W + 7.5 | | B decides D12 |
| W + 8 | value v = sum of D_i 2^(12 - i) complete | the same |

The controller reads A's decision at the falling edge after it and B's at the rising edge after it, as in conversion, so the decisions of a window are all read by edge W + 8. v spans -4095 to 4095. When the second window's cal pulse comes at W + 7, the first window's D12 is decided at that edge (A) or half a cycle later on the comparators' own inputs (B), before the stage samples the references.

cal_a changes on rising edges and cal_b on falling edges, each high for exactly one cycle, so each stage's latch sees cal in exactly one of its amplify phases (design review R2). cal_pol and the trim of the stage under calibration change only at the start of a window, at least half a cycle before the latch that takes them closes. The other stage's trim does not change during the stage's calibration. A's trim is its found code while B is calibrated, and B's stays at 32 while A is calibrated. cal_pol is low outside the calibration, so a generate-mode reseed takes arrangement 0.

## The search
Arrangement 0 gives +m Vref and arrangement 1 gives -m Vref, and the code adds to Cf, so m falls as the code rises. With d(t) = v0 - v1 at code t:

1. c = 0. For bit b = 5 down to 0: t = c + 2^b, measure d(t) in pair 5 - b, and keep the bit (c = t) if d(t) > 0.
2. The last kept trial measured c and the last dropped one measured c + 1. Pair 6 measures c again and pair 7 measures c + 1 again (63 again when c is 63).
3. Each of c and c + 1 takes the sum of its two measurements. When no bit was kept, c is 0 and its one measurement counts twice. The code is c + 1 when the two sums add up to more than zero, which puts the null above c + 1/2, and c otherwise. c = 63 is kept.

Eight pairs of 15 cycles take 120 cycles a stage, and cal_done rises at the edge that starts cycle 368. The model run counts 369 rising edges from reset release to that edge, against 400.

## Noise of one measurement
The model adds 325 uV rms at tt to every amplification (sampled kT/C through the gain and the amplify phase, from .noise, CI run of e16d9cc). Referred to the residue over twelve passes this is about 376 uV, or 3.1 counts rms on v and 4.4 counts on d, about half a trim step (the sequence review's hand calculation). The plan's third of a step holds for the final choice between two neighbours, not for one pair. A decision on one pair is then wrong about one time in ten where the null lies within half a step of the trial, and an MSB-first search has no redundancy to undo it. Rounding with two measurements of each neighbour gives about a quarter of a step rms on the final choice.

## Failures and fixes
- The first draft rounded on the magnitudes of single measurements, measuring again only the neighbour that bit 0 had not measured. Over 100 seeds of the sweep below (tests/calibration_search_test.tcl with its seed list widened, run by hand on each draft) it ended two codes from the nearest code in 16 of 2000 searches (null 30.5 to 30.9, always 29 against 31). The cause was a wrong bit-0 decision followed by a fresh measurement noisier than the margin.
- Summing the new measurement with the earlier one took this to 0 of 2000, and 1 of 3480 over nulls from -0.4 to 63.6 at 10 seeds. The review of the sequence found the same case in the planned rule (null 30.7, seed 39: d(29) = +10, d(30) = -1 and then +15, and 29 kept) and showed that a compare of magnitudes is the wrong rule wherever both neighbours read the same sign. The signed sum of both neighbours, each measured twice, gives 0 of 2000 and 0 of 3480 on the same sweeps. The design review rows F1 and F2 keep these.

- The controller's bench around the model failed three checks when trim_load ended a running calibration: the first frame came in the cycle that cal_done rose, not in the one after. The cause was that the hold on the frame counter was released by trim_load itself, at the edge that loads the codes. The hold now lasts through that edge, as it does when the calibration ends on its own.
- The Icarus and Verilator images of the model run wrote different codes once cal_b came from a falling-edge register. The model run started with reset low at time 0, so no reset edge reached that register before the first rising edge, where stage B's latch read cal_b as unknown: Icarus took the unknown condition as a calibration sample, and Verilator as none. The model run now lowers reset 1 ns after time 0, so every register sees its reset edge, and the images agree again (tests/model_images_test.tcl, now with the calibrate job too).

## The search against the trim code from G and VD
At tt the model bench's stage simulation puts both stages' residue null at code 31.94, while G and VD at 10 MHz put it at 32.34 (A) and 32.52 (B), so the benches load 32 and 33 (clean-clone CI run of e16d9cc). The gap of 0.4 to 0.6 step is not the stage's settling, which is 0.003 % at tt. The loop notes (calibration residue and the trim formula differ by one step) trace it to the complement phases' skew, and the doubled mode and calibration-select switches widened it to 0.6 and 0.7 step (G and VD at 32.50 and 32.66, so both benches load 33, and each stage ends at 31 in 8 of 100 start-ups, clean-clone CI run of 4fef7bd). The search's own noise of a quarter of a step then ends B at 31 in 8 of 100 start-ups at tt, two codes from the formula, and the row trim_search is missed there. The other three corners put every search within one code. The transistor run of the whole calibration at tt agrees: both stages find 32 with d = 0 at code 32, where the convert bench loads 33 for both. Three attempts are recorded in the design review (F1 to F3):

| Rounding rule | B two codes off at tt |
|---|---|
| the planned rule, magnitudes of single measurements | 11 of 100 seeds (the review's model runs) |
| the neighbour measured again summed with its earlier measurement, magnitudes | 6 of 100 seeds (the review's model runs) |
| both neighbours measured twice, signed sum | 8 of 100 seeds (CI run of e16d9cc) |

The third rule is kept because it is the only one without a bias where both neighbours read the same sign, and it gives no search two codes from the nearest in the sweep below. What is left is that gap between the residue null and the code from G and VD at tt.

## Runs on transistors
The three runs outside CI are recorded in Start-up calibration on transistors (`make cal-bridge-delay`, `make startup-ramp`, `make calibration-run`). The bridge-delay runs started before commit 0c3e8cf from a working tree whose RTL, decks and netlists were the same files as in that commit, unchanged between the run and the commit.

- One trim bit with bridge delays of 1 ps and 3 ns: the same bit and the same d (0 at code 32), residues within 0.15 mV, so no reference step reaches the residue (design review R2).
- Supply ramps at ss_cold: the 10 us ramp and the 1 ms ramp from its 90 % point give the same first two bits (0, 1) as a settled supply. The 10 us ramp's d (-20 and +123) is within 4 counts of the settled run's (-24 and +123). The 1 ms case reads d = -171 at code 32, with arrangement 0's residue at -5.0 mV where the settled run has -1.2 mV, and an output common mode 12 mV low that is still settling (6.5 mV low by window A3). Its windows run at 1.48 V, below the specified supply, because the supply still ramps for 100 us after its 90 % point, and the run starts its common-mode feedback from an operating point rather than from 900 us of clocking. Which of the two moves d is not separated by these runs. The first two bits have margin enough, but a trim bit near the null could be decided wrongly while the supply is still low.
- Whole calibration at tt: both stages find 32, and the convert bench loads 33 for both (32.93 and 32.55 before rounding), one code apart. The transistors put the residue null at 32.0, where d reads 0, as the model's stage simulation does for stage B (31.94).

## What covers it
- The model bench runs the calibration at every corner at 100 fixed seeds and prints cal_cycles, the codes found and trim_code_difference, the found codes against the codes computed from G and VD (rows calibration_cycles and trim_search), and trim_search_far, the count of stage calibrations that end more than one code away.
- tests/calibration_search_test.tcl sweeps the null across one trim step in tenths at 40 seeds with the model's noise, and requires every search within one code of the nearest (design review R8).
- tb/troca_logic_tb.sv checks the sequence around the model (row logic_bench) and a reset in the middle of it (row logic_reset).
