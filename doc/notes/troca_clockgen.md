# troca_clockgen design notes

## Early lead short at ff_cold
- Seen: with one clkdlybuf4s50_1 between the early and the late tap the lead of p1e and p2e was 0.26 ns at ff_cold (0.3 ns needed). Two extra inv_1 added only 27 ps.
- Fix: the delay ahead of the early tap is a clkdlybuf4s25_1 and the late tap follows a clkdlybuf4s50_1 and a clkdlybuf4s25_1. The lead is now about 0.4 ns at ff_cold while the gap stays within 0.8 to 3 ns.

## Edges slow at ss_cold
- Seen: a single clkinv_16 gave a 0.57 ns edge into 0.5 pF at ss_cold.
- Fix: two clkinv_16 share each output, driven by a clkinv_8.
