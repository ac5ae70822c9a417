#!/usr/bin/env tclsh
# model: the real-number model against the transistors, falling trip at codes 0, 32 and 63

namespace eval model {
    # threshold and divider point (V)
    variable vref 0.6
    variable vdiv 1.080
    # the trip windows: fast to 5 mV above the model's trip, then 0.1 mV/us for at most 60 mV
    variable above 0.005
    # at a code change the rail is raised to at least 50 mV over the window's start, above the release
    variable clear 0.050
    variable slope 100.0
    variable tfast 5e-6
    variable drop 0.060
    # a fall in the first 20 us of the ramp (2 mV) is taken as above the window: sought again from 25 mV
    # above where it fell (a second early fall leaves the code without a trip)
    variable lead 20e-6
    variable reseek 0.025
    variable codes {0 32 63}
    # comparator block: ramp from 1.100 V at tw (released and settled by then)
    variable comp_tw 150e-6
    variable comp_vw 1.100
    variable comp_tmax 0.5e-6
    # ladder block: power-up at code 0, then each code for th, in Gray order, TRIM_EN high last (its shifter's
    # edge unsettles IR for some 300 us)
    variable lad_tpu 800e-6
    variable lad_th 80e-6
    variable lad_th_trim 400e-6
    variable lad_tq 20e-6
    variable lad_tmax 5e-6
    # whole circuit: settled when the tap moves under drift_mv (at the rail) in a chunk
    variable pu_min 300e-6
    variable pu_chunk 50e-6
    variable code_min 50e-6
    variable code_chunk 25e-6
    variable drift_mv 0.02
    variable settle_max 30
    variable whole_tmax 0.5e-6
    # checks
    variable lad_drift_na 0.05
    variable lin_drift_mv 0.1
    variable slope_tol 0.02
}

# numbers
proc model::number {what s} {
    if {![string is double -strict $s]} { error "$what is not a number: '$s'" }
    return [expr {double($s)}]
}

proc model::fmt {v} { return [format %.6g $v] }

# pins T5..T0 of ladder code k: T = k xor 32
proc model::pins {k} {
    if {![string is integer -strict $k] || $k < 0 || $k > 63} { error "code $k is not in 0..63" }
    set t [expr {$k ^ 32}]
    set levels {}
    for {set b 5} {$b >= 0} {incr b -1} { lappend levels [expr {($t >> $b) & 1}] }
    return $levels
}

# the 64 codes in Gray order, one pin changing a step
proc model::gray {} {
    set seq {}
    for {set n 0} {$n < 64} {incr n} { lappend seq [expr {$n ^ ($n >> 1)}] }
    return $seq
}

# logs
proc model::read_log {path} {
    if {![file isfile $path]} { error "no log $path" }
    set f [open $path]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { error "empty log $path" }
    return $text
}

proc model::ngspice_error {line} {
    return [expr {[regexp -nocase {^error\M} $line] || [regexp -nocase {timestep too small} $line]
        || [regexp -nocase {simulation\(s\) aborted} $line] || [regexp {failed!?$} $line]}]
}

# "tag key=value ..." lines of one tag, each a dict; the keys must be those given, numbers all
proc model::tagged {text tag keys} {
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[ngspice_error $line]} { error "ngspice: $line" }
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne $tag} continue
        set row [dict create]
        foreach field [lrange $fields 1 end] {
            if {![regexp {^([a-z_0-9]+)=(\S+)$} $field -> k v]} { error "garbled $tag line: $line" }
            dict set row $k [number "$tag $k" $v]
        }
        if {[lsort [dict keys $row]] ne [lsort $keys]} { error "garbled $tag line: $line" }
        lappend rows $row
    }
    return $rows
}

proc model::one {text tag keys} {
    set rows [tagged $text $tag $keys]
    if {[llength $rows] != 1} { error "the log has [llength $rows] $tag lines, not one" }
    return [lindex $rows 0]
}

# comparator block: offset, release shift, delay, its own trip; the divider
proc model::parse_comp {text} {
    set c [one $text comp {vos vshift ihyst tdelay tap_slope trip release t_fall t_slow released}]
    set d [one $text divider {rt rb}]
    if {[dict get $c released] != 1} { error "the comparator block had not released RST_N before its ramp or its step" }
    if {[dict get $c t_fall] < [dict get $c t_slow]} { error "the comparator block tripped before its ramp" }
    if {[dict get $c tdelay] <= 0} { error "the comparator block's delay is [dict get $c tdelay] s" }
    if {[dict get $c ihyst] < 0} {
        error "the comparator's INP sources [format %.4g [expr {-1e9 * [dict get $c ihyst]}]] nA while reset is asserted"
    }
    foreach k {rt rb} {
        if {[dict get $d $k] <= 0} { error "the divider's $k is [dict get $d $k] ohm" }
    }
    return [dict merge $c $d]
}

# ladder block: the 64 currents into the tap, the sink with TRIM_EN low and high, IR
proc model::parse_ladder {text} {
    variable lad_drift_na
    variable lin_drift_mv
    set s [one $text settle {lin_drift_mv}]
    if {[dict get $s lin_drift_mv] > $lin_drift_mv} {
        error "the ladder block's LIN had not settled: [dict get $s lin_drift_mv] mV in 50 us"
    }
    set c [one $text control {code mismatch}]
    if {[dict get $c mismatch] > 0.01} {
        error "the ladder control's outputs at code 0 are not the array drivers' levels\
               ([format %.3g [expr {100 * [dict get $c mismatch]}]] % of VAON apart)"
    }
    set rows [tagged $text code {k ten iout iout_q isnk isnk_q ilin dump}]
    set iout [dict create]
    set isnk {}
    set ilin {}
    set trim {}
    set drift 0.0
    foreach r $rows {
        set k [dict get $r k]
        if {$k != round($k) || $k < 0 || $k > 63} { error "code $k is not in 0..63" }
        set k [expr {int(round($k))}]
        foreach {a b} {iout iout_q isnk isnk_q} {
            set d [expr {abs([dict get $r $a] - [dict get $r $b]) * 1e9}]
            if {$d > $drift} { set drift $d }
        }
        if {[dict get $r ten] == 1} {
            lappend trim [expr {-[dict get $r isnk]}]
            continue
        }
        if {[dict exists $iout $k]} { error "code $k appears twice" }
        dict set iout $k [dict get $r iout]
        lappend isnk [expr {-[dict get $r isnk]}]
        lappend ilin [dict get $r ilin]
    }
    for {set k 0} {$k < 64} {incr k} {
        if {![dict exists $iout $k]} { error "the ladder block has no current for code $k" }
    }
    if {[llength $trim] != 1} { error "[llength $trim] runs with TRIM_EN high, not one" }
    if {$drift > $lad_drift_na} { error "the ladder block had not settled: a current moved $drift nA in 20 us" }
    set currents {}
    for {set k 0} {$k < 64} {incr k} { lappend currents [dict get $iout $k] }
    set isink [expr {[tcl::mathop::+ {*}$isnk] / [llength $isnk]}]
    set ir [expr {[tcl::mathop::+ {*}$ilin] / [llength $ilin]}]
    return [dict create currents $currents ir $ir isink $isink \
        isink_trim [expr {[lindex $trim 0] - $isink}] drift_na $drift]
}

# whole circuit: the settling checks and each window's trip
proc model::parse_whole {text} {
    variable drift_mv
    variable lead
    set got [dict create]
    foreach s [tagged $text settle {k t drift_mv}] {
        if {[dict get $s drift_mv] > $drift_mv} {
            error "the circuit had not settled at code [expr {int([dict get $s k])}]:\
                   the tap moved [dict get $s drift_mv] mV (at the rail) in a chunk"
        }
    }
    set trips [dict create]
    set slopes {}
    foreach w [tagged $text window {k released t_slow t_fall trip tap_slope}] {
        set k [expr {int([dict get $w k])}]
        if {[dict get $w released] != 1} { error "RST_N was not released before the window of code $k" }
        if {[dict get $w t_fall] < [dict get $w t_slow] + $lead} { continue }
        dict set trips $k [dict get $w trip]
        lappend slopes [dict get $w tap_slope]
    }
    dict set got trips $trips
    dict set got slopes $slopes
    return $got
}

# Icarus run of the model: "trip k=K v=V" lines
proc model::parse_rnm {text} {
    set trips [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal|warning)\M|\$fatal|error:} $line]} { error "icarus: $line" }
        if {![string match "trip *" $line]} continue
        if {![regexp {^trip k=(\d+) v=(\S+)$} $line -> k v]} { error "garbled model trip line: $line" }
        if {[dict exists $trips $k]} { error "model trip of code $k twice" }
        dict set trips $k [number "model trip" $v]
    }
    return $trips
}

# largest |model - transistors| over the codes, in mV; both must have every code
proc model::worst {model tran codes} {
    set err -1.0
    set at {}
    foreach k $codes {
        if {![dict exists $model $k]} { error "no model trip at code $k" }
        if {![dict exists $tran $k]} { error "no transistor trip at code $k" }
        set e [expr {abs([dict get $model $k] - [dict get $tran $k]) * 1000.0}]
        if {$e > $err} { set err $e; set at $k }
    }
    if {$at eq ""} { error "no codes" }
    return [dict create err_mv $err code $at]
}

# static model trip (rail), for the windows
proc model::static_trip {p k} {
    dict with p {
        return [expr {($vref + $vos) * (1.0 + $rt / $rb) - $rt * ([lindex $currents $k] - $isink)}]
    }
}

# loads that the blocks left out put on PB and NB (unit gates, as benches/refstart.sp)
proc model::loads {npb nnb} {
    set s ""
    for {set i 1} {$i <= $npb} {incr i} {
        append s "xlp$i 0 pb vaon vaon sg13_hv_pmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u\n"
    }
    for {set i 1} {$i <= $nnb} {incr i} {
        append s "xln$i vaon nb 0 0 sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u\n"
    }
    return $s
}

# deck: comparator and output stage with the reference, the divider as the tap's source
proc model::comp_deck {header netlist} {
    variable vref
    variable vdiv
    variable comp_tw
    variable comp_vw
    variable comp_tmax
    variable slope
    variable tfast
    variable drop
    set tw1 [expr {$comp_tw + $tfast}]
    set vend [expr {$comp_vw - $drop}]
    set tw2 [expr {$tw1 + $drop / $slope}]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @VREF@ $vref @VDIV@ $vdiv \
        @TW@ $comp_tw @TW1@ $tw1 @TW2@ $tw2 @VW@ $comp_vw @VEND@ $vend @TMAX@ $comp_tmax \
        @STOP@ [expr {$tw2 + 2e-3}] @LOADS@ [loads 2 65]] {* model: comparator and output stage with their reference, the divider as the tap's source
.include @HEADER@
.include @NETLIST@
xref vaon 0 pb nb bod_ref
xdiv vcore tap 0 bod_div
* the comparator's input current, its hysteresis sink while HYST is high
vinp tap inp 0
xcomp vaon 0 pb inp vref hyst comp bod_comp
xout vaon 0 vcore pb nb comp vref trim_en rst_n hyst det bod_out

* the ladder control's loads on PB and NB
@LOADS@
* pins as benches/fixture.inc
rvaon vaon_s vaon 1
rvcore vcore_s vcore 1
rvref vref_s vref 10k
vten tend 0 0
rten tend trim_en 10k
cten trim_en 0 50f
crst rst_n 0 1p
cdet det 0 10f
vhalf half 0 {vdd/2}
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u @VREF@)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u 1.2 @TW@ 1.2 @TW1@ @VW@ @TW2@ @VEND@)

* divider alone at the trip
xdivm vcm tapm 0 bod_div
vcm vcm 0 @VDIV@
vtm tapm 0 @VREF@

.control
set noinit
save v(vcore) v(tap) v(rst_n) v(half) v(vaon) i(vcm) i(vtm) i(vinp)
* falling ramp
stop when time > @TW@ when v(rst_n) < v(half)
tran 0.1u @STOP@ 0 @TMAX@
let tx = time[length(time) - 1] + 2u
delete all
stop when time > $&tx
resume
meas tran vaonw find v(vaon) at = @TW@
meas tran rstw find v(rst_n) at = @TW@
let released = rstw ge 0.9 * vaonw
meas tran tf when v(rst_n) = v(half) fall = 1 from = @TW@
meas tran vcf find v(vcore) at = $&tf
* release
let tn = time[length(time) - 1]
let vn = v(vcore)[length(time) - 1]
let t1 = tn + 5u
let v1 = vcf + 0.010
let t2 = t1 + 500u
let v2 = v1 + 0.050
alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&t1 $&v1 $&t2 $&v2 1 $&v2 ]
delete all
stop when time > $&t1 when v(rst_n) > v(half)
resume
let tx = time[length(time) - 1] + 2u
delete all
stop when time > $&tx
resume
meas tran tr when v(rst_n) = v(half) rise = 1 from = $&t1
meas tran vcr find v(vcore) at = $&tr
* delay: 1.2 V for 50 us, then to 1.0 V in 0.2 us
let tn = time[length(time) - 1]
let vn = v(vcore)[length(time) - 1]
let t1 = tn + 5u
let t2 = t1 + 50u
let t3 = t2 + 0.2u
alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&t1 1.2 $&t2 1.2 $&t3 1.0 1 1.0 ]
delete all
let t4 = t3 + 30u
stop when time > $&t4
resume
meas tran rstd find v(rst_n) at = $&t2
let released = released * (rstd ge 0.9 * vaonw)
meas tran td when v(rst_n) = v(half) fall = 1 from = $&t2
* offset: the tap tdelay before RST_N falls on the ramp; tdelay: from the tap's step through vref + vos;
* the release shift and the sink: the tap and INP's current tdelay before RST_N rises
meas tran tapf find v(tap) at = $&tf
meas tran tx when v(tap) = $&tapf fall = 1 from = $&t2
let tdel = td - tx
let tq = tf - tdel
meas tran tapq find v(tap) at = $&tq
meas tran tx when v(tap) = $&tapq fall = 1 from = $&t2
let tdel = td - tx
let tq = tf - tdel
meas tran tapq find v(tap) at = $&tq
let vos = tapq - @VREF@
let tq = tr - tdel
meas tran taprq find v(tap) at = $&tq
meas tran ihyst find i(vinp) at = $&tq
let vshift = taprq - tapq
* tap slope over the ramp before the fall
let ts1 = tf - 60u
let ts2 = tf - 10u
meas tran taps1 find v(tap) at = $&ts1
meas tran taps2 find v(tap) at = $&ts2
let tap_slope = (taps2 - taps1) / (ts2 - ts1)
let tslow = @TW1@
echo "comp vos=$&vos vshift=$&vshift ihyst=$&ihyst tdelay=$&tdel tap_slope=$&tap_slope trip=$&vcf release=$&vcr t_fall=$&tf t_slow=$&tslow released=$&released"
* divider at the trip
let itop = -i(vcm)[length(time) - 1]
let imid = i(vtm)[length(time) - 1]
let rt = (@VDIV@ - @VREF@) / itop
let rb = @VREF@ / (itop - imid)
echo "divider rt=$&rt rb=$&rb"
.endc
.end
}]
}

# pwl of a control node: its level in each window, the windows' start times
proc model::pwl {levels starts} {
    set v [lindex $levels 0]
    set pts [list 0 $v]
    foreach l $levels ts $starts {
        if {$l != $v} {
            lappend pts [fmt $ts] $v [fmt [expr {$ts + 1e-6}]] $l
            set v $l
        }
    }
    return "pwl([join $pts])"
}

# deck: ladder control and array with the reference, the tap held at its level at the trip
proc model::ladder_deck {header netlist vtap} {
    variable vdiv
    variable lad_tpu
    variable lad_th
    variable lad_th_trim
    variable lad_tq
    variable lad_tmax
    # windows: the Gray sequence with TRIM_EN low, then its last code with TRIM_EN high
    set seq [gray]
    set wins {}
    foreach k $seq { lappend wins [list $k 0 $lad_th] }
    lappend wins [list [lindex $seq end] 1 $lad_th_trim]
    set t0 $lad_tpu
    set starts {}
    set t $t0
    foreach w $wins {
        lappend starts $t
        set t [expr {$t + [lindex $w 2]}]
    }
    set stop $t
    set src ""
    for {set b 5} {$b >= 0} {incr b -1} {
        set levels {}
        foreach w $wins { lappend levels [expr {([lindex $w 0] >> $b) & 1}] }
        append src "vc$b c$b 0 [pwl $levels $starts]\n"
    }
    set levels {}
    foreach w $wins { lappend levels [lindex $w 1] }
    append src "vcten cten 0 [pwl $levels $starts]\n"
    set meas ""
    foreach w $wins ts $starts {
        lassign $w k ten th
        set te [fmt [expr {$ts + $th - 0.5e-6}]]
        set tq [fmt [expr {$ts + $th - 0.5e-6 - $lad_tq}]]
        append meas "meas tran io find i(vout) at = $te\n"
        append meas "meas tran ioq find i(vout) at = $tq\n"
        append meas "meas tran is find i(vsnk) at = $te\n"
        append meas "meas tran isq find i(vsnk) at = $tq\n"
        append meas "meas tran il find i(vlin) at = $te\n"
        append meas "meas tran vd find v(dump) at = $te\n"
        append meas "echo \"code k=$k ten=$ten iout=\$&io iout_q=\$&ioq isnk=\$&is isnk_q=\$&isq ilin=\$&il dump=\$&vd\"\n"
    }
    set p [pins 0]
    set chk ""
    foreach n {d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0} {
        append chk "meas tran x1 find v(c$n) at = [fmt $t0]\nmeas tran x2 find v($n) at = [fmt $t0]\n"
        append chk "let dd = abs(x1 - x2) / vaonp\nif dd gt dmax\n  let dmax = dd\nend\n"
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @VTAP@ [fmt $vtap] @VCORE@ $vdiv \
        @SRC@ $src @MEAS@ $meas @STOP@ [fmt $stop] @TMAX@ $lad_tmax @TP@ [fmt $t0] \
        @TP0@ [fmt [expr {$t0 - 50e-6}]] @LOADS@ [loads 6 8] \
        @T5@ [lindex $p 0] @T4@ [lindex $p 1] @T3@ [lindex $p 2] @T2@ [lindex $p 3] @T1@ [lindex $p 4] \
        @T0@ [lindex $p 5] @CHK@ $chk] {* model: ladder control and array with their reference, the tap held at its level at the trip
.include @HEADER@
.include @NETLIST@
* trtol: the figures are settled currents (checked), the same within 0.01 pA with the configuration's 1; a
* run that stops on the step is run again with that
.options trtol = 7
xref vaon 0 pb nb bod_ref
xctl vaon 0 vcore pb nb t5 t4 t3 t2 t1 t0 trim_en cd5 cd4 cd3 cd2 cd1 cd0 cdb5 cdb4 cdb3 cdb2 cdb1 cdb0 linc snk dump bod_ladder_ctl
vlin linc lin 0
xarr lin d5 d4 d3 d2 d1 d0 db5 db4 db3 db2 db1 db0 out dump vaon 0 bod_ladder_array

* the tap: OUT and SNK held apart at the trip level, to read each current
vout out 0 pwl(0 0 10u @VTAP@)
vsnk snk 0 pwl(0 0 10u @VTAP@)

* the comparator's and output stage's loads on PB and NB
@LOADS@
* rails; the control's pins at code 0, TRIM_EN from the sequence, as benches/fixture.inc
rvaon vaon_s vaon 1
rvcore vcore_s vcore 1
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vcore_s vcore_s 0 pwl(0 0 10u 0 20u @VCORE@)
bt5 t5d 0 v = v(vcore) * @T5@
bt4 t4d 0 v = v(vcore) * @T4@
bt3 t3d 0 v = v(vcore) * @T3@
bt2 t2d 0 v = v(vcore) * @T2@
bt1 t1d 0 v = v(vcore) * @T1@
bt0 t0d 0 v = v(vcore) * @T0@
bten tend 0 v = v(vcore) * v(cten)
rt5 t5d t5 10k
rt4 t4d t4 10k
rt3 t3d t3 10k
rt2 t2d t2 10k
rt1 t1d t1 10k
rt0 t0d t0 10k
rten tend trim_en 10k
ct5 t5 0 50f
ct4 t4 0 50f
ct3 t3 0 50f
ct2 t2 0 50f
ct1 t1 0 50f
ct0 t0 0 50f
cten trim_en 0 50f

* the array's switch gates: VAON levels through 10 kohm, 1 us edges, from the code (D high steers a leg to
* the tap); the control's own shifters hold code 0 and drive nothing (checked against these at code 0)
bd5 d5s 0 v = v(vaon) * v(c5)
bd4 d4s 0 v = v(vaon) * v(c4)
bd3 d3s 0 v = v(vaon) * v(c3)
bd2 d2s 0 v = v(vaon) * v(c2)
bd1 d1s 0 v = v(vaon) * v(c1)
bd0 d0s 0 v = v(vaon) * v(c0)
bb5 b5s 0 v = v(vaon) * (1 - v(c5))
bb4 b4s 0 v = v(vaon) * (1 - v(c4))
bb3 b3s 0 v = v(vaon) * (1 - v(c3))
bb2 b2s 0 v = v(vaon) * (1 - v(c2))
bb1 b1s 0 v = v(vaon) * (1 - v(c1))
bb0 b0s 0 v = v(vaon) * (1 - v(c0))
rd5 d5s d5 10k
rd4 d4s d4 10k
rd3 d3s d3 10k
rd2 d2s d2 10k
rd1 d1s d1 10k
rd0 d0s d0 10k
rb5 b5s db5 10k
rb4 b4s db4 10k
rb3 b3s db3 10k
rb2 b2s db2 10k
rb1 b1s db1 10k
rb0 b0s db0 10k

* codes: power-up at code 0, then the Gray sequence, TRIM_EN high last
@SRC@
.control
set noinit
save i(vout) i(vsnk) i(vlin) v(lin) v(dump) v(vaon) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(db5) v(db4) v(db3) v(db2) v(db1) v(db0) v(cd5) v(cd4) v(cd3) v(cd2) v(cd1) v(cd0) v(cdb5) v(cdb4) v(cdb3) v(cdb2) v(cdb1) v(cdb0)
tran 1u @STOP@ 0 @TMAX@
meas tran lina find v(lin) at = @TP0@
meas tran linb find v(lin) at = @TP@
let lin_drift = abs(linb - lina) * 1000
echo "settle lin_drift_mv=$&lin_drift"
* the control's outputs against the drivers at code 0, the largest difference over VAON
meas tran vaonp find v(vaon) at = @TP@
let dmax = 0
@CHK@echo "control code=0 mismatch=$&dmax"
@MEAS@.endc
.end
}]
}

# control lines: settle with the core rail held, in chunks, until the tap stops moving
proc model::settle_lines {k tmin chunk gain} {
    variable drift_mv
    variable settle_max
    return [string map [list @K@ $k @TMIN@ $tmin @CHUNK@ $chunk @GAIN@ $gain @LIM@ $drift_mv \
        @NMAX@ $settle_max] {let tnow = time[length(time) - 1] + @TMIN@
delete all
stop when time > $&tnow
resume
let go = 1
let nset = 0
while go
  let tq = tnow - @CHUNK@
  meas tran tpa find v(xdut.tap) at = $&tq
  meas tran tpb find v(xdut.tap) at = $&tnow
  let drift = @GAIN@ * abs(tpb - tpa) * 1000
  let nset = nset + 1
  if drift le @LIM@
    let go = 0
  else
    if nset ge @NMAX@
      let go = 0
    else
      let tnow = tnow + @CHUNK@
      delete all
      stop when time > $&tnow
      resume
    end
  end
end
echo "settle k=@K@ t=$&tnow drift_mv=$&drift"
}]
}

# the core rail's level while a code settles: 1.2 V, or clear over the window's start where that is
# higher, so that RST_N is released (the release at code 0 lies above 1.2 V at ss_cold)
proc model::high {w} {
    variable clear
    return [fmt [expr {max(1.2, $w + $clear)}]]
}

# control lines: one window; a trip above the window's start (or in its first lead) is sought again from
# reseek above it
proc model::window_lines {k w} {
    variable tfast
    variable slope
    variable drop
    variable lead
    variable reseek
    set vend [fmt [expr {$w - $drop}]]
    set tslow [fmt [expr {$drop / $slope}]]
    return [string map [list @K@ $k @W@ [fmt $w] @VEND@ $vend @TF@ $tfast @TS@ $tslow \
        @SLOPE@ $slope @LEAD@ $lead @HIGH@ [high $w] @RESEEK@ $reseek] {let tn = time[length(time) - 1]
let vn = v(vcore)[length(time) - 1]
let released = v(rst_n)[length(time) - 1] ge 0.9 * v(vaon)[length(time) - 1]
let t1 = tn + @TF@
let t2 = t1 + @TS@
alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&t1 @W@ $&t2 @VEND@ 1 @VEND@ ]
delete all
stop when time > $&tn when v(rst_n) < v(half)
stop when time > $&t2
resume
let tx = time[length(time) - 1] + 2u
delete all
stop when time > $&tx
resume
meas tran tf when v(rst_n) = v(half) fall = 1 from = $&tn
meas tran trip find v(vcore) at = $&tf
if tf lt (t1 + @LEAD@)
  * above the window: back to the settling level until released, then from @RESEEK@ V above where it fell
  echo "window k=@K@ released=$&released t_slow=$&t1 t_fall=$&tf trip=$&trip tap_slope=0"
  let tn = time[length(time) - 1]
  let vn = v(vcore)[length(time) - 1]
  let t1 = tn + @TF@
  let t2 = t1 + 100u
  alter @vcore_s[pwl] = [ 0 0 $&tn $&vn $&t1 @HIGH@ 1 @HIGH@ ]
  delete all
  stop when time > $&t2
  resume
  let released = v(rst_n)[length(time) - 1] ge 0.9 * v(vaon)[length(time) - 1]
  let w = trip + @RESEEK@
  if w gt @HIGH@
    let w = @HIGH@
  end
  let tn = time[length(time) - 1]
  let t1 = tn + @TF@
  let t2 = t1 + (w - 0.9) / @SLOPE@
  alter @vcore_s[pwl] = [ 0 0 $&tn @HIGH@ $&t1 $&w $&t2 0.9 1 0.9 ]
  delete all
  stop when time > $&tn when v(rst_n) < v(half)
  stop when time > $&t2
  resume
  let tx = time[length(time) - 1] + 2u
  delete all
  stop when time > $&tx
  resume
  meas tran tf when v(rst_n) = v(half) fall = 1 from = $&tn
  meas tran trip find v(vcore) at = $&tf
end
let ts1 = t1 + 20u
let ts2 = tf - 10u
meas tran taps1 find v(xdut.tap) at = $&ts1
meas tran taps2 find v(xdut.tap) at = $&ts2
let tap_slope = (taps2 - taps1) / (ts2 - ts1)
echo "window k=@K@ released=$&released t_slow=$&t1 t_fall=$&tf trip=$&trip tap_slope=$&tap_slope"
}]
}

# control lines: a new code on the pins (1 us edges); the core rail held where it is, or raised in tfast to
# clear above the window's start (above the release) where it is lower
proc model::code_lines {from to w} {
    variable tfast
    variable clear
    set a [pins $from]
    set b [pins $to]
    set s "let tn = time\[length(time) - 1\]\nlet vn = v(vcore)\[length(time) - 1\]\nlet te = tn + 1u\n"
    for {set i 0} {$i < 6} {incr i} {
        set bit [expr {5 - $i}]
        append s "alter @vc$bit\[pwl\] = \[ 0 [lindex $a $i] \$&tn [lindex $a $i] \$&te [lindex $b $i] \]\n"
    }
    set vh [fmt [expr {$w + $clear}]]
    append s "let vh = vn\nif vn lt $vh\n  let vh = $vh\nend\nlet th = tn + $tfast\n"
    append s "alter @vcore_s\[pwl\] = \[ 0 0 \$&tn \$&vn \$&th \$&vh 1 \$&vh \]\n"
    return $s
}

# deck: the whole circuit, TRIM_EN low, the falling trip at each code in turn
proc model::whole_deck {header netlist root windows gain {trtol 7}} {
    variable vref
    variable pu_min
    variable pu_chunk
    variable code_min
    variable code_chunk
    variable whole_tmax
    set ctl ""
    set prev ""
    foreach {k w} $windows {
        if {$prev eq ""} {
            append ctl "* code $k: power-up\n"
            append ctl [settle_lines $k $pu_min $pu_chunk $gain]
        } else {
            append ctl "* code $k\n"
            append ctl [code_lines $prev $k $w]
            append ctl [settle_lines $k $code_min $code_chunk $gain]
        }
        append ctl [window_lines $k $w]
        set prev $k
    }
    set p [pins [lindex $windows 0]]
    set opt ""
    if {$trtol == 7} {
        set opt "* trtol as scripts/trim.tcl: the same trips within 0.01 mV; a run that stops on the step is run again\n"
        append opt "* with the configuration's 1\n.options trtol = 7\n"
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @VREF@ $vref \
        @C5@ [lindex $p 0] @C4@ [lindex $p 1] @C3@ [lindex $p 2] @C2@ [lindex $p 3] \
        @C1@ [lindex $p 4] @C0@ [lindex $p 5] @CTL@ $ctl @TMAX@ $whole_tmax @TRTOL@ $opt \
        @HIGH@ [high [lindex $windows 1]]] {* model: the whole circuit, TRIM_EN low, falling trip at each code in turn
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.inc
.include @ROOT@/spice/guetrim.spice
@TRTOL@vc5 c5 0 pwl(0 @C5@)
vc4 c4 0 pwl(0 @C4@)
vc3 c3 0 pwl(0 @C3@)
vc2 c2 0 pwl(0 @C2@)
vc1 c1 0 pwl(0 @C1@)
vc0 c0 0 pwl(0 @C0@)
vcten cten 0 0
vaon_s vaon_s 0 pwl(0 0 10u {vdd})
vref_s vref_s 0 pwl(0 0 10u @VREF@)
vcore_s vcore_s 0 pwl(0 0 10u 0 20u @HIGH@ 1 @HIGH@)
vhalf half 0 {vdd/2}

.control
set noinit
save v(vcore) v(rst_n) v(half) v(vaon) v(xdut.tap)
stop when time > 20u
tran 0.1u 50m 0 @TMAX@
@CTL@.endc
.end
}]
}

# the model's bench (model/guetrim_rnm_tb.sv) with the parameters, in dir
proc model::run_rnm {root dir p windows log} {
    variable clear
    set f [open [file join $dir windows.txt] w]
    foreach {k w} $windows { puts $f "$k [format %.6f $w]" }
    close $f
    set f [open [file join $dir ladder_currents.txt] w]
    foreach i [dict get $p currents] { puts $f [format %.6e $i] }
    close $f
    set args {}
    foreach {name key} {RT rt RB rb IR ir ISINK isink ISINK_TRIM isink_trim VOS vos VSHIFT vshift IHYST ihyst
            TDELAY tdelay} {
        lappend args -Pguetrim_rnm_tb.$name=[format %.9g [dict get $p $key]]
    }
    lappend args -Pguetrim_rnm_tb.ABOVE=$clear
    set vvp [file join $dir guetrim_rnm_tb.vvp]
    exec iverilog -g2012 -Wall -s guetrim_rnm_tb {*}$args -o $vvp \
        [file join $root model guetrim_rnm.sv] [file join $root model guetrim_rnm_tb.sv] >& $log
    set here [pwd]
    cd $dir
    set rc [catch {exec vvp -n $vvp +windows=windows.txt >>& $log} msg]
    cd $here
    if {$rc} { error "vvp failed ($msg); see $log" }
}

proc model::ngspice {deck log} {
    set rc [catch {exec -ignorestderr ngspice -b $deck >& $log} msg]
    set f [open $deck]
    set text [read $f]
    close $f
    set stalled [expr {[file isfile $log] && [regexp -nocase {timestep too small} [read_log $log]]}]
    if {$stalled && [string first ".options trtol = 7\n" $text] >= 0} {
        say "[file tail $deck] stopped on the step with trtol = 7: again with the configuration's"
        set again [file rootname $deck]_trtol1.sp
        write $again [string map [list ".options trtol = 7\n" ""] $text]
        set log1 [file rootname $log]_trtol1.log
        if {[catch {exec -ignorestderr ngspice -b $again >& $log1} msg]} {
            error "ngspice failed on [file tail $again] ($msg); see $log1"
        }
        file rename -force $log [file rootname $log]_trtol7.log
        file rename -force $log1 $log
    } elseif {$rc} {
        error "ngspice failed on [file tail $deck] ($msg); see $log"
    }
}

proc model::write {path text} {
    set f [open $path w]
    puts $f $text
    close $f
}

proc model::say {s} {
    puts "model: $s"
    flush stdout
}

# blocks, model and transistors at one corner; returns a dict of everything measured
proc model::measure {header netlist root dir codes} {
    variable vref
    variable above
    set t0 [clock milliseconds]
    say "comparator block and divider"
    write [file join $dir comp.sp] [comp_deck $header $netlist]
    ngspice [file join $dir comp.sp] [file join $dir comp.log]
    set c [parse_comp [read_log [file join $dir comp.log]]]
    set vtap [expr {$vref + [dict get $c vos]}]
    say "ladder block, 64 codes, tap at [format %.2f [expr {$vtap * 1000}]] mV"
    write [file join $dir ladder.sp] [ladder_deck $header $netlist $vtap]
    ngspice [file join $dir ladder.sp] [file join $dir ladder.log]
    set l [parse_ladder [read_log [file join $dir ladder.log]]]
    set p [dict merge $c $l]
    dict set p vref $vref
    set windows {}
    foreach k $codes {
        lappend windows $k [expr {round(([static_trip $p $k] + $above) * 1e4) / 1e4}]
    }
    say "model in Icarus, windows $windows"
    run_rnm $root $dir $p $windows [file join $dir rnm.log]
    set mt [parse_rnm [read_log [file join $dir rnm.log]]]
    say "whole circuit, codes $codes"
    set gain [expr {1.0 + [dict get $p rt] / [dict get $p rb]}]
    write [file join $dir whole.sp] [whole_deck $header $netlist $root $windows $gain]
    ngspice [file join $dir whole.sp] [file join $dir whole.log]
    set w [parse_whole [read_log [file join $dir whole.log]]]
    check_slopes [dict get $c tap_slope] [dict get $w slopes]
    dict set p model_trips $mt
    dict set p trips [dict get $w trips]
    dict set p worst [worst $mt [dict get $w trips] $codes]
    dict set p seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $p
}

# hysteresis at the rail on the comparator block's ramps: the block's own, and the model's from its
# parameters with the delay on both ramps
proc model::hysteresis {p} {
    variable slope
    set static [expr {[dict get $p vshift] * (1.0 + [dict get $p rt] / [dict get $p rb]) \
        + [dict get $p ihyst] * [dict get $p rt]}]
    return [dict create circuit [expr {[dict get $p release] - [dict get $p trip]}] \
        model [expr {$static + 2.0 * $slope * [dict get $p tdelay]}]]
}

# the comparator block's ramp at the tap against the whole circuit's (the same lag)
proc model::check_slopes {comp slopes} {
    variable slope_tol
    foreach s $slopes {
        if {abs($s / $comp - 1.0) > $slope_tol} {
            error "the tap's ramp in the whole circuit ($s V/s) is not the comparator block's ($comp V/s)"
        }
    }
}

proc model::figures_params {p} {
    set out {}
    lappend out rt_mohm [format %.6f [expr {[dict get $p rt] / 1e6}]]
    lappend out rb_mohm [format %.6f [expr {[dict get $p rb] / 1e6}]]
    lappend out ir_na [format %.4f [expr {[dict get $p ir] * 1e9}]]
    lappend out isink_na [format %.4f [expr {[dict get $p isink] * 1e9}]]
    lappend out isink_trim_na [format %.4f [expr {[dict get $p isink_trim] * 1e9}]]
    lappend out vos_mv [format %.4f [expr {[dict get $p vos] * 1e3}]]
    lappend out vshift_mv [format %.4f [expr {[dict get $p vshift] * 1e3}]]
    lappend out ihyst_na [format %.4f [expr {[dict get $p ihyst] * 1e9}]]
    lappend out tdelay_us [format %.4f [expr {[dict get $p tdelay] * 1e6}]]
    return $out
}

proc model::figures {p codes} {
    set out [figures_params $p]
    foreach k $codes {
        lappend out ladder_k${k}_na [format %.4f [expr {[lindex [dict get $p currents] $k] * 1e9}]]
    }
    foreach k $codes {
        lappend out model_trip_k${k}_v [format %.6f [dict get $p model_trips $k]]
    }
    foreach k $codes {
        lappend out trip_k${k}_v [format %.5f [dict get $p trips $k]]
    }
    lappend out trip_err_mv [format %.3f [dict get $p worst err_mv]]
    return [concat $out [figures_hyst $p]]
}

proc model::figures_hyst {p} {
    set h [hysteresis $p]
    set out {}
    lappend out hyst_mv [format %.3f [expr {[dict get $h circuit] * 1e3}]]
    lappend out model_hyst_mv [format %.3f [expr {[dict get $h model] * 1e3}]]
    lappend out hyst_err_mv [format %.3f [expr {abs([dict get $h model] - [dict get $h circuit]) * 1e3}]]
    return $out
}

# the parameters for make model-table
proc model::save_params {path p} {
    set f [open $path w]
    foreach key {rt rb ir isink isink_trim vos vshift ihyst tdelay} { puts $f "$key [dict get $p $key]" }
    puts $f "currents [dict get $p currents]"
    close $f
}

proc model::read_params {path} {
    set p [dict create]
    foreach line [split [string trim [read_log $path]] \n] {
        set key [lindex $line 0]
        if {$key eq "currents"} {
            set c {}
            foreach v [lrange $line 1 end] { lappend c [number "ladder current" $v] }
            if {[llength $c] != 64} { error "$path holds [llength $c] ladder currents, not 64" }
            dict set p currents $c
        } else {
            dict set p $key [number $key [lindex $line 1]]
        }
    }
    foreach key {rt rb ir isink isink_trim vos vshift ihyst tdelay currents} {
        if {![dict exists $p $key]} { error "$path has no $key" }
    }
    return $p
}

# make model-table: all 64 codes at tt (or those given), from the parameters and netlists of a model bench
# run in src
proc model::table {src {only {}}} {
    variable vref
    variable above
    set root [pwd]
    set dir [file join $root build model_table]
    file mkdir $dir
    set p [read_params [file join $src model_params.txt]]
    dict set p vref $vref
    # ngspice's init (the kit's models) from the bench run's folder
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set ::env(SPICE_USERINIT_DIR) [file normalize [file join $src .. .. .. spice]]
    }
    set header [file normalize [file join $src header.spice]]
    set netlist [file normalize [file join $src cells.spice]]
    set codes {}
    set windows {}
    for {set k 0} {$k < 64} {incr k} {
        if {$only ne "" && $k ni $only} continue
        lappend codes $k
        lappend windows $k [expr {round(([static_trip $p $k] + $above) * 1e4) / 1e4}]
    }
    set t0 [clock seconds]
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    if {[string trim [exec git -C $root status --porcelain --untracked-files=no]] ne ""} { append commit " (with uncommitted changes)" }
    say "model in Icarus, [llength $codes] codes"
    run_rnm $root $dir $p $windows [file join $dir rnm.log]
    set mt [parse_rnm [read_log [file join $dir rnm.log]]]
    say "whole circuit, [llength $codes] codes (some 30 minutes for 64)"
    set gain [expr {1.0 + [dict get $p rt] / [dict get $p rb]}]
    # the configuration's trtol: 64 code changes are more than trtol = 7 steps through
    write [file join $dir whole.sp] [whole_deck $header $netlist $root $windows $gain 1]
    ngspice [file join $dir whole.sp] [file join $dir whole.log]
    set w [parse_whole [read_log [file join $dir whole.log]]]
    set tr [dict get $w trips]
    set worst [worst $mt $tr $codes]
    set f [open [file join $root doc model_table.md] w]
    puts $f "# The model against the transistors at all 64 codes (tt)\n"
    puts $f "Made by `make model-table` (`signoff sim signoff/guetrim.toml model --corner tt`, then"
    puts $f "`tclsh scripts/model.tcl table [file join {*}[lrange [file split $src] end-5 end]]`) at commit $commit,"
    puts $f "[clock format $t0 -format %Y-%m-%d -gmt 1], in [expr {([clock seconds] - $t0 + 30) / 60}] minutes.\n"
    puts $f "The figures are the model (model/guetrim_rnm.sv in Icarus, with the parameters below from that bench run's"
    puts $f "block runs) against the schematic blocks with the extracted ladder array: one whole-circuit run"
    puts $f "(benches/fixture.inc and spice/guetrim.spice) that steps the code with TRIM_EN low, each falling trip"
    puts $f "read where RST_N falls through VAON/2 while VCORE falls at 0.1 mV/us from [format %.0f [expr {$above * 1e3}]] mV above the model's"
    puts $f "static trip; the model sees the same core-rail ramp. Both have the comparator's lag at that ramp rate.\n"
    puts $f "| parameter | value |"
    puts $f "|---|---|"
    foreach {name v} [lrange [figures_params $p] 0 end] { puts $f "| $name | $v |" }
    puts $f ""
    puts $f "Largest |model - transistors|: [format %.3f [dict get $worst err_mv]] mV, at code [dict get $worst code].\n"
    puts $f "| code k | T pins | ladder current nA | model trip V | transistor trip V | model - transistors mV |"
    puts $f "|---|---|---|---|---|---|"
    foreach k $codes {
        set m [dict get $mt $k]
        set t [dict get $tr $k]
        set i [format %.4f [expr {[lindex [dict get $p currents] $k] * 1e9}]]
        puts $f "| $k | [join [pins $k] {}] | $i | [format %.5f $m] | [format %.5f $t] | [format %+.3f [expr {($m - $t) * 1000}]] |"
    }
    close $f
    say "doc/model_table.md: largest difference [format %.3f [dict get $worst err_mv]] mV at code [dict get $worst code]"
    return 0
}

# command bench: one corner
proc model::main {} {
    variable codes
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($v)] || $::env($v) eq ""} {
            puts stderr "model: $v is not set (signoff runs this script)"
            return 1
        }
    }
    set root [pwd]
    foreach f {spice/guetrim.spice benches/fixture.inc model/guetrim_rnm.sv model/guetrim_rnm_tb.sv} {
        if {![file exists [file join $root $f]]} {
            puts stderr "model: no $f in [pwd]"
            return 1
        }
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    say "corner $::env(SIGNOFF_CORNER)"
    if {[catch {
        set p [measure [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)] \
            $root $dir $codes]
    } msg]} {
        puts stderr "model: $msg"
        return 1
    }
    save_params [file join $dir model_params.txt] $p
    say "done in [format %.0f [dict get $p seconds]] s, worst at code [dict get $p worst code]"
    foreach {name v} [figures $p $codes] { puts "$name = $v" }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "table"} {
        if {[llength $::argv] != 2} {
            puts stderr "usage: tclsh scripts/model.tcl table RUN_DIR"
            exit 2
        }
        if {[catch {model::table [lindex $::argv 1]} msg]} {
            puts stderr "model: $msg"
            exit 1
        }
        exit 0
    }
    exit [model::main]
}
