PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CTRL := build/ctrl

# A whole-macro run holds about 2.7 GB, so the jobs are limited by memory as well as cores.
SIGNOFF_JOBS ?= $(shell $(PYTHON) -c "import os; gb = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(os.cpu_count(), int(gb // 3.5))))")

.PHONY: all build ctrl generated tables macro-tt yield-check test pytest signoff clean

all: build macro-tt

build: ctrl generated build/gds/col_slice4.gds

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

# LAYOUT
build/gds/col_slice4.gds: layout/col_slice4.py
	$(PYTHON) layout/col_slice4.py $@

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
	@set -e; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
