# Loop, MDAC and bench notes

## Loop benches far too slow
- Seen: the calibration-residue deck (1.3 us of transient) took 4.5 minutes, and the convert bench would have taken well over an hour a corner.
- Cause: about 1,700 transistors, half of them in the clock generator's drivers. The library's clock inverters are drawn as 40 parallel minimum devices each, and the MDAC's control latches were dlxbp_1 cells of 22 devices. The default sparse solver added a third to every iteration.
- Fix: the clock generator drives its phases through one wide device pair per inverter (same widths, same edges), the MDAC latches are 8-transistor static latches with a weak keeper, and the transient decks use KLU. The same deck now runs in about 1.6 minutes.

## Stage gain fit without spread
- Seen: in one mismatch sample the quarter-rate run printed a settling error of 67 %, and ngspice reported a division by zero.
- Cause: the bench let the loop run free from one seed and fitted gain and DAC step to the free-running orbit. In that sample stage A saw only D = 0 over the eight fitted cycles, so the fit had no information on the DAC step.
- Fix: stage A samples eight input steps (plus and minus 50 to 200 mV), which give each stage both kinds of decision. A fit without spread now prints an error line, which voids the run.

## Trim code two steps high
- Seen: at tt the stage bench loaded codes 34 to 36, the gain after trim was 1.9962 to 1.9972, and the calibration residues placed m = 0 near code 33.
- Cause: the trim formula took Vref as the average of v(refp) - v(refn) over the run, which includes the dips while the DAC switches draw charge, so it read about 0.04 % low and moved m by about one step.
- Fix: Vref is read at the end of each amplify phase, where the DAC switches have settled, as the MDAC sees it.

## Open: calibration residue and the trim formula differ by one step
- Seen: at tt the charge-redistribution residues of both stages sit 0.3 to 0.5 mV (about 0.1 % of Vref) below m Vref from the measured gain and DAC step, so the formula's code is about one step above the code that the residues null. Strobing the comparators on ps instead of pse changed nothing, and neither did reltol 1e-4, reading Vref at the DAC's bottom plates, or reading stage A's output at the instant B's top plates open.
- Cause: the clock generator's complement phases lag the true ones by about 90 ps at tt, because they pass one more predriver. When the top-plate switches (and the bridge resets) open, their NMOS turns off that much before their PMOS, and in that window the charge left on the summing node follows the input through the signal-dependent bottom-plate path. The fitted G reads about 0.045 % low while VD does not move, so Vref G / VD - 1 reads Cf/Cs 0.1 % low. The residue barely moves (under 0.04 mV), because Cs and Cf sample opposite references. On the MDAC alone with every switch ideal but the phases skewed by 90 ps, the disagreement is 0.45 mV; with no skew it is 0.014 mV.
- Runs that show it (stage bench at tt): top-plate and bridge resets made NMOS-only with the clock unchanged gave 0.021 and 0.024 mV, and the formula's codes (32.64, 32.66) agreed with the residues' zero (32.65). Complements switching with the true phases fixed stage A (0.039 mV) and left 0.37 mV in B, which points at a comparator strobe coinciding with the top-plate opening.
- Fix: not made yet. The two candidates are NMOS-only top-plate and bridge resets in the MDAC (these nodes sit at vcm, but the NMOS's drive at ss_cold with 0.72 V over a 0.9 V source has still to be shown) or complement phases that switch with the true ones, with the comparator strobe moved clearly after the top plates open. Either changes a drawn block. The skew also lowers the real conversion gain by about 0.045 %, which the calibration does not see.
- Attempt (clock generator, not kept): four stages to each true phase and three to each complement, so that the complement led by one predriver (58 to 81 ps over tt, ss_cold and ff_cold in the clockgen bench), and the comparators strobed from an inverter on the driven early phase (58 to 128 ps after it). Stage bench at tt on the reduced extraction: the fitted gains rose by about 0.18 % while the DAC step did not move, the formula's code fell from 33.1 to 29.8, the gain after trim was 2.0052 and 2.0059 (over the 2.004 limit) and cal_check 1.51 and 1.59 mV. With the PMOS opening first the two channel charges leave the top plate together, and the larger PMOS charge splits through the signal-dependent bottom-plate path; the lagging complement is the lesser harm. Reverted.

## DAC-zero force stalled at ss_cold
- Seen: in the clean-clone CI run of 2026-12-21 the stage bench's calibration residues at ss_cold came out a full reference step apart (cal_check 499.6 and 498.5 mV), while the cal_residue deck read 4.5 mV. That deck held its input at zero, where the comparators ask for D = 0 anyway, so it could not see a DAC that was not forced. With 0.2 V at its input it read -499.6 mV at ss_cold, on the extracted MDAC and on the schematic alike.
- Cause: the force latch (transparent in ps) takes calon from the cal latch's output inverter. At ss_cold its regular-threshold pass gate barely conducts a high level (the NMOS is nearly off above 0.6 V with its body effect, the PMOS weak at 1.62 V), and against the 0.42/1 um keeper the latch node stalled at 0.65 V with calon pulled down to 1.39 V, so force stayed low and the DAC took the comparators' D = +1.
- Fix: every latch's pass gate is lvt (NMOS 0.84/0.15 um, PMOS 0.84/0.35 um, the lvt PMOS's shortest length), in the schematic and the drawn MDAC. The cal_residue deck now holds 0.2 V at its input, over the upper threshold, so a DAC left unforced shows as a reference step.

## Controller lost after a reset
- Seen: the convert bench's conversion transient, run after `alterparam` and `reset` to load the found trim code, printed "mismatched XSPICE/co-simulator input counts: 20/0", and the controller no longer answered.
- Cause: ngspice's reset tears down the d_cosim instance and the Icarus image does not come back with its ports.
- Fix: the convert bench runs one transient. It stops after the search frames, the found code is set with `alter` on DC sources in series with the trim word's search sources, and the run resumes to load it through trim_load and convert. Benches without the controller keep using `alterparam` and `reset`.

## Controller benches run at half speed
- Seen: with the controller's bridges in the deck, the loop takes about 2.4 times as many time points (8,250 against 3,415 for 1.3 us), and the convert and generate benches ran near 150 s a microsecond.
- Cause: ngspice sets trtol to 1 whenever an XSPICE instance is in the deck, unless the variable xtrtol is set. A single adc_bridge on a static node gave the same increase.
- Fix: the convert and generate decks set xtrtol to 7, the analog default, ahead of the transient. The convert bench at tt loaded the same codes before and after, with the gains within 0.0001.

## Bench time
- Seen: a whole CI run took 78 minutes and 551 core-minutes of bench runs, past a two-hour limit on two cores.
- Cause: besides trtol, the convert bench ran 15.4 us a corner with two search frames of ten cycles, the stage bench ran four transients a corner and three a mismatch sample, and every run carried a full warm-up.
- Fix: xtrtol as above; the searches fit five or six cycles a code; the stage bench runs its search, the loaded code and the calibration samples in one transient, stops there in a mismatch sample, and measures settling against half the clock rate (100 ns amplify phases, over ten time constants at every corner); generate mode starts in cycle 4. A larger largest time step (2 ns) moved the stage bench's fitted gains by up to 0.02 %, so the decks that fit gains keep 1 ns, and only the generate bench uses 2 ns.

## Trim search from one code
- Seen: the convert and stage benches searched at codes 16 and 48 and interpolated Cf/Cs = Vref G / VD - 1 between them, which cost one conversion frame in convert and seven cycles in every stage run, mismatch samples included, while CI was over its bench-time budget.
- Read from the fits of the clean-clone CI run of commit c98c66c: Cf/Cs rises by 0.944 to 1.052 thousandths a code over the four corners and the mismatch samples, against 1.0 from the trim network (a 0.296 fF step on 296 fF), and the codes found lie between 30 and 35.
- Fix: both benches fit once at code 32 and take the code nearest Cf = Cs with the network's step of one thousandth a code (benches/trim_code.inc). The slope's spread moves a found code by at most 0.15 within three codes of 32. In the stage bench the loaded code's fit now takes cycles 12 to 17 and the calibration samples cycles 18 and 19, and convert converts in frames 2 to 10 (11.25 us). On the same circuits (scratch runs of 2026-12-21) convert loaded 33/33, 30/31, 30/30 and 34/34 (tt, ss_hot, ss_cold, ff_cold) against 33/33, 31/31, 31/31 and 35/35 with the old search, and the gains after trim moved closer to 2 (1.9980 and 1.9981 at tt as before, 1.9981 and 1.9989 at ss_cold against 1.9977 and 1.9970).
- The settling error is now taken at code 32, next to the codes that are loaded, where it reads higher than at code 16 (OTA notes, settling at the trim codes).

## DAC drive on a late decision
- Question: the DAC decode (and3 of pa with the SR latches' hi and lo) drives the previous cycle's decision from pa's rising edge until the new decision lands, so a slow decision near a threshold puts the wrong reference on Cs for a while.
- Measured with `make dac-timing` (doc/dac_timing.md, 2026-12-21): a far input on the other side of the threshold, then one that a binary search drives to within microvolts of the trip point, at the four corners on both thresholds. At ff_cold the last DAC edge follows pa by 0.31 to 0.42 ns, the decode's own delay (o21a for D = 0, and3 for D = +1 or -1) and at most 0.03 ns more. Elsewhere the decisions within microvolts of the trip point come after pa, and their DAC edge comes at most 0.28 ns (tt), 0.63 ns (ss_hot) and 0.51 ns (ss_cold) after the earliest DAC edge of the run, so the wrong reference stands for at most 1.3 ns of a 47 ns amplify phase. The residue less twice the input stays within 0.09 mV of the median of the cases with the same decision, and the late cases do not stand out from the early ones.
- Decision: the DAC does not wait for a valid decision. A wait would leave the bottom plates floating for the same time and adds a gate to every decision's path, for an error under 0.02 % of the residue (0.05 LSB).

## Trim search too early at ss_cold
- Seen: at ss_cold the convert bench's first search frame fitted gains of 1.03 and 0.91, so the bench loaded codes 63 and 48 and the gain after trim came out at 1.9655 and 1.9786.
- Cause: stage B's output common mode started at 0.31 V and took about 2 us to reach vcm. The operating point is taken in B's amplify phase, where the CMFB's control node has no DC path, and at ss_cold the minimum regular-threshold switches that reset that node in the sampling phase barely conduct (1.62 V on the gate, the node near 0.72 V), so the node kept most of its error from one cycle to the next. With B's output common mode that low, stage A's comparators, which watch B's output in loop mode, only saw their threshold pair and decided 0 whatever the input, and the loop ran to the rails. The bias and the threshold taps were settled within 200 ns.
- Fix: the convert and stage benches fit every search segment with a least-squares residual check. A segment whose points leave more than 2 mV rms (a working loop leaves 0.02 to 0.5 mV) prints an error line, which voids the run, so a frame like that can never load a code again. The reset switches of the control node are dealt with in the OTA notes.

## Calibration arrangement decoded from the unlatched cal_pol
- Seen: with cal_pol changed on a rising clock edge, stage B's calibration residue came out at -75 mV where m Vref was -0.1 mV. Stage A's was normal.
- Cause: the arrangement-0 decode (xcal0) took cal_pol straight from the port, while arrangement 1 took the latched pol. A rising edge falls in B's sampling phase, so both arrangements' switches opened in the middle of B's calibration sample. The old stage bench changed cal_pol on falling edges for B, which hid it.
- Fix: both decodes take the latched pol. The stage bench now changes cal_pol on a rising edge, in B's sampling phase.

## Control vectors lost after a reset
- Seen: after `alterparam` and `reset`, the stage bench's loop stopped with "vector segment is not available".
- Cause: vectors made with `let` after a transient belong to that transient's plot, and the next transient makes a new current plot.
- Fix: every vector that lives across transients is made before the first one, in the constant plot.

## Five-cycle search fits without spread
- Seen: with the convert bench's search fits cut to cycles 1 to 5 of a frame, stage B's fit at ss_cold had no spread of decisions, and the run was void.
- Cause: the search frames' input of 0.313 V put stage A's first residue at 0.126 V, on B's threshold. When B took D = 0 there, the orbit stayed near zero for several doublings and every decision in the five cycles was 0.
- Fix: the searches fit cycles 1 to 9 again, and the search frames take 0.37 V, whose first residues (0.24 V and -0.02 V) stay clear of the thresholds.

## Convert bench slowest at ff_cold
- Seen: in the clean-clone CI run of 2026-12-21 the convert bench took about 45 CPU-minutes at tt, ss_hot and ss_cold and over 65 at ff_cold, where the search alone took twice as long as at the other corners. A 60-minute limit stopped it under a loaded machine.
- Cause: not found yet. The OTA's phase margin at ff_cold is 72.8 deg with its real load, so no loop is near ringing.
- Fix: the bench's limit is 150 minutes. The time itself is part of the open CI budget.
- Since the loop benches simulate the reduced extraction (layout notes, netlists that the loop benches simulate), convert took 24.6 minutes at ff_cold and 22.9 at tt, started together with five other runs on the 8 cores (2026-12-21). The cause of the earlier slow run is not isolated; it has not been seen again.

## Mismatch fits without spread of decisions
- Seen: in the stage bench's mismatch sample 1 at tt (2026-12-21, reduced extraction, ten samples) stage B's search fits had no spread of decisions and voided the run: B's lo comparator never decided 0, even for -0.2 V residues, so in that draw its threshold sat at least 77 mV below -Vref/4. That is six times the 12.3 mV sigma of the comparator_offset row.
- Cause of the void: the input pattern gives B residues of at most 0.2 V, 75 mV beyond a threshold, while the RSD correction takes comparator offsets up to Vref/4 (125 mV).
- Attempt (not kept): 0.4 V in place of the pattern's 0.2 V inputs, so that A decides 275 mV and B 175 mV from the thresholds. Sample 1 then measured (1.9981 and 1.9983), but the fitted gains moved with the larger swings: at tt the codes went from 33.15 and 33.15 to 32.75 and 33.57, B's gain after trim from 1.9986 to 1.9968, B's cal_check from 0.36 to 0.49 mV, the settling error at ss_cold from 0.044 and 0.029 % to 0.071 and 0.075 %, and sample 6's B still gave 1.9959. The fit, and with it the trim code, depends on the residues' amplitude at the 0.1 % level, so the pattern stays.
- Cause, read from a scratch copy of the stage bench that prints each stage's output common mode: in sample 1 stage A's output common mode sat 54 mV below vcm, and B's comparators, which take A's output as their signal, weight their signal pair by its common mode (comparator notes). Over six samples the output common mode spread by about 25 mV, and in sample 6 A's 43 mV high common mode at B's input came with B's low gain after trim (1.9951).
- Fix: the OTA's CMFB sense capacitors are four times larger (OTA notes). With that and the search from code 32 above, the ten samples of the full signoff run of 2026-12-21 all measured, at 1.9978 to 1.9992.

## Generate mode at ss_cold, false escapes and reseeds near zero
- Seen: in the clean-clone CI run of commit 6783eb4 generate at ss_cold gave a raw fraction of ones of 0.735 (0.485 at tt, 0.61 at ss_hot, 0.465 at ff_cold), with 8 escapes in 100 cycles at ss_cold and 7 at ff_cold, none at tt and ss_hot. Before, the figure read 0.54.
- Read from the residues and decisions of every cycle (ss_cold): in loop mode both stages decided 0 for residues out to about 0.18 V, for example B on -0.162 and -0.148 V. A residue decided 0 at 0.17 to 0.18 V doubles to 0.34 to 0.36 V, which is decided +1 twice in a row: inside the map two equal non-zero decisions follow each other once a threshold is more than about 42 mV out, so the controller takes it for an escape. Each reseed leaves the calibration residue, a few mV, near the map's fixed point at zero, and the doubling back out takes about five decisions of 0, each a raw one. Before the force worked at ss_cold a reseed left a reference step and no such run of ones.
- Cause: a short deck that sweeps A's input so that A's residue walks across B's thresholds gave +1 from 0.18 V at ss_cold and from 0.121 V at tt, with A's output common mode at 0.8705 V at ss_cold against the ladder taps' 0.9003 V. The common-mode error came from the reduced extraction's nf devices (OTA notes, layout notes). With the input switch in place of the loop the input's common mode is 0.9 V, and the thresholds were right.
- Attempts before the cause was found (scratch decks, not kept): 1 kOhm in series with each comparator's signal input (B still decided +1 only from 0.19 V), and one more 0.5 ns delay cell in each late tap of the clock generator (B still from 0.18 V).
- Fix: the reduction writes fingers with m. The sweep deck at ss_cold then gave a common mode of 0.9002 V and thresholds between 0.121 and 0.131 V, and in the clean-clone CI run of commit c98c66c generate gave 0.435, 0.51, 0.515 and 0.515 (tt, ss_hot, ss_cold, ff_cold) with no escape at any corner. The comparators' sensitivity to a common-mode difference between their pairs stays in the comparator notes.

## Model stage simulation: trapezoidal ringing in the fits
- Seen: in the model bench's stage simulation (benches/model_stage.sp) the three-point half-rate settling of stage B read -0.025 % at tt with plain trapezoidal integration, outside the settling row's +-0.02 %, and B's output alternated by up to 30 uV from one time point to the next at the largest step.
- Cause: the trapezoidal ringing of the OTA notes. It puts up to +-50 uV of integration error on B's 10 MHz points, more than the settling error at tt.
- Fix: the deck sets xmu=0.4, which damps the ringing and also runs faster. Its gains then read 0.01 to 0.02 % above those of the convert and stage benches, which keep plain trapezoidal integration (stage A at code 32 at tt: 1.99902 against 1.99866). Gear was cleaner still but 40 to 50 % slower.

## Model stage simulation: length and start
- The deck runs 2.6 us of loop: four cycles of warm-up, five fitted cycles and two residue read-outs at code 16, one cycle lost to the trim change, the same at code 32, and three cycles at half rate that repeat the inputs of the first three code-32 cycles. It takes 3.4 to 4.2 minutes a corner.
- Four warm-up cycles are the least that holds at ss_cold, where B's output common mode is still 82 mV low in cycle 4 and within 6 mV only from cycle 8. B's code-16 gain at ss_cold is probably about 0.008 % off for it, and the stage and convert benches start the same way.
- The settling figure at ss_cold depends on the points taken. Against five-point half-rate fits on the same inputs the three-point figure agrees at tt and for stage B at ss_cold (0.164 against 0.163 %), but reads 0.134 against 0.095 % for stage A at ss_cold, where the 10 MHz error is not linear in the step (fit residual 0.09 mV at 10 MHz, 0.02 mV at half rate). Which three cycles are taken moves A's figure between 0.055 and 0.171 %.
- B's output moves by up to 50 uV with the input that A samples during B's amplify phase, so the half-rate cycles repeat those input steps too. The stage bench's fits carry the same effect.

## Calibration residue against the 10 MHz formula at ss_cold
- Seen: the model bench's cal_check reads 0.597 mV for stage B at code 32 at ss_cold, over the row's 0.5 mV, and 0.45 mV for B at code 16. The stage bench, which took it at the loaded code with other points, read 0.29 mV there.
- Cause: at ss_cold B's 10 MHz error is not linear in the step (fit residual 0.17 mV), so the fitted G and VD are not scaled alike and Vref G / VD - 1 moves away from Cf/Cs. The residue itself does not depend on settling. With G and VD from the settled half-rate fit the same residues read 0.08 mV (B) and 0.10 mV (A).
- Mended with the settling: since the mode and calibration-select switches were doubled (stage gain short at ss_cold, below), cal_check reads at most 0.17 mV at ss_cold (clean-clone CI run of 4fef7bd).

## Stage gain short at ss_cold at the code the search ends on
- Seen: at ss_cold the model bench's calibration ends stage B on code 30 or 31 (80 and 20 of 100 start-ups), while the convert bench loads 30 from G and VD. The convert bench's own run with 31 loaded in both stages (scratch copy of its deck, 2026-12-22) fitted A at 1.9973 and B at 1.9956 over its nine frames, with 0.35 mV rms left by B's fit (0.08 mV after the fix below). The same nine conversions in other scratch runs gave B anywhere from 1.9956 to 1.9967, because the fit takes the free-running cycles, whose residues change from run to run.
- Read from a scratch deck without the controller (stage A sampling the input once every five cycles, code 31): a fit with each stage's previous output as a fourth term took B's residual from 0.39 to 0.14 mV and gave 0.23 % of that output (A 0.14 %). B's error 40 ns into its amplify phase was 0.4 to 0.7 mV whenever A sampled B's output, falling with a time constant of 6 to 6.5 ns, and under 0.01 mV in the cycle in which A's mode switch took the input pins and left B unloaded (about 3 ns).
- Cause: the next stage's sampling path. The load reaches Cs and Cf through the mode switch, the calibration-select switch and the bottom-plate switch in series, each up to 1.5 kOhm at ss_cold, and the top plates reach vcm through a fourth. Diagnostic copies of the MDAC at ss_cold, code 31: the schematic left 0.07 % of the previous output, the extraction 0.23 %, and the extraction without its wiring capacitance 0.07 %, with no single group of nets (summing nodes, bottom plates, sampling path) carrying most of it. Ideal mode and calibration-select switches took the memory to zero and B to 1.9997 on the schematic, an ideal top-plate switch to 0.03 %.
- Fix: the mode and calibration-select switches are two signal switches in parallel (troca_mdac_switch_pair, 16/32 um), drawn as two columns each. Their gates hang on the sel and cal latches, so no clock line carries more load. Widening them three times left B 0.047 % of its previous output against 0.064 % for two (extraction with the devices' m scaled), and adding the bottom-plate switches, whose gates load ps and psb, gave 0.057 %, so the pair is kept.
- Result (clean-clone CI run of 4fef7bd): at ss_cold the convert bench's gains at its codes 30 and 30 are 1.9997 and 1.9998, the search_gain row reads 1.9986 for both stages at code 31, the settling error falls from 0.134 and 0.164 % to 0.059 and 0.048 %, and cal_check from 0.597 to 0.170 mV. search_gain run at the other corners with signoff sim on the same sources gave 1.9988 and 1.9988 at tt (code 32), 1.9984 and 1.9985 at ss_hot (31) and 1.9991 and 1.9994 at ff_cold (34). On the previous MDAC the same row read 1.9973 and 1.9967 at ss_cold, inside its limit in that run.
- Side effect at tt: G and VD now put A's code at 32.50 against 32.34 before, so the benches load 33 for both stages while the residue nulls stay near 31.9, and trim_search counts 16 of 200 stage calibrations two codes away, against 8. The gap between the two criteria at tt is the one of Open: calibration residue and the trim formula differ by one step above, which lower resistance in the bottom-plate path widens.

## search_gain: frames that took no input
- Seen: in the first cut of the search_gain deck, driven without the controller, stage A's first pass read 0.103 V in two frames whose inputs were -0.17 and +0.06 V, and A's fit left over 100 mV rms, which voided the run.
- Cause: the deck's sel_in pulse ran from the middle of the cycle before the frame to the middle of cycle 0, so it fell just as A's latch closed at the end of its amplify phase, and the latch took it low in most frames.
- Fix: the deck now drives the controller, as the convert bench does, and only the calibration samples come from bench sources. The controller holds sel_in from one rising edge to the next, clear of the latch's closing edge.
