#!/usr/bin/env tclsh
# logic_tb: the logic's bench and reset test in Icarus

namespace eval logic_tb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable logic {rtl/trim_sar.sv rtl/trim_top.sv}
    variable bench {benches/logic_tb.sv model/guetrim_rnm.sv}
    variable reset {benches/logic_reset_tb.sv}
}

# Compile a testbench with its sources into vvp; a missing source or a compile error fails.
proc logic_tb::compile {top sources vvp} {
    foreach f $sources {
        if {![file readable $f]} { error "no source $f" }
    }
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $vvp {*}$sources 2>@1} out]} {
        error "iverilog failed on $top:\n$out"
    }
    if {![file exists $vvp]} { error "iverilog wrote no $vvp" }
    return $out
}

# Run a compiled testbench, its log in log. A non-zero exit ($fatal, a crash) fails.
proc logic_tb::simulate {vvp log} {
    if {[catch {exec vvp -n $vvp > $log 2>@1} out]} {
        set text ""
        catch {
            set fh [open $log]
            set text [read $fh]
            close $fh
        }
        error "vvp $vvp failed: $out\n[join [lrange [split $text \n] end-10 end] \n]"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    return $text
}

# Read "TAG result: F1=N F2=N ..." from a log: exactly one such line, its fields in that order.
proc logic_tb::result_line {text tag fields} {
    set lines [regexp -all -inline -line "^$tag result:.*\$" $text]
    if {[llength $lines] == 0} { error "no result line from $tag" }
    if {[llength $lines] > 1} { error "[llength $lines] result lines from $tag" }
    set pattern "^$tag result:"
    foreach f $fields { append pattern " $f=(\\d+)" }
    append pattern "\$"
    set values [lrange [regexp -inline $pattern [lindex $lines 0]] 1 end]
    if {[llength $values] != [llength $fields]} {
        error "garbled result line from $tag: [lindex $lines 0]"
    }
    set result {}
    foreach f $fields v $values {
        dict set result $f [scan $v %d]
    }
    return $result
}

# The bench's checks and failures; its FAIL lines must number its failures.
proc logic_tb::parse_bench {text} {
    set result [result_line $text logic_tb {checks failures}]
    set named [llength [regexp -all -inline -line {^logic_tb FAIL .*$} $text]]
    if {$named != [dict get $result failures]} {
        error "logic_tb counts [dict get $result failures] failures and names $named"
    }
    if {[dict get $result checks] == 0} { error "logic_tb made no check" }
    return $result
}

# The reset test's starts, checks and unknown bits. Each check with unknowns names itself, and the
# all-X start and one random start are the least.
proc logic_tb::parse_reset {text} {
    set result [result_line $text logic_reset {starts checks unknowns}]
    set named [llength [regexp -all -inline -line {^logic_reset UNKNOWN .*$} $text]]
    set unknowns [dict get $result unknowns]
    if {($named == 0) != ($unknowns == 0) || $named > $unknowns} {
        error "logic_reset counts $unknowns unknown bits on $named named checks"
    }
    if {[dict get $result starts] < 2} { error "logic_reset ran [dict get $result starts] start(s)" }
    if {[dict get $result checks] < [dict get $result starts]} {
        error "logic_reset made [dict get $result checks] checks on [dict get $result starts] starts"
    }
    return $result
}

# Compile and run one testbench in dir, then parse its log with parser.
proc logic_tb::run {dir top sources parser} {
    variable logic
    set vvp [file join $dir $top.vvp]
    set log [file join $dir $top.log]
    file delete -force $vvp $log
    puts "logic_tb: compiling $top"
    flush stdout
    set warnings [compile $top [concat $sources $logic] $vvp]
    if {$warnings ne ""} { puts stderr $warnings }
    puts "logic_tb: running $top"
    flush stdout
    set text [simulate $vvp $log]
    foreach line [split $text \n] {
        if {[regexp {^logic_(tb|reset): } $line]} { puts $line }
        if {[regexp {^logic_(tb FAIL|reset UNKNOWN) } $line]} { puts stderr $line }
    }
    flush stdout
    return [$parser $text]
}

proc logic_tb::main {} {
    variable root
    variable bench
    variable reset
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $dir
    cd $root

    set b [run $dir logic_tb $bench logic_tb::parse_bench]
    set r [run $dir logic_reset_tb $reset logic_tb::parse_reset]

    puts "checks = [dict get $b checks]"
    puts "failures = [dict get $b failures]"
    puts "reset_unknowns = [dict get $r unknowns]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic_tb::main} message]} {
        puts stderr "logic_tb: $message"
        exit 1
    }
}
