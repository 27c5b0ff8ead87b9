# Controller flow notes

## Flow

flow/flow.tcl takes rtl/troca_ctrl.sv through the stock OpenROAD-flow-scripts on sky130hd (flow/config.mk), from Yosys with the slang front end to the routed and filled 6_final.odb. The flow repairs at two corners, ss_100C_1v60 and ff_n40C_1v95, the kit's Liberty nearest to ss_hot and ff_cold. The script then times the routed design once a corner, each in its own OpenROAD session with only that corner's Liberty, the flow's own OpenRCX extraction (6_final.spef) and a 5 % derate on cell and net delays. It prints the detailed router's violation count and the worst setup and hold slack over both corners.

- One thread (NUM_CORES = 1), so the run counts once in the bench-time budget.
- Both corners read the same extraction, because the platform has one nominal OpenRCX rule set. The slow corner gets no maximum RC and the fast one no minimum.
- Core utilisation 40 %, aspect ratio 1, placement density 0.45.
- About 1,140 cells after synthesis (175 flip-flops), 1,264 logic instances after the flow with 42 hold buffers, 48 port buffers and 33 clock-tree cells, on a die of 171.6 um square.

## Constraints

flow/constraint.sdc holds the clock at 100 ns and the port budgets.

| Ports | Budget | Reason |
|---|---|---|
| rst_n, mode, trim_load, trim_in | 30 % of the period after the rising edge | a host clocked on the same edge |
| code, code_valid, rnd_bit, rnd_valid, cal_done, escape | 30 % of the period before the rising edge | the same host |
| a_hi, a_lo | 20 % after the rising edge, taken at the falling edge | stage A strobes at the rising edge and its SR latches hold until the new decision lands |
| b_hi, b_lo | 20 % after the falling edge, taken at the rising edge | stage B the other way round |
| sel_in, cal_a, cal_pol, trim_a | 40 % before the falling edge | stage A's latches are open in p1 and should see the controls in the first tenth of it |
| cal_b, cal_pol, trim_b | 40 % before the rising edge | stage B's latches, open in p2 |

Reset is asynchronous, and the controller has no synchroniser on its release. The constraint times rst_n as a host input on the rising edge, so its recovery and removal are checked at every flip-flop, those on the falling edge included. A host that releases rst_n on its own clock must add a two-flop synchroniser in front of it.

## Failures

### Flow writing into the kit's folder
- Seen: with `make -C $FLOW_HOME` the final report's extraction left its scratch file troca_ctrl.totCap in FLOW_HOME, which is writable on this machine.
- Cause: make -C changes into FLOW_HOME, and the report writes into the current folder.
- Fix: the script runs `make -f $FLOW_HOME/Makefile` from its own work folder, and refuses a work folder inside FLOW_HOME or inside the repository outside build/.

### Slow routing at the platform's placement density
- Seen: at the platform's density of 0.60 the detailed router started with 351 violations and the flow took 563 s.
- Fix: density 0.45. The router starts with 279, is clean after four iterations, and the flow takes 430 to 500 s on one thread. Pin access takes about 60 % of that, once in global and once in detailed routing, and no setting shortened it without skipping the detailed router's own pin access.

### Drivers without parasitics
- Seen: the check that every driver has parasitics after read_spef flagged 43 drivers.
- Cause: unused SUM and COUT outputs of adder cells and the clock tree's dummy loads, which drive nothing. OpenSTA returns the string NULL for the net of an unconnected pin.
- Fix: a driver with no load is skipped. Without the SPEF the check fails on 1,383 drivers.
