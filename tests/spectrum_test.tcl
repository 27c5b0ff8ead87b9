source [file join [file dirname [info script]] .. model troca_spectrum.tcl]

set passed 0
set failed 0
proc expect {name condition detail} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

# A tone of amplitude 100 in bin 37 of 512 samples, a second one in another bin, and
# an offset that SNDR must ignore. Power ratio (a1/a2)^2 gives the exact answer.
proc tones {count bin amplitude other_bin other_amplitude offset} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        lappend codes [expr {$offset + $amplitude * sin(2 * $pi * $bin * $k / $count + 0.3)
                             + $other_amplitude * cos(2 * $pi * $other_bin * $k / $count)}]
    }
    return $codes
}

# SIGNAL AGAINST ONE SPUR
set result [troca::sndr [tones 512 37 100.0 111 1.0 0.0] 37]
expect spur_40db {abs($result - 40.0) < 1e-9} "got $result, not 40 dB"

# DC IS NOT NOISE
set result [troca::sndr [tones 512 37 100.0 74 10.0 256.0] 37]
expect offset_20db {abs($result - 20.0) < 1e-9} "got $result, not 20 dB"

# SIGNAL SMALLER THAN THE SPUR
set result [troca::sndr [tones 512 37 10.0 74 100.0 256.0] 37]
expect swapped_minus_20db {abs($result + 20.0) < 1e-9} "got $result, not -20 dB"

# THE BIN GIVEN, NOT THE LARGEST
set result [troca::sndr [tones 512 37 100.0 74 10.0 256.0] 74]
expect other_bin_minus_20db {abs($result + 20.0) < 1e-9} "got $result, not -20 dB"

# NINE-BIT QUANTIZATION
# A full-scale sine rounded to 512 levels lands near 6.02 x 9 + 1.76 = 55.9 dB.
set codes {}
foreach value [tones 4096 1031 255.5 1 0.0 256.0] {
    lappend codes [expr {round($value)}]
}
set result [troca::sndr $codes 1031]
expect quantized_9bit {abs($result - 55.9) < 0.3} "got $result, not near 55.9 dB"

# BAD INPUT
set cases [file join [file dirname [info script]] cases codes]
foreach {case reason} {missing.codes "missing file" truncated.codes "fewer codes than the header"
                       garbled.codes "a stray character" headless.codes "no header"} {
    expect $case {[catch {troca::read_codes [file join $cases $case]}]} "$reason was read without an error"
}
expect read_good {[troca::read_codes [file join $cases good.codes]] eq {250 256 262}} "good.codes read wrong"
expect pure_sine {[catch {troca::sndr [tones 512 37 100.0 74 0.0 0.0] 37}]} "a pure sine gave a figure"
expect bin_range {[catch {troca::sndr [tones 512 37 100.0 74 1.0 0.0] 256}]} "bin at half the rate gave a figure"

puts "spectrum: $passed passed, $failed failed"
exit [expr {$failed > 0}]
