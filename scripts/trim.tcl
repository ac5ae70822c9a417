#!/usr/bin/env tclsh
# trim search and trimmed trip

namespace eval trim {
    # Trim conditions and timing (s).
    variable vtrim 1.080
    variable vdd_trim 3.3
    variable temp_trim 27
    variable tramp 10e-6
    # settling after power-up, before the search and before the trip window
    variable tsettle 0.8e-3
    # a trial: the logic's wait (WAIT + 1 = 101 cycles at 1 MHz), DET averaged over its last 2 us
    variable twait 101e-6
    variable tavg 2e-6
    # measurement: VCORE at 1.2 V from 2 tramp, RST_N checked 50 us later at tcheck, held to
    # tsettle, then the window from twin (1.100 V) to tlast (1.060 V) at 0.1 mV/us
    variable tcheck 70e-6
    variable twin [expr {$tsettle + 10e-6}]
    variable tlast [expr {$tsettle + 410e-6}]
    # largest time step
    variable tmax 0.5e-6
    # the tap may drift by this much (mV at the rail) over the 100 us before the search and before
    # the trip window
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

# Parse the ngspice log. Returns a dict: drifts (the tap's drift before the search and before the
# trip window, at the rail), drift_mv (the larger),
# trials ({k det} list), temps (analysis temperatures in order), vaon_trials (VAON at each trial's
# end), k, fail (the search's own result), vaon, trip_v, release_ok, and hyst_mv where the log has the
# release (main requires it). Errors on an ngspice error, a failed measure, or anything missing or garbled.
proc trim::parse_log {text} {
    set trials {}
    set vaons {}
    set temps {}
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
            dict lappend got drifts [number "drift" $dr]
        } elseif {[string match "measure *" $line]} {
            if {![regexp {^measure vaon=(\S+) release_ok=(\S+)$} $line -> va rel] || $rel ni {0 1}} {
                error "garbled measure line: $line"
            }
            dict set got vaon [number "VAON" $va]
            dict set got release_ok $rel
        } elseif {[string match "hysteresis *" $line]} {
            if {![regexp {^hysteresis hyst_mv=(\S+)$} $line -> h]} { error "garbled hysteresis line: $line" }
            dict set got hyst_mv [number "hysteresis" $h]
        } elseif {[regexp {^trip_v\s*=\s*(\S+)} $line -> v]} {
            if {[dict exists $got trip_v]} { error "trip_v measured twice" }
            dict set got trip_v [number "trip_v" $v]
        }
    }
    foreach key {drifts k fail vaon release_ok trip_v} {
        if {![dict exists $got $key]} { error "the log has no $key" }
    }
    if {[llength [dict get $got drifts]] != 2} {
        error "[llength [dict get $got drifts]] settling checks, not the search's and the measurement's"
    }
    dict set got drift_mv [tcl::mathfunc::max {*}[dict get $got drifts]]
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

# Check a parsed run: the detector had settled, the search replays, and every analysis ran where it
# was meant to.
proc trim::check {run temp vdd} {
    variable temp_trim
    variable vdd_trim
    variable drift_max
    if {[dict get $run drift_mv] > $drift_max} {
        error "the detector had not settled before the search or the window:\
               the tap drifted [dict get $run drift_mv] mV (at the rail) in 100 us"
    }
    set r [replay [dict get $run trials]]
    if {[dict get $r k] != [dict get $run k] || [dict get $r fail] != [dict get $run fail]} {
        error "the search ended at code [dict get $run k] fail [dict get $run fail],\
               its trials lead to [dict get $r k] fail [dict get $r fail]"
    }
    # the search's transient reports once at its start and once at each resumption (a trial); the
    # measurement once, and once more where it resumes for the release
    set temps [dict get $run temps]
    set n [llength [dict get $run trials]]
    if {[llength $temps] != $n + 2 && [llength $temps] != $n + 3} {
        error "[llength $temps] analyses for the search's start, $n trials and the measurement"
    }
    foreach t [lrange $temps 0 $n] {
        if {abs($t - $temp_trim) > 1e-6} { error "the search ran at $t C, not $temp_trim C" }
    }
    foreach t [lrange $temps [expr {$n + 1}] end] {
        if {abs($t - $temp) > 1e-6} { error "the measurement ran at $t C, not $temp C" }
    }
    foreach va [dict get $run vaon_trials] {
        if {abs($va - $vdd_trim) > 1e-3} { error "a search trial ran at VAON = $va V, not $vdd_trim V" }
    }
    if {abs([dict get $run vaon] - $vdd) > 1e-3} {
        error "the measurement ran at VAON = [dict get $run vaon] V, not $vdd V"
    }
    return $r
}

# The control lines of one trial at code vector k: the pins from k, the transient resumed for the
# wait, DET read over the wait's last tavg against half the core rail. Control vectors must not
# take a node's name (det, t1, ...): a let would overwrite the node's vector in the plot.
proc trim::trial_lines {} {
    variable twait
    variable tavg
    return [string map [list @TWAIT@ $twait @TAVG@ $tavg] {
let p5 = 1 - floor(k / 32)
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

# The whole deck.
proc trim::deck {header netlist root temp vdd} {
    variable vtrim
    variable vdd_trim
    variable temp_trim
    variable tramp
    variable tsettle
    variable twait
    variable tcheck
    variable twin
    variable tlast
    variable tmax
    set trial [trial_lines]
    # the search's transient is paused after each trial; its end leaves room for the longest
    # search (six bits, 64 trials down and 63 up)
    set search_stop [expr {$tsettle + (6 + 64 + 63 + 2) * $twait}]
    # after the trip: the release window (5 us up, then up to 500 us at 0.1 mV/us)
    set stop [expr {$tlast + 520e-6}]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VTRIM@ $vtrim \
        @VDDTRIM@ $vdd_trim @TEMPTRIM@ $temp_trim @TRAMP@ $tramp @TSETTLE@ $tsettle \
        @SEARCHSTOP@ $search_stop @TCHECK@ $tcheck @TWIN@ $twin @TLAST@ $tlast @TRIAL@ $trial \
        @TEMP@ $temp @VDD@ $vdd @STOP@ $stop @TMAX@ $tmax] {* trim: search at 27 C and 3.3 V on the transistors, then the trimmed falling trip
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/spice/guetrim.spice

* the fixture's control nodes c5..c0 (T pins) and cten (TRIM_EN), 0 or 1 V, from the ladder code
* k = code (T = k xor 32) and ten. The search alters the DC values of vc5..vc0 between trials: the
* 10 kohm and 100 pF give each change a 1 us edge, as a tester's driver would (a step in a paused
* transient stalls the solver).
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
vcten cten 0 {ten}

* the phase: mode 0 search, 1 measurement
.param mode = 0
.param vtrim = @VTRIM@
.param vc1 = {mode ? 1.2 : vtrim}
.param vc2 = {mode ? 1.100 : vtrim}
.param vc3 = {mode ? 1.060 : vtrim}

* always-on rail (10 us ramp), threshold 0.6 V (the fixture adds 10 kohm)
vaon_s vaon_s 0 pwl(0 0 @TRAMP@ {vdd})
vref_s vref_s 0 pwl(0 0 @TRAMP@ 0.6)
* core rail: up in 10 us to vc1, then (measurement) down through the trip window
vcore_s vcore_s 0 pwl(0 0 @TRAMP@ 0 {2 * @TRAMP@} {vc1} @TWIN@ {vc1} {@TWIN@ + 10u} {vc2} @TLAST@ {vc3})

* abstol: the detector's currents are nA (an LSB branch 1.6 nA); with the default 1 pA the power-up
* at 0 C stalls. trtol = 7 (the configuration has 1) takes a quarter fewer time points for the same
* code and trip within 0.01 mV (separate runs at ss_cold, 0 C, 3.0 V).
.options method = gear reltol = 1e-4 chgtol = 1e-16 abstol = 1e-15 trtol = 7
.save v(vaon) v(vcore) v(rst_n) v(det) v(xdut.tap)

.control
set noinit
* the search: power up at 27 C and 3.3 V with pins at k = 32 and TRIM_EN high, settle
alterparam vdd = @VDDTRIM@
alterparam mode = 0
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
set kept = "$&k"
delete all
* the kept code at the point's temperature and supply, TRIM_EN low
alterparam code = $kept
alterparam ten = 0
alterparam vdd = @VDD@
alterparam mode = 1
reset
option temp = @TEMP@
* nothing after the trip is measured: stop once RST_N is low in the window
stop when time > @TWIN@ when v(rst_n) < 0.2
tran 0.1u @STOP@ 0 @TMAX@
* settled? the tap's drift over the 100 us before the window, at the rail, in mV
let tq1 = @TWIN@ - 110u
let tq2 = @TWIN@ - 100u
let tq3 = @TWIN@ - 10u
let tq4 = @TWIN@
meas tran tapa avg v(xdut.tap) from = $&tq1 to = $&tq2
meas tran tapb avg v(xdut.tap) from = $&tq3 to = $&tq4
let drift = 1800 * abs(tapb - tapa)
echo "settle drift_mv=$&drift"
meas tran vaonm find v(vaon) at = @TCHECK@
meas tran rstm find v(rst_n) at = @TCHECK@
let release_ok = rstm ge 0.9 * vaonm
echo "measure vaon=$&vaonm release_ok=$&release_ok"
let vhalf = vaonm / 2
meas tran trip_v find v(vcore) when v(rst_n) = $&vhalf fall = 1 td = @TWIN@
* the release at the kept code: VCORE up in 5 us to 10 mV above the trip, then 0.1 mV/us through a
* +-20 mV window about the expected release (trip + 30 mV); stop once RST_N has risen
let tn = time[length(time) - 1]
let vn = v(vcore)[length(time) - 1]
let th1 = tn + 5u
let vh1 = trip_v + 0.010
let th2 = th1 + 500u
let vh2 = vh1 + 0.050
alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&th1 $&vh1 $&th2 $&vh2 1 $&vh2 ]
delete all
stop when time > $&th1 when v(rst_n) > $&vhalf
resume
meas tran rel_v find v(vcore) when v(rst_n) = $&vhalf rise = 1 td = $&th1
let hyst = (rel_v - trip_v) * 1000
echo "hysteresis hyst_mv=$&hyst"
.endc
.end
}]
}

# Run at the point signoff gives; returns the exit code.
proc trim::main {} {
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            puts stderr "trim: $v is not set (signoff runs this script)"
            return 1
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set root [pwd]
    foreach f {spice/guetrim.spice benches/fixture.inc} {
        if {![file exists [file join $root $f]]} {
            puts stderr "trim: no $f in [pwd]"
            return 1
        }
    }
    set temp [number SIGNOFF_TEMP $::env(SIGNOFF_TEMP)]
    set vdd [number SIGNOFF_VDD $::env(SIGNOFF_VDD)]
    set deck [file join $dir trim.sp]
    set log [file join $dir trim.log]
    set f [open $deck w]
    puts $f [deck [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)] \
        $root $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD)]
    close $f
    cd $dir
    if {[catch {exec -ignorestderr ngspice -b $deck >& $log} msg opts]} {
        puts stderr "trim: ngspice failed ($msg); see $log"
        return 1
    }
    if {[catch {
        set run [parse_log [read_log $log]]
        set r [check $run $temp $vdd]
    } msg]} {
        puts stderr "trim: $msg; see $log"
        return 1
    }
    set k [dict get $r k]
    puts "code = [expr {$k ^ 32}]"
    puts "code_k = $k"
    puts "fail = [dict get $r fail]"
    puts "release_ok = [dict get $run release_ok]"
    puts "settle_drift_mv = [format %.4f [dict get $run drift_mv]]"
    puts "trip_v = [format %.6f [dict get $run trip_v]]"
    if {![dict exists $run hyst_mv]} {
        puts stderr "trim: the log has no hysteresis at the kept code; see $log"
        return 1
    }
    puts "hyst_mv = [format %.3f [dict get $run hyst_mv]]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [trim::main]
}
