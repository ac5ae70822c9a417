#!/usr/bin/env tclsh
# kit rules LU.b and wide-metal spacing

# usage: tclsh scripts/kit_rules.tcl LAYOUT.mag (a flat Magic layout)
package require Tcl 8.6

namespace eval ::kitrules {
    # ihp-sg13g2: one lambda is 10 nm
    variable lambda_nm 10

    # LU.b distance and the sampling step of the N+ area, in nm
    variable lu_distance 20000
    variable lu_step 250

    # bin width along x for searches, in nm
    variable bin 2000

    # wide-metal rules: name, layer, width, run and space in nm ("wider than", "run above", "space")
    variable spacing_rules {
        M1.e  metal1 300   1000  220
        M1.f  metal1 10000 10000 600
        M2.e  metal2 390   1000  240
        M2.f  metal2 10000 10000 600
        M3.e  metal3 390   1000  240
        M3.f  metal3 10000 10000 600
        M4.e  metal4 390   1000  240
        M4.f  metal4 10000 10000 600
        M5.e  metal5 390   1000  240
        M5.f  metal5 10000 10000 600
        TM2.bR metal7 5000 50000 5000
    }

    # Magic types and the layers that each one draws
    variable contacts1 {polycont pc ndiffc ndc pdiffc pdc nsubdiffcont nsc psubdiffcont psc ntapdiffcont ntapc
        ptapdiffcont ptapc hvndiffc hvndc hvpdiffc hvpdc hvnsubdiffcont hvnsc hvpsubdiffcont hvpsc
        hvntapdiffcont hvntapc hvptapdiffcont hvptapc ndiodecont ndic pdiodecont pdic schottkycont sdic
        varcontact varc pbasec pbc nemitterc nec gemitterc gec hvnemitterc hvnec}
    variable layers [dict create]
    foreach type {metal1 m1 met1 rmetal1 rm1} { dict lappend layers $type metal1 }
    foreach type $contacts1 { dict lappend layers $type metal1 }
    foreach n {2 3 4 5 6 7} {
        foreach type [list metal$n m$n met$n rmetal$n rm$n] { dict lappend layers $type metal$n }
    }
    foreach n {1 2 3 4 5 6} {
        foreach type [list via$n v$n] { dict lappend layers $type metal$n metal[expr {$n + 1}] }
    }
    foreach type {m2contact m2c} { dict lappend layers $type metal1 metal2 }
    foreach type {mimcapcontact mimcc} { dict lappend layers $type metal6 }
    foreach type {ndiff ndif hvndiff hvndif ndiffc ndc hvndiffc hvndc nmos nfet hvnmos hvnfet} {
        dict lappend layers $type nplus
    }
    foreach type {psubdiff psd hvpsubdiff hvpsd ptapdiff ptap hvptapdiff hvptap} { dict lappend layers $type tie }
    foreach type {psubdiffcont psc hvpsubdiffcont hvpsc ptapdiffcont ptapc hvptapdiffcont hvptapc} {
        dict lappend layers $type tie tiecontact
    }
    foreach type {nwell nw} { dict lappend layers $type nwell }

    # types that bear on neither rule
    variable others {poly p pdiff pdif hvpdiff hvpdif pmos pfet hvpmos hvpfet nsubdiff nsd hvnsubdiff hvnsd
        ntapdiff ntap hvntapdiff hvntap pwell dnwell pblock npolyres ppolyres xpolyres rppd rhigh rsil
        varactor pvaractor ndiode pdiode schottky mimcap comment fillblock checkpaint obsactive obsm1 obsm2
        obsm3 obsm4 obsm5 obsm6 obsm7 m1fill m2fill m3fill m4fill m5fill m6fill m7fill difffill polyfill
        glass}
}

# Read a flat .mag file: returns a dict of layer -> list of boxes {x1 y1 x2 y2} in nm.
proc ::kitrules::read_mag {file} {
    variable lambda_nm
    variable layers
    variable others
    if {![file exists $file]} { error "no such file: $file" }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} { error "$file: not a Magic layout (no 'magic' line)" }
    set scale {1 1}
    set tech ""
    set type ""
    set ended 0
    set found [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} continue
        if {$ended} { error "$file:$number: text after '<< end >>'" }
        if {[regexp {^<< (\S+) >>$} $line -> type]} {
            if {$type eq "end"} { set ended 1 }
            if {$type ni {labels properties end} && ![dict exists $layers $type] && $type ni $others} {
                error "$file:$number: unknown type '$type'"
            }
            continue
        }
        set word [lindex [split $line] 0]
        switch -- $word {
            tech { set tech [lindex $line 1] }
            magscale {
                set scale [lrange $line 1 2]
                if {[llength $line] != 3 || ![string is integer -strict [lindex $scale 0]]
                    || ![string is integer -strict [lindex $scale 1]] || [lindex $scale 1] <= 0} {
                    error "$file:$number: bad magscale line '$line'"
                }
            }
            timestamp - string - rlabel - flabel - port - box {}
            use - array - transform {
                error "$file:$number: the layout has subcells; flatten it first"
            }
            rect {
                if {$type eq ""} { error "$file:$number: rect before any type" }
                if {[llength $line] != 5} { error "$file:$number: garbled rect '$line'" }
                foreach value [lrange $line 1 4] {
                    if {![string is integer -strict $value]} { error "$file:$number: garbled rect '$line'" }
                }
                lassign [lrange $line 1 4] x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} { error "$file:$number: empty rect '$line'" }
                if {[dict exists $layers $type]} {
                    foreach layer [dict get $layers $type] { dict lappend found $layer [list $x1 $y1 $x2 $y2] }
                }
            }
            default { error "$file:$number: unreadable line '$line'" }
        }
    }
    if {!$ended} { error "$file: no '<< end >>' line (truncated?)" }
    if {$tech ne "ihp-sg13g2"} { error "$file: technology '$tech', not ihp-sg13g2" }

    # scale to nm
    lassign $scale numerator denominator
    if {($lambda_nm * $numerator) % $denominator != 0} { error "$file: magscale $scale is no whole number of nm" }
    set unit [expr {$lambda_nm * $numerator / $denominator}]
    set layout [dict create]
    dict for {layer boxes} $found {
        set scaled {}
        foreach box $boxes {
            lappend scaled [lmap value $box {expr {$value * $unit}}]
        }
        dict set layout $layer $scaled
    }
    return $layout
}

# boxes of a minus the boxes of b
proc ::kitrules::subtract {a b} {
    foreach cut $b {
        lassign $cut cx1 cy1 cx2 cy2
        set kept {}
        foreach box $a {
            lassign $box x1 y1 x2 y2
            if {$cx1 >= $x2 || $cx2 <= $x1 || $cy1 >= $y2 || $cy2 <= $y1} { lappend kept $box; continue }
            if {$cy1 > $y1} { lappend kept [list $x1 $y1 $x2 $cy1] }
            if {$cy2 < $y2} { lappend kept [list $x1 $cy2 $x2 $y2] }
            set ya [expr {max($y1, $cy1)}]
            set yb [expr {min($y2, $cy2)}]
            if {$cx1 > $x1} { lappend kept [list $x1 $ya $cx1 $yb] }
            if {$cx2 < $x2} { lappend kept [list $cx2 $ya $x2 $yb] }
        }
        set a $kept
    }
    return $a
}

proc ::kitrules::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# Euclidean distance in nm from a point to a box
proc ::kitrules::distance {x y box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    return [expr {hypot($dx, $dy)}]
}

# Measure LU.b: returns a dict with worst (nm, or "" when there is no N+ area), x, y, bound and verdict.
proc ::kitrules::lu_b {layout} {
    variable lu_distance
    variable lu_step
    set nplus [subtract [expr {[dict exists $layout nplus] ? [dict get $layout nplus] : {}}] \
        [expr {[dict exists $layout nwell] ? [dict get $layout nwell] : {}}]]
    set tiles [subtract [expr {[dict exists $layout tie] ? [dict get $layout tie] : {}}] \
        [expr {[dict exists $layout nwell] ? [dict get $layout nwell] : {}}]]
    set contacts [expr {[dict exists $layout tiecontact] ? [dict get $layout tiecontact] : {}}]

    # keep the tie pieces that reach a contact through touching tie boxes
    set count [llength $tiles]
    set reached [lrepeat $count 0]
    set queue {}
    for {set i 0} {$i < $count} {incr i} {
        foreach contact $contacts {
            if {[touch [lindex $tiles $i] $contact]} { lset reached $i 1; lappend queue $i; break }
        }
    }
    while {[llength $queue]} {
        set queue [lassign $queue i]
        for {set j 0} {$j < $count} {incr j} {
            if {![lindex $reached $j] && [touch [lindex $tiles $i] [lindex $tiles $j]]} {
                lset reached $j 1
                lappend queue $j
            }
        }
    }
    set ties {}
    foreach box $tiles flag $reached { if {$flag} { lappend ties $box } }

    set bound [expr {$lu_step / sqrt(2)}]
    set result [dict create nplus [llength $nplus] ties [llength $ties] bound $bound worst "" x "" y ""]
    if {![llength $nplus]} { return [dict set result verdict none] }
    if {![llength $ties]} { return [dict merge $result {verdict breach worst Inf}] }

    # sample every N+ box on a grid that includes its edges
    set worst -1
    foreach box $nplus {
        lassign $box x1 y1 x2 y2
        set xs {}
        for {set x $x1} {$x < $x2} {incr x $lu_step} { lappend xs $x }
        lappend xs $x2
        set ys {}
        for {set y $y1} {$y < $y2} {incr y $lu_step} { lappend ys $y }
        lappend ys $y2
        foreach x $xs {
            foreach y $ys {
                set nearest Inf
                foreach tie $ties {
                    set d [distance $x $y $tie]
                    if {$d < $nearest} { set nearest $d }
                }
                if {$nearest > $worst} { set worst $nearest; dict set result x $x; dict set result y $y }
            }
        }
    }
    dict set result worst $worst
    if {$worst > $lu_distance} {
        dict set result verdict breach
    } elseif {$worst + $bound <= $lu_distance} {
        dict set result verdict met
    } else {
        dict set result verdict undecided
    }
    return $result
}

# merge intervals {a b} that overlap or touch
proc ::kitrules::merge {intervals} {
    set merged {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    return $merged
}

# parts of interval {a b} not covered by the intervals given
proc ::kitrules::uncovered {a b intervals} {
    set parts {}
    foreach interval [merge $intervals] {
        lassign $interval c d
        if {$d <= $a || $c >= $b} continue
        if {$c > $a} { lappend parts [list $a $c] }
        set a [expr {max($a, $d)}]
    }
    if {$a < $b} { lappend parts [list $a $b] }
    return $parts
}

# Bin the boxes along x so that a search looks only at boxes nearby: dict bin -> box indices.
proc ::kitrules::bins {boxes} {
    variable bin
    set index [dict create]
    set i 0
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        for {set k [expr {$x1 / $bin}]} {$k <= $x2 / $bin} {incr k} { dict lappend index $k $i }
        incr i
    }
    return $index
}

# boxes whose x range may meet [xa, xb]
proc ::kitrules::near {boxes index xa xb} {
    variable bin
    set seen [dict create]
    for {set k [expr {$xa / $bin}]} {$k <= $xb / $bin} {incr k} {
        if {[dict exists $index $k]} { foreach i [dict get $index $k] { dict set seen $i 1 } }
    }
    return [lmap i [dict keys $seen] { lindex $boxes $i }]
}

# Boundary edges facing +x (side high) or -x (side low): dict x -> merged y intervals.
proc ::kitrules::edges {boxes index side} {
    set found [dict create]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set x [expr {$side eq "high" ? $x2 : $x1}]
        set cover {}
        foreach other [near $boxes $index $x $x] {
            lassign $other ox1 oy1 ox2 oy2
            if {$oy2 <= $y1 || $oy1 >= $y2} continue
            if {$side eq "high" ? ($ox1 <= $x && $ox2 > $x) : ($ox1 < $x && $ox2 >= $x)} {
                lappend cover [list $oy1 $oy2]
            }
        }
        foreach part [uncovered $y1 $y2 $cover] { dict lappend found $x $part }
    }
    dict for {x parts} $found { dict set found $x [merge $parts] }
    return $found
}

# y intervals along an edge at x where a square wider than width fits in the metal behind it
proc ::kitrules::wide_parts {boxes index x side width interval} {
    set depth [expr {$width + 1}]
    set from [expr {$side eq "high" ? $x - $depth : $x}]
    set to [expr {$side eq "high" ? $x : $x + $depth}]
    lassign $interval e1 e2

    # cut the band behind the edge into slabs and keep those that the metal fills across
    set inside {}
    set cuts {}
    foreach box [near $boxes $index $from $to] {
        lassign $box x1 y1 x2 y2
        if {$x2 <= $from || $x1 >= $to || $y2 <= $e1 - $depth || $y1 >= $e2 + $depth} continue
        lappend inside $box
        lappend cuts $y1 $y2
    }
    set cuts [lsort -integer -unique $cuts]
    set filled {}
    foreach a [lrange $cuts 0 end-1] b [lrange $cuts 1 end] {
        set spans {}
        foreach box $inside {
            lassign $box x1 y1 x2 y2
            if {$y1 <= $a && $y2 >= $b} { lappend spans [list $x1 $x2] }
        }
        if {![llength [uncovered $from $to $spans]]} { lappend filled [list $a $b] }
    }

    # a run of filled slabs at least as tall as the band is deep holds such a square
    set parts {}
    foreach run [merge $filled] {
        lassign $run a b
        if {$b - $a < $depth} continue
        set a [expr {max($a, $e1)}]
        set b [expr {min($b, $e2)}]
        if {$b > $a} { lappend parts [list $a $b] }
    }
    return $parts
}

# Breaches across x of each rule {name width run space}: dict name -> list of {gap run x y} in nm,
# x y the middle of the gap. The caller turns the boxes for the other axis.
proc ::kitrules::spacing_x {boxes rules} {
    set index [bins $boxes]
    set high [edges $boxes $index high]
    set low [edges $boxes $index low]
    set breaches [dict create]
    foreach {name width run space} $rules { dict set breaches $name {} }
    set widest [tcl::mathfunc::max {*}[lmap {name width run space} $rules {set space}]]
    set lows [lsort -integer [dict keys $low]]
    dict for {xe parts} $high {
        foreach xf $lows {
            set gap [expr {$xf - $xe}]
            if {$gap <= 0} continue
            if {$gap >= $widest} break
            foreach part $parts {
                foreach other [dict get $low $xf] {
                    set a [expr {max([lindex $part 0], [lindex $other 0])}]
                    set b [expr {min([lindex $part 1], [lindex $other 1])}]
                    if {$b <= $a} continue

                    # skip a gap that other metal fills
                    set shielded 0
                    foreach box [near $boxes $index $xe $xf] {
                        lassign $box x1 y1 x2 y2
                        if {$x1 < $xf && $x2 > $xe && $y1 < $b && $y2 > $a} { set shielded 1; break }
                    }
                    if {$shielded} continue

                    # either side wide over more than the run
                    foreach {name width run space} $rules {
                        if {$gap >= $space || $b - $a <= $run} continue
                        set wide [concat [wide_parts $boxes $index $xe high $width [list $a $b]] \
                            [wide_parts $boxes $index $xf low $width [list $a $b]]]
                        foreach part2 $wide {
                            lassign $part2 c d
                            if {$d - $c > $run} {
                                dict lappend breaches $name [list $gap [expr {$d - $c}] [expr {($xe + $xf) / 2.0}] [expr {($c + $d) / 2.0}]]
                            }
                        }
                    }
                }
            }
        }
    }
    dict for {name found} $breaches { dict set breaches $name [lsort -unique $found] }
    return $breaches
}

# Breaches across x and across y: dict name -> list of {gap run x y} in nm.
proc ::kitrules::spacing {boxes rules} {
    set breaches [spacing_x $boxes $rules]
    set turned [lmap box $boxes { lassign $box x1 y1 x2 y2; list $y1 $x1 $y2 $x2 }]
    dict for {name found} [spacing_x $turned $rules] {
        foreach breach $found {
            lassign $breach gap length y x
            dict lappend breaches $name [list $gap $length $x $y]
        }
    }
    return $breaches
}

proc ::kitrules::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# Check a layout file: prints the measurements, returns 0 if both rules are met, else 1.
proc ::kitrules::check {file} {
    variable spacing_rules
    variable lu_distance
    puts "kit_rules: reading $file"
    set layout [read_mag $file]
    set failed {}

    # LU.b
    set lu [lu_b $layout]
    dict with lu {
        puts "kit_rules: LU.b: $nplus N+ boxes outside NWell, $ties contacted substrate-tie boxes"
        switch -- $verdict {
            none { puts "kit_rules: LU.b: no N+ area outside NWell" }
            default {
                if {$worst eq "Inf"} {
                    puts "kit_rules: LU.b: no contacted substrate tie for the N+ area"
                } else {
                    puts "kit_rules: LU.b: farthest N+ point [um $worst] um from a tie, at ([um $x], [um $y])\
                        (sampled every [um $::kitrules::lu_step] um, to within [um $bound] um; limit [um $lu_distance] um): $verdict"
                }
            }
        }
        if {$verdict in {breach undecided}} { lappend failed LU.b }
    }

    # wide-metal spacing, layer by layer
    foreach layer {metal1 metal2 metal3 metal4 metal5 metal7} {
        set rules {}
        foreach {rule on width run space} $spacing_rules {
            if {$on eq $layer} { lappend rules $rule $width $run $space }
        }
        set boxes [expr {[dict exists $layout $layer] ? [dict get $layout $layer] : {}}]
        set breaches [spacing $boxes $rules]
        foreach {rule width run space} $rules {
            set found [dict get $breaches $rule]
            puts "kit_rules: $rule ($layer wider than [um $width] um, run above [um $run] um, space at least\
                [um $space] um): [llength $found] breaches"
            foreach breach [lrange [lsort -real -index 0 $found] 0 9] {
                lassign $breach gap length x y
                puts "kit_rules:   $rule space [um $gap] um over [um $length] um at ([um $x], [um $y])"
            }
            if {[llength $found]} { lappend failed $rule }
        }
    }

    if {[llength $failed]} {
        puts "kit_rules: FAIL ([join $failed {, }])"
        return 1
    }
    puts "kit_rules: PASS"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh scripts/kit_rules.tcl LAYOUT.mag"
        exit 1
    }
    if {[catch {::kitrules::check [lindex $::argv 0]} status]} {
        puts "kit_rules: FAIL (cannot run: $status)"
        exit 1
    }
    exit $status
}
