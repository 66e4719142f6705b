create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]    ;# a row buffer's or the reader's input and its route
set_max_fanout 8 [current_design]

# Port budgets count from the mean clock arrival at the registers once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# RESET
# Assertion is asynchronous, but the release comes from the chip's reset synchroniser on clk,
# so recovery and removal are timed against it.
set_input_delay {*}$outside -max 100 [get_ports rst_n]    ;# route across the chip and the reset tree
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# ASYNCHRONOUS INPUTS
# pd_req and pwm have no phase relation to clk and end on two-flop synchronisers. A 20 ns bound
# (the pwm edge budget) keeps each synchroniser's latency within the clock that the code assumes.
set asynchronous [get_ports {pd_req pwm}]
set_input_delay {*}$outside 0 $asynchronous    ;# a start for the bound, which replaces the clock's own checks
set_max_delay 20 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ANALOG ROWS
# ramp_rst, ramp_pre and az merge a rising-edge and a falling-edge flop, so the rows are held to
# both edges. Every row edge then settles within 20 ns of the clock edge that launched it.
set rows [get_ports {pd_n wake rst[*] sel[*] ramp_rst ramp_pre az}]
set_output_delay {*}$outside -max 480 $rows
set_output_delay {*}$outside -min 0 $rows
set_output_delay {*}$outside -clock_fall -add_delay -max 480 $rows
set_output_delay {*}$outside -clock_fall -add_delay -min 0 $rows

# CODE BUS
set bus [get_ports {code[*] code_row[*] code_valid}]
set_output_delay {*}$outside -max 200 $bus    ;# the reader's own logic and route get a fifth of the period
set_output_delay {*}$outside -min -0.5 $bus   ;# the reader's hold time and the skew between the two trees
