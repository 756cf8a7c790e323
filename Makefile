PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CTRL := build/ctrl

.PHONY: all build ctrl generated tables macro-tt yield-check test pytest signoff clean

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

# The 40-sample offset set at tt, then its reduced-split reads against the yield prediction
OFFSET_RUNS := build/signoff/yield_check
yield-check:
	signoff sim signoff/sram16x16.toml sa_offset --corner tt --out $(OFFSET_RUNS)
	$(PYTHON) -m gulf_sense.offset summary $(OFFSET_RUNS)/spec/sa_offset/tt_sample_*
	$(PYTHON) -m gulf_sense.offset yieldcheck $(OFFSET_RUNS)/spec/sa_offset/tt_sample_*

# CI
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
