# bod_ladder_array layout

drc off
cellname rename (UNNAMED) bod_ladder_array

proc rect {type x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $type
}

proc cut {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a metal2 line from a pad at (x, y) to its net's track, drawn once the channels are placed
proc stub {channel net x y} {
    lappend ::stubs [list $channel $net $x $y]
}

# ---- NMOS unit and array sizes ----
set wn 2.4
set ln 9.7
set gap 0.4
set rows 11
set pitch 3.0
set spine 2.5
set height [expr {2 * $gap + $rows * $ln + ($rows - 1) * $gap}]

# Columns left to right as {bottom net, top net}; | is a tie spine, and a dummy closes each end.
# Every column is a chain of 11 units across all 11 gate rows, so all units share one centroid in y.
# A leg (22 units) is folded into two columns mirrored about the centre column, which puts each leg's
# centroid on the array's centre. A series element (11 units) is one column and can't be split evenly,
# so the five series columns sit at the centre (S0, which sets the MSB's split, exactly on it), where a
# gradient moves them least. Every column has the same end units, so the edge rows cancel in the ratios.
set columns {
    {N5 JT} {N5 J0} {J1 N4} {N3 J2} {J3 N2} |
    {N1 J4} {LIN J5} {N3 N4} {N1 N2} {N1 LIN} {N3 N2} {N5 N4} {F5 J5} {F4 J4} |
    {J3 F3} {F2 J2} {J1 F1} {F0 J0} {FT JT}
}

# ---- PMOS pair sizes ----
set wp 0.8
set lp 5.1
set slot 1.8
set pair [expr {3 * $gap + 2 * $lp}]

# Bit of a PMOS slot. Slot (row, column) and (1 - row, 31 - column) hold the same bit, and a ruler
# sequence spreads each bit along the row, so bits 5 to 1 share the array's centre; bit 0 and the
# terminator, one slot each, sit side by side at it.
proc bit {row column} {
    if {$row == 1} { set column [expr {31 - $column}] }
    set position [expr {($column + 16) % 32 + 1}]
    set zeros 0
    while {$position % 2 == 0} { set position [expr {$position / 2}]; incr zeros }
    if {$zeros == 5} { return [expr {$row == 0 ? 0 : "T"}] }
    return [expr {5 - $zeros}]
}

# ---- channel contents ----
set stubs {}
set track 0.6

# gather the nets of each channel before placing anything
set order(T) {}
set order(B1) {}
foreach column $columns {
    if {$column eq "|"} continue
    lassign $column bottom top
    lappend order(B1) $bottom
    lappend order(T) $top
}
lappend order(T) LIN VSS
lappend order(B1) LIN
set order(T) [lsort -unique $order(T)]
set order(B1) [lsort -unique $order(B1)]
foreach row {0 1} {
    set above($row) {}
    set below($row) {}
    for {set column 0} {$column < 32} {incr column} {
        set b [bit $row $column]
        lappend above($row) F$b
        if {$b ne "T"} { lappend above($row) DB$b; lappend below($row) D$b } else { lappend below($row) VSS }
    }
    set above($row) [lsort -unique $above($row)]
    set below($row) [lsort -unique $below($row)]
}
set order(B2) $above(0)
set order(M) [concat $below(0) - - - $above(1)]
set order(C) $below(1)

# ---- vertical plan (y = 0 at the NMOS columns' foot) ----
proc tracky {channel net} {
    set index [lsearch -exact $::order($channel) $net]
    return [expr {$::first($channel) + $::step($channel) * $index * $::track}]
}
set first(T) [expr {$height + 1.2}]
set step(T) 1
set first(B1) -1.2
set step(B1) -1
set first(B2) [expr {[tracky B1 [lindex $order(B1) end]] - $track}]
set step(B2) -1
set tapy(0) [expr {[tracky B2 [lindex $order(B2) end]] - 1.2}]
set rowy(0) [expr {$tapy(0) - 1.4 - $pair}]
set first(M) [expr {$rowy(0) - 1.2}]
set step(M) -1
set tapy(1) [expr {[tracky M [lindex $below(0) end]] - 2 * $track}]
set rowy(1) [expr {[tracky M [lindex $order(M) end]] - 1.2 - $pair}]
set tapy(2) [expr {$rowy(1) - 1.4}]
set first(C) [expr {$tapy(2) - 1.2}]
set step(C) -1

# ---- NMOS columns and poly stripes ----
proc ncolumn {x bottom top} {
    global wn ln gap rows height
    rect hvndiff $x 0 [expr {$x + $wn}] $height
    foreach {y net} [list 0.21 $bottom [expr {$height - 0.21}] $top] sign {-1 1} {
        rect hvndc [expr {$x + 0.12}] [expr {$y - 0.08}] [expr {$x + $wn - 0.12}] [expr {$y + 0.08}]
        rect metal1 [expr {$x + 0.07}] [expr {$y - 0.13}] [expr {$x + $wn - 0.07}] [expr {$y + 0.13}]
        set centre [expr {$x + $wn / 2}]
        set end [expr {$y + $sign * 1.1}]
        rect metal1 [expr {$centre - 0.25}] [expr {min($y, $end)}] [expr {$centre + 0.25}] [expr {max($y, $end)}]
        set via [expr {$end - $sign * 0.2}]
        cut via1 $centre $via
        stub [expr {$sign < 0 ? "B1" : "T"}] $net $centre $via
    }
}

# place a dummy column shorted to VSS: every diffusion contacted, gates on VSS, with its substrate tie
proc dummy {x side} {
    global wn ln gap rows height
    rect hvndiff $x 0 [expr {$x + $wn}] $height
    set inner [expr {$side < 0 ? $x + $wn : $x}]
    set outer [expr {$side < 0 ? $x : $x + $wn}]
    for {set k 0} {$k <= $rows} {incr k} {
        set y [expr {$k == $rows ? $height - 0.21 : ($k == 0 ? 0.21 : $k * ($ln + $gap) + $gap / 2)}]
        rect hvndc [expr {$x + 0.12}] [expr {$y - 0.08}] [expr {$x + $wn - 0.12}] [expr {$y + 0.08}]
    }
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$gap + $k * ($ln + $gap)}]
        rect poly [expr {min($inner - $side * 0.24, $outer + $side * 0.44)}] $y \
            [expr {max($inner - $side * 0.24, $outer + $side * 0.44)}] [expr {$y + $ln}]
        set pc [expr {$outer + $side * 0.29}]
        rect pc [expr {$pc - 0.08}] [expr {$y + $ln / 2 - 0.08}] [expr {$pc + 0.08}] [expr {$y + $ln / 2 + 0.08}]
    }
    set tie [expr {$outer + $side * 1.64}]
    rect hvpsd [expr {$tie - 0.2}] 0 [expr {$tie + 0.2}] $height
    rect hvpsc [expr {$tie - 0.08}] 0.2 [expr {$tie + 0.08}] [expr {$height - 0.2}]
    set left [expr {min($inner, $tie + $side * 0.15)}]
    set right [expr {max($inner, $tie + $side * 0.15)}]
    rect metal1 $left 0.08 $right [expr {$height + 0.9}]
    cut via1 $tie [expr {$height + 0.7}]
    stub T VSS $tie [expr {$height + 0.7}]
    return [expr {$tie + $side * 0.2}]
}

# place a tie spine: LIN straps on both poly ends, a substrate tie between them
proc tiespine {a} {
    global height spine
    foreach strap [list [expr {$a + 0.29}] [expr {$a + $spine - 0.29}]] {
        rect metal1 [expr {$strap - 0.15}] -0.9 [expr {$strap + 0.15}] [expr {$height + 0.9}]
        foreach y [list -0.7 [expr {$height + 0.7}]] channel {B1 T} {
            cut via1 $strap $y
            stub $channel LIN $strap $y
        }
    }
    set tie [expr {$a + $spine / 2}]
    rect hvpsd [expr {$tie - 0.2}] 0 [expr {$tie + 0.2}] $height
    rect hvpsc [expr {$tie - 0.08}] 0.2 [expr {$tie + 0.08}] [expr {$height - 0.2}]
    rect metal1 [expr {$tie - 0.15}] 0.08 [expr {$tie + 0.15}] [expr {$height + 0.9}]
    cut via1 $tie [expr {$height + 0.7}]
    stub T VSS $tie [expr {$height + 0.7}]
}

# lay the columns out in groups between spines
set x 0.0
set nleft [dummy $x -1]
set x [expr {$x + $pitch}]
set groups {}
set start $x
foreach column $columns {
    if {$column eq "|"} {
        lappend groups [list $start [expr {$x - $pitch + $wn}]]
        tiespine [expr {$x - $pitch + $wn}]
        set x [expr {$x - $pitch + $wn + $spine}]
        set start $x
        continue
    }
    ncolumn $x {*}$column
    set x [expr {$x + $pitch}]
}
lappend groups [list $start [expr {$x - $pitch + $wn}]]
set nright [dummy $x 1]
set centre [expr {($x + $wn) / 2}]

# draw the LIN gate stripes, contacted at each spine
foreach group $groups index {0 1 2} {
    lassign $group from to
    set left [expr {$index == 0 ? $from - 0.18 : $from - 0.44}]
    set right [expr {$index == 2 ? $to + 0.18 : $to + 0.44}]
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$gap + $k * ($ln + $gap)}]
        rect poly $left $y $right [expr {$y + $ln}]
        foreach end [list [expr {$from - 0.29}] [expr {$to + 0.29}]] edge [list [expr {$index > 0}] [expr {$index < 2}]] {
            if {$edge} { rect pc [expr {$end - 0.08}] [expr {$y + $ln / 2 - 0.08}] [expr {$end + 0.08}] [expr {$y + $ln / 2 + 0.08}] }
        }
    }
}

# ---- PMOS steering pairs ----
# draw one pair (kind pair, T for the terminator's single unit, dummy); y0 is the row's foot
proc ppair {x y0 kind b up down} {
    global wp lp gap pair
    set top [expr {$kind eq "T" ? $y0 + 2 * $gap + $lp : $y0 + $pair}]
    rect hvpdiff $x $y0 [expr {$x + $wp}] $top
    set mid [expr {$y0 + 1.5 * $gap + $lp}]
    set gates [list [expr {$y0 + $gap}]]
    if {$kind ne "T"} { lappend gates [expr {$mid + $gap / 2}] }
    foreach y $gates {
        rect poly [expr {$x - 0.18}] $y [expr {$x + 1.185}] [expr {$y + $lp}]
        set yc [expr {$y + $lp / 2}]
        rect pc [expr {$x + 0.955}] [expr {$yc - 0.08}] [expr {$x + 1.115}] [expr {$yc + 0.08}]
        rect metal1 [expr {$x + 0.885}] [expr {$yc - 0.15}] [expr {$x + 1.185}] [expr {$yc + 0.15}]
    }
    set ends [list [expr {$y0 + 0.21}]]
    if {$kind ne "T"} { lappend ends [expr {$y0 + $pair - 0.21}] }
    foreach y $ends { rect hvpdc [expr {$x + 0.07}] [expr {$y - 0.08}] [expr {$x + 0.73}] [expr {$y + 0.08}] }
    if {$kind eq "dummy"} {
        rect hvpdc [expr {$x + 0.07}] [expr {$mid - 0.08}] [expr {$x + 0.73}] [expr {$mid + 0.08}]
        rect metal1 [expr {$x + 0.02}] [expr {$y0 + 0.08}] [expr {$x + 1.185}] [expr {$y0 + $pair - 0.08}]
        return
    }
    rect hvpdc [expr {$x + 0.32}] [expr {$mid - 0.08}] [expr {$x + 0.48}] [expr {$mid + 0.08}]
    rect metal1 [expr {$x + 0.25}] [expr {$mid - 0.15}] [expr {$x + 0.55}] [expr {$mid + 0.15}]
    cut via1 [expr {$x + 0.4}] $mid
    stub $up F$b [expr {$x + 0.4}] $mid
    set lower [expr {$y0 + $gap + $lp / 2}]
    cut via1 [expr {$x + 1.035}] $lower
    stub $down [expr {$kind eq "T" ? "VSS" : "D$b"}] [expr {$x + 1.035}] $lower
    if {$kind ne "T"} {
        set upper [expr {$mid + $gap / 2 + $lp / 2}]
        cut via1 [expr {$x + 1.035}] $upper
        stub $up DB$b [expr {$x + 1.035}] $upper
    }
}

set s0 [expr {$centre - (31 * $slot + $wp) / 2}]
set lane(OUT) [expr {$s0 - 1.4}]
set lane(DUMP) [expr {$s0 + 31 * $slot + 1.95}]
set pleft [expr {$s0 - 3.0}]
set pright [expr {$s0 + 31 * $slot + 3.0}]
foreach row {0 1} up {B2 M} down {M C} {
    set y0 $rowy($row)
    for {set column 0} {$column < 32} {incr column} {
        set b [bit $row $column]
        ppair [expr {$s0 + $column * $slot}] $y0 [expr {$b eq "T" ? "T" : "pair"}] $b $up $down
    }
    ppair $pleft $y0 dummy - {} {}
    ppair $pright $y0 dummy - {} {}
    # join the rows' drain strips through the lanes at each end
    foreach net {OUT DUMP} y [list [expr {$y0 + $pair - 0.21}] [expr {$y0 + 0.21}]] {
        set from [expr {$net eq "OUT" ? $lane(OUT) - 0.15 : $s0 + 0.02}]
        set to [expr {$net eq "OUT" ? $s0 + 31 * $slot + 0.78 : $lane(DUMP) + 0.15}]
        rect metal1 $from [expr {$y - 0.13}] $to [expr {$y + 0.13}]
        rect metal1 [expr {$lane($net) - 0.15}] [expr {$y - 0.15}] [expr {$lane($net) + 0.15}] [expr {$y + 0.15}]
        cut via1 $lane($net) $y
        set strip($net,$row) $y
    }
}
foreach net {OUT DUMP} {
    rect metal2 [expr {$lane($net) - 0.15}] [expr {$strip($net,1) - 0.15}] [expr {$lane($net) + 0.15}] [expr {$strip($net,0) + 0.15}]
}

# ---- side verticals and joiners ----
set xlin [expr {min($nleft, $pleft) - 1.0}]
set xvss(left) [expr {$xlin - 1.0}]
set xjoin [expr {max($nright, $pright + 1.185) + 1.0}]

# wrap the PMOS rows in the LIN well with a tie strip above, between and below them
set wellx1 [expr {$pleft - 1.8}]
set wellx2 [expr {$pright + 2.2}]
rect nwell $wellx1 [expr {$tapy(2) - 1.2}] $wellx2 [expr {$tapy(0) + 1.2}]
foreach i {0 1 2} {
    rect hvnsd [expr {$wellx1 + 1.0}] [expr {$tapy($i) - 0.2}] [expr {$wellx2 - 1.0}] [expr {$tapy($i) + 0.2}]
    rect hvnsc [expr {$wellx1 + 1.2}] [expr {$tapy($i) - 0.08}] [expr {$wellx2 - 1.2}] [expr {$tapy($i) + 0.08}]
    rect metal1 [expr {$xlin - 0.15}] [expr {$tapy($i) - 0.15}] [expr {$wellx2 - 1.15}] [expr {$tapy($i) + 0.15}]
    cut via1 $xlin $tapy($i)
}
rect metal2 [expr {$xlin - 0.15}] [expr {$tapy(2) - 0.15}] [expr {$xlin + 0.15}] [expr {[tracky T LIN] + 0.15}]
foreach channel {T B1} { cut via2 $xlin [tracky $channel LIN] }

# join every net that runs in more than one channel by a metal2 line right of the array
set joined {}
foreach channel {T B1 B2 M C} {
    foreach net $order($channel) { if {$net ne "-"} { dict lappend reach $net $channel } }
}
set k 0
dict for {net channels} $reach {
    if {$net in {LIN VSS} || [llength $channels] < 2} continue
    set xj [expr {$xjoin + $k * $track}]
    set ys {}
    foreach channel $channels {
        lappend ys [tracky $channel $net]
        cut via2 $xj [tracky $channel $net]
    }
    rect metal2 [expr {$xj - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$xj + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    set reachx($net) $xj
    incr k
}
set xvss(right) [expr {$xjoin + $k * $track + 0.6}]

# VSS lines at both sides for the VSS tracks
foreach side {left right} {
    set xv $xvss($side)
    rect metal2 [expr {$xv - 0.15}] [expr {[tracky C VSS] - 0.15}] [expr {$xv + 0.15}] [expr {[tracky T VSS] + 0.15}]
    foreach channel {T C} { cut via2 $xv [tracky $channel VSS] }
}

# dummy pairs tied to their well (LIN) at the nearest tie strip: no bias on their junctions, and no
# PMOS diffusion on VSS, to which Magic's extraction would give the area of every substrate tie
foreach x [list $pleft $pright] {
    foreach row {0 1} tie {0 2} {
        set edge [expr {$row == 0 ? $rowy(0) + $pair - 0.08 : $rowy(1) + 0.08}]
        rect metal1 [expr {$x + 0.02}] [expr {min($edge, $tapy($tie))}] [expr {$x + 0.73}] [expr {max($edge, $tapy($tie))}]
    }
}

# ---- channels: stubs and tracks ----
foreach entry $stubs {
    lassign $entry channel net x y
    set yt [tracky $channel $net]
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}]
    cut via2 $x $yt
    lappend spanx($channel,$net) $x
}
foreach channel {T B1 B2 M C} {
    foreach net $order($channel) {
        if {$net eq "-"} continue
        set xs $spanx($channel,$net)
        lappend xs [expr {[tcl::mathfunc::min {*}$xs] + 0.6}]
        if {[info exists reachx($net)]} { lappend xs $reachx($net) }
        if {$net eq "LIN"} { lappend xs $xlin }
        if {$net eq "VSS"} { lappend xs $xvss(left) $xvss(right) }
        set yt [tracky $channel $net]
        rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$yt - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$yt + 0.15}]
    }
}

# ---- ports, in the schematic's order ----
set vaony [expr {[tracky C [lindex $order(C) end]] - 1.2}]
rect metal3 $xvss(left) [expr {$vaony - 0.15}] [expr {$xvss(left) + 2.0}] [expr {$vaony + 0.15}]
set index 0
foreach port {LIN D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0 OUT DUMP VAON VSS} {
    switch -glob $port {
        LIN { set at [list [expr {$xlin + 0.5}] [tracky T $port] metal3] }
        VSS { set at [list [expr {$xvss(left) + 0.5}] [tracky T $port] metal3] }
        D? { set at [list [expr {[tcl::mathfunc::min {*}$spanx(M,$port)] + 0.4}] [tracky M $port] metal3] }
        DB? { set at [list [expr {[tcl::mathfunc::min {*}$spanx(B2,$port)] + 0.4}] [tracky B2 $port] metal3] }
        OUT - DUMP { set at [list [expr {$s0 + 1.3}] $strip($port,0) metal1] }
        VAON { set at [list [expr {$xvss(left) + 1.0}] $vaony metal3] }
    }
    lassign $at px py layer
    box values [format %.3f $px] [format %.3f $py] [format %.3f $px] [format %.3f $py]
    label $port c $layer
    port make [incr index]
}

select top cell
puts "bod_ladder_array: [box values] (um)"
file mkdir build/layout
cd build/layout
save bod_ladder_array
gds write bod_ladder_array.gds
quit -noprompt
