# nitidrail build and benches

CONFIG := signoff/nitidrail.toml
CORE_CONFIG := signoff/ldo_core.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: all gmid seq layout wakeup bench signoff crossings test plots clean sequencer-bench sequencer-reset sequencer-flow model burst

all: gmid seq layout model

# gm/ID tables of the hv devices at the three corners
gmid: build/gmid/summary.txt

build/gmid/summary.txt: sizing/gmid.py
	$(PYTHON) sizing/gmid.py extract --out build/gmid

# Verilator library of the sequencer for ngspice's d_cosim
seq: build/seq/ldo_sequencer_cosim.so

build/seq/ldo_sequencer_cosim.so: rtl/ldo_sequencer.sv rtl/ldo_sequencer_cosim.sv rtl/build_cosim.sh
	rtl/build_cosim.sh

# Verilog-A model of the regulator for ngspice
model: build/model/nitidrail.osdi

build/model/nitidrail.osdi: model/nitidrail.va
	mkdir -p build/model
	openvaf model/nitidrail.va -o $@

# 10 ms sensor burst on the model fitted at the typical corner, outside CI
burst: model layout
	$(PYTHON) benches/burst.py

# Drawn core
layout: build/gds/ldo_core.gds

build/gds/ldo_core.gds: layout/ldo_core.py
	$(PYTHON) layout/ldo_core.py

# Whole-circuit wake-up with the sequencer, the main job
wakeup: seq layout
	signoff sim $(CONFIG) wakeup --corner $(CORNER)

# One bench at one corner, for example make bench BENCH=loop CORNER=slow
bench: seq layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every row at every corner, the drawn core first
signoff: all
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# Each block's shortest bench at the crossing corners, outside CI
crossings: seq layout
	$(PYTHON) benches/crossings.py

# Sequencer testbench and reset test in Icarus
sequencer-bench:
	$(PYTHON) benches/sequencer_sim.py bench

sequencer-reset:
	$(PYTHON) benches/sequencer_sim.py reset

# Sequencer through the stock OpenROAD flow, into build/sequencer/flow
sequencer-flow:
	bash flow/run.sh

test: seq layout
	$(PYTHON) -m pytest -q tests

# Datasheet plots from the typical-corner runs of the last make signoff
plots: layout
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/ldo_core.py --png doc/plots/ldo_core.png

clean:
	rm -rf build spec
