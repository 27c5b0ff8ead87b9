set root [file normalize [file join [file dirname [info script]] ..]]
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]

# HELPERS
proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc progress {message} {
    puts stderr "flow: $message"
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "[lindex $args 0] exited with [lindex $code 2], see $log"
        }
        fail "[lindex $args 0] did not run: $message"
    }
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# WORK FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}

# Environment and tools
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set flow_home [file normalize $env(FLOW_HOME)]
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
if {![file isfile [file join $flow_home Makefile]]} {
    fail "no Makefile in $flow_home"
}

# Folders the run must not write into
proc inside {path folder} {
    return [expr {$path eq $folder || [string first "$folder/" $path] == 0}]
}
if {[inside $work $flow_home]} {
    fail "work folder $work lies inside FLOW_HOME"
}
if {[inside $work $root] && ![inside $work [file join $root build]]} {
    fail "work folder $work lies in the repository outside build/"
}

# Fresh start
file mkdir $work
cd $work
foreach folder {logs objects reports results timing} {
    file delete -force [file join $work $folder]
}
file mkdir [file join $work timing]

# An outer make's job server or flags must not reach the flow.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# The final report's extraction writes a scratch file into the current folder,
# so make runs here with -f and never in FLOW_HOME.
set make [list make -f [file join $flow_home Makefile] -j1 \
    DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=1]

# FLOW SETTINGS
set names {RESULTS_DIR LOG_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}
run [file join $work settings.log] {*}$make {*}[lmap name $names {string cat print- $name}]
set settings [read_text [file join $work settings.log]]
foreach name $names {
    if {![regexp -line "^$name: (.+)\$" $settings -> value]} {
        fail "the flow does not report $name"
    }
    set flow($name) [string trim $value]
}
foreach corner {slow fast} {
    set liberty($corner) $flow([string toupper $corner]_LIB_FILES)
    if {[llength $liberty($corner)] != 1 || ![file isfile $liberty($corner)]} {
        fail "no single Liberty file for the $corner corner: $liberty($corner)"
    }
}

# FLOW
set start [clock seconds]
progress "running ORFS in $work"
run [file join $work flow.log] {*}$make
progress "flow done in [expr {[clock seconds] - $start}] s"

set odb [file join $flow(RESULTS_DIR) 6_final.odb]
set spef [file join $flow(RESULTS_DIR) 6_final.spef]
foreach path [list $odb $spef] {
    if {![file isfile $path]} {
        fail "the flow left no $path"
    }
}

# ROUTING VIOLATIONS
# The metric and the router's report must agree, and an empty report is only
# valid with a metric of zero.
set metrics [read_text [file join $flow(LOG_DIR) 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $metrics -> route_violations]} {
    fail "no detailedroute__route__drc_errors in 5_2_route.json"
}
set drc_report [read_text [file join $flow(REPORTS_DIR) 5_route_drc.rpt]]
set reported [regexp -all -line {^\s*violation type:} $drc_report]
if {$reported != $route_violations} {
    fail "5_route_drc.rpt lists $reported violations, the metric $route_violations"
}

# SIGN-OFF TIMING
# Each corner runs in its own session with only its own Liberty. Both read the
# routed database with the flow's own OpenRCX extraction (6_final.spef, the
# platform's rules), as the final report does, and the committed SDC, whose 5 %
# derate the flow's repairs saw too.
set timing_script {
    read_liberty @LIBERTY@
    read_db @ODB@
    read_sdc @SDC@
    set_propagated_clock [all_clocks]
    read_spef @SPEF@

    # Unused cell outputs and the tree's dummy loads drive nothing and carry no
    # parasitics. Every other unannotated driver is an error.
    with_output_to_variable annotation {report_parasitic_annotation -report_unannotated}
    set missing 0
    foreach line [split $annotation \n] {
        set name [string trim $line]
        if {$name eq "" || [string match "Found *" $name]} {
            continue
        }
        set pin [get_pins -quiet $name]
        if {$pin ne ""} {
            set net [get_nets -quiet -of_objects $pin]
            if {$net eq "" || $net eq "NULL"} {
                continue
            }
            if {[llength [get_pins -of_objects $net]] == 1
                && [llength [get_ports -quiet [get_full_name $net]]] == 0} {
                continue
            }
        }
        puts "unannotated driver $name"
        incr missing
    }
    if {$missing > 0} {
        error "$missing drivers have no parasitics"
    }

    # Constraint check
    with_output_to_variable problems {check_setup -verbose}
    if {[string trim $problems] ne ""} {
        puts $problems
        error "check_setup is not clean"
    }

    # Reports and worst slacks
    report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > @REPORT@
    report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> @REPORT@
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> @REPORT@

    set setup [worst_slack -max]
    set hold [worst_slack -min]
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        error "no constrained paths"
    }
    set channel [open @RESULT@ w]
    puts $channel "setup $setup"
    puts $channel "hold $hold"
    close $channel
}

foreach corner {slow fast} {
    set result [file join $work timing $corner.txt]
    set script [file join $work timing $corner.tcl]
    set channel [open $script w]
    puts $channel [string map [list \
        @LIBERTY@ [list $liberty($corner)] @ODB@ [list $odb] @SDC@ [list $sdc] \
        @SPEF@ [list $spef] @REPORT@ [list [file join $work timing $corner.rpt]] \
        @RESULT@ [list $result]] $timing_script]
    close $channel

    progress "timing at the $corner corner"
    run [file join $work timing $corner.log] openroad -no_init -threads 1 -exit $script
    set text [read_text $result]
    foreach check {setup hold} {
        if {![regexp -line "^$check (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $check slack in $result"
        }
        set slack($check,$corner) $value
    }
}

# FIGURES
puts "route_violations = $route_violations"
foreach check {setup hold} {
    set worst [expr {min($slack($check,slow), $slack($check,fast))}]
    puts [format "%s_slack_ns = %.3f" $check $worst]
}
foreach check {setup hold} {
    foreach corner {slow fast} {
        puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack($check,$corner)]
    }
}
