namespace eval troca {}

# A record of converter codes: the line "codes N", then N integer codes, one a line.
proc troca::read_codes {path} {
    if {![file readable $path]} {
        error "$path: no such file, or not readable"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {![regexp {^codes ([0-9]+)$} [lindex $lines 0] -> count] || $count == 0} {
        error "$path: the first line is not \"codes N\" with N above 0"
    }
    set codes [lrange $lines 1 end]
    foreach code $codes {
        if {![string is integer -strict $code]} {
            error "$path: \"$code\" is not an integer code"
        }
    }
    if {[llength $codes] != $count} {
        error "$path: [llength $codes] codes where the header says $count"
    }
    return $codes
}

# SNDR of a coherently sampled sine in bin `bin` of the record: the power of that bin
# against all the rest, less DC. With coherent sampling no window is needed and the
# bin's power is the sine's power exactly.
proc troca::sndr {codes bin} {
    set count [llength $codes]
    if {$bin <= 0 || 2 * $bin >= $count} {
        error "bin $bin is not between DC and half of $count samples"
    }
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    set cosine 0.0
    set sine 0.0
    set k 0
    foreach code $codes {
        set phase [expr {2.0 * $pi * $bin * $k / $count}]
        set sum [expr {$sum + $code}]
        set cosine [expr {$cosine + $code * cos($phase)}]
        set sine [expr {$sine + $code * sin($phase)}]
        incr k
    }
    set mean [expr {$sum / $count}]
    set total 0.0
    foreach code $codes {
        set total [expr {$total + ($code - $mean) ** 2}]
    }
    set total [expr {$total / $count}]
    set signal [expr {2.0 * ($cosine ** 2 + $sine ** 2) / $count ** 2}]
    set rest [expr {$total - $signal}]
    if {$signal <= 0.0 || $rest <= 1e-12 * $total} {
        error "the record has no measurable signal or no noise and distortion"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: troca_spectrum.tcl CODES_FILE BIN"
        exit 2
    }
    if {[catch {troca::sndr [troca::read_codes [lindex $argv 0]] [lindex $argv 1]} result]} {
        puts stderr "ERROR: $result"
        exit 1
    }
    puts "sndr_db = $result"
}
