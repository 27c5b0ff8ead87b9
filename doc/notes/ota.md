# OTA design notes

## Design
troca_ota is an NMOS-input (lvt) folded cascode with a switched-capacitor CMFB. The headroom at 1.62 V and 125 C is the whole problem, so the devices are partitioned as follows.

- The input pair has about 1 V to spare, so it gets lvt cascodes (gate kcas, the tail's gate voltage plus one cascode's gate-source voltage). They take the pair's output conductance off the fold nodes and leave the pair 0.5 V across it.
- The PMOS tops (528/2) run at 0.25 uA/um, near weak inversion, with 0.14 V saturation voltage at ss_hot and 0.28 V across them.
- The PMOS cascodes are regular-threshold (192/1). Their gate (pcas) comes from a small diode, and at ss_cold it rests near vss.
- The NMOS sinks (48/1 in six units) have 0.32 V across them at ss_hot, set by a weak diode on ncas.
- Five of the six sink units sit on cmb, the bias from a sixth-scale copy of one half circuit, and one sits on the CMFB control node.
- Every current-setting device that the copy must match is a separate instance of the copy's device (the tail is twelve 2 um units, each sink six 8 um units).

## Results
Figures at the four corners with troca_bias on the AC benches. Settling and the output common mode come from the scratch transient decks (full-scale step, 0.5 V differential, real load, error against the end of a 347 ns amplify phase).

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| DC gain (dB) | 78.7 | 76.2 | 77.0 | 78.7 | 72 or more |
| Phase margin (deg) | 73.8 | 81.2 | 84.6 | 69.8 | 65 or more |
| Unity-gain frequency (MHz) | 51.5 | 41.4 | 47.0 | 65.8 | |
| CM loop phase margin (deg) | 93.5 | 98.4 | 96.1 | 91.8 | 60 or more |
| CM loop unity gain (MHz) | 12.7 | 10.7 | 11.1 | 15.1 | |
| Settling error at 40 ns (%) | 0.003 | 0.035 | 0.026 | 0.002 | 0.02 |
| Output common mode at 40 ns (mV) | +0.6 | -1.8 | -2.7 | +2.1 | within 10 |
| Output common mode in the amplify phase (mV) | -8.4 to +1.0 | -11.8 to -1.1 | -8.3 to -1.5 | -7.2 to +2.3 | |
| OTA supply (uA) | 354 | 364 | 245 | 370 | 300 planned |
| Input noise (uV rms) | 199 | 247 | 209 | 175 | |

The range over the amplify phase excludes its first 10 ns, where the output common mode dips while the phases switch.

Over the output swing at ss_hot, the open-loop DC transfer gives the following. The closed-loop error is the static error at beta 0.44, offset removed.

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

## Open
- Settling at ss_hot is 0.035 % at 40 ns (0.02 % budget). The 9 ns tail and the wrong-way start after the phase change still need explaining. More tail units than twelve would take the OTA past 0.4 mA.
- The swing from 0.55 to 1.25 V a side is not linear at 1.62 V (51 dB at the ends, 0.11 % closed-loop error). The full-scale residue (0.65 to 1.15 V) keeps 68 dB and 0.044 %.
- The OTA draws 354 uA at tt against the 300 uA planned.
- Input-referred noise rose from 157 to 199 uV rms at tt with the wider tops.
