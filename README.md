# TROCA

TROCA is a 9-bit, 1 MS/s cyclic ADC on SKY130 for a microcontroller's analog front end, and the same circuit is the chip's true random number source. One loop of two identical 1.5-bit RSD flip-around stages runs in two modes:

- In convert mode stage A samples the input once a frame and the loop resolves it over eight decisions into a 9-bit code (0.5 V differential reference, 1 Vpp differential full scale).
- In generate mode the loop stays closed and iterates the stage's piecewise-affine map x' = 2x - D Vref. Each decision gives a raw bit (hi XOR lo of the stage's two comparators), 20 Mbit/s at a 10 MHz clock, decimated by parity of four.

```
            vinp/vinn (1 kOhm)                refp refn vcm (50 Ohm)
                  |                                 |
   +------------- v ---------------+   +----------- v ----------------+
   | stage A: mdac + ota + 2 comps |-->| stage B: mdac + ota + 2 comps |--+
   +-------------------------------+   +------------------------------+  |
        ^  loop input (mode switch in A's MDAC)                           |
        +-----------------------------------------------------------------+
   clk --> troca_clockgen --> p1 p2 p1e p2e and complements to both stages
   troca_bias --> 10 uA to each OTA      ladder --> vcm +- 62.5 mV thresholds
   a_hi a_lo b_hi b_lo --> troca_ctrl --> sel_in cal_a cal_b cal_pol trim_a trim_b
```

## Contents

| Path | What it holds |
|---|---|
| spice/ | the blocks as SPICE subcircuits: troca_bias, troca_ota, troca_comparator, troca_mdac, troca_clockgen, troca_ladder (leaves), troca_stage and troca_loop (parents) |
| layout/ | Magic scripts that draw troca_ota and troca_mdac (`make layout` writes build/gds) |
| rtl/troca_ctrl.sv | the controller: start-up calibration, frame sequencing, RSD correction, generate mode, escape and reseed, trim load |
| flow/ | the controller through the stock OpenROAD flow on sky130hd: configuration, constraints and the script that runs it and times the routed design at the slow and fast corners (`make flow`) |
| model/ | the real-number loop model (troca_model.sv), and the random stream's estimators and the SNDR measurement in Tcl |
| tb/ | the controller's unit testbench and its self-checking testbench around the model (`make logic`), its single-vector wrapper for ngspice's d_cosim, and the run of the controller around the model |
| benches/ | ngspice decks, one a bench, the control-language includes that several decks share, and the command benches convert and model (Tcl) with the deck runner they share |
| signoff/ | the sign-off configurations (the IP in troca.toml, the drawn blocks in troca_ota.toml and troca_mdac.toml), the locked limits and the list of open items (signoff/pending) |
| tests/ | the calibration search sweep, the estimators', SNDR and model-image tests (`make model-test`), their cases in tests/cases, and in tests/faults the planted faults, each a patch that a [[fault]] applies to a copy of the project |
| scripts/ | run-time table of a sign-off run, the crossing runs, the DAC-timing runs, the calibration runs on transistors, the datasheet's tables and plots, and the reduction of Magic's extraction to the netlists that the loop benches simulate (`make reduced`) |
| doc/ | datasheet, design review table, design notes, crossing runs and plots |

## Results

The table below is signoff's spec/table.md from the clean-clone .ci/run of 2026-12-22 on commit 4fef7bd (reduced extraction of the drawn OTA and MDAC in both stages, schematic bias, comparators, clock generator and ladder, all four corners; 19.9 minutes on 8 cores, verdict SIGNOFF OPEN with the three planted faults of the IP caught, and SIGNOFF PASS on both drawn blocks). signoff marks a row "on the schematic" while some of its blocks are simulated without a layout. The model's rows come from the real-number model with parameters from that run's block simulations at each corner, and the flow's rows from the routed controller. doc/datasheet.md gives the same run's figures by corner and stage, with the source of each. Every unmet row stands in signoff/pending with its figure, its attempts and its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Convert mode, eight DC inputs, error after zero-code subtraction, at typical (transistors) | at most 2 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| Generate mode, raw fraction of ones over 100 cycles, at typical (transistors) | at least 0.38, at most 0.62 | 0.515 |  | tt | 0.515 | 0.515 | met on the schematic |
| Interstage gain of both stages after trim, in the loop (transistors) | at least 1.996, at most 2.004 | 1.9978 |  | tt | 1.9978 | 1.9998 | met on the schematic |
| Interstage gain after trim, single-stage bench, 10 fixed-seed mismatch samples (transistors) | at least 1.996, at most 2.004 | 1.9974 |  | tt sample 4 | 1.9974 | 1.9989 | met on the schematic |
| Convert mode, eight DC inputs across 90 % of full scale, error after zero-code subtraction (transistors) | at most 2 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| Generate mode, raw fraction of ones over 100 cycles (transistors) | at least 0.38, at most 0.62 | 0.52 |  | ff_cold | 0.49 | 0.52 | met on the schematic |
| Generate mode, longest run of cycles with a stage output at a rail (transistors) | at most 8 | 0 | cycles | tt | 0 | 0 | met on the schematic |
| OTA differential loop phase margin, amplify phase with its real load (transistors) | at least 55 | 75.77 | deg | ff_cold | 75.77 | 85.476 | met on the schematic |
| OTA common-mode feedback loop phase margin, amplify phase (transistors) | at least 45 | 92.732 | deg | ff_cold | 92.732 | 99.549 | met on the schematic |
| Bias reference start-up, supply ramp to half the design current (transistors) | at most 10 | 0 | us | tt | 0 | 0 | met on the schematic |
| Power in convert mode at 1.8 V and 27 C, every supply and reference pin (transistors) | at most 5 | 1.8876 | mW | tt | 1.8876 | 1.8876 | met on the schematic |
| Start-up calibration done after reset release (model) | at most 400 | 369 | cycles | tt | 369 | 369 | met on the schematic |
| Decimated random stream over 2^20 bits, magnitude of bias from one half (model) | at most 0.002 | 0.0068598 |  | ff_cold | 0.0043898 | 0.0068598 | missed on the schematic |
| Decimated random stream over 2^20 bits, largest autocorrelation magnitude at lags 1 to 8 (model) | at most 0.005 | 0.011194 |  | tt | 0.0061824 | 0.011194 | missed on the schematic |
| Calibration search against the trim code computed from measured transistor gain, every stage (model) | at most 1 | 2 | codes | tt | 1 | 2 | missed on the schematic |
| Model and transistor codes on every DC input (model against transistors) | at most 1 | 1 | LSB | tt | 0 | 1 | met on the schematic |
| Convert mode SNDR, sine near full scale (model) | at least 53 | 54.73 | dB | tt | 54.73 | 55.045 | met on the schematic (stretch) |
| Self-checking controller bench around the model, failed checks (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus, outputs unknown after reset (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller through the stock OpenROAD flow, routing violations (layout) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller setup slack at slow and fast corners, 5 % derate (layout) | at least 0 | 6.976 | ns | tt | 6.976 | 6.976 | met |
| Controller hold slack at slow and fast corners, 5 % derate (layout) | at least 0 | 0.148 | ns | tt | 0.148 | 0.148 | met |
| Signal switch resistance over 0.65 to 1.15 V, the phase-margin budget's 2 kOhm (transistors) | at most 2000 | 1517.1 | Ohm | ss_cold | 191.52 | 1517.1 | met |
| Gain at 10 MHz against a half-rate clock, trim code 32, the OTA settling budget (transistors) | at least -0.02, at most 0.02 | 0.059409 | % | ss_cold | -0.0044725 | 0.059409 | missed on the schematic |
| Calibration residue of each stage at trim codes 16 and 32 against m Vref from the measured gain and DAC step (transistors) | at most 0.5 | 0.40508 | mV | tt | 0.0012278 | 0.40508 | met on the schematic |
| Interstage gain of each stage at the upper of the two trim codes around its calibration residue null, where the search can end, over the convert bench's nine conversions (transistors) | at least 1.996, at most 2.004 | 1.9986 |  | ss_cold | 1.9986 | 1.9986 | met on the schematic |
| Stage A calibration residue in one arrangement at code 22, near +5 mV and never a reference step (transistors) | at least 2.5, at most 8.5 | 4.5472 | mV | ss_cold | 4.5472 | 6.0487 | met on the schematic |
| OTA output common mode less vcm at the amplify-phase operating point (transistors) | at least -10, at most 10 | 0.66654 | mV | ss_hot | -0.10055 | 0.66654 | met on the schematic |
| The same on the common-mode loop bench (transistors) | at least -10, at most 10 | 0.66654 | mV | ss_hot | -0.10055 | 0.66654 | met on the schematic |
| Conversion frames whose first decision disagrees with the input's zone (transistors) | at most 0 | 0 | frames | tt | 0 | 0 | met on the schematic |
| Comparator decision time at 5 mV overdrive, the budget set at ss_cold (transistors) | at most 1.5 | 2.1119 | ns | ss_hot | 0.95269 | 2.1119 | missed on the schematic |
| Comparator input-referred offset at the upper threshold, sigma over 20 fixed-seed mismatch samples, the plan's 5 mV budget (transistors) | at most 5 | 12.29 | mV | tt, sigma of 20 samples | 12.29 | 12.29 | missed on the schematic |
| Non-overlap between p1 and p2 (transistors) | at least 0.8, at most 3 | 1.042 | ns | ff_cold | 1.042 | 2.306 | met on the schematic |
| Lead of p1e and p2e falling before p1 and p2 (transistors) | at least 0.3 | 0.40902 | ns | ff_cold | 0.40902 | 0.94554 | met on the schematic |
| Controller through the co-simulation bridges and kit buffers, frames with a wrong code (RTL in ngspice) | at most 0 | 0 | frames | tt | 0 | 0 | met on the schematic |
| Controller unit testbench: RSD codes, frame timing, seeds, discard, decimation, escape and reseed, trim load (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Decimated random stream over 2^20 bits with every comparator at its simulated systematic offset, magnitude of bias from one half (model) | at most 0.002 | 0.00081539 |  | ss_cold | 0.0003624 | 0.00081539 | met on the schematic |
| The same stream, largest autocorrelation magnitude at lags 1 to 8 (model) | at most 0.005 | 0.0022034 |  | ff_cold | 0.00133 | 0.0022034 | met on the schematic |

## Tools

The project needs the `signoff` command installed on this machine, which judges every figure against the specification's limits, and runs DRC, LVS and extraction of the drawn blocks. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending. The other tools are ngspice 45 with d_cosim, Icarus Verilog 13, Verilator (which compiles the model for its long stream runs; .ci/run installs it with g++ from the distribution when it is missing), Magic, Netgen and KLayout (whose Python module draws the layout pictures), Yosys and OpenROAD through OpenROAD-flow-scripts under FLOW_HOME, gnuplot for the datasheet's plots (`make plots` installs it from the distribution), and the sky130A PDK under PDK_ROOT.

## Commands

Convert at the typical corner (the trim search, then the zero input and eight DC inputs, and the model on the same inputs), ending with a table of each input, its code, the model's code and their errors:

    make convert

The whole test, as CI runs it (controller testbenches, the model's own tests, the drawn blocks' GDS and reduced netlists, then `signoff run` on every configuration in signoff/):

    make test

Outside CI: `make crossings` runs each block's shortest bench at the crossings of the specification's ranges and writes doc/crossings.md, `make dac-timing` measures stage A's DAC drive against the amplify phase for decisions at the thresholds and writes doc/dac_timing.md, `make escape-check` seeds generate mode beyond full scale, `make cal-bridge-delay`, `make startup-ramp` and `make calibration-run` run the start-up calibration on transistors and write doc/calibration_runs.md, `make flow` runs the controller's flow on its own, and `make plots` draws the datasheet's plots in doc/plots from a model and a generate run at tt.
