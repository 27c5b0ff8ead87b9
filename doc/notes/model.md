# Model notes

## The model
model/troca_model.sv is the loop at the level of its stage equations. Each stage amplifies once a half cycle as

    out = G(code) (in + vos) - D VD(code) + e_settle + n

with G, VD and vos on the straight line through their values at trim codes 16 and 32, e_settle = -s (G (in + vos) - D VD) for the stage's relative settling shortfall s at 10 MHz, and n a Gaussian sample of the stage's output noise. Each comparator trips at +Vref/4 or -Vref/4 of the on-chip Vref, plus its own offset. A calibration sample gives the residue that the transistors leave in that arrangement at that code. The output is limited at +-0.7 V differential, the OTA's linear swing at 1.62 V. The controls follow the MDAC's latches: sel_in, cal, cal_pol and trim are taken at the end of the stage's own amplify phase, and a cal taken there forces D = 0 in the next amplify phase.

rtl/troca_ctrl.sv runs around it unchanged (tb/troca_model_run.sv), so frame timing, RSD correction, the XOR, the discard and the parity decimation are the product's. The noise comes from `$dist_normal` on one seed, so a run repeats exactly from its seed.

## Parameters
The model bench (benches/model.tcl) takes every parameter from block simulations at the same corner, through the corner's header and the drawn blocks' reduced extraction:
- benches/model_stage.sp runs the loop at 10 MHz and fits out = G in - D VD + offset for both stages at codes 16 and 32, takes the calibration residues of both stages in both arrangements at both codes, and repeats the code-32 fit with a 200 ns clock for the settling shortfall. The fits at 10 MHz hold the shortfall, so the model's settled G and VD are the fitted ones over (1 - s).
- benches/model_comparator.sp finds the trip points of one stage's two comparators on the real ladder, with all four comparators on its taps.
- benches/model_noise.sp estimates the noise with .noise, because ngspice's devices are silent in transient: the charge that the capacitors keep when the top plates open (sampled kT/C, referred to the input) and the noise that the next stage keeps from the amplify phase (at the output). The model's n has the rms sqrt(amplify^2 + (G sampled)^2).
- The trim code is the one that the transistor benches would load: Cf/Cs = Vref G / VD - 1 on its straight line through codes 16 and 32, rounded to the code nearest Cf = Cs.
- The comparator offset patterns of design review E1 take three times the comparator_offset row's sigma, 12.29 mV from the clean-clone CI run of 6e881a5, typed into benches/model.tcl. This one figure does not come from the bench's own simulation, because twenty mismatch samples of the comparator would cost about 6 core-minutes a run. It must be typed again whenever the comparator changes.

## Random stream runs compiled by Verilator
- Seen: one 2^20-bit stream run (2^21 cycles of controller and model) took 3.4 minutes in Icarus. The model bench needs three a corner, and runs again under its fault, so about 80 core-minutes of the CI budget of 200 would go to Icarus alone.
- Cause: Icarus spends about 25 us a cycle in the controller and 75 us in the model's function calls.
- Fix: `make model` compiles the same sources with Verilator (3.3 s a stream) for the benches, and builds the Icarus image beside it. tests/model_images_test.tcl runs both images on a 16,384-bit stream, nine conversions and a short sine, and requires the same output to the byte, since both take `$dist_normal` from the standard's algorithm.

## Icarus limits met on the way
- A `case` on a string compared nothing and stopped vvp with an operand width error, so the job is chosen with `if` and `==`.
- A queue of reals in an automatic task crashed vvp at start-up, as the controller's queue did (controller notes); the input list is a fixed array.
- Associative arrays and function output arguments are refused, so the parameters come as plusargs, `+name=value`, each one required.

## Ladder fault and the stream
- The planted fault (tests/faults/ladder_segment_long.patch) draws the ladder segment below the upper tap 55 um long where the others are 30 um. Each comparator's trip point then moves out by 35 to 36 mV, and the stream with the simulated offsets misses its bias row at every corner (0.0031 to 0.0064, in the clean-clone CI run of 8fcec6a), while the transistor rows, which RSD protects, do not move.
- A first fault, the upper tap one segment too high, moved the trip points by about 130 mV, not 62.5 mV, because the threshold pair's common mode then sat 31 mV above the signal's and the pair gained weight (comparator common-mode sensitivity). Stage A's fits then saw no decision of +-1 and the model bench stopped without figures, which catches nothing. A 60 um segment moved them by 46 mV, and at ff_cold the widened pattern escaped so often that 2^20 bits took more than 64 cycles a bit, so that bench stopped too.

- Seen again in the clean-clone CI run of 1eaf141 (2026-12-22): with the noise deck's held MDACs at trim code 32 the amplify-phase noise fell by 4 %, and under the 55 um fault the widened pattern took 57 to 65 million cycles for 2^20 bits, and at ff_cold it stopped 267 bits short of the bound of 64 cycles a bit. The model bench then stopped without figures at that corner, so the fault's row rng_bias_nominal had no value there and the fault was not counted as caught, although the nominal stream missed at every corner (0.0031 to 0.0067).
- Fix: a stream that runs out of cycles gives no figures, and the bench goes on with the others, so the rows that take that stream (rng_bias and rng_autocorrelation for the patterns) stay unmeasured and fail while rng_bias_nominal is still judged. The bound is now 32 cycles a bit, 1.8 times the most that a stream needed without the fault (18.5 million cycles narrowed at ss_hot), which saves about 50 s of each fault run. A scratch run of the fault at ff_cold then gave rng_bias_nominal 0.0067 and no widened figures, and the clean-clone CI run of e0f8bc5 caught the fault at every corner (0.0031 to 0.0067), with each widened stream stopped at the bound about half-way to 2^20 bits.

## Zone width and the escape detector
With each stage's middle zone narrowed (both comparators 3 sigma toward zero), two successive decisions of the same sign happen inside the map's invariant interval: at +-88 mV thresholds a residue of 0.1 V gives +1, then -0.3 V and -0.1 V give -1 twice. A zone wider than +-Vref/3 does the same from the other side, since a residue just inside it doubles past the threshold and decides +1 twice. The controller takes either for an escape, reseeds and discards, so such a stream takes more cycles for its 2^20 bits: 4.3 to 18.4 million narrowed, and 2.7 million for the widened zones at ff_cold (+-170 mV), against 2.1 million without escapes (CI run of 8fcec6a). The stream run bounds the cycles at 32 a bit, and the bench log gives each run's cycles and escapes.
