# model cases

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
set cases [file join $here cases]

proc case {name} { return [model::read_log [file join $::cases $name]] }
proc f {fmt args} { lmap v $args { format $fmt $v } }

# ---- pins and the ladder block's code order ----
test pins-mid {code 32 is all pins low} -body { model::pins 32 } -result {0 0 0 0 0 0}
test pins-0 {code 0 is T5 alone} -body { model::pins 0 } -result {1 0 0 0 0 0}
test pins-63 {code 63 is T = 31} -body { model::pins 63 } -result {0 1 1 1 1 1}
test pins-range {code 64 is refused} -body { model::pins 64 } -returnCodes error -match glob -result {code 64*}
test gray-all {every code once, from 0, one bit a step} -body {
    set seq [model::gray]
    set bad {}
    foreach a [lrange $seq 0 end-1] b [lrange $seq 1 end] {
        set x [expr {$a ^ $b}]
        if {$x == 0 || ($x & ($x - 1))} { lappend bad "$a $b" }
    }
    list [llength $seq] [llength [lsort -unique $seq]] [lindex $seq 0] $bad
} -result {64 64 0 {}}

# ---- comparator block and divider ----
test comp-known {known answer: the tt log's offset, shift, sink, delay and divider} -body {
    set c [model::parse_comp [case model_comp_tt.log]]
    list {*}[f %.4f [expr {[dict get $c vos] * 1e3}] [expr {[dict get $c vshift] * 1e3}] \
        [expr {[dict get $c ihyst] * 1e9}] [expr {[dict get $c tdelay] * 1e6}]] \
        {*}[f %.5f [expr {[dict get $c rt] / 1e6}] [expr {[dict get $c rb] / 1e6}]]
} -result {-1.2914 6.4012 12.6553 2.5532 1.64234 2.05292}
test comp-unreleased {RST_N low before the ramp fails} -body {
    model::parse_comp [string map {released=1 released=0} [case model_comp_tt.log]]
} -returnCodes error -match glob -result {the comparator block had not released*}
test comp-early {a fall before the slow ramp fails} -body {
    model::parse_comp [string map {t_fall=0.000380891 t_fall=0.000150} [case model_comp_tt.log]]
} -returnCodes error -result {the comparator block tripped before its ramp}
test comp-no-sink {a comp line without the sink fails} -body {
    model::parse_comp [string map {{ihyst=1.26553E-08 } {}} [case model_comp_tt.log]]
} -returnCodes error -match glob -result {garbled comp line: comp vos=*}
test comp-sink-garbled {a sink with no value (its measure failed) fails} -body {
    model::parse_comp [string map {ihyst=1.26553E-08 ihyst=} [case model_comp_tt.log]]
} -returnCodes error -match glob -result {garbled comp line: comp vos=*}
test comp-sink-text {a sink that is not a number fails} -body {
    model::parse_comp [string map {ihyst=1.26553E-08 ihyst=1.2x} [case model_comp_tt.log]]
} -returnCodes error -result {comp ihyst is not a number: '1.2x'}
test comp-sink-source {a current out of INP (a source, not a sink) fails} -body {
    model::parse_comp [string map {ihyst=1.26553E-08 ihyst=-1.26553E-08} [case model_comp_tt.log]]
} -returnCodes error -result {the comparator's INP sources 12.66 nA while reset is asserted}
test comp-no-divider {a log without the divider line fails} -body {
    regsub -line {^divider .*$} [case model_comp_tt.log] {} text
    model::parse_comp $text
} -returnCodes error -result {the log has 0 divider lines, not one}

# ---- hysteresis: the comparator block's and the model's ----
test hyst-known {known answer: the tt block, 32.830 mV, and the model from its parameters, 32.817 mV} -body {
    set h [model::hysteresis [model::parse_comp [case model_comp_tt.log]]]
    f %.3f [expr {[dict get $h circuit] * 1e3}] [expr {[dict get $h model] * 1e3}]
} -result {32.830 32.817}
test hyst-terms {the pair's shift through the divider's gain, the sink through Rt, the delay on both ramps} -body {
    set p [dict create vshift 0.010 ihyst 10e-9 rt 1.5e6 rb 1.875e6 tdelay 2e-6 trip 1.080 release 1.100]
    set h [model::hysteresis $p]
    f %.4f [expr {[dict get $h circuit] * 1e3}] [expr {[dict get $h model] * 1e3}]
} -result {20.0000 33.4000}
test hyst-figures {the printed figures: both hysteresis values and their difference, model below or above} -body {
    set p [dict create vshift 0.010 ihyst 10e-9 rt 1.5e6 rb 1.875e6 tdelay 2e-6 trip 1.080 release 1.100]
    set below [model::figures_hyst $p]
    dict set p release 1.120
    list $below [dict get [model::figures_hyst $p] hyst_err_mv]
} -result {{hyst_mv 20.000 model_hyst_mv 33.400 hyst_err_mv 13.400} 6.600}

# ---- ladder block ----
test ladder-known {known answer: the tt currents, IR and the sinks} -body {
    set l [model::parse_ladder [case model_ladder_tt.log]]
    set c [dict get $l currents]
    list [llength $c] {*}[f %.4f {*}[lmap v [list [lindex $c 0] [lindex $c 32] [lindex $c 63] [dict get $l ir] \
        [dict get $l isink] [dict get $l isink_trim]] { expr {$v * 1e9} }]]
} -result {64 0.0003 49.9763 98.4091 99.9664 50.0611 0.7841}
test ladder-missing-code {a code missing fails} -body {
    regsub -line {^code k=45 .*$} [case model_ladder_tt.log] {} text
    model::parse_ladder $text
} -returnCodes error -result {the ladder block has no current for code 45}
test ladder-unsettled {a current still moving fails} -body {
    regsub -line {(^code k=45 ten=0 iout=\S+ iout_q=)\S+} [case model_ladder_tt.log] {\17.0E-08} text
    model::parse_ladder $text
} -returnCodes error -match glob -result {the ladder block had not settled*}
test ladder-control {the control's own outputs unlike the drivers fail} -body {
    model::parse_ladder [regsub -line {^control code=0 mismatch=\S+} [case model_ladder_tt.log] {control code=0 mismatch=0.5}]
} -returnCodes error -match glob -result {the ladder control's outputs at code 0*}
test ladder-no-trim {no window with TRIM_EN high fails} -body {
    regsub -line {^code k=\d+ ten=1 .*$} [case model_ladder_tt.log] {} text
    model::parse_ladder $text
} -returnCodes error -result {0 runs with TRIM_EN high, not one}

# ---- whole circuit ----
test whole-known {known answer: the tt trips} -body {
    dict get [model::parse_whole [case model_whole_tt.log]] trips
} -result {0 1.15963 32 1.07755 63 0.998029}
test whole-above {a fall in the fast part is passed over for the window sought again} -body {
    set text [string map {{window k=0 released=1 t_slow=0.000425083} {window k=0 released=1 t_slow=0.000425083 t_fall=0.0004201 trip=1.18233 tap_slope=0
window k=0 released=1 t_slow=0.000425083}} [case model_whole_tt.log]]
    list [llength [regexp -all -inline -line {^window k=0 } $text]] [dict get [model::parse_whole $text] trips]
} -result {2 {0 1.15963 32 1.07755 63 0.998029}}
test whole-unreleased {RST_N low before a window fails} -body {
    model::parse_whole [string map {{window k=32 released=1} {window k=32 released=0}} [case model_whole_tt.log]]
} -returnCodes error -result {RST_N was not released before the window of code 32}
test whole-unsettled {a tap still moving before a window fails} -body {
    model::parse_whole [string map {drift_mv=0.00216 drift_mv=0.0512} [case model_whole_tt.log]]
} -returnCodes error -match glob -result {the circuit had not settled at code 32*}
test whole-garbled {a trip with no value (its measure failed) fails} -body {
    model::parse_whole [string map {trip=1.07755 trip=} [case model_whole_tt.log]]
} -returnCodes error -match glob -result {garbled window line: window k=32*}
test whole-error {an ngspice error line fails} -body {
    model::parse_whole "[case model_whole_tt.log]\nError: measure  tf  when(WHEN) : out of interval\n"
} -returnCodes error -match glob -result {ngspice: Error: measure*}
test whole-missing {a missing log fails} -body {
    model::read_log [file join $cases model_no_such.log]
} -returnCodes error -match glob -result {no log *}
test whole-empty {an empty log fails} -setup {
    set empty [makeFile {} model_empty.log]
} -body {
    model::read_log $empty
} -cleanup {
    removeFile model_empty.log
} -returnCodes error -match glob -result {empty log *}

# ---- the model's Icarus run ----
test rnm-known {known answer: the model's trips} -body {
    model::parse_rnm [case model_rnm_tt.log]
} -result {0 1.159649 32 1.077571 63 0.998028}
test rnm-garbled {a garbled trip line fails} -body {
    model::parse_rnm [string map {v=1.0775710 v=1.07x} [case model_rnm_tt.log]]
} -returnCodes error -match glob -result {model trip is not a number*}
test rnm-fatal {a fatal message fails} -body {
    model::parse_rnm "FATAL: model/guetrim_rnm.sv:37: guetrim_rnm: cannot open ladder_currents.txt\n"
} -returnCodes error -match glob -result {icarus: FATAL*}

# ---- the worst pick ----
test worst-known {known answer: the tt figure, 0.021 mV at code 32} -body {
    set w [model::worst [model::parse_rnm [case model_rnm_tt.log]] \
        [dict get [model::parse_whole [case model_whole_tt.log]] trips] {0 32 63}]
    list [format %.3f [dict get $w err_mv]] [dict get $w code]
} -result {0.021 32}
test worst-model-above-first {the model above the transistors, worst at the first code} -body {
    model::worst {0 1.1650 32 1.0780 63 1.0000} {0 1.1600 32 1.0775 63 0.9990} {0 32 63}
} -match glob -result {err_mv 5.0000000000* code 0}
test worst-model-below-last {the model below the transistors, worst at the last code} -body {
    model::worst {0 1.1600 32 1.0770 63 0.9950} {0 1.1610 32 1.0775 63 1.0000} {0 32 63}
} -match glob -result {err_mv 5.0000000000* code 63}
test worst-missing {a code without a transistor trip fails} -body {
    model::worst {0 1.16 32 1.08 63 1.0} {0 1.16 63 1.0} {0 32 63}
} -returnCodes error -result {no transistor trip at code 32}

# ---- the windows: the model's static trip ----
test static-nominal {the nominal design: 1.080 V at code 32, 75 mV up at code 0} -body {
    set cur {}
    for {set k 0} {$k < 64} {incr k} { lappend cur [expr {100e-9 * $k / 64}] }
    set p [dict create vref 0.6 vos 0.0 rt 1.5e6 rb 1.875e6 isink 50e-9 currents $cur]
    f %.6f {*}[lmap k {0 32 63} { model::static_trip $p $k }]
} -result {1.155000 1.080000 1.007344}

# ---- decks ----
test deck-ladder-windows {the ladder deck reads 65 windows, TRIM_EN high in the last alone} -body {
    set d [model::ladder_deck H N 0.6]
    list [llength [regexp -all -inline -line {^echo "code k=\d+ ten=0 } $d]] \
        [regexp -all -inline -line {^echo "code k=\d+ ten=1 } $d] [regexp {\.options trtol = 7\n} $d]
} -result {64 {{echo "code k=32 ten=1 }} 1}
test deck-whole-codes {the whole deck: power-up at code 0's pins, then 32 and 63, TRIM_EN low} -body {
    set d [model::whole_deck H N R {0 1.18 32 1.10 63 1.02} 1.8]
    list [regexp {vc5 c5 0 pwl\(0 1\)} $d] [regexp {vcten cten 0 0\n} $d] \
        [regexp -all -inline -line {^echo "window k=\d+ released} $d] \
        [regexp {alter @vc5\[pwl\] = \[ 0 1 \$&tn 1 \$&te 0 \]} $d]
} -result {1 1 {{echo "window k=0 released} {echo "window k=32 released} {echo "window k=63 released}} 1}
test deck-whole-high {the power-up level: 50 mV over a first window above 1.15 V, else 1.2 V} -body {
    list [regexp {vcore_s vcore_s 0 pwl\(0 0 10u 0 20u 1.23 1 1.23\)} [model::whole_deck H N R {0 1.18 32 1.10} 1.8]] \
        [regexp {vcore_s vcore_s 0 pwl\(0 0 10u 0 20u 1.2 1 1.2\)} [model::whole_deck H N R {32 1.10 63 1.02} 1.8]]
} -result {1 1}
test deck-code-raise {a code change raises the rail to 50 mV over the next window where it is lower} -body {
    regexp -inline {if vn lt \S+} [model::code_lines 32 63 1.02]
} -result {{if vn lt 1.07}}
test deck-window-reseek {a fall above the window is sought again from 25 mV over it, at most the settling level} -body {
    set d [model::window_lines 63 1.0033]
    list [regexp -inline {let w = trip \+ \S+} $d] [regexp -inline {if w gt \S+} $d]
} -result {{{let w = trip + 0.025}} {{if w gt 1.2}}}

cleanupTests
