* Control state of the held MDAC named by the variable held, read at its latch outputs
* after an operating point: held_code is its trim code and held_controls counts the
* sel, cal, pol and force latches that are high. The decks that hold an MDAC in its
* sampling phase expect code 32 and no control high.
let held_code = 0
let held_bit = 0
while held_bit < 6
  set held_node = "{$held}.t$&held_bit"
  let held_code = held_code + (v($held_node) gt 0.9) * 2^held_bit
  let held_bit = held_bit + 1
end
let held_controls = (v({$held}.sel) gt 0.9) + (v({$held}.calon) gt 0.9) + (v({$held}.pol) gt 0.9) + (v({$held}.force) gt 0.9)
echo "log: $held holds trim code $&held_code with $&held_controls control latches high"
