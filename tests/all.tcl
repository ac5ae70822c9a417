# tcltest runner

# A failed case listed in tests/misses (one "file case reason" a line) is counted apart and is not fatal.
set here [file dirname [file normalize [info script]]]
set misses {}
set mf [file join $here misses]
if {[file exists $mf]} {
    set fh [open $mf]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        lappend misses [lrange $line 0 1]
    }
    close $fh
}
set passed 0; set failed 0; set fatal 0; set listed {}
foreach f [lsort [glob -directory $here *.test]] {
    set name [file tail $f]
    if {[catch {exec tclsh $f 2>@1} out opts]} {
        # tcltest exits 0 even with failures; a non-zero exit is a crash
        if {![regexp {Total\s+\d+} $out]} {
            puts "$name: crashed\n$out"; incr fatal; continue
        }
    }
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        puts "$name: no total in its output\n$out"; incr fatal; continue
    }
    incr passed $p
    foreach {- case} [regexp -all -inline {==== (\S+) FAILED} $out] {
        if {[lsearch -exact $misses [list $name $case]] >= 0} {
            lappend listed "$name $case"
        } else {
            puts "$name: $case FAILED"; incr failed
        }
    }
    puts "$name: $t cases, $p passed, $s skipped, $fl failed"
    if {$fl > 0} { puts $out }
}
foreach m $listed { puts "listed miss (fails, listed in tests/misses): $m" }
puts "listed misses: [llength $listed]"
puts "tcltest: $passed passed, [expr {$failed + $fatal}] failed"
if {$failed + $fatal > 0} { exit 1 }
