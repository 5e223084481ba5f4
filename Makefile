# ---------------------------------------------------------------------------
# Makefile  GAMET build, simulation and test targets
# ---------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/gamet.toml

STIMULUS := build/stimulus/march.inc
SEQUENCER := build/rtl/gamet_read_seq.vvp

.PHONY: all build sim test pytest signoff pending clean

all: build

build: $(STIMULUS) $(SEQUENCER)

$(STIMULUS): benches/stimulus.py
	$(PYTHON) benches/stimulus.py build/stimulus

$(SEQUENCER): rtl/gamet_trim.sv tb/gamet_read_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ tb/gamet_read_seq.sv rtl/gamet_trim.sv

# march of the whole macro at the typical corner
sim: build
	$(SIGNOFF) sim $(CONFIG) march --corner tt

# ---------------------------------------------------------------------------
# drawn read column
# ---------------------------------------------------------------------------
# The script deletes the old GDS first and exits non-zero on an error.
LAYOUT       := build/layout/gamet_column.gds
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
COLUMN_CELLS := $(addprefix cells/,gamet_column.spice gamet_cell.spice \
                gamet_precharge.spice gamet_mux_switch.spice gamet_sense_amp.spice)

.PHONY: layout
layout: $(LAYOUT)

$(LAYOUT): layout/gamet_column.tcl $(COLUMN_CELLS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/gamet_column.tcl < /dev/null

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
