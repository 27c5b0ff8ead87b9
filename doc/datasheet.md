# TROCA datasheet

TROCA converts a differential input of 1 Vpp full scale into a 9-bit code at 1 MS/s, and the same loop, left closed, gives random bits at 20 Mbit/s raw and 5 Mbit/s after decimation. It runs from 1.62 to 1.98 V over -40 to 125 C on SKY130, from a 10 MHz clock and three references (refp 1.15 V, refn 0.65 V, vcm 0.9 V).

Every figure here is from ngspice on the schematic netlists with estimated wire loads. No block is drawn yet, so no figure is from an extracted layout, and no figure is from the model, which is not built yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 10 MHz, 50 % duty; p1 follows it high, p2 low |
| vinp, vinn | input | differential input, 0.9 V common mode, driven through 1 kOhm |
| refp, refn, vcm | input | references, driven through 50 Ohm |
| sel_in, cal_a, cal_b, cal_pol | input | controls from troca_ctrl, latched in each stage's amplify phase |
| trim_a[5:0], trim_b[5:0] | input | feedback-capacitor trim of each stage, code 32 nominal |
| a_hi, a_lo, b_hi, b_lo | output | comparator decisions of stages A and B, held by SR latches |

The controller (rtl/troca_ctrl.sv) adds clk, rst_n, mode, trim_load and trim_in[11:0] as inputs, and code[8:0], code_valid, rnd_bit, rnd_valid, cal_done and escape as outputs.

## Operation

In convert mode a frame is 10 clock cycles. Stage A samples the input in the second half of cycle 0, and the decisions D1 to D8 alternate between the stages. The code is 256 + sum(Dk 2^(8-k)) and is valid from cycle 5 of the same frame (code_valid for one cycle). One LSB is Vref/256 = 1.953 mV.

In generate mode stage A takes one seed sample from the input, and the loop then runs closed. Each stage decides once a cycle, and each decision gives the raw bit hi XOR lo. An output bit is the parity of four raw bits 8 positions apart. After every seed the first 16 raw bits are dropped and rnd_valid stays low until the parity logic holds only later bits. Two successive equal non-zero decisions mean the residue has left the map's invariant interval; the controller then reseeds stage A with one sample in the calibration arrangement and pulses escape.

Until the start-up calibration is built, the trim codes are loaded through trim_load. The benches compute them from each run's measured gain G and DAC step VD, since VD/G = Vref Cs/(Cs + Cf) whatever the OTA's gain, and load the code nearest Cf = Cs.

## Results

RESULTS

## Run times

RUNTIMES
