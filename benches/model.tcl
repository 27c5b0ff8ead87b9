source benches/run_deck.tcl
source model/troca_estimators.tcl
source model/troca_spectrum.tcl

set folder [deck::setting SIGNOFF_DIR]

# BLOCK SIMULATIONS AT THIS CORNER
set stage_run [deck::run model_stage benches/model_stage.sp]
set comparator [deck::run model_comparator benches/model_comparator.sp]
set noise [deck::run model_noise benches/model_noise.sp]

proc stage_value {name} {
    return [deck::value $::stage_run $name]
}

foreach name {settling_error_pct cal_check_mv} {
    foreach value [dict get $stage_run $name] {
        puts "$name = $value"
    }
}
foreach name {noise_amplify_uv noise_sampled_uv noise_input_uv} {
    puts "$name = [deck::value $noise $name]"
}
foreach name {offset_hi_mv offset_lo_mv} {
    puts "comparator_$name = [deck::value $comparator $name]"
}

# MODEL PARAMETERS
# G and VD come from 10 MHz fits, which already hold the settling shortfall, so the
# settled values are those over (1 - settling), and the model takes the shortfall
# back as its e_settle. The offset is the fit's output offset referred to the input.
set vref [stage_value vref_v]
set code_low [stage_value code_low]
set code_high [stage_value code_high]
set parameters [list +vref=$vref +swing=0.7 +code_low=$code_low +code_high=$code_high]
foreach stage {a b} {
    set settling [stage_value settling_$stage]
    lappend parameters +settling_$stage=$settling
    foreach code {low high} {
        set gain [stage_value gain_${stage}_$code]
        set step [stage_value step_${stage}_$code]
        lappend parameters +gain_${code}_$stage=[expr {$gain / (1.0 - $settling)}] \
            +step_${code}_$stage=[expr {$step / (1.0 - $settling)}] \
            +vos_${code}_$stage=[expr {[stage_value offset_${stage}_$code] / $gain}] \
            +residue_${code}_0_$stage=[stage_value residue_${stage}_${code}_0] \
            +residue_${code}_1_$stage=[stage_value residue_${stage}_${code}_1]
    }

    # The sampled kT/C reaches the output through the stage's gain; the amplify
    # phase's own noise is already at the output.
    set gain [stage_value gain_${stage}_high]
    set amplify [expr {1e-6 * [deck::value $noise noise_amplify_uv]}]
    set sampled [expr {1e-6 * [deck::value $noise noise_sampled_uv]}]
    lappend parameters +noise_$stage=[expr {sqrt($amplify ** 2 + ($gain * $sampled) ** 2)}]
}

# TRIM CODE FROM G AND VD
# Cf/Cs = Vref G / VD - 1 is a straight line in the trim code, and the code nearest
# Cf = Cs is loaded, as the transistor benches load it.
proc trim_code {stage} {
    foreach code {low high} {
        set ratio($code) [expr {$::vref * [stage_value gain_${stage}_$code] / [stage_value step_${stage}_$code] - 1.0}]
    }
    set slope [expr {($ratio(high) - $ratio(low)) / ($::code_high - $::code_low)}]
    set found [expr {$::code_high + (1.0 - $ratio(high)) / $slope}]
    puts "trim_null_$stage = [format %.2f $found]"
    return [expr {max(0, min(63, round($found)))}]
}
set trim_a [trim_code a]
set trim_b [trim_code b]
puts "trim_code_a = $trim_a"
puts "trim_code_b = $trim_b"
lappend parameters +trim_a=$trim_a +trim_b=$trim_b

# COMPARATOR OFFSET PATTERNS
# The stream sees each stage's middle zone, whose width the two comparators' offsets
# set. Besides the simulated systematic offsets, every comparator is moved by three
# times the sigma of the comparator_offset row (12.29 mV over 20 fixed-seed samples at
# tt in the clean-clone CI run of commit 6e881a5), so that each stage's zone widens,
# and then so that it narrows.
set sigma 12.29e-3
set hi [expr {1e-3 * [deck::value $comparator offset_hi_mv]}]
set lo [expr {1e-3 * [deck::value $comparator offset_lo_mv]}]
set patterns [dict create \
    nominal   [list $hi $lo 1] \
    widening  [list [expr {$hi + 3 * $sigma}] [expr {$lo - 3 * $sigma}] 2] \
    narrowing [list [expr {$hi - 3 * $sigma}] [expr {$lo + 3 * $sigma}] 3]]

proc offsets {pattern} {
    lassign [dict get $::patterns $pattern] hi lo
    return [list +threshold_hi_a=$hi +threshold_lo_a=$lo +threshold_hi_b=$hi +threshold_lo_b=$lo]
}

proc thresholds {pattern} {
    return [list {*}[offsets $pattern] +seed=[lindex [dict get $::patterns $pattern] 2]]
}

# PARAMETERS FOR THE DATASHEET PLOTS
set handle [open $folder/model_parameters.txt w]
puts $handle [join [list {*}$parameters {*}[thresholds nominal]] \n]
close $handle

# START-UP CALIBRATION
# The controller's own search on the model's residues, from reset release, with the
# simulated comparator offsets, at 100 fixed noise seeds so that the figure shows how
# often a start-up ends away from the code above. The rows take the longest run and the
# largest distance from that code, and trim_search_far counts the stage calibrations
# of the 200 that end more than one code away.
set cal_cycles 0
set difference 0
set far 0
foreach stage {a b} { set found_codes($stage) {} }
for {set seed 1} {$seed <= 100} {incr seed} {
    set file $folder/calibration.txt
    file delete $file
    deck::run_model [list +job=calibrate +out=$file {*}$parameters \
        {*}[offsets nominal] +seed=$seed]
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp {cal_cycles (\d+)} $text -> cycles]
        || ![regexp {trim_a (\d+)} $text -> found(a)] || ![regexp {trim_b (\d+)} $text -> found(b)]} {
        error "no calibration result at seed $seed in $file"
    }
    set cal_cycles [expr {max($cal_cycles, $cycles)}]
    foreach stage {a b} {
        lappend found_codes($stage) $found($stage)
        set distance [expr {abs($found($stage) - [set trim_$stage])}]
        set difference [expr {max($difference, $distance)}]
        if {$distance > 1} { incr far }
    }
}
foreach stage {a b} {
    set counts {}
    foreach code [lsort -integer -unique $found_codes($stage)] {
        lappend counts "$code ([llength [lsearch -all $found_codes($stage) $code]])"
    }
    puts "calibration of stage $stage over 100 seeds: codes [join $counts {, }] against [set trim_$stage]"
}
puts "cal_cycles = $cal_cycles"
puts "trim_code_difference = $difference"
puts "trim_search_far = $far"

# RANDOM STREAM
# 2^20 decimated bits in each pattern; the rows take the worse of the two mismatch
# patterns, and the nominal stream stands on its own. A stream that escapes too often
# to give its bits within the model's cycle bound has no figures, so the rows that take
# it stay unmeasured and fail, while the other streams' rows are still judged.
foreach pattern {nominal widening narrowing} {
    set file $folder/stream_$pattern.bits
    file delete $file
    if {[catch {deck::run_model [list +job=generate +bits=[expr {1 << 20}] +out=$file {*}$parameters {*}[thresholds $pattern]]} result]} {
        if {![regexp {only \d+ bits after \d+ cycles} $result shortfall]} {
            error $result
        }
        puts "stream $pattern: no figures, $shortfall"
        continue
    }
    puts $result
    set bits [troca::read_bits $file]
    set bias($pattern) [expr {abs([troca::bias $bits])}]
    lassign [troca::largest_autocorrelation $bits 8] lag correlation
    set autocorrelation($pattern) [expr {abs($correlation)}]
    puts "bias_$pattern = $bias($pattern)"
    puts "autocorrelation_$pattern = $autocorrelation($pattern)"
    puts "autocorrelation_lag_$pattern = $lag"
}
if {[info exists bias(widening)] && [info exists bias(narrowing)]} {
    puts "bias = [expr {max($bias(widening), $bias(narrowing))}]"
    puts "autocorrelation = [expr {max($autocorrelation(widening), $autocorrelation(narrowing))}]"
}

# SNDR
# A sine of 0.47 V (-0.5 dB of full scale) in bin 1031 of 4096 conversions, with the
# nominal comparators.
set file $folder/sine.codes
file delete $file
deck::run_model [list +job=sine +samples=4096 +bin=1031 +amplitude=0.47 +out=$file {*}$parameters {*}[thresholds nominal]]
puts "sndr_db = [troca::sndr [troca::read_codes $file] 1031]"
