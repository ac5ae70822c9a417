# bench_times cases
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts bench_times.tcl]
source $script
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bench_times.[pid]]
file mkdir [temporaryDirectory]

# a spec folder of runs, each {bench run seconds}, with file times set to give those spans
proc make_spec {runs} {
    set spec [makeDirectory spec[incr ::specs]]
    set t0 1800000000
    foreach run $runs {
        lassign $run bench name s
        set dir [file join $spec $bench $name]
        file mkdir $dir
        foreach f {cells.spice run.sp run.log} at [list $t0 [expr {$t0 + 1}] [expr {$t0 + $s}]] {
            close [open [file join $dir $f] w]
            file mtime [file join $dir $f] $at
        }
    }
    return $spec
}
set specs 0

proc program {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} out]
    list $status $out
}

test seconds-span {a run's time is its last file less its first} -body {
    benchtimes::seconds [file join [make_spec {{detect tt 95}}] detect tt]
} -result 95

test seconds-link {a link to an older file counts by its own time, not its target's} -body {
    set dir [file join [make_spec {{trimsearch tt 130}}] trimsearch tt]
    set old [makeFile {} old_build.vvp]
    file mtime $old 1799999000
    set link [file join $dir cosim1]
    file link -symbolic $link $old
    exec touch -h -d @1800000000 $link
    benchtimes::seconds $dir
} -result 130

test corner-names {sample and at-point folders belong to their corner} -body {
    lmap r {tt tt_sample_3 ss_cold ss_cold_temp_0_vdd_3.0 ff_hot_temp_70_vdd_3.6_sample_2} {benchtimes::corner $r}
} -result {tt tt ss_cold ss_cold ff_hot}

test table-longest-either-order {the longest run is found whichever folder comes first} -body {
    set a [benchtimes::table [benchtimes::runs [make_spec {{trim tt_temp_0_vdd_3.0 300} {trim tt_temp_70_vdd_3.6 120}}]]]
    set b [benchtimes::table [benchtimes::runs [make_spec {{trim tt_temp_0_vdd_3.0 120} {trim tt_temp_70_vdd_3.6 300}}]]]
    list $a $b
} -result {{{trim tt 2 210.0 300}} {{trim tt 2 210.0 300}}}

test table-median-odd {median of three runs, corners apart} -body {
    benchtimes::table [benchtimes::runs [make_spec {{detect tt 60} {detect tt_sample_1 90} {detect tt_sample_2 70} {detect ss_cold 125}}]]
} -result {{detect ss_cold 1 125 125} {detect tt 3 70 90}}

test missing-folder {a spec folder that is not there fails} -body {
    program [file join [temporaryDirectory] nofolder]
} -match glob -result {1 {bench_times: no folder *}*}

test empty-run {a run folder with one file fails} -body {
    set spec [makeDirectory lonely]
    file mkdir [file join $spec detect tt]
    close [open [file join $spec detect tt run.sp] w]
    program $spec
} -match glob -result {1 {bench_times: run folder * holds fewer than two files*}}

test no-runs {a spec folder with no runs fails} -body {
    program [makeDirectory emptyspec]
} -match glob -result {1 {bench_times: no runs in *}*}

cleanupTests
file delete -force [temporaryDirectory]
