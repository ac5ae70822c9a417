#!/usr/bin/env tclsh
# trim search and static trimmed trip

source [file join [file dirname [file normalize [info script]]] static.tcl]

namespace eval trim {
    # Trim conditions and timing (s).
    variable vtrim 1.080
    variable vdd_trim 3.3
    variable temp_trim 27
    variable tramp 10e-6
    # settling after power-up, before the search
    variable tsettle 0.8e-3
    # a trial: the logic's wait (WAIT + 1 = 101 cycles at 1 MHz), DET averaged over its last 2 us
    variable twait 101e-6
    variable tavg 2e-6
    # snapshots after the search, at the kept code with TRIM_EN low: VCORE to 1.2 V, then held at
    # v_released (released) and, after a dip to 1.040 V, at v_asserted (asserted)
    variable v_released 1.100
    variable v_asserted 1.070
    # coarse sweeps at the point: down from the released state, up from the asserted one
    variable fall_to 1.020
    variable rise_to 1.160
    variable runs 0
    # largest time step
    variable tmax 0.5e-6
    # the tap may drift by this much (mV at the rail) over the 100 us before the search
    variable drift_max 0.3
}

# Pin levels T5..T0 (0 or 1) of ladder code k: T = k xor 32.
proc trim::pins {k} {
    if {![string is integer -strict $k] || $k < 0 || $k > 63} {
        error "code $k is not in 0..63"
    }
    set t [expr {$k ^ 32}]
    set levels {}
    for {set b 5} {$b >= 0} {incr b -1} {
        lappend levels [expr {($t >> $b) & 1}]
    }
    return $levels
}

# The search's decision on bit b of code k (the bit set): DET = 1 means the rail is above the trip,
# so the trip is too low and the code too high: clear the bit. DET = 0 keeps it.
proc trim::decide {k b det} {
    if {$det ni {0 1}} { error "decision $det is not 0 or 1" }
    if {!(($k >> $b) & 1)} { error "bit $b of code $k is not set" }
    if {$det} { return [expr {$k & ~(1 << $b)}] }
    return $k
}

# Replay a search from its trials, a list of {k det}: each trial must test the code that the
# successive approximation and the two-sided verify call for. Returns a dict with k and fail.
proc trim::replay {trials} {
    set i 0
    set n [llength $trials]
    set k 0
    for {set b 5} {$b >= 0} {incr b -1} {
        set want [expr {$k | (1 << $b)}]
        if {$i >= $n} { error "search ends early: no trial for bit $b" }
        lassign [lindex $trials $i] kt det
        if {$kt != $want} { error "trial [expr {$i + 1}] tests code $kt, the search wants $want" }
        set k [decide $want $b $det]
        incr i
    }
    # verify down: DET = 0 at the kept code, else one code down, saturating at 0
    set fail 0
    while 1 {
        if {$i >= $n} { error "verify step ends early at code $k" }
        lassign [lindex $trials $i] kt det
        if {$kt != $k} { error "verify trial [expr {$i + 1}] tests code $kt, the search wants $k" }
        incr i
        if {$det == 0} break
        if {$k == 0} { set fail 1; break }
        incr k -1
    }

    # verify up: k + 1 must read DET = 1, else one code up; code 63 has no code above it
    if {!$fail && $k == 63} { set fail 1 }
    while {!$fail} {
        set want [expr {$k + 1}]
        if {$i >= $n} { error "up-check ends early at code $want" }
        lassign [lindex $trials $i] kt det
        if {$kt != $want} { error "up-check trial [expr {$i + 1}] tests code $kt, the search wants $want" }
        incr i
        if {$det == 1} break
        set k $want
        if {$k == 63} { set fail 1 }
    }
    if {$i != $n} { error "[expr {$n - $i}] trial(s) after the search's end" }
    return [dict create k $k fail $fail]
}

# A number as ngspice prints it, or an error.
proc trim::number {what s} {
    if {![string is double -strict $s]} { error "$what is not a number: '$s'" }
    return [expr {double($s)}]
}

# Parse the search's ngspice log. Returns a dict: drift_mv (the tap's drift before the search, at
# the rail), trials ({k det} list), temps (analysis temperatures in order), vaon_trials (VAON at
# each trial's end), k and fail (the search's own result). Errors on an ngspice error, a failed
# measure, or anything missing or garbled.
proc trim::parse_log {text} {
    set trials {}
    set vaons {}
    set temps {}
    set drifts {}
    set got [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\M} $line] || [regexp -nocase {timestep too small} $line]
            || [regexp -nocase {simulation\(s\) aborted} $line] || [regexp {failed!?$} $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^Doing analysis at TEMP = (\S+)} $line -> t]} {
            lappend temps [number "analysis temperature" $t]
        } elseif {[string match "trial *" $line]} {
            if {![regexp {^trial k=(\S+) det=(\S+) vdet=(\S+) vaon=(\S+)$} $line -> k det vdet va]} {
                error "garbled trial line: $line"
            }
            if {![string is integer -strict $k] || $k < 0 || $k > 63 || $det ni {0 1}} {
                error "garbled trial line: $line"
            }
            number "DET" $vdet
            lappend trials [list $k $det]
            lappend vaons [number "VAON" $va]
        } elseif {[string match "search *" $line]} {
            if {![regexp {^search k=(\S+) fail=(\S+)$} $line -> k f]
                || ![string is integer -strict $k] || $f ni {0 1}} {
                error "garbled search line: $line"
            }
            dict set got k $k
            dict set got fail $f
        } elseif {[string match "settle *" $line]} {
            if {![regexp {^settle drift_mv=(\S+)$} $line -> dr]} { error "garbled settle line: $line" }
            lappend drifts [number "drift" $dr]
        }
    }
    foreach key {k fail} {
        if {![dict exists $got $key]} { error "the log has no $key" }
    }
    if {[llength $drifts] != 1} {
        error "[llength $drifts] settling checks, not the search's one"
    }
    dict set got drift_mv [lindex $drifts 0]
    if {[llength $trials] == 0} { error "the log has no search trials" }
    dict set got trials $trials
    dict set got vaon_trials $vaons
    dict set got temps $temps
    return $got
}

# The log's text; an error when it is missing or empty.
proc trim::read_log {path} {
    if {![file isfile $path]} { error "no log $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { error "empty log $path" }
    return $text
}

# Check a parsed search: the detector had settled, the search replays, and every analysis of the
# search and its snapshots ran at the trim conditions.
proc trim::check {run} {
    variable temp_trim
    variable vdd_trim
    variable drift_max
    if {[dict get $run drift_mv] > $drift_max} {
        error "the detector had not settled before the search:\
               the tap drifted [dict get $run drift_mv] mV (at the rail) in 100 us"
    }
    set r [replay [dict get $run trials]]
    if {[dict get $r k] != [dict get $run k] || [dict get $r fail] != [dict get $run fail]} {
        error "the search ended at code [dict get $run k] fail [dict get $run fail],\
               its trials lead to [dict get $r k] fail [dict get $r fail]"
    }
    # the transient reports once at its start, once at each resumption (a trial) and once at each
    # of the two snapshots
    set temps [dict get $run temps]
    set n [llength [dict get $run trials]]
    if {[llength $temps] != $n + 3} {
        error "[llength $temps] analyses for the search's start, $n trials and two snapshots"
    }
    foreach t $temps {
        if {abs($t - $temp_trim) > 1e-6} { error "the search ran at $t C, not $temp_trim C" }
    }
    foreach va [dict get $run vaon_trials] {
        if {abs($va - $vdd_trim) > 1e-3} { error "a search trial ran at VAON = $va V, not $vdd_trim V" }
    }
    return $r
}

# Check that a sweep's analysis ran at the point's temperature and its rows at the point's supply.
proc trim::check_point {log rows temp vdd} {
    set temps [static::temps $log]
    if {[llength $temps] != 1} { error "[llength $temps] analyses in one sweep's run" }
    if {abs([lindex $temps 0] - $temp) > 1e-6} {
        error "the measurement ran at [lindex $temps 0] C, not $temp C"
    }
    foreach row $rows {
        set va [static::cell $row vaon]
        if {abs($va - $vdd) > 1e-3} { error "the measurement ran at VAON = $va V, not $vdd V" }
    }
}

# The control lines that put code vector k on the T-pin sources.
proc trim::pin_lines {} {
    return [string trimright {let p5 = 1 - floor(k / 32)
let p4 = floor(k / 16) - 2 * floor(k / 32)
let p3 = floor(k / 8) - 2 * floor(k / 16)
let p2 = floor(k / 4) - 2 * floor(k / 8)
let p1 = floor(k / 2) - 2 * floor(k / 4)
let p0 = k - 2 * floor(k / 2)
alter vc5 dc = $&p5
alter vc4 dc = $&p4
alter vc3 dc = $&p3
alter vc2 dc = $&p2
alter vc1 dc = $&p1
alter vc0 dc = $&p0
} \n]
}

# The control lines of one trial at code vector k: the pins from k, the transient resumed for the
# wait, DET read over the wait's last tavg against half the core rail. Control vectors must not
# take a node's name (det, t1, ...): a let would overwrite the node's vector in the plot.
proc trim::trial_lines {} {
    variable twait
    variable tavg
    return [string map [list @TWAIT@ $twait @TAVG@ $tavg @PINS@ [pin_lines]] {
@PINS@
let tnow = tnow + @TWAIT@
let tfrom = tnow - @TAVG@
delete all
stop when time > $&tnow
resume
meas tran vdet avg v(det) from = $&tfrom to = $&tnow
meas tran vcd avg v(vcore) from = $&tfrom to = $&tnow
meas tran vaont avg v(vaon) from = $&tfrom to = $&tnow
let decision = vdet gt (vcd / 2)
echo "trial k=$&k det=$&decision vdet=$&vdet vaon=$&vaont"
}]
}

# The search's deck. nodes are the circuit's nodes, saved for the snapshots.
proc trim::deck {header netlist root nodes} {
    variable vtrim
    variable vdd_trim
    variable temp_trim
    variable tramp
    variable tsettle
    variable twait
    variable tmax
    variable v_released
    variable v_asserted
    set trial [trial_lines]
    # the search's transient is paused after each trial; its end leaves room for the longest
    # search (six bits, 64 trials down and 63 up) and the snapshots
    set search_stop [expr {$tsettle + (6 + 64 + 63 + 2) * $twait + 300e-6}]
    set saves {}
    foreach chunk [static::chunks $nodes 8] {
        set vs {}
        foreach n $chunk { lappend vs "v($n)" }
        lappend saves ".save [join $vs]"
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VTRIM@ $vtrim \
        @VDDTRIM@ $vdd_trim @TEMPTRIM@ $temp_trim @TRAMP@ $tramp @TSETTLE@ $tsettle \
        @SEARCHSTOP@ $search_stop @TRIAL@ $trial @PINS@ [pin_lines] @TMAX@ $tmax @SAVES@ [join $saves \n] \
        @VR@ $v_released @VA@ $v_asserted] {* trim: search at 27 C and 3.3 V on the transistors, then the kept code's settled states
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/spice/guetrim.spice

* the fixture's control nodes c5..c0 (T pins) and cten (TRIM_EN), 0 or 1 V, from the ladder code
* k = code (T = k xor 32) and ten. The search alters the DC values of vc5..vc0 between trials, and
* of vcten after it: the 10 kohm and 100 pF give each change a 1 us edge, as a tester's driver
* would (a step in a paused transient stalls the solver).
.param code = 32 ten = 0
vc5 c5s 0 {code < 32 ? 1 : 0}
vc4 c4s 0 {floor(code / 16) - 2 * floor(code / 32)}
vc3 c3s 0 {floor(code / 8) - 2 * floor(code / 16)}
vc2 c2s 0 {floor(code / 4) - 2 * floor(code / 8)}
vc1 c1s 0 {floor(code / 2) - 2 * floor(code / 4)}
vc0 c0s 0 {code - 2 * floor(code / 2)}
rc5 c5s c5 10k
rc4 c4s c4 10k
rc3 c3s c3 10k
rc2 c2s c2 10k
rc1 c1s c1 10k
rc0 c0s c0 10k
cc5 c5 0 100p
cc4 c4 0 100p
cc3 c3 0 100p
cc2 c2 0 100p
cc1 c1 0 100p
cc0 c0 0 100p
vcten ctens 0 {ten}
rcten ctens cten 10k
ccten cten 0 100p

* always-on rail (10 us ramp), threshold 0.6 V (the fixture adds 10 kohm)
vaon_s vaon_s 0 pwl(0 0 @TRAMP@ {vdd})
vref_s vref_s 0 pwl(0 0 @TRAMP@ 0.6)
* core rail: up in 10 us to the trim level; the snapshots move it after the search
vcore_s vcore_s 0 pwl(0 0 @TRAMP@ 0 {2 * @TRAMP@} @VTRIM@)

* abstol: the detector's currents are nA (an LSB branch 1.6 nA); with the default 1 pA the power-up
* at 0 C stalls. trtol = 7 (the configuration has 1) takes a quarter fewer time points for the same
* code and trip within 0.01 mV (separate runs at ss_cold, 0 C, 3.0 V).
.options method = gear reltol = 1e-4 chgtol = 1e-16 abstol = 1e-15 trtol = 7
.save v(vaon) v(vcore) v(rst_n) v(det) v(xdut.tap)
@SAVES@

.control
set noinit
* the search: power up at 27 C and 3.3 V with pins at k = 32 and TRIM_EN high, settle
alterparam vdd = @VDDTRIM@
alterparam code = 32
alterparam ten = 1
reset
option temp = @TEMPTRIM@
stop when time > @TSETTLE@
tran 0.1u @SEARCHSTOP@ 0 @TMAX@
let tnow = @TSETTLE@
* settled? the tap's drift over the last 100 us, at the rail (x 1.8), in mV
let tq1 = tnow - 110u
let tq2 = tnow - 100u
let tq3 = tnow - 10u
meas tran tapa avg v(xdut.tap) from = $&tq1 to = $&tq2
meas tran tapb avg v(xdut.tap) from = $&tq3 to = $&tnow
let drift = 1800 * abs(tapb - tapa)
echo "settle drift_mv=$&drift"
* successive approximation, MSB first
let k = 0
let bit = 5
dowhile bit >= 0
let k = k + 2 ^ bit
@TRIAL@
if decision eq 1
let k = k - 2 ^ bit
end
let bit = bit - 1
end
* verify down: DET = 0 at the kept code, else one code down, saturating at 0
let fail = 0
let vdone = 0
dowhile vdone eq 0
@TRIAL@
if decision eq 0
let vdone = 1
else
if k eq 0
let fail = 1
let vdone = 1
else
let k = k - 1
end
end
end
* verify up: k + 1 must read DET = 1, else one code up; code 63 has no code above it
if fail eq 0
if k eq 63
let fail = 1
else
let vdone = 0
dowhile vdone eq 0
let k = k + 1
@TRIAL@
if decision eq 1
let k = k - 1
let vdone = 1
else
if k eq 63
let fail = 1
let vdone = 1
end
end
end
end
end
echo "search k=$&k fail=$&fail"
* the kept code with TRIM_EN low, then (20 us later, apart from those edges) VCORE to 1.2 V
* (released), down to the released snapshot's level, and through a dip to 1.040 V (asserted) to
* the asserted snapshot's level
@PINS@
alter vcten dc = 0
let tsnap0 = tnow + 20u
let tsnap1 = tnow + 30u
let tsnap2 = tnow + 80u
let tsnap3 = tnow + 85u
let tsnapr = tnow + 130u
let tsnap4 = tnow + 135u
let tsnap5 = tnow + 160u
let tsnap6 = tnow + 165u
let tsnapa = tnow + 210u
alter @vcore_s[pwl] = [ 0 0 $&tnow @VTRIM@ $&tsnap0 @VTRIM@ $&tsnap1 1.2 $&tsnap2 1.2 $&tsnap3 @VR@ $&tsnap4 @VR@ $&tsnap5 1.040 $&tsnap6 @VA@ 1 @VA@ ]
set filetype = binary
delete all
stop when time > $&tsnapr
resume
write released.raw
delete all
stop when time > $&tsnapa
resume
write asserted.raw
echo "snapshots released=$&tsnapr asserted=$&tsnapa"
.endc
.end
}]
}

# A sweep deck at the point's temperature and supply, the kept code on the pins and TRIM_EN low,
# Newton started from a snapshot's nodesets.
proc trim::sweep_deck {header netlist root temp vdd code name plan} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @NAME@ $name \
        @TEMP@ $temp @VDD@ $vdd @CODE@ $code \
        @SOURCE@ [static::source_lines $plan] @CONTROL@ [static::sweep_lines $name $plan]] {* trim: the @NAME@ branch at code @CODE@, @TEMP@ C, @VDD@ V
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/code.inc
.include @ROOT@/spice/guetrim.spice
.include nodesets_@NAME@.inc
.param vdd = @VDD@ code = @CODE@ ten = 0
.temp @TEMP@
vaon_s vaon_s 0 {vdd}
vref_s vref_s 0 0.6
@SOURCE@
.options itl1 = 60 itl2 = 40
.control
@CONTROL@
.endc
.end
}]
}

# The circuit's nodes, from a run of a few time steps without an operating point.
proc trim::nodes_deck {header netlist root} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] {* trim: the circuit's nodes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/code.inc
.include @ROOT@/spice/guetrim.spice
vaon_s vaon_s 0 0
vref_s vref_s 0 0
vcore_s vcore_s 0 0
.control
set filetype = binary
tran 1n 2n uic
write nodes.raw
.endc
.end
}]
}

# Run one sweep in its own ngspice, checked for the point's temperature and supply; returns its rows.
proc trim::run {dir stage header netlist root temp vdd code name plan} {
    variable runs
    set deck [file join $dir ${stage}_${name}_[incr runs].sp]
    write $deck [sweep_deck $header $netlist $root $temp $vdd $code $name $plan]
    set log [static::ngspice $deck]
    set tables [static::parse_sweeps $log]
    if {![dict exists $tables $name]} { error "the $stage run has no $name sweep" }
    set rows [dict get $tables $name]
    if {[llength $rows] > 0} { check_point $log $rows $temp $vdd }
    return $rows
}

proc trim::write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

# Check a snapshot's state.
proc trim::check_snapshot {snap state vdd} {
    static::check_snapshot $snap $state $vdd "kept code"
}

# Run at the point signoff gives; returns the exit code.
proc trim::main {} {
    variable vdd_trim
    variable v_released
    variable v_asserted
    variable fall_to
    variable rise_to
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            puts stderr "trim: $v is not set (signoff runs this script)"
            return 1
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set root [pwd]
    foreach f {spice/guetrim.spice benches/fixture.inc benches/code.inc} {
        if {![file exists [file join $root $f]]} {
            puts stderr "trim: no $f in [pwd]"
            return 1
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    if {[catch {
        set temp [number SIGNOFF_TEMP $::env(SIGNOFF_TEMP)]
        set vdd [number SIGNOFF_VDD $::env(SIGNOFF_VDD)]

        puts "trim: the circuit's nodes"
        set deck [file join $dir nodes.sp]
        write $deck [nodes_deck $header $netlist $root]
        static::ngspice $deck
        set nodes [lsort [dict keys [static::raw_last [file join $dir nodes.raw]]]]

        puts "trim: the search at 27 C and 3.3 V, then the kept code's settled states"
        set deck [file join $dir trim.sp]
        write $deck [deck $header $netlist $root $nodes]
        set text [static::ngspice $deck 1]
        if {[regexp -nocase {timestep too small} $text]} {
            puts "trim: the transient stopped on its time step with trtol = 7; again with trtol = 1"
            write $deck [string map {"trtol = 7" "trtol = 1"} [deck $header $netlist $root $nodes]]
            set text [static::ngspice $deck 1]
        }
        set run [parse_log $text]
        set r [check $run]
        set k [dict get $r k]
        set released [static::raw_last [file join $dir released.raw]]
        set asserted [static::raw_last [file join $dir asserted.raw]]
        check_snapshot $released released $vdd_trim
        check_snapshot $asserted asserted $vdd_trim
        write [file join $dir nodesets_released.inc] [static::nodesets $released]
        write [file join $dir nodesets_asserted.inc] [static::nodesets $asserted]

        puts "trim: coarse sweeps at $temp C and $vdd V, code $k"
        set runner [list trim::run $dir coarse $header $netlist $root $temp $vdd $k]
        set ends {}
        foreach {name from to sign} [list released $v_released $fall_to -1 asserted $v_asserted $rise_to 1] {
            set plan [static::plan $from $to [expr {$sign * $static::coarse}]]
            lappend ends [static::branch_end [static::sweep_branch $name $plan $vdd $runner] $name $plan $vdd]
        }

        puts "trim: fine sweeps about the branches' ends"
        lassign $ends fall rise
        set fine [static::fine_sweeps $v_released $fall $v_asserted $rise]
        set runner [list trim::run $dir fine $header $netlist $root $temp $vdd $k]
        set tables [dict create]
        foreach s $fine {
            lassign $s name plan
            dict set tables $name [static::sweep_branch $name $plan $vdd $runner]
        }
        set result [static::thresholds $tables $fine $vdd]
    } msg]} {
        puts stderr "trim: $msg (run folder $dir)"
        return 1
    }
    puts [static::describe released [dict get $result released]]
    puts [static::describe asserted [dict get $result asserted]]
    puts "code = [expr {$k ^ 32}]"
    puts "code_k = $k"
    puts "fail = [dict get $r fail]"
    puts "settle_drift_mv = [format %.4f [dict get $run drift_mv]]"
    puts "trip_v = [format %.5f [dict get $result trip_v]]"
    puts "rel_v = [format %.5f [dict get $result rel_v]]"
    puts "hyst_mv = [format %.2f [dict get $result hyst_mv]]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [trim::main]
}
