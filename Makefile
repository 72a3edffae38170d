PYTHON ?= python3
CONFIG := signoff/onevra.toml
EXTRACTED := build/extracted/core_pair.sim.spice
COSIM := build/rtl/seq_cosim.so

.PHONY: all sizing sim logic test unit layout rtl signoff signoff-core signoff-macro pending review step-trims crossings mismatch-step model-thd noise-budget datasheet flow seq-layout clean

all: test

sizing:
	$(PYTHON) -m sizing.tables
	$(PYTHON) -m sizing.core
	$(PYTHON) -m sizing.bias_dac
	$(PYTHON) -m sizing.ptat_ref
	$(PYTHON) -m sizing.mim

sim: $(EXTRACTED)
	signoff sim $(CONFIG) function --corner tt
	@cat build/signoff/onevra.sim.function/spec/table.md

# the sequencer's verilator and icarus benches, which need no extraction
logic:
	signoff sim $(CONFIG) logic --corner tt
	@cat build/signoff/onevra.sim.logic/spec/table.md

unit:
	$(PYTHON) -m pytest -q tests

# the drawn core, build/gds/core_pair.gds, from the kit's cells and PCells, and its extraction
# as simulated, with the schematic's selft=0 on every npn13G2
$(EXTRACTED): layout/core_pair.py layout/pcell.py layout/extracted.py spice/core_pair.spice spice/units.spice
	$(MAKE) layout

layout:
	$(PYTHON) layout/core_pair.py
	signoff extract signoff/core_pair.toml core_pair -D extracted= --to build/magic --out build/magic/log
	$(PYTHON) layout/extracted.py build/magic/core_pair.spice build/extracted/core_pair.sim.spice

# the sequencer compiled by verilator for ngspice's d_cosim; vlnggen exits 0 on a
# failed compile, so the library's presence is the test
$(COSIM): rtl/seq.sv rtl/seq_cosim.v
	rm -rf build/rtl
	mkdir -p build/rtl
	cd build/rtl && ngspice vlnggen -- --top-module seq_cosim ../../rtl/seq_cosim.v ../../rtl/seq.sv
	test -f $(COSIM)

rtl: $(COSIM)

# the drawn core alone (DRC, LVS, extraction, its row and fault) beside the macro, each whole
signoff: layout rtl
	$(MAKE) -j2 --output-sync=target signoff-core signoff-macro

signoff-core:
	signoff run signoff/core_pair.toml

signoff-macro:
	signoff run $(CONFIG)

review: $(EXTRACTED)
	$(PYTHON) -m onevra.review term_offset
	$(PYTHON) -m onevra.review lift_offset

# the step and the fall at the trims that put f3db near 0.9 and 1.1 mhz at tt
# (codes 5 and 11 in the ftrim search at tt)
step-trims: $(EXTRACTED)
	signoff sim $(CONFIG) step fall --corner tt --at trim=5,11

# each block's shortest bench at the crossings of the supply, temperature,
# process and passive ranges, outside ci (about 15 minutes on 8 cores)
CROSSING_CORNERS := slow_cold,fast_hot_low,fast_hot_wcs,slow_cold_bcs
CROSSING_BENCHES := startup trim ptat_levels dac_settle function ftrim loops vce step

crossings: $(EXTRACTED)
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --out build/crossings
	@cat build/crossings/spec/table.md

# the step bench on every mismatch sample after its trims, outside ci (about
# 15 minutes on 8 cores); least.py lists the five of least rejection
mismatch-step: $(EXTRACTED)
	signoff sim sweeps/mismatch.toml trimmed --corner tt --samples 20 --out build/mismatch
	$(PYTHON) sweeps/least.py build/mismatch/spec/values.csv

# the transistors' thd at code 31 at the single-ended peak where the model reads 1%, outside ci
MODEL_LOG := build/model/spec/model/tt/command.log

model-thd: $(EXTRACTED)
	signoff sim $(CONFIG) model --corner tt --out build/model
	peak=$$(sed -n 's/^thd_peak_ua = //p' $(MODEL_LOG)); \
	test -n "$$peak" || { echo "no thd_peak_ua in $(MODEL_LOG)"; exit 1; }; \
	signoff sim sweeps/model_thd.toml thd_peak --corner tt --at peak=$${peak}u --out build/model_thd

# the output noise at code 1, tt, by device group, outside ci
noise-budget: $(EXTRACTED)
	signoff sim sweeps/noise_budget.toml budget --corner tt --out build/noise_budget
	@cat build/noise_budget/spec/budget/tt/budget.md

datasheet:
	$(PYTHON) doc/plots.py

# the sequencer from rtl/seq.sv to GDS, its DRC and its timing at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow --corner tt

# doc/seq_layout.png from the flow's GDS, drawn layers only
SEQ_GDS := build/flow/results/ihp-sg13g2/seq/base/6_final.gds

$(SEQ_GDS):
	$(MAKE) flow

seq-layout: $(SEQ_GDS)
	klayout -zz -r flow/picture.py

pending:
	@echo "open items (signoff/pending):"
	@awk '!/^#/ { print; rows++ } END { if (!rows) print "none" }' signoff/pending

test: sizing unit layout rtl signoff pending

clean:
	rm -rf build
