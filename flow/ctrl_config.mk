# ---------------------------------------------------------------------------
# ctrl_config.mk  control top flow configuration
# ---------------------------------------------------------------------------
CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT     := $(patsubst %/,%,$(dir $(CTRL_FLOW_DIR)))
SC_HD_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = gamet_ctrl
export DESIGN_NICKNAME = gamet_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CTRL_ROOT)/rtl/gamet_ctrl.sv \
                            $(CTRL_ROOT)/rtl/gamet_refresh.sv \
                            $(CTRL_ROOT)/rtl/gamet_trim.sv
export SDC_FILE           = $(CTRL_FLOW_DIR)/gamet_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired on wires estimated before routing, so the flow repairs to
# a margin that the extracted wires can take back.
export HOLD_SLACK_MARGIN = 0.15

# ---------------------------------------------------------------- clock tree
# The free-running clock reaches only the prescaler and the enable latches of
# the clock gates, so small buffers do, and no delay buffers balance it
# against the gated trees. In standby the stock tree's root buffers and
# balancing delays took 62 of the top's 81 uW at the fast corner.
export CTS_ARGS = -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4} \
                  -root_buf sky130_fd_sc_hd__clkbuf_2 -sink_clustering_enable \
                  -repair_clock_nets -no_insertion_delay -delay_buffer_derate 0 -dont_use_dummy_load

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

export OR_SEED = 1
