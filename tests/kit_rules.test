# kit_rules cases
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. scripts kit_rules.tcl]
source $script

proc layout {name} { ::kitrules::read_mag [file join $::cases $name] }
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

# the breaches of one rule, each {gap run x y} in nm
proc breaches {name rule} {
    set l [layout $name]
    foreach {r on width run space} $::kitrules::spacing_rules {
        if {$r ne $rule} continue
        set rules {}
        foreach {r2 on2 w2 run2 s2} $::kitrules::spacing_rules { if {$on2 eq $on} { lappend rules $r2 $w2 $run2 $s2 } }
        return [dict get [::kitrules::spacing [dict get $l $on] $rules] $rule]
    }
    error "no rule $rule"
}

# run the script as a program: {exit status, last line}
proc program {name} {
    set status [catch {exec [info nameofexecutable] $::script [file join $::cases $name]} out]
    list $status [lindex [lsearch -all -inline [split $out \n] "kit_rules: *"] end]
}

# N+ 12 um long beside a tie 0.5 um away: the far end is 12.5 um from the tie.
test lub-clean {clean layout: LU.b met at 12.5 um, every spacing rule met} -body {
    set lu [::kitrules::lu_b [layout kit_rules_clean.mag]]
    list [dict get $lu verdict] [near [dict get $lu worst] 12500 1] [program kit_rules_clean.mag]
} -result {met 1 {0 {kit_rules: PASS}}}

# the same N+ 24 um long: 24.5 um, a breach
test lub-far {N+ 24.5 um from its tie: LU.b breached} -body {
    set lu [::kitrules::lu_b [layout kit_rules_lub_far.mag]]
    list [dict get $lu verdict] [near [dict get $lu worst] 24500 1] [dict get $lu x] [program kit_rules_lub_far.mag]
} -result {breach 1 24000 {1 {kit_rules: FAIL (LU.b)}}}

# N+ from 0 to 30 um between ties at -0.5 and 30.5 um: the middle is 15.5 um from the nearer tie
# (31 um from the farther); a second N+ box is 11.6 um from its nearer tie at most.
test lub-order-1 {nearest of two ties, worst of two N+ boxes, one order} -body {
    set lu [::kitrules::lu_b [layout kit_rules_lub_order_ab.mag]]
    list [near [dict get $lu worst] 15500 1] [dict get $lu x] [dict get $lu verdict]
} -result {1 15000 met}

test lub-order-2 {the same, boxes and ties in the other order} -body {
    set lu [::kitrules::lu_b [layout kit_rules_lub_order_ba.mag]]
    list [near [dict get $lu worst] 15500 1] [dict get $lu x] [dict get $lu verdict]
} -result {1 15000 met}

test lub-no-tie {N+ with no contacted tie is a breach} -body {
    dict get [::kitrules::lu_b [dict create nplus {{0 0 1000 1000}} tie {{2000 0 2500 1000}}]] verdict
} -result breach

test lub-undecided {a farthest point 19.9 um away, within the sampling bound of 20 um, fails as undecided} -body {
    dict get [::kitrules::lu_b [dict create nplus {{0 0 19700 200}} tie {{-450 0 -200 200}} \
        tiecontact {{-400 80 -240 120}}]] verdict
} -result undecided

# Metal1: 0.5 um line with a neighbour 0.20 um away over 3 um (breach); a 0.3 um line (not wider
# than 0.3) and a 0.5 um line over 0.8 um (run not above 1 um) at the same space pass.
test m1e {M1.e: one breach, its space and run} -body {
    breaches kit_rules_m1e.mag M1.e
} -result {{200 3000 600.0 1500.0}}

test m1e-program {M1.e breach fails the script} -body {
    program kit_rules_m1e.mag
} -result {1 {kit_rules: FAIL (M1.e)}}

# Metal2, lines stacked in y: 0.5 um tall with a neighbour 0.22 um above over 3 um (breach);
# 0.25 um above elsewhere (met).
test m2e {M2.e across y: one breach at 0.22 um} -body {
    breaches kit_rules_m2e.mag M2.e
} -result {{220 3000 1500.0 610.0}}

# Metal3: a 12 um block with a line 0.4 um away over 12 um breaks the 0.6 um rule only; a 9 um
# block 0.3 um from its line breaks neither.
test m3f {M3.f: the 0.6 um space beside a 12 um block} -body {
    list [breaches kit_rules_m3f.mag M3.f] [breaches kit_rules_m3f.mag M3.e]
} -result {{{400 12000 12200.0 6000.0}} {}}

# TopMetal2: a 6 um line with a neighbour 4 um away over 60 um (breach), over 40 um (met)
test tm2 {TM2.bR: 5 um beside a 6 um line over 60 um, not over 40 um} -body {
    breaches kit_rules_tm2.mag TM2.bR
} -result {{4000 60000 8000.0 30000.0}}

test tm2-program {TM2.bR breach fails the script} -body {
    program kit_rules_tm2.mag
} -result {1 {kit_rules: FAIL (TM2.bR)}}

test missing {a missing file fails} -body {
    list [catch {layout kit_rules_no_such_file.mag} message] [string match "no such file*" $message] \
        [lindex [program kit_rules_no_such_file.mag] 0]
} -result {1 1 1}

test garbled {a garbled rect fails} -body {
    list [catch {layout kit_rules_garbled.mag} message] [string match "*garbled rect*" $message] \
        [lindex [program kit_rules_garbled.mag] 0]
} -result {1 1 1}

test truncated {a file with no end line fails} -body {
    list [catch {layout kit_rules_truncated.mag} message] [string match "*no '<< end >>'*" $message]
} -result {1 1}

cleanupTests
