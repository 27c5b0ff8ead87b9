namespace eval troca {}

# STREAM FILE
proc troca::read_bits {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot open the stream file ($channel)"
    }
    set text [read $channel]
    close $channel

    if {$text eq ""} {
        error "$path: file is empty"
    }

    set newline [string first "\n" $text]
    if {$newline < 0} {
        set header $text
        set body ""
    } else {
        set header [string range $text 0 $newline-1]
        set body [string range $text $newline+1 end]
    }

    # A leading zero is refused, so that expr never reads the count as octal
    if {![regexp {^bits (0|[1-9][0-9]*)$} [string trimright $header] -> count]} {
        error "$path: first line is not a header of the form 'bits N'"
    }
    if {$count == 0} {
        error "$path: header gives a count of 0 bits"
    }

    if {[regexp -indices {[^01[:space:]]} $body where]} {
        set position [lindex $where 0]
        set line [expr {[regexp -all "\n" [string range $body 0 $position]] + 2}]
        set character [string index $body $position]
        error "$path: line $line holds '$character', which is not 0, 1 or white space"
    }

    set digits [regsub -all {[[:space:]]+} $body ""]
    set found [string length $digits]
    if {$found < $count} {
        error "$path: truncated, header gives $count bits and the file holds $found"
    }
    if {$found > $count} {
        error "$path: header gives $count bits and the file holds $found"
    }
    return [split $digits ""]
}

# ESTIMATORS
proc troca::mean {bits} {
    set count [llength $bits]
    if {$count == 0} {
        error "empty stream"
    }
    set ones [llength [lsearch -all -exact $bits 1]]
    set zeros [llength [lsearch -all -exact $bits 0]]
    if {$ones + $zeros != $count} {
        error "stream holds values other than 0 and 1"
    }
    expr {double($ones) / $count}
}

proc troca::bias {bits} {
    expr {[mean $bits] - 0.5}
}

proc troca::check_lag {bits lag name} {
    set count [llength $bits]
    if {![regexp {^[1-9][0-9]*$} $lag] || $lag >= $count} {
        error "$name '$lag' is not an integer from 1 to [expr {$count - 1}] for a stream of $count bits"
    }
}

proc troca::autocorrelation {bits lag} {
    check_lag $bits $lag lag
    correlation_at $bits $lag [mean $bits]
}

proc troca::autocorrelations {bits max_lag} {
    check_lag $bits $max_lag max_lag
    set mu [mean $bits]
    set result {}
    for {set lag 1} {$lag <= $max_lag} {incr lag} {
        lappend result [correlation_at $bits $lag $mu]
    }
    return $result
}

proc troca::correlation_at {bits lag mu} {
    set count [llength $bits]
    set variance [expr {$mu * (1 - $mu)}]
    if {$variance == 0} {
        error "constant stream of $count bits has no defined autocorrelation"
    }

    set sum 0.0
    foreach x [lrange $bits 0 end-$lag] x_lagged [lrange $bits $lag end] {
        set sum [expr {$sum + ($x - $mu) * ($x_lagged - $mu)}]
    }
    expr {$sum / ($count - $lag) / $variance}
}

proc troca::largest_autocorrelation {bits max_lag} {
    largest_of [autocorrelations $bits $max_lag]
}

# Lag and signed value of the largest magnitude, the lower lag on a tie
proc troca::largest_of {correlations} {
    set best_lag 0
    set lag 0
    foreach r $correlations {
        incr lag
        if {$best_lag == 0 || abs($r) > abs($best_r)} {
            set best_lag $lag
            set best_r $r
        }
    }
    list $best_lag $best_r
}

# REPORT
proc troca::report {path {max_lag 8}} {
    set bits [read_bits $path]
    set count [llength $bits]
    if {$max_lag > $count - 1} {
        set max_lag [expr {$count - 1}]
    }

    set bias [bias $bits]
    set correlations [autocorrelations $bits $max_lag]
    lassign [largest_of $correlations] largest_lag largest_r

    puts [format "%-10s %s" stream $path]
    puts [format "%-10s %d" bits $count]
    puts [format "%-10s %+.6f" bias $bias]
    set lag 0
    foreach r $correlations {
        incr lag
        puts [format "%-10s %+.6f" "r($lag)" $r]
    }
    puts [format "%-10s %.6f at lag %d" largest [expr {abs($largest_r)}] $largest_lag]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model/troca_estimators.tcl FILE"
        exit 1
    }
    if {[catch {troca::report [lindex $argv 0]} message]} {
        puts stderr "troca_estimators: $message"
        exit 1
    }
}
