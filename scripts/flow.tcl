#!/usr/bin/env tclsh
# trim_top through the stock OpenROAD flow

# Usage: tclsh scripts/flow.tcl [WORK], WORK by default $SIGNOFF_DIR. Prints route_violations,
# slack_slow_ns and slack_fast_ns.
package require Tcl 8.6

namespace eval ::flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cores 2
    variable corners {slow fast}
}

# Count the violations in the detailed router's report. Every violation is three lines (type,
# sources, box); an empty report means none.
proc ::flow::route_violations {file} {
    if {![file exists $file]} { error "no route report: $file" }
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh
    set count 0
    set expect type
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        switch -regexp -- $line {
            {^violation type: \S} { set want type }
            {^\s+srcs:} { set want srcs }
            {^\s+bbox = \(\s*[-0-9.]+,\s*[-0-9.]+\) - \(\s*[-0-9.]+,\s*[-0-9.]+\) on Layer \S+$} { set want bbox }
            default { error "$file:$number: unreadable line '$line'" }
        }
        if {$want ne $expect} { error "$file:$number: $want where $expect was due" }
        switch $want {
            type { incr count; set expect srcs }
            srcs { set expect bbox }
            bbox { set expect type }
        }
    }
    if {$expect ne "type"} { error "$file: the last violation is cut short" }
    return $count
}

# Read the setup and hold slacks of one corner from the timing log: a dict {setup ns hold ns}.
proc ::flow::read_slacks {file corner} {
    if {![file exists $file]} { error "no timing log: $file" }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set slacks [dict create]
    foreach line [split $text \n] {
        if {![regexp "^timing $corner (\\S+)_ns = (.*)\$" $line -> check value]} continue
        if {$check ni {setup hold}} { error "$file: unknown check '$check'" }
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e6}} finite] || !$finite} {
            error "$file: $check slack '$value' is no finite number"
        }
        if {[dict exists $slacks $check]} { error "$file: two $check slacks at $corner" }
        dict set slacks $check $value
    }
    foreach check {setup hold} {
        if {![dict exists $slacks $check]} { error "$file: no $check slack at $corner" }
    }
    return $slacks
}

# The worst of the setup and hold slacks.
proc ::flow::worst {slacks} {
    return [expr {min([dict get $slacks setup], [dict get $slacks hold])}]
}

# Read one flow variable from the lines of `make print-NAME`.
proc ::flow::variable_from {text name} {
    foreach line [split $text \n] {
        if {[regexp "^$name: (.*)\$" $line -> value]} {
            set value [string trim $value]
            if {$value eq ""} { error "flow variable $name is empty" }
            return $value
        }
    }
    error "flow variable $name not printed"
}

# Run make in the stock flow, printing each stage as it starts; the whole output goes to log.
proc ::flow::run_make {work log args} {
    variable root
    variable cores
    set command [list make --no-print-directory -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=$cores {*}$args]
    set out [open $log a]
    set pipe [open "|$command 2>@1" r]
    while {[gets $pipe line] >= 0} {
        puts $out $line
        if {[regexp {/scripts/synth\.sh \S+/(synth\S*)\.tcl } $line -> step]} {
            puts "flow: yosys $step"
        } elseif {[regexp {^Running (\S+)\.tcl, stage (\S+)} $line -> step stage]} {
            puts "flow: $stage $step"
        }
        flush stdout
    }
    close $out
    if {[catch {close $pipe} message]} {
        set fh [open $log]
        set lines [split [string trimright [read $fh]] \n]
        close $fh
        puts stderr [join [lrange $lines end-19 end] \n]
        error "make [join $args] failed (see $log): $message"
    }
}

proc ::flow::main {argv} {
    variable root
    variable corners
    if {[llength $argv] >= 1} {
        set work [file normalize [lindex $argv 0]]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        error "no work folder given and SIGNOFF_DIR not set"
    }
    set start [clock seconds]

    # check the tools
    if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set to the OpenROAD flow"
    }
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} { error "missing tool: $tool" }
    }

    # Empty the flow's own folders, so that nothing from an earlier run is read.
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    set log [file join $work flow.log]
    file delete $log

    # Run the flow from RTL to detailed routing. Its own `make lvs` is left out because it fails as
    # installed; the layout checks are signoff's.
    puts "flow: ORFS on ihp-sg13g2 in $work"
    run_make $work $log route
    set names {RESULTS_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES}
    set printed [exec make -s --no-print-directory -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work \
        {*}[lmap name $names {string cat print- $name}]]
    foreach name $names { set value($name) [variable_from $printed $name] }

    # count the router's violations
    set violations [route_violations [file join $value(REPORTS_DIR) 5_route_drc.rpt]]
    puts "flow: detailed routing left $violations violations"

    # Time the routed design with one corner's Liberty at a time. Extraction writes into the current
    # folder, so the timing runs in the work folder.
    cd $work
    set odb [file join $value(RESULTS_DIR) 5_route.odb]
    if {![file exists $odb]} { error "no routed design: $odb" }
    foreach corner $corners {
        set lib $value([string toupper $corner]_LIB_FILES)
        set timing_log [file join $work timing_$corner.log]
        puts "flow: timing at $corner ([lmap file $lib {file tail $file}])"
        flush stdout
        set settings [list FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_ODB=$odb \
            FLOW_SDC=[file join $root flow trim_top.sdc] FLOW_RCX=$value(RCX_RULES)]
        if {[catch {
            exec env {*}$settings openroad -no_init -exit -threads $::flow::cores \
                [file join $root flow timing.tcl] < /dev/null > $timing_log 2>@1
        } message]} {
            error "timing at $corner failed (see $timing_log): $message"
        }
        set slacks [read_slacks $timing_log $corner]
        puts [format "flow: %s setup %.4f ns, hold %.4f ns" $corner \
            [dict get $slacks setup] [dict get $slacks hold]]
        set worst($corner) [worst $slacks]
    }

    puts "flow: run time [expr {[clock seconds] - $start}] s"
    puts "route_violations = $violations"
    puts [format "slack_slow_ns = %.4f" $worst(slow)]
    puts [format "slack_fast_ns = %.4f" $worst(fast)]
}

if {![info exists ::flow::no_main]} {
    if {[catch {::flow::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
