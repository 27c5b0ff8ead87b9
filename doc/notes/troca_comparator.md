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
