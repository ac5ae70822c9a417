#!/usr/bin/env tclsh
# bod_ladder_array schematic writer

# Unit sizes (um) and counts
set nmos_w 2.4
set nmos_l 9.7
set pmos_w 0.8
set pmos_l 5.1
set leg_units 22
set series_units 11
set lsb_units 1
set bits 6
set rows 16

namespace eval sch {
    variable lines {}
    variable label 0
    variable devices 0
    variable out xschem/bod_ladder_array.sch
}

proc sch::number {value digits} {
    string trimright [string trimright [format %.${digits}f $value] 0] .
}

# Junction areas and perimeters of a single finger: 0.29 um of diffusion on each side
proc sch::junction {w} {
    set a [number [expr {$w * 0.29}] 3]
    set p [number [expr {2 * ($w + 0.29)}] 2]
    return "as=${a}p ad=${a}p ps=${p}u pd=${p}u"
}

proc sch::emit {line} {
    variable lines
    lappend lines $line
}

# Right-hand pins are flipped so that their names read away from the device.
proc sch::pin {x y net {flip 1}} {
    variable label
    incr label
    emit "C {lab_pin.sym} $x $y 0 $flip {name=l$label lab=$net}"
}

proc sch::note {x y text {size 0.2}} {
    emit "T {$text} $x $y 0 0 $size $size {}"
}

# One MOS with its four pins; type is n or p, sizes in um.
proc sch::device {name type x y w l d g s b} {
    variable devices
    incr devices
    set sym [expr {$type eq "p" ? "phv.sym" : "nhv.sym"}]
    emit "C {$sym} $x $y 0 0 {name=$name w=${w}u l=${l}u ng=1 m=1 [junction $w]}"
    pin [expr {$x + 20}] [expr {$y - 30}] $d
    pin [expr {$x - 20}] $y $g 0
    pin [expr {$x + 20}] [expr {$y + 30}] $s
    pin [expr {$x + 40}] $y $b
}

# A column of NMOS units in series from top to bottom, every gate on LIN
proc sch::chain {name inner x top bottom count text} {
    note [expr {$x - 40}] -1100 $text
    set d $top
    for {set i 1} {$i <= $count} {incr i} {
        set s [expr {$i == $count ? $bottom : "${inner}_$i"}]
        device ${name}_$i n $x [expr {-1100 + 100 * $i}] $::nmos_w $::nmos_l $d LIN $s VSS
        set d $s
    }
}

# PMOS units in parallel from a foot, in columns of rows; returns the next free column
proc sch::switch {name x drain gate foot count text} {
    note [expr {$x - 40}] 1300 $text
    for {set i 0} {$i < $count} {incr i} {
        set column [expr {$x + 700 * ($i / $::rows)}]
        set y [expr {1400 + 100 * ($i % $::rows)}]
        device ${name}_[expr {$i + 1}] p $column $y $::pmos_w $::pmos_l $drain $gate $foot LIN
    }
    return [expr {$x + 700 * (($count + $::rows - 1) / $::rows)}]
}

# Header and ports
sch::emit "v {xschem version=3.4.7 file_version=1.2}"
foreach k {G K V S E} {
    sch::emit "$k {}"
}
set ports {iopin LIN}
for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {
    lappend ports ipin D$b
}
for {set b [expr {$bits - 1}]} {$b >= 0} {incr b -1} {
    lappend ports ipin DB$b
}
lappend ports iopin OUT iopin DUMP iopin VAON iopin VSS
set y -1400
set n 0
foreach {sym net} $ports {
    sch::emit "C {$sym.sym} -800 $y 0 0 {name=p[incr n] lab=$net}"
    incr y 30
}

# Title
sch::note -800 -1800 "bod_ladder_array: M-2M ladder and steering pairs" 0.3
sch::note -800 -1765 "Typed out by scripts/bod_ladder_array_sch.tcl; edit the script, not this file." 0.15
sch::note -800 -700 "No wire loads here: the extraction of the drawn array gives every net its capacitance."

# Ladder legs and series elements
set msb [expr {$bits - 1}]
set x 0
for {set b $msb} {$b >= 0} {incr b -1} {
    set k [expr {$msb - $b}]
    set node [expr {$k == 0 ? "LIN" : "N$k"}]
    sch::chain MNL$b L$b $x $node F$b $leg_units "bit $b leg"
    incr x 400
    if {$b > 0} {
        set next N[expr {$k + 1}]
        sch::chain MNS$k S$k $x $node $next $series_units "series element $k"
        incr x 400
    }
}
sch::chain MNT T $x N$msb FT $leg_units "terminator leg"

# Steering pairs
sch::note 0 1220 "steering pairs, wells at LIN" 0.25
set x 0
for {set b $msb} {$b >= 0} {incr b -1} {
    set count [expr {$lsb_units << $b}]
    set x [sch::switch MP${b}O $x OUT DB$b F$b $count "bit $b OUT switch"]
    set x [sch::switch MP${b}D $x DUMP D$b F$b $count "bit $b DUMP switch"]
}
sch::switch MPT $x DUMP VSS FT $lsb_units "terminator switch, always on"

# Write the file
if {$argc > 0} {
    set sch::out [lindex $argv 0]
}
set f [open $sch::out w]
puts $f [join $sch::lines \n]
close $f
puts "bod_ladder_array_sch: wrote $sch::out ($sch::devices devices, [llength $sch::lines] lines)"
