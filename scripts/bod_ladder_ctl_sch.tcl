#!/usr/bin/env tclsh
# bod_ladder_ctl schematic writer

# Sizes (W and L in um) and counts
set unit {2 8}
set trim_switch {1 2}
set inverter_p {2 0.5}
set inverter_n {1 0.5}
set input {4 0.5}
set latch {0.5 3}
set latch_start {1 3}
set trim_units 64
set rows 16
set wire_load 20f

namespace eval sch {
    variable lines {}
    variable label 0
    variable devices 0
    variable out xschem/bod_ladder_ctl.sch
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

proc sch::note {x y text {size 0.15}} {
    emit "T {$text} $x $y 0 0 $size $size {}"
}

# One MOS with its four pins; type is n or p, size is {W L} in um.
proc sch::device {name type x y size d g s b {text ""}} {
    variable devices
    incr devices
    lassign $size w l
    set sym [expr {$type eq "p" ? "phv.sym" : "nhv.sym"}]
    emit "C {$sym} $x $y 0 0 {name=$name w=${w}u l=${l}u ng=1 m=1 [junction $w]}"
    pin [expr {$x + 20}] [expr {$y - 30}] $d
    pin [expr {$x - 20}] $y $g 0
    pin [expr {$x + 20}] [expr {$y + 30}] $s
    pin [expr {$x + 40}] $y $b
    if {$text ne ""} {
        note [expr {$x + 60}] [expr {$y - 10}] $text
    }
}

# Level shifter of input in: low is pulled down while in is high, high while it is low. MNL1 drains the
# node first (the pin's D side), MNL2 the other; start sizes the latch pair that pulls low up and high down.
proc sch::shifter {suffix in x low high first title {notes {}} {start ""}} {
    if {$start eq ""} {
        set start $::latch
    }
    set second [expr {$first eq $low ? $high : $low}]
    set size1 [expr {$first eq $high ? $start : $::latch}]
    set size2 [expr {$second eq $high ? $start : $::latch}]
    note [expr {$x - 40}] -1320 $title 0.2
    set y -1200
    foreach {prefix type size d g s b step} [list \
        MPI p $::inverter_p ${in}B $in VCORE VCORE 100 \
        MNI n $::inverter_n ${in}B $in VSS VSS 150 \
        MN1 n $::input $low $in VSS VSS 100 \
        MN2 n $::input $high ${in}B VSS VSS 150 \
        MP1 p $start $low $high VAON VAON 100 \
        MP2 p $::latch $high $low VAON VAON 150 \
        MNL1 n $size1 $first $second VSS VSS 100 \
        MNL2 n $size2 $second $first VSS VSS 0] {
        set text [expr {[dict exists $notes $prefix] ? [dict get $notes $prefix] : ""}]
        device $prefix$suffix $type $x $y $size $d $g $s $b $text
        incr y $step
    }
}

proc sch::wire {name x y net text} {
    emit "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=$name model=cparasitic C=$::wire_load spiceprefix=X}"
    pin $x [expr {$y - 30}] $net 0
    pin $x [expr {$y + 30}] VSS 0
    if {$text ne ""} {
        note [expr {$x + 30}] [expr {$y - 10}] $text
    }
}

# Header and ports
sch::emit "v {xschem version=3.4.7 file_version=1.2}"
foreach k {G K V S E} {
    sch::emit "$k {}"
}
set ports {iopin VAON iopin VSS iopin VCORE ipin PB ipin NB}
foreach b {5 4 3 2 1 0} {
    lappend ports ipin T$b
}
lappend ports ipin TRIM_EN
foreach b {5 4 3 2 1 0} {
    lappend ports opin D$b
}
foreach b {5 4 3 2 1 0} {
    lappend ports opin DB$b
}
lappend ports opin LIN iopin SNK iopin DUMP
set y -1200
set n 0
foreach {sym net} $ports {
    sch::emit "C {$sym.sym} -900 $y 0 0 {name=p[incr n] lab=$net}"
    incr y 30
}

# Title
sch::note -900 -1600 "bod_ladder_ctl: ladder bias and control" 0.3
sch::note -900 -1565 "Typed out by scripts/bod_ladder_ctl_sch.tcl; edit the script, not this file."

# IR source
sch::note -40 -1100 "IR source" 0.2
sch::device MPIR1 p 0 -1000 $unit LIN PB VAON VAON
sch::device MPIR2 p 0 -900 $unit LIN PB VAON VAON

# Sink and trim offset
sch::note -40 -700 "half-scale sink" 0.2
sch::device MNSNK n 0 -600 $unit SNK NB VSS VSS
sch::note -40 -400 "trim offset sink" 0.2
sch::device MNTSW n 0 -300 $trim_switch SNK TEH TS0 VSS "offset switch"
for {set i 1} {$i <= $trim_units} {incr i} {
    set x [expr {800 * (($i - 1) / $rows)}]
    set y [expr {-200 + 100 * (($i - 1) % $rows)}]
    set s [expr {$i == $trim_units ? "VSS" : "TS$i"}]
    set text [expr {$i == 1 ? "$trim_units units in series, IU/$trim_units" : ""}]
    sch::device MNTS_$i n $x $y $unit TS[expr {$i - 1}] NB $s VSS $text
}

# DUMP clamp
sch::note -40 1400 "DUMP clamp" 0.2
sch::device MNDUMP n 0 1500 $unit DUMP DUMP VSS VSS

# Level shifters
set x 900
sch::shifter 5 T5 $x D5 DB5 D5 "bit 5 shifter, inverted" [dict create \
    MPI "VCORE inverter" \
    MN1 "inputs" \
    MP1 "Weak latch: the inputs overpower it, yet it charges the switch gates in tens of ns." \
    MNL1 "The NMOS pair makes two inverters, so one side is low even from a first power-up."]
foreach b {4 3 2 1 0} {
    incr x 700
    sch::shifter $b T$b $x DB$b D$b D$b "bit $b shifter"
}
incr x 700
sch::shifter TE TRIM_EN $x TEHB TEH TEHB "TRIM_EN shifter" [dict create \
    MP1 "MP1TE and MNL2TE are twice as wide, so the shifter powers up with TEH low (offset off)."] $latch_start

# Wire loads
sch::note -900 2060 "wire loads at 0.1 fF/um, D and DB lines about 200 um each" 0.2
set x -900
set n 0
foreach net {D5 D4 D3 D2 D1 D0 DB5 DB4 DB3 DB2 DB1 DB0} {
    sch::wire C[incr n] $x 2000 $net ""
    incr x 250
}
sch::wire C13 -900 2200 LIN "LIN, about 200 um to the array"
sch::wire C14 -600 2200 SNK "SNK, about 200 um to the tap"

# Write the file
if {$argc > 0} {
    set sch::out [lindex $argv 0]
}
set f [open $sch::out w]
puts $f [join $sch::lines \n]
close $f
puts "bod_ladder_ctl_sch: wrote $sch::out ($sch::devices devices, [llength $sch::lines] lines)"
