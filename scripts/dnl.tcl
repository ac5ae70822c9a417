#!/usr/bin/env tclsh
# dnl.tcl: DNL of guetrim's M-2M ladder from the ladder bench's output currents.
#
#   tclsh scripts/dnl.tcl [FILE]
#
# FILE defaults to $SIGNOFF_DIR/ladder_iout.txt (benches/ladder.sp writes it in its run folder;
# signoff runs this as the bench's post script from the project's root). The file: a header line
# starting with "code", then one row a code: code, output current (A), sink current (A), LIN (V).
# Every code 0..63 must appear exactly once. LIN, the ladder's input, does not depend on the code:
# if it moves by more than 50 mV across the codes, a simulation point failed, and so does this.
#
# DNL(c) = (I(c) - I(c-1)) / LSB - 1 for c = 1..63, against the end-point LSB = (I(63) - I(0)) / 63.
# Prints dnl_lsb (largest |DNL|), dnl_code (the upper code of that step), the end-point LSB and the
# output current at codes 0, 32 and 63. Exits non-zero on a missing or garbled file.
package require Tcl 8.6

namespace eval ::dnl {
    variable ncodes 64
}

# Reads the bench file; returns the 64 output currents in code order.
proc ::dnl::read_currents {file} {
    variable ncodes
    if {![file exists $file]} { error "no such file: $file" }
    set f [open $file r]; set text [read $f]; close $f
    set lines [split [string trim $text] \n]
    if {[llength $lines] == 0 || [lindex [lindex $lines 0] 0] ne "code"} {
        error "$file: no header line starting with 'code'"
    }
    set cur [dict create]
    set lin {}
    foreach l [lrange $lines 1 end] {
        if {[string trim $l] eq ""} continue
        if {[llength $l] < 2} { error "$file: short row '$l'" }
        lassign $l c i
        if {![string is integer -strict $c] || $c < 0 || $c >= $ncodes} { error "$file: bad code '$c'" }
        if {![string is double -strict $i]} { error "$file: current '$i' of code $c is no number" }
        if {[dict exists $cur $c]} { error "$file: code $c appears twice" }
        dict set cur $c [expr {double($i)}]
        if {[llength $l] >= 4} {
            set v [lindex $l 3]
            if {![string is double -strict $v]} { error "$file: LIN '$v' of code $c is no number" }
            lappend lin [list $c $v]
        }
    }
    check_lin $file $lin
    set out {}
    for {set c 0} {$c < $ncodes} {incr c} {
        if {![dict exists $cur $c]} { error "$file: code $c missing" }
        lappend out [dict get $cur $c]
    }
    return $out
}

# LIN of every code within `tol` (V) of the others; lin: list of {code volts}.
proc ::dnl::check_lin {file lin {tol 0.05}} {
    if {[llength $lin] == 0} return
    set vs [lsort -real [lmap p $lin {lindex $p 1}]]
    set med [lindex $vs [expr {[llength $vs] / 2}]]
    foreach p $lin {
        lassign $p c v
        if {abs($v - $med) > $tol} {
            error "$file: LIN at code $c is $v V against $med V at the others: a failed simulation point"
        }
    }
}

# DNL list: element c-1 belongs to the step c-1 -> c.
proc ::dnl::dnl {cur} {
    set n [llength $cur]
    if {$n < 3} { error "dnl: need at least three codes" }
    set lsb [expr {([lindex $cur end] - [lindex $cur 0]) / ($n - 1.0)}]
    if {$lsb <= 0} { error "dnl: end-point LSB not positive ($lsb): no output current range" }
    set out {}
    for {set c 1} {$c < $n} {incr c} {
        lappend out [expr {([lindex $cur $c] - [lindex $cur [expr {$c - 1}]]) / $lsb - 1.0}]
    }
    return $out
}

proc ::dnl::lsb {cur} {
    return [expr {([lindex $cur end] - [lindex $cur 0]) / ([llength $cur] - 1.0)}]
}

# The step with the largest |DNL|: {code value}, code being the step's upper code, value signed.
# On a tie the lower code wins.
proc ::dnl::worst {dnl} {
    if {[llength $dnl] == 0} { error "worst: empty list" }
    set bc 1; set bv [lindex $dnl 0]
    set c 1
    foreach v $dnl {
        if {abs($v) > abs($bv)} { set bc $c; set bv $v }
        incr c
    }
    return [list $bc $bv]
}

proc ::dnl::main {argv} {
    if {[llength $argv] >= 1} {
        set file [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set file [file join $::env(SIGNOFF_DIR) ladder_iout.txt]
    } else {
        error "no file given and SIGNOFF_DIR not set"
    }
    set cur [read_currents $file]
    lassign [worst [dnl $cur]] c v
    puts [format "dnl_lsb = %.4f" [expr {abs($v)}]]
    puts "dnl_code = $c"
    puts [format "lsb_na = %.5f" [expr {[lsb $cur] * 1e9}]]
    foreach k {0 32 63} { puts [format "iout%d_na = %.4f" $k [expr {[lindex $cur $k] * 1e9}]] }
}

if {![info exists ::dnl::no_main]} {
    if {[catch {::dnl::main $argv} msg]} {
        puts stderr "dnl: $msg"
        exit 1
    }
}
