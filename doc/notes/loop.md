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
