PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CTRL := build/ctrl

.PHONY: all build ctrl generated tables macro-tt test pytest signoff clean

all: build macro-tt

build: ctrl generated

# SEQUENCER
ctrl: $(CTRL)/sram_ctrl.spice

$(CTRL)/sram_ctrl_syn.v: rtl/sram_ctrl.sv synth/sram_ctrl.tcl
	mkdir -p $(CTRL)
	yosys -q -c synth/sram_ctrl.tcl

$(CTRL)/sram_ctrl.spice: $(CTRL)/sram_ctrl_syn.v synth/netlist_to_spice.py
	$(PYTHON) synth/netlist_to_spice.py $< $@

# TYPED-OUT NETLISTS
generated:
	$(PYTHON) spice/gen_array16x16.py
	$(PYTHON) spice/gen_sram16x16.py
	$(PYTHON) -m gulf_sense.macro stimulus > benches/macro_io.sp

# SIZING TABLES
tables:
	$(PYTHON) -m gulf_sense.tables

# BENCHES
macro-tt: build
	signoff sim signoff/sram16x16.toml macro --corner tt

# CI
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
