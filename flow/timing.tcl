# trim_top routed timing at one corner

# Runs in the flow's work folder, where it leaves trim_top_CORNER.spef and trim_top_CORNER.check.
foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SDC FLOW_RCX} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "timing: $name is not set"
        exit 1
    }
}
set corner $::env(FLOW_CORNER)
set spef trim_top_$corner.spef
set checks trim_top_$corner.check

# load the corner
foreach lib $::env(FLOW_LIB) { read_liberty $lib }
read_db $::env(FLOW_ODB)

# Extract the routed wires. The platform's rules have one RC corner, so both corners time nominal wires.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $spef

# Read the SDC with the tree built, then the wires again: a load set after the SPEF is timed wrongly.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $spef

# derates and checks
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Stop on any unconstrained endpoint or port: its slack would be missing from the figures.
check_setup -verbose > $checks
set file [open $checks]
set found [string trim [read $file]]
close $file
if {$found ne ""} {
    puts stderr "timing: check_setup at $corner:\n$found"
    exit 1
}

# An unconstrained design reports an infinite slack: fail rather than print it.
foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        puts stderr "timing: no $check slack at $corner ($slack)"
        exit 1
    }
    puts [format "timing %s %s_ns = %.4f" $corner $check $slack]
}
