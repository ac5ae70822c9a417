# ladder_size cases
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
namespace eval ::ladsize { variable no_main 1 }
source [file join $here .. scripts ladder_size.tcl]

proc near {x y rel} { expr {abs($x - $y) <= $rel * abs($y)} }

# ---- the model ----
test area-1 {quadrupling the area halves sigma (saturation)} -body {
    set s1 [::ladsize::sigma_rel 0.0431 2.5e-5 125.0 100]
    set s4 [::ladsize::sigma_rel 0.0431 2.5e-5 500.0 100]
    near [expr {$s1 / $s4}] 2.0 1e-12
} -result 1

test area-2 {quadrupling the area halves sigma (triode leg, ir > 0)} -body {
    set s1 [::ladsize::sigma_rel 0.05 0.0 30.0 100 96.875]
    set s4 [::ladsize::sigma_rel 0.05 0.0 120.0 100 96.875]
    near [expr {$s1 / $s4}] 2.0 1e-12
} -result 1

test model-1 {bias factor: ln(1+i)/i in saturation, 1/(1+i) as ir -> if} -body {
    list [near [::ladsize::mfactor 100] [expr {log(101.0) / 100}] 1e-12] \
         [near [::ladsize::mfactor 100 [expr {100 - 1e-12}]] [expr {1 / 101.0}] 1e-9] \
         [near [::ladsize::mfactor 100 50] [expr {log(101.0 / 51.0) / 50}] 1e-12]
} -result {1 1 1}

test model-2 {area_for inverts sigma_rel} -body {
    set A [::ladsize::area_for 0.0535 0.0 100 0.00221]
    near [::ladsize::sigma_rel 0.0535 0.0 $A 100] 0.00221 1e-12
} -result 1

test model-3 {a variance that is not positive is an error} -body {
    ::ladsize::sigma_rel 0.0535 -0.001 500.0 100 99
} -returnCodes error -match glob -result {*not positive*}

# ---- the fit: known answer ----
test fit-1 {synthetic sigmas from Noi/N*^2 = 0.0431 um^2 and BISQ = 0.5 %um are recovered} -body {
    set a 0.0431; set b2 [expr {0.005 ** 2}]
    set s1 [::ladsize::sigma_rel $a $b2 25.0 0.1]
    set s2 [::ladsize::sigma_rel $a $b2 25.0 100]
    set f [::ladsize::fit 0.1 $s1 100 $s2 25.0]
    list [near [dict get $f a] $a 1e-9] [near [dict get $f bisq2] $b2 1e-6]
} -result {1 1}

test fit-2 {known answer with BISQ = 2 %um on a 4 um^2 device: a factor of 2 in either is caught} -body {
    set a 0.02; set b2 [expr {0.02 ** 2}]
    set f [::ladsize::fit 0.1 [::ladsize::sigma_rel $a $b2 4.0 0.1] 100 [::ladsize::sigma_rel $a $b2 4.0 100] 4.0]
    list [format %.5f [dict get $f a]] [format %.6f [dict get $f bisq2]]
} -result {0.02000 0.000400}

test fit-3 {swapped levels give the same pair} -body {
    set a 0.0431; set b2 2.5e-5
    set s1 [::ladsize::sigma_rel $a $b2 25.0 0.1]
    set s2 [::ladsize::sigma_rel $a $b2 25.0 100]
    set f [::ladsize::fit 100 $s2 0.1 $s1 25.0]
    list [near [dict get $f a] $a 1e-9] [near [dict get $f bisq2] $b2 1e-6]
} -result {1 1}

test fit-4 {a strong-inversion spread larger than the weak one is refused} -body {
    ::ladsize::fit 0.1 0.01 100 0.05 25.0
} -returnCodes error -match glob -result {*not positive*}

test fit-5 {a non-numeric sigma is refused} -body {
    ::ladsize::fit 0.1 abc 100 0.007 25.0
} -returnCodes error -match glob -result {*bad input*}

# ---- the Monte Carlo file ----
test mc-1 {a good file: 200 samples each, sigma of a +-4 % alternating set} -body {
    set d [::ladsize::read_mc [file join $cases ladder_mc_ok.dat]]
    lassign [::ladsize::stats [dict get $d lo]] m s
    list [llength [dict get $d lo]] [llength [dict get $d hi]] [near $m 8.7e-9 1e-9] \
         [near [expr {$s / $m}] [expr {0.04 * sqrt(200.0 / 199.0)}] 1e-6]
} -result {200 200 1 1}

test mc-2 {garbled: fewer values than names} -body {
    ::ladsize::read_mc [file join $cases ladder_mc_garbled_count.dat]
} -returnCodes error -match glob -result {*names against*values*}

test mc-3 {garbled: a value that is no number} -body {
    ::ladsize::read_mc [file join $cases ladder_mc_garbled_value.dat]
} -returnCodes error -match glob -result {*no number*}

test mc-4 {too few samples in one array} -body {
    ::ladsize::read_mc [file join $cases ladder_mc_short.dat]
} -returnCodes error -match glob -result {*only 40 samples*}

test mc-5 {truncated: header without values} -body {
    ::ladsize::read_mc [file join $cases ladder_mc_truncated.dat]
} -returnCodes error -match glob -result {*expected a header and one row*}

test mc-6 {missing file} -body {
    ::ladsize::read_mc [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*cannot read*}

test mc-7 {the script fails (non-zero exit) on a garbled Monte Carlo file} -body {
    set f [open |[list [info nameofexecutable] << [string map [list @S [file join $here .. scripts ladder_size.tcl] @F [file join $cases ladder_mc_garbled_value.dat]] {
        namespace eval ::ladsize { variable no_main 1 }
        source {@S}
        if {[catch {::ladsize::read_mc {@F}} m]} { puts stderr $m; exit 1 }
        exit 0
    }]] r]
    set rc [catch {close $f}]
    set rc
} -result 1

# ---- worst-branch pick ----
test worst-1 {the worst branch in one order} -body {
    ::ladsize::worst {{bit5 0.088} {bit4 0.075} {bit3 0.078}}
} -result {bit5 0.088}

test worst-2 {the same branches in the other order} -body {
    ::ladsize::worst {{bit3 0.078} {bit4 0.075} {bit5 0.088}}
} -result {bit5 0.088}

test worst-3 {two unequal values, both orders} -body {
    list [::ladsize::worst {{a 0.1} {b 0.2}}] [::ladsize::worst {{b 0.2} {a 0.1}}]
} -result {{b 0.2} {b 0.2}}

test worst-4 {empty list is an error} -body {
    ::ladsize::worst {}
} -returnCodes error -match glob -result {*empty*}

# ---- inversion level from gm/ID ----
test level-1 {ratio and level are inverse} -body {
    near [::ladsize::level_for_ratio [::ladsize::ratio_for_level 100]] 100 1e-9
} -result 1

test level-2 {an ACM sweep with IS = 20 nA, n = 1.3: i = 100 is found at 2 uA and its VG} -body {
    set phit 0.025852; set n 1.3; set Is 20e-9; set vt0 0.6
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set i [expr {10 ** (-4 + 8.0 * $k / 4000)}]
        set q [expr {sqrt(1 + $i)}]
        set vg [expr {$vt0 + $n * $phit * ($q - 2 + log($q - 1))}]
        lappend rows [list $vg [expr {$Is * $i}] [expr {2.0 / ($n * $phit * (1 + $q))}]]
    }
    lassign [::ladsize::level_point $rows 100] v id
    set q [expr {sqrt(101.0)}]
    list [near $id 2e-6 0.01] [expr {abs($v - ($vt0 + $n * $phit * ($q - 2 + log($q - 1)))) < 1e-3}]
} -result {1 1}

# ---- the linear M-2M network ----
test net-1 {ideal ladder: binary currents, zero DNL} -body {
    set cur [::ladsize::all_codes 100.0 5.0 [lrepeat 17 0.0] [lrepeat 6 0.0] [lrepeat 6 0.0] 0.0]
    set ok 1
    for {set c 0} {$c < 64} {incr c} {
        if {abs([lindex $cur $c] - $c * 100.0 / 32) > 1e-9} { set ok 0 }
    }
    set m 0.0; foreach d [::ladsize::dnl_list $cur] { if {abs($d) > $m} { set m [expr {abs($d)}] } }
    list $ok [expr {$m < 1e-9}]
} -result {1 1}

test net-2 {MSB leg 0.1 % strong, stiff switches: DNL(32) = +32 x 0.1 % = +0.032 LSB} -body {
    set e [lrepeat 17 0.0]; lset e 0 1e-3
    set d [::ladsize::dnl_list [::ladsize::all_codes 100.0 1e9 $e [lrepeat 6 0.0] [lrepeat 6 0.0] 0.0]]
    near [lindex $d 31] 0.032 0.02
} -result 1

test net-3 {the same error on the bit-4 leg shows at the step 15 -> 16, with the right sign} -body {
    set e [lrepeat 17 0.0]; lset e 1 -1e-3
    set d [::ladsize::dnl_list [::ladsize::all_codes 100.0 1e9 $e [lrepeat 6 0.0] [lrepeat 6 0.0] 0.0]]
    list [expr {[lindex $d 15] < -0.01}] [expr {abs([lindex $d 31]) < 0.01}]
} -result {1 1}

test net-4 {sigma(DNL) of the MSB step: 32 sqrt(s5^2 + srest^2) > 32 s5 with the rest's spread} -body {
    set sig [lrepeat 17 0.0]; lset sig 0 1e-3
    set ds [::ladsize::dnl_sigma 100.0 1e9 $sig [lrepeat 6 0.0] 0.0]
    near [lindex [dict get $ds nmos] 31] 0.032 0.02
} -result 1

test budget-1 {MSB target: 0.1 LSB share gives 0.1/(32 sqrt 2)} -body {
    near [::ladsize::msb_sigma_target 0.1] [expr {0.1 / (32 * sqrt(2))}] 1e-12
} -result 1

test cvs-1 {equation 3: L for a 0.16 % loss at 1.27 V, mu0 548 cm^2/Vs, vsat 1e7 cm/s} -body {
    set l [::ladsize::cvs_lmin 0.0548 1.27 1e5 0.0015625]
    expr {abs($l - 12.3) < 0.2}
} -result 1

cleanupTests
