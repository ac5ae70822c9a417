# flow cases

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts flow.tcl]
namespace eval ::flow { variable no_main 1 }
source $script

proc case {name} { return [file join $::cases $name] }

# route report
test route-1 {three violations of three kinds are counted} -body {
    ::flow::route_violations [case flow_drc_three.txt]
} -result 3

test route-2 {an empty report means no violation} -body {
    ::flow::route_violations [case flow_drc_clean.txt]
} -result 0

test route-3 {a missing report fails} -body {
    ::flow::route_violations [case no_such_route.rpt]
} -returnCodes error -match glob -result {no route report*}

test route-4 {a line outside the format fails} -body {
    ::flow::route_violations [case flow_drc_garbled.txt]
} -returnCodes error -match glob -result {*:4: unreadable line*}

test route-5 {a violation cut short fails} -body {
    ::flow::route_violations [case flow_drc_truncated.txt]
} -returnCodes error -match glob -result {*cut short}

test route-6 {a box line where the sources were due fails} -body {
    set f [makeFile "violation type: Short\n\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal2" flow_drc_order.txt]
    ::flow::route_violations $f
} -returnCodes error -match glob -result {*:2: bbox where srcs was due}

# timing log
test slack-1 {setup and hold of the slow corner, as printed} -body {
    ::flow::read_slacks [case flow_timing_hold_worst.log] slow
} -result {setup 18.3949 hold 0.3779}

test slack-2 {the worst is hold when hold is the smaller, setup printed first} -body {
    ::flow::worst [::flow::read_slacks [case flow_timing_hold_worst.log] slow]
} -result 0.3779

test slack-3 {the worst is setup when setup is the smaller, hold printed first; its sign is kept} -body {
    ::flow::worst [::flow::read_slacks [case flow_timing_setup_worst.log] fast]
} -result -0.25

test slack-4 {the same values in either order} -body {
    list [::flow::worst {setup 0.30 hold 0.12}] [::flow::worst {hold 0.12 setup 0.30}] \
        [::flow::worst {setup 0.12 hold 0.30}] [::flow::worst {hold 0.30 setup 0.12}]
} -result {0.12 0.12 0.12 0.12}

test slack-5 {another corner's lines are not read} -body {
    ::flow::read_slacks [case flow_timing_hold_worst.log] fast
} -returnCodes error -match glob -result {*no setup slack at fast}

test slack-6 {a missing timing log fails} -body {
    ::flow::read_slacks [case no_such_timing.log] slow
} -returnCodes error -match glob -result {no timing log*}

test slack-7 {a garbled value fails} -body {
    ::flow::read_slacks [case flow_timing_garbled.log] slow
} -returnCodes error -match glob -result {*hold slack '0.37.79' is no finite number}

test slack-8 {an infinite slack (nothing constrained) fails} -body {
    ::flow::read_slacks [case flow_timing_infinite.log] slow
} -returnCodes error -match glob -result {*setup slack '1e+30' is no finite number}

test slack-9 {a missing hold line fails} -body {
    ::flow::read_slacks [case flow_timing_no_hold.log] slow
} -returnCodes error -match glob -result {*no hold slack at slow}

test slack-10 {a second hold line fails} -body {
    ::flow::read_slacks [case flow_timing_twice.log] slow
} -returnCodes error -match glob -result {*two hold slacks at slow}

test slack-11 {NaN fails} -body {
    set f [makeFile "timing slow setup_ns = NaN\ntiming slow hold_ns = 0.1" flow_timing_nan.log]
    ::flow::read_slacks $f slow
} -returnCodes error -match glob -result {*setup slack 'NaN' is no finite number}

# flow variables
test variable-1 {a printed variable is read} -body {
    ::flow::variable_from "RESULTS_DIR: /w/results\nRCX_RULES: /p/rcx.rules\n" RCX_RULES
} -result /p/rcx.rules

test variable-2 {an empty variable fails} -body {
    ::flow::variable_from "RCX_RULES: \n" RCX_RULES
} -returnCodes error -result {flow variable RCX_RULES is empty}

test variable-3 {a variable not printed fails} -body {
    ::flow::variable_from "RESULTS_DIR: /w/results\n" RCX_RULES
} -returnCodes error -result {flow variable RCX_RULES not printed}

# the script
test script-1 {the script exits non-zero with no flow, before it runs anything} -body {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
    set work [makeDirectory flow_work]
    set rc [catch {exec [info nameofexecutable] $script $work 2>@1} out]
    array set ::env $saved
    list $rc [string match {*FLOW_HOME is not set*} $out] [glob -nocomplain -directory $work *]
} -result {1 1 {}}

test script-2 {the script exits non-zero with no work folder and no SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set rc [catch {exec [info nameofexecutable] $script 2>@1} out]
    array set ::env $saved
    list $rc [string match {flow: no work folder given and SIGNOFF_DIR not set*} $out]
} -result {1 1}

cleanupTests
