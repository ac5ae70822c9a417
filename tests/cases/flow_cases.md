# Reports for tests/flow.test

The flow_drc_*.txt files are in the form of the detailed router's violation report
(detailed_route -output_drc): three lines a violation, an empty file when none is left.
flow_drc_three.txt holds three records written in that form, with kinds, nets and boxes taken from the
report of trim_top's routing stopped before its first repair pass (detailed_route -droute_end_iter 0,
94 violations). The
flow_timing_*.log files are in the form of the log of flow/timing.tcl, whose figure lines read
"timing CORNER CHECK_ns = VALUE"; a few lines of the path reports that the script must skip are kept.
Both are fixed text and are not regenerated.

| file | made from | expected |
|---|---|---|
| flow_drc_three.txt | three records after the stopped routing's report | 3 violations |
| flow_drc_clean.txt | empty, as the router leaves it with no violation | 0 violations |
| flow_drc_garbled.txt | one record and a log line that is no part of the format | refused: unreadable line |
| flow_drc_truncated.txt | the second record cut after its sources | refused: cut short |
| flow_timing_hold_worst.log | the slow corner of a run, setup line first | setup 18.3949, hold 0.3779, worst 0.3779 |
| flow_timing_setup_worst.log | made up, fast corner, hold line first, negative setup | worst -0.25 |
| flow_timing_garbled.log | the hold value garbled (0.37.79) | refused: no finite number |
| flow_timing_infinite.log | setup at OpenSTA's infinite slack (1e+30) | refused: no finite number |
| flow_timing_no_hold.log | the hold line replaced by an error | refused: no hold slack |
| flow_timing_twice.log | a second hold line | refused: two hold slacks |
