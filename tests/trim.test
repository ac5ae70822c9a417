# trim cases

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]
set cases [file join $here cases]

proc case {name} { return [trim::read_log [file join $::cases $name]] }

# A search against a die whose kept code is kstar (DET = 1 above it), as trials {k det}: the six
# bits, the kept code and, below 63, the code above it.
proc search_against {kstar} {
    set trials {}
    set k 0
    for {set b 5} {$b >= 0} {incr b -1} {
        set kt [expr {$k | (1 << $b)}]
        set det [expr {$kt > $kstar}]
        lappend trials [list $kt $det]
        set k [expr {$det ? $k : $kt}]
    }
    lappend trials [list $k [expr {$k > $kstar}]]
    if {$k < 63} { lappend trials [list [expr {$k + 1}] 1] }
    return $trials
}

# Trials of a climb from code first to last reading DET = 0, as {k 0}.
proc climb {first last} {
    set trials {}
    for {set k $first} {$k <= $last} {incr k} { lappend trials [list $k 0] }
    return $trials
}

# ---- pins: T = k xor 32, T5 first ----
test pins-mid {code 32 is all pins low} -body { trim::pins 32 } -result {0 0 0 0 0 0}
test pins-45 {code 45 is T = 13} -body { trim::pins 45 } -result {0 0 1 1 0 1}
test pins-0 {code 0 is T5 alone} -body { trim::pins 0 } -result {1 0 0 0 0 0}
test pins-63 {code 63 is T = 31} -body { trim::pins 63 } -result {0 1 1 1 1 1}
test pins-range {code 64 is refused} -body { trim::pins 64 } -returnCodes error -match glob -result {code 64*}

# ---- the decision: DET = 1 (rail above the trip) clears the bit, DET = 0 keeps it ----
test decide-clear {DET = 1 clears the bit under test} -body { trim::decide 48 4 1 } -result 32
test decide-keep {DET = 0 keeps the bit under test} -body { trim::decide 48 4 0 } -result 48
test decide-msb {DET = 1 on the MSB gives 0, DET = 0 keeps 32} -body {
    list [trim::decide 32 5 1] [trim::decide 32 5 0]
} -result {0 32}
test decide-unset {the bit under test must be set} -body { trim::decide 32 4 1 } \
    -returnCodes error -match glob -result {bit 4 of code 32*}
test decide-garbled {a decision other than 0 or 1 is refused} -body { trim::decide 32 5 x } \
    -returnCodes error -match glob -result {decision x*}

# ---- replay: the search lands on the largest code whose trip lies above the rail ----
test replay-all {every code 0..62 is found, code 63 fails for want of a code above it} -body {
    set bad {}
    for {set ks 0} {$ks < 64} {incr ks} {
        set r [trim::replay [search_against $ks]]
        if {[dict get $r k] != $ks || [dict get $r fail] != ($ks == 63)} { lappend bad $ks }
    }
    set bad
} -result {}
test replay-45 {known sequence for code 45} -body {
    search_against 45
} -result {{32 0} {48 1} {40 0} {44 0} {46 1} {45 0} {45 0} {46 1}}
test replay-stuck1 {DET stuck at 1: code 0 with fail, no wrap} -body {
    trim::replay {{32 1} {16 1} {8 1} {4 1} {2 1} {1 1} {0 1}}
} -result {k 0 fail 1}
test replay-stuck0 {DET stuck at 0: code 63 with fail} -body {
    trim::replay {{32 0} {48 0} {56 0} {60 0} {62 0} {63 0} {63 0}}
} -result {k 63 fail 1}
test replay-verify-steps {the verify step goes down one code at a time, then checks the code above} -body {
    trim::replay {{32 0} {48 1} {40 0} {44 0} {46 1} {45 0} {45 1} {44 1} {43 0} {44 1}}
} -result {k 43 fail 0}
test replay-wrong-clear {a wrong clear at the MSB is climbed back from 31 to 45} -body {
    trim::replay [concat {{32 1} {16 0} {24 0} {28 0} {30 0} {31 0}} [climb 31 45] {{46 1}}]
} -result {k 45 fail 0}
test replay-climb-63 {a climb that reaches 63 with DET = 0 fails at 63} -body {
    trim::replay [concat {{32 0} {48 1} {40 0} {44 0} {46 1} {45 0}} [climb 45 63]]
} -result {k 63 fail 1}
test replay-climb-short {a climb that stops before DET = 1 is refused} -body {
    trim::replay [concat {{32 0} {48 1} {40 0} {44 0} {46 1} {45 0}} [climb 45 50]]
} -returnCodes error -result {up-check ends early at code 51}
test replay-no-up-check {a verify that ends at the kept code without the code above is refused} -body {
    trim::replay {{32 0} {48 1} {40 0} {44 0} {46 1} {45 0} {45 0}}
} -returnCodes error -result {up-check ends early at code 46}
test replay-up-check-code {an up-check on a code other than k + 1 is refused} -body {
    trim::replay {{32 0} {48 1} {40 0} {44 0} {46 1} {45 0} {45 0} {47 1}}
} -returnCodes error -result {up-check trial 8 tests code 47, the search wants 46}
test replay-up-after-fail {no up-check follows a fail at code 0} -body {
    trim::replay {{32 1} {16 1} {8 1} {4 1} {2 1} {1 1} {0 1} {1 1}}
} -returnCodes error -result {1 trial(s) after the search's end}
test replay-swapped {a search that keeps the bit on DET = 1 is refused} -body {
    # what a swapped sign does against code 45: 32 DET 0 is cleared, then 16 is tested
    trim::replay {{32 0} {16 0} {8 0} {4 0} {2 0} {1 0} {0 0}}
} -returnCodes error -match glob -result {trial 2 tests code 16, the search wants 48}
test replay-extra {a trial after the end is refused} -body {
    trim::replay {{32 0} {48 0} {56 0} {60 0} {62 0} {63 0} {63 0} {63 0}}
} -returnCodes error -match glob -result {1 trial(s) after*}
test replay-short {a search that stops early is refused} -body {
    trim::replay {{32 0} {48 0} {56 0}}
} -returnCodes error -match glob -result {search ends early*}

# ---- search logs ----
test log-ok {known answer: code 36 after 8 trials, every analysis at 27 C} -body {
    set run [trim::parse_log [case trim_ok.log]]
    set r [trim::check $run]
    list [dict get $r k] [dict get $r fail] [llength [dict get $run trials]] [lsort -unique [dict get $run temps]]
} -result {36 0 8 27.0}
test log-ok-trials {the trials of the known answer} -body {
    dict get [trim::parse_log [case trim_ok.log]] trials
} -result {{32 0} {48 1} {40 1} {36 0} {38 1} {37 1} {36 0} {37 1}}
test log-snapshot-temp {a snapshot taken at another temperature fails} -body {
    set text [case trim_ok.log]
    regsub {(snapshots)} $text "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n\\1" text
    regsub {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nDoing} $text {Doing} text
    trim::check [trim::parse_log $text]
} -returnCodes error -result {the search ran at 70.0 C, not 27 C}
test log-no-snapshot {a search log without the snapshots' analyses fails} -body {
    set text [case trim_ok.log]
    regsub {Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nsnapshots} $text {snapshots} text
    trim::check [trim::parse_log $text]
} -returnCodes error -result {9 analyses for the search's start, 8 trials and two snapshots}
test log-trial-vdd {a trial at another always-on rail fails} -body {
    set text [string map {{trial k=38 det=1 vdet=1.08 vaon=3.3} {trial k=38 det=1 vdet=1.08 vaon=3.6}} [case trim_ok.log]]
    trim::check [trim::parse_log $text]
} -returnCodes error -result {a search trial ran at VAON = 3.6 V, not 3.3 V}
test log-stuck1 {DET stuck at 1: code 0 with fail} -body {
    set r [trim::check [trim::parse_log [case trim_stuck1.log]]]
    list [dict get $r k] [dict get $r fail]
} -result {0 1}
test log-swapped {a run whose control section kept the bit on DET = 1 fails} -body {
    trim::check [trim::parse_log [case trim_swapped_sign.log]]
} -returnCodes error -match glob -result {trial 2 tests code 16, the search wants 48}
test log-meas-failed {a failed measure fails} -body {
    trim::parse_log [case trim_meas_failed.log]
} -returnCodes error -match glob -result {ngspice: Error: measure*}
test log-unsettled {a detector still settling when the search starts fails} -body {
    set run [trim::parse_log [case trim_unsettled.log]]
    list [dict get $run drift_mv] [catch {trim::check $run} msg] $msg
} -match glob -result {23.5012 1 {the detector had not settled*23.5012 mV*}}
test log-settled {the known answer's drift} -body {
    dict get [trim::parse_log [case trim_ok.log]] drift_mv
} -result 0.0
test log-two-settles {a log with two settling checks fails} -body {
    set text [case trim_ok.log]
    regsub {search k=36} $text "settle drift_mv=0\nsearch k=36" text
    trim::parse_log $text
} -returnCodes error -result {2 settling checks, not the search's one}
test log-truncated {a log cut short fails} -body {
    trim::parse_log [case trim_truncated.log]
} -returnCodes error -match glob -result {garbled trial line*}
test log-garbled {a garbled number fails} -body {
    trim::parse_log [case trim_garbled.log]
} -returnCodes error -match glob -result {VAON is not a number*}
test log-missing {a missing log fails} -body {
    trim::read_log [file join $cases trim_no_such.log]
} -returnCodes error -match glob -result {no log *}
test log-empty {an empty log fails} -setup {
    set f [makeFile {} trim_empty.log]
} -body {
    trim::read_log $f
} -cleanup {
    removeFile trim_empty.log
} -returnCodes error -match glob -result {empty log *}
test log-no-search {a log without the search's end fails} -body {
    set text [case trim_ok.log]
    regsub -line {^search.*$} $text {} text
    trim::parse_log $text
} -returnCodes error -result {the log has no k}
test log-error-line {any ngspice error line fails} -body {
    trim::parse_log "[case trim_ok.log]\nError: unknown subckt: xdut\n"
} -returnCodes error -match glob -result {ngspice: Error: unknown subckt*}

# ---- the sweeps at the point: temperature and supply ----
proc point_log {temp} {
    return "Doing analysis at TEMP = $temp and TNOM = 27.000000\n[case static_fine_released.log]"
}
proc point_rows {} {
    return [dict get [static::parse_sweeps [case static_fine_released.log]] released]
}
test point-ok {a sweep at 27 C and 3.3 V passes its point's check} -body {
    trim::check_point [point_log 27.000000] [point_rows] 27 3.3
} -result {}
test point-temp {a sweep at 27 C fails for a point at 70 C} -body {
    trim::check_point [point_log 27.000000] [point_rows] 70 3.3
} -returnCodes error -result {the measurement ran at 27.0 C, not 70 C}
test point-vdd {a sweep at 3.3 V fails for a point at 3.6 V} -body {
    trim::check_point [point_log 27.000000] [point_rows] 27 3.6
} -returnCodes error -match glob -result {the measurement ran at VAON = 3.29999* V, not 3.6 V}
test point-no-analysis {a sweep log without its analysis line fails} -body {
    trim::check_point [case static_fine_released.log] [point_rows] 27 3.3
} -returnCodes error -result {0 analyses in one sweep's run}

# ---- snapshots ----
test snapshot-released {a released snapshot passes, an asserted one fails as released} -body {
    list [trim::check_snapshot {rst_n 3.3 xdut.hyst 1e-9} released 3.3] \
        [catch {trim::check_snapshot {rst_n 1e-9 xdut.hyst 3.3} released 3.3} msg] $msg
} -result {{} 1 {the kept code is not released at its snapshot (RST_N 1e-9 V, HYST 3.3 V)}}
test snapshot-asserted {an asserted snapshot passes, a released one fails as asserted} -body {
    list [trim::check_snapshot {rst_n 1e-9 xdut.hyst 3.3} asserted 3.3] \
        [catch {trim::check_snapshot {rst_n 3.3 xdut.hyst 1e-9} asserted 3.3} msg] $msg
} -result {{} 1 {the kept code is not asserted at its snapshot (RST_N 3.3 V, HYST 1e-9 V)}}

# ---- the decks ----
test deck-search {the search runs at 27 C and 3.3 V, and its snapshots follow at the kept code with TRIM_EN low} -body {
    set d [trim::deck H N R {a b}]
    list [regexp {alterparam vdd = 3.3\nalterparam code = 32\nalterparam ten = 1\nreset\noption temp = 27\n} $d] \
        [regexp {if decision eq 1\nlet k = k - 2 \^ bit} $d] [regexp {\.include R/spice/guetrim.spice} $d] \
        [regexp {alter vcten dc = 0\n} $d] [regexp {\.save v\(a\) v\(b\)\n} $d] \
        [regexp {write released.raw\n.*write asserted.raw\n} $d]
} -result {1 1 1 1 1 1}
test deck-up-check {the deck reads k + 1 after the kept code and steps back on DET = 1} -body {
    set d [trim::deck H N R {a b}]
    list [regexp {dowhile vdone eq 0\nlet k = k \+ 1\n} $d] \
        [regexp {if decision eq 1\nlet k = k - 1\nlet vdone = 1\n} $d] \
        [regexp {if k eq 63\nlet fail = 1\n} $d]
} -result {1 1 1}
test deck-point {a sweep deck carries the point's temperature and supply and the kept code} -body {
    set d [trim::sweep_deck H N R 70 3.6 36 released {1.100000 1.099000}]
    list [regexp {\n\.param vdd = 3\.6 code = 36 ten = 0\n\.temp 70\n} $d] \
        [regexp {\.include nodesets_released\.inc\n} $d] [regexp {dc vsw 0 1 1\n} $d]
} -result {1 1 1}

# cleanupTests clears the counts: read them first
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]

