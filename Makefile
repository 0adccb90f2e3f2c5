PYTHON ?= python3
CONFIG := signoff/babt.toml
# every sign-off configuration, without the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# pip keeps its cache in build, so the set-up works with an empty HOME
PIP_INSTALL = PIP_CACHE_DIR=$(CURDIR)/build/pip-cache $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r

.PHONY: all setup rtl rtl-bench flow dac layout layout-plot gmid sim test headroom crossings yield plots clean

all: setup rtl dac layout build/rtl/tb_babt_seq.vvp build/rtl/babt_bus.vvp

# PYTHON PACKAGES
setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PIP_INSTALL) requirements.txt
	touch $@

# SEQUENCER
rtl: build/rtl/babt_seq.vvp

build/rtl/babt_seq.vvp: rtl/babt_seq_cosim.sv rtl/babt_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s babt_seq_cosim -o $@ rtl/babt_seq_cosim.sv rtl/babt_seq.sv

# the self-checking bench prints failures and unknown_outputs as figures
rtl-bench: build/rtl/tb_babt_seq.vvp
	vvp -n build/rtl/tb_babt_seq.vvp

flow:
	flow/run.sh

# the macro's pin view, compiled with the sequencer as the die joins them
build/rtl/babt_bus.vvp: rtl/babt_bus.sv rtl/babt_top.v rtl/babt_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s babt_bus -o $@ rtl/babt_bus.sv rtl/babt_top.v rtl/babt_seq.sv

build/rtl/tb_babt_seq.vvp: rtl/tb_babt_seq.sv rtl/babt_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_babt_seq -o $@ rtl/tb_babt_seq.sv rtl/babt_seq.sv

# GENERATED NETLISTS
dac: analog/babt_trimdac.spice

analog/babt_trimdac.spice: analog/babt_trimdac.py
	$(PYTHON) analog/babt_trimdac.py

# LAYOUT
# every block as one flat cell, sized from its netlist when it is drawn, and the macro that joins them
BLOCKS := babt_core $(filter-out babt_core babt_top,$(basename $(notdir $(wildcard layout/babt_*.py))))
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BLOCKS:%=build/layout/%.gds) build/layout/babt_top.gds build/layout/babt_top.lef

build/layout/babt_top.gds: $(BLOCKS:%=build/layout/%.gds)

build/layout/babt_top.lef: layout/babt_top_lef.tcl build/layout/babt_top.gds
	$(MAGIC) layout/babt_top_lef.tcl > build/layout/babt_top_lef.log 2>&1 || { cat build/layout/babt_top_lef.log; exit 1; }
	test -s $@

build/layout/babt_core.gds: layout/babt_core.py layout/draw.py analog/babt_buffer.spice analog/babt_trimdac.spice build/.setup
	$(PYTHON) layout/babt_core.py

build/layout/%.gds: layout/%.py layout/draw.py analog/%.spice build/.setup
	$(PYTHON) layout/$*.py

layout-plot: doc/plots/babt_core_layout.png doc/plots/babt_top_layout.png

doc/plots/%_layout.png: layout/plot.py build/layout/%.gds
	$(PYTHON) layout/plot.py $*

# GM/ID TABLES
gmid:
	$(PYTHON) -m babt.gmid build

# WHOLE CIRCUIT AT TT
sim: all
	signoff sim $(CONFIG) function --corner tt

headroom: all
	$(PYTHON) -m babt.headroom

# CROSSINGS
# pairings of the ranges that the sign-off corners leave out, run by hand and not in CI
crossings: all
	$(PYTHON) -m babt.crossings

# trimmed offset of 1,000 dies through the model, into doc/yield.rst
yield: all
	$(PYTHON) -m babt.trimyield

# datasheet plots from the last signoff run
plots: setup
	$(PIP_INSTALL) requirements-plots.txt
	$(PYTHON) -m babt.plots

# Each configuration is run whole, and the pending list is printed even when one fails. ngspice
# runs slow each other down when every core is busy: on 8 cores, 6 trim jobs took 10 % less CPU
# than 8 in the same wall time, so three quarters of the cores are used.
JOBS ?= $(shell n=$$(nproc); echo $$(( (n * 3 + 3) / 4 )))

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; cat signoff/pending; exit $$status

clean:
	rm -rf build
