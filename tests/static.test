# static threshold cases

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts static.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build tests static]
file mkdir $scratch
configure -tmpdir $scratch

proc text {name} {
    set f [open [file join $::cases $name]]
    set t [read $f]
    close $f
    return $t
}

# A binary raw file of one point from a header's variable lines and values.
proc raw {name variables values {extra 0}} {
    set path [file join [temporaryDirectory] $name]
    set f [open $path wb]
    set lines [list "Title: case" "Plotname: Transient Analysis" "Flags: real" \
        "No. Variables: [llength $variables]" "No. Points: 1" "Variables:"]
    set i 0
    foreach v $variables { lappend lines "\t$i\t[lindex $v 0]\t[lindex $v 1]"; incr i }
    puts -nonewline $f "[join $lines \n]\nBinary:\n"
    puts -nonewline $f [binary format q* [lrange $values 0 end-$extra]]
    close $f
    return $path
}

# The fine sweeps of the tt run in tests/cases: coarse ends at 1.080 V (falling) and 1.105 V (rising),
# reached in 1 mV steps as that run's were.
set fine [static::fine_sweeps 1.100 {last 1.080000} 1.070 {last 1.105000} 1e-3]
proc tables {{released {}} {asserted {}}} {
    if {$released eq ""} { set released [text static_fine_released.log] }
    if {$asserted eq ""} { set asserted [text static_fine_asserted.log] }
    return [dict merge [static::parse_sweeps $released] [static::parse_sweeps $asserted]]
}
proc rounded {result} {
    return [list [format %.5f [dict get $result trip_v]] [format %.5f [dict get $result rel_v]] \
        [format %.2f [dict get $result hyst_mv]]]
}

# ---- snapshots from ngspice's binary raw files ----
test raw-known {an RC charge's last point: node voltages only} -body {
    set d [static::raw_last [file join $cases static_rc.raw]]
    list [lsort [dict keys $d]] [format %.6f [dict get $d in]] [format %.6f [dict get $d out]] \
        [format %.6f [dict get $d mid]]
} -result {{in mid out} 1.000000 0.999461 0.538992}
test raw-model-node {a node inside a device model and a current are left out} -body {
    dict keys [static::raw_last [raw model.raw {{time time} {v(a) voltage} {v(n.x1.m#di) voltage} \
        {i(v1) current}} {1e-6 0.75 0.5 1e-9}]]
} -result a
test raw-truncated {a raw file short of its last value fails} -body {
    static::raw_last [raw short.raw {{time time} {v(a) voltage}} {1e-6 0.75} 1]
} -returnCodes error -match glob -result {*holds 8 bytes of data, not 16}
test raw-garbled {a garbled variable line fails} -body {
    static::raw_last [raw garbled.raw {{time time} {{v(a) x} voltage}} {1e-6 0.75}]
} -returnCodes error -match glob -result {garbled variable line*}
test raw-missing {a missing raw file fails} -body {
    static::raw_last [file join $cases no_such.raw]
} -returnCodes error -match glob -result {no raw file*}
test raw-ascii {an ASCII raw file fails} -body {
    static::raw_last [makeFile "Title: case\nValues:\n 0 1\n" ascii.raw]
} -returnCodes error -match glob -result {*is not a binary raw file}

test nodesets-known {a snapshot's nodesets, sorted by node} -body {
    static::nodesets {xdut.tap 0.6107 rst_n 3.3}
} -result ".nodeset v(rst_n)=3.3\n.nodeset v(xdut.tap)=0.6107"

# ---- sweep plans ----
test plan-known {a falling plan in 1 mV steps} -body {
    static::plan 1.100 1.097 -0.001
} -result {1.100000 1.099000 1.098000 1.097000}
test plan-empty {a plan without a step fails} -body {
    static::plan 1.100 1.100 -0.001
} -returnCodes error -match glob -result {*has no step}
test fine-known {fine plans: 1 mV steps to 2 mV short of each end, then 0.1 mV to 4 mV past it} -body {
    lassign $fine r a
    list [lindex $r 0] [llength [lindex $r 1]] [lrange [lindex $r 1] 17 19] [lindex $r 1 end] \
        [lindex $a 0] [llength [lindex $a 1]] [lrange [lindex $a 1] 32 34] [lindex $a 1 end]
} -result {released 79 {1.083000 1.082000 1.081900} 1.076000 asserted 94 {1.102000 1.103000 1.103100} 1.109000}
test source-known {the planned values as a B-source on the index} -body {
    static::source_lines {1.100000 1.099000 1.098000}
} -result "vsw sw 0 0\nbcore vcore_s 0 v = pwl(v(sw),\n+ 0, 1.100000, 1, 1.099000, 2, 1.098000)"

# ---- branches and thresholds (tt, code 32, from the tt run of scripts/detect.tcl) ----
test thresholds-known {trip 1.07975 V, release 1.10555 V, 25.80 mV} -body {
    rounded [static::thresholds [tables] $fine 3.3]
} -result {1.07975 1.10555 25.80}
test thresholds-ends {each branch's last point and the first without it} -body {
    set r [static::thresholds [tables] $fine 3.3]
    list [dict get $r released last] [dict get $r released next] [dict get $r asserted last] \
        [dict get $r asserted next]
} -result {1.079800 1.079700 1.105500 1.105600}
test thresholds-landing {a sweep that lands on the other state past the end gives the same trip} -body {
    set t [text static_fine_released.log]
    set row "41\t4.1e+01\t1.0796997e+00\t6.8e-10\t3.3e+00\t7.7e-04\t1.5e-10\t2.2325e+00\t5.9e-01\t3.3e+00\t5.0e-08\t5.0e-08\t5.0e-08\t"
    regsub {end released} $t "$row\nend released" t
    rounded [static::thresholds [tables $t] $fine 3.3]
} -result {1.07975 1.10555 25.80}
test thresholds-swapped {the released sweep read as the asserted one fails} -body {
    set t [string map {released asserted} [text static_fine_released.log]]
    set a [string map {asserted released} [text static_fine_asserted.log]]
    static::thresholds [tables $a $t] $fine 3.3
} -returnCodes error -match glob -result {the released sweep*}
test thresholds-between {a point between the states fails} -body {
    set t [text static_fine_released.log]
    set row "41\t4.1e+01\t1.0796997e+00\t1.65e+00\t1.65e+00\t7.7e-04\t1.5e-10\t2.2325e+00\t5.9e-01\t3.3e+00\t5.0e-08\t5.0e-08\t5.0e-08\t"
    regsub {end released} $t "$row\nend released" t
    static::thresholds [tables $t] $fine 3.3
} -returnCodes error -match glob -result {*lands between states at*}
test thresholds-cut-short {a sweep stopped with COMP still at its rail fails} -body {
    set t [join [lrange [split [text static_fine_released.log] \n] 0 end-12] \n]
    static::thresholds [tables "$t\nend released"] $fine 3.3
} -returnCodes error -match glob -result {the released branch stops at 1.080800 V with COMP still at*}
test thresholds-cut-short-rise {an asserted sweep stopped early fails} -body {
    set t [join [lrange [split [text static_fine_asserted.log] \n] 0 end-8] \n]
    static::thresholds [tables {} "$t\nend asserted"] $fine 3.3
} -returnCodes error -match glob -result {the asserted branch stops at*COMP still at*}
test thresholds-coarse {a branch that ends in a coarse step fails} -body {
    set t [join [lrange [split [text static_fine_released.log] \n] 0 14] \n]
    static::thresholds [tables "$t\nend released"] $fine 3.3
} -returnCodes error -match glob -result {the released branch ends in a coarse step*}
test thresholds-no-start {a sweep whose start did not converge fails} -body {
    static::thresholds [tables "sweep released\nend released"] $fine 3.3
} -returnCodes error -result {the released sweep has no point: its start did not converge}
test thresholds-to-end {a branch that runs to the sweep's end fails} -body {
    lassign $fine r a
    set lines {}
    foreach line [split [text static_fine_released.log] \n] {
        if {[regexp {^(\d+)\t} $line -> i] && $i > 22} continue
        lappend lines $line
    }
    set short [list [list released [lrange [lindex $r 1] 0 22]] $a]
    static::thresholds [tables [join $lines \n]] $short 3.3
} -returnCodes error -result {the released branch runs to the sweep's end (1.081600 V)}
test thresholds-past-plan {rows beyond the plan fail} -body {
    lassign $fine r a
    set short [list [list released [lrange [lindex $r 1] 0 22]] $a]
    static::thresholds [tables] $short 3.3
} -returnCodes error -result {the released sweep has a point out of its plan (index 23.0)}
test branch-restart {a run stopped away from the end is started again; a point that fails twice is left out} -body {
    set rows [lrange [dict get [tables] released] 0 end]
    proc runner {name plan} {
        # the first run stops at point 5, its restart there fails, the next from point 6 runs on
        global rows calls
        incr calls
        set n [expr {[llength $::plan_all] - [llength $plan]}]
        switch $calls {
            1 { return [lrange $rows 0 4] }
            2 { return {} }
            default {
                set out {}
                foreach row [lrange $rows $n end] { lset row 0 [expr {[lindex $row 0] - $n}]; lappend out $row }
                return $out
            }
        }
    }
    set ::calls 0
    set ::plan_all [lindex $fine 0 1]
    set got [static::sweep_branch released $::plan_all 3.3 runner]
    set end [static::branch_end $got released $::plan_all 3.3]
    list $::calls [llength $got] [lindex $got 4 0] [lindex $got 5 0] [dict get $end last]
} -result {3 40 4.0 6.0 1.079800}
test thresholds-other-plan {rows of another plan fail} -body {
    lassign $fine r a
    set shifted [list [list released [lrange [lindex $r 1] 1 end]] $a]
    static::thresholds [tables] $shifted 3.3
} -returnCodes error -match glob -result {the released sweep's point 0 is at VCORE*}
test thresholds-dead-reference {a start with the reference's current at zero fails} -body {
    set t [text static_fine_released.log]
    regsub {5\.0052883\d*e-08} $t {1.2e-12} t
    static::thresholds [tables $t] $fine 3.3
} -returnCodes error -match glob -result {the released sweep has the reference's current at 1.2e-12 A*}
test parse-garbled {a garbled row fails} -body {
    set t [text static_fine_released.log]
    regsub {3\.2999994826e\+00} $t {3.3V?} t
    static::parse_sweeps $t
} -returnCodes error -match glob -result {garbled row in sweep released*}
test parse-no-end {a table without its end fails} -body {
    static::parse_sweeps [string map {{end released} {}} [text static_fine_released.log]]
} -returnCodes error -result {sweep released has no end}
test parse-one-point {a sweep of one point, which ngspice prints as single values, is one row} -body {
    set values {1.07 6.8e-10 3.3 7.7e-4 1.5e-10 2.2325 0.59 3.3 5.0e-8 4.9e-8 4.9e-8}
    set text "sweep asserted\n"
    foreach probe [join $static::probes] v $values { append text "$probe = $v\n" }
    append text "end asserted\n"
    dict get [static::parse_sweeps $text] asserted
} -result {{0 1.07 6.8e-10 3.3 0.00077 1.5e-10 2.2325 0.59 3.3 5e-8 4.9e-8 4.9e-8}}
test parse-one-point-short {a single-point sweep short of a value fails} -body {
    static::parse_sweeps "sweep asserted\nv(vcore) = 1.07\nv(rst_n) = 6.8e-10\nend asserted\n"
} -returnCodes error -result {sweep asserted has 2 single values}
test temps-known {the analyses' temperatures} -body {
    static::temps "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\nx\nDoing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
} -result {70.0 0.0}

foreach f {model.raw short.raw garbled.raw} { file delete [file join $scratch $f] }

# cleanupTests clears the counts: read them first
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
