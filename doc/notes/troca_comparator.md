# troca_comparator design notes

## Threshold taps pulled by the pair's channel charge
- Seen: with the first StrongARM (4 x 0.5 um pairs, no local capacitance on the threshold pins) the 50 kOhm tap model moved by about 300 mV at each strobe edge, and the threshold difference at the decision instant fell from 125 mV to about 76 mV.
- Cause: the common source rises to about 0.6 V during reset and the pair is off. At the strobe edge the channels form and draw their charge from the gates. A 50 kOhm tap cannot supply it within the decision time, so the gates behave as floating nodes and the two taps sag by different amounts.
- Fix: a 240 fF MIM capacitor from each threshold pin to vss inside the comparator. The kick on the taps is now about 20 to 30 mV, and the ladder still sees no DC load.

## Systematic offset from the SR latch load
- Seen: with ideal sources and all four inputs at 0.9 V the comparator tripped at about -12 mV.
- Cause: op and on drove NAND inputs directly. A NAND input's capacitance depends on the state held on its other input, so the two latch nodes were loaded unequally.
- Fix: op and on each drive an equal inv_1, and the SR latch (nor2_2) follows the inverters. The trip point moved to within 2 mV of zero.

## Standard-Vt pairs compare the largest gate, not the difference
- Seen: at ss_cold the +5 mV case was decided wrong even with ideal timing.
- Cause: with 0.9 V common mode and a standard NMOS threshold near 0.75 V at ss and -40 C the pairs run near weak inversion, where the summed currents follow the largest of the four gates rather than (inp - inn) - (thp - thn).
- Fix: lvt devices for both pairs.

## Kick on the 1 kOhm signal source shifts the decision
- Seen: with the taps fixed, the +-5 mV decisions were still wrong at every corner (about 10 mV of systematic offset with two comparators on the same signal).
- Cause: the channel charge is larger for the higher gate, so the signal seen through 1 kOhm is compressed by about 10 % during the first 0.3 ns. A fast tail (4 um) let the latch decide inside that window, while the threshold side (held by its local capacitors) was compressed only about 3 %.
- Fix: a narrow, long tail (0.5 x 0.75 um) and 3 x 0.5 um pairs stretch the integration to near 1 ns, so the kick averages out before the latch commits. Larger tap capacitors alone made it worse, because they only widen the difference between the two sides.
- Cost: the decision time at ss_cold is about 1.8 ns against the 1.5 ns budget.

## Lewis-Gray variant dropped
- Tried: triode input devices under a latch with a clocked PMOS top, which sums the four conductances linearly and moves little charge.
- Seen: at ss_cold both outputs stalled near 0.6 V for several ns and then resolved the wrong way.
- Cause: at 1.62 V and -40 C the latch NMOS needs its gates near 0.8 V before the inputs have any say, and the triode devices then carry almost no current.

## Results
Figures from benches/comparator.sp and benches/comparator_offset.sp on the schematic, with the slow shared tail above.

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| Decision time at 5 mV overdrive (ns) | 1.37 | 2.11 | 1.80 | 0.95 | 1.5 |
| Wrong decisions | 0 | 0 | 0 | 0 | 0 |
| Kick on the 50 kOhm taps (mV) | 24.1 | 21.1 | 18.7 | 27.8 | |
| Power of one comparator (uW) | 1.49 | 1.34 | 1.17 | 1.68 | |
| Systematic offset (mV) | +1.4 | | | | |
| Offset over 20 mismatch samples (mV) | mean +2.1, sigma 12.3 | | | | sigma 5 |

The offset bench finds the trip point of the upper comparator with a redundant binary search in one transient. Three idle decisions come first, then sixteen steps shrinking by 0.6 from 32 mV. It takes about 20 s of CPU a sample.

## Offset over mismatch
- Seen: over 20 fixed-seed samples at tt the offset spans -20.5 to +21.6 mV, a sigma of 12.3 mV against the 5 mV budget.
- Cause: four 3 x 0.5 um devices and the 1 x 0.15 um latch devices in the kit's mismatch model. The area estimate of 6 mV was low.
- Attempts (2026-12-21, 20 fixed-seed samples each on the offset bench at tt, variants of the schematic not kept):

| Variant | Sigma (mV) | Span (mV) | Other effects |
|---|---|---|---|
| As built, four 3 x 0.5 um lvt devices, latch 1 x 0.15 um | 12.3 | -20.5 to +21.6 | |
| Latch devices 2 x 0.3 um (four times the area) | 12.2 | -21.7 to +20.7 | none, so the latch adds almost nothing |
| All four pair devices 3 x 0.8 um (20 fF a signal gate, the input budget) | 9.3 | -16.6 to +15.9 | |
| Signal pair 3 x 0.8 um, threshold pair 6 x 1.6 um (four times that area, same W/L) | 7.5 | -5.4 to +18.3 | no decision at tt, ss_hot and ss_cold in the decision bench, 1.35 ns and a 117 mV kick at ff_cold |

- Cause: the pairs set the offset, and the signal pair's share alone is about 6.6 mV at the largest gate that the 20 fF input budget allows, since the sigma follows one over the square root of the gate area. The threshold pair is not bound by that budget, but a larger threshold pair than signal pair upsets the balance of the two pairs' currents and the kick on the taps.
- Fix: not done, and not reachable by sizing inside the input budget. An offset-cancelling comparator (a preamplifier with its offset stored in the sampling phase) is the way on; the row stays in signoff/pending with 12.3 mV as built.
- In the loop: in the stage bench's mismatch sample 1 (2026-12-21, ten samples at tt on the reduced extraction) stage B's lo comparator never decided 0 for -0.2 V residues, a threshold at least 77 mV off, six times the sigma above. The cause was not the comparator's own offset: stage A's output common mode, which is B's comparators' signal common mode, sat 54 mV below vcm in that draw, and the pairs' weighting (next section) turned that into a threshold error. The OTA's larger CMFB sense capacitors cut such common-mode errors (OTA notes), and all ten samples have measured since.

## Signal common mode sets the weight of the signal pair
- Seen: during the first 0.5 ns of a decision the signal common mode dips 12.6 mV below the threshold common mode (tt). The pair drains move the wrong way for a +5 mV input until about 0.8 ns, and only the long integration of the slow tail brings them back.
- Cause: both pairs share one tail and run near weak inversion while the tail falls. The common-mode kick through 1 kOhm is much larger than on the threshold pins with their 240 fF, so the tail current moves from the signal pair to the threshold pair and the signal difference loses weight. The taps also sit about 3 mV above 0.9 V in common mode from the kick history.
- Fix (partial): a separate tail for each pair holds the split of the current. With two 0.5 x 0.75 um tails the systematic offset at ss_hot is 1.1 mV against 4.0 mV for one 1 x 0.75 um tail of the same current, at about the same speed. This variant still misses at ss_cold (below), so the circuit keeps its single slow tail for now.

## Attempts at a 1.5 ns decision
Each attempt was run on the decision bench and the offset bench without mismatch.

| Variant | ss_hot (ns) | Errors | Systematic offset (mV) |
|---|---|---|---|
| Shared tail 1 x 0.75 um | 1.54 | 0 at ss_hot | +4.0 at ss_hot |
| Shared tail 4 x 0.15 um | no decision measured | 4 at tt and ss_hot | |
| Fast tail with lvt dummies on strobe | no decision measured | 4 at tt and ss_hot | |
| Boost tail after an inverter delay | no decision measured | 4 at tt and ss_hot | +39 at tt |
| Boost tail switched by the pair drains | 1.82 | 2 at tt | +3.3 at tt |
| Double-tail latch | no decision measured | 2 at tt and ss_hot | +11.0 at tt |
| Split tails 0.5 x 0.75 um | 1.58 | 2 at ss_cold | +2.3 tt, +1.1 ss_hot, +4.1 ss_cold, +0.5 ff_cold |
| Split tails 0.6 x 0.75 um | 1.47 | 2 at ff_cold | +1.9 ss_hot, +4.7 ff_cold |
| Split tails 0.75 x 0.75 um | 1.37 | 2 at tt and ff_cold | +3.1 ss_hot, +4.0 tt, +5.0 ff_cold |

### Lvt dummies to cancel the kick
- Seen: with a 4 um tail and a 2 x 0.5 um lvt device on each input whose source and drain sit on the strobe, the signal difference rose by 7 mV at 0.1 ns and fell by 15 mV at 0.3 ns, and the +-5 mV cases were still decided wrong.
- Cause: the dummy channels vanish when the strobe passes about 0.45 V, some 0.15 ns before the tail pulls the pairs into inversion, so the two charges reach the 1 kOhm source at different times.

### Boost tail
- Seen: a second, strong tail switched on 0.4 ns after the strobe gave +39 mV of systematic offset at tt. Switched instead by two PMOS devices on the pair drains, it came on only when the drains were near 0.9 V at ss_hot and pulled both latch nodes down together (1.82 ns).
- Cause: the differential kick is not over once the tail starts to fall. The pairs stay in weak or moderate inversion down to about 0.3 V on the tail, and a fast drop from there draws the same compressing charge as a fast tail.

### Double-tail latch
- Seen: the latch resolved at 0.8 ns at tt, the wrong way for +5 mV, with wrong decisions at tt and ss_hot.
- Cause: the separate latch commits while the pair drains still carry the early imbalance from the common-mode kick, which the StrongARM would have integrated away.
