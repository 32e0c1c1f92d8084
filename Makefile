PDK_ROOT ?= /opt/pdk
CELLS_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
PYTHON ?= python3
export TMPDIR := /tmp

RTL := rtl/sequencer.sv
CORNER ?= tt_027C_1v80
CROSSED := ss_m40C_1v62_rlow ff_085C_1v62_rhigh ff_085C_1v62_rlow ss_085C_1v98_rhigh
BENCH ?= pm_refbuf
CROSSINGS := tt_m40C_1v62,tt_m40C_1v98,tt_085C_1v62,tt_085C_1v98,ss_m40C_1v98,ss_085C_1v98_rhigh,ff_m40C_1v62,ff_m40C_1v98,ff_085C_1v62_rlow

PIP_INSTALL := $(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore

.PHONY: all python test typical crossed crossings flow flow-png rtl plots model-linearity model-tone signoff clean

all: build/rtl/sequencer_cosim.vvp build/rtl/sequencer_gates.spice build/model/shodac.vvp layout build/extracted/core_merged.spice

build/rtl/sequencer_cosim.vvp: $(RTL) rtl/sequencer_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s sequencer_cosim $^

build/rtl/sequencer.json: $(RTL) rtl/synth.tcl
	mkdir -p $(@D)
	LIBERTY=$(CELLS_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib yosys -q -c rtl/synth.tcl

build/rtl/sequencer_gates.spice: build/rtl/sequencer.json python/shodac/gates.py
	cd python && $(PYTHON) -m shodac.gates ../$< $(CELLS_HD)/spice/sky130_fd_sc_hd.spice ../$@

build/model/shodac.vvp: $(RTL) model/shodac.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ -s shodac_model $^

# self-checking testbench around the model and the reset test, RTL and gates
rtl: build/model/shodac.vvp
	SIGNOFF_DIR=build/rtl/bench PYTHONPATH=python $(PYTHON) -m shodac.rtl

# packages that the scripts import
python:
	$(PIP_INSTALL) numpy pytest gdstk

test: all python
	$(PYTHON) -m pytest -q tests

typical: all python
	signoff sim signoff/shodac.toml transfer --corner $(CORNER) --samples 0

# crossings of process, supply, temperature and passives beyond the signed-off corners
crossed: all python
	for corner in $(CROSSED); do signoff sim benches/crossed.toml $(BENCH) --corner $$corner --samples 0 || exit 1; done

# fullscale and transfer at the crossings of -40 and 85 C with 1.62 and 1.98 V that the signed-off corners leave out
crossings: all python
	signoff sim benches/crossed.toml transfer fullscale --corner $(CROSSINGS) --samples 0 -j 8 --out build/crossings

# the sequencer through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	PYTHONPATH=python $(PYTHON) -m shodac.flow

# KLayout draws the routed sequencer from the flow's GDS into doc/
flow-png: flow
	GDS=build/flow/results/sky130hd/sequencer/base/6_final.gds PNG=doc/sequencer_routed.png WIDTH=600 klayout -zz -r layout/png.py

signoff: all python
	for config in signoff/shodac.toml signoff/core.toml signoff/slow_hot.toml signoff/fast_cold.toml; do signoff run $$config || exit 1; done

clean:
	rm -rf build spec

# core layout: the gdstk script writes the GDS, KLayout draws the picture in doc/
.PHONY: layout layout-png

layout: build/layout/core.gds

build/layout/core.gds: layout/core.py | python
	mkdir -p build/layout
	$(PYTHON) layout/core.py build/layout/core.gds

# the modulator's benches simulate the extracted core with its parallel fingers joined
build/extracted/core_merged.spice: build/layout/core.gds python/shodac/merge.py
	signoff extract signoff/core.toml core
	cd python && $(PYTHON) -m shodac.merge ../build/extracted/core.spice ../build/extracted/core_merged.spice

layout-png: layout
	GDS=build/layout/core.gds PNG=doc/core_layout.png klayout -zz -r layout/png.py

# datasheet plots from the run folders of the last `signoff run signoff/shodac.toml`
plots:
	$(PIP_INSTALL) matplotlib
	PYTHONPATH=python $(PYTHON) -m shodac.plots build/signoff/shodac/spec doc

# long records on the model, with the parameters that the model bench fits at typical and the bit
# weights that the dnl bench reads at typical, at its tighter tolerance
RECORD_SIM := build/model/sim
MODEL_RUN := $(RECORD_SIM)/spec/model/tt_027C_1v80
DNL_RUN := $(RECORD_SIM)/spec/dnl/tt_027C_1v80

build/model/typical.par: cells/bias.spice cells/refbuf.spice cells/vtoi.spice cells/core.spice cells/dac.spice \
		cells/integrator.spice cells/hold.spice build/extracted/core_merged.spice python/shodac/model.py \
		python/shodac/fit.py | all python
	signoff sim signoff/shodac.toml model dnl --corner tt_027C_1v80 --samples 0 --out $(RECORD_SIM)
	mkdir -p $(@D)
	PYTHONPATH=python $(PYTHON) -m shodac.model weights $(DNL_RUN)/command.log $(MODEL_RUN)/model.par $@

model-linearity: build/model/typical.par
	PYTHONPATH=python $(PYTHON) -m shodac.model linearity $< build/model/linearity.csv

model-tone: build/model/typical.par
	PYTHONPATH=python $(PYTHON) -m shodac.model tone $< build/model/tone.csv
