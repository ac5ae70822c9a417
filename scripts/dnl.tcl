#!/usr/bin/env tclsh
# ladder DNL and current balance

# usage: tclsh scripts/dnl.tcl [FILE], FILE by default $SIGNOFF_DIR/ladder_iout.txt
package require Tcl 8.6

namespace eval ::dnl {
    variable ncodes 64
}

# Reads the bench file; returns a dict of column name -> 64 values in code order. The header names
# the columns; code and iout_a must be there, vlin_v, idump_a and iin_a may be.
proc ::dnl::read_table {file} {
    variable ncodes
    if {![file exists $file]} { error "no such file: $file" }
    set f [open $file r]; set text [read $f]; close $f
    set lines [split [string trim $text] \n]
    set head [lindex $lines 0]
    if {[llength $lines] == 0 || [lindex $head 0] ne "code"} {
        error "$file: no header line starting with 'code'"
    }
    if {[lsearch -exact $head iout_a] < 0} { error "$file: no column iout_a" }
    set rows [dict create]
    foreach l [lrange $lines 1 end] {
        if {[string trim $l] eq ""} continue
        if {[llength $l] != [llength $head]} { error "$file: short row '$l'" }
        set c [lindex $l 0]
        if {[string is double -strict $c] && $c == round($c)} { set c [expr {int(round($c))}] }
        if {![string is integer -strict $c] || $c < 0 || $c >= $ncodes} { error "$file: bad code '$c'" }
        if {[dict exists $rows $c]} { error "$file: code $c appears twice" }
        foreach name [lrange $head 1 end] v [lrange $l 1 end] {
            if {![string is double -strict $v]} { error "$file: $name '$v' of code $c is no number" }
        }
        dict set rows $c [lrange $l 1 end]
    }
    set table [dict create]
    for {set c 0} {$c < $ncodes} {incr c} {
        if {![dict exists $rows $c]} { error "$file: code $c missing" }
        foreach name [lrange $head 1 end] v [dict get $rows $c] {
            dict lappend table $name [expr {double($v)}]
        }
    }
    if {[dict exists $table vlin_v]} {
        set lin {}
        set c 0
        foreach v [dict get $table vlin_v] { lappend lin [list $c $v]; incr c }
        check_lin $file $lin
    }
    return $table
}

# The 64 output currents in code order.
proc ::dnl::read_currents {file} {
    return [dict get [read_table $file] iout_a]
}

# Current balance of the array: largest |iout + idump - iin| / iin over the codes, in percent.
proc ::dnl::balance_pct {table} {
    foreach name {iout_a idump_a iin_a} {
        if {![dict exists $table $name]} { error "balance: no column $name" }
    }
    set worst 0.0
    foreach o [dict get $table iout_a] d [dict get $table idump_a] i [dict get $table iin_a] {
        if {$i <= 0} { error "balance: input current not positive ($i)" }
        set b [expr {abs($o + $d - $i) / $i * 100.0}]
        if {$b > $worst} { set worst $b }
    }
    return $worst
}

# Upper median of a list of numbers.
proc ::dnl::median {values} {
    if {[llength $values] == 0} { error "median: empty list" }
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# LIN of every code within `tol` (V) of the others; lin: list of {code volts}.
proc ::dnl::check_lin {file lin {tol 0.05}} {
    if {[llength $lin] == 0} return
    set med [median [lmap p $lin {lindex $p 1}]]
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
    set table [read_table $file]
    set cur [dict get $table iout_a]
    lassign [worst [dnl $cur]] c v
    puts [format "dnl_lsb = %.4f" [expr {abs($v)}]]
    puts "dnl_code = $c"
    puts [format "lsb_na = %.5f" [expr {[lsb $cur] * 1e9}]]
    foreach k {0 32 63} { puts [format "iout%d_na = %.4f" $k [expr {[lindex $cur $k] * 1e9}]] }
    if {[dict exists $table vlin_v]} {
        puts [format "lin_v = %.4f" [median [dict get $table vlin_v]]]
    }
    if {[dict exists $table iin_a]} {
        puts [format "iin_na = %.4f" [expr {[median [dict get $table iin_a]] * 1e9}]]
    }
    if {[dict exists $table idump_a]} {
        puts [format "balance_pct = %.4f" [balance_pct $table]]
    }
}

if {![info exists ::dnl::no_main]} {
    if {[catch {::dnl::main $argv} msg]} {
        puts stderr "dnl: $msg"
        exit 1
    }
}
