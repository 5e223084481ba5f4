# ---------------------------------------------------------------------------
# config.mk  trim controller flow configuration
# ---------------------------------------------------------------------------
TRIM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TRIM_ROOT     := $(patsubst %/,%,$(dir $(TRIM_FLOW_DIR)))
SC_HD_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = gamet_trim
export DESIGN_NICKNAME = gamet_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TRIM_ROOT)/rtl/gamet_trim.sv
export SDC_FILE           = $(TRIM_FLOW_DIR)/gamet_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired on wires estimated before routing, so the flow repairs to
# a margin that the extracted wires can take back.
export HOLD_SLACK_MARGIN = 0.15

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

export OR_SEED = 1
