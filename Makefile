PYTHON ?= python3
CONFIG := signoff/babt.toml

.PHONY: all rtl dac gmid sim test headroom clean

all: rtl dac

# SEQUENCER
rtl: build/rtl/babt_seq.vvp

build/rtl/babt_seq.vvp: rtl/babt_seq_cosim.sv rtl/babt_seq.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s babt_seq_cosim -o $@ rtl/babt_seq_cosim.sv rtl/babt_seq.sv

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

test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	cat signoff/pending

clean:
	rm -rf build
