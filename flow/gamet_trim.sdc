# ---------------------------------------------------------------------------
# gamet_trim.sdc  trim controller timing constraints
# ---------------------------------------------------------------------------
current_design gamet_trim

# ---------------------------------------------------------------- macro timing
# Stated input setup and hold and CLK-to-DOUT of the macro (datasheet,
# section 5).
set macro_setup     1.0
set macro_hold      0.5
set macro_clk_dout 12.0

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

# DOUT is valid the stated CLK-to-DOUT time after the edge that issues the
# read. It changes only after the edge, so its minimum delay is zero.
set_input_delay -clock clk -max $macro_clk_dout [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.0             [get_ports {dout[*]}]

# ---------------------------------------------------------------- output delays
# The macro registers A, CS and RE at the CLK edge with the stated setup
# and hold. TRIM drives the reference string directly and is held to the
# same budget. The test logic registers the status outputs on CLK and gets
# 30% of the period and the macro's hold.
set macro_outputs  [get_ports {a[*] cs[*] re trim[*]}]
set status_outputs [get_ports {high_zero[*] low_one[*] busy done fail}]
set_output_delay -clock clk -max $macro_setup            $macro_outputs
set_output_delay -clock clk -min [expr {-$macro_hold}]   $macro_outputs
set_output_delay -clock clk -max [expr {0.30 * $period}] $status_outputs
set_output_delay -clock clk -min [expr {-$macro_hold}]   $status_outputs

# ---------------------------------------------------------------- derates
set_timing_derate -late  1.05
set_timing_derate -early 0.95
