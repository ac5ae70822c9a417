#!/usr/bin/env tclsh
# ladder sizing
#
# Method: Klimach, Schneider and Galup-Montoro, "An M-2M Digital-to-Analog Converter Design
# Methodology Based on a Physical Mismatch Model", sections IV and V (their equation 2).

package require Tcl 8.6

namespace eval ::ladsize {
    variable kB_q 8.617333262e-5   ;# V/K
    # ---- the kit's mismatch coefficients (sg13g2_moshv_mismatch.lib), um units ----
    variable avt_p 4.5e-3          ;# V um, PMOS
    variable abeta_p 0.004         ;# 1 um, PMOS (0.4 %um)
    # ---- ladder ----
    variable nbits 6
}

# ============================ the mismatch model ============================

# The bias factor of equation 2: ln((1+if)/(1+ir))/(if-ir); ln(1+if)/if in saturation (ir = 0);
# 1/(1+if) in the limit ir -> if.
proc ::ladsize::mfactor {if {ir 0.0}} {
    if {$if <= 0 || $ir < 0} { error "inversion levels must be positive (if=$if ir=$ir)" }
    set d [expr {$if - $ir}]
    if {abs($d) < 1e-9 * (1.0 + $if)} { return [expr {1.0 / (1.0 + $if)}] }
    return [expr {log((1.0 + $if) / (1.0 + $ir)) / $d}]
}

# Relative current mismatch sigma(I)/I of a device (or series-parallel composite) of gate area
# `area` (um^2). a = Noi/N*^2 (um^2), bisq2 = BISQ^2 (um^2, BISQ as a fraction times um).
proc ::ladsize::sigma_rel {a bisq2 area if {ir 0.0}} {
    if {$area <= 0} { error "area must be positive" }
    set v [expr {($a * [mfactor $if $ir] + $bisq2) / $area}]
    if {$v <= 0} { error "model variance not positive (a=$a bisq2=$bisq2 if=$if)" }
    return [expr {sqrt($v)}]
}

# Two levels, two equations: sigma_k^2 * WL = a f(i_k) + bisq2, k = 1, 2 (saturation, ir = 0).
# Returns a dict {a bisq2}.
proc ::ladsize::fit {i1 s1 i2 s2 area} {
    foreach v [list $i1 $s1 $i2 $s2 $area] {
        if {![string is double -strict $v] || $v <= 0} { error "fit: bad input '$v'" }
    }
    set f1 [mfactor $i1]; set f2 [mfactor $i2]
    if {abs($f1 - $f2) < 1e-6} { error "fit: the two inversion levels must differ" }
    set y1 [expr {$s1 * $s1 * $area}]
    set y2 [expr {$s2 * $s2 * $area}]
    set a [expr {($y1 - $y2) / ($f1 - $f2)}]
    set b [expr {$y2 - $a * $f2}]
    if {$a <= 0} { error "fit: Noi/N*^2 not positive ($a): the weak-inversion spread must exceed the strong" }
    return [dict create a $a bisq2 $b]
}

# Gate area that gives sigma(I)/I = sig at inversion level i (saturation).
proc ::ladsize::area_for {a bisq2 i sig} {
    if {$sig <= 0} { error "target sigma must be positive" }
    set v [expr {$a * [mfactor $i] + $bisq2}]
    if {$v <= 0} { error "model variance not positive at i=$i" }
    return [expr {$v / ($sig * $sig)}]
}

# sigma(DNL) at the MSB transition (code 31 -> 32). With I5 = IR/2 = 32 LSB the step is
# I(32) - I(31) = 2 I5 - IR + Iterm, so its error is 2 dI5; dI5 = I5 (e5 - erest)/2 for a leg
# error e5 against the rest of the ladder erest. sigma(DNL) = 32 sqrt(s5^2 + srest^2) <= share
# with srest <= s5 gives s5 <= share / (32 sqrt 2): the MSB leg's own current error is then
# at most share/sqrt(2) LSB.
proc ::ladsize::msb_sigma_target {share {nbits 6}} {
    return [expr {$share / (2.0**($nbits - 1) * sqrt(2.0))}]
}

# Shortest channel that keeps equation 3's velocity-saturation loss of current below `loss`:
# mu = mu0 / sqrt(1 + (mu0 VDS / (L vsat))^2). mu0 in m^2/Vs, vsat in m/s; returns um.
proc ::ladsize::cvs_lmin {mu0 vds vsat loss} {
    if {$loss <= 0 || $loss >= 1} { error "loss must lie in (0,1)" }
    set x [expr {sqrt(1.0 / ((1.0 - $loss) ** 2) - 1.0)}]
    return [expr {$mu0 * $vds / ($vsat * $x) * 1e6}]
}

# ===================== inversion level from gm/ID (ACM) =====================
# gm/ID = 2 / (n phit (1 + sqrt(1+i))); at i -> 0 it is 1/(n phit), the weak-inversion plateau.
proc ::ladsize::ratio_for_level {i} { return [expr {2.0 / (1.0 + sqrt(1.0 + $i))}] }
proc ::ladsize::level_for_ratio {r} {
    if {$r <= 0 || $r > 1} { error "gm/ID ratio must lie in (0,1]" }
    return [expr {(2.0 / $r - 1.0) ** 2 - 1.0}]
}

# rows: list of {v id gmid}, v rising. Returns {v id gmid} where gm/ID has fallen to
# ratio_for_level(i) of its plateau (largest value), on the strong side of the plateau.
# Points carrying less than `floor` (leakage, reversed bias) are left out of the plateau.
proc ::ladsize::level_point {rows i {floor 1e-11}} {
    if {[llength $rows] < 10} { error "sweep too short" }
    lassign [plateau_at $rows $floor] gmax kmax
    if {$gmax <= 0} { error "sweep has no positive gm/ID" }
    set t [expr {$gmax * [ratio_for_level $i]}]
    for {set k [expr {$kmax + 1}]} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] v0 i0 g0
        lassign [lindex $rows $k] v1 i1 g1
        if {$g0 >= $t && $g1 < $t} {
            set f [expr {($g0 - $t) / ($g0 - $g1)}]
            set v [expr {$v0 + $f * ($v1 - $v0)}]
            set id [expr {exp(log($i0) + $f * (log($i1) - log($i0)))}]
            return [list $v $id $t]
        }
    }
    error "inversion level $i not reached in the sweep"
}

# Voltage, and gm/ID there, at which the sweep carries current `cur` (log interpolation).
proc ::ladsize::v_at_current {rows cur} {
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] v0 i0 g0
        lassign [lindex $rows $k] v1 i1 g1
        if {$i0 > 0 && $i0 < $cur && $i1 >= $cur} {
            set f [expr {(log($cur) - log($i0)) / (log($i1) - log($i0))}]
            return [list [expr {$v0 + $f * ($v1 - $v0)}] [expr {$g0 + $f * ($g1 - $g0)}]]
        }
    }
    error "current $cur not reached in the sweep"
}

# Weak-inversion plateau of gm/ID: its largest value over points above `floor` (A), the sweep's
# two end points left out (one-sided derivatives). Returns {gmax index}.
proc ::ladsize::plateau_at {rows {floor 1e-11}} {
    set gmax 0.0; set kmax -1
    set n [llength $rows]
    for {set k 1} {$k < $n - 1} {incr k} {
        lassign [lindex $rows $k] v id g
        if {$id > $floor && $g > $gmax} { set gmax $g; set kmax $k }
    }
    if {$kmax < 0} { error "sweep has no point above $floor A" }
    return [list $gmax $kmax]
}
proc ::ladsize::plateau {rows {floor 1e-11}} { return [lindex [plateau_at $rows $floor] 0] }

# ============================== file readers ==============================

proc ::ladsize::slurp {file} {
    if {![file readable $file]} { error "cannot read $file" }
    set f [open $file r]; set t [read $f]; close $f
    return $t
}

# wrdata sweep file: a header line of names, then rows of three numbers {v id gmid}.
proc ::ladsize::read_sweep {file} {
    set lines [split [string trim [slurp $file]] \n]
    if {[llength $lines] < 11} { error "$file: too few lines" }
    set hdr [lindex $lines 0]
    if {[llength $hdr] != 3} { error "$file: header is not three names" }
    set rows {}
    foreach l [lrange $lines 1 end] {
        if {[llength $l] != 3} { error "$file: row '$l' is not three numbers" }
        foreach x $l { if {![string is double -strict $x]} { error "$file: '$x' is no number" } }
        lappend rows $l
    }
    return $rows
}

# wrdata Monte Carlo file: one line of vector names, one line of values. Returns a dict with
# keys lo and hi: the drain currents (A, positive) of the two 200-device arrays.
proc ::ladsize::read_mc {file {nmin 100}} {
    set lines [split [string trim [slurp $file]] \n]
    if {[llength $lines] != 2} { error "$file: expected a header and one row, got [llength $lines] lines" }
    set names [lindex $lines 0]; set vals [lindex $lines 1]
    if {[llength $names] != [llength $vals]} {
        error "$file: [llength $names] names against [llength $vals] values"
    }
    set out [dict create lo {} hi {}]
    foreach n $names v $vals {
        if {![regexp {^v\.x(lo|hi)\..*\.vm#branch$} $n -> grp]} { continue }
        if {![string is double -strict $v]} { error "$file: value '$v' of $n is no number" }
        set i [expr {double($v)}]   ;# vm sits in the drain lead: its branch current is the drain current
        if {$i <= 0} { error "$file: $n carries no drain current ($v)" }
        dict lappend out $grp $i
    }
    foreach g {lo hi} {
        if {[llength [dict get $out $g]] < $nmin} {
            error "$file: only [llength [dict get $out $g]] samples in array $g (need $nmin)"
        }
    }
    return $out
}

# {mean sd} with the n-1 estimate.
proc ::ladsize::stats {xs} {
    set n [llength $xs]
    if {$n < 2} { error "stats: need two values" }
    set m 0.0; foreach x $xs { set m [expr {$m + $x}] }; set m [expr {$m / $n}]
    set s 0.0; foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($s / ($n - 1))}]]
}

# The worst (largest value) of a list of {name value}; the first one on a tie.
proc ::ladsize::worst {pairs} {
    if {[llength $pairs] == 0} { error "worst: empty list" }
    set best [lindex $pairs 0]
    foreach p [lrange $pairs 1 end] {
        if {[llength $p] != 2 || ![string is double -strict [lindex $p 1]]} { error "worst: bad pair '$p'" }
        if {[lindex $p 1] > [lindex $best 1]} { set best $p }
    }
    return $best
}

# ===================== the ladder as a linear network =====================
# In the ACM model a device's current is IS (if - ir), if and ir being functions of the source and
# drain potentials alone (common gate, common bulk). With P = if0 - u (u the inversion level a
# terminal potential stands for) every ladder composite is a linear conductance IS between its two
# terminals: the M-2M ladder is exactly an R-2R network in P. Units: IS = 1, so the MSB leg carries
# if0 and IR = 2 if0. Unknowns: ladder nodes N0..N5 (N0 = LIN, the MSB's node), feet F0..F5, FT.
# Element k (k = 0 the MSB) : shunt Nk-Fk, conductance 1+e; series Nk-N(k+1): 2 + ea + eb;
# terminator N5-FT: 1+e. Each foot goes through its PMOS switch, linearised about its nominal
# current as Inom + G (P_F - d): G = G5/2^k (switch sized with the bit current), d the switch's
# offset in P units.
#
# eps: 17 values: shunt0..5, term, ser0a ser0b ... ser4a ser4b. don, doff: 6 values (k = 0..5),
# dT: the terminator's always-on switch. Returns the current into OUT (IS units).
proc ::ladsize::gauss_solve {A b} {
    set n [llength $b]
    for {set c 0} {$c < $n} {incr c} {
        set p $c; set pv [expr {abs([lindex $A $c $c])}]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $A $r $c]) > $pv} { set p $r; set pv [expr {abs([lindex $A $r $c])}] }
        }
        if {$pv < 1e-300} { error "singular network" }
        if {$p != $c} {
            set t [lindex $A $c]; lset A $c [lindex $A $p]; lset A $p $t
            set t [lindex $b $c]; lset b $c [lindex $b $p]; lset b $p $t
        }
        set piv [lindex $A $c $c]
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $A $r $c] / $piv}]
            if {$f == 0} continue
            for {set k $c} {$k < $n} {incr k} {
                lset A $r $k [expr {[lindex $A $r $k] - $f * [lindex $A $c $k]}]
            }
            lset b $r [expr {[lindex $b $r] - $f * [lindex $b $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $b $r]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} { set s [expr {$s - [lindex $A $r $k] * [lindex $x $k]}] }
        lset x $r [expr {$s / [lindex $A $r $r]}]
    }
    return $x
}

# Solve the network for one code; returns {iout potentials switchcurrents}.
proc ::ladsize::network {if0 G5 eps don doff dT code} {
    set nb 6; set n [expr {2 * $nb + 1}]
    set A {}; for {set r 0} {$r < $n} {incr r} { lappend A [lrepeat $n 0.0] }
    set b [lrepeat $n 0.0]
    set fT [expr {2 * $nb}]
    # stamp a conductance g between unknowns i, j
    set stamp {{i j g} {
        upvar A A
        lset A $i $i [expr {[lindex $A $i $i] + $g}]
        lset A $j $j [expr {[lindex $A $j $j] + $g}]
        lset A $i $j [expr {[lindex $A $i $j] - $g}]
        lset A $j $i [expr {[lindex $A $j $i] - $g}]
    }}
    for {set k 0} {$k < $nb} {incr k} {
        apply $stamp $k [expr {$nb + $k}] [expr {1.0 + [lindex $eps $k]}]
        if {$k < $nb - 1} {
            set ea [lindex $eps [expr {7 + 2 * $k}]]; set eb [lindex $eps [expr {8 + 2 * $k}]]
            apply $stamp $k [expr {$k + 1}] [expr {2.0 + $ea + $eb}]
        }
    }
    apply $stamp [expr {$nb - 1}] $fT [expr {1.0 + [lindex $eps 6]}]
    # switches: foot -> I = Inom + G (P - d), i.e. a conductance G to ground plus a current
    set d {}
    for {set k 0} {$k < $nb} {incr k} {
        set bit [expr {$nb - 1 - $k}]
        lappend d [expr {(($code >> $bit) & 1) ? [lindex $don $k] : [lindex $doff $k]}]
    }
    lappend d $dT
    for {set k 0} {$k <= $nb} {incr k} {
        set idx [expr {$nb + $k}]
        set sc [expr {$k < $nb ? 2.0 ** (-$k) : 2.0 ** (-($nb - 1))}]
        set G [expr {$G5 * $sc}]; set Inom [expr {$if0 * $sc}]
        lset A $idx $idx [expr {[lindex $A $idx $idx] + $G}]
        lset b $idx [expr {[lindex $b $idx] - $Inom + $G * [lindex $d $k]}]
    }
    lset b 0 [expr {[lindex $b 0] + 2.0 * $if0}]
    set P [gauss_solve $A $b]
    set isw {}; set iout 0.0
    for {set k 0} {$k <= $nb} {incr k} {
        set sc [expr {$k < $nb ? 2.0 ** (-$k) : 2.0 ** (-($nb - 1))}]
        set i [expr {$if0 * $sc + $G5 * $sc * ([lindex $P [expr {$nb + $k}]] - [lindex $d $k])}]
        lappend isw $i
        if {$k < $nb && (($code >> ($nb - 1 - $k)) & 1)} { set iout [expr {$iout + $i}] }
    }
    return [list $iout $P $isw]
}

# DNL (LSB, end-point LSB) of a list of 64 output currents; element c-1 is the step c-1 -> c.
proc ::ladsize::dnl_list {cur} {
    set n [llength $cur]
    if {$n < 3} { error "dnl_list: too few codes" }
    set lsb [expr {([lindex $cur end] - [lindex $cur 0]) / ($n - 1)}]
    if {$lsb == 0} { error "dnl_list: zero full scale" }
    set out {}
    for {set c 1} {$c < $n} {incr c} {
        lappend out [expr {([lindex $cur $c] - [lindex $cur [expr {$c - 1}]]) / $lsb - 1.0}]
    }
    return $out
}

proc ::ladsize::all_codes {if0 G5 eps don doff dT} {
    set cur {}
    for {set c 0} {$c < 64} {incr c} { lappend cur [lindex [network $if0 $G5 $eps $don $doff $dT $c] 0] }
    return $cur
}

# Operating point of every composite: {if ir} for shunt0..5, term, ser0a..ser4b (eps order).
proc ::ladsize::element_levels {if0 G5} {
    lassign [network $if0 $G5 [lrepeat 17 0.0] [lrepeat 6 0.0] [lrepeat 6 0.0] 0.0 63] iout P
    set u {}; foreach p $P { lappend u [expr {$if0 - $p}] }
    set out {}
    for {set k 0} {$k < 6} {incr k} { lappend out [list [lindex $u [expr {6 + $k}]] [lindex $u $k]] }
    lappend out [list [lindex $u 12] [lindex $u 5]]
    for {set k 0} {$k < 5} {incr k} {
        set lv [list [lindex $u [expr {$k + 1}]] [lindex $u $k]]
        lappend out $lv $lv
    }
    return $out
}

# sigma(DNL) of every step from linear sensitivities. sig_eps: 17 sigmas (relative conductance),
# sig_d: 6 sigmas (P units) of each switch of pair k (both switches of a pair alike), sig_dT.
# Returns a dict: nmos, sw, total (63 sigmas each, step c-1 -> c at index c-1).
proc ::ladsize::dnl_sigma {if0 G5 sig_eps sig_d sig_dT} {
    set h 1e-3
    set z17 [lrepeat 17 0.0]; set z6 [lrepeat 6 0.0]
    set base [dnl_list [all_codes $if0 $G5 $z17 $z6 $z6 0.0]]
    set vn [lrepeat 63 0.0]; set vs [lrepeat 63 0.0]
    set addvar {{acc base new h} {
        set out {}
        foreach a $acc b0 $base x $new { lappend out [expr {$a + (($x - $b0) / $h) ** 2}] }
        return $out
    }}
    for {set j 0} {$j < 17} {incr j} {
        set e $z17; lset e $j [expr {$h * [lindex $sig_eps $j]}]
        set vn [apply $addvar $vn $base [dnl_list [all_codes $if0 $G5 $e $z6 $z6 0.0]] $h]
    }
    for {set k 0} {$k < 6} {incr k} {
        foreach which {on off} {
            set don $z6; set doff $z6
            if {$which eq "on"} { lset don $k [expr {$h * [lindex $sig_d $k]}] } else { lset doff $k [expr {$h * [lindex $sig_d $k]}] }
            set vs [apply $addvar $vs $base [dnl_list [all_codes $if0 $G5 $z17 $don $doff 0.0]] $h]
        }
    }
    set vs [apply $addvar $vs $base [dnl_list [all_codes $if0 $G5 $z17 $z6 $z6 [expr {$h * $sig_dT}]]] $h]
    set n {}; set s {}; set t {}
    foreach a $vn b $vs { lappend n [expr {sqrt($a)}]; lappend s [expr {sqrt($b)}]; lappend t [expr {sqrt($a + $b)}] }
    return [dict create nmos $n sw $s total $t]
}

# {name value} of each bit's major step (code 2^b - 1 -> 2^b), for worst{}.
proc ::ladsize::bit_steps {sig} {
    set out {}
    for {set b 0} {$b < 6} {incr b} { lappend out [list "bit$b" [lindex $sig [expr {(1 << $b) - 1}]]] }
    return $out
}

# =============================== the run ===============================

proc ::ladsize::fmt {x {d 3}} { return [format "%.${d}g" $x] }

# Run benches/mc_nmos.sp in dir with the given mc_params.inc text.
proc ::ladsize::run_deck {root dir lib temp params} {
    file mkdir $dir
    set pdk [file join $::env(PDK_ROOT) ihp-sg13g2]
    file copy -force [file join $pdk libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set f [open [file join $dir mc_params.inc] w]
    puts $f "* written by scripts/ladder_size.tcl"
    puts $f ".lib cornerMOShv.lib $lib"
    puts $f ".temp $temp"
    puts $f ".option seed=20251"
    puts $f ".param $params"
    close $f
    foreach old {nmos_sweep.dat pmos_sweep.dat mc_samples.dat} { file delete -force [file join $dir $old] }
    set deck [file join $root benches mc_nmos.sp]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck > ngspice.log 2>@1} msg]
    cd $here
    if {$rc} { error "ngspice failed in $dir: $msg" }
    set log [slurp [file join $dir ngspice.log]]
    if {[regexp -line {^(Error|.*[Ee]rror:).*$} $log m]} { error "ngspice error in $dir: $m" }
}

# One characterisation run (mode 1): NMOS source at vf, PMOS well vgs above its source.
proc ::ladsize::char_corner {root dir lib temp vf vgs vout wmc lmc} {
    run_deck $root $dir $lib $temp "mode=1 vsn=$vf vg_lo=0 vg_hi=0 vdp=$vout vds=1.5 wmc=$wmc lmc=$lmc vbsp=$vgs"
    return [list [read_sweep [file join $dir nmos_sweep.dat]] [read_sweep [file join $dir pmos_sweep.dat]]]
}

# Feet and LIN for an NMOS current density dens_n and a switch density dens_p (A per square).
proc ::ladsize::corner_row {nrows prows vf dens_n dens_p wmc lmc} {
    lassign [v_at_current $prows [expr {$dens_p * $wmc / $lmc}]] foot gmid_p
    lassign [v_at_current $nrows [expr {$dens_n * $wmc / $lmc}]] vg gmid_n
    set vgs [expr {$vg - $vf}]
    return [dict create foot $foot gmid_p $gmid_p vgs $vgs lin [expr {$foot + $vgs}] gmid_n $gmid_n]
}

proc ::ladsize::main {root} {
    variable kB_q; variable avt_p; variable abeta_p
    set t0 [clock milliseconds]
    set B [file join $root build size]
    file mkdir $B
    # ---------------- design inputs (each with its reason in the report) ----------------
    set IR 100e-9;  set I5 [expr {$IR / 2}]   ;# IR = 2 IU; the MSB leg carries IR/2
    set vout 0.6                                ;# OUT (and DUMP) near the 0.6 V tap
    set vaon_min 3.0; set vir 0.3               ;# IR's PMOS source needs 0.3 V at VAON = 3.0 V
    set share 0.1                               ;# sigma(DNL) share of the NMOS ladder and of the switches
    set i_fit {0.1 100}
    set wmc 5e-6; set lmc 5e-6; set amc 25.0    ;# Monte Carlo device, um^2
    set i_n 100.0                               ;# NMOS ladder forward inversion level at ss_cold
    set lu_max 10.0                             ;# model range: L <= 10 um a device
    set mu0_27 0.046687; set stbeto 1.6942      ;# kit NMOS model card: uo (m^2/Vs), its T exponent
    set vsat 1e5                                ;# m/s (order 1e7 cm/s, the paper's section V)
    set cvs_share 0.05                          ;# LSB allowed to velocity saturation in the MSB leg
    set d_p_list {10e-9 20e-9 30e-9 50e-9 100e-9 200e-9 500e-9}  ;# switch current densities, A per square
    set vsd_min 0.3                             ;# switch VSD kept at ff_hot (saturation, R7)
    set A_p_floor 130.0                         ;# R6: MSB switch at least ~130 um^2 a device
    set T27 300.15; set T0 273.15
    set phit0 [expr {$kB_q * $T0}]
    set corners {tt {mos_tt 27} ss_cold {mos_ss 0} ff_hot {mos_ff 70}}

    # ---------------- 1. Monte Carlo at tt, 27 C: the fit ----------------
    set pbase "vdp=$vout vds=1.5 wmc=$wmc lmc=$lmc vbsp=0"
    run_deck $root [file join $B fit_char] mos_tt 27 "mode=1 vsn=0 vg_lo=0 vg_hi=0 $pbase"
    set nsw [read_sweep [file join $B fit_char nmos_sweep.dat]]
    lassign [level_point $nsw [lindex $i_fit 0]] vlo
    lassign [level_point $nsw [lindex $i_fit 1]] vhi
    run_deck $root [file join $B fit_mc] mos_tt_mismatch 27 "mode=2 vsn=0 vg_lo=$vlo vg_hi=$vhi $pbase"
    set mc [read_mc [file join $B fit_mc mc_samples.dat]]
    lassign [stats [dict get $mc lo]] mlo sdlo
    lassign [stats [dict get $mc hi]] mhi sdhi
    set nmc [llength [dict get $mc lo]]
    set s1 [expr {$sdlo / $mlo}]; set s2 [expr {$sdhi / $mhi}]
    set fr [fit [lindex $i_fit 0] $s1 [lindex $i_fit 1] $s2 $amc]
    set a27 [dict get $fr a]; set b2 [dict get $fr bisq2]
    # standard error of each sigma^2 WL estimate: sqrt(2/(n-1)) of it
    set se [expr {sqrt(2.0 / ($nmc - 1))}]
    set y1 [expr {$s1 * $s1 * $amc}]; set y2 [expr {$s2 * $s2 * $amc}]
    set f1 [mfactor [lindex $i_fit 0]]; set f2 [mfactor [lindex $i_fit 1]]
    set se_a [expr {$se * sqrt($y1 ** 2 + $y2 ** 2) / ($f1 - $f2)}]
    set se_b [expr {$se * sqrt(($y2 * $f1) ** 2 + ($y1 * $f2) ** 2) / ($f1 - $f2)}]
    # A variance cannot be negative: a fitted BISQ^2 below zero is set to zero for the sizing
    # (see the report), which makes the model over-predict the saturated spread at i = 100.
    set b2_fit $b2
    if {$b2 < 0} { set b2 0.0 }
    set over100 [expr {($a27 * $f2 + $b2) / $y2}]
    # N*^2 = (n Cox phit / q)^2 scales as T^2; Noi does not: Noi/N*^2 at 0 C
    set a0 [expr {$a27 * ($T27 / $T0) ** 2}]
    # the same model quantity expressed as Noi (cm^-2), for comparison with the paper's figures
    set n27 [expr {1.0 / ([plateau $nsw] * $kB_q * $T27)}]
    set cox [expr {3.9 * 8.854e-12 / 7.4256e-9}]
    set nstar [expr {$n27 * $cox * $kB_q * $T27}]   ;# C/m^2 / q -> m^-2 after / q
    set nstar [expr {$nstar / 1.602176634e-19}]
    set noi_cm2 [expr {$a27 * 1e-12 * $nstar * $nstar * 1e-4}]

    # ---------------- 2. characterisation at the three corners ----------------
    # The switch wells sit at LIN (see the report): VSB of a switch = VGS of the ladder. The NMOS is
    # swept with its source at the foot; the PMOS with its well one ladder VGS above its source.
    # Passes: (1) a guess, (2) the feet at a mid density, (3) the feet at the picked density.
    set d_mid 50e-9
    set ch {}
    foreach cn {ss_cold tt ff_hot} {
        lassign [dict get $corners $cn] lib temp
        set vf 1.2; set vgs 1.2
        for {set pass 1} {$pass <= 2} {incr pass} {
            lassign [char_corner $root [file join $B char_$cn] $lib $temp $vf $vgs $vout $wmc $lmc] nrows prows
            if {$cn eq "ss_cold"} {
                lassign [level_point $nrows $i_n] vg_n id_n
                set isq_n [expr {$id_n / $i_n / ($wmc / $lmc)}]
                set wl_n [expr {$I5 / ($i_n * $isq_n)}]
                set dens_n [expr {$I5 / $wl_n}]
            }
            set row [corner_row $nrows $prows $vf $dens_n $d_mid $wmc $lmc]
            set vf [dict get $row foot]; set vgs [dict get $row vgs]
        }
        dict set ch $cn [dict create lib $lib temp $temp nrows $nrows prows $prows vf_used $vf]
    }
    # ---------------- 3. pick the switch density ----------------
    # smallest density (widest switches, fewest series units) whose ff_hot foot keeps VSD >= vsd_min
    # and whose ss_cold LIN leaves vir for IR's PMOS at VAON = 3.0 V
    set pick {}
    foreach dp $d_p_list {
        set row [dict create]
        foreach cn {tt ss_cold ff_hot} {
            set c [dict get $ch $cn]
            dict set row $cn [corner_row [dict get $c nrows] [dict get $c prows] [dict get $c vf_used] $dens_n $dp $wmc $lmc]
        }
        set vsd_ff [expr {[dict get $row ff_hot foot] - $vout}]
        set head [expr {$vaon_min - [dict get $row ss_cold lin]}]
        lappend pick [list $dp $vsd_ff $head $row]
    }
    set chosen {}
    foreach p $pick {
        lassign $p dp vsd_ff head row
        if {$vsd_ff >= $vsd_min && $head >= $vir} { set chosen $p; break }
    }
    if {$chosen eq ""} { error "no switch density keeps VSD >= $vsd_min V at ff_hot and $vir V for IR at ss_cold" }
    set d_p [lindex $chosen 0]
    # pass 3: every corner again with the feet of the picked density
    set oprow [dict create]
    foreach cn {ss_cold tt ff_hot} {
        set c [dict get $ch $cn]
        set r0 [dict get [lindex $chosen 3] $cn]
        lassign [char_corner $root [file join $B char_$cn] [dict get $c lib] [dict get $c temp] [dict get $r0 foot] [dict get $r0 vgs] $vout $wmc $lmc] nrows prows
        if {$cn eq "ss_cold"} {
            lassign [level_point $nrows $i_n] vg_n id_n
            set isq_n [expr {$id_n / $i_n / ($wmc / $lmc)}]
            set wl_n [expr {$I5 / ($i_n * $isq_n)}]
            set dens_n [expr {$I5 / $wl_n}]
            set ss_prows $prows
            set ss_nrows_final $nrows
            set vf_ss_used [dict get $r0 foot]
        }
        dict set oprow $cn [corner_row $nrows $prows [dict get $r0 foot] $dens_n $d_p $wmc $lmc]
    }
    set vsd_ff [expr {[dict get $oprow ff_hot foot] - $vout}]
    set head [expr {$vaon_min - [dict get $oprow ss_cold lin]}]
    set ssrow [dict get $oprow ss_cold]
    set gm_p [dict get $ssrow gmid_p]
    set n_p [expr {1.0 / ([plateau $ss_prows] * $phit0)}]
    # inversion level of the switch at ss_cold, from its gm/ID
    set i_p [level_for_ratio [expr {$gm_p / [plateau $ss_prows]}]]

    # ---------------- 4. NMOS MSB leg ----------------
    set sig5 [msb_sigma_target $share]
    # the inversion level: the highest on the list (least area) whose LIN leaves vir plus a 0.1 V
    # margin for IR's PMOS at ss_cold, 3.0 V
    set ss_nrows [dict get $ch ss_cold nrows]
    set vf_ss [dict get $ssrow foot]
    set icand {}
    set i_rule ""
    foreach ic {10 30 100 300} {
        lassign [level_point $ss_nrows_final $ic] vg_c id_c
        set lin_c [expr {$vf_ss + $vg_c - $vf_ss_used}]
        set a_c [area_for $a0 $b2 $ic $sig5]
        set wl_c [expr {$I5 / $id_c * ($wmc / $lmc)}]
        set l_c [expr {sqrt($a_c / $wl_c)}]
        set room [expr {$vaon_min - $lin_c}]
        lappend icand [list $ic $a_c $wl_c $l_c $lin_c $room]
        if {$room >= $vir + 0.1} { set i_rule $ic }
    }
    if {$i_rule != $i_n} { error "the inversion-level rule picks $i_rule, the run used $i_n" }
    set A5 [area_for $a0 $b2 $i_n $sig5]
    set mu0 [expr {$mu0_27 * ($T0 / $T27) ** (-$stbeto)}]
    set vds5 [dict get $ssrow vgs]
    set lmin [cvs_lmin $mu0 $vds5 $vsat [expr {$cvs_share / 2.0 ** 5}]]
    # composite: L = sqrt(A / (W/L)), units of <= lu_max in series
    set Ltot [expr {sqrt($A5 / $wl_n)}]
    if {$Ltot < $lmin} { set Ltot $lmin }
    set ns [expr {int(ceil($Ltot / $lu_max - 1e-9))}]
    if {$ns % 2} { incr ns }   ;# even: a 2M element is ns/2 units in series
    set lu [expr {ceil($Ltot / $ns * 10.0) / 10.0}]
    set wu [expr {ceil($wl_n * $ns * $lu * 20.0) / 20.0}]
    set A5r [expr {$wu * $lu * $ns}]

    # ---------------- 5. switches: structure and area ----------------
    # Every switch is made of one PMOS unit in parallel: bit b of 2^b units, the terminator's of one.
    # Ratios are structural, and no switch has an inner node that floats while it is off (series
    # strings did: Newton then failed in transient; see the report).
    set wl5p [expr {$I5 / $d_p}]
    set wl_unit [expr {$wl5p / 32.0}]
    set G5 [expr {$gm_p / (2.0 / $phit0 * (sqrt(1.0 + $i_n) - 1.0)) * $i_n * $n_p}]
    # G5: the switch's source transconductance (n_p gm, well held at LIN) against the leg's, IS units
    set dPdV [expr {2.0 / $phit0 * (sqrt(1.0 + $i_n) - 1.0)}]
    set levels [element_levels $i_n $G5]
    # Legs (shunts, terminator): one composite of ns units. A 2M (series) element: ns/2 of the same
    # units in series, equal by the association principle to two legs in parallel, with half a
    # leg's area: one error e on a conductance 2, entered as ea = 2e, eb = 0.
    set sig_eps {}
    set k 0
    foreach lv $levels {
        lassign $lv ef er
        if {$k < 7} {
            lappend sig_eps [sigma_rel $a0 $b2 $A5r $ef $er]
        } elseif {($k - 7) % 2 == 0} {
            lappend sig_eps [expr {2.0 * [sigma_rel $a0 $b2 [expr {$A5r / 2.0}] $ef $er]}]
        } else {
            lappend sig_eps 0.0
        }
        incr k
    }
    set strings {32 16 8 4 2 1}
    set A_p 0; set sel {}; set met 0
    foreach A_try {130 160 200 250 320 400 500} {
        if {$A_try < $A_p_floor} continue
        # unit geometry for an MSB switch of A_try: 32 units of A_try/32, W/L = wl_unit, one device
        set lp [expr {sqrt($A_try / 32.0 / $wl_unit)}]
        if {$lp > $lu_max} break
        set lp [expr {round($lp * 10.0) / 10.0}]
        set wp [expr {round($wl_unit * $lp * 100.0) / 100.0}]
        if {$wp < 0.3} continue
        set sp 1
        set au [expr {$wp * $lp}]
        set ioverg [expr {1.0 / $gm_p}]
        set sig_d {}
        for {set k 0} {$k < 6} {incr k} {
            set ak [expr {$au * [lindex $strings $k]}]
            set sx [expr {sqrt(($avt_p ** 2 + ($ioverg * $abeta_p) ** 2) / $ak)}]
            # a gate offset x moves the switch current as gm x = gms (x/n_p): P offset = dPdV x / n_p
            lappend sig_d [expr {$dPdV * $sx / $n_p}]
        }
        set sx_T [expr {sqrt(($avt_p ** 2 + ($ioverg * $abeta_p) ** 2) / $au)}]
        set sig_dT [expr {$dPdV * $sx_T / $n_p}]
        set ds [dnl_sigma $i_n $G5 $sig_eps $sig_d $sig_dT]
        set wsw [worst [bit_steps [dict get $ds sw]]]
        set allsw 0.0; foreach v [dict get $ds sw] { if {$v > $allsw} { set allsw $v } }
        set sel [list $A_try $sp $lp $wp $au $sig_d $sig_dT $ds $wsw $allsw]
        if {$allsw <= $share} { set met 1; break }
    }
    if {$sel eq ""} { error "no switch unit fits the model's range" }
    lassign $sel A_p sp lp wp au sig_d sig_dT ds wsw allsw
    set wn [worst [bit_steps [dict get $ds nmos]]]
    set wt [worst [bit_steps [dict get $ds total]]]
    set maxn 0.0; set maxt 0.0; set cmax 0
    set c 1
    foreach vn [dict get $ds nmos] vt [dict get $ds total] {
        if {$vn > $maxn} { set maxn $vn }
        if {$vt > $maxt} { set maxt $vt; set cmax $c }
        incr c
    }

    # ---------------- 6. cross-check: Monte Carlo at ss_cold, i = i_n ----------------
    run_deck $root [file join $B chk_char] mos_ss 0 "mode=1 vsn=0 vg_lo=0 vg_hi=0 $pbase"
    set csw [read_sweep [file join $B chk_char nmos_sweep.dat]]
    lassign [level_point $csw $i_n] vchk
    lassign [level_point $csw [lindex $i_fit 0]] vchk_lo
    run_deck $root [file join $B chk_mc] mos_ss_mismatch 0 "mode=2 vsn=0 vg_lo=$vchk_lo vg_hi=$vchk $pbase"
    set mcc [read_mc [file join $B chk_mc mc_samples.dat]]
    lassign [stats [dict get $mcc hi]] m sd; set s_chk [expr {$sd / $m}]
    lassign [stats [dict get $mcc lo]] m sd; set s_chk_lo [expr {$sd / $m}]
    set s_pred [sigma_rel $a0 $b2 $amc $i_n]
    set s_pred_lo [sigma_rel $a0 $b2 $amc [lindex $i_fit 0]]

    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    # ---------------- report ----------------
    set r {}
    lappend r "# Ladder sizing report"
    lappend r ""
    lappend r "Generated by scripts/ladder_size.tcl (\`make size\`); do not edit by hand. Every figure below comes"
    lappend r "from ngspice runs of benches/mc_nmos.sp made by this script in build/size/ ([fmt $secs 3] s), with the"
    lappend r "kit's sg13_hv models. Method: Klimach, Schneider and Galup-Montoro, \"An M-2M Digital-to-Analog"
    lappend r "Converter Design Methodology Based on a Physical Mismatch Model\", sections IV (equation 2) and V"
    lappend r "(equation 3)."
    lappend r ""
    lappend r "## 1. Fit of the physics-based mismatch model"
    lappend r ""
    lappend r "One sg13_hv NMOS, W = [expr {$wmc*1e6}] um, L = [expr {$lmc*1e6}] um, VDS = 1.5 V, source and bulk at 0, tt, 27 C, the kit's"
    lappend r "mismatch library (cornerMOShv.lib mos_tt_mismatch, .option seed=20251): $nmc devices at each of two gate"
    lappend r "voltages, each device its own instance (its own draw). The inversion level is read from gm/ID of the"
    lappend r "nominal device (mm_ok=0): gm/ID = (gm/ID)max * 2/(1+sqrt(1+i))."
    lappend r ""
    lappend r "| i | VGS (V) | mean ID | sigma(ID)/ID | sigma^2 WL (um^2) |"
    lappend r "|---|---|---|---|---|"
    lappend r "| [lindex $i_fit 0] | [format %.4f $vlo] | [fmt $mlo] A | [format %.3f%% [expr {100*$s1}]] | [fmt $y1 4] |"
    lappend r "| [lindex $i_fit 1] | [format %.4f $vhi] | [fmt $mhi] A | [format %.3f%% [expr {100*$s2}]] | [fmt $y2 4] |"
    lappend r ""
    lappend r "Two levels, two equations (saturation, ir = 0): sigma^2 WL = Noi/N*^2 ln(1+i)/i + BISQ^2."
    lappend r ""
    lappend r "- Noi/N*^2 = [fmt $a27 4] um^2 at 27 C (standard error [fmt $se_a 2]); with n = [format %.3f $n27] from the"
    lappend r "  weak-inversion plateau and Cox from the kit's tox (7.4256 nm), Noi = [fmt $noi_cm2 3] cm^-2."
    if {$b2_fit >= 0} {
        lappend r "- BISQ = [format %.3f [expr {100*sqrt($b2_fit)}]] %um (BISQ^2 = [fmt $b2_fit 3] um^2, standard error [fmt $se_b 2])."
    } else {
        lappend r "- BISQ^2 = [fmt $b2_fit 3] um^2 (standard error [fmt $se_b 2]): negative, so BISQ itself is not real. The kit's"
        lappend r "  statistical model is a threshold term times (gm/ID)^2 plus a 0.5 %um mobility term. In saturation its"
        lappend r "  threshold term falls with i as 4/(1+sqrt(1+i))^2, faster than equation 2's ln(1+i)/i (0.033 against"
        lappend r "  0.046 at i = 100), and the two-point fit puts the difference into BISQ^2. In triode, where both"
        lappend r "  shapes tend to 1/(1+if), a negative BISQ^2 would give a negative variance for the lower legs. A"
        lappend r "  variance cannot be negative: the sizing uses **BISQ^2 = 0** with the fitted Noi/N*^2, which over-"
        lappend r "  predicts the measured saturated variance at i = 100 by [format %.0f%% [expr {100*($over100-1)}]] (conservative)."
    }
    lappend r "- At 0 C (ss_cold) N* scales with the thermal voltage: Noi/N*^2 = [fmt $a0 4] um^2 (x (300.15/273.15)^2);"
    lappend r "  BISQ^2 is kept."
    lappend r ""
    lappend r "Cross-check, mos_ss_mismatch at 0 C, same device and seed: measured sigma(ID)/ID = [format %.3f%% [expr {100*$s_chk}]] at"
    lappend r "i = [fmt $i_n] (model [format %.3f%% [expr {100*$s_pred}]]), [format %.3f%% [expr {100*$s_chk_lo}]] at i = [lindex $i_fit 0] (model [format %.3f%% [expr {100*$s_pred_lo}]]);"
    lappend r "the 200-sample estimate itself carries [format %.0f%% [expr {100*sqrt(1.0/(2*($nmc-1)))}]] standard error."
    lappend r ""
    lappend r "## 2. Budget"
    lappend r ""
    lappend r "Limit: |DNL| <= 0.5 LSB on each of 20 samples. Share: sigma(DNL) 0.1 LSB to the NMOS ladder and 0.1 LSB"
    lappend r "to the steering pairs, 0.14 LSB in quadrature (the design review, R6 and R11)."
    lappend r ""
    lappend r "MSB step (code 31 -> 32): I(32) - I(31) = 2 I5 - IR + Iterm with I5 = IR/2 = 32 LSB, so the DNL error"
    lappend r "is 2 dI5/LSB; a leg error e5 against the rest of the ladder erest gives dI5 = I5 (e5 - erest)/2, and"
    lappend r "sigma(DNL) = 32 sqrt(s5^2 + srest^2). With srest <= s5: s5 <= 0.1/(32 sqrt 2) = [format %.3f%% [expr {100*$sig5}]], i.e. the"
    lappend r "MSB leg's own current error sigma is at most 0.1 LSB / sqrt(2) = [format %.3f [expr {0.1/sqrt(2)}]] LSB."
    lappend r ""
    lappend r "## 3. NMOS ladder (all composites identical)"
    lappend r ""
    lappend r "- Operating inversion level of the legs at ss_cold: if = [fmt $i_n] (the MSB leg saturated, ir ~ 0; leg k"
    lappend r "  below it in triode with ir = if (1 - 2^-k)). ISQ at ss_cold with the source at the foot"
    lappend r "  ([format %.3f [dict get $oprow ss_cold foot]] V): [fmt $isq_n 3] A; W/L of a leg = I5/(if ISQ) = [fmt $wl_n 3]."
    lappend r "- Inversion level: the highest on the list whose LIN leaves $vir V + 0.1 V for IR's PMOS at ss_cold, 3.0 V:"
    lappend r ""
    lappend r "  | if | WL for s5 (um^2) | W/L | L = sqrt(WL / (W/L)) (um) | LIN ss_cold (V) | room (V) |"
    lappend r "  |---|---|---|---|---|---|"
    foreach c $icand {
        lassign $c ic a_c wl_c l_c lin_c room
        lappend r "  | $ic | [format %.0f $a_c] | [fmt $wl_c 3] | [format %.0f $l_c] | [format %.3f $lin_c] | [format %.3f $room] |"
    }
    lappend r ""
    lappend r "- Area of the MSB leg for s5 = [format %.3f%% [expr {100*$sig5}]] at if = [fmt $i_n], 0 C: WL = [format %.0f $A5] um^2."
    lappend r "- Channel length (equation 3): the MSB leg is the one saturated device (VDS = VGS = [format %.2f $vds5] V at"
    lappend r "  ss_cold). With mu0 = [format %.0f [expr {$mu0*1e4}]] cm^2/Vs (the kit's uo at 0 C) and vsat = 1e7 cm/s, a loss below"
    lappend r "  [fmt $cvs_share] LSB / 32 = [format %.2f%% [expr {100*$cvs_share/32}]] of the MSB current needs L >= [format %.1f $lmin] um. The paper applies this to the series"
    lappend r "  association's total length; the area and W/L above give a longer one."
    lappend r "- Composite: L = sqrt(WL / (W/L)) = [format %.0f $Ltot] um as $ns units in series (model range: <= $lu_max um each):"
    lappend r "  **unit sg13_hv_nmos W = [format %.2f $wu] um, L = [format %.1f $lu] um; a leg = $ns units in series**, WL = [format %.0f $A5r] um^2."
    lappend r "  A series element (2M) is [expr {$ns/2}] of the same units in series: by the association principle (the paper's"
    lappend r "  section II) it equals two legs in parallel, with half the devices and half a leg's area (its spread"
    lappend r "  is in the prediction below). Six legs, the terminator and five 2M elements: [expr {7*$ns + 5*$ns/2}] units."
    lappend r ""
    lappend r "## 4. Steering pairs"
    lappend r ""
    lappend r "Each foot sits at the on-switch's VSG (gate at 0, drain at OUT or DUMP near 0.6 V). The switches' wells are"
    lappend r "tied to LIN, one VGS of the ladder above the feet: the body effect lifts VSG so that a low current"
    lappend r "density keeps the feet high enough for saturation (R7) while the switches stay short enough to be"
    lappend r "built from identical units. Feet must sit at one voltage for the M-2M to divide, so every switch runs"
    lappend r "at one current density: its W/L is exactly proportional to its bit's current (structural ratios)."
    lappend r ""
    lappend r "| density (A/sq) | foot tt | foot ss_cold | foot ff_hot | VSD ff_hot | LIN ss_cold | room for IR at 3.0 V |"
    lappend r "|---|---|---|---|---|---|---|"
    foreach p $pick {
        lassign $p dp v h row
        lappend r "| [fmt $dp 2] | [format %.3f [dict get $row tt foot]] | [format %.3f [dict get $row ss_cold foot]] | [format %.3f [dict get $row ff_hot foot]] | [format %.3f $v] | [format %.3f [dict get $row ss_cold lin]] | [format %.3f $h] |"
    }
    lappend r ""
    lappend r "Picked: the lowest density whose ff_hot foot keeps VSD >= $vsd_min V and leaves >= $vir V for IR's PMOS at"
    lappend r "ss_cold, 3.0 V: **[fmt $d_p 2] A per square** (switch inversion level at ss_cold [format %.1f $i_p], gm/ID [format %.1f $gm_p] /V,"
    lappend r "n = [format %.2f $n_p]); MSB switch W/L = [fmt $wl5p 3]."
    lappend r ""
    lappend r "Structure: bit b's switch is 2^b identical sg13_hv_pmos in parallel (bit 5: 32, bit 0: 1), the"
    lappend r "terminator's one: **unit W = [format %.2f $wp] um, L = [format %.1f $lp] um** ([format %.1f $au] um^2), each its own instance."
    lappend r "The MSB switch is then [format %.0f [expr {32*$au}]] um^2 (R6 floor: $A_p_floor um^2), picked as the smallest MSB area on the"
    lappend r "list (one unit device, L <= $lu_max um) whose switch share of sigma(DNL) is at most $share LSB[expr {$met ? "" : " (not met on the list: the largest is used)"}]."
    lappend r "No switch has an inner node: series strings of units (tried first, for fewer devices) leave nodes"
    lappend r "that float while the string is off, and ngspice's transient then failed (timestep too small)."
    lappend r ""
    lappend r "## 5. Predicted sigma(DNL) at ss_cold"
    lappend r ""
    lappend r "The ladder is a linear network in the ACM's inversion-level variable (common gate, common bulk), each"
    lappend r "switch linearised about its current (source transconductance n gm against the leg's); DNL against the"
    lappend r "end-point LSB, from the sensitivity to each of 17 leg errors (equation 2 at each leg's own if, ir) and 13"
    lappend r "switch offsets (AVT 4.5 mV um, Abeta 0.4 %um)."
    lappend r ""
    lappend r "| step | NMOS ladder | switches | total |"
    lappend r "|---|---|---|---|"
    for {set b 5} {$b >= 0} {incr b -1} {
        set c [expr {(1 << $b) - 1}]
        lappend r "| bit $b ([expr {$c}] -> [expr {$c+1}]) | [format %.3f [lindex [dict get $ds nmos] $c]] | [format %.3f [lindex [dict get $ds sw] $c]] | [format %.3f [lindex [dict get $ds total] $c]] |"
    }
    lappend r ""
    lappend r "Worst branch: NMOS [lindex $wn 0] ([format %.3f [lindex $wn 1]] LSB), switches [lindex $wsw 0] ([format %.3f [lindex $wsw 1]] LSB), total"
    lappend r "[lindex $wt 0] ([format %.3f [lindex $wt 1]] LSB); largest over all 63 steps: [format %.3f $maxt] LSB (step [expr {$cmax-1}] -> $cmax)."
    lappend r "The 0.5 LSB limit is [format %.1f [expr {0.5/$maxt}]] sigma of the worst step."
    lappend r ""
    lappend r "## 6. Headroom at ss_cold, VAON = 3.0 V"
    lappend r ""
    lappend r "Foot [format %.3f [dict get $ssrow foot]] V + ladder VGS [format %.3f [dict get $ssrow vgs]] V = LIN [format %.3f [dict get $ssrow lin]] V, leaving [format %.2f $head] V for IR's PMOS"
    lappend r "(needs $vir V): no room for a cascode, and none needed, since the ladder's input voltage does not depend"
    lappend r "on the code."
    lappend r ""
    lappend r "## 7. Make target"
    lappend r ""
    lappend r "    size: doc/ladder_size.md"
    lappend r "    doc/ladder_size.md: scripts/ladder_size.tcl benches/mc_nmos.sp"
    lappend r "    \ttclsh scripts/ladder_size.tcl"
    set f [open [file join $root doc ladder_size.md] w]
    puts $f [join $r \n]
    close $f
    puts "ladder_size: wrote doc/ladder_size.md ([fmt $secs 3] s)"
    puts "noi_over_nstar2_um2 = $a27"
    puts "bisq2_um2 = $b2_fit (used: $b2)"
    puts "msb_area_um2 = $A5r"
    puts "nmos_unit = W [format %.2f $wu] um L [format %.1f $lu] um x $ns in series"
    puts "pmos_unit = W [format %.2f $wp] um L [format %.1f $lp] um, 2^b in parallel"
    puts "sigma_dnl_lsb = $maxt"
}

if {![info exists ::ladsize::no_main]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[catch {::ladsize::main $root} msg]} {
        puts stderr "ladder_size: $msg"
        exit 1
    }
}
