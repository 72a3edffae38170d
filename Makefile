PYTHON ?= python3
CONFIG := signoff/onevra.toml

.PHONY: all sizing sim test unit layout signoff signoff-core signoff-macro pending review step-trims crossings mismatch-step datasheet clean

all: test

sizing:
	$(PYTHON) -m sizing.tables
	$(PYTHON) -m sizing.core
	$(PYTHON) -m sizing.bias_dac
	$(PYTHON) -m sizing.ptat_ref
	$(PYTHON) -m sizing.mim

sim:
	signoff sim $(CONFIG) function --corner tt
	@cat build/signoff/onevra.sim.function/spec/table.md

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core, build/gds/core_pair.gds, from the kit's cells and PCells, and its extraction
# as simulated, with the schematic's selft=0 on every npn13G2
layout:
	$(PYTHON) layout/core_pair.py
	signoff extract signoff/core_pair.toml core_pair -D extracted= --to build/magic --out build/magic/log
	$(PYTHON) layout/extracted.py build/magic/core_pair.spice build/extracted/core_pair.sim.spice

# the drawn core alone (DRC, LVS, extraction, its row and fault) beside the macro, each whole
signoff: layout
	$(MAKE) -j2 --output-sync=target signoff-core signoff-macro

signoff-core:
	signoff run signoff/core_pair.toml

signoff-macro:
	signoff run $(CONFIG)

review:
	$(PYTHON) -m onevra.review term_offset
	$(PYTHON) -m onevra.review lift_offset

# the step and the fall at the trims that put f3db near 0.9 and 1.1 mhz at tt
# (codes 5 and 11 in the ftrim search at tt)
step-trims:
	signoff sim $(CONFIG) step fall --corner tt --at trim=5,11

# each block's shortest bench at the crossings of the supply, temperature,
# process and passive ranges, outside ci (about 15 minutes on 8 cores)
CROSSING_CORNERS := slow_cold,fast_hot_low,fast_hot_wcs,slow_cold_bcs
CROSSING_BENCHES := startup trim ptat_levels dac_settle function ftrim loops vce step

crossings:
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings
	@cat build/crossings/spec/table.md

# the step bench on every mismatch sample after its trims, outside ci (about
# 15 minutes on 8 cores); least.py lists the five of least rejection
mismatch-step:
	signoff sim sweeps/mismatch.toml trimmed --corner tt --samples 20 --out build/mismatch
	$(PYTHON) sweeps/least.py build/mismatch/spec/values.csv

datasheet:
	$(PYTHON) doc/plots.py

pending:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending

test: sizing unit layout signoff pending

clean:
	rm -rf build
