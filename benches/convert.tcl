source benches/run_deck.tcl

set folder [deck::setting SIGNOFF_DIR]

# TRANSISTORS
set values [deck::run convert benches/convert.sp]
foreach name {vref_v trim_code_a trim_code_b gain code_error_lsb d1_errors power_mw measure_failures} {
    if {![dict exists $values $name]} {
        error "the convert deck printed no $name"
    }
    foreach value [dict get $values $name] {
        puts "$name = $value"
    }
}
set inputs [dict get $values conversion_input]
set codes [lmap code [dict get $values conversion_code] {expr {int(round($code))}}]
if {[llength $inputs] != 9 || [llength $codes] != 9} {
    error "the convert deck printed [llength $codes] codes for [llength $inputs] inputs, not nine"
}

# MODEL OF THE SAME CONVERSIONS
# Each stage as this run measured it at its loaded code, so G, VD and the offset hold
# at every code. The 10 MHz fits already hold the settling, the transistors make no
# noise in a transient, and the comparators sit at their nominal thresholds.
set parameters [list +vref=[deck::value $values vref_v] +swing=0.7 +code_low=0 +code_high=63 +seed=1]
foreach stage {a b} {
    set gain [deck::value $values loaded_gain_$stage]
    set step [deck::value $values loaded_step_$stage]
    set vos [expr {[deck::value $values loaded_offset_$stage] / $gain}]
    foreach code {low high} {
        lappend parameters +gain_${code}_$stage=$gain +step_${code}_$stage=$step +vos_${code}_$stage=$vos \
            +residue_${code}_0_$stage=0 +residue_${code}_1_$stage=0
    }
    lappend parameters +settling_$stage=0 +noise_$stage=0 +threshold_hi_$stage=0 +threshold_lo_$stage=0
}
set input_file $folder/model_inputs.txt
set handle [open $input_file w]
puts $handle [join $inputs \n]
close $handle
set code_file $folder/model_codes.txt
file delete $code_file
deck::run_model [list +job=convert +inputs=$input_file +out=$code_file {*}$parameters]
set handle [open $code_file]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex $lines 0] ne "codes 9" || [llength $lines] != 10} {
    error "the model wrote [llength $lines] lines to $code_file, not nine codes"
}
set model_codes [lrange $lines 1 end]

# TABLE
# Errors after subtracting each side's zero-input code, against the ideal offset.
set lsb [expr {0.5 / 256}]
set difference 0
set table "input_v  code  model_code  error_lsb  model_error_lsb\n"
foreach input $inputs code $codes model_code $model_codes {
    set ideal [expr {int(floor($input / $lsb + 0.5))}]
    set error [expr {$code - [lindex $codes 0] - $ideal}]
    set model_error [expr {$model_code - [lindex $model_codes 0] - $ideal}]
    set difference [expr {max($difference, abs($code - $model_code))}]
    append table [format "%7.3f  %4d  %10d  %9d  %15d\n" $input $code $model_code $error $model_error]
}
puts "model_difference_lsb = $difference"
puts -nonewline $table
set handle [open $folder/convert_table.txt w]
puts -nonewline $handle $table
close $handle
