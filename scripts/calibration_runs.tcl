#!/usr/bin/env tclsh

# START-UP CALIBRATION ON TRANSISTORS
# Usage: tclsh scripts/calibration_runs.tcl bridge-delay|startup-ramp|calibration|report
# A part runs its decks under build/calibration_runs, and every part then rewrites
# doc/calibration_runs.md from the runs that are there.

set parts {bridge-delay startup-ramp calibration}
set part [lindex $argv 0]
if {[llength $argv] != 1 || $part ni [list {*}$parts report]} {
    puts stderr "usage: tclsh scripts/calibration_runs.tcl [join $parts |]|report"
    exit 2
}
set folder build/calibration_runs
set document doc/calibration_runs.md
set jobs_at_once 2
set lead 150n
source [file join [file dirname [info script]] run_identity.tcl]

set runs_of {
    bridge-delay {bridge_1ps bridge_3ns}
    startup-ramp {ramp_bias ramp_10us ramp_1ms ramp_settled}
    calibration  {calibration_tt convert_tt}
}
set targets {
    bridge-delay cal-bridge-delay
    startup-ramp startup-ramp
    calibration  calibration-run
}

# CALIBRATION SEQUENCE
# As the controller runs it: a stage takes eight pairs of windows from its first
# cycle, a pair takes 15 cycles because its second window starts 7 cycles after the
# first, and cal_done rises at the edge that ends stage B.
set stage_first {128 248}
set pairs 8
set done_cycle 368
set reset_code 32

proc window_cycle {stage index} {
    return [expr {[lindex $::stage_first $stage] + 15 * ($index / 2) + 7 * ($index % 2)}]
}

# CONFIGURATION
# The project's configuration with these benches added, so they never run in CI.
proc write_config {} {
    global folder
    set in [open signoff/troca.toml]
    set config [read $in]
    close $in
    append config "\n\[\[bench\]\]\nname = \"cal_run\"\ndeck = \"benches/cal_run.sp\"\nminutes = 150\n"
    append config "\n\[\[bench\]\]\nname = \"cal_bias_ramp\"\ndeck = \"benches/cal_bias_ramp.sp\"\nminutes = 30\n"
    set out [open $folder/troca.toml w]
    puts -nonewline $out $config
    close $out
}

# JOBS
# At most jobs_at_once signoff processes run together, and a new one waits for the
# oldest. Each job's output goes to its own log beside its run folder, whose last
# change dates the job's end.
set running {}
array set pipes {}
array set started {}
array set status {}
array set minutes {}

proc start {name command} {
    global folder running jobs_at_once pipes started
    while {[llength $running] >= $jobs_at_once} { finish [lindex $running 0] }
    file delete -force $folder/$name $folder/$name.log
    set pipes($name) [open "|$command > $folder/$name.log 2>@1" w]
    set started($name) [clock seconds]
    lappend running $name
}

proc finish {name} {
    global folder running pipes started status minutes
    if {$name ni $running} { return }
    set status($name) [expr {[catch {close $pipes($name)}] ? "failed" : "ok"}]
    set minutes($name) [expr {([file mtime $folder/$name.log] - $started($name)) / 60.0}]
    set running [lsearch -all -inline -not -exact $running $name]
}

proc sim {name bench corner settings} {
    global folder
    set command "signoff sim $folder/troca.toml $bench --corner $corner --samples 0 --out $folder/$name"
    foreach {key value} $settings { append command " --at $key=$value" }
    start $name $command
}

# LOG READING
proc fail {text} {
    puts stderr $text
    exit 1
}

proc run_log {name bench {file run.log}} {
    global folder
    set logs [glob -nocomplain $folder/$name/spec/$bench/*/$file]
    if {[llength $logs] != 1} { fail "no single $file for $name under $folder/$name" }
    set in [open [lindex $logs 0]]
    set text [read $in]
    close $in
    return $text
}

proc number {name key value} {
    if {![string is double -strict $value]} { fail "$name: $key is not a number: $value" }
    return $value
}

proc integer {name key value} {
    number $name $key $value
    if {$value != round($value)} { fail "$name: $key is not a whole number: $value" }
    return [expr {int(round($value))}]
}

# "name = value" figures, each required exactly once
proc figures {name text keys} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> key value] && $key in $keys} {
            if {[dict exists $found $key]} { fail "$name prints $key twice" }
            dict set found $key [number $name $key $value]
        }
    }
    foreach key $keys {
        if {![dict exists $found $key]} { fail "$name prints no $key" }
    }
    return $found
}

# Each stage's windows, in the order the deck found them
proc read_cal_run {name} {
    set text [run_log $name cal_run]
    set pattern {^window stage (\S+) index (\S+) cycle (\S+) vdd_v (\S+) trim_a (\S+) trim_b (\S+) pol (\S+) cal (\S+) (\S+) (\S+) decisions ((?:\S+ ){12})value (\S+) residue_mv (\S+) common_mode_mv (\S+)\s*$}
    set windows {{} {}}
    foreach line [split $text \n] {
        if {![string match {window *} $line]} { continue }
        if {![regexp $pattern $line -> stage index cycle vdd trim_a trim_b pol cal0 cal1 cal2 decisions value residue common]} {
            fail "unparsed window line in $name: $line"
        }
        set stage [integer $name stage $stage]
        if {$stage ni {0 1}} { fail "$name: stage $stage" }
        set record [dict create stage $stage index [integer $name index $index] cycle [integer $name cycle $cycle] \
            vdd_v [number $name vdd_v $vdd] trim_a [integer $name trim_a $trim_a] trim_b [integer $name trim_b $trim_b] \
            pol [integer $name pol $pol] \
            cal [list [integer $name cal $cal0] [integer $name cal $cal1] [integer $name cal $cal2]] \
            value [integer $name value $value] residue_mv [number $name residue_mv $residue] \
            common_mode_mv [number $name common_mode_mv $common]]
        set ds {}
        foreach d $decisions {
            set d [integer $name decision $d]
            if {$d ni {-1 0 1}} { fail "$name: decision $d in window $index of stage $stage" }
            lappend ds $d
        }
        dict set record decisions $ds
        set sum 0
        for {set i 1} {$i <= 12} {incr i} { incr sum [expr {[lindex $ds $i-1] << (12 - $i)}] }
        if {$sum != [dict get $record value]} { fail "$name: window $index of stage $stage prints v = $value for decisions summing to $sum" }
        if {[dict get $record index] != [llength [lindex $windows $stage]]} { fail "$name: window $index of stage $stage out of order" }
        lset windows $stage end+1 $record
    }
    set ends [figures $name $text {release_ns first_edge_ns vdd_release_v bias_vn_release_v windows_a windows_b
        trim_a_end trim_b_end cal_done_before cal_done_end measure_failures}]
    if {[dict get $ends measure_failures] != 0} { fail "$name: [dict get $ends measure_failures] measures found nothing" }
    foreach stage {0 1} key {windows_a windows_b} {
        if {[llength [lindex $windows $stage]] != [dict get $ends $key]} { fail "$name: $key differs from its window lines" }
    }
    return [dict create windows $windows ends $ends]
}

proc read_bias_ramp {name} {
    set text [run_log $name cal_bias_ramp]
    set points {}
    foreach line [split $text \n] {
        if {![string match {point *} $line]} { continue }
        if {![regexp {^point share (\S+) vdd_v (\S+) ibias_a_ua (\S+) ibias_b_ua (\S+)\s*$} $line -> share vdd ia ib]} {
            fail "unparsed point line in $name: $line"
        }
        lappend points [list [number $name share $share] [number $name vdd_v $vdd] [number $name ibias_a_ua $ia] [number $name ibias_b_ua $ib]]
    }
    if {[llength $points] != 4} { fail "$name: [llength $points] supply points, not 4" }
    set values [figures $name $text {start_after_90_us start_supply_v restart_vn restart_vp restart_kick measure_failures}]
    if {[dict get $values measure_failures] != 0} { fail "$name: [dict get $values measure_failures] measures found nothing" }
    dict set values points $points
    return $values
}

# The convert bench's own log gives the codes it loaded, and the ngspice log the codes
# before rounding.
proc read_convert {name} {
    set loaded [figures $name [run_log $name convert command.log] {trim_code_a trim_code_b}]
    set lines [regexp -all -inline -line {^found codes (\S+) (\S+)$} [run_log $name convert convert.log]]
    if {[llength $lines] != 3} { fail "$name: no single line of found codes in convert.log" }
    lassign $lines -> a b
    dict set loaded found_a [number $name found_a $a]
    dict set loaded found_b [number $name found_b $b]
    return $loaded
}

# SEARCH
# Replays one stage's search from the pairs measured: the code of each pair up to the
# first one not measured, d of each pair measured, and the final code once all eight are
# there. Bits 5 to 0 are tried MSB first and kept where d > 0. Pairs 6 and 7 then measure
# c and c + 1 again (63 twice at the top), and c + 1 is taken when the sums of both
# measurements of c and of c + 1 add up to more than zero. When no bit was kept, c is 0
# and its one measurement counts twice.
proc pair_d {records pair} {
    return [expr {[dict get [lindex $records [expr {2 * $pair}]] value] - [dict get [lindex $records [expr {2 * $pair + 1}]] value]}]
}

proc replay {records} {
    global pairs
    set measured [expr {[llength $records] / 2}]
    set codes {}
    set ds {}
    set c 0
    set kept_d ""
    set dropped_d 0
    for {set pair 0} {$pair < $pairs} {incr pair} {
        if {$pair < 6} {
            set code [expr {$c + (32 >> $pair)}]
        } elseif {$pair == 6} {
            set code $c
        } else {
            set code [expr {min($c + 1, 63)}]
        }
        lappend codes $code
        if {$pair >= $measured} { break }
        set d [pair_d $records $pair]
        lappend ds $d
        if {$pair < 6 && $d > 0} {
            set c $code
            set kept_d $d
        } elseif {$pair < 6} {
            set dropped_d $d
        }
    }
    set result [dict create codes $codes ds $ds]
    if {$measured < $pairs} { return $result }
    lassign [lrange $ds 6 7] again_c again_up
    set sum_c [expr {($kept_d eq "" ? $again_c : $kept_d) + $again_c}]
    set sum_up [expr {$dropped_d + $again_up}]
    dict set result sums [list $sum_c $sum_up]
    return [dict set result final [expr {$c != 63 && $sum_c + $sum_up > 0 ? $c + 1 : $c}]]
}

# The code a stage holds after edge cycle, from its replay
proc code_after {stage replay cycle} {
    global stage_first done_cycle reset_code pairs
    if {$cycle < [lindex $stage_first $stage]} { return $reset_code }
    if {$cycle >= [expr {$stage ? $done_cycle : [lindex $stage_first 1]}]} {
        return [expr {[dict exists $replay final] ? [dict get $replay final] : "unknown"}]
    }
    set code "unknown"
    for {set index 0} {$index < 2 * $pairs} {incr index} {
        if {[window_cycle $stage $index] > $cycle} { break }
        set code [lindex [dict get $replay codes] [expr {$index / 2}]]
    }
    return [expr {$code eq "" ? "unknown" : $code}]
}

# Checks a run's windows against the sequence and returns both stages' replays and a list
# of departures. Every window whose decisions end by the last edge must be there, at its
# cycle, and no other.
proc check_plan {run cycles} {
    global pairs done_cycle reset_code
    set windows [dict get $run windows]
    set replays {}
    set problems {}
    foreach stage {0 1} letter {A B} {
        set records [lindex $windows $stage]
        set expected 0
        while {$expected < 2 * $pairs && [window_cycle $stage $expected] <= $cycles - 8} { incr expected }
        if {[llength $records] != $expected} {
            lappend problems "stage $letter: [llength $records] windows found, $expected expected"
        }
        set replay [replay [lrange $records 0 [expr {2 * ($expected / 2) - 1}]]]
        lappend replays $replay
        foreach record $records {
            set index [dict get $record index]
            set name "window $letter$index"
            if {$index >= $expected} { continue }
            if {[dict get $record cycle] != [window_cycle $stage $index]} {
                lappend problems "$name started at cycle [dict get $record cycle], not [window_cycle $stage $index]"
            }
            set code [lindex [dict get $replay codes] [expr {$index / 2}]]
            set own [dict get $record [expr {$stage ? "trim_b" : "trim_a"}]]
            if {$own != $code} { lappend problems "$name measured code $own, the search gives $code" }
            if {[dict get $record pol] != $index % 2} { lappend problems "$name: cal_pol [dict get $record pol]" }
            if {[dict get $record cal] ne {0 1 0}} { lappend problems "$name: cal read [dict get $record cal] across its cycle, not 0 1 0" }
        }
    }
    lassign $replays a b
    foreach record [lindex $windows 1] {
        set held [dict get $record trim_a]
        set code [code_after 0 $a [dict get $record cycle]]
        if {$held != $code} { lappend problems "window B[dict get $record index]: trim_a $held, stage A's code is $code" }
    }
    foreach record [lindex $windows 0] {
        if {[dict get $record trim_b] != $reset_code} { lappend problems "window A[dict get $record index]: trim_b [dict get $record trim_b]" }
    }
    set ends [dict get $run ends]
    foreach stage {0 1} key {trim_a_end trim_b_end} replay $replays {
        set code [code_after $stage $replay $cycles]
        if {[dict get $ends $key] != $code} { lappend problems "$key [dict get $ends $key] at cycle $cycles, the search gives $code" }
    }
    if {[dict get $ends cal_done_before] != ($cycles - 1 >= $done_cycle)} { lappend problems "cal_done [dict get $ends cal_done_before] at cycle [expr {$cycles - 1}]" }
    if {[dict get $ends cal_done_end] != ($cycles >= $done_cycle)} { lappend problems "cal_done [dict get $ends cal_done_end] at cycle $cycles" }
    return [dict create a $a b $b problems $problems]
}

# TABLE HELPERS
proc signed {d} { return [expr {$d > 0 ? "+" : ""}]$d }
proc decisions {record} { return [join [lmap d [dict get $record decisions] {signed $d}] " "] }
proc mv {value} { return [format %.2f $value] }

proc window_table {out records} {
    puts $out "| Window | Cycle | Code | cal_pol | D1 to D12 | v | Residue (mV) | Output common mode (mV) |"
    puts $out "|---|---|---|---|---|---|---|---|"
    foreach record $records {
        set stage [dict get $record stage]
        set code [dict get $record [expr {$stage ? "trim_b" : "trim_a"}]]
        puts $out "| [lindex {A B} $stage][dict get $record index] | [dict get $record cycle] | $code | [dict get $record pol] | [decisions $record] | [dict get $record value] | [mv [dict get $record residue_mv]] | [mv [dict get $record common_mode_mv]] |"
    }
}

proc pair_table {out records replay letter} {
    puts $out "| Windows | Code | v0 | v1 | d | Step |"
    puts $out "|---|---|---|---|---|---|"
    set pair 0
    foreach d [dict get $replay ds] {
        set r0 [lindex $records [expr {2 * $pair}]]
        set r1 [lindex $records [expr {2 * $pair + 1}]]
        set code [lindex [dict get $replay codes] $pair]
        if {$pair < 6} {
            set step "bit [expr {5 - $pair}] [expr {$d > 0 ? "kept" : "dropped"}]"
        } else {
            set step [lindex {"c again" "c + 1 again"} [expr {$pair - 6}]]
        }
        puts $out "| $letter[expr {2 * $pair}], $letter[expr {2 * $pair + 1}] | $code | [dict get $r0 value] | [dict get $r1 value] | [signed $d] | $step |"
        incr pair
    }
}

proc run_table {out names about} {
    global minutes_of
    puts $out "| Run | Conditions | Wall time (min) |"
    puts $out "|---|---|---|"
    foreach name $names {
        puts $out "| $name | [dict get $about $name] | [format %.0f [dict get $minutes_of $name]] |"
    }
}

proc problem_list {out problems} {
    puts $out ""
    puts $out "The controller departed from its sequence, so these runs do not measure the calibration:"
    puts $out ""
    foreach problem $problems { puts $out "- $problem" }
}

# RUNS OF A PART
# The runs end at the edge where the next code is set: window A2 (bit 5 decided), window
# A4 (bits 5 and 4) and cal_done.
set bit_cycle [window_cycle 0 2]
set two_bits_cycle [window_cycle 0 4]

proc run_part {part} {
    global folder lead status minutes running bit_cycle two_bits_cycle done_cycle
    file mkdir $folder
    write_config
    file delete $folder/$part.identity

    switch $part {
        bridge-delay {
            sim bridge_1ps cal_run tt [list cycles $bit_cycle clock_to_out 1p]
            sim bridge_3ns cal_run tt [list cycles $bit_cycle clock_to_out 3n]
        }
        startup-ramp {
            # The 10 us ramp starts 50 ns into the run, so its 90 % point falls halfway
            # between two clock edges. The 1 ms run starts lead before its 90 % point
            # with the bias core as the bias-alone run left it there.
            sim ramp_bias cal_bias_ramp ss_cold [list ramp 1m lead $lead]
            sim ramp_10us cal_run ss_cold [list cycles $two_bits_cycle ramp 10u t90 9.05u]
            finish ramp_bias
            if {$status(ramp_bias) ne "ok"} { fail "the bias-alone run failed, see $folder/ramp_bias.log" }
            set bias [read_bias_ramp ramp_bias]
            sim ramp_1ms cal_run ss_cold [list cycles $two_bits_cycle ramp 1m t90 $lead bias_hold 1 \
                bias_vn [dict get $bias restart_vn] bias_vp [dict get $bias restart_vp] bias_kick [dict get $bias restart_kick]]
            sim ramp_settled cal_run ss_cold [list cycles $two_bits_cycle]
        }
        calibration {
            sim calibration_tt cal_run tt [list cycles $done_cycle]
            start convert_tt "signoff sim signoff/troca.toml convert --corner tt --out $folder/convert_tt"
        }
    }
    foreach name $running { finish $name }

    # signoff sim fails the convert bench on any unmet row, so only its log counts.
    set failed {}
    foreach name [array names status] {
        if {$status($name) ne "ok" && $name ne "convert_tt"} { lappend failed $name }
    }
    set out [open $folder/$part.identity w]
    puts $out [list identity [run_identity] rtl [rtl_state] minutes [array get minutes] failed $failed]
    close $out
}

# The controller's source, which run_identity does not cover
proc rtl_state {} {
    set changed [string trim [exec git status --porcelain -- rtl tb/troca_ctrl_cosim.sv]]
    return [expr {$changed eq "" ? "The controller's RTL was as committed." : "The controller's RTL had uncommitted changes."}]
}

if {$part ne "report"} { run_part $part }

# REPORT
set departures 0
set out [open $document w]
puts $out "# Start-up calibration on transistors"
puts $out ""
puts $out "Generated by scripts/calibration_runs.tcl (`make cal-bridge-delay`, `make startup-ramp` and `make calibration-run`), each section from its own runs, whose date and commit it gives. The runs simulate the drawn blocks extracted as in signoff/troca.toml and are not part of CI."
puts $out ""
puts $out "At start-up the controller trims each stage's feedback capacitor. In each window the stage samples the references in one arrangement, amplifies that sample with its DAC forced to zero, and the loop converts the residue in twelve decisions D1 to D12 into v = sum of D_i 2^(12 - i). The two arrangements of one code give d = v0 - v1, about 8 counts a trim step. Its sign sets one trim bit, MSB first, and after the six bits the search measures c and c + 1 again and rounds between them. Stage A's windows start at cycle [lindex $stage_first 0], stage B's at cycle [lindex $stage_first 1], and cal_done rises at cycle $done_cycle."
puts $out ""
puts $out "benches/cal_run.sp runs the controller's RTL through d_cosim against the whole loop on transistors, with trim_load held low so that the controller calibrates from reset. It finds each window where the controller raises the stage's cal pulse, and reads there the stage's code and cal_pol, each decision where the controller reads it, and the stage's differential output at the end of the forced-zero amplify phase (the residue). The script replays the search from the measured d and reports any window whose cycle, code, polarity or cal pulse departs from it, and the codes and cal_done at the run's last edge."

set sections {
    bridge-delay "One trim bit against the controller's output delay"
    startup-ramp "Supply ramps at ss_cold"
    calibration  "Whole calibration at tt"
}
foreach {section title} $sections {
    puts $out ""
    puts $out "## $title"
    puts $out ""
    if {![file exists $folder/$section.identity]} {
        puts $out "Not run yet (`make [dict get $targets $section]`)."
        continue
    }
    set in [open $folder/$section.identity]
    set identity [read $in]
    close $in
    set minutes_of [dict get $identity minutes]
    foreach name [dict get $runs_of $section] {
        if {![dict exists $minutes_of $name]} { fail "$section: no record of run $name" }
    }
    set failed [dict get $identity failed]
    puts $out "Runs [dict get $identity identity]. [dict get $identity rtl]"
    puts $out ""
    if {[llength $failed]} {
        puts $out "signoff sim reported a failure for: [join $failed {, }] (logs under $folder). No figures are given for this part."
        incr departures
        continue
    }

    switch $section {
        bridge-delay {
            puts $out "Windows A0 and A1 measure code 32 in both arrangements at tt, and the controller sets code 48 (bit 5 kept) or 16 (dropped) for window A2 at cycle $bit_cycle. The output delay of the controller's d_cosim instance (clock_to_out) is 1 ps in one run and 3 ns in the other. Both must give the same bit and d within 4 counts (half a trim step), and every residue must be a few millivolts. A residue near +-0.5 V would mean that the DAC was not forced to zero in the calibration sample's amplify phase (design review of the plan, finding R2)."
            puts $out ""
            run_table $out {bridge_1ps bridge_3ns} [list bridge_1ps "tt, clock_to_out 1 ps, to cycle $bit_cycle" bridge_3ns "tt, clock_to_out 3 ns, to cycle $bit_cycle"]
            set summary {}
            set problems {}
            foreach {name delay} {bridge_1ps "1 ps" bridge_3ns "3 ns"} {
                set run [read_cal_run $name]
                set plan [check_plan $run $bit_cycle]
                lappend problems {*}[lmap p [dict get $plan problems] {string cat "$delay: " $p}]
                set records [lindex [dict get $run windows] 0]
                puts $out ""
                puts $out "Output delay $delay:"
                puts $out ""
                window_table $out $records
                if {[llength $records] < 2} { continue }
                set d [lindex [dict get $plan a ds] 0]
                set end [dict get $run ends trim_a_end]
                set bit [expr {$end == 48 ? "kept" : $end == 16 ? "dropped" : "neither"}]
                set worst [tcl::mathfunc::max {*}[lmap r $records {expr {abs([dict get $r residue_mv])}}]]
                lappend summary [list $delay [dict get [lindex $records 0] value] [dict get [lindex $records 1] value] $d $end $bit $worst]
            }
            if {[llength $problems]} {
                problem_list $out $problems
                incr departures [llength $problems]
            } else {
                puts $out ""
                puts $out "| Output delay | v0 | v1 | d | trim_a at cycle $bit_cycle | Bit 5 | Largest residue (mV) |"
                puts $out "|---|---|---|---|---|---|---|"
                foreach row $summary {
                    lassign $row delay v0 v1 d end bit worst
                    puts $out "| $delay | $v0 | $v1 | [signed $d] | $end | $bit | [mv $worst] |"
                }
                lassign [lindex $summary 0] - - - d_fast - bit_fast worst_fast
                lassign [lindex $summary 1] - - - d_slow - bit_slow worst_slow
                set apart [expr {abs($d_fast - $d_slow)}]
                set worst [expr {max($worst_fast, $worst_slow)}]
                set holds [expr {$bit_fast eq $bit_slow && $apart <= 4 && $worst < 50}]
                puts $out ""
                set spread [expr {$apart == 0 ? "equal values of d" : $apart == 1 ? "values of d 1 count apart" : "values of d $apart counts apart"}]
                puts $out [format "The two delays give %s and %s, and the largest residue is %.2f mV, so the check %s." \
                    [expr {$bit_fast eq $bit_slow ? "the same bit" : "different bits"}] $spread $worst [expr {$holds ? "holds" : "fails"}]]
            }
            puts $out ""
            puts $out "The runs cover one bit of stage A at one corner. The delay is the bridge's alone, so the controller's own gates are not simulated, and the kit buffers after the bridges add theirs in both runs. Stage B's cal pulse, which changes on falling edges, is not exercised here."
        }
        startup-ramp {
            set bias [read_bias_ramp ramp_bias]
            puts $out "Each run takes stage A through windows A0 to A3 at ss_cold, so that the code read at cycle $two_bits_cycle holds the two bits decided (bits 5 and 4). Reset is released when the supply reaches 90 % of its final value. The references, the common mode and the clock's swing follow the supply in proportion, as if they came up with it."
            puts $out ""
            puts $out "The 10 us ramp is simulated whole, with bias, loop and controller from a supply of 0 V. The loop cannot be simulated through 1 ms (it takes more than a minute of CPU a microsecond), so that case is split in two. The bias block alone (with the start-up bench's OTA-like loads) runs through the whole 1 ms ramp. The loop and controller then start [string map {n { ns}} $lead] before the 90 % point with the supply still ramping at 1.62 V/ms, the bias core's nodes (vn, vp, kick) set to the bias-alone run's values at that instant, and every other node from the operating point at that supply. The loop is not simulated during the first 900 us of the ramp. Its switched common-mode feedback, comparator latches and clock generator start from their operating point rather than from their state after 900 us of clocking on a rising supply. The run at a settled supply gives the bits and d to compare against."
            puts $out ""
            run_table $out {ramp_bias ramp_10us ramp_1ms ramp_settled} [list \
                ramp_bias    "bias alone, supply ramp from 0 to 1.62 V in 1 ms" \
                ramp_10us    "bias, loop and controller, ramp from 0 to 1.62 V in 10 us, to cycle $two_bits_cycle" \
                ramp_1ms     "loop and controller from [string map {n { ns}} $lead] before the 1 ms ramp's 90 % point, to cycle $two_bits_cycle" \
                ramp_settled "bias, loop and controller at a settled 1.62 V, to cycle $two_bits_cycle"]
            puts $out ""
            puts $out [format "The bias alone reaches 5 uA in both outputs at a supply of %.3f V, %.1f us %s the 90 %% point." \
                [dict get $bias start_supply_v] [expr {abs([dict get $bias start_after_90_us])}] \
                [expr {[dict get $bias start_after_90_us] < 0 ? "before" : "after"}]]
            puts $out ""
            puts $out "| Point of the 1 ms ramp | Supply (V) | ibias_a (uA) | ibias_b (uA) |"
            puts $out "|---|---|---|---|"
            foreach point [dict get $bias points] {
                lassign $point share vdd ia ib
                puts $out [format "| %.0f %% | %.3f | %.3f | %.3f |" [expr {100 * $share}] $vdd $ia $ib]
            }
            set problems {}
            set bits {}
            foreach {name label} {ramp_10us "10 us ramp" ramp_1ms "1 ms ramp, from its 90 % point" ramp_settled "Settled supply"} {
                set run [read_cal_run $name]
                set plan [check_plan $run $two_bits_cycle]
                lappend problems {*}[lmap p [dict get $plan problems] {string cat "$label: " $p}]
                set records [lindex [dict get $run windows] 0]
                set ends [dict get $run ends]
                puts $out ""
                puts $out [format "%s (reset released at %.2f us with the supply at %.3f V and the bias core's vn at %.3f V):" \
                    $label [expr {[dict get $ends release_ns] / 1000.0}] [dict get $ends vdd_release_v] [dict get $ends bias_vn_release_v]]
                puts $out ""
                window_table $out $records
                if {[llength $records] < 4} { continue }
                set ds [dict get $plan a ds]
                lappend bits [list $label [lindex $ds 0] [lindex $ds 1] [dict get $ends trim_a_end] \
                    [format %.3f [dict get [lindex $records 0] vdd_v]] [format %.3f [dict get [lindex $records 3] vdd_v]]]
            }
            if {[llength $problems]} {
                problem_list $out $problems
                incr departures [llength $problems]
            } else {
                puts $out ""
                puts $out "| Supply | d at code 32 | d at the second code | trim_a at cycle $two_bits_cycle | Bits 5 and 4 | Supply in windows A0 to A3 (V) |"
                puts $out "|---|---|---|---|---|---|"
                foreach row $bits {
                    lassign $row label d0 d1 end v0 v3
                    set found [expr {$end - 8}]
                    puts $out "| $label | [signed $d0] | [signed $d1] | $end | [expr {($found >> 5) & 1}] [expr {($found >> 4) & 1}] | $v0 to $v3 |"
                }
                set settled [lindex $bits end 3]
                set same [lmap row [lrange $bits 0 1] {expr {[lindex $row 3] == $settled}}]
                puts $out ""
                puts $out "Against the settled supply, the 10 us ramp gives [expr {[lindex $same 0] ? "the same two bits" : "other bits"}] and the 1 ms ramp [expr {[lindex $same 1] ? "the same two bits" : "other bits"}]."
            }
            puts $out ""
            puts $out "The runs cover stage A's first two bits only, at one corner. Stage B, which starts 120 cycles later, is not simulated."
        }
        calibration {
            set convert [read_convert convert_tt]
            puts $out "One run takes both stages through the whole calibration at tt from reset release to cycle $done_cycle, with a settled supply. Its codes, read where cal_done rises, are set against the codes that the convert bench computes from each stage's measured G and VD at tt and loads through trim_load (before and after rounding). The convert bench ran from the same sources at the same time."
            puts $out ""
            run_table $out {calibration_tt convert_tt} [list calibration_tt "tt, whole calibration, to cycle $done_cycle" convert_tt "tt, convert bench"]
            set run [read_cal_run calibration_tt]
            set plan [check_plan $run $done_cycle]
            set ends [dict get $run ends]
            puts $out ""
            puts $out "| Stage | Calibration code | Convert bench, loaded | Convert bench, before rounding |"
            puts $out "|---|---|---|---|"
            puts $out [format "| A | %d | %d | %.2f |" [dict get $ends trim_a_end] [dict get $convert trim_code_a] [dict get $convert found_a]]
            puts $out [format "| B | %d | %d | %.2f |" [dict get $ends trim_b_end] [dict get $convert trim_code_b] [dict get $convert found_b]]
            foreach stage {0 1} letter {A B} key {a b} {
                set records [lindex [dict get $run windows] $stage]
                puts $out ""
                puts $out "Stage $letter:"
                puts $out ""
                pair_table $out $records [dict get $plan $key] $letter
                if {[dict exists $plan $key sums]} {
                    lassign [dict get $plan $key sums] sum_c sum_up
                    puts $out ""
                    puts $out "Sums for the rounding: [signed $sum_c] at c and [signed $sum_up] at c + 1."
                }
            }
            puts $out ""
            puts $out "Every window:"
            puts $out ""
            window_table $out [concat {*}[dict get $run windows]]
            if {[llength [dict get $plan problems]]} {
                problem_list $out [dict get $plan problems]
                incr departures [llength [dict get $plan problems]]
            }
            puts $out ""
            puts $out "The run covers one corner with no mismatch and a settled supply. The convert bench measures G and VD over conversions, and the calibration measures d in its own windows, so the two can differ by one code where the bench's code lies near a half step."
        }
    }
}
close $out
puts "wrote $document"
if {$departures} {
    puts stderr "the calibration departed from its sequence or a run failed, see $document"
    exit 1
}
