# OTA design notes

## Design
troca_ota is an NMOS-input (lvt) folded cascode with a switched-capacitor CMFB. The headroom at 1.62 V and 125 C is the whole problem, so the devices are partitioned as follows.

- The input pair has about 1 V to spare, so it gets lvt cascodes (gate kcas, the tail's gate voltage plus one cascode's gate-source voltage). They take the pair's output conductance off the fold nodes and leave the pair 0.5 V across it.
- The PMOS tops (792/2) run at 0.25 uA/um, near weak inversion, with 0.14 V saturation voltage at ss_hot and 0.28 V across them.
- The PMOS cascodes are regular-threshold (288/1). Their gate (pcas) comes from a small diode, and at ss_cold it rests near vss.
- The NMOS sinks (72/1 in nine units) have 0.32 V across them at ss_hot, set by a weak diode on ncas.
- Seven of the nine sink units sit on cmb, the bias from a ninth-scale copy of one half circuit, and two sit on the CMFB control node.
- Every current-setting device that the copy must match is a separate instance of the copy's device (the tail is eighteen 2 um units, each sink nine 8 um units).
- The CMFB resets ctrl to cmb in the sampling phase through a minimum-size switch whose NMOS is lvt.

The OTA draws 493 uA at tt from its 10 uA bias, and each output branch carries 120 uA.

## Results
Figures at the four corners with troca_bias. The AC figures come from ota_loop and cm_loop as they were then, loaded by a copy of the MDAC's network (see AC benches loaded by the drawn MDAC); the figures with the drawn MDAC are in the datasheet. The loop figures come from build/ota_settle/settle_gear.sp, stage A at trim code 32 in the loop at 10 MHz against a quarter-rate run, over cycles 4 to 11 (outputs of 0.1 and 0.2 V). That deck is build/ota_settle/settle.sp with method=gear, because the trapezoidal runs ring (see below). Each waveform is averaged over 2 ns around the sample. The gain row is G at 10 MHz over G at the quarter rate, less one, where G comes from a fit of out = G vin - D VD + offset.

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| DC gain (dB) | 78.7 | 76.2 | 77.0 | 78.7 | 72 or more |
| Phase margin (deg) | 68.7 | 77.1 | 77.5 | 64.1 | 65 or more |
| Unity-gain frequency (MHz) | 67.3 | 55.8 | 66.3 | 84.6 | |
| CM loop phase margin (deg) | 92.5 | 97.8 | 95.6 | 90.7 | 60 or more |
| CM loop unity gain (MHz) | 15.8 | 13.8 | 14.2 | 18.1 | |
| Output common mode, AC benches (mV) | -0.10 | -0.12 | +0.01 | -0.20 | within 10 |
| Loop, worst error at 49 ns (mV) | 0.011 | 0.016 | 0.057 | 0.007 | |
| Loop, worst error at 49 ns (% of that output) | 0.005 | 0.017 | 0.057 | 0.004 | 0.02 |
| Loop, gain at 10 MHz against the quarter rate (%) | +0.003 | -0.001 | +0.001 | +0.002 | within 0.02 |
| Loop, output common mode from 10 to 49 ns (mV) | +1.1 to +3.3 | -3.2 to -0.9 | +0.2 to +5.3 | +2.1 to +6.3 | within 10 |
| OTA supply (uA) | 493 | 508 | 342 | 515 | |
| Input noise (uV rms) | 212 | 264 | 229 | 188 | 250 |

Over the output swing at ss_hot, the open-loop DC transfer of the twelve-unit design gives the following. The current densities have not changed since, and neither has the DC gain. The closed-loop error is the static error at beta 0.44, offset removed.

| Outputs a side | Incremental gain (dB) | Closed-loop error (%) |
|---|---|---|
| 0.9 V | 76.3 | 0.026 |
| 1.15 / 0.65 V | 68.4 | 0.044 |
| 1.25 / 0.55 V | 50.9 | 0.11 |

## Bias reference stand-in sat at zero current
- The beta multiplier that stood in for troca_bias on the AC benches converged to its zero-current state, and a .nodeset did not move it.
- Cause: the degenerated wide device was diode-connected, which makes the low-current state the stable one.
- Fix: the narrow undegenerated device is the diode, the wide one carries the resistor, and a 100 MOhm leak from the supply starts it. The benches now use troca_bias itself, with its second output into a diode-connected PMOS like the other OTA's bias input.

## Control node pulled away from the hold source
- With the CMFB hold source on the control node through 1 TOhm, the output common mode read -900 mV at tt and -290 mV at ss_hot.
- Cause: ngspice's junction gmin (1e-12 S a junction) on the control node's reset switch is as strong as 1 TOhm, and at 125 C so is the real junction leakage.
- Fix: the AC benches set gmin to 1e-15 and drive the control node through 1 GOhm. The hold path then fades out near 1 kHz, far below either loop's crossover.
- Later, with the lvt reset switch on ctrl and the real MDACs on the summing nodes, the output common mode read 167 mV at ss_hot with the summing nodes held through 1 TOhm, and 10.6 mV with 1 GOhm. Both hold paths (ctrl and the summing nodes) now go through 100 MOhm, which leaves 0.7 mV at ss_hot and fades out near 10 kHz.

## AC benches loaded by the drawn MDAC
- Seen: ota_loop and cm_loop loaded the OTA with a copy of the MDAC's network in kit devices, one switch in each path, which predicted 51.5 MHz at tt where the loop settled as if it had much less.
- Cause: the copy left out the next stage's mode, calibration-select and top-plate switches and the trim array's parasitics, so it was lighter than the real load.
- Fix: both benches include benches/ota_network.sp, which puts the stage's own troca_mdac (amplify phase held, trim code 32, D = 0) around the OTA and the next stage's troca_mdac, troca_ota and comparators (sampling phase held, loop mode) on its outputs. With the drawn MDAC in the configuration both are the extracted netlists. The unity-gain frequency at tt reads 43 MHz with the eighteen-unit OTA.

## Replica bias for the CMFB off by 25 to 70 mV
- A fifth- or tenth-scale copy of one output branch set the control node's bias, and the output common mode settled 25 to 70 mV low.
- Cause: the copy's narrow devices (0.8 to 1 um) and the main devices (10 to 20 um) differ by their narrow-width threshold shift, so the copy's tail took 8.6 uA where 9.8 uA was due.
- Fix: the copy is a whole half circuit (top source, input device at vcm, tail, both cascodes, sink), no device is narrower than 2 um, and every wide device is split into fingers of the copy's width.

## Copy still off at the process corners
- With fingers of the copy's width, the output common mode in the switched transient still ended 15 to 19 mV low at ss_hot and ss_cold and 19 mV high at ff_cold, but within 2 mV at tt.
- Cause: the kit's corner threshold shift is scaled by the instance's total width (a 7/w term), not its finger width. A 2 um copy tail against a 20 um tail with ten fingers gets a 9 % larger shift, so its current differs by about 1 % at ss and ff and not at all at tt.
- Fix: the tail and the sinks are separate instances of exactly the copy's device. The DC common-mode error on the AC benches fell from 6.3 mV to 0.4 mV at ss_hot, and the switched transient now ends within 3 mV at every corner.

## Gain lost to the cascode bias diodes
- A stronger NMOS cascode diode (2.1/3) dropped the DC gain from 74 to 60 dB at every corner, and a weaker one (0.65/3) left the sinks at 0.56 V and cost the low end of the swing at ss_hot.
- Cause: the sink's drain voltage is set by one diode against one cascode, with no tracking of the sink's own saturation voltage.
- Fix: 1/3 at first. With the 48/1 sinks, 1/2 gives 0.32 V across them at ss_hot and 0.26 V at ss_cold (0.15 and 0.08 V saturation voltage).

## PMOS cascode gate at the rail, tops near triode
- The first cut had 66.6 dB at ss_hot. The tops (100/2 at 110 uA) had 0.33 V across them against 0.25 V saturation voltage, and their output conductance was 19 uS.
- Cause: the regular PMOS threshold is 0.9 V at ss_hot and 1.17 V at ss_cold, and the 0.5/1 cascode bias diode needed 1.48 V, so pcas sat at 0.09 to 0.27 V at every corner. The fold nodes then settled wherever the cascode put them.
- Fix: the ibias density is halved twice (0.25 uA/um) and the tops are 528/2, which brings their saturation voltage down to 0.14 V at ss_hot. The cascode diode is 1.5/1, which gives the tops 0.28 V at ss_hot.
- lvt PMOS cascodes were checked on their own first. At 60 uA and 0.3 V across they reach a gm/gds of 9 to 27, against 70 to 110 for regular devices of the same size, because their saturation voltage is higher at ss_hot. They were not used.

## Input pair's conductance on the fold nodes
- With the tops fixed, the input pair's own output conductance (7.5 uS at L = 0.6) was close to the tops' and capped the upper output resistance.
- Fix: lvt cascodes on the pair. The first try put them on ncas, which left the pair 0.12 to 0.25 V and cut its gm/gds to 20 to 40. The cascodes now have their own gate (kcas), and the pair keeps 0.49 V at ss_hot and 0.55 V at ss_cold.

## CMFB on part of the sink
- One sixth of each sink now sits on the control node. The gate area there fell from 80 to 16 um2, so the sense capacitors' division improves from about 0.13 to 0.4.
- The CM loop barely changed (9.0 to 10.7 MHz at ss_hot), because the control path's gm fell with its gate area. It did make the loop five to six times more sensitive to a copy error, which is what exposed the corner threshold shift above.

## Settling
- Each step is measured on the scratch decks at ss_hot. The first cut gave 0.12 %, and the gain work above (same current) gave 0.070 %.
- Holding every internal bias line and ibias with 1 nF (a diagnostic only) gave 0.056 %, so the bias lines' recovery costs about a fifth of the error. No decoupling was added.
- Twelve tail units instead of ten (+20 % current, 41 MHz at ss_hot) give 0.035 %. The OTA now draws 354 uA at tt.
- The decks used to open the summing-node reset with the bottom plates. They now open it 0.5 ns earlier, as the MDAC does. The summing nodes still take a 65 mV differential kick from the bottom-plate switches, and the outputs still start about 0.25 V the wrong way in the first nanosecond of the amplify phase.
- Holding the output reset on pab (through the non-overlap gaps) kept the outputs within 22 mV through the gap, but gained only 0.035 to 0.033 %. It was not kept, because it moves the reset edge against the next stage's sampling.
- After slewing the error falls with a 4.3 ns time constant, then with about 9 ns below 0.1 %. That slow tail is what misses the budget.
- Eighteen tail units instead of twelve (1.5 times every branch current at the same densities) are the fix of the next section. The OTA now draws 493 uA at tt.

## Loop settling slower than the AC bench at ss_cold
- Seen: in the loop at ss_cold, stage A's error fell with a 6.4 to 7.3 ns time constant and was 0.2 to 0.4 mV at 49 ns (up to 0.29 % of a 0.1 V output), while ota_loop gave 47 MHz (3.4 ns). Just before the amplify phase, the OTA's bias and internal node voltages in the loop are within 1.2 mV of those on ota_loop, so the two run at the same operating point.
- Cause: in the loop, A's output reaches B's Cs and Cf through three switches in series (B's mode switch, its calibration-select switch and its sampling switch), and their top plates reach vcm through B's top-plate switch. Each reaches 1.5 kOhm at ss_cold around 0.9 V. The loop's dominant closed-loop time constant is then about 1/(2 pi fu) plus that path's R C, 3.4 plus about 3 ns. ota_loop models one switch only.
- Two checks confirm it. With an ideal 50 Ohm switch across every MDAC transmission gate (a diagnostic copy of the MDAC), the time constant at ss_cold fell to 3.6 ns. On ota_loop, 1.5 and 3 kOhm added in series with the next stage's load raised the small-step tail from 4.3 to 5.6 and 6.9 ns.
- Fix: every branch current is 1.5 times larger at the same current densities, so the bias voltages, the operating point and the DC gain are unchanged. The unity-gain frequency at ss_cold rises from 47 to 66 MHz and the loop time constant falls to about 5 ns. Only the 1/(2 pi fu) term can be reduced from the OTA. The R C term belongs to the MDAC's switches.
- Widening every MDAC switch four times (a diagnostic) gave 9 ns instead, because the extra junction capacitance on the summing node lowers the feedback factor.
- Holding ibias, nb, kcas, ncas, pcas and cmb with 1 nF each (a diagnostic) left the worst error at ss_cold at 0.059 mV against 0.057 mV without, so the bias lines no longer add to it.

## CMFB reset switch nearly off at ss_cold
- Seen: at ss_cold stage B's output common mode started at 0.07 V from the operating point of the settle deck and was still at 0.58 V after 900 ns. A convert run took about 2 us to recover. Stage A's output common mode sagged to 0.878 V in the amplify phase.
- Cause: ctrl is reset to cmb through a minimum transmission gate. With ctrl near 0.72 V and the gates at 1.62 V, the regular NMOS has 0.9 V of gate drive against a 1.0 V threshold (minimum width, body effect, -40 C) and conducts 2.8 uS, and the regular PMOS is off. Against the control node's 0.25 pF that is a 90 ns time constant in a 48 ns phase.
- Fix: the NMOS is lvt (0.42/0.15), with a 0.85 V threshold and 43 uS there. From the same start, B's output common mode is within 1.2 mV of vcm from 500 ns on, and A's stays within 0.900 to 0.906 V through the amplify phase.
- An lvt PMOS as well (0.42/0.35) moved cm_error on both AC benches from -0.1 to +5.8 mV at ss_hot, because its leakage at 125 C pulls the held control node through the benches' 1 GOhm. The PMOS stays regular-threshold, since the lvt NMOS alone resets ctrl at ss_cold, where the gate drive is least.

## Trapezoidal ringing in the settle deck
- Seen: the differential output alternates by up to 0.09 mV from one time point to the next at ss_cold (0.5 ns steps), so the error read at 49 ns moves by up to 0.045 mV with the point it falls on. At tt, where the exponential has long died out, the same deck still reads 0.023 % on one cycle.
- Cause: ngspice's trapezoidal integration rings at the maximum step on this circuit.
- Fix: the loop figures in the table are taken with method=gear (build/ota_settle/settle_gear.sp), which shows no ringing. With gear at ss_cold the worst cycle reads 0.054 mV where the trapezoidal run read 0.099 mV.

## Open
- Settling at ss_cold in the loop misses the per-cycle figure. The worst cycle is 0.057 mV on a 0.1 V output (0.057 %), although the gain at 10 MHz is within 0.001 % of the quarter-rate gain. The error is 0.01 to 0.06 mV on 0.1 and 0.2 V outputs alike, so it is not proportional to the output and barely moves the fitted gain. The remaining time constant is about 2.4 ns of OTA and 3 ns of switch R C in the next stage's sampling path, so the MDAC's switches set what is left. The mode and calibration-select switches in that path are now doubled (loop notes, stage gain short at ss_cold), and the model bench's settling error at ss_cold reads 0.059 and 0.048 % (stages A and B, clean-clone CI run of 4fef7bd) against the 0.02 % budget. Twenty tail units gave 0.047 mV (0.045 %) at ss_cold for 62.6 deg at ff_cold and 0.1 mW more, so they were not kept.
- The phase margin at ff_cold is 64.1 deg against the 65 deg design target (55 deg limit).
- The swing from 0.55 to 1.25 V a side is not linear at 1.62 V (51 dB at the ends, 0.11 % closed-loop error). The full-scale residue (0.65 to 1.15 V) keeps 68 dB and 0.044 %.
- The OTA draws 493 uA at tt against the 300 uA planned.
- Input-referred noise is 212 uV rms at tt and 264 uV rms at ss_hot, above the 250 uV budget there.

## Output common mode 30 mV low in the loop at ss_cold
- Seen: in a stage-A sweep deck at ss_cold (2026-12-21) A's output common mode at the end of its amplify phase read 0.8705 V, against 0.9002 V at tt, while ota_loop's operating point (row cm_error) saw under 1 mV at every corner. The next stage's comparators then weighted their signal pair less and decided 0 out to about 0.18 V, and generate mode missed at ss_cold (loop notes).
- Cause: not the OTA but its simulated netlist. The first reduction of Magic's extraction wrote the 18 tail units and the sink units as one wide device each with nf, and the kit's corner threshold shift follows the instance's width (see Copy still off at the process corners above), so the tail no longer matched its one-unit copy.
- Fix: the reduction writes each group of fingers as one finger's width with m (layout notes). The same deck then read 0.9002 V at ss_cold and thresholds within 6 mV of 0.125 V.

## Output common mode tens of mV off over mismatch
- Seen: in the stage bench's mismatch samples at tt (2026-12-21, reduced extraction, 4.85 um sense capacitors) the output common mode at the end of the amplify phase sat up to 54 mV from vcm, with a spread of about 25 mV over six samples (A: -54, -6, +23, -0.5, -30, +43 mV; B: +13, +35, -11, +18, +15, +27 mV). In sample 1 stage A's -54 mV moved the signal common mode of B's comparators so far from their threshold common mode that B's lower comparator never decided 0 (comparator notes), which voided the sample, and in sample 6 stage B, with A's output common mode 43 mV high at its input, gave a gain after trim of 1.9951.
- Cause: the CMFB corrects a current error between the tops and the sinks only through the two sink units on ctrl, and the sense capacitors reach ctrl through a division of about 0.4 against those units' gates. The copy that sets cmb is a ninth-scale circuit of small devices, so its mismatch sets a current error of a few percent of the branch current, and the loop leaves it as tens of mV at the output.
- Fix: sense capacitors of 9.7 um square (about 190 fF) in place of 4.85 um, which raises the division to about 0.73. On the schematic (samples 1 and 2, scratch runs of 2026-12-21) the common-mode error fell from +10, -11, +15 and +40 mV to +6, -8, +9 and +23 mV, and the settling error at ss_cold did not move (0.119 and 0.139 % against 0.122 and 0.130 %). The drawn OTA carries the larger capacitors (DRC clean, LVS match), the common-mode loop keeps 92 to 102 deg and the differential loop 74 to 84 deg over the corners (cm_loop and ota_loop, run with signoff sim). The ten mismatch samples then measured 1.9978 to 1.9992 with no void sample (interstage_gain_mismatch).

## Settling at the trim codes
- Seen: the stage bench's settling error (gain at 10 MHz against the half-rate gain, same code) depends on the trim code. Taken at code 16 in the clean-clone CI run of commit c98c66c it read -0.003 and 0.003 % at tt, 0.023 and 0.008 % at ss_hot, 0.078 and 0.094 % at ss_cold and 0.053 and 0.000 % at ff_cold (stages A and B). Taken at code 32, next to the codes that the trim loads, in the full signoff run of 2026-12-21 it read 0.014 and 0.001 %, 0.023 and 0.013 %, 0.156 and 0.125 %, and 0.026 and 0.000 %.
- Not caused by the integration: with trtol 1 in place of 7 the stage bench at code 16 gave -0.003 and -0.0003 % at tt and 0.073 and 0.094 % at ss_cold, the same as before.
- Cause: not isolated. A lead, not tested yet: code 32 switches 32 trim units through bit 5's trim switch (about 85 fF behind the 21 fF bridge, near 6 kOhm at tt and more at ss_cold) and code 16 sixteen units through bit 4's, so a slow path in the trim network would weigh about twice as much at code 32.
- The row now takes the settling error at code 32, since the loaded codes lie between 30 and 35.

## Held MDAC latches at trim code 0
- Seen: on ota_loop, cm_loop and the model's noise deck the next stage's MDAC, held in its sampling phase, was meant to sit at trim code 32, but at some corners it sat at code 0. The .nodeset lines that pointed its latches at code 32 named the schematic's nodes (xlt5.x), which the reduced extraction calls xlt5_x, and the gmin stepping that some corners fall back to drops every nodeset anyway.
- Fix: benches/ota_network.sp ties each closed latch's storage node through 10 kOhm to the level of loop mode, no calibration and trim code 32, once under each view's node names. At that state the ties carry no current. The noise deck ties its sampling MDAC in the same way. Each deck reads the held state back at the latch outputs (benches/held_latches.inc) and stops, or voids its figures, when it is not code 32.
- With code 32 held at every corner (signoff sim of 2026-12-22 on the working tree), the differential loop's phase margin reads 78.9, 86.8, 86.8 and 75.0 deg (tt, ss_hot, ss_cold, ff_cold) and the common-mode loop's 94.9, 101.3, 103.9 and 92.7 deg. The amplify-phase noise at tt reads 241.8 uV, against 251.5 uV at code 0.
