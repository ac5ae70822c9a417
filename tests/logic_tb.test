# logic_tb cases

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logic_tb.tcl]
set cases [file join $here cases]

proc text_of {name} {
    set fh [open [file join $::cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

# scratch folder for the stand-in benches
set scratch [makeDirectory logic_tb_scratch]

# ---- the bench's result line ----
test bench-ok {known answer: 612 checks, no failure} -body {
    logic_tb::parse_bench [text_of logic_tb_ok.log]
} -result {checks 612 failures 0}
test bench-failures {the planted fault's log: 16 named failures} -body {
    logic_tb::parse_bench [text_of logic_tb_verify_wrap.log]
} -result {checks 612 failures 16}
test bench-truncated {a log cut before the result line fails} -body {
    logic_tb::parse_bench [text_of logic_tb_truncated.log]
} -returnCodes error -result {no result line from logic_tb}
test bench-garbled {a garbled count fails} -body {
    logic_tb::parse_bench [text_of logic_tb_garbled.log]
} -returnCodes error -match glob -result {garbled result line from logic_tb*}
test bench-swapped {counts in the other order fail, never read swapped} -body {
    logic_tb::parse_bench [text_of logic_tb_swapped.log]
} -returnCodes error -match glob -result {garbled result line from logic_tb*}
test bench-unnamed {a failure count with no FAIL line fails} -body {
    logic_tb::parse_bench [string map {failures=0 failures=1} [text_of logic_tb_ok.log]]
} -returnCodes error -result {logic_tb counts 1 failures and names 0}
test bench-uncounted {a FAIL line with a failure count of 0 fails} -body {
    logic_tb::parse_bench "[text_of logic_tb_ok.log]logic_tb FAIL code 5: CODE: CODE = 000000\n"
} -returnCodes error -result {logic_tb counts 0 failures and names 1}
test bench-twice {two result lines fail} -body {
    logic_tb::parse_bench "[text_of logic_tb_ok.log]logic_tb result: checks=612 failures=0\n"
} -returnCodes error -result {2 result lines from logic_tb}
test bench-no-checks {a bench that made no check fails} -body {
    logic_tb::parse_bench "logic_tb result: checks=0 failures=0\n"
} -returnCodes error -result {logic_tb made no check}
test bench-empty {an empty log fails} -body {
    logic_tb::parse_bench ""
} -returnCodes error -result {no result line from logic_tb}

# ---- the reset test's result line ----
test reset-ok {known answer: 17 starts, 170 checks, no unknown bit} -body {
    logic_tb::parse_reset [text_of logic_reset_ok.log]
} -result {starts 17 checks 170 unknowns 0}
test reset-unknowns {DONE left out of the reset: 10 unknown bits} -body {
    dict get [logic_tb::parse_reset [text_of logic_reset_done_unreset.log]] unknowns
} -result 10
test reset-truncated {a log cut before the result line fails} -body {
    logic_tb::parse_reset [text_of logic_reset_truncated.log]
} -returnCodes error -result {no result line from logic_reset}
test reset-unnamed {unknown bits with no UNKNOWN line fail} -body {
    logic_tb::parse_reset [string map {unknowns=0 unknowns=2} [text_of logic_reset_ok.log]]
} -returnCodes error -result {logic_reset counts 2 unknown bits on 0 named checks}
test reset-uncounted {an UNKNOWN line with a count of 0 fails} -body {
    logic_tb::parse_reset "[text_of logic_reset_ok.log]logic_reset UNKNOWN seed 1017: DONE = x\n"
} -returnCodes error -result {logic_reset counts 0 unknown bits on 1 named checks}
test reset-one-start {a test with fewer than two starts fails} -body {
    logic_tb::parse_reset "logic_reset result: starts=1 checks=10 unknowns=0\n"
} -returnCodes error -result {logic_reset ran 1 start(s)}
test reset-garbled {a missing field fails} -body {
    logic_tb::parse_reset "logic_reset result: starts=17 unknowns=0\n"
} -returnCodes error -match glob -result {garbled result line from logic_reset*}

# ---- compile and run ----
test run-known {a stand-in bench is compiled, run and read} -body {
    set vvp [file join $scratch known.vvp]
    logic_tb::compile logic_tb_known [list [file join $cases logic_tb_known.sv]] $vvp
    logic_tb::parse_bench [logic_tb::simulate $vvp [file join $scratch known.log]]
} -result {checks 3 failures 1}
test run-broken {a compile error fails} -body {
    logic_tb::compile logic_tb_broken [list [file join $cases logic_tb_broken.sv]] \
        [file join $scratch broken.vvp]
} -returnCodes error -match glob -result {iverilog failed on logic_tb_broken*}
test run-missing-source {a missing source fails} -body {
    logic_tb::compile logic_tb_known [list [file join $cases no_such_bench.sv]] \
        [file join $scratch missing.vvp]
} -returnCodes error -match glob -result {no source *no_such_bench.sv}
test run-fatal {$fatal after a result line still fails} -body {
    set vvp [file join $scratch fatal.vvp]
    logic_tb::compile logic_tb_fatal [list [file join $cases logic_tb_fatal.sv]] $vvp
    logic_tb::simulate $vvp [file join $scratch fatal.log]
} -returnCodes error -match glob -result {vvp *fatal.vvp failed*}
test main-no-dir {without SIGNOFF_DIR the bench does not run} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    logic_tb::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

# cleanupTests clears the counts: read them first
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
