# nitidrail build and benches

CONFIG := signoff/nitidrail.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: all gmid seq wakeup bench signoff test plots clean

all: gmid seq

# gm/ID tables of the hv devices at the three corners
gmid: build/gmid/summary.txt

build/gmid/summary.txt: sizing/gmid.py
	$(PYTHON) sizing/gmid.py extract --out build/gmid

# Verilator library of the sequencer for ngspice's d_cosim
seq: build/seq/ldo_sequencer_cosim.so

build/seq/ldo_sequencer_cosim.so: rtl/ldo_sequencer.sv rtl/ldo_sequencer_cosim.sv rtl/build_cosim.sh
	rtl/build_cosim.sh

# Whole-circuit wake-up with the sequencer, the main job
wakeup: seq
	signoff sim $(CONFIG) wakeup --corner $(CORNER)

# One bench at one corner, for example make bench BENCH=loop CORNER=slow
bench: seq
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Every row at every corner
signoff: all
	signoff run $(CONFIG)

test: seq
	$(PYTHON) -m pytest -q tests

# Datasheet plots from the typical-corner runs of the last make signoff
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build spec
