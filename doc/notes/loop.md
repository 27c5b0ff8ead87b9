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
- Seen: at tt the charge-redistribution residues of both stages (codes 16 and 32, both arrangements) place m = 0 at code 33.0, while Vref G / VD - 1 places it near code 34. The residues sit 0.34 to 0.49 mV below m Vref from the measured gain and DAC step, about 0.09 % of Vref.
- Tried: strobing the comparators on the fall of ps instead of pse, in case their kick on selp reached the sampled charge. The difference stayed the same (0.34 to 0.49 mV), so the kick is not the cause, and the strobe stays on pse.
- The own row cal_check holds the two within 0.5 mV and misses at tt (0.507 mV), so it stands in signoff/pending. The cause of the remaining 0.09 % is not found yet.

## Controller lost after a reset
- Seen: the convert bench's conversion transient, run after `alterparam` and `reset` to load the found trim code, printed "mismatched XSPICE/co-simulator input counts: 20/0", and the controller no longer answered.
- Cause: ngspice's reset tears down the d_cosim instance and the Icarus image does not come back with its ports.
- Fix: the convert bench runs one transient. It stops after the search frames, the found code is set with `alter` on DC sources in series with the trim word's search sources, and the run resumes to load it through trim_load and convert. Benches without the controller keep using `alterparam` and `reset`.

## Controller benches run at half speed
- Seen: with the controller's bridges in the deck, the loop takes about 2.4 times as many time points (8,250 against 3,415 for 1.3 us), and the convert and generate benches run near 150 s a microsecond.
- Cause: the presence of any XSPICE event-driven instance changes ngspice's time stepping. A single adc_bridge on a static node gave the same increase, and neither the bridges' delays nor the comparator inputs made a difference.
- Fix: none found. The convert bench was shortened to 15.4 us by fitting gain and DAC step over whole frames of the free-running loop, and the stage bench, which needs no controller, carries the mismatch samples.

## Open: trim search too early at ss_cold
- Seen: at ss_cold the convert bench's first search frame (frame 1, code 16) fitted gains of 1.03 and 0.91, so the bench loaded codes 63 and 48 and the gain after trim came out at 1.9655 and 1.9786. The second search frame (frame 3, code 48) fitted normal gains (1.9783 and 1.9791), and the stage bench, which fits from its fifth cycle with the trim set from the start, finds code 31 there.
- Cause: the loop had not settled by frame 1 at ss_cold. With the controller's event-driven instances ngspice takes its operating point by another algorithm, and the deck started from a state in which the reference sources carried 1 mA. What was still moving in frame 1 was not saved, so the slow node is not identified yet.
- Fix to try: one more warm-up frame ahead of the search, and a check on the fit's residual that voids a search frame whose points do not fit a straight line.
