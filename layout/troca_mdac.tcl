if {[info exists ::env(PDK_ROOT)]} {set pdk $::env(PDK_ROOT)} else {set pdk /opt/pdk}
addpath $pdk/sky130A/libs.ref/sky130_fd_sc_hd/mag
drc off
snap internal
load troca_mdac

# GEOMETRY HELPERS
# Coordinates are in um and snap to the 5 nm grid.
proc grid {v} {expr {int(round($v * 200.0))}}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc pin {name layer x y} {
    box values [grid [expr {$x - 0.05}]] [grid [expr {$y - 0.05}]] [grid [expr {$x + 0.05}]] [grid [expr {$y + 0.05}]]
    label $name c $layer
}

proc mcon {x y} {
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical wires of 0.2 um (m1, m2) and 0.3 um (m3)
proc vwire {layer x y1 y2} {
    set h [expr {$layer eq "m3" ? 0.15 : 0.1}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc corner {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc hwire {layer y x1 x2} {
    set h [expr {$layer eq "m3" ? 0.15 : 0.1}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc device {type name x y args} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0 viagate 0
}

# ROW OF SWITCHES AND LATCHES
# Every column has its nfet top-aligned under a shared nwell band. Gates and latch
# outputs drop on m1 into a channel of m2 tracks below (bottom) or above (top), and
# signal nets meet m2 body tracks that run across the columns.
set yb 50.0
set ntop [expr {$yb + 8.57}]
set p0 [expr {$yb + 9.0}]
set ptop [expr {$p0 + 16.81}]
set drops {}
set body_points {}

proc drop {net channel x y} {
    global drops
    lappend drops [list $net $channel $x $y]
}

proc body_via {net x y} {
    global body_points
    via1 $x $y
    lappend body_points [list $net $x $y]
}

proc body_point {net x y} {
    global body_points
    lappend body_points [list $net $x $y]
}

proc tg {name x0 ntype ptype wn wp lp on onb} {
    global ntop p0
    set nll [expr {$ntop - $wn - 0.57}]
    device $ntype ${name}_n $x0 $nll w $wn l 0.15 nf 1 topc 0 botc 1
    device $ptype ${name}_p [expr {$x0 - 0.18}] $p0 w $wp l $lp nf 1 topc 1 botc 0
    rect m1 [expr {$x0 + 0.03}] [expr {$ntop - 0.3}] [expr {$x0 + 0.26}] [expr {$p0 + 0.5}]
    rect m1 [expr {$x0 + 0.47}] [expr {$ntop - 0.3}] [expr {$x0 + $lp + 0.55}] [expr {$p0 + 0.5}]
    set gn [expr {$x0 + 0.365}]
    mcon $gn [expr {$nll + 0.165}]
    drop $on bottom $gn [expr {$nll + 0.2}]
    set gp [expr {$x0 + 0.29 + $lp / 2.0}]
    set yp [expr {$p0 + $wp + 0.31 + 0.32}]
    mcon $gp $yp
    drop $onb top $gp [expr {$yp - 0.05}]
}

proc inverter {name x0 wn wp l} {
    global ntop p0
    set nll [expr {$ntop - $wn - 0.57}]
    device nfet_01v8 ${name}_n $x0 $nll w $wn l $l nf 1 topc 1 botc 0
    device pfet_01v8 ${name}_p [expr {$x0 - 0.18}] $p0 w $wp l $l nf 1 topc 0 botc 1
    set gc [expr {$x0 + 0.29 + $l / 2.0}]
    rect li [expr {$gc - 0.085}] [expr {$ntop - 0.25}] [expr {$gc + 0.085}] [expr {$p0 + 0.265}]
    rect li [expr {$x0 - 0.45}] [expr {$ntop - 0.25}] [expr {$x0 + 0.38 + $l}] [expr {$ntop + 0.2}]
    mcon [expr {$x0 - 0.3}] [expr {$ntop + 0.115}]
    rect m1 [expr {$x0 + $l + 0.32}] [expr {$ntop - 0.5}] [expr {$x0 + $l + 0.55}] [expr {$p0 + 0.6}]
    drop vss bottom [expr {$x0 + 0.145}] [expr {$nll + 0.2}]
    drop vdd top [expr {$x0 + 0.145}] [expr {$p0 + 0.4 + $wp}]
}

# Latch columns: pass gate, inverter to qb, inverter to q, weak keeper back to x.
proc latch {name x0 d g gb q qb {qdrops {bottom top}} {qbdrops {bottom top}}} {
    global ntop p0
    tg ${name}_pass $x0 nfet_01v8_lvt pfet_01v8_lvt 0.84 0.84 0.35 $g $gb
    inverter ${name}_i1 [expr {$x0 + 1.6}] 0.65 1 0.15
    inverter ${name}_i2 [expr {$x0 + 3.2}] 0.65 1 0.15
    inverter ${name}_k [expr {$x0 + 4.8}] 0.42 0.42 1

    # x: pass gate to the first inverter, keeper back to the pass gate
    rect m1 [expr {$x0 + 0.47}] $ntop [expr {$x0 + 1.445}] [expr {$ntop + 0.23}]
    set yx [expr {$ntop - 0.65}]
    via1 [expr {$x0 + 0.585}] $yx
    via1 [expr {$x0 + 6.235}] $yx
    hwire m2 $yx [expr {$x0 + 0.585}] [expr {$x0 + 6.235}]

    # qb: first inverter to the second inverter and to the keeper
    rect m1 [expr {$x0 + 2.07}] $ntop [expr {$x0 + 3.045}] [expr {$ntop + 0.23}]
    set yq [expr {$ntop + 0.115}]
    via1 [expr {$x0 + 2.185}] $yq
    via1 [expr {$x0 + 4.5}] $yq
    hwire m2 $yq [expr {$x0 + 2.185}] [expr {$x0 + 4.5}]

    foreach channel $qbdrops {
        if {$channel eq "bottom"} {
            drop $qb bottom [expr {$x0 + 2.185}] [expr {$ntop - 1.0}]
        } else {
            drop $qb top [expr {$x0 + 2.185}] [expr {$p0 + 1.4}]
        }
    }
    foreach channel $qdrops {
        if {$channel eq "bottom"} {
            drop $q bottom [expr {$x0 + 3.785}] [expr {$ntop - 1.0}]
        } else {
            drop $q top [expr {$x0 + 3.785}] [expr {$p0 + 1.4}]
        }
    }
    if {$d ne ""} {pin $d m1 [expr {$x0 + 0.145}] [expr {$p0 + 0.7}]}
}

proc ptap {x} {
    global yb ntop p0 ptop
    rect psd $x [expr {$yb + 1.0}] [expr {$x + 0.41}] [expr {$ntop - 1.6}]
    rect psc [expr {$x + 0.12}] [expr {$yb + 1.12}] [expr {$x + 0.29}] [expr {$ntop - 1.72}]
    rect li [expr {$x + 0.04}] [expr {$yb + 1.04}] [expr {$x + 0.37}] [expr {$ntop - 1.64}]
    rect mcon [expr {$x + 0.12}] [expr {$yb + 1.12}] [expr {$x + 0.29}] [expr {$ntop - 1.72}]
    rect m1 [expr {$x + 0.09}] [expr {$yb + 1.06}] [expr {$x + 0.32}] [expr {$ntop - 1.66}]
    drop vss bottom [expr {$x + 0.205}] [expr {$yb + 1.2}]
    rect nsd $x [expr {$p0 + 1.0}] [expr {$x + 0.41}] [expr {$ptop - 1.0}]
    rect nsc [expr {$x + 0.12}] [expr {$p0 + 1.12}] [expr {$x + 0.29}] [expr {$ptop - 1.12}]
    rect li [expr {$x + 0.04}] [expr {$p0 + 1.04}] [expr {$x + 0.37}] [expr {$ptop - 1.04}]
    rect mcon [expr {$x + 0.12}] [expr {$p0 + 1.12}] [expr {$x + 0.29}] [expr {$ptop - 1.12}]
    rect m1 [expr {$x + 0.09}] [expr {$p0 + 1.06}] [expr {$x + 0.32}] [expr {$ptop - 1.06}]
    drop vdd top [expr {$x + 0.205}] [expr {$ptop - 1.2}]
}

# LATCHES
set latch_pitch 7.6
set lx [expr {-5 * $latch_pitch}]
ptap [expr {$lx - 1.0}]
set k 0
foreach {name d g gb q qb qd qbd} {
    xlt5 trim5 pa pab t5 t5_b {bottom top} {bottom top}
    xlt4 trim4 pa pab t4 t4_b {bottom top} {bottom top}
    xlt3 trim3 pa pab t3 t3_b {bottom top} {bottom top}
    xlsel sel_in pa pab sel sel_b {bottom top} {bottom top}
    xlpol cal_pol pa pab pol pol_b {bottom} {bottom}
    xlcal cal pa pab calon cal_b {top} {bottom}
    xlforce {} ps psb force force_b {bottom} {bottom}
    xlt2 trim2 pa pab t2 t2_b {bottom top} {bottom top}
    xlt1 trim1 pa pab t1 t1_b {bottom top} {bottom top}
    xlt0 trim0 pa pab t0 t0_b {bottom top} {bottom top}
} {
    set x0 [expr {$lx + $k * $latch_pitch}]
    latch $name $x0 $d $g $gb $q $qb $qd $qbd
    set latch_x($name) $x0
    if {$k in {0 2 5 7}} {ptap [expr {$x0 + 6.85}]}
    incr k
}
ptap [expr {$lx + 10 * $latch_pitch - 0.4}]

# calon is the force latch's input
set x0 $latch_x(xlcal)
set x1 $latch_x(xlforce)
via1 [expr {$x0 + 3.785}] [expr {$p0 + 1.0}]
via1 [expr {$x1 + 0.145}] [expr {$p0 + 1.0}]
hwire m2 [expr {$p0 + 1.0}] [expr {$x0 + 3.785}] [expr {$x1 + 0.145}]

# SWITCH COLUMNS, P HALF TO THE LEFT AND N HALF MIRRORED TO THE RIGHT
set body_y [dict create sel 1.0 csrc 1.5 fsrc 2.0 refp 3.0 refn 3.5 bs 4.5 vin 5.5 loop 6.0 tb 7.0 bf 7.8 vcm 12.5]
set column_pitch 1.6
set first_column [expr {-$lx + 1.2}]

proc body {net} {
    global yb body_y side
    set key [string trimright $net "pn012345"]
    if {$net in {refp refn vcm}} {set key $net}
    if {$net in {vinp vinn}} {set key vin}
    if {$net in {loopp loopn}} {set key loop}
    return [expr {$yb + [dict get $body_y $key]}]
}

foreach side {-1 1} {
    set s [expr {$side < 0 ? "p" : "n"}]
    set vin [expr {$side < 0 ? "vinp" : "vinn"}]
    set loop [expr {$side < 0 ? "loopp" : "loopn"}]
    set out [expr {$side < 0 ? "outp" : "outn"}]
    set sum [expr {$side < 0 ? "sump" : "sumn"}]
    set ref_s [expr {$side < 0 ? "refp" : "refn"}]
    set ref_f [expr {$side < 0 ? "refn" : "refp"}]
    set columns [list \
        xmi$s $vin sel$s sel sel_b big \
        xmi${s}2 $vin sel$s sel sel_b big \
        xml$s $loop sel$s sel_b sel big \
        xml${s}2 $loop sel$s sel_b sel big \
        xsn$s sel$s csrc$s cal_b calon big \
        xsn${s}2 sel$s csrc$s cal_b calon big \
        xsf$s sel$s fsrc$s cal_b calon big \
        xsf${s}2 sel$s fsrc$s cal_b calon big \
        xs0$s $ref_s csrc$s arr0 arr0_b big \
        xf1$s $ref_s fsrc$s arr1 arr1_b big \
        xs1$s $ref_f csrc$s arr1 arr1_b big \
        xf0$s $ref_f fsrc$s arr0 arr0_b big \
        tap - - - - - \
        xbs$s csrc$s bs$s ps psb big \
        xfb$s bf$s $out pa pab big \
        xdp$s bs$s $ref_s dacp dacp_b big \
        xdm$s bs$s $ref_f dacm dacm_b big \
        xdz$s bs$s vcm dacz dacz_b big \
        xbf$s fsrc$s bf$s ps psb big \
        tap - - - - - \
        xto$s $sum vcm pse pseb big \
        xbr$s br$s vcm pse pseb trim]
    foreach bit {5 0 4 1 3 2} {
        lappend columns xts$s$bit tb$s$bit bf$s t$bit t${bit}_b trim
        lappend columns xtv$s$bit tb$s$bit vcm t${bit}_b t$bit trim
    }
    lappend columns tap - - - - -

    set u $first_column
    foreach {name a b on onb size} $columns {
        set x0 [expr {$side > 0 ? $u : -$u - 1.1}]
        if {$name eq "tap"} {
            ptap [expr {$x0 + 0.35}]
            set u [expr {$u + $column_pitch}]
            continue
        }
        # the N half takes the first terminal on the outer strip, as a mirror would
        if {$side > 0} {set t $a; set a $b; set b $t}
        if {$size eq "big"} {
            tg $name $x0 nfet_01v8_lvt pfet_01v8_lvt 8 16 0.35 $on $onb
        } else {
            tg $name $x0 nfet_01v8_lvt pfet_01v8_lvt 2 4 0.35 $on $onb
        }
        set column_x($name) $x0
        set xa [expr {$x0 + 0.145}]
        set xbn [expr {$x0 + 0.585}]
        set xbp [expr {$x0 + 0.785}]
        set outer_strip($name) [expr {$side > 0 ? $xbp : $xa}]
        set inner_strip($name) [expr {$side > 0 ? $xa : $xbp}]
        foreach {net x xp} [list $a $xa $xa $b $xbn $xbp] {
            if {$net in [list $out $sum br$s]} continue
            set y [body $net]
            if {$y < $ntop - 0.2} {body_via $net $x $y} else {body_via $net $xp $y}
        }
        set u [expr {$u + $column_pitch}]
    }
    set outer($side) $u

    # port and feed stubs on single-net strips
    pin $vin m1 $outer_strip(xmi$s) [expr {$yb + 20}]
    pin $loop m1 $outer_strip(xml$s) [expr {$yb + 20}]
    pin $out m1 $inner_strip(xfb$s) [expr {$yb + 20}]
    foreach {net col y} [list $sum xto$s 20.0 br$s xbr$s 11.0 \
            tb${s}5 xts${s}5 11.0 tb${s}0 xts${s}0 11.0 tb${s}4 xts${s}4 11.0 \
            tb${s}1 xts${s}1 11.0 tb${s}3 xts${s}3 11.0 tb${s}2 xts${s}2 11.0] {
        set x $outer_strip($col)
        via1 $x [expr {$yb + $y}]
        vwire m2 $x [expr {$yb + $y}] [expr {$yb + $y + 0.6}]
        via2 $x [expr {$yb + $y + 0.6}]
        set feed($net) [list $x [expr {$yb + $y + 0.6}]]
    }
    foreach {net col} [list bs$s xbs$s bf$s xbf$s] {
        set x [expr {$column_x($col) + 0.9}]
        set y [body $net]
        via2 $x $y
        body_point $net $x $y
        set feed($net) [list $x $y]
    }
}

# nwell band over every pfet
set xmin [expr {-$outer(-1) - 1.5}]
set xmax [expr {$outer(1) + 1.5}]
rect nwell $xmin $p0 $xmax $ptop

# body tracks
set spans [dict create]
foreach point $body_points {
    lassign $point net x y
    set key "$net $y"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] lo hi
        dict set spans $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
dict for {key span} $spans {
    lassign $key net y
    lassign $span lo hi
    hwire m2 $y [expr {$lo - 0.16}] [expr {$hi + 0.16}]
}
foreach {net x y} [list refp 0 [body refp] refn 0 [body refn] vcm 0 [body vcm] \
        selp [expr {-$first_column - 1}] [body selp] seln [expr {$first_column + 1}] [body seln]] {
    set span [dict get $spans "$net $y"]
    pin $net m2 [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}] $y
}

# DECODE AND CALIBRATION GATES
set ycell 0.0
set cells {
    tapvpwrvgnd_1 tap0 {}
    nor2_2 xcal0 {A cal_b B pol Y arr0}
    nor2_2 xcal1 {A cal_b B pol_b Y arr1}
    inv_2 xcal0i {A arr0 Y arr0_b}
    inv_2 xcal1i {A arr1 Y arr1_b}
    and2_2 xdhl {A hi B lo X both}
    nor2_2 xdnl {A hi B lo Y none}
    xor2_1 xdx {A hi B lo X mid}
    tapvpwrvgnd_1 tap1 {}
    and3_2 xdp {A pa B both C force_b X dacp}
    and3_2 xdm {A pa B none C force_b X dacm}
    o21a_2 xdz {A1 force A2 mid B1 pa X dacz}
    inv_4 xdpi {A dacp Y dacp_b}
    inv_4 xdmi {A dacm Y dacm_b}
    inv_4 xdzi {A dacz Y dacz_b}
    tapvpwrvgnd_1 tap2 {}
}
set width [dict create tapvpwrvgnd_1 0.46 nor2_2 2.3 inv_2 1.38 and2_2 2.76 xor2_1 3.22 and3_2 2.76 o21a_2 3.22 inv_4 2.3]
set pins [dict create \
    nor2_2 {A {0.235 1.19} B {1.155 1.19} Y {1.615 1.87}} \
    inv_2 {A {0.23 1.19} Y {0.69 1.19}} \
    inv_4 {A {0.23 1.19} Y {2.07 1.19}} \
    and2_2 {A {0.23 1.19} B {1.15 1.19} X {2.07 1.19}} \
    xor2_1 {A {1.15 1.19} B {0.69 1.53} X {2.99 1.53}} \
    and3_2 {A {0.23 0.85} B {1.15 2.21 2.11} C {1.15 0.85} X {2.53 1.19}} \
    o21a_2 {A1 {2.985 1.19} A2 {2.525 1.87} B1 {1.605 1.53} X {0.685 2.21 2.11}}]

set total 0.0
foreach {type name map} $cells {set total [expr {$total + [dict get $width $type]}]}
set xcell [expr {-round($total / 0.46 / 2.0) * 0.46}]
set row_left $xcell
set cell_pins {}
foreach {type name map} $cells {
    box values [grid $xcell] [grid $ycell] [grid $xcell] [grid $ycell]
    getcell sky130_fd_sc_hd__$type
    identify $name
    foreach {port net} $map {
        # pins next to the upper rail take their via a little lower
        lassign [dict get $pins $type $port] px py pv
        if {$pv eq ""} {set pv $py}
        set x [expr {$xcell + $px}]
        mcon $x [expr {$ycell + $py}]
        set y [expr {$ycell + $pv}]
        via1 $x $y
        # and3 inputs B and C share a column; C steps aside on m2
        if {$type eq "and3_2" && $port eq "C"} {
            hwire m2 $y $x [expr {$x + 0.5}]
            set x [expr {$x + 0.5}]
        }
        lappend cell_pins [list $x $y $net]
    }
    set xcell [expr {$xcell + [dict get $width $type]}]
}

# rails out to the left, where they rise like the pins
rect m1 [expr {$row_left - 1.6}] [expr {$ycell - 0.24}] $row_left [expr {$ycell + 0.24}]
rect m1 [expr {$row_left - 0.9}] [expr {$ycell + 2.48}] $row_left [expr {$ycell + 2.96}]
via1 [expr {$row_left - 1.3}] $ycell
via1 [expr {$row_left - 0.6}] [expr {$ycell + 2.72}]
lappend cell_pins [list [expr {$row_left - 1.3}] $ycell vss]
lappend cell_pins [list [expr {$row_left - 0.6}] [expr {$ycell + 2.72}] vdd]

# Each pin rises on m2 to its own level and steps right to its own m3 column. Levels
# fall from left to right, so no rise crosses a step.
set cell_pins [lsort -real -index 0 $cell_pins]
set count [llength $cell_pins]
set level_top [expr {$ycell + 3.6 + 0.5 * ($count - 1)}]
set column -1e9
set index 0
set rises {}
foreach p $cell_pins {
    lassign $p x y net
    set column [expr {max($x, $column + 0.7)}]
    set level [expr {$level_top - 0.5 * $index}]
    vwire m2 $x $y $level
    hwire m2 $level [expr {$x - 0.1}] [expr {$column + 0.1}]
    via2 $column $level
    lappend rises [list $net $column $level]
    incr index
}

# CHANNELS
# Tracks are ordered by first use and span only the columns that reach them.
set bottom_nets {vss vdd}
set top_nets {vdd}
foreach d $drops {
    lassign $d net channel
    if {$channel eq "bottom"} {
        if {$net ni $bottom_nets} {lappend bottom_nets $net}
    } elseif {$net ni $top_nets} {lappend top_nets $net}
}
foreach r $rises {
    set net [lindex $r 0]
    if {$net ni $bottom_nets} {lappend bottom_nets $net}
}
set links {}
set x_link [expr {$lx + 1.0 * $latch_pitch + 2.5}]
foreach net {vdd arr0_b arr1_b dacp_b dacm_b dacz_b vss} {
    if {$net ni $top_nets && $net ne "vss"} {lappend top_nets $net}
    lappend links [list $net $x_link]
    set x_link [expr {$x_link + 1.0}]
}
set bottom_first [expr {$yb - 0.8}]
set top_first [expr {$ptop + 0.8}]
set i 0
foreach net $bottom_nets {set track(bottom,$net) [expr {$bottom_first - 0.5 * $i}]; incr i}
set bottom_last [expr {$bottom_first - 0.5 * ($i - 1)}]
set i 0
foreach net $top_nets {set track(top,$net) [expr {$top_first + 0.5 * $i}]; incr i}
set top_last [expr {$top_first + 0.5 * ($i - 1)}]
if {$bottom_last < $level_top + 0.8} {
    puts stderr "channel overlaps the pin levels: move yb up by [expr {$level_top + 0.8 - $bottom_last}]"
}

array unset reach
proc reach {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}
foreach d $drops {
    lassign $d net channel x y
    set yt $track($channel,$net)
    vwire m1 $x $y $yt
    via1 $x $yt
    reach $channel $net $x
}
foreach r $rises {
    lassign $r net x y
    set yt $track(bottom,$net)
    vwire m3 $x $y $yt
    via2 $x $yt
    reach bottom $net $x
}
foreach l $links {
    lassign $l net x
    via2 $x $track(bottom,$net)
    reach bottom $net $x
    if {$net eq "vss"} {
        set vss_link $x
        continue
    }
    vwire m3 $x $track(bottom,$net) $track(top,$net)
    via2 $x $track(top,$net)
    reach top $net $x
}
# Vias closer than a pad and a space get the gap between them filled to pad height.
foreach key [array names reach] {
    lassign [split $key ,] channel net
    set xs [lsort -real $reach($key)]
    set y $track($channel,$net)
    hwire m2 $y [expr {[lindex $xs 0] - 0.19}] [expr {[lindex $xs end] + 0.19}]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.7} {rect m2 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]}
    }
}
foreach {channel net} {bottom vss top vdd bottom ps bottom pse bottom pa top psb top pseb top pab
        bottom hi bottom lo} {
    set x [lindex [lsort -real $reach($channel,$net)] 0]
    pin $net m2 [expr {$x + 0.1}] $track($channel,$net)
}

# CAPACITORS
# Cs and Cf of each half in a 2 x 2 common centroid (Cs on one diagonal, Cf on the
# other), the two halves mirrored about x = 0, and one ring of dummies around both.
set ycap [expr {$top_last + 1.0}]
set unit_pitch_y 11.0
proc row_y {j} {
    global ycap unit_pitch_y
    expr {$ycap + 13.0 + $unit_pitch_y * ($j + 1)}
}
set bar_y [expr {[row_y 0] + $unit_pitch_y / 2.0}]

proc mim {name cx cy w} {
    box values [grid [expr {$cx - $w / 2.0 - 0.2}]] [grid [expr {$cy - $w / 2.0 - 0.2}]] \
        [grid [expr {$cx - $w / 2.0 - 0.2}]] [grid [expr {$cy - $w / 2.0 - 0.2}]]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
}

# Dummies short their plates through the bottom-plate via column on their right.
set dummy 0
proc dummy_unit {cx cy} {
    global dummy
    set w 8.51
    mim xdummy$dummy $cx $cy $w
    rect m4 [expr {$cx + $w / 2.0 - 1.0}] [expr {$cy - 0.5}] [expr {$cx + $w / 2.0 + 1.5}] [expr {$cy + 0.5}]
    incr dummy
}
foreach i {-31.25 -18.75 -6.25 6.25 18.75 31.25} {
    dummy_unit $i [row_y -1]
    dummy_unit $i [row_y 2]
}
foreach i {-31.25 31.25} {
    dummy_unit $i [row_y 0]
    dummy_unit $i [row_y 1]
}

# Dummies are tied to vss: m4 lines below and above the ring, joined on m3 outside it.
set y_low [expr {$ycap + 5.5}]
set y_high [expr {[row_y 2] + 5.8}]
rect m4 -37.8 [expr {$y_low - 0.3}] 38.8 [expr {$y_low + 0.3}]
rect m4 -37.8 [expr {$y_high - 0.3}] 38.8 [expr {$y_high + 0.3}]
foreach cx {-31.25 -18.75 -6.25 6.25 18.75 31.25} {
    rect m4 [expr {$cx - 0.5}] $y_low [expr {$cx + 0.5}] [expr {[row_y -1] - 3.6}]
    rect m4 [expr {$cx - 0.5}] [expr {[row_y 2] + 3.6}] [expr {$cx + 0.5}] $y_high
}
foreach cx {-31.25 31.25} {
    rect m4 [expr {$cx - 0.5}] [expr {[row_y -1] + 3.6}] [expr {$cx + 0.5}] [expr {[row_y 0] - 3.6}]
    rect m4 [expr {$cx - 0.5}] [expr {[row_y 1] + 3.6}] [expr {$cx + 0.5}] [expr {[row_y 2] - 3.6}]
}
foreach x {-37.5 38.5} {
    via3 $x $y_low
    via3 $x $y_high
    vwire m3 $x $y_low $y_high
}

set finger_p 14.2
set finger_n 16.2
set y_bs [expr {$ycap + 1.0}]
set y_bf [expr {$ycap + 2.0}]
set y_sum [expr {$ycap + 7.3}]
foreach side {-1 1} {
    set s [expr {$side < 0 ? "p" : "n"}]
    set sum [expr {$side < 0 ? "sump" : "sumn"}]
    foreach {name i j w net} [list xcs1$s 0 0 8.51 bs$s xcs2$s 1 1 8.51 bs$s \
            xcf1$s 1 0 8.37 bf$s xcf2$s 0 1 8.37 bf$s] {
        set u [expr {6.25 + 12.5 * (1 - $i)}]
        set cx [expr {$side * $u}]
        set cy [row_y $j]
        mim $name $cx $cy $w

        # top plate into the summing bar between the rows
        if {$j == 0} {
            rect m4 [expr {$cx - 0.5}] [expr {$cy + $w / 2.0 - 0.6}] [expr {$cx + 0.5}] $bar_y
        } else {
            rect m4 [expr {$cx - 0.5}] $bar_y [expr {$cx + 0.5}] [expr {$cy - $w / 2.0 + 0.6}]
        }

        # bottom plate tab, then m2 down under the array
        set tx [expr {$side * ($u + ($j == 1 ? -2.0 : 2.0))}]
        if {$j == 0} {
            set ty [expr {$cy - $w / 2.0 - 0.55}]
            rect m3 [expr {$tx - 0.4}] [expr {$cy - $w / 2.0 - 0.9}] [expr {$tx + 0.4}] [expr {$cy - $w / 2.0}]
        } else {
            set ty [expr {$cy + $w / 2.0 + 0.55}]
            rect m3 [expr {$tx - 0.4}] [expr {$cy + $w / 2.0}] [expr {$tx + 0.4}] [expr {$cy + $w / 2.0 + 0.9}]
        }
        via2 $tx $ty
        if {[string match bs* $net]} {
            rect m2 [expr {$tx - 0.2}] $y_bs [expr {$tx + 0.2}] $ty
        } else {
            rect m2 [expr {$tx - 0.2}] $y_bf [expr {$tx + 0.2}] $ty
            via1 $tx $y_bf
        }
    }

    # Cs plates on m2, Cf plates on m1, out to their switch columns
    lassign $feed(bs$s) fx fy
    hwire m2 $y_bs [expr {$side * 4.05}] $fx
    vwire m3 $fx $fy $y_bs
    via2 $fx $y_bs
    lassign $feed(bf$s) fx fy
    rect m1 [expr {$side * 8.05}] [expr {$y_bf - 0.2}] $fx [expr {$y_bf + 0.2}]
    via1 $fx $y_bf
    via2 $fx $y_bf
    vwire m3 $fx $fy $y_bf

    # TRIM ARRAY AND BRIDGE
    # 8 x 8 slots of 1 x 1 um: bit 5 in rows 0 to 3, bit 4 in rows 4 and 5, bit 3 in
    # row 6, and bits 2, 1, 0 and a dummy in row 7, columns counted outward.
    set pitch 2.7
    set feeds {5 0 4 1 3 2}
    set gaps {5 {6 0} 0 {6 7} 4 {5 4} 1 {4 7} 3 {3 6} 2 {1 7}}
    set start 0.0
    foreach bit $feeds {
        lassign $feed(tb$s$bit) fx fy
        lassign [dict get $gaps $bit] gap row
        set offset [expr {$bit == 0 ? 0.85 + $pitch * 6 + 0.5 : $pitch * ($gap + 1)}]
        set start [expr {max($start, $side * $fx + 0.9 - $offset)}]
    }
    set u0 $start
    set yt0 [expr {$ycap + 8.5}]
    proc slot {u0 c r side} {
        upvar pitch pitch yt0 yt0
        set ul [expr {$u0 + 0.85 + $pitch * $c}]
        return [list [expr {$side > 0 ? $ul : -$ul - 1.0}] [expr {$yt0 + 0.85 + $pitch * $r}]]
    }
    set plates {5 0 7 0 3  4 0 7 4 5  3 0 7 6 6  2 0 3 7 7  1 4 5 7 7  0 6 6 7 7  d 7 7 7 7}
    foreach {bit c1 c2 r1 r2} $plates {
        lassign [slot $u0 $c1 $r1 $side] xa ya
        lassign [slot $u0 $c2 $r2 $side] xb yb2
        rect m3 [expr {min($xa, $xb) - 0.2}] [expr {$ya - 0.2}] [expr {max($xa, $xb) + 1.2}] [expr {$yb2 + 1.2}]
        for {set c $c1} {$c <= $c2} {incr c} {
            for {set r $r1} {$r <= $r2} {incr r} {
                lassign [slot $u0 $c $r $side] x y
                rect mimcap $x $y [expr {$x + 1.0}] [expr {$y + 1.0}]
                rect mimcc [expr {$x + 0.25}] [expr {$y + 0.25}] [expr {$x + 0.75}] [expr {$y + 0.75}]
            }
        }
    }
    set spine_u [expr {$u0 - 0.9}]
    for {set r 0} {$r < 8} {incr r} {
        lassign [slot $u0 0 $r $side] x y
        lassign [slot $u0 7 $r $side] x7 y
        rect m4 [expr {$side * $spine_u}] [expr {$y + 0.2}] [expr {$x7 + ($side > 0 ? 0.8 : 0.2)}] [expr {$y + 0.8}]
    }
    rect m4 [expr {$side * ($spine_u - 0.3)}] [expr {$yt0 + 0.85 + 0.2}] [expr {$side * ($spine_u + 0.3)}] [expr {$yt0 + 0.85 + 7 * $pitch + 0.8}]

    # dummy slot shorted to the bridge node above the top row
    lassign [slot $u0 7 7 $side] x y
    rect m3 [expr {$x + 0.1}] [expr {$y + 1.0}] [expr {$x + 0.9}] [expr {$y + 1.9}]
    rect m4 [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.8}] [expr {$y + 1.8}]
    via3 [expr {$x + 0.5}] [expr {$y + 1.5}]

    # bit 0 takes a tab above its slot, the other bits a via between two of their slots
    lassign [slot $u0 6 7 $side] x y
    rect m3 [expr {$x + 0.1}] [expr {$y + 1.0}] [expr {$x + 0.9}] [expr {$y + 1.9}]
    set index 0
    foreach bit $feeds {
        lassign [dict get $gaps $bit] gap row
        if {$bit == 0} {
            set vx [expr {$x + 0.5}]
            set vy [expr {$y + 1.5}]
        } else {
            lassign [slot $u0 $gap $row $side] gx gy
            set vx [expr {$side > 0 ? $gx + 1.85 : $gx - 0.85}]
            set vy [expr {$gy + 0.5}]
        }
        via2 $vx $vy
        lassign $feed(tb$s$bit) fx fy
        set level [expr {$ycap + 6.5 - 0.8 * $index}]
        vwire m3 $fx $fy $level
        hwire m3 $level $fx $vx
        corner m3 $fx $level
        via2 $vx $level
        rect m2 [expr {$vx - 0.2}] $level [expr {$vx + 0.2}] $vy
        incr index
    }

    # bridge over its switch column, bottom plate fed from below, top plate on the bar
    lassign $feed(br$s) fx fy
    set by [expr {$bar_y + 3.5}]
    mim xcb$s $fx $by 3.09
    vwire m3 $fx $fy [expr {$by - 1.4}]
    set ysp [expr {$yt0 + 0.85 + 3 * $pitch + 0.5}]
    via3 $fx $ysp
    rect m4 [expr {$side * $spine_u}] [expr {$ysp - 0.3}] $fx [expr {$ysp + 0.3}]
    rect m4 [expr {$fx - 0.5}] [expr {$bar_y}] [expr {$fx + 0.5}] [expr {$by - 1.0}]

    # Cs balance: a bsp finger under the summing drop makes up the charge that the
    # extracted bridge adds to Cf at code 32 (lengths set on the AC bench)
    set finger [expr {$side < 0 ? $finger_p : $finger_n}]
    rect m2 [expr {$side * 40.8}] $y_bs [expr {$side * 41.2}] [expr {$y_sum + 0.25}]
    rect m2 [expr {$side * 40.8}] [expr {$y_sum - 0.25}] [expr {$side * (41.2 + $finger)}] [expr {$y_sum + 0.25}]

    # summing bar and its drop to the top-plate switch
    rect m4 [expr {$side * 5.75}] [expr {$bar_y - 0.5}] [expr {$fx - $side * 0.5}] [expr {$bar_y + 0.5}]
    set xs [expr {$side * 40.0}]
    via3 $xs $bar_y
    vwire m3 $xs $y_sum $bar_y
    lassign $feed($sum) fx fy
    hwire m3 $y_sum $xs $fx
    vwire m3 $fx $fy $y_sum
    corner m3 $xs $y_sum
    corner m3 $fx $y_sum
    pin $sum m3 $fx [expr {$fy + 1.0}]
}

# vss rises from the bottom channel to the dummy line
vwire m3 $vss_link $track(bottom,vss) $y_low
via3 $vss_link $y_low

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "troca_mdac %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write troca_mdac.gds
quit -noprompt
