# nitidrail build and benches

CONFIG := signoff/nitidrail.toml
CORE_CONFIG := signoff/ldo_core.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: all gmid seq layout wakeup bench signoff crossings test plots clean

all: gmid seq layout

# gm/ID tables of the hv devices at the three corners
gmid: build/gmid/summary.txt

build/gmid/summary.txt: sizing/gmid.py
	$(PYTHON) sizing/gmid.py extract --out build/gmid

# Verilator library of the sequencer for ngspice's d_cosim
seq: build/seq/ldo_sequencer_cosim.so

build/seq/ldo_sequencer_cosim.so: rtl/ldo_sequencer.sv rtl/ldo_sequencer_cosim.sv rtl/build_cosim.sh
	rtl/build_cosim.sh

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

test: seq layout
	$(PYTHON) -m pytest -q tests

# Datasheet plots from the typical-corner runs of the last make signoff
plots: layout
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/ldo_core.py --png doc/plots/ldo_core.png

clean:
	rm -rf build spec
