PDK_ROOT ?= /opt/pdk
CELLS_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON ?= python3
export TMPDIR := /tmp

RTL := rtl/sequencer.sv
CORNER ?= tt_027C_1v80

.PHONY: all test typical signoff clean

all: build/rtl/sequencer_cosim.vvp build/rtl/sequencer_gates.spice

build/rtl/sequencer_cosim.vvp: $(RTL) rtl/sequencer_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

build/rtl/sequencer.json: $(RTL) rtl/synth.tcl
	mkdir -p $(@D)
	LIBERTY=$(CELLS_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib yosys -q -c rtl/synth.tcl

build/rtl/sequencer_gates.spice: build/rtl/sequencer.json python/shodac/gates.py
	cd python && $(PYTHON) -m shodac.gates ../$< $(CELLS_HD)/spice/sky130_fd_sc_hd.spice ../$@

test: all
	$(PYTHON) -m pytest -q tests

typical: all
	signoff sim signoff/shodac.toml transfer --corner $(CORNER) --samples 0

signoff: all
	signoff run signoff/shodac.toml

clean:
	rm -rf build spec
