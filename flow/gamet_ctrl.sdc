# ---------------------------------------------------------------------------
# gamet_ctrl.sdc  control top timing constraints
# ---------------------------------------------------------------------------
current_design gamet_ctrl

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
# Each output is taken to drive a macro pin or a CPU input and its wire,
# 30 fF in all.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.03 [all_outputs]

set cpu_inputs [get_ports {rst_n cpu_we cpu_re cpu_a[*] cpu_cs[*] cpu_din[*] cpu_stby
                           refresh_en refresh_row[*] refresh_now test_mode trim_start}]
set cpu_outputs [get_ports {ready cpu_dout[*] trim_busy trim_done trim_fail
                            trim_high_zero[*] trim_low_one[*]}]
set macro_outputs [get_ports {we re a[*] cs[*] din[*] stby trim[*]}]

# ---------------------------------------------------------------- input delays
# The CPU's request and the test inputs come from flip-flops on CLK. A 30%
# share of the period is left to the CPU's side. RST_N is asserted
# asynchronously, but its release is timed as recovery and removal.
set_input_delay -clock clk -max [expr {0.30 * $period}] $cpu_inputs
set_input_delay -clock clk -min 0.0                     $cpu_inputs

# DOUT is valid the stated CLK-to-DOUT time after the edge that issues the
# read. It changes only after the edge, so its minimum delay is zero.
set_input_delay -clock clk -max $macro_clk_dout [get_ports {dout[*]}]
set_input_delay -clock clk -min 0.0             [get_ports {dout[*]}]

# ---------------------------------------------------------------- output delays
# The macro registers its pins at the CLK edge with the stated setup and
# hold. TRIM drives the reference string directly and is held to the same
# budget. The CPU's side gets 30% of the period and the macro's hold.
set_output_delay -clock clk -max $macro_setup                 $macro_outputs
set_output_delay -clock clk -min [expr {-$macro_hold}]        $macro_outputs
set_output_delay -clock clk -max [expr {0.30 * $period}]      $cpu_outputs
set_output_delay -clock clk -min [expr {-$macro_hold}]        $cpu_outputs

# ---------------------------------------------------------------- derates
set_timing_derate -late  1.05
set_timing_derate -early 0.95
