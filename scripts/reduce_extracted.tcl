# Reduce a flat netlist that Magic extracted (signoff extract) to the one that the loop
# benches simulate.
#
#   tclsh scripts/reduce_extracted.tcl IN.spice OUT.spice [CTHRESH_F [NET ...]]
#
# Generated file: OUT says that it was written by this script from IN.
#
# 1. Fingers. Magic extracts every gate finger as a transistor of its own. Fingers with
#    the same model, gate, bulk, length and finger width between the same two nets are
#    written as one instance of one finger's width with m the count and the junction
#    areas and perimeters averaged, which simulates as the parallel fingers do outside
#    a mismatch sample.
#    The finger keeps its own width because the kit's corner threshold shift depends on
#    the instance's width: written as one wide device with nf, a row of 18 tail units
#    took another current than its one-unit bias copy at ss_cold, and the OTA's output
#    common mode settled 30 mV low (OTA notes). mult, which the kit's mismatch draw
#    divides by (1/sqrt(w l mult)), is set to the count, so the group draws the spread
#    of its fingers together.
# 2. Wiring capacitance. A coupling capacitor under CTHRESH_F (default 0.1 fF) whose
#    nets are both outside the kept list goes to ground at both of its nets, which keeps
#    each net's total capacitance. The default list holds the nets that float or carry
#    the residue: the MDAC's summing nodes and trim bridges, the OTA's inputs, and both
#    blocks' outputs, so that clock feedthrough onto held charge stays modelled. Capacitors
#    to vss are summed a net. MIM capacitors and every other line stay as they are.
#
# A line that this script does not understand stops it with an error.

proc fail {msg} {
    puts stderr "reduce_extracted: $msg"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: tclsh scripts/reduce_extracted.tcl IN.spice OUT.spice ?CTHRESH_F? ?NET ...?"
}
set in_path [lindex $argv 0]
set out_path [lindex $argv 1]
set cthresh 1e-16
if {[llength $argv] > 2} { set cthresh [lindex $argv 2] }
set kept {sump sumn brp brn inp inn outp outn}
if {[llength $argv] > 3} { set kept [lrange $argv 3 end] }
if {![string is double -strict $cthresh]} { fail "threshold '$cthresh' is not a number" }

if {[catch {open $in_path r} fh]} { fail "cannot read $in_path" }
set lines [split [read $fh] "\n"]
close $fh

set header {}
set subckt ""
set ground vss
set mos_order {}
set mim {}
array set mos {}
array set cgnd {}
set coupling {}
set n_mos_in 0
set n_cap_in 0
set ended 0

# parameters of one device line as a dict
proc params {words} {
    set d [dict create]
    foreach word $words {
        if {![regexp {^([a-z]+)=([-+0-9.eE]+)$} $word -> key value]} {
            fail "unparsed parameter '$word'"
        }
        dict set d $key $value
    }
    return $d
}

foreach line $lines {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[string index $line 0] eq "*"} { lappend header $line; continue }
    if {[string match "+*" $line]} { fail "continuation lines are not expected: $line" }
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        if {$subckt ne ""} { fail "more than one subcircuit in $in_path" }
        set subckt $line
        if {[lsearch -exact [lrange $words 2 end] $ground] < 0} { fail "no port named $ground" }
        continue
    }
    if {$first eq ".ends"} { set ended 1; continue }
    if {$subckt eq "" || $ended} { fail "line outside the subcircuit: $line" }
    switch -glob -- $first {
        x* {
            set model [lindex $words end]
            if {[string match "*cap_mim*" [lindex $words 3]]} {
                lappend mim $line
                continue
            }
            if {![string match "sky130_fd_pr__*fet_*" [lindex $words 5]]} {
                fail "unknown device: $line"
            }
            incr n_mos_in
            lassign [lrange $words 1 5] d g s b model
            set p [params [lrange $words 6 end]]
            foreach key {ad pd as ps w l} {
                if {![dict exists $p $key]} { fail "no $key in: $line" }
            }
            if {[dict exists $p nf] && [dict get $p nf] != 1} { fail "a finger with nf: $line" }
            # orient the pair of diffusion nets the same way in every finger
            if {[string compare $d $s] > 0} {
                lassign [list $s $d] d s
                set p [dict replace $p ad [dict get $p as] as [dict get $p ad] \
                           pd [dict get $p ps] ps [dict get $p pd]]
            }
            set key [list $model $d $g $s $b [dict get $p l] [dict get $p w]]
            if {![info exists mos($key)]} {
                lappend mos_order $key
                set mos($key) [dict create n 0 ad 0 as 0 pd 0 ps 0]
            }
            dict with mos($key) {
                incr n
                set ad [expr {$ad + [dict get $p ad]}]
                set as [expr {$as + [dict get $p as]}]
                set pd [expr {$pd + [dict get $p pd]}]
                set ps [expr {$ps + [dict get $p ps]}]
            }
        }
        c* {
            incr n_cap_in
            if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                fail "unparsed capacitor: $line"
            }
            lassign [lrange $words 1 3] a b value
            if {$a eq $b} continue
            if {$a eq $ground || $a eq "0"} { lassign [list $b $a] a b }
            if {$b eq $ground || $b eq "0"} {
                if {![info exists cgnd($a)]} { set cgnd($a) 0 }
                set cgnd($a) [expr {$cgnd($a) + $value}]
            } elseif {$value >= $cthresh || [lsearch -exact $kept $a] >= 0 \
                          || [lsearch -exact $kept $b] >= 0} {
                lappend coupling [list $a $b $value]
            } else {
                foreach net [list $a $b] {
                    if {![info exists cgnd($net)]} { set cgnd($net) 0 }
                    set cgnd($net) [expr {$cgnd($net) + $value}]
                }
            }
        }
        default { fail "unparsed line: $line" }
    }
}
if {!$ended} { fail "no .ends in $in_path" }

if {[catch {open $out_path w} out]} { fail "cannot write $out_path" }
puts $out "* Generated by scripts/reduce_extracted.tcl from $in_path: do not edit."
puts $out "* Parallel fingers as m, coupling under $cthresh F moved to ground except on: $kept"
foreach line $header { puts $out $line }
puts $out $subckt
set i 0
foreach key $mos_order {
    lassign $key model d g s b l w
    dict with mos($key) {
        puts $out [format "XM%d %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s m=%d mult=%d" \
                       $i $d $g $s $b $model [expr {$ad / $n}] [expr {$pd / $n}] \
                       [expr {$as / $n}] [expr {$ps / $n}] $w $l $n $n]
    }
    incr i
}
foreach line $mim { puts $out $line }
set j 0
foreach c $coupling {
    puts $out [format "CC%d %s %s %.6g" $j {*}$c]
    incr j
}
set k 0
foreach net [lsort [array names cgnd]] {
    puts $out [format "CG%d %s %s %.6g" $k $net $ground $cgnd($net)]
    incr k
}
puts $out ".ends"
close $out
puts "reduce_extracted: $in_path: $n_mos_in fingers to $i transistors,\
 $n_cap_in capacitors to $j coupling and $k to ground"
