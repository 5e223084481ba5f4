# ---------------------------------------------------------------------------
# Makefile  GAMET build, simulation and test targets
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gamet.toml
COLUMN  := signoff/column.toml

STIMULUS := build/stimulus/march.inc
LAYOUT   := build/layout/gamet_column.gds
SEQUENCER := build/rtl/gamet_read_seq.vvp
COSIM     := build/rtl/gamet_cosim_refresh.vvp build/rtl/gamet_cosim_refresh_stby.vvp
COSIM_RTL := tb/gamet_cosim.sv rtl/gamet_ctrl.sv rtl/gamet_refresh.sv rtl/gamet_trim.sv

.PHONY: all build sim test pytest signoff pending clean step-check crossings

all: build

build: $(STIMULUS) $(SEQUENCER) $(COSIM) $(LAYOUT)

$(STIMULUS): benches/stimulus.py
	$(PYTHON) benches/stimulus.py build/stimulus

$(SEQUENCER): rtl/gamet_trim.sv tb/gamet_read_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tb/gamet_read_seq.sv rtl/gamet_trim.sv

# control top with the CPU script of each refresh bench
build/rtl/gamet_cosim_refresh.vvp: $(COSIM_RTL)
	mkdir -p build/rtl
	iverilog -g2012 -P gamet_cosim.SCRIPT=0 -s gamet_cosim -o $@ $(COSIM_RTL)

build/rtl/gamet_cosim_refresh_stby.vvp: $(COSIM_RTL)
	mkdir -p build/rtl
	iverilog -g2012 -P gamet_cosim.SCRIPT=1 -s gamet_cosim -o $@ $(COSIM_RTL)

# march of the whole macro at the typical corner
sim: build
	$(SIGNOFF) sim $(CONFIG) march --corner tt

# ---------------------------------------------------------------------------
# drawn read column
# ---------------------------------------------------------------------------
# The script deletes the old GDS first and exits non-zero on an error.
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN_CELLS := $(addprefix cells/,gamet_column.spice gamet_cell.spice \
                gamet_precharge.spice gamet_mux_switch.spice gamet_sense_amp.spice)

.PHONY: layout
layout: $(LAYOUT)

$(LAYOUT): layout/gamet_column.tcl $(COLUMN_CELLS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gamet_column.tcl < /dev/null

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails, and the pending list is
# printed after them either way. The drawn column's configuration runs on two
# cores beside the macro's, and its output is printed after the macro's.
COLUMN_LOG := build/signoff/column.log

signoff: build
	mkdir -p build/signoff
	status=0; \
	$(SIGNOFF) run -j 2 $(COLUMN) > $(COLUMN_LOG) 2>&1 & column=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$column || status=1; \
	cat $(COLUMN_LOG); \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

# ---------------------------------------------------------------------------
# step halving, outside CI
# ---------------------------------------------------------------------------
# Each run is BENCH@CORNER. A run simulates the bench twice, as configured
# and with its time step halved, and compares the figures.
STEP_RUNS := march@tt march@ff read@tt offset@tt retention@ff energy@tt address@tt vpp@tt \
             standby@ff sense_range@tt column@tt stby_entry@ss refresh@sf refresh_stby@ff
STEP_DIR  := build/steps

step-check: $(STEP_RUNS:%=$(STEP_DIR)/%.txt)
	@cat $^ | grep -h "^step_misses\|MOVED" ; echo "step-check: reports in $(STEP_DIR)"

$(STEP_DIR)/gamet.toml $(STEP_DIR)/column.toml &: $(CONFIG) $(COLUMN) benches/step_check.py $(wildcard benches/*.sp)
	$(PYTHON) benches/step_check.py write $(CONFIG) $(STEP_DIR)
	$(PYTHON) benches/step_check.py write $(COLUMN) $(STEP_DIR)

# Every run has a configuration of its own name, so that runs in parallel
# keep their own folders under build/signoff. The column bench belongs to
# the drawn column's configuration.
$(STEP_DIR)/%.txt: $(STEP_DIR)/gamet.toml $(STEP_DIR)/column.toml build
	bench=$$(echo $* | cut -d@ -f1); corner=$$(echo $* | cut -d@ -f2); run=$$bench-$$corner; \
	config=$(CONFIG); [ $$bench = column ] && config=$(COLUMN); \
	printf 'include = "%s"\nname = "normal-%s"\n' $$config $$run > $(STEP_DIR)/normal-$$run.toml; \
	(echo "name = \"halved-$$run\""; cat $(STEP_DIR)/$$(basename $$config)) > $(STEP_DIR)/halved-$$run.toml; \
	$(SIGNOFF) sim $(STEP_DIR)/normal-$$run.toml $$bench --corner $$corner --samples 0 > $(STEP_DIR)/$*.normal.out 2>&1; \
	$(SIGNOFF) sim $(STEP_DIR)/halved-$$run.toml $$bench --corner $$corner --samples 0 > $(STEP_DIR)/$*.halved.out 2>&1; \
	$(PYTHON) benches/step_check.py compare \
	  build/signoff/normal-$$run.sim.$$bench/spec/$$bench/$$corner \
	  build/signoff/halved-$$run.sim.$$bench/spec/$$bench/$$corner > $@.new; \
	(echo "$* (max step halved)"; cat $@.new) > $@; rm -f $@.new; cat $@

# ---------------------------------------------------------------------------
# crossings of the ranges, outside CI
# ---------------------------------------------------------------------------
CROSS_CORNERS := ss_cold_high ff_hot_low ff_rc_high ss_rc_low
CROSS_BENCHES := march offset sense_range standby column vpp stby_entry
CROSS_DIR     := build/crossings

crossings: $(foreach c,$(CROSS_CORNERS),$(CROSS_BENCHES:%=$(CROSS_DIR)/%@$(c).txt))
	@cat $^ | grep -h "^row\|met\|missed\|error" ; echo "crossings: reports in $(CROSS_DIR)"

$(CROSS_DIR)/%.txt: build
	mkdir -p $(CROSS_DIR)
	bench=$$(echo $* | cut -d@ -f1); corner=$$(echo $* | cut -d@ -f2); run=$$bench-$$corner; \
	config=benches/crossings.toml; [ $$bench = column ] && config=benches/crossings_column.toml; \
	printf 'include = "%s"\nname = "crossing-%s"\n' $$config $$run > $(CROSS_DIR)/$$run.toml; \
	$(SIGNOFF) sim $(CROSS_DIR)/$$run.toml $$bench --corner $$corner --samples 0 > $@ 2>&1; cat $@

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# trim controller through the stock flow
# ---------------------------------------------------------------------------
.PHONY: trim-flow
trim-flow:
	$(PYTHON) flow/trim_flow.py

# control top through the stock flow, with its standby power
.PHONY: refresh-flow
refresh-flow:
	$(PYTHON) flow/refresh_flow.py
