# trim_top constraints

source /opt/signoff/sdc.tcl

# clock
create_clock -name CLK -period 1000 [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks CLK]
set_clock_uncertainty -hold 0.1 [get_clocks CLK]

# drive, load and fanout
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reset port
set outside [at_mean_arrival CLK]
set port_budget 200
set_input_delay {*}$outside -max $port_budget [get_ports TRIM_RST_N]
set_input_delay {*}$outside -min 0 [get_ports TRIM_RST_N]

# output ports
set outputs [get_ports {CODE[*] T[*] DONE FAIL}]
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0 $outputs

# asynchronous and static inputs
# DET, TRIM_EN and CODE_PIN get a clock only so that every endpoint is constrained: the exceptions
# below replace their setup checks and remove their hold checks.
set_input_delay {*}$outside 0 [get_ports {DET TRIM_EN CODE_PIN[*]}]
set_false_path -hold -from [get_ports {DET TRIM_EN CODE_PIN[*]}]

# DET and TRIM_EN each meet a two-flop synchroniser: bound the path from the port without the
# clock's latency.
set_max_delay 20 -ignore_clock_latency -from [get_ports {DET TRIM_EN}]

# CODE_PIN (the fuses' static code) and TRIM_EN reach T through the combinational mux: allow 20 ns in
# the block. A path delay to an output counts the port's output delay too, so the bound is the sum.
set_max_delay [expr {$port_budget + 20}] -from [get_ports {CODE_PIN[*] TRIM_EN}] -to [get_ports {T[*]}]
