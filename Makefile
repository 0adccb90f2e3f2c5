PYTHON ?= python3
CONFIG := signoff/babt.toml
# pip keeps its cache in build, so the set-up works with an empty HOME
PIP_INSTALL = PIP_CACHE_DIR=$(CURDIR)/build/pip-cache $(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r

.PHONY: all setup rtl rtl-bench dac gmid sim test headroom plots clean

all: setup rtl dac build/rtl/tb_babt_seq.vvp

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

build/rtl/tb_babt_seq.vvp: rtl/tb_babt_seq.sv rtl/babt_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s tb_babt_seq -o $@ rtl/tb_babt_seq.sv rtl/babt_seq.sv

# GENERATED NETLISTS
dac: analog/babt_trimdac.spice

analog/babt_trimdac.spice: analog/babt_trimdac.py
	$(PYTHON) analog/babt_trimdac.py

# GM/ID TABLES
gmid:
	$(PYTHON) -m babt.gmid build

# WHOLE CIRCUIT AT TT
sim: all
	signoff sim $(CONFIG) function --corner tt

headroom: all
	$(PYTHON) -m babt.headroom

# datasheet plots from the last signoff run
plots: setup
	$(PIP_INSTALL) requirements-plots.txt
	$(PYTHON) -m babt.plots

test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	cat signoff/pending

clean:
	rm -rf build
