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
| spice/ | the blocks as SPICE subcircuits: troca_bias, troca_ota, troca_comparator, troca_mdac, troca_clockgen (leaves), troca_stage and troca_loop (parents) |
| rtl/troca_ctrl.sv | the controller: frame sequencing, RSD correction, generate mode, escape and reseed, trim load |
| tb/ | the controller's Icarus testbench and its single-vector wrapper for ngspice's d_cosim |
| benches/ | ngspice decks, one a bench |
| signoff/ | the sign-off configuration, the locked limits and the list of open items (signoff/pending) |
| doc/ | datasheet, design review table and design notes |

## Results

RESULTS_TABLE

## Tools

The project needs the `signoff` command installed on this machine, which judges every figure against the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending. The other tools are ngspice 45 with d_cosim, Icarus Verilog 13 and the sky130A PDK under PDK_ROOT.

## Commands

Convert at the typical corner (the trim search, then the zero input and eight DC inputs):

    make convert

The whole test, as CI runs it (controller testbench, then `signoff run` on every configuration in signoff/):

    make test
