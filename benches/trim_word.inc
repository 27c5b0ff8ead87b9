* Sets the DC sources vtf0 to vtf11 in series with the trim bits (A's bits 0 to 5, then
* B's) to the bits of load_a and load_b, at the supply's level, while the transient is
* stopped.
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let k = 0
while k < 12
  let code = load_a * (k lt 6) + load_b * (k ge 6)
  let b = k - 6 * (k ge 6)
  let level = vdd_level * (floor(code / 2^b) - 2 * floor(code / 2^(b + 1)))
  alter vtf$&k dc = $&level
  let k = k + 1
end
