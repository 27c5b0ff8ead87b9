#!/usr/bin/env tclsh

set folder [lindex $argv 0]
if {$folder eq "" || ![file isdirectory $folder/spec]} {
    puts stderr "usage: runtimes.tcl OUTPUT_FOLDER (a signoff run's folder with spec/)"
    exit 1
}

puts "| Bench | Run | Minutes |"
puts "|---|---|---|"
foreach bench [lsort [glob -nocomplain -type d $folder/spec/*]] {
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
        puts [format "| %s | %s | %.1f |" [file tail $bench] [file tail $run] [expr {($end - $start) / 60.0}]]
    }
}
