# ---------------------------------------------------------------------------
# gamet_trim.sdc  trim controller timing constraints
# ---------------------------------------------------------------------------
current_design gamet_trim

# ---------------------------------------------------------------- clock
set period 40.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- port loads
# Each output is taken to drive a macro pin and its wire, 30 fF in all.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.03 [all_outputs]

# ---------------------------------------------------------------- input delays
# START and RST_N come from test logic clocked by CLK. A 30% share of the
# period leaves the controller most of the cycle. RST_N is asserted
# asynchronously, but its release is timed as recovery and removal. Every
# input may change at the CLK edge itself, so the minimum delays are zero.
set_input_delay -clock clk -max [expr {0.30 * $period}] [get_ports {start rst_n}]
set_input_delay -clock clk -min 0.0                     [get_ports {start rst_n}]

# DOUT leaves the macro's sense latch within its 10 ns read access after the
# CLK edge that issues the read. Half the period covers that access and the
# decoder ahead of it, with room to spare.
set_input_delay -clock clk -max [expr {0.50 * $period}] [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.0                     [get_ports {dout[*]}]

# ---------------------------------------------------------------- output delays
# The macro registers A, CS and RE at the CLK edge and the test logic does
# the same with the status outputs, so 30% of the period is set aside for
# the wiring and their setup. The macro's inputs must hold for 0.5 ns after
# the edge, so an output must not change earlier than that. TRIM drives the
# reference string directly and is held to the same budget.
set_output_delay -clock clk -max [expr {0.30 * $period}] [all_outputs]
set_output_delay -clock clk -min -0.5                    [all_outputs]

# ---------------------------------------------------------------- derates
set_timing_derate -late  1.05
set_timing_derate -early 0.95
