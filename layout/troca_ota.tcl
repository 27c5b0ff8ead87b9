# DEVICES
# Sizes are {finger width, length, fingers} in um. The schematic's w is the total
# width, so a device of w=792 nf=36 is drawn as fingers of 22 um. Rows are drawn left
# to right and centred on x = 0, with the N half left and the P half right.
set tail_units 18
set tail_size {2 1.25}
set sink_size {8 1}
set pair_size {6 0.6}
set input_cascode_size {6 0.5 9}
set top_size {22 2 36}
set pmos_cascode_size {16 1 18}
set nmos_cascode_size {8 1 9}
set bias_pmos_size {20 2 2}
set cmfb_cap_size 9.7

# Sink row, common centroid about the copy's sink (r): n and p are the cmb units of
# sinkn and sinkp, fn and fp the units on the CMFB control node.
set sink_pattern {dummy n p n p n p p fp fn r fn fp n n p n p n p dummy}
# Input pair about the copy's input device (r): a is xmin1, b is xmin2.
set pair_pattern {dummy a b a b b a b a b r a a b a b b a a b dummy}

set gap 0.8
set line_pitch 0.5
set line_width 0.32
set trunk_pitch 0.8

proc unit {name model size gate source drain {side top}} {
    lassign $size w l nf
    if {$nf eq ""} {set nf 1}
    return [list $name $model $w $l $nf $gate $source $drain $side]
}

# TAIL ROW
set half [expr {$tail_units / 2}]
set tail_row [list [unit dummy_tl0 n $tail_size vss vss vss] [unit xmkb n $tail_size kmid vss kmid] \
    [unit xmnd n $tail_size nb vss nb]]
for {set i 0} {$i < $half} {incr i} {lappend tail_row [unit xmtail$i n $tail_size nb vss tail]}
lappend tail_row [unit xmrl n $tail_size nb vss rtail]
for {set i $half} {$i < $tail_units} {incr i} {lappend tail_row [unit xmtail$i n $tail_size nb vss tail]}
lappend tail_row [unit xmnpc n $tail_size nb vss pcas] [unit dummy_tl1 n $tail_size vss vss vss]

# INPUT PAIR ROW
set pair_row {}
set count(a) 0; set count(b) 0; set count(dummy) 0
foreach token $pair_pattern {
    switch $token {
        a {lappend pair_row [unit xmin1_$count(a) nl $pair_size inp tail drnn]}
        b {lappend pair_row [unit xmin2_$count(b) nl $pair_size inn tail drnp]}
        r {lappend pair_row [unit xmri nl $pair_size vcm rtail rdrn]}
        dummy {lappend pair_row [unit dummy_ip$count(dummy) nl $pair_size vss vss vss]}
    }
    if {$token ne "r"} {incr count($token)}
}

# INPUT CASCODE ROW
lassign $input_cascode_size cw cl
set cascode_row [list [unit xmkn nl $input_cascode_size kcas drnn foldn] [unit xmkd nl [list $cw $cl] kcas kmid kcas] \
    [unit xmrk nl [list $cw $cl] kcas rdrn frep] [unit xmkp nl $input_cascode_size kcas drnp foldp]]

# SINK ROW
set sink_row {}
array set count {n 0 p 0 fn 0 fp 0 dummy 0}
foreach token $sink_pattern {
    switch $token {
        n {lappend sink_row [unit xms$count(n)n n $sink_size cmb vss sinkn]}
        p {lappend sink_row [unit xms$count(p)p n $sink_size cmb vss sinkp]}
        fn {lappend sink_row [unit xmf$count(fn)n n $sink_size ctrl vss sinkn bottom]}
        fp {lappend sink_row [unit xmf$count(fp)p n $sink_size ctrl vss sinkp bottom]}
        r {lappend sink_row [unit xmrb n $sink_size cmb vss cmr]}
        dummy {lappend sink_row [unit dummy_sk$count(dummy) n $sink_size vss vss vss]}
    }
    if {[info exists count($token)]} {incr count($token)}
}

# NMOS CASCODE ROW
set ncascode_row [list [unit xmncn n $nmos_cascode_size ncas sinkn outn] [unit xmrc n $sink_size ncas cmr cmb] \
    [unit xmncp n $nmos_cascode_size ncas sinkp outp]]

# NMOS SWITCHES
set nswitch_row [list [unit xsrn nl {0.42 0.15} ps cmb ctrl] [unit xsonn nl {2 0.15} ps vcm outn] \
    [unit xsshn nl {2 0.15} ps outn outp] [unit xsopn nl {2 0.15} ps vcm outp] [unit xmncd n {1 2} ncas vss ncas]]

# PMOS SWITCHES
set pswitch_row [list [unit xsrp p {0.42 0.15} psb cmb ctrl] [unit xsonp pl {4 0.35} psb vcm outn] \
    [unit xsshp pl {4 0.35} psb outn outp] [unit xsopp pl {4 0.35} psb vcm outp] [unit xmpcd p {1.5 1} pcas vdd pcas]]

# PMOS CASCODE ROW
lassign $pmos_cascode_size pw pl
set pcascode_row [list [unit xmpcn p $pmos_cascode_size pcas foldn outn] [unit xmrp p [list $pw $pl 2] pcas frep cmb] \
    [unit xmpcp p $pmos_cascode_size pcas foldp outp]]

# PMOS SOURCE ROWS
# The tops are split over two rows, with the bias devices between their halves.
lassign $top_size ow ol onf
set top_half [list $ow $ol [expr {$onf / 2}]]
set top_row [list [unit xmtopn_0 p $top_half ibias vdd foldn] [unit xmpd p $bias_pmos_size ibias vdd ibias] \
    [unit xmrt p [list $ow $ol 4] ibias vdd frep] [unit xmpn p $bias_pmos_size ibias vdd nb] \
    [unit xmtopp_0 p $top_half ibias vdd foldp]]
set top_row_lower [list [unit xmtopn_1 p $top_half ibias vdd foldn] [unit xmpc p $bias_pmos_size ibias vdd ncas] \
    [unit xmpk p $bias_pmos_size ibias vdd kcas] [unit xmtopp_1 p $top_half ibias vdd foldp]]

# Rows from bottom to top, with the way their sources and drains are reached:
# "over" puts the net lines on metal2 across the devices, "below" runs the
# strips down on metal1 to lines under the row (for narrow devices).
set rows [list \
    tail $tail_row over \
    pair $pair_row over \
    cascode $cascode_row over \
    sink $sink_row over \
    ncascode $ncascode_row over \
    nswitch $nswitch_row below \
    pswitch $pswitch_row below \
    pcascode $pcascode_row over \
    top_lower $top_row_lower over \
    top $top_row over]

# Trunk positions fixed by hand; the rest follow the mean of their connections.
# The nets of each pair get trunks mirrored about x = 0.
set trunk_fixed {ctrl {0}}
set trunk_edge {vss vdd}
set trunk_pairs {inn inp outn outp foldn foldp drnn drnp sinkn sinkp}

# GEOMETRY OF THE KIT'S DEVICES
# The generator's finger pitch, gate pad offsets and well margin below were read from
# its output with guard 0. Check them again if the PDK is updated.
proc is_p {model} {string match p* $model}
proc model_name {model} {
    return [dict get {n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt
        p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt} $model]
}
proc pad_range {model w} {
    set h [expr {$w / 2.0}]
    if {[is_p $model]} {return [list [expr {$h + 0.205}] [expr {$h + 0.435}]]}
    return [list [expr {$h + 0.16}] [expr {$h + 0.39}]]
}
proc extent {model w} {
    expr {$w / 2.0 + ([is_p $model] ? 0.5 : 0.44)}
}
proc device_width {l nf} {expr {$nf * $l + ($nf + 1) * 0.29}}
proc on_grid {v} {expr {round($v / 0.005) * 0.005}}
proc um {v} {return "[format %.3f [on_grid $v]]um"}

# PLANNING IN X
array set dev {}
set row_names {}
foreach {row devices mode} $rows {
    lappend row_names $row
    set row_mode($row) $mode
    set row_devices($row) {}
    set total [expr {-$gap}]
    foreach d $devices {
        lassign $d name model w l nf
        set total [expr {$total + [device_width $l $nf] + $gap}]
    }
    set x [expr {-$total / 2.0}]
    foreach d $devices {
        lassign $d name model w l nf gate source drain side
        set width [device_width $l $nf]
        set dev($name) [dict create model $model w $w l $l nf $nf gate $gate source $source \
            drain $drain side $side cx [expr {$x + $width / 2.0}] row $row]
        lappend row_devices($row) $name
        set x [expr {$x + $width + $gap}]
    }
    set row_p($row) [is_p [dict get $dev([lindex $row_devices($row) 0]) model]]
}

proc strips {name} {
    global dev
    dict with dev($name) {
        set pitch [expr {$l + 0.29}]
        set list {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend list [expr {$cx + ($k - $nf / 2.0) * $pitch}] [expr {$k % 2 ? $drain : $source}]
        }
    }
    return $list
}

# Strip and gate stub positions of every net
array set points {}
foreach row $row_names {
    foreach name $row_devices($row) {
        foreach {x net} [strips $name] {lappend points($net) $x}
        lappend points([dict get $dev($name) gate]) [dict get $dev($name) cx]
    }
}
set xmin 1e9; set xmax -1e9
foreach net [array names points] {
    foreach x $points($net) {
        set xmin [expr {min($xmin, $x)}]; set xmax [expr {max($xmax, $x)}]
    }
}
set xmin [expr {$xmin - 2.0}]
set xmax [expr {$xmax + 2.0}]

# TRUNKS
proc free_x {x} {
    global taken trunk_pitch
    for {set k 0} {$k < 400} {incr k} {
        set step [expr {($k + 1) / 2 * $trunk_pitch * ($k % 2 ? 1 : -1)}]
        set try [on_grid [expr {$x + $step}]]
        set ok 1
        foreach t $taken {if {abs($t - $try) < $trunk_pitch - 1e-6} {set ok 0; break}}
        if {$ok} {lappend taken $try; return $try}
    }
    error "no free trunk position near $x"
}
set taken {}
array set trunk {}
foreach {net xs} $trunk_fixed {foreach x $xs {lappend trunk($net) [free_x $x]}}
foreach net $trunk_edge {
    lappend trunk($net) [free_x [expr {$xmin + 0.4 + [lsearch $trunk_edge $net] * $trunk_pitch}]]
    lappend trunk($net) [free_x [expr {$xmax - 0.4 - [lsearch $trunk_edge $net] * $trunk_pitch}]]
}
proc mean {xs} {expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}}
proc free_pair {x} {
    global taken trunk_pitch
    for {set k 0} {$k < 400} {incr k} {
        set try [on_grid [expr {abs($x) + $k * $trunk_pitch / 2.0}]]
        set ok [expr {$try >= $trunk_pitch / 2.0}]
        foreach t $taken {if {abs(abs($t) - $try) < $trunk_pitch - 1e-6} {set ok 0; break}}
        if {$ok} {lappend taken [expr {-$try}] $try; return $try}
    }
    error "no free trunk pair near $x"
}
foreach {left right} $trunk_pairs {
    set d [free_pair [expr {([mean $points($right)] - [mean $points($left)]) / 2.0}]]
    set trunk($left) [list [expr {-$d}]]
    set trunk($right) [list $d]
}
set order {}
foreach net [array names points] {
    if {[info exists trunk($net)]} continue
    lappend order [list $net [mean $points($net)]]
}
foreach item [lsort -real -index 1 $order] {
    lassign $item net x
    set trunk($net) [list [free_x $x]]
}

# NET LINES
# Each group of lines (sources and drains, top gates, bottom gates) gets slots by
# interval colouring, so lines of different nets never share a slot where they overlap.
proc colour {intervals} {
    set slots {}
    set result {}
    foreach item [lsort -real -index 1 $intervals] {
        lassign $item net x0 x1
        set placed -1
        for {set s 0} {$s < [llength $slots]} {incr s} {
            if {[lindex $slots $s] + 0.5 < $x0} {set placed $s; break}
        }
        if {$placed < 0} {set placed [llength $slots]; lappend slots $x1} else {lset slots $placed $x1}
        lappend result [list $net $x0 $x1 $placed]
    }
    return [list [llength $slots] $result]
}
proc span {net xs} {
    global trunk
    set all [concat $xs $trunk($net)]
    return [list $net [expr {[tcl::mathfunc::min {*}$all] - 0.3}] [expr {[tcl::mathfunc::max {*}$all] + 0.3}]]
}
foreach row $row_names {
    foreach group {sd top bottom} {array unset net_x; array set net_x {}
        foreach name $row_devices($row) {
            dict with dev($name) {
                if {$group eq "sd"} {
                    foreach {x net} [strips $name] {lappend net_x($net) $x}
                } elseif {$side eq $group} {
                    lappend net_x($gate) $cx
                }
            }
        }
        set intervals {}
        foreach net [array names net_x] {lappend intervals [span $net $net_x($net)]}
        set lines($row,$group) [colour $intervals]
    }
}

# PLANNING IN Y
proc row_extent {row} {
    global row_devices dev
    set e 0
    foreach name $row_devices($row) {
        set e [expr {max($e, [extent [dict get $dev($name) model] [dict get $dev($name) w]])}]
    }
    return $e
}
proc row_wmin {row} {
    global row_devices dev
    set e 1e9
    foreach name $row_devices($row) {set e [expr {min($e, [dict get $dev($name) w])}]}
    return $e
}
proc over_slots {w} {
    global line_pitch line_width
    set list {}
    for {set k 0} {$k < 100} {incr k} {
        set y [expr {($k / 2 + 0.5) * $line_pitch * ($k % 2 ? -1 : 1)}]
        if {abs($y) + $line_width / 2.0 > $w / 2.0} break
        lappend list $y
    }
    return $list
}

# Each line of a group sits in its slot: from 0.25 um above base at the line pitch, or
# at the slot's offset from base where offsets are given (lines over a row).
proc add_lines {row group items base {offsets {}}} {
    global line_list line_of line_pitch
    foreach item $items {
        lassign $item net x0 x1 slot
        if {$offsets eq ""} {
            set ly [expr {$base + 0.25 + $slot * $line_pitch}]
        } else {
            set ly [expr {$base + [lindex $offsets $slot]}]
        }
        lappend line_list [list $net $ly $x0 $x1]
        dict set line_of $row,$group,$net $ly
    }
}

set taps {}
set y 0.0
lappend taps [list ptap [expr {$y + 0.6}]]
set y 1.4
set line_list {}
set line_of [dict create]
foreach row $row_names {
    lassign $lines($row,bottom) nbottom bottom_lines
    if {$row_mode($row) eq "below"} {
        lassign $lines($row,sd) nsd sd_lines
        add_lines $row sd $sd_lines $y
        set y [expr {$y + $nsd * $line_pitch + 0.3}]
    }
    add_lines $row bottom $bottom_lines $y
    set y [expr {$y + $nbottom * $line_pitch + 0.4}]
    set e [row_extent $row]
    set cy($row) [expr {$y + $e}]
    set y [expr {$cy($row) + $e + 0.4}]
    if {$row_mode($row) eq "over"} {
        lassign $lines($row,sd) nsd sd_lines
        set slots [over_slots [row_wmin $row]]
        if {$nsd > [llength $slots]} {error "row $row needs $nsd line slots, has [llength $slots]"}
        add_lines $row sd $sd_lines $cy($row) $slots
    }
    lassign $lines($row,top) ntop top_lines
    add_lines $row top $top_lines $y
    set y [expr {$y + $ntop * $line_pitch + 0.4}]
    set index [lsearch $row_names $row]
    set next [lindex $row_names [expr {$index + 1}]]
    if {!$row_p($row) && ($next eq "" || !$row_p($next))} {
        lappend taps [list ptap [expr {$y + 0.5}]]
        set y [expr {$y + 1.4}]
    } elseif {!$row_p($row)} {
        lappend taps [list ptap [expr {$y + 0.5}]]
        set nwell_bottom [expr {$y + 1.6}]
        lappend taps [list ntap [expr {$y + 2.5}]]
        set y [expr {$y + 3.4}]
    } else {
        lappend taps [list ntap [expr {$y + 0.5}]]
        set y [expr {$y + 1.4}]
    }
}
set nwell_top [expr {$y - 0.3}]
set stack_top $y
foreach item $taps {
    lassign $item kind ty
    lappend line_list [list [expr {$kind eq "ptap" ? "vss" : "vdd"}] $ty $xmin $xmax]
}

# DRAWING HELPERS
proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
proc via {layer x y {w 0.26} {h 0.32}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}
proc hline {layer x0 x1 y w} {rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]}
proc vline {layer x y0 y1 w} {rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1}

proc place {name} {
    global dev cy
    dict with dev($name) {
        set y [set cy($row)]
        set options [list w $w l $l nf $nf guard 0 topc 1 botc [expr {$side eq "bottom" || $::row_mode($row) eq "over"}]]
        box 0 0 0 0
        magic::gencell sky130::[model_name $model] $name {*}$options
        select cell $name
        lassign [box values] x0 y0 x1 y1
        set x0 [expr {$x0 * 0.005}]; set y0 [expr {$y0 * 0.005}]
        set x1 [expr {$x1 * 0.005}]; set y1 [expr {$y1 * 0.005}]
        set now_cx [expr {($x0 + $x1) / 2.0}]
        set now_cy [expr {$y1 - $w / 2.0 - ([is_p $model] ? 0.5 : 0.44)}]
        move to [um [expr {$x0 + $cx - $now_cx}]] [um [expr {$y0 + $y - $now_cy}]]
        select clear
    }
}

# DRAW DEVICES
snap internal
foreach row $row_names {
    foreach name $row_devices($row) {place $name}
}

# NET LINES ON METAL2
foreach item $line_list {
    lassign $item net ly x0 x1
    hline metal2 $x0 $x1 $ly $line_width
}

# STRIPS AND GATES
foreach row $row_names {
    foreach name $row_devices($row) {
        dict with dev($name) {
            set yc [set cy($row)]
            # sources and drains
            foreach {x net} [strips $name] {
                set ly [dict get $line_of $row,sd,$net]
                if {$::row_mode($row) eq "below"} {
                    vline metal1 $x [expr {$ly - 0.16}] [expr {$yc - $w / 2.0 + 0.01}] 0.23
                }
                via via1 $x $ly
            }
            # gate strap and stub
            lassign [pad_range $model $w] p0 p1
            set pitch [expr {$l + 0.29}]
            set g0 [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
            set g1 [expr {$cx + ($nf - 1) / 2.0 * $pitch}]
            set sign [expr {$side eq "top" ? 1 : -1}]
            set a [expr {$yc + $sign * $p0}]; set b [expr {$yc + $sign * $p1}]
            if {$nf > 1} {rect metal1 $g0 $a $g1 $b}
            set ly [dict get $line_of $row,$side,$gate]
            vline metal1 $cx [expr {$side eq "top" ? $a : $ly - 0.16}] [expr {$side eq "top" ? $ly + 0.16 : $a}] 0.23
            via via1 $cx $ly
        }
    }
}

# TAPS AND WELL
foreach item $taps {
    lassign $item kind ty
    set diff [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "ptap" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $xmin [expr {$ty - 0.3}] $xmax [expr {$ty + 0.3}]
    rect $contact [expr {$xmin + 0.2}] [expr {$ty - 0.1}] [expr {$xmax - 0.2}] [expr {$ty + 0.1}]
    rect locali [expr {$xmin + 0.1}] [expr {$ty - 0.1}] [expr {$xmax - 0.1}] [expr {$ty + 0.1}]
    rect mcon [expr {$xmin + 0.2}] [expr {$ty - 0.1}] [expr {$xmax - 0.2}] [expr {$ty + 0.1}]
    rect metal1 [expr {$xmin + 0.1}] [expr {$ty - 0.16}] [expr {$xmax - 0.1}] [expr {$ty + 0.16}]
    for {set x [expr {$xmin + 1.0}]} {$x < $xmax - 1.0} {set x [expr {$x + 3.0}]} {via via1 $x $ty}
}
rect nwell [expr {$xmin - 0.5}] $nwell_bottom [expr {$xmax + 0.5}] $nwell_top

# TRUNKS ON METAL3
array set trunk_span {}
foreach item $line_list {
    lassign $item net ly
    foreach x $trunk($net) {
        if {![info exists trunk_span($net,$x)]} {set trunk_span($net,$x) [list $ly $ly]}
        lassign $trunk_span($net,$x) lo hi
        set trunk_span($net,$x) [list [expr {min($lo, $ly)}] [expr {max($hi, $ly)}]]
        via via2 $x $ly 0.36 0.36
    }
}

# CMFB SENSE CAPACITORS
# xcsp is flipped so both bottom-plate straps face the middle, where ctrl joins them on metal4.
# The plates sit 1.575 um above the device stack and 1.43 um either side of the middle,
# which leaves the generator's straps at 0.76 um from it whatever the capacitor's size.
set cap_half [expr {$cmfb_cap_size / 2.0}]
set cap_y [expr {$stack_top + 1.575 + $cap_half}]
set cap_dx [expr {1.43 + $cap_half}]
foreach {name side} {xcsn -1 xcsp 1} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $cmfb_cap_size l $cmfb_cap_size
    select cell $name
    if {$side > 0} {sideways}
    lassign [box values] x0 y0 x1 y1
    set x0 [expr {$x0 * 0.005}]; set y0 [expr {$y0 * 0.005}]
    set x1 [expr {$x1 * 0.005}]; set y1 [expr {$y1 * 0.005}]
    move to [um [expr {$side * $cap_dx - ($x1 - $x0) / 2.0}]] [um [expr {$cap_y - ($y1 - $y0) / 2.0}]]
    select clear
}
set plate_bottom [expr {$cap_y - $cap_half - 0.2}]
set bend [expr {$plate_bottom - 0.7}]
foreach {net leg} [list outn [expr {-$cap_dx - 0.7}] outp [expr {$cap_dx + 0.7}] ctrl -0.76 ctrl 0.76] {
    set x [lindex $trunk($net) 0]
    lassign $trunk_span($net,$x) lo hi
    set top [expr {$plate_bottom - 1.8}]
    set trunk_span($net,$x) [list $lo $top]
    via via3 $x $top 0.4 0.4
    vline metal4 $x [expr {$top - 0.2}] [expr {$bend + 0.2}] 0.4
    hline metal4 $x $leg $bend 0.4
    vline metal4 $leg [expr {$bend - 0.2}] [expr {$cap_y - 1.0}] 0.4
}

foreach key [array names trunk_span] {
    lassign [split $key ,] net x
    lassign $trunk_span($key) lo hi
    if {$hi - $lo < 1.0} {set hi [expr {$lo + 1.0}]}
    vline metal3 $x [expr {$lo - 0.25}] [expr {$hi + 0.25}] 0.36
}

# PORTS
proc pin {net x y layer} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
}
foreach net {ibias inp inn outp outn vcm ps psb} {
    set x [lindex $trunk($net) 0]
    lassign $trunk_span($net,$x) lo hi
    pin $net $x [expr {$lo + 0.3}] metal3
}
set ty [lindex [lindex $taps 0] 1]
pin vss [expr {$xmin + 0.6}] $ty metal1
set ty [lindex [lindex $taps end] 1]
pin vdd [expr {$xmin + 0.6}] $ty metal1
set x [expr {$xmin + 3.0}]
foreach net {pa pab} {
    rect metal3 [expr {$x - 0.3}] -2.0 [expr {$x + 0.3}] -1.0
    pin $net $x -1.5 metal3
    set x [expr {$x + 2.0}]
}

# WRITE
select top cell
puts "troca_ota: [box width] x [box height] internal units"
save troca_ota
gds write troca_ota.gds
quit -noprompt
