# static thresholds from settled states

namespace eval static {
    # Sweep steps (V): coarse to find each branch's end, fine to read it. The fine sweep runs from
    # the snapshot in steps of lead to fine_back before the coarse end, and on in fine steps to
    # fine_past beyond it.
    variable coarse 1e-3
    variable lead 1e-3
    variable fine 1e-4
    variable fine_back 2e-3
    variable fine_past 4e-3
    # a sweep that stops short of its branch's end (COMP still at its rail) is started again from
    # the point where it stopped, at most this often
    variable restarts 8
    # a branch's start must show the reference running (IU = 50 nA) and the ladder's IR (100 nA)
    variable iref_range {25e-9 100e-9}
    variable ir_range {50e-9 200e-9}
    # quantities printed at each point: IU from the reference's NB diode, IR from LIN's two sources
    variable columns {vcore rst_n hyst comp det lin nb vaon iref ir1 ir2}
    variable probes {
        v(vcore) v(rst_n) v(xdut.hyst) v(xdut.comp) v(det) v(xdut.lin) v(xdut.nb) v(vaon)
        @n.xdut.xref.xm1.nsg13_hv_nmos[ids] @n.xdut.xctl.xmpir1.nsg13_hv_pmos[ids]
        @n.xdut.xctl.xmpir2.nsg13_hv_pmos[ids]
    }
}

# The node voltages at the last point of an ngspice binary raw file, as a dict. Nodes inside
# a device model (their names hold #) are left out: a nodeset cannot reach them.
proc static::raw_last {path} {
    if {![file isfile $path]} { error "no raw file $path" }
    set f [open $path rb]
    set data [read $f]
    close $f
    set mark [string first "Binary:\n" $data]
    if {$mark < 0} { error "$path is not a binary raw file" }
    set header [encoding convertfrom utf-8 [string range $data 0 [expr {$mark - 1}]]]
    set body [expr {$mark + 8}]
    if {![regexp -line {^Flags: real$} $header]} { error "$path does not hold real data" }
    if {![regexp -line {^No\. Variables: (\d+)$} $header -> nvars]
        || ![regexp -line {^No\. Points: (\d+)$} $header -> npoints]} {
        error "$path has no variable or point count"
    }
    if {$npoints < 1} { error "$path holds no point" }
    set names {}
    set in 0
    foreach line [split $header \n] {
        if {$line eq "Variables:"} { set in 1; continue }
        if {!$in || $line eq ""} continue
        if {![regexp {^\t(\d+)\t(\S+)\t(\S+)( dims=\d+)?$} $line -> i name type]} {
            error "garbled variable line in $path: '$line'"
        }
        if {$i != [llength $names]} { error "variable $i out of order in $path" }
        lappend names [list $name $type]
    }
    if {[llength $names] != $nvars} {
        error "$path lists [llength $names] variables, its header says $nvars"
    }
    set need [expr {$npoints * $nvars * 8}]
    if {[string length $data] - $body != $need} {
        error "$path holds [expr {[string length $data] - $body}] bytes of data, not $need"
    }
    set at [expr {$body + ($npoints - 1) * $nvars * 8}]
    binary scan $data @${at}q$nvars values
    set out [dict create]
    foreach pair $names value $values {
        lassign $pair name type
        if {$type ne "voltage" || [string first # $name] >= 0} continue
        regexp {^v\((.*)\)$} $name -> name
        dict set out [string tolower $name] $value
    }
    if {[dict size $out] == 0} { error "$path has no node voltage" }
    return $out
}

# Nodeset lines that start Newton from a snapshot's state.
proc static::nodesets {snapshot} {
    set lines {}
    foreach node [lsort [dict keys $snapshot]] {
        lappend lines [format {.nodeset v(%s)=%.10g} $node [dict get $snapshot $node]]
    }
    return [join $lines \n]
}

# The core rail's source for a sweep through the planned values: a B-source on the index node
# sw, which the DC sweep steps 0, 1, 2 ... so that coarse and fine steps share one sweep.
proc static::source_lines {plan} {
    set pairs {}
    set i 0
    foreach v $plan {
        lappend pairs "$i, $v"
        incr i
    }
    set lines [list "vsw sw 0 0" "bcore vcore_s 0 v = pwl(v(sw),"]
    foreach chunk [chunks $pairs 8] {
        lappend lines "+ [join $chunk {, }],"
    }
    set last [lindex $lines end]
    lset lines end "[string range $last 0 end-1])"
    return [join $lines \n]
}

proc static::chunks {items n} {
    set out {}
    for {set i 0} {$i < [llength $items]} {incr i $n} {
        lappend out [lrange $items $i [expr {$i + $n - 1}]]
    }
    return $out
}

# The control lines of one sweep and its table. Newton alone: gmin and source stepping and
# ngspice's transient fallback are off, so the sweep stops where its branch ends instead of
# landing on another state. Each sweep runs in an ngspice of its own, because a reset (to change
# the nodesets) leaves the device probes empty.
proc static::sweep_lines {name plan} {
    variable probes
    return [join [list "optran 1 0 0 0 1u 0" "set width = 1000" "set height = 1000000" \
        "save [join $probes]" "dc vsw 0 [expr {[llength $plan] - 1}] 1" "echo \"sweep $name\"" \
        "print [join $probes]" "echo \"end $name\""] \n]
}

# Has the row's branch turned towards its end? COMP leaves its rail there: below 0.9 VAON on the
# released branch, above 0.05 VAON on the asserted one.
proc static::turned {row state vdd} {
    set comp [cell $row comp]
    if {$state eq "released"} { return [expr {$comp < 0.9 * $vdd}] }
    return [expr {$comp > 0.05 * $vdd}]
}

# Is COMP still at its rail (well before the branch's end)?
proc static::at_rail {row state vdd} {
    set comp [cell $row comp]
    if {$state eq "released"} { return [expr {$comp > 0.97 * $vdd}] }
    return [expr {$comp < 0.005 * $vdd}]
}

# Sweep a branch through its plan. runner is called with the branch's name and the rest of the
# plan, and returns the rows of one ngspice run. A run that stops on its branch with COMP still at
# its rail (within 3 % of VAON released, 0.5 % asserted: a point where Newton failed away from the
# branch's end) is started again at the point where it stopped, from the snapshot's nodesets, and
# a point where a start fails (the sweep's first one too) is left out. Returns the rows, each
# indexed by its place in the plan.
proc static::sweep_branch {name plan vdd runner} {
    variable restarts
    set rows {}
    set offset 0
    set tries 0
    while 1 {
        set got [{*}$runner $name [lrange $plan $offset end]]
        foreach row $got {
            lset row 0 [expr {[lindex $row 0] + $offset}]
            lappend rows $row
        }
        if {[llength $got] > 0} {
            set last [lindex $rows end]
            set offset [expr {int([lindex $last 0]) + 1}]
            if {![in_state $last $name $vdd] || ![at_rail $last $name $vdd]} break
        } else {
            incr offset
        }
        if {$offset >= [llength $plan] || [incr tries] > $restarts} break
        puts "  the $name sweep stopped short of its end: started again at [lindex $plan $offset] V"
    }
    return $rows
}

# Planned core rail values from from to to in steps of step (V, six decimals).
proc static::plan {from to step} {
    set n [expr {int(round(($to - $from) / $step))}]
    if {$n < 1} { error "a sweep from $from V to $to V in steps of $step V has no step" }
    set out {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend out [fmt [expr {$from + $i * $step}]]
    }
    return $out
}

# The tables of a sweep run's log, as a dict name -> list of rows {index, then the columns}.
# ngspice prints a sweep of one point as "name = value" lines instead of a table.
proc static::parse_sweeps {text} {
    variable columns
    set tables [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^sweep (\S+)$} $line -> n]} {
            if {[dict exists $tables $n]} { error "sweep $n printed twice" }
            set name $n
            set scalars {}
            dict set tables $name {}
            continue
        }
        if {[regexp {^end (\S+)$} $line -> n]} {
            if {$n ne $name} { error "sweep $n ends where $name was open" }
            if {[llength $scalars] > 0} {
                if {[llength $scalars] != [llength $columns] || [llength [dict get $tables $name]] > 0} {
                    error "sweep $name has [llength $scalars] single values"
                }
                dict set tables $name [list [concat 0 $scalars]]
            }
            set name ""
            continue
        }
        if {$name eq ""} continue
        if {[regexp {^\S+ = (\S+)$} $line -> x]} {
            if {![string is double -strict $x]} { error "garbled value in sweep $name: '$line'" }
            lappend scalars [expr {double($x)}]
            continue
        }
        if {![regexp {^\d+\t} $line]} continue
        set fields [split [string trimright $line] \t]
        set row {}
        foreach x [lrange $fields 1 end] {
            if {![string is double -strict $x]} { error "garbled row in sweep $name: '$line'" }
            lappend row [expr {double($x)}]
        }
        if {[llength $row] != [llength $columns] + 1} {
            error "row [lindex $fields 0] of sweep $name has [llength $row] values"
        }
        if {[lindex $fields 0] != [llength [dict get $tables $name]]} {
            error "row [lindex $fields 0] out of order in sweep $name"
        }
        dict lappend tables $name $row
    }
    if {$name ne ""} { error "sweep $name has no end" }
    return $tables
}

# A row's value by column name.
proc static::cell {row column} {
    variable columns
    set i [lsearch -exact $columns $column]
    if {$i < 0} { error "no column $column" }
    return [lindex $row [expr {$i + 1}]]
}

# Is the row in the state (released or asserted) at always-on rail vdd?
proc static::in_state {row state vdd} {
    set rst [cell $row rst_n]
    set hyst [cell $row hyst]
    if {$rst eq "" || $hyst eq ""} { error "a row lacks RST_N or HYST" }
    if {$state eq "released"} {
        return [expr {$rst > 0.9 * $vdd && $hyst < 0.1 * $vdd}]
    }
    return [expr {$rst < 0.1 * $vdd && $hyst > 0.9 * $vdd}]
}

# The end of a branch from one sweep's rows, each indexed by its place in the plan of core rail
# values: its first row in state, and the branch ends between its last row in state and the next
# planned value, where Newton found no point of that branch (the sweep stops there) or found the
# other state. Returns a dict: last, next (core rail values), at (their mean), row (the last row
# in state) and first (the first row).
proc static::branch_end {rows state plan vdd} {
    if {[llength $rows] == 0} { error "the $state sweep has no point: its start did not converge" }
    set other [expr {$state eq "released" ? "asserted" : "released"}]
    set last -1
    set previous -1
    foreach row $rows {
        set i [lindex $row 0]
        if {$i != int($i) || $i <= $previous || $i >= [llength $plan]} {
            error "the $state sweep has a point out of its plan (index $i)"
        }
        set i [expr {int($i)}]
        set previous $i
        if {abs([cell $row vcore] - [lindex $plan $i]) > 1e-5} {
            error "the $state sweep's point $i is at VCORE [cell $row vcore] V, not [lindex $plan $i] V"
        }
        if {![in_state $row $state $vdd]} {
            if {$last < 0} {
                error "the $state sweep starts in the other state (RST_N [cell $row rst_n] V)"
            }
            if {![in_state $row $other $vdd]} {
                error "the $state sweep lands between states at [cell $row vcore] V"
            }
            break
        }
        set last $i
        set lastrow $row
    }
    if {$last == [llength $plan] - 1} {
        error "the $state branch runs to the sweep's end ([lindex $plan end] V)"
    }
    check_currents [lindex $rows 0] $state
    check_currents $lastrow $state
    set v [lindex $plan $last]
    set next [lindex $plan [expr {$last + 1}]]
    return [dict create last $v next $next at [expr {($v + $next) / 2.0}] \
        row $lastrow first [lindex $rows 0]]
}

# The reference's current and IR at a row, each within its range.
proc static::check_currents {row state} {
    variable iref_range
    variable ir_range
    set iref [cell $row iref]
    set ir1 [cell $row ir1]
    set ir2 [cell $row ir2]
    foreach x [list $iref $ir1 $ir2] {
        if {$x eq ""} { error "a row of the $state sweep at [lindex $row 0] V lacks a current" }
    }
    set ir [expr {abs($ir1 + $ir2)}]
    lassign $iref_range lo hi
    if {abs($iref) < $lo || abs($iref) > $hi} {
        error "the $state sweep has the reference's current at $iref A at [lindex $row 0] V"
    }
    lassign $ir_range lo hi
    if {$ir < $lo || $ir > $hi} {
        error "the $state sweep has IR at $ir A at [lindex $row 0] V"
    }
}

# The temperatures of a log's analyses, in order.
proc static::temps {text} {
    set out {}
    foreach {- t} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $text] {
        if {![string is double -strict $t]} { error "garbled analysis temperature '$t'" }
        lappend out [expr {double($t)}]
    }
    return $out
}

# The fine sweeps after two coarse ones, each {name plan}: from the coarse sweep's start in steps
# of lead (the variable, unless given) to fine_back before the branch's coarse end, then in fine
# steps to fine_past beyond it.
proc static::fine_sweeps {fall_from fall rise_from rise {lead ""}} {
    variable fine
    variable fine_back
    variable fine_past
    if {$lead eq ""} { set lead $static::lead }
    set out {}
    foreach {name from end sign} [list released $fall_from $fall -1 asserted $rise_from $rise 1] {
        set last [dict get $end last]
        set turn [expr {$last - $sign * $fine_back}]
        if {$sign * ($turn - $from) < 0} {
            error "the $name branch ends at $last V, within [expr {$fine_back * 1000}] mV of its start"
        }
        set plan {}
        for {set v $from} {$sign * ($turn - $v) > 1e-9} {set v [expr {$v + $sign * $lead}]} {
            lappend plan [fmt $v]
        }
        set plan [concat $plan [plan $turn [expr {$last + $sign * $fine_past}] [expr {$sign * $fine}]]]
        lappend out [list $name $plan]
    }
    return $out
}

proc static::fmt {v} { return [format %.6f $v] }

# Judge a pair of fine sweeps: the falling trip at the released branch's end, the release at the
# asserted branch's end. Each branch must have turned at its last point (a branch cut short by
# anything else keeps COMP at its rail). Returns a dict with trip_v, rel_v, hyst_mv and the rows
# judged.
proc static::thresholds {tables sweeps vdd} {
    set out [dict create]
    foreach sweep $sweeps {
        lassign $sweep name plan
        if {![dict exists $tables $name]} { error "the log has no $name sweep" }
        set end [branch_end [dict get $tables $name] $name $plan $vdd]
        set step [expr {abs([dict get $end next] - [dict get $end last])}]
        if {$step > $static::fine + 1e-9} {
            error "the $name branch ends in a coarse step ([dict get $end last] V)"
        }
        if {![turned [dict get $end row] $name $vdd]} {
            error "the $name branch stops at [dict get $end last] V with COMP still at\
                [cell [dict get $end row] comp] V"
        }
        dict set out $name $end
    }
    set trip [dict get $out released at]
    set rel [dict get $out asserted at]
    if {$rel <= $trip} { error "the release ($rel V) is not above the trip ($trip V)" }
    dict set out trip_v $trip
    dict set out rel_v $rel
    dict set out hyst_mv [expr {($rel - $trip) * 1000}]
    return $out
}

# Report lines of a branch end.
proc static::describe {name end} {
    set row [dict get $end row]
    set first [dict get $end first]
    return [format "%s branch: from %.4f V (IU %.2f nA, IR %.2f nA, LIN %.4f V), last point %.4f V\
        (RST_N %.3f V, HYST %.3f V, COMP %.3f V, DET %.3f V, LIN %.4f V), none at %.4f V" \
        $name [cell $first vcore] [expr {1e9 * abs([cell $first iref])}] \
        [expr {1e9 * abs([cell $first ir1] + [cell $first ir2])}] [cell $first lin] \
        [dict get $end last] [cell $row rst_n] [cell $row hyst] [cell $row comp] [cell $row det] \
        [cell $row lin] [dict get $end next]]
}

# Check a snapshot's state (released or asserted) from RST_N and HYST; who names the run in the error.
proc static::check_snapshot {snap state vdd who} {
    foreach node {rst_n xdut.hyst} {
        if {![dict exists $snap $node]} { error "the $state snapshot has no $node" }
    }
    set rst [dict get $snap rst_n]
    set hyst [dict get $snap xdut.hyst]
    if {$state eq "released"} {
        set ok [expr {$rst > 0.9 * $vdd && $hyst < 0.1 * $vdd}]
    } else {
        set ok [expr {$rst < 0.1 * $vdd && $hyst > 0.9 * $vdd}]
    }
    if {!$ok} { error "the $who is not $state at its snapshot (RST_N $rst V, HYST $hyst V)" }
}

# Run ngspice on a deck in its folder; returns the log's text. The log is stdout alone, or stdout
# and stderr merged.
proc static::ngspice {deck {merge 0}} {
    set log [file rootname $deck].log
    set err [file rootname $deck].err
    set here [pwd]
    cd [file dirname $deck]
    if {$merge} {
        set failed [catch {exec ngspice -b [file tail $deck] >& $log} msg]
    } else {
        set failed [catch {exec ngspice -b [file tail $deck] > $log 2> $err} msg]
    }
    cd $here
    if {$failed && ![file exists $log]} { error "ngspice did not run on $deck: $msg" }
    set f [open $log]
    set text [read $f]
    close $f
    return $text
}
