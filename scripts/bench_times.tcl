#!/usr/bin/env tclsh
# bench run times

# Take a run's time as the span of its folder's file times, from the netlist signoff writes first to
# the log written last. A link counts by its own time: trimsearch's link to the logic's build would
# otherwise date the run from that build.

namespace eval benchtimes {}

# seconds of one run folder
proc benchtimes::seconds {dir} {
    set files [glob -nocomplain -types {f l} -directory $dir *]
    if {[llength $files] < 2} { error "run folder $dir holds fewer than two files" }
    set times [lmap f $files {file lstat $f st; set st(mtime)}]
    expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}
}

# corner of a run folder: tt, tt_sample_3 and tt_temp_0_vdd_3.0 are all tt
proc benchtimes::corner {run} {
    regsub {_(sample|temp|vdd)_.*$} $run {} corner
    return $corner
}

# every run under a spec folder, as {bench run seconds}
proc benchtimes::runs {spec} {
    if {![file isdirectory $spec]} { error "no folder $spec" }
    set out {}
    foreach b [lsort [glob -nocomplain -types d -directory $spec *]] {
        foreach r [lsort [glob -nocomplain -types d -directory $b *]] {
            lappend out [list [file tail $b] [file tail $r] [seconds $r]]
        }
    }
    if {![llength $out]} { error "no runs in $spec" }
    return $out
}

# runs, median and longest seconds for each bench and corner, as {bench corner runs median max}
proc benchtimes::table {runs} {
    set groups [dict create]
    foreach run $runs {
        lassign $run bench name s
        dict lappend groups [list $bench [corner $name]] $s
    }
    set out {}
    foreach key [lsort -index 0 [dict keys $groups]] {
        set ts [lsort -integer [dict get $groups $key]]
        set n [llength $ts]
        set median [expr {$n % 2 ? [lindex $ts [expr {$n / 2}]] : ([lindex $ts [expr {$n / 2 - 1}]] + [lindex $ts [expr {$n / 2}]]) / 2.0}]
        lappend out [list {*}$key $n $median [lindex $ts end]]
    }
    return $out
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/bench_times.tcl build/signoff/NAME/spec"
        exit 2
    }
    if {[catch {benchtimes::table [benchtimes::runs [lindex $argv 0]]} rows]} {
        puts stderr "bench_times: $rows"
        exit 1
    }
    puts "| bench | corner | runs | median s | longest s |"
    puts "|---|---|---|---|---|"
    foreach row $rows { puts "| [join $row { | }] |" }
}
