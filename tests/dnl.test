# dnl cases
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts dnl.tcl]
namespace eval ::dnl { variable no_main 1 }
source $script

proc near {x y tol} { expr {abs($x - $y) <= $tol} }

# A 64-code ladder of 1.5 nA steps with the step 31 -> 32 planted at 1.4 LSB: end-point LSB =
# 1.5 nA (1 + 0.4/63), DNL(32) = 1.4/(1 + 0.4/63) - 1 = +0.3912, every other step -0.0063.
test planted-1 {planted +0.4 LSB at the MSB step: size, sign and edge} -body {
    set cur [::dnl::read_currents [file join $cases dnl_planted_up.txt]]
    lassign [::dnl::worst [::dnl::dnl $cur]] c v
    list $c [near $v 0.39117 0.0005] [near [lindex [::dnl::dnl $cur] 0] -0.00631 0.0001]
} -result {32 1 1}

# Planted -0.3 LSB at the step 15 -> 16, rows written from code 63 down to 0:
# LSB = 1.5 nA (1 - 0.3/63), DNL(16) = 0.7/(1 - 0.3/63) - 1 = -0.2967.
test planted-2 {planted -0.3 LSB at step 15 -> 16, rows in reverse order: sign kept} -body {
    set cur [::dnl::read_currents [file join $cases dnl_planted_down_reversed.txt]]
    lassign [::dnl::worst [::dnl::dnl $cur]] c v
    list $c [near $v -0.29665 0.0005]
} -result {16 1}

test planted-3 {the script prints dnl_lsb = |DNL| and the code} -body {
    exec [info nameofexecutable] $script [file join $cases dnl_planted_up.txt]
} -match glob -result {dnl_lsb = 0.3912*dnl_code = 32*lsb_na = 1.50952*iout32_na = 48.6000*}

test lsb-1 {end-point LSB} -body {
    format %.6e [::dnl::lsb [::dnl::read_currents [file join $cases dnl_planted_up.txt]]]
} -result 1.509524e-09

test worst-1 {worst |DNL| with unequal values, one order} -body {
    ::dnl::worst {0.1 -0.3 0.2}
} -result {2 -0.3}

test worst-2 {the same values in the other order} -body {
    ::dnl::worst {0.2 -0.3 0.1}
} -result {2 -0.3}

test worst-3 {a positive worst against a smaller negative, both orders} -body {
    list [::dnl::worst {-0.25 0.35}] [::dnl::worst {0.35 -0.25}]
} -result {{2 0.35} {1 0.35}}

test fail-1 {a missing file fails} -body {
    ::dnl::read_currents [file join $cases no_such_ladder_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test fail-2 {a garbled current fails} -body {
    ::dnl::read_currents [file join $cases dnl_garbled.txt]
} -returnCodes error -match glob -result {*no number*}

test fail-3 {a missing code fails} -body {
    ::dnl::read_currents [file join $cases dnl_missing_code.txt]
} -returnCodes error -match glob -result {*code 40 missing*}

test fail-4 {a failed simulation point (LIN off by 1.1 V at one code) fails} -body {
    ::dnl::read_currents [file join $cases dnl_lin_failed.txt]
} -returnCodes error -match glob -result {*LIN at code 29*}

test fail-5 {the script exits non-zero on a garbled file} -body {
    catch {exec [info nameofexecutable] $script [file join $cases dnl_garbled.txt]}
} -result 1

test fail-6 {the script exits non-zero with no file and no SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set rc [catch {exec [info nameofexecutable] $script}]
    array set ::env $saved
    set rc
} -result 1

test fail-7 {a flat ladder (no output current range) fails} -body {
    ::dnl::dnl [lrepeat 64 1e-9]
} -returnCodes error -match glob -result {*not positive*}

# Balance: 100 nA in; code 17 loses 0.2 nA (0.2 %), code 40 0.1 nA; every other code closes.
proc balance_table {lose} {
    set t [dict create]
    for {set c 0} {$c < 64} {incr c} {
        set o [expr {$c * 1.5e-9}]
        set d [expr {1e-7 - $o}]
        if {[dict exists $lose $c]} { set d [expr {$d - [dict get $lose $c]}] }
        dict lappend t iout_a $o
        dict lappend t idump_a $d
        dict lappend t iin_a 1e-7
    }
    return $t
}

test balance-1 {a 0.2 % loss at one code: size and sign} -body {
    format %.4f [::dnl::balance_pct [balance_table {17 2e-10 40 1e-10}]]
} -result 0.2000

test balance-2 {the same losses at swapped codes} -body {
    format %.4f [::dnl::balance_pct [balance_table {17 1e-10 40 2e-10}]]
} -result 0.2000

test balance-3 {a gain counts as well as a loss} -body {
    format %.4f [::dnl::balance_pct [balance_table {5 -3e-10}]]
} -result 0.3000

test balance-4 {a table with no dump current fails} -body {
    ::dnl::balance_pct [dict create iout_a {1e-9} iin_a {1e-7}]
} -returnCodes error -match glob -result {*no column idump_a*}

test balance-5 {the script prints balance_pct from a file with dump and input currents} -body {
    set t [balance_table {9 5e-10}]
    set text "code iout_a idump_a vlin_v iin_a\n"
    for {set c 0} {$c < 64} {incr c} {
        append text "$c [lindex [dict get $t iout_a] $c] [lindex [dict get $t idump_a] $c] 2.2 1e-7\n"
    }
    set f [makeFile $text dnl_balance.txt]
    exec [info nameofexecutable] $script $f
} -match glob -result {*balance_pct = 0.5000}

# A switch line off its rail at a read point: the deck writes code -1 there.
test fail-8 {a code read from a switch line off its rail fails} -body {
    ::dnl::read_currents [file join $cases dnl_line_off_rail.txt]
} -returnCodes error -match glob -result {*bad code '-1'*}

test median-1 {upper median of unequal values, both orders} -body {
    list [::dnl::median {3.0 1.0 2.0 4.0}] [::dnl::median {4.0 2.0 1.0 3.0}] [::dnl::median {2.5}]
} -result {3.0 3.0 2.5}

test median-2 {an empty list fails} -body {
    ::dnl::median {}
} -returnCodes error -match glob -result {*empty*}

# LIN rises 0.1 mV a code from 2.2 V and the input current 1 pA a code from 100 nA, so the upper
# medians are code 32's: 2.2032 V and 100.0320 nA.
test state-1 {the script prints LIN and the input current at their medians} -body {
    set text "code iout_a idump_a vlin_v iin_a\n"
    for {set c 63} {$c >= 0} {incr c -1} {
        set i [expr {1e-7 + $c * 1e-12}]
        set o [expr {$c * 1.5e-9}]
        append text "$c $o [expr {$i - $o}] [expr {2.2 + $c * 1e-4}] $i\n"
    }
    set f [makeFile $text dnl_state.txt]
    exec [info nameofexecutable] $script $f
} -match glob -result {*lin_v = 2.2032*iin_na = 100.0320*balance_pct = 0.0000}

cleanupTests
