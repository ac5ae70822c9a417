#!/usr/bin/env tclsh
# bod_comp schematic writer

namespace eval sch {
    variable lines {}
    variable label 0
    variable devices 0
    variable out xschem/bod_comp.sch
}

# Junction areas and perimeters of one device: 0.29 um of diffusion beside each finger; with two
# fingers the outer strips are the source and the shared middle strip the drain.
proc sch::junction {w ng} {
    set f [expr {double($w) / $ng}]
    if {$ng == 1} {
        set a [expr {$f * 0.29}]
        set p [expr {2 * ($f + 0.29)}]
        return [format "as=%.3fp ad=%.3fp ps=%.2fu pd=%.2fu" $a $a $p $p]
    }
    set ad [expr {$f * 0.29}]
    set pd [expr {2 * ($f + 0.29)}]
    return [format "as=%.3fp ad=%.3fp ps=%.2fu pd=%.2fu" [expr {2 * $ad}] $ad [expr {2 * $pd}] $pd]
}

proc sch::emit {line} {
    variable lines
    lappend lines $line
}

proc sch::pin {x y net} {
    variable label
    incr label
    emit "C {lab_pin.sym} $x $y 0 0 {name=l$label lab=$net}"
}

proc sch::note {x y text {size 0.12}} {
    emit "T {$text} $x $y 0 0 $size $size {}"
}

# One MOS with its four pins; type is n or p, sizes in um.
proc sch::device {name type x y w l ng d g s b {text ""}} {
    variable devices
    incr devices
    set sym [expr {$type eq "p" ? "phv.sym" : "nhv.sym"}]
    emit "C {$sym} $x $y 0 0 {name=$name w=${w}u l=${l}u ng=$ng m=1 [junction $w $ng]}"
    pin [expr {$x + 20}] [expr {$y - 30}] $d
    pin [expr {$x - 20}] $y $g
    pin [expr {$x + 20}] [expr {$y + 30}] $s
    pin [expr {$x + 40}] $y $b
    if {$text ne ""} {
        note [expr {$x - 20}] [expr {$y + 45}] $text
    }
}

# Four series NMOS units of w/10u from top to bottom, one gate; the note goes beside the first.
proc sch::stack {prefix x y w ng top gate bottom inner text} {
    for {set i 1} {$i <= 4} {incr i} {
        set d [expr {$i == 1 ? $top : "$inner[expr {$i - 1}]"}]
        set s [expr {$i == 4 ? $bottom : "$inner$i"}]
        device $prefix$i n $x $y $w 10 $ng $d $gate $s VSS [expr {$i == 1 ? $text : ""}]
        incr x 260
    }
    return $x
}

proc sch::wire {name x y net c text} {
    emit "C {sg13g2_pr/cap_cpara.sym} $x $y 0 0 {name=$name model=cparasitic C=$c spiceprefix=X}"
    pin $x [expr {$y - 30}] $net
    pin $x [expr {$y + 30}] VSS
    if {$text ne ""} {
        note [expr {$x - 20}] [expr {$y + 45}] $text
    }
}

# Header and ports
sch::emit "v {xschem version=3.4.7 file_version=1.2}"
foreach k {G K V S E} {
    sch::emit "$k {}"
}
set y -400
set n 0
foreach {sym net} {iopin VAON iopin VSS ipin PB ipin INP ipin INN ipin HYST opin OUT} {
    sch::emit "C {$sym.sym} -400 $y 0 0 {name=p[incr n] lab=$net}"
    incr y 30
}
sch::note -400 -560 "bod_comp: two-stage comparator" 0.3
sch::note -400 -525 "Typed out by scripts/bod_comp_sch.tcl; edit the script, not this file." 0.15

# Input stage
sch::note -20 -80 "input stage" 0.2
sch::device MT1 p 0 0 2 8 1 TAIL PB VAON VAON "tail, two PB units"
sch::device MT2 p 260 0 2 8 1 TAIL PB VAON VAON
sch::device M1 p 520 0 20 2 2 A INP TAIL TAIL "input pair"
sch::device M2 p 780 0 20 2 2 B INN TAIL TAIL

# Loads
sch::note -20 120 "diode loads" 0.2
set x [sch::stack MLA 0 200 1 1 A A VSS la "load A"]
sch::stack MLB $x 200 1 1 B B VSS lb "load B"

# Hysteresis pair and its switches
sch::note -20 320 "hysteresis pair" 0.2
set x [sch::stack MXB 0 400 0.8 1 XBD A VSS xb "B side, wider than the A side: some 15 mV of PTAT hysteresis at the rail at 27 C, loop gain below 1, and strong enough to hold COMP low through a 10 us VAON ramp at ff_hot"]
set x [sch::stack MXA $x 400 0.5 1 XAD B VSS xa "A side"]
sch::device MSB n $x 400 0.5 0.45 1 B HYST XBD VSS "Switches sit at the drains and are small, so turning on moves A and B only toward the held decision."
sch::device MSA n [expr {$x + 260}] 400 0.5 0.45 1 A HYST XAD VSS

# Second stage
sch::note -20 520 "second stage" 0.2
set x [sch::stack ME 0 600 1 1 E B VSS e "load B copy"]
sch::stack MF $x 600 2 2 OUT A VSS f "twice load A"
sch::device MP1 p 0 800 2 8 1 E E p1 VAON "PMOS diode"
sch::device MP2 p 260 800 2 8 1 p1 E VAON VAON
sch::device MP3 p 520 800 4 8 2 OUT E p3 VAON "1:2 mirror"
sch::device MP4 p 780 800 4 8 2 p3 E VAON VAON

# Hysteresis current
sch::note -20 920 "hysteresis current" 0.2
sch::device MH1 p 0 1000 2 8 1 h1 PB VAON VAON "four PB units in series, IU/4"
sch::device MH2 p 260 1000 2 8 1 h2 PB h1 VAON
sch::device MH3 p 520 1000 2 8 1 h3 PB h2 VAON
sch::device MH4 p 780 1000 2 8 1 HP PB h3 VAON
sch::device MHS n 1040 1000 0.5 0.45 1 HP HYST HD VSS "on while HYST is high"
set x [sch::stack MHD 0 1200 4 1 HD HD VSS hd "diode, wide so that the copy matches to some 2 %"]
set x [sch::stack MHM $x 1200 2.8 1 HM HD VSS hm "copy at 0.7, so some 8.6 nA at tt is sunk from INP"]
sch::device MHT n $x 1200 0.5 0.45 1 INP HYST HM VSS "Sinks 0.7 IU/4 through the tap's source resistance of rhigh, a term nearly flat over temperature beside the pair's PTAT one."

# Wire loads
sch::note 1020 720 "wire loads, 0.1 fF/um" 0.2
sch::wire C1 1040 800 A 5f "A, about 50 um"
sch::wire C2 1300 800 B 5f "B, about 50 um"
sch::wire C3 1560 800 OUT 10f "OUT to bod_out, about 100 um"
sch::wire C4 1820 800 E 3f ""
sch::wire C5 2080 800 XBD 1f ""
sch::wire C6 2340 800 TAIL 3f ""
sch::wire C7 2600 800 XAD 1f ""
sch::wire C8 2860 800 HD 5f "HD, about 50 um"
sch::wire C9 3120 800 HM 1f ""
sch::wire C10 3380 800 HP 1f ""

# Write the file
if {$argc > 0} {
    set sch::out [lindex $argv 0]
}
set f [open $sch::out w]
puts $f [join $sch::lines \n]
close $f
puts "bod_comp_sch: wrote $sch::out ($sch::devices devices, [llength $sch::lines] lines)"
