#!/usr/bin/env tclsh
# trim: the trim search on the transistors, then the trimmed falling trip at one point.
#
# signoff runs this once per corner and sample (command bench), from the project's root, with
# SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP and SIGNOFF_VDD set. It writes one
# ngspice deck (the header, the cells' netlist, the top level spice/guetrim.spice and a bench) and
# runs it once, so that one mismatch sample serves the search and the measurement:
#   1. the search, at 27 C and 3.3 V with the corner's process: for each bit of the ladder code k,
#      MSB first, set the bit on the T pins (parameters of the pin drivers, T = k xor 32), reset,
#      power up with VCORE forced to 1.080 V and TRIM_EN high, and read DET after the settling time;
#      DET = 1 (rail above the trip: code too high) clears the bit. Then the verify step: DET must be
#      0 at the kept code, else k steps down by one, saturating at 0 with fail = 1. This is the
#      successive approximation of the trim logic, carried in parameters, not in logic state.
#   2. with the kept code on the pins, TRIM_EN low, at the point's temperature and supply: power up,
#      VCORE to 1.2 V in 10 us, RST_N checked high 50 us later, then VCORE fast to 1.100 V and
#      0.1 mV/us to 1.060 V; the falling trip is VCORE when RST_N falls through VAON/2.
# The script checks the ngspice log: each analysis ran at the temperature and supply meant, the
# search's trials follow the successive approximation step by step (replayed here), no error, and
# every measure present. It prints trip_v, code (pins' format), code_k, fail and release_ok, and
# exits 1 on any failure.

namespace eval trim {
    # Trim conditions and timing (s). The trial must outlast the reference's start-up and the
    # comparator's delay at half an LSB of overdrive.
    variable vtrim 1.080
    variable vdd_trim 3.3
    variable temp_trim 27
    variable tramp 10e-6
    variable ttrial 100e-6
    variable tavg 5e-6
    # measurement: VCORE at 1.2 V from 2 tramp, RST_N checked 50 us later at tcheck, the window
    # from twin (1.100 V) to tlast (1.060 V) at 0.1 mV/us
    variable tcheck 70e-6
    variable twin 80e-6
    variable tlast 480e-6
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
# successive approximation and the verify step call for. Returns a dict with k and fail.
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
    # verify: DET = 0 at the kept code, else one code down, saturating at 0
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
    if {$i != $n} { error "[expr {$n - $i}] trial(s) after the search's end" }
    return [dict create k $k fail $fail]
}

# A number as ngspice prints it, or an error.
proc trim::number {what s} {
    if {![string is double -strict $s]} { error "$what is not a number: '$s'" }
    return [expr {double($s)}]
}

# Parse the ngspice log. Returns a dict: trials ({k det} list), temps (analysis temperatures in
# order), vaon_trials (VAON at each trial's end), k, fail (the search's own result), vaon, trip_v,
# release_ok. Errors on an ngspice error, a failed measure, or anything missing or garbled.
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
        } elseif {[string match "measure *" $line]} {
            if {![regexp {^measure vaon=(\S+) release_ok=(\S+)$} $line -> va rel] || $rel ni {0 1}} {
                error "garbled measure line: $line"
            }
            dict set got vaon [number "VAON" $va]
            dict set got release_ok $rel
        } elseif {[regexp {^trip_v\s*=\s*(\S+)} $line -> v]} {
            if {[dict exists $got trip_v]} { error "trip_v measured twice" }
            dict set got trip_v [number "trip_v" $v]
        }
    }
    foreach key {k fail vaon release_ok trip_v} {
        if {![dict exists $got $key]} { error "the log has no $key" }
    }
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

# Check a parsed run: the search replays, and every analysis ran where it was meant to.
proc trim::check {run temp vdd} {
    variable temp_trim
    variable vdd_trim
    set r [replay [dict get $run trials]]
    if {[dict get $r k] != [dict get $run k] || [dict get $r fail] != [dict get $run fail]} {
        error "the search ended at code [dict get $run k] fail [dict get $run fail],\
               its trials lead to [dict get $r k] fail [dict get $r fail]"
    }
    set temps [dict get $run temps]
    set n [llength [dict get $run trials]]
    if {[llength $temps] != $n + 1} {
        error "[llength $temps] analyses for $n trials and one measurement"
    }
    foreach t [lrange $temps 0 end-1] {
        if {abs($t - $temp_trim) > 1e-6} { error "a search trial ran at $t C, not $temp_trim C" }
    }
    if {abs([lindex $temps end] - $temp) > 1e-6} {
        error "the measurement ran at [lindex $temps end] C, not $temp C"
    }
    foreach va [dict get $run vaon_trials] {
        if {abs($va - $vdd_trim) > 1e-3} { error "a search trial ran at VAON = $va V, not $vdd_trim V" }
    }
    if {abs([dict get $run vaon] - $vdd) > 1e-3} {
        error "the measurement ran at VAON = [dict get $run vaon] V, not $vdd V"
    }
    return $r
}

# The control lines of one trial at code vector k (pins from k, power-up, DET read). The loop's
# vectors live in the plot const: the decision crosses over from the trial's plot in a variable,
# and each trial's plot is destroyed.
proc trim::trial_lines {} {
    variable vdd_trim
    variable temp_trim
    variable ttrial
    variable tavg
    set t1 [expr {$ttrial - $tavg}]
    return [string map [list @VDD@ $vdd_trim @TEMP@ $temp_trim @T1@ $t1 @T2@ $ttrial] {
alterparam code = $&k
alterparam ten = 1
alterparam vdd = @VDD@
alterparam mode = 0
reset
option temp = @TEMP@
tran 0.1u @T2@ 0 1u uic
meas tran vdet avg v(det) from = @T1@ to = @T2@
meas tran vcd avg v(vcore) from = @T1@ to = @T2@
meas tran vaont avg v(vaon) from = @T1@ to = @T2@
let dett = vdet gt (vcd / 2)
set detv = "$&dett"
set vdetv = "$&vdet"
set vaonv = "$&vaont"
setplot const
destroy all
let det = $detv
echo "trial k=$&k det=$&det vdet=$vdetv vaon=$vaonv"
}]
}

# The whole deck.
proc trim::deck {header netlist root temp vdd} {
    variable vtrim
    variable tramp
    variable tcheck
    variable twin
    variable tlast
    set trial [trial_lines]
    set stop [expr {$tlast + 2e-6}]
    set tfall $tcheck
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VTRIM@ $vtrim \
        @TRAMP@ $tramp @TCHECK@ $tcheck @TWIN@ $twin @TLAST@ $tlast @TRIAL@ $trial \
        @TEMP@ $temp @VDD@ $vdd @STOP@ $stop @TFALL@ $tfall] {* trim: search at 27 C and 3.3 V on the transistors, then the trimmed falling trip
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/benches/code.inc
.include @ROOT@/spice/guetrim.spice

* the phase: mode 0 search, 1 measurement; the pins and TRIM_EN are code.inc's code and ten
.param mode = 0
.param vtrim = @VTRIM@
.param vc1 = {mode ? 1.2 : vtrim}
.param vc2 = {mode ? 1.100 : vtrim}
.param vc3 = {mode ? 1.060 : vtrim}

* always-on rail (10 us ramp), threshold 0.6 V (the fixture adds 10 kohm)
vaon_s vaon_s 0 pwl(0 0 @TRAMP@ {vdd})
vref_s vref_s 0 pwl(0 0 @TRAMP@ 0.6)
* core rail: up in 10 us to vc1, then (measurement) down through the trip window
vcore_s vcore_s 0 pwl(0 0 @TRAMP@ 0 {2 * @TRAMP@} {vc1} @TCHECK@ {vc1} @TWIN@ {vc2} @TLAST@ {vc3})

.options method = gear reltol = 1e-4 chgtol = 1e-16
.save v(vaon) v(vcore) v(rst_n) v(det)

.control
set noinit
* successive approximation, MSB first
let k = 0
let bit = 5
dowhile bit >= 0
let k = k + 2 ^ bit
@TRIAL@
if det eq 1
let k = k - 2 ^ bit
end
let bit = bit - 1
end
* verify: DET = 0 at the kept code, else one code down, saturating at 0
let fail = 0
let vdone = 0
dowhile vdone eq 0
@TRIAL@
if det eq 0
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
echo "search k=$&k fail=$&fail"
* the kept code at the point's temperature and supply, TRIM_EN low
alterparam code = $&k
alterparam ten = 0
alterparam vdd = @VDD@
alterparam mode = 1
reset
option temp = @TEMP@
* nothing after the trip is measured: stop once RST_N is low in the window
stop when time > @TFALL@ when v(rst_n) < 0.2
tran 0.1u @STOP@ 0 1u uic
meas tran vaonm find v(vaon) at = @TCHECK@
meas tran rstm find v(rst_n) at = @TCHECK@
let release_ok = rstm ge 0.9 * vaonm
echo "measure vaon=$&vaonm release_ok=$&release_ok"
let vhalf = vaonm / 2
meas tran trip_v find v(vcore) when v(rst_n) = $&vhalf fall = 1 td = @TFALL@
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
    foreach f {spice/guetrim.spice benches/fixture.inc benches/code.inc} {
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
    puts "trip_v = [format %.6f [dict get $run trip_v]]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [trim::main]
}
