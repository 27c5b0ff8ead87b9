* Trim code of each stage from the fit at code_search, loaded on the trim word.
* Cf/Cs = Vref G / VD - 1 rises by trim_step a code (the bridged unit, 0.1 % of Cf), and
* the code nearest Cf = Cs is taken, clamped to 0 to 63. Reads vref, gains[0 to 1] and
* steps[0 to 1] (A and B at code_search); sets load_a and load_b, and loads them through
* trim_word.inc.
let trim_step = 1m
let ratio_a = vref * gains[0] / steps[0] - 1
let ratio_b = vref * gains[1] / steps[1] - 1
let found_a = code_search + (1 - ratio_a) / trim_step
let found_b = code_search + (1 - ratio_b) / trim_step
let load_a = floor(found_a + 0.5)
let load_b = floor(found_b + 0.5)
let load_a = load_a * (load_a gt 0) - (load_a - 63) * (load_a gt 63)
let load_b = load_b * (load_b gt 0) - (load_b - 63) * (load_b gt 63)
echo "found codes $&found_a $&found_b"
.include $ROOT/benches/trim_word.inc
