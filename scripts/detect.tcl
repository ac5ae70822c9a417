#!/usr/bin/env tclsh
# static falling trip and release at code 32

source [file join [file dirname [file normalize [info script]]] static.tcl]

namespace eval detect {
    # settled states of the power-up: released at 1.100 V, asserted at 1.070 V
    variable v_released 1.100
    variable v_asserted 1.070
    # coarse sweeps: down from the released state, up from the asserted one
    variable fall_to 1.020
    variable rise_to 1.160
    variable runs 0
}

# The power-up deck: VCORE at 1.2 V, then held at 1.100 V (released, snapshot at 150 us), pulled
# to 1.040 V (asserted) and held at 1.070 V (snapshot at 250 us).
proc detect::tran_deck {header netlist root} {
    variable v_released
    variable v_asserted
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @VR@ $v_released @VA@ $v_asserted] {* detect: power-up to the released and the asserted state at code 32
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/code.inc
.include @ROOT@/spice/guetrim.spice
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u 0.6)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u {vcore} 100u {vcore} 105u @VR@ 150u @VR@ 155u 1.040 185u 1.040 190u @VA@)
.control
set filetype = binary
stop when time > 150u
tran 0.5u 250u 140u 0.5u
write released.raw
delete all
resume
write asserted.raw
.endc
.end
}]
}

# A sweep deck: the circuit at DC, Newton started from a snapshot's nodesets.
proc detect::sweep_deck {header netlist root name plan} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @NAME@ $name \
        @SOURCE@ [static::source_lines $plan] @CONTROL@ [static::sweep_lines $name $plan]] {* detect: the @NAME@ branch at code 32
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/code.inc
.include @ROOT@/spice/guetrim.spice
.include nodesets_@NAME@.inc
vaon_s vaon_s 0 {vdd}
vref_s vref_s 0 0.6
@SOURCE@
.options itl1 = 60 itl2 = 40
.control
@CONTROL@
.endc
.end
}]
}

# Run one sweep in its own ngspice; returns its rows.
proc detect::run {dir stage header netlist root name plan} {
    variable runs
    set deck [file join $dir ${stage}_${name}_[incr runs].sp]
    write $deck [sweep_deck $header $netlist $root $name $plan]
    set tables [static::parse_sweeps [static::ngspice $deck]]
    if {![dict exists $tables $name]} { error "the $stage run has no $name sweep" }
    return [dict get $tables $name]
}

# Sweep a branch through its plan, started again where Newton fails away from the branch's end.
proc detect::sweep {dir stage header netlist root vdd sweep} {
    lassign $sweep name plan
    return [static::sweep_branch $name $plan $vdd \
        [list detect::run $dir $stage $header $netlist $root]]
}

# The always-on rail of the corner from the header.
proc detect::header_vdd {header} {
    set f [open $header]
    set text [read $f]
    close $f
    if {![regexp -line {^\.param vdd\s*=\s*(\S+)} $text -> vdd] || ![string is double -strict $vdd]} {
        error "no vdd in $header"
    }
    return $vdd
}

# Fail on a transient that ngspice stopped early. The configuration's trtol of 1 is kept: with 7,
# the dip's edge stopped the power-up on "timestep too small" at x_ss_3v0_0c (Design failures).
proc detect::check_tran {err} {
    if {![file exists $err]} { error "no $err" }
    set f [open $err]
    set text [read $f]
    close $f
    foreach line [split $text \n] {
        if {[regexp -nocase {timestep too small|simulation aborted|^error} [string trim $line]]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# Check a snapshot's state.
proc detect::check_snapshot {snap state vdd} {
    static::check_snapshot $snap $state $vdd "power-up"
}

proc detect::main {} {
    variable v_released
    variable v_asserted
    variable fall_to
    variable rise_to
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            puts stderr "detect: $v is not set (signoff runs this script)"
            return 1
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set root [pwd]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    if {[catch {
        set vdd [header_vdd $header]

        puts "detect: power-up to the released and the asserted state"
        set deck [file join $dir tran.sp]
        write $deck [tran_deck $header $netlist $root]
        static::ngspice $deck
        check_tran [file join $dir tran.err]
        set released [static::raw_last [file join $dir released.raw]]
        set asserted [static::raw_last [file join $dir asserted.raw]]
        check_snapshot $released released $vdd
        check_snapshot $asserted asserted $vdd
        write [file join $dir nodesets_released.inc] [static::nodesets $released]
        write [file join $dir nodesets_asserted.inc] [static::nodesets $asserted]

        puts "detect: coarse sweeps from the two states"
        set coarse [list \
            [list released [static::plan $v_released $fall_to -$static::coarse]] \
            [list asserted [static::plan $v_asserted $rise_to $static::coarse]]]
        set ends {}
        foreach s $coarse {
            lassign $s name plan
            set rows [sweep $dir coarse $header $netlist $root $vdd $s]
            lappend ends [static::branch_end $rows $name $plan $vdd]
        }

        puts "detect: fine sweeps about the branches' ends"
        lassign $ends fall rise
        set fine [static::fine_sweeps $v_released $fall $v_asserted $rise]
        set tables [dict create]
        foreach s $fine {
            dict set tables [lindex $s 0] [sweep $dir fine $header $netlist $root $vdd $s]
        }
        set result [static::thresholds $tables $fine $vdd]
    } msg]} {
        puts stderr "detect: $msg (run folder $dir)"
        return 1
    }
    puts [static::describe released [dict get $result released]]
    puts [static::describe asserted [dict get $result asserted]]
    puts "trip_v = [format %.5f [dict get $result trip_v]]"
    puts "rel_v = [format %.5f [dict get $result rel_v]]"
    puts "hyst_mv = [format %.2f [dict get $result hyst_mv]]"
    return 0
}

proc detect::write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [detect::main]
}
