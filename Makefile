# daltrim build and test

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/daltrim.toml
CORE := signoff/core.toml
BUILD := build
JOBS ?= $(shell nproc)

export PDK ?= ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all rtl layout plots logic synth cosim unit test signoff convert crossings clean

all: rtl

# co-simulation model of the conversion control
$(BUILD)/rtl/daltrim_cosim.vvp: rtl/daltrim_ctrl.sv rtl/daltrim_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/daltrim_cosim.sv rtl/daltrim_ctrl.sv

rtl: $(BUILD)/rtl/daltrim_cosim.vvp

# drawn comparator with its trim bank
$(BUILD)/gds/comparator.gds: layout/core.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r layout/core.py

layout: $(BUILD)/gds/comparator.gds

# committed picture of the drawn core
plots: layout
	$(PYTHON_EXE) layout/render.py $(BUILD)/gds/comparator.gds doc/comparator_layout.png

# control logic on its own
logic:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/tb_daltrim_ctrl.vvp rtl/daltrim_ctrl.sv tests/logic/tb_daltrim_ctrl.sv
	vvp -n $(BUILD)/logic/tb_daltrim_ctrl.vvp

synth:
	yosys -q -c tests/logic/synth.tcl

# logic through d_cosim, the kit's cells and ngspice
cosim: rtl
	tests/logic/run_cosim_smoke.sh

# measurement code
unit:
	$(PYTHON) -m pytest -q tests

# one conversion run at typical, printing the codes
convert: rtl layout
	$(SIGNOFF) sim $(CONFIG) dc --corner tt -j 2

# the models configuration, then the drawn core's own
signoff: rtl layout
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run $(CORE) -j $(JOBS)

test: rtl logic synth cosim unit signoff

# each block's shortest bench at the crossings of process, passives, supply and temperature, outside CI
crossings: rtl layout
	JOBS=$(JOBS) $(PYTHON) crossings/run_crossings.py

clean:
	rm -rf $(BUILD)
