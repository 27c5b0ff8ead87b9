#!/usr/bin/env tclsh

set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder/spec]} {
    puts stderr "usage: runtimes.tcl OUTPUT_FOLDER (a signoff run's folder with spec/)"
    exit 1
}

# The runs of the planted faults count too, since each reruns its row's bench.
set benches {}
foreach bench [lsort [glob -nocomplain -type d $folder/spec/*]] {
    lappend benches [file tail $bench] $bench
}
foreach fault [lsort [glob -nocomplain -type d $folder/faults/*]] {
    foreach bench [lsort [glob -nocomplain -type d $fault/run/spec/*]] {
        lappend benches "[file tail $bench] under fault [file tail $fault]" $bench
    }
}

puts "| Bench | Run | Minutes |"
puts "|---|---|---|"
set total 0.0
foreach {label bench} $benches {
    foreach run [lsort -dictionary [glob -nocomplain -type d $bench/*]] {
        set start ""
        foreach name {run.sp header.spice} {
            if {[file exists $run/$name]} { set start [file mtime $run/$name]; break }
        }
        set end ""
        foreach name {run.log command.log} {
            if {[file exists $run/$name]} { set end [file mtime $run/$name]; break }
        }
        if {$start eq "" || $end eq ""} {
            puts stderr "no deck or log in $run"
            exit 1
        }
        set minutes [expr {($end - $start) / 60.0}]
        set total [expr {$total + $minutes}]
        puts [format "| %s | %s | %.1f |" $label [file tail $run] $minutes]
    }
}

# Every run is one ngspice or command process on one thread, so the sum is in core-minutes.
puts [format "| all benches | sum | %.1f |" $total]
