# Controller notes

## Icarus testbench crashed at start-up

- vvp stopped with a segmentation fault in compile cleanup, inside the `size()` call on a queue declared in an automatic task.
- Icarus 13 does not support automatic (per-call) queue variables here.
- We declare the reference queue at module level and clear it at the start of each use.

## Unpacked array task ports

- Icarus 13 rejects task ports with unpacked dimensions ("sorry: not yet supported"), so a frame's eight decisions could not be passed as one array.
- The frame task takes eight scalar arguments and copies them into a module-level array.

## False unknown-output failures

- `$isunknown` on the concatenated outputs, called as a task argument, reported unknown values in cycles where every bit printed as 0 or 1.
- We test with a reduction XOR against `1'bx` on a stored copy of the vector. A run with reset held off confirms that this check does flag X outputs.

## Slow co-simulation deck

- With a 0.1 ns print step the 4.3 us controller deck took 33 s of analysis, because the step also caps the largest time step.
- At 1 ns the same deck takes 4.5 s with identical results, so decks that carry the controller should not set a print step below 1 ns. The bridges and d_cosim add breakpoints at every event, which keeps the edges resolved.
