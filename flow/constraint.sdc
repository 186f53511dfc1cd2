# ---------------------------------------------------------------------------
# constraint.sdc -- sequencer clock, ports and derate
# ---------------------------------------------------------------------------
current_design refbuf_ctrl

# Clock
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.5 [get_clocks clk]

# Inputs
# The latch decides within half a cycle of STROBE.
set_input_delay [expr {0.5 * $clock_period}] -clock clk [get_ports CMP]

# EN and OK are asynchronous. They clear the registers directly and are
# released through the two-flop synchroniser, so they are not timed.
set_input_delay 0 -clock clk [get_ports {EN OK}]
set_false_path -from [get_ports {EN OK}]

# RANGE passes the range latch only while EN is low and is held through a
# wake, so it is not timed against CLK either.
set_input_delay 0 -clock clk [get_ports RANGE]
set_false_path -from [get_ports RANGE]

# Outputs
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
