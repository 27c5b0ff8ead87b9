Design review
=============

The plan was reviewed before design by reading and hand calculation, without
simulation. Each finding below gives the failing case in short, its severity,
the fix that the design carries, and the bench, test or run that covers it. A
finding whose covering part is not built yet says which part will cover it, and
that part stands in signoff/pending.

Findings R1 to R8 and M1 to M4 come from the first review of the plan. C1 to C3
come from a second reading of the plan and the specification. D1 to D6 were
found in simulation after the plan was fixed. D1 to D4 and D6 change the
architecture's detail, and D5 is a measured case that is left as it is. E1
came from a later reading of the comparator's measured offset against the
random stream. F1 to F3 come from a review of the start-up calibration's
sequence before it was written, by a reviewer who had no part in it, with
small model runs of the planned search. F4 was found in the calibration's
supply-ramp run on transistors.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim arrays' load was left out of the OTA budget. With 2 x 2 um
       units the load grows to 1.55 pF at cap high and settling leaves the gain
       at 1.982 at ss_hot.
     - serious
     - Trim units of 1 x 1 um (2.65 fF) behind a 21 fF bridge, load budget
       1.2 pF at cap high, gm sized at ss_hot.
     - model bench's stage simulation, settling_error_pct at trim code 32
       against a half-rate clock at every corner (own row settling_error); convert bench,
       interstage_gain at ss_hot, with the drawn MDAC extracted into both
       stages.
   * - R2
     - Controls race the end of sampling, and one cal bit cannot cover both
       the calibration sample and the forced-zero amplify phase.
     - serious
     - The MDAC latches sel_in, cal, cal_pol and trim while its own amplify
       phase is high and holds them while it samples. A second latch,
       transparent while the stage samples, holds the DAC-zero force through
       the following amplify phase.
     - convert at ss_cold and ff_cold (dc_error); cal_residue deck at code 22
       (own row cal_residue, near +5 mV); model bench cal_check_mv, with
       cal_pol changed in stage B's sampling phase (finding D1); logic bench
       (row logic_bench), the span and edge of every cal_a and cal_b pulse;
       `make cal-bridge-delay`, one calibration bit on transistors with
       bridge delays of 1 ps and 3 ns (Calibration runs on transistors).
   * - R3
     - Stage A's comparators could not watch the stage's selected input, so
       a +0.3 V input converted to 255.
     - serious
     - troca_mdac brings out selp and seln, the mode switch's output ahead of
       the sampling switches, and both comparators of a stage watch them.
     - convert bench: D1 read from stage A's comparators in every conversion
       frame and checked against the input's zone (own row d1_check), and
       dc_error.
   * - R4
     - A seed beyond full scale locks generate mode at a rail for good.
     - serious
     - In generate mode two successive equal non-zero decisions are an escape.
       The controller reseeds stage A with one calibration-configuration
       sample and pulses escape.
     - generate bench (generate_ones, generate_rail); `make escape-check`,
       which seeds at 1.1 times full scale and at full scale (recorded in
       Generate mode seeded beyond the invariant interval); controller
       testbench cases +1 +1 and -1 -1 with the reseed.
   * - R5
     - With the phases held, the SC CMFB's control node has no DC path, and a
       fixed voltage on it leaves the output common mode far from vcm.
     - serious
     - A bench source that follows the CMFB's steady-state law drives the
       control node. It does so through 1 GOhm rather than 1 TOhm, because
       junction leakage at 125 C and ngspice's gmin through 1 TOhm moved the
       output common mode by up to 0.9 V. The path fades out near 1 kHz.
     - ota_loop and cm_loop print cm_error_mv (own row cm_error, 10 mV).
   * - R6
     - Calibration started before the bias and the CMFB settle, so the trim
       could be off by 32 codes.
     - serious
     - The controller waits 128 cycles after reset release before its first
       calibration sample. Start-up time counts from the supply's 90 % point.
     - startup bench (bias_startup) for the bias; logic bench, no
       calibration sample before cycle 128; `make startup-ramp`, 10 us and
       1 ms supply ramps at ss_cold through stage A's first two trim bits
       (Calibration runs on transistors).
   * - R7
     - Summing-node to output coupling adds to Cf unseen by both the trim
       criterion and the calibration.
     - serious
     - Budget of 0.1 fF net, summing nets shielded or routed symmetrically.
     - the drawn MDAC's own configuration (signoff/troca_mdac.toml), row
       sum_coupling from the AC bench mdac_ac on the extracted netlist at
       every corner; interstage_gain with the extracted MDAC in both
       stages.
   * - R8
     - The search truncated while the benches round, so half the cases
       differed by one code.
     - serious
     - After six bits the search measures c and c + 1 and keeps the one
       nearer m = 0.
     - tests/calibration_search_test.tcl, the null swept across one trim
       step in tenths at 40 seeds with the model's noise, every search within
       one code of the nearest; model bench trim_search at every corner (see
       F3).
   * - M1
     - Switch resistance at ss_cold was missing from the phase-margin budget.
     - minor
     - lvt transmission gates of 8/16 um, 2 kOhm at most at ss_cold over
       0.65 to 1.15 V, 65 deg design target.
     - switch bench (own row switch_resistance); ota_loop at ss_cold.
   * - M2
     - The CI estimate left out the faults' reruns.
     - minor
     - Circuit and layout faults aim at short benches; run times are
       measured.
     - the sum of the bench runs of a whole CI run (scripts/runtimes.tcl),
       recorded in the datasheet, section Run times, against 200
       core-minutes. The layout fault runs DRC and LVS only (seconds); the
       circuit and logic faults come later (signoff/pending).
   * - M3
     - The trim could only add to Cf.
     - minor
     - Cf's fixed part is Cs less 32 steps, so code 32 gives Cf = Cs and the
       range is -3.2 % to +3.1 %.
     - stage bench prints the loaded code of every mismatch sample
       (interstage_gain_mismatch).
   * - M4
     - The ladder current lowers the on-chip Vref that the trim formula uses.
     - minor
     - Ladder of 8 x 25 kOhm; the benches use the simulated v(refp) - v(refn).
     - convert and stage print vref_v at every corner.
   * - C1
     - Parity of four consecutive raw bits keeps the bias that comparator
       offset causes: a residue near a threshold fixes the whole group.
     - serious
     - Each output bit is the parity of four raw bits 8 positions apart, each
       raw bit used once (blocks of 32 raw bits).
     - controller testbench checks the decimation against a reference; model
       bench rng_bias and rng_autocorrelation with 3-sigma comparator offsets
       at every corner (see E1).
   * - C2
     - No bench simulated the calibration configuration on transistors, so a
       wiring fault in it would calibrate every chip wrongly.
     - serious
     - The model bench's stage simulation measures the calibration residue
       of each stage at trim codes 16 and 32 in both arrangements and checks
       it against m Vref from the measured gain and DAC step. The model takes
       its calibration samples from these residues.
     - model bench cal_check_mv at every corner (own row cal_check).
   * - C3
     - The first random bits after a seed or reseed are predictable but were
       marked valid.
     - serious
     - After every seed or reseed the controller discards 16 raw bits,
       restarts the parity logic and holds rnd_valid low until it holds only
       later bits.
     - controller testbench, with two input seeds (repeated mode entries) and
       three reseeds.
   * - D1
     - The arrangement-0 decode of the calibration sources took cal_pol from
       the port while arrangement 1 took the latched copy. cal_pol changed
       on a rising edge (stage B's sampling phase) opened both arrangements
       in the middle of B's sample, and B's residue read -75 mV for -0.1 mV.
     - serious
     - Both decodes take the latched pol.
     - model bench, cal_check_mv of stage B with cal_pol changed on a rising
       edge.
   * - D2
     - At ss_cold the CMFB's control node was reset through minimum
       regular-threshold switches that barely conduct at 1.62 V. A common-mode
       error from the operating point took about 2 us to clear, stage A's
       comparators saw only their threshold pair, and the convert bench's
       first search frame loaded codes 63 and 48.
     - serious
     - The reset switch's NMOS is lvt (see the OTA notes), and every fit of the
       convert and stage benches voids the run when its points leave more
       than 2 mV rms.
     - convert and stage at ss_cold (interstage_gain, dc_error).
   * - D3
     - At ss_cold the DAC-zero force latch, fed by the cal latch's output
       inverter, could not pass a high level through its regular-threshold
       pass gate against its keeper: its node stalled at 0.65 V, force stayed
       low, and the calibration sample's amplify phase took the comparators'
       decision, a full reference step. The cal_residue deck held a zero
       input, where the comparators ask for D = 0 anyway, and missed it.
     - serious
     - Every latch's pass gate is lvt, in the schematic and the drawn MDAC
       (loop notes). The cal_residue deck holds 0.2 V at its input, over the
       upper threshold.
     - cal_residue deck at every corner (own row cal_residue); model bench
       cal_check_mv at ss_cold (own row cal_check).
   * - D4
     - Over mismatch the OTA's output common mode sat up to 54 mV from vcm:
       the CMFB corrects the copy's current error only through two sink units
       behind a 0.4 division of its sense capacitors. A's output common mode
       is the signal common mode of B's comparators, whose pairs weight the
       signal by it, so one draw moved B's lower threshold by over 77 mV and
       voided the mismatch run, and another left B at a gain of 1.9951.
     - serious
     - CMFB sense capacitors four times larger (9.7 um square), in the
       schematic and the drawn OTA (OTA notes).
     - stage bench, ten mismatch samples (row interstage_gain_mismatch);
       cm_loop at every corner (row cm_stability).
   * - D5
     - The DAC decode drives the latches' previous decision from pa's rising
       edge until the new decision lands. For inputs within microvolts of a
       trip point the decision lands after pa, and the wrong reference stands
       on Cs for up to 0.63 ns longer than pa's own decode delay (ss_hot).
     - minor
     - None: the residue of those cases stays within 0.09 mV of the cases
       decided early (under 0.02 % of the residue), so the DAC does not wait
       for a valid decision (loop notes).
     - make dac-timing, outside CI (doc/dac_timing.md).
   * - D6
     - At ss_cold each stage kept 0.2 % of its previous output through the
       next stage's series sampling switches, and at trim code 31 stage B's
       gain read 1.9956.
     - serious
     - Mode and calibration-select switches doubled.
     - search_gain at ss_cold.
   * - E1
     - The comparator offset (12.3 mV sigma over 20 samples at tt, against
       the plan's 5 mV) is larger than the random stream can bear. Only the
       width of each stage's middle zone matters to the stream. With each
       comparator 3 sigma out so that the zone widens by 74 mV, the decimated
       stream's bias (0.0044 to 0.0068) and lag-1 autocorrelation (0.0070 to
       0.0115) miss 0.002 and 0.005 at every corner. Narrowed by as much, the
       zone sets off the escape detector, which reseeds and discards, and
       the stream meets both limits.
     - serious
     - None yet. Larger pairs, offset cancellation or a trim of each stage's
       zone width are left to the comparator's own work, and this design
       changes no comparator (signoff/pending: rng_bias and
       rng_autocorrelation, with both patterns' figures).
     - model bench rng_bias and rng_autocorrelation at every corner, the worse
       of the widening and narrowing patterns, both in the log; own rows
       rng_bias_nominal and rng_autocorrelation_nominal with the simulated
       systematic offsets alone.
   * - F1
     - The planned last step kept whichever of c and c + 1 had the smaller
       single measurement. With the model's noise (d about half a trim step
       rms) a wrong bit-0 decision was then often left standing: null 30.7,
       seed 39, d(29) = +10 and d(30) = -1, then +15 when measured again,
       and 29 was kept against the nearest 31. Over 40 seeds of the R8 sweep
       4 of 800 searches ended two codes off.
     - serious
     - The code is c + 1 when d(c) + d(c + 1) > 0, the signed sum, which
       places the null against c + 1/2 whatever the two signs.
     - tests/calibration_search_test.tcl (R8 sweep, 40 seeds, 800 searches,
       none two codes off); the logic fault that drops the rounding, caught
       by logic_bench.
   * - F2
     - The plan measured again only the neighbour that bit 0 had not
       measured and threw its earlier measurement away, though the last kept
       trial had measured c and the last dropped trial c + 1.
     - minor
     - The search keeps the differences of its last kept and last dropped
       trials, measures c and then c + 1 again in pairs 6 and 7, and sums
       both measurements of each. The second window of each pair starts
       after seven cycles, since its trim does not change, so cal_done comes
       at cycle 368 and not 352.
     - logic bench: the codes of all eight pairs of both stages, the spans of
       cal_a and cal_b, cal_pol and the trims in every window, cal_done at
       cycle 368; model bench calibration_cycles at every corner.
   * - F3
     - At tt the model's stage simulation puts stage B's residue null at code
       31.94, while G and VD at 10 MHz put it at 32.52, so the benches load
       33 (cal_check 0.30 mV for B). With the search's noise B then ends at
       31, two codes from the formula, in 11 of 100 seeds with the planned
       rule (the review's model runs at the tt parameters).
     - serious
     - F1 and F2 bring the final choice's noise to about a quarter of a
       step, but B still ends at 31 in 8 of 100 seeds at tt in the clean-clone
       CI run of e16d9cc. Halving the noise again needs four times the
       windows, which 400 cycles cannot hold. The gap between the residue
       null and the code from G and VD stays open with trim_search
       (signoff/pending).
     - model bench trim_search at every corner over 100 fixed seeds, with
       trim_search_far counting the stage calibrations that end more than one
       code from the formula.
   * - F4
     - With a 1 ms supply ramp, reset released at the 90 % point and the
       wait of 128 cycles, stage A's first windows run at 1.48 V at ss_cold,
       below the specified supply, since the supply ramps for another 100 us.
       The run read d = -171 at code 32 where a settled supply gives -24,
       with the output common mode 12 mV low and still settling. The first
       two bits came out the same, but a bit near the null could be decided
       wrongly.
     - minor
     - None yet. The specification counts start-up from the supply's 90 %
       point, which the wait keeps. The run starts the loop from an operating
       point 150 ns before that point, so part of the shift may come from its
       start rather than from the low supply. The two are not separated.
     - `make startup-ramp` (Start-up calibration on transistors, Supply ramps
       at ss_cold).

