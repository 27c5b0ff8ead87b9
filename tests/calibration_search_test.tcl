set root [file normalize [file join [file dirname [info script]] ..]]
set cases $root/tests/cases/calibration
set folder [file join $root build calibration_search_test]
file delete -force $folder
file mkdir $folder

set handle [open $cases/search.args]
set parameters [string trim [read $handle]]
close $handle

set handle [open $cases/sweep.txt]
foreach line [split [read $handle] \n] {
    if {[regexp {^(nulls|slope|seeds)\s+(.+)$} $line -> key values]} {
        set sweep($key) $values
    } elseif {[string trim $line] ne "" && ![string match "#*" $line]} {
        puts "FAIL unparsed line in sweep.txt: $line"
        exit 1
    }
}
close $handle
foreach key {nulls slope seeds} {
    if {![info exists sweep($key)]} {
        puts "FAIL sweep.txt has no $key line"
        exit 1
    }
}

# RESIDUES
# The model's calibration residue of arrangement 0 is m Vref plus offset and that of
# arrangement 1 is -m Vref plus the same offset, on the straight line through codes 16
# and 32; stage B gets an offset of the other sign.
proc residues {null} {
    set vref 0.4996
    set arguments {}
    foreach stage {a b} offset {0.0008 -0.0004} {
        foreach name {low high} code {16 32} {
            set m [expr {$::sweep(slope) * ($null - $code)}]
            lappend arguments +residue_${name}_0_$stage=[expr {$m * $vref + $offset}] \
                +residue_${name}_1_$stage=[expr {-$m * $vref + $offset}]
        }
    }
    return $arguments
}

# SWEEP
# Design review R8: the search must end within one code of the nearest code every time.
set passed 0
set failed 0
set worst 0
foreach null $sweep(nulls) {
    set nearest [expr {int(floor($null + 0.5))}]
    foreach seed $sweep(seeds) {
        set out $folder/cal_${null}_$seed.txt
        if {[catch {exec $root/build/model/troca_model_run +job=calibrate +out=$out +seed=$seed \
                        {*}$parameters {*}[residues $null]} message] || ![file exists $out]} {
            puts "FAIL null $null seed $seed: the model did not run: $message"
            incr failed
            continue
        }
        set handle [open $out]
        set text [read $handle]
        close $handle
        if {![regexp {trim_a (\d+)} $text -> code(a)] || ![regexp {trim_b (\d+)} $text -> code(b)]} {
            puts "FAIL null $null seed $seed: no codes in $out"
            incr failed
            continue
        }
        foreach stage {a b} {
            set error [expr {abs($code($stage) - $nearest)}]
            set worst [expr {max($worst, $error)}]
            if {$error <= 1} {
                incr passed
            } else {
                puts "FAIL null $null seed $seed stage $stage: search $code($stage), nearest $nearest"
                incr failed
            }
        }
    }
}

puts "calibration search: $passed passed, $failed failed, largest distance from the nearest code $worst"
exit [expr {$failed > 0}]
