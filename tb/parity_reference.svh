// Expected random bits of one generate segment, for the testbenches that include it.

// The including testbench holds the segment's raw bits in segment_raw, from the cycle
// after its seed at segment_start. The first 16 are dropped, and block b of 32 gives 8
// bits, bit i the parity of raw bits i, i + 8, i + 16 and i + 24. The block is complete
// at the edge of cycle segment_start + 25 + 16 b and is shifted out over the next 8, so
// the function fills reference and returns how many bits had left by last_cycle.
function automatic int parity_reference(input int last_cycle);
  int blocks, count, load, base;
  reference.delete();
  blocks = (segment_raw.size() - 16) / 32;
  for (int b = 0; b < blocks; b++)
    for (int i = 0; i < 8; i++) begin
      base = 16 + 32 * b + i;
      reference.push_back(segment_raw[base] ^ segment_raw[base + 8]
                          ^ segment_raw[base + 16] ^ segment_raw[base + 24]);
    end
  count = 0;
  for (int b = 0; b < blocks + 1; b++) begin
    load = segment_start + 25 + 16 * b;
    if (last_cycle > load) count += (last_cycle - load > 8) ? 8 : last_cycle - load;
  end
  return count;
endfunction
