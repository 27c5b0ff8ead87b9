set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model troca_estimators.tcl]
set streams [file join $root tests cases streams]

set tolerance 1e-12
set passed 0
set failed 0

# CHECKS
proc pass {} {
    incr ::passed
}

proc fail {name detail} {
    incr ::failed
    puts "FAIL $name: $detail"
}

# expr divides integers with floor, so a fraction is split and divided as a double
proc fraction {text} {
    lassign [split $text /] numerator denominator
    if {$denominator eq ""} {
        set denominator 1
    }
    expr {double($numerator) / $denominator}
}

proc check_value {name script expected} {
    if {[catch {uplevel 1 $script} actual]} {
        fail $name "error '$actual'"
    } elseif {abs($actual - [fraction $expected]) > $::tolerance} {
        fail $name "got $actual, expected $expected"
    } else {
        pass
    }
}

proc check_values {name script expected} {
    if {[catch {uplevel 1 $script} actual]} {
        fail $name "error '$actual'"
        return
    }
    if {[llength $actual] != [llength $expected]} {
        fail $name "got [llength $actual] values, expected [llength $expected]"
        return
    }
    set lag 0
    foreach value $actual wanted $expected {
        incr lag
        if {abs($value - [fraction $wanted]) > $::tolerance} {
            fail $name "r($lag) is $value, expected $wanted"
            return
        }
    }
    pass
}

proc check_pick {name script lag expected} {
    if {[catch {uplevel 1 $script} actual]} {
        fail $name "error '$actual'"
    } elseif {[lindex $actual 0] != $lag || abs([lindex $actual 1] - [fraction $expected]) > $::tolerance} {
        fail $name "got {$actual}, expected {$lag $expected}"
    } else {
        pass
    }
}

proc check_error {name script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        fail $name "no error, returned '$message'"
    } elseif {![string match $pattern $message]} {
        fail $name "message '$message' does not match '$pattern'"
    } else {
        pass
    }
}

proc correlations {bits} {
    troca::autocorrelations $bits 8
}

# ALTERNATING STREAM
# 16 bits with 8 ones, so mu = 1/2 and every product is +-1/4. Pairs at an odd lag
# always differ and pairs at an even lag always agree.
set bits [troca::read_bits [file join $streams alternating.txt]]
check_value "alternating: bit count" {llength $bits} 16
check_value "alternating: bias" {troca::bias $bits} 0
check_value "alternating: r(1)" {troca::autocorrelation $bits 1} -1
check_value "alternating: r(2)" {troca::autocorrelation $bits 2} 1
check_values "alternating: r(1) to r(8)" {correlations $bits} {-1 1 -1 1 -1 1 -1 1}
check_value "alternating: r(15), one pair" {troca::autocorrelation $bits 15} -1
check_values "alternating backwards: r(1) to r(8)" {correlations [lreverse $bits]} {-1 1 -1 1 -1 1 -1 1}

# 9 bits with 4 ones: mu = 4/9 and variance 20/81. At lag 2 the 7 pairs are 4 of
# zeros (16/81 each) and 3 of ones (25/81 each), so r(2) = (139/81) / 7 / (20/81).
set bits [troca::read_bits [file join $streams alternating_odd.txt]]
check_value "odd alternating: bias" {troca::bias $bits} -1/18
check_value "odd alternating: r(1)" {troca::autocorrelation $bits 1} -1
check_value "odd alternating: r(2)" {troca::autocorrelation $bits 2} 139/140
check_value "odd alternating: r(4)" {troca::autocorrelation $bits 4} 49/50
check_value "odd alternating: r(8)" {troca::autocorrelation $bits 8} 4/5
check_value "odd alternating backwards: r(2)" {troca::autocorrelation [lreverse $bits] 2} 139/140

# CONSTANT STREAMS
foreach {file bias} {all_ones.txt 1/2 all_zeros.txt -1/2} {
    set bits [troca::read_bits [file join $streams $file]]
    check_value "$file: bias" {troca::bias $bits} $bias
    foreach lag {1 2 7} {
        check_error "$file: r($lag) undefined" {troca::autocorrelation $bits $lag} \
            "*no defined autocorrelation*"
    }
    check_error "$file: largest undefined" {troca::largest_autocorrelation $bits 7} \
        "*no defined autocorrelation*"
}

# BIASED STREAM
# 1101 four times: mu = 3/4, variance 3/16, and a pair adds 1/16 for two ones, -3/16
# for a one and a zero and 9/16 for two zeros. At lag 1 the 15 pairs are 7 of ones and
# 8 mixed, so r(1) = (7 - 24)/16 / 15 / (3/16) = -17/45. At lag 4 all 12 pairs agree.
set bits [troca::read_bits [file join $streams repeated_1101.txt]]
set expected {-17/45 -1/3 -11/39 1 -13/33 -1/3 -7/27 1}
check_value "1101: bias" {troca::bias $bits} 1/4
foreach lag {1 2 3 4 5} {
    check_value "1101: r($lag)" {troca::autocorrelation $bits $lag} [lindex $expected $lag-1]
}
check_values "1101: r(1) to r(8)" {correlations $bits} $expected
check_value "1101 backwards: bias" {troca::bias [lreverse $bits]} 1/4
check_values "1101 backwards: r(1) to r(8)" {correlations [lreverse $bits]} $expected
check_pick "1101: largest to lag 3" {troca::largest_autocorrelation $bits 3} 1 -17/45
check_pick "1101: largest to lag 5" {troca::largest_autocorrelation $bits 5} 4 1
check_pick "1101: tie of lags 4 and 8 goes to 4" {troca::largest_autocorrelation $bits 8} 4 1

# FILE ERRORS
set cases {
    truncated.txt       "*truncated.txt: truncated, header gives 16 bits and the file holds 15"
    overlong.txt        "*overlong.txt: header gives 16 bits and the file holds 17"
    stray_character.txt "*stray_character.txt: line 2 holds 'l'*"
    no_header.txt       "*no_header.txt: first line is not a header*"
    garbled_header.txt  "*garbled_header.txt: first line is not a header*"
    zero_count.txt      "*zero_count.txt: header gives a count of 0 bits"
    empty.txt           "*empty.txt: file is empty"
    missing.txt         "*missing.txt: cannot open*"
}
foreach {file pattern} $cases {
    check_error "read $file" {troca::read_bits [file join $streams $file]} $pattern
}

# LAG ERRORS
set bits [troca::read_bits [file join $streams alternating.txt]]
foreach lag {0 -1 16 17 1.5 08 x {}} {
    check_error "r($lag) of 16 bits" {troca::autocorrelation $bits $lag} \
        "lag '$lag' is not an integer from 1 to 15*"
}
foreach max_lag {0 -3 16} {
    check_error "largest to lag $max_lag of 16 bits" \
        {troca::largest_autocorrelation $bits $max_lag} \
        "max_lag '$max_lag' is not an integer from 1 to 15*"
}
check_error "bias of an empty stream" {troca::bias {}} "empty stream"
check_error "bias of a stream with a 2" {troca::bias {0 1 2 1}} "*other than 0 and 1"

# LARGEST MAGNITUDE
# Each stream is its pattern repeated, with r(1) to r(8) as exact fractions from the
# counts of pairs of ones at each lag and of ones among the first and last lag bits:
#   r(k) = (A - mu (2 S - B - E) + (N - k) mu^2) / ((N - k) mu (1 - mu))
# with S ones in N bits, A pairs of ones k apart, and B and E ones in the first and
# last k bits. Every lag in turn holds the largest magnitude, positive and negative,
# with the other lags' magnitudes rising with the lag in one case and falling in the
# other, and no two magnitudes within 0.02. The patterns were found by a search, and
# each fraction was computed twice outside this estimator, from the definition and from
# the formula above; the case table's own check below holds each case to its claim.
set cases {
    {1 rising  + 10001100011111111100                             4 {31/79 -23/468 -1/11 8/57 17/90 -47/222 -113/438 -11/36}}
    {1 rising  - 011001010000101010010110                         3 {-961/2485 -1/1225 -17/805 -11/119 391/2345 -73/385 53/175 -5/14}}
    {1 falling + 10000000000000111111111111111101                 3 {4463/5985 215/329 3677/5859 743/1449 2267/5733 781/2835 857/5607 19/693}}
    {1 falling - 101010101010001001010000                         4 {-283/475 113/235 -587/1395 107/345 -73/273 101/675 -143/1335 -1/55}}
    {2 rising  + 101001011111111000001010                         3 {1/143 2411/5005 119/3289 -163/2431 -127/871 -305/1573 -1999/9295 -47/143}}
    {2 rising  - 110011000110110101111100                         4 {-61/3325 -589/1645 -9/217 83/805 451/3185 -97/525 -691/3115 247/770}}
    {2 falling + 101001010101010101000000                         4 {-283/475 467/705 -587/1395 107/345 -349/1365 89/675 -127/1335 -2/55}}
    {2 falling - 11011010110011010110010011001101                 3 {-1681/5985 -1193/2961 1517/5859 101/483 -773/5733 -299/2835 377/5607 -1/77}}
    {3 rising  + 111110010000010010010010                         3 {-37/2485 -43/1225 83/161 -16/85 -71/335 129/385 -167/455 -221/560}}
    {3 rising  - 01010100001110001000111001110001                 3 {-11/1995 -113/2961 -3859/5859 139/1449 125/819 653/2835 -1447/5607 -73/231}}
    {3 falling + 101101101011010011011001                         4 {-67/175 -589/1645 531/1085 -8/35 -557/3185 27/175 317/3115 8/385}}
    {3 falling - 11110101010101110101111010101110                 3 {-69/133 4999/10857 -151/279 557/1771 -155/539 97/495 -837/6853 61/847}}
    {4 rising  + 010001011110110011101110111011001110000001011101 3 {-9/1001 -137/4473 -241/2961 731/2205 -1621/8757 -907/4347 -223/959 37/119}}
    {4 rising  - 01101101000011010000011111100101                 3 {1/95 5/47 13/93 -9/23 -15/91 -2/9 -23/89 4/11}}
    {4 falling + 01011011101110111101010101010100                 3 {-10441/23465 4119/11609 -6875/22971 2695/5681 -5773/22477 2053/11115 -3231/21983 267/2717}}
    {4 falling - 00011110101111000001000011110000                 3 {2159/5985 671/2961 -337/1953 -3/7 -773/5733 -299/2835 115/1869 19/693}}
    {5 rising  + 011010110110101101111111001110000000110011100101 3 {-9/1001 -137/4473 701/8883 -229/2205 3499/8757 -31/207 -207/959 13/51}}
    {5 rising  - 0111010001101000001101110110000010001001         3 {-689/46529 -949/23069 3293/45747 1091/11339 -3025/8993 -3367/22287 8977/44183 -1629/5474}}
    {5 falling + 01000010000100001111111111111110                 3 {193/399 389/987 2141/5859 359/1449 3035/5733 397/2835 233/5607 5/693}}
    {5 falling - 10101110101010101101110100010111                 3 {-10249/23465 4215/11609 -229/741 77/299 -10701/22477 1429/11115 -155/1691 -41/2717}}
    {6 rising  + 010000010001000010010011110111110100110001100101 3 {-9/1001 -137/4473 271/2961 319/2205 1483/8757 1157/4347 -191/959 241/1071}}
    {6 rising  - 10000001000110111010000101100110                 3 {-617/23465 -697/11609 1925/22971 695/5681 -3533/22477 -3691/11115 5153/21983 -733/2717}}
    {6 falling + 11001110011010000011000001000011                 4 {6679/31369 -995/5187 -1023/6175 -1065/7657 3155/30381 5285/15067 2017/29887 -51/1235}}
    {6 falling - 01110100000101011010100001101010                 4 {-2225/8001 341/1323 -1219/7875 -29/217 233/2583 -1483/3843 -49/1089 -17/945}}
    {7 rising  + 00100011111101110110111011011101                 3 {-723/7315 -435/3619 3413/21483 389/1771 -109/429 -413/1485 1351/2937 -881/2541}}
    {7 rising  - 00111010100001001110011000010001                 4 {-905/31369 -2585/15561 -313/1625 1647/7657 2417/10127 -4139/15067 -10079/29887 -1153/3705}}
    {7 falling + 1010010100001001011100100110100011001001         3 {-11209/46529 -4949/23069 8093/45747 -3/23 -921/8993 -1307/22287 599/1921 -72/2737}}
    {7 falling - 01100001000100001001010010010010                 3 {-1657/5225 -761/2585 1349/5115 -49/253 867/5005 293/2475 -1743/4895 23/605}}
    {8 rising  + 1001010000101100011011101111111011001110         3 {-689/46529 -949/23069 3293/45747 1151/11339 1775/8993 -4967/22287 11257/44183 36/119}}
    {8 rising  - 10011011011101111111000101000110                 4 {-905/31369 -841/15561 2661/30875 983/7657 -1679/10127 2933/15067 47/209 -1049/3705}}
    {8 falling + 11000110100001101110011111110011                 3 {269/1235 -2137/11609 -3611/22971 -737/5681 2419/22477 -71/855 1057/21983 1059/2717}}
    {8 falling - 11001111101111000110111000010011                 3 {269/1235 -2137/11609 -3611/22971 -737/5681 2003/22477 613/11115 -575/21983 -809/2717}}
}
foreach case $cases {
    lassign $case lag order sign pattern repeats expected
    set name "largest at lag $lag, others $order, $sign"

    # the stated fractions must show what the case claims
    set magnitudes {}
    foreach value $expected {
        lappend magnitudes [expr {abs([fraction $value])}]
    }
    set peak [lindex $magnitudes $lag-1]
    set others [lreplace $magnitudes $lag-1 $lag-1]
    set sorted [lsort -real -[expr {$order eq "rising" ? "increasing" : "decreasing"}] $others]
    set gaps [list [expr {$peak - [tcl::mathfunc::max {*}$others]}]]
    foreach magnitude [lrange $others 0 end-1] next [lrange $others 1 end] {
        lappend gaps [expr {abs($next - $magnitude)}]
    }
    set positive [expr {[fraction [lindex $expected $lag-1]] > 0}]
    if {$sorted eq $others && [tcl::mathfunc::min {*}$gaps] > 0.02
            && $positive == ($sign eq "+")} {
        pass
    } else {
        fail "$name: case table" "fractions {$expected} do not show the case"
    }

    set bits [split [string repeat $pattern $repeats] ""]
    check_values "$name: r(1) to r(8)" {correlations $bits} $expected
    check_pick "$name: pick" {troca::largest_autocorrelation $bits 8} \
        $lag [lindex $expected $lag-1]
    check_values "$name: r(1) to r(8) backwards" {correlations [lreverse $bits]} $expected
    check_pick "$name: pick backwards" {troca::largest_autocorrelation [lreverse $bits] 8} \
        $lag [lindex $expected $lag-1]
}

# REPORT
set script [file join $root model troca_estimators.tcl]
set tclsh [info nameofexecutable]
if {[catch {exec $tclsh $script [file join $streams repeated_1101.txt]} output]} {
    fail "report of 1101" "exited with '$output'"
} elseif {![regexp -line {^largest +1\.000000 at lag 4$} $output]
          || ![regexp -line {^r\(1\) +-0\.377778$} $output]} {
    fail "report of 1101" "unexpected report:\n$output"
} else {
    pass
}
foreach file {truncated.txt all_ones.txt missing.txt} {
    if {![catch {exec $tclsh $script [file join $streams $file]} output options]} {
        fail "report of $file" "exited with 0"
    } elseif {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"
              || [lindex [dict get $options -errorcode] 2] != 1} {
        fail "report of $file" "did not exit with 1: $output"
    } else {
        pass
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
