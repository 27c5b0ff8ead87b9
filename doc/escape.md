# Generate mode seeded beyond the invariant interval

A seed beyond full scale would hold the loop at a rail for good, because x = +-Vref is a repelling fixed point of the map. The controller catches the first two successive equal non-zero decisions, reseeds stage A with one sample in the calibration arrangement and pulses escape.

`make escape-check` runs the generate bench at tt with the seed at 1.1 times full scale (0.55 V differential) and at full scale (0.5 V). It was run on the schematic netlists (run folder build/escape), with these results:

| Seed | ones_fraction | rail_cycles | escapes | Status |
|---|---|---|---|---|
| 0.55 V (1.1 x full scale) | 0.535 | 2 | 1 | met (0.38 to 0.62, at most 8 cycles) |
| 0.50 V (full scale) | 0.515 | 0 | 1 | met |

In both runs the first decisions after the seed tripped the escape once, and the loop then ran inside the invariant interval for the rest of the 100 cycles. Only tt was run; the other corners are not covered by this target.
