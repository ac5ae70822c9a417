# Bench decks on a known stand-in

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
set standin [file join $here cases standin_guetrim.spice]
set workdir [file join $root build tests benches_standin]
file delete -force $workdir
file mkdir $workdir

# Write the stand-in with its parameters set; return its path.
proc standin_file {dir params} {
    set f [open $::standin]; set text [read $f]; close $f
    set line ".param sioff = [dict get $params sioff] silsb = [dict get $params silsb]"
    append line " sihyst = [dict get $params sihyst] sikbad = [dict get $params sikbad]"
    append line " sibad = [expr {[dict exists $params sibad] ? [dict get $params sibad] : 2}]"
    append line " sitau = [expr {[dict exists $params sitau] ? [dict get $params sitau] : {1u}}]"
    if {![regsub -line {^\.param sioff = .*$} $text $line text]} { error "stand-in has no .param line" }
    set path [file join $dir standin.spice]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# Apply mutations {from to ...} to a text; each must match exactly once.
proc mutate {text mutations} {
    foreach {from to} $mutations {
        set n [llength [regexp -all -inline -indices -- [regsub -all {[][\\$^.*+?(){}|]} $from {\\&}] $text]]
        if {$n != 1} { error "mutation '$from' matches $n times" }
        set text [string map [list $from $to] $text]
    }
    return $text
}

# Figures a run printed as "name = number"; the last of each name counts.
proc figures {log} {
    set out [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
            && [string is double -strict $value]} {
            dict set out $name $value
        }
    }
    return $out
}

# Run a plain deck of benches/ on the stand-in, as signoff would at 27 C and vdd = 3.3 V.
proc run_deck {name params {mutations {}}} {
    set dir [file join $::workdir $name-[clock clicks]]
    file mkdir $dir
    set sp [standin_file $dir $params]
    set f [open [file join $::root benches $name.sp]]; set text [read $f]; close $f
    set text [mutate $text $mutations]
    set text [string map [list {$ROOT/spice/guetrim.spice} $sp {$ROOT} $::root] $text]
    set lines [split $text \n]
    set text [join [linsert $lines 1 ".param vdd = 3.3 vcore = 1.2" ".temp 27"] \n]
    set deck [file join $dir $name.sp]
    set f [open $deck w]; puts $f $text; close $f
    puts "  running $name on the stand-in ($params)"
    catch {exec ngspice -b $deck 2>@1} log
    return [figures $log]
}

# The stand-in has no devices to probe: its currents are node voltages.
set standin_probes {{@n.xdut.xref.xm1.nsg13_hv_nmos[ids] @n.xdut.xctl.xmpir1.nsg13_hv_pmos[ids]
        @n.xdut.xctl.xmpir2.nsg13_hv_pmos[ids]} {v(xdut.iref) v(xdut.ir1) v(xdut.ir2)}}

# Run a script of scripts/ (with static.tcl beside it) on the stand-in, at temp and vdd; the
# mutations apply to the script, static_mutations to static.tcl.
proc run_script {name params temp vdd {mutations {}} {static_mutations {}}} {
    set dir [file join $::workdir $name-[clock clicks]]
    file mkdir [file join $dir benches] [file join $dir spice] [file join $dir run]
    foreach inc {fixture.inc code.inc} {
        file copy [file join $::root benches $inc] [file join $dir benches $inc]
    }
    file rename [standin_file $dir $params] [file join $dir spice guetrim.spice]
    set f [open [file join $dir header.spice] w]
    puts $f ".param vdd = $vdd vcore = 1.2\n.temp $temp"
    close $f
    close [open [file join $dir cells.spice] w]
    set f [open [file join $::root scripts $name.tcl]]; set text [read $f]; close $f
    set f [open [file join $dir $name.tcl] w]; puts $f [mutate $text $mutations]; close $f
    set f [open [file join $::root scripts static.tcl]]; set text [read $f]; close $f
    set text [mutate $text [concat $::standin_probes $static_mutations]]
    set f [open [file join $dir static.tcl] w]; puts $f $text; close $f
    puts "  running $name.tcl on the stand-in ($params, $temp C, $vdd V)"
    set saved [pwd]
    cd $dir
    foreach {k v} [list SIGNOFF_DIR [file join $dir run] SIGNOFF_HEADER [file join $dir header.spice] \
                       SIGNOFF_NETLIST [file join $dir cells.spice] SIGNOFF_TEMP $temp SIGNOFF_VDD $vdd] {
        set ::env($k) $v
    }
    catch {exec [info nameofexecutable] [file join $dir $name.tcl] 2>@1} log
    cd $saved
    return [figures $log]
}

# 1 when every expected figure is there and within its tolerance.
proc known {figs expect} {
    foreach {name value tol} $expect {
        if {![dict exists $figs $name]} { return 0 }
        if {abs([dict get $figs $name] - $value) > $tol} { return 0 }
    }
    return 1
}

set plain {sioff -7m silsb 2.344m sihyst 30m sikbad 99}
set detect_answer {trip_v 1.0730 0.0003 hyst_mv 30.0 0.5}

# ---- detect: static falling trip and release at code 32 ----
test detect-known {detect finds the stand-in's trip (1.0730 V) and hysteresis (30 mV)} -body {
    known [run_script detect $plain 27 3.3] $detect_answer
} -result 1

test detect-other {a second stand-in: trip 1.0920 V, hysteresis 22 mV} -body {
    known [run_script detect {sioff 12m silsb 2.344m sihyst 22m sikbad 99} 27 3.3] {trip_v 1.0920 0.0003 hyst_mv 22.0 0.5}
} -result 1

test detect-branch {the known answer refuses the trip read at the asserted branch's end} -body {
    known [run_script detect $plain 27 3.3 {} {{set trip [dict get $out released at]} {set trip [dict get $out asserted at]}}] $detect_answer
} -result 0

test detect-sign {the known answer refuses a swapped hysteresis sign} -body {
    known [run_script detect $plain 27 3.3 {} {{($rel - $trip) * 1000} {($trip - $rel) * 1000}}] $detect_answer
} -result 0

test detect-factor {the known answer refuses a hysteresis scaled by 2} -body {
    known [run_script detect $plain 27 3.3 {} {{($rel - $trip) * 1000} {($rel - $trip) * 2000}}] $detect_answer
} -result 0

# ---- trimrange: trips at 64 codes ----
set range_plain {sioff 0 silsb 2.344m sihyst 30m sikbad 99}
# trimrange reads each trip at 0.5 mV/us with steps of up to 1 us, so its trips lag by 0.3 to 0.5 mV
# and a difference is good to 0.5 mV
set range_answer {up_mv 75.008 0.5 down_mv 72.664 0.5 min_step_mv 2.344 0.5}
test trimrange-known {trimrange: 32 and 31 LSB of 2.344 mV, smallest step one LSB} -body {
    known [run_deck trimrange $range_plain] $range_answer
} -result 1

test trimrange-planted {a planted step back up by one LSB at code 40 -> 41 gives -2.344 mV} -body {
    known [run_deck trimrange {sioff 0 silsb 2.344m sihyst 30m sikbad 40}] \
        {up_mv 75.008 0.5 down_mv 67.976 0.5 min_step_mv -2.344 0.5}
} -result 1

test trimrange-lag {a decision 20 us late (some 6 mV of lag at 0.5 mV/us) leaves the differences as they are} -body {
    known [run_deck trimrange {sioff 0 silsb 2.344m sihyst 30m sikbad 99 sitau 20u}] $range_answer
} -result 1

test trimrange-sign {the known answer refuses steps taken the wrong way round} -body {
    known [run_deck trimrange $range_plain {{(trips[0,62] - trips[1,63])} {(trips[1,63] - trips[0,62])}}] $range_answer
} -result 0

test trimrange-factor {the known answer refuses a range scaled by 2} -body {
    known [run_deck trimrange $range_plain {{(trips[0] - trips[32])*1000} {(trips[0] - trips[32])*2000}}] $range_answer
} -result 0

test trimrange-edge {the known answer refuses trips read on DET's rising edge} -body {
    known [run_deck trimrange $range_plain {{when v(det)=0.55 fall=1} {when v(det)=0.55 rise=1}}] $range_answer
} -result 0

# A code whose trip lies out of its window (R28): 15 LSB up at code 41 puts it 32.8 mV above code
# 40's, so DET never rises 25 mV above the last trip; 80 LSB down puts it below the ramp's 0.9 V end,
# so DET never falls. Neither run may print a range or a step.
proc range_figures {figs} {
    lmap name {up_mv down_mv min_step_mv trip_k0} { expr {[dict exists $figs $name] ? $name : [continue]} }
}

test trimrange-norise {a code whose DET never rises in its window prints no figure (R28)} -body {
    range_figures [run_deck trimrange {sioff 0 silsb 2.344m sihyst 30m sikbad 40 sibad 15}]
} -result {}

test trimrange-nofall {a code whose DET never falls in its window prints no figure (R28)} -body {
    range_figures [run_deck trimrange {sioff 0 silsb 2.344m sihyst 30m sikbad 40 sibad -80}]
} -result {}

# ---- trim.tcl: the search and the trimmed trip ----
# 10 mV high at code 32: the search keeps k = 36 (37 would trip below 1.080 V with the trim offset),
# whose trip is 1.090 - 4 x 2.344 mV = 1.080624 V
set trim_plain {sioff 10m silsb 2.344m sihyst 30m sikbad 99}
set trim_answer {code_k 36 0 trip_v 1.080624 0.0003 hyst_mv 30.0 0.5}
test trim-known {trim.tcl keeps code 36 and finds trip 1.080624 V, hysteresis 30 mV} -body {
    known [run_script trim $trim_plain 70 3.6] $trim_answer
} -result 1

test trim-branch {the known answer refuses the trip read at the asserted branch's end} -body {
    known [run_script trim $trim_plain 70 3.6 {} {{set trip [dict get $out released at]} {set trip [dict get $out asserted at]}}] $trim_answer
} -result 0

test trim-sign {the known answer refuses a swapped hysteresis sign} -body {
    known [run_script trim $trim_plain 70 3.6 {} {{($rel - $trip) * 1000} {($trip - $rel) * 1000}}] $trim_answer
} -result 0

test trim-factor {the known answer refuses a hysteresis scaled by 2} -body {
    known [run_script trim $trim_plain 70 3.6 {} {{($rel - $trip) * 1000} {($rel - $trip) * 2000}}] $trim_answer
} -result 0

test mutate-missing {a mutation that no longer matches the deck fails} -body {
    mutate "abc" {{xyz} {uvw}}
} -returnCodes error -match glob -result {*matches 0 times*}

cleanupTests
