# daltrim build and test

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/daltrim.toml
CORE := signoff/core.toml
DAC := signoff/dac.toml
BUILD := build
JOBS ?= $(shell nproc)

export PDK ?= ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all rtl model layout flow plots logic synth cosim unit test signoff convert crossings clean

all: rtl

# co-simulation model of the conversion control
$(BUILD)/rtl/daltrim_cosim.vvp: rtl/daltrim_ctrl.sv rtl/daltrim_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/daltrim_cosim.sv rtl/daltrim_ctrl.sv

rtl: $(BUILD)/rtl/daltrim_cosim.vvp

# real-number model around the control logic, compiled for long records; its parameters are read
# at run time. The C++ is built at -O2, at half the run time of Verilator's -Os, and never with
# -march=native, under which gcc 12 miscompiles on some hosts.
MODEL_SOURCES := $(sort $(wildcard model/*.sv)) rtl/daltrim_ctrl.sv
$(BUILD)/model/daltrim_model: $(MODEL_SOURCES)
	mkdir -p $(@D)
	rm -f $@
	verilator --binary --timing -O3 -CFLAGS -O2 -Wno-fatal -Wno-lint -Wno-style -j 2 \
	  --top-module tb_model --Mdir $(@D) -o $(@F) $(MODEL_SOURCES)

model: $(BUILD)/model/daltrim_model

# The kit's PCell library writes and then deletes one fixed file in the temp folder, so two
# builds at once (the faults check builds patched copies side by side) get a folder each.
KLAYOUT_RUN = scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
  klayout -zz -rd output=$@ -r $<; status=$$?; rm -rf $$scratch; exit $$status

# drawn comparator with its trim bank
$(BUILD)/gds/comparator.gds: layout/core.py
	mkdir -p $(dir $@)
	$(KLAYOUT_RUN)

# drawn dac array, one side
$(BUILD)/gds/dac_array.gds: layout/dac.py
	mkdir -p $(dir $@)
	$(KLAYOUT_RUN)

layout: $(BUILD)/gds/comparator.gds $(BUILD)/gds/dac_array.gds

# control logic through the stock OpenROAD flow, outside sign-off
flow:
	$(PYTHON) flow/run_flow.py $(BUILD)/flow

# committed pictures: the drawn core and DAC array, the routed logic and the model's curves from the
# run folders of the last `make signoff`
PLOT_RUN ?= $(BUILD)/signoff/daltrim/spec
PLOT_SAMPLE ?= 1
plots: layout flow
	$(PYTHON_EXE) layout/render.py $(BUILD)/gds/comparator.gds doc/comparator_layout.png
	$(PYTHON_EXE) layout/render.py $(BUILD)/gds/dac_array.gds doc/dac_layout.png
	$(PYTHON_EXE) flow/render.py $(BUILD)/flow doc/logic_layout.png
	$(PYTHON) doc/plots.py --out doc \
	  --linearity $(PLOT_RUN)/model_linearity/tt_sample_$(PLOT_SAMPLE) \
	  --enob $(PLOT_RUN)/model_enob/slow_sample_$(PLOT_SAMPLE) \
	  --trim tt=$(PLOT_RUN)/trim/tt_temp_27_vdd_1.2_sample_$(PLOT_SAMPLE) \
	    slow=$(PLOT_RUN)/trim/slow_temp_27_vdd_1.2_sample_$(PLOT_SAMPLE) \
	    fast=$(PLOT_RUN)/trim/fast_temp_27_vdd_1.2_sample_$(PLOT_SAMPLE)

# control logic around the model and a scripted comparator, as RTL and as its netlist
logic:
	mkdir -p $(BUILD)/logic/bench
	SIGNOFF_DIR=$(BUILD)/logic/bench $(PYTHON) benches/logic.py

synth:
	NETLIST_DIR=$(BUILD)/logic yosys -q -c tests/logic/netlist.tcl

# logic through d_cosim, the kit's cells and ngspice
cosim: rtl
	tests/logic/run_cosim_smoke.sh

# measurement code
unit: model
	$(PYTHON) -m pytest -q tests

# one conversion run at typical, 1.2 V and 27 C, printing each code beside its ideal code
convert: rtl layout
	$(SIGNOFF) sim $(CONFIG) dc --corner tt --at vdd=1.2 --at temp=27 -j 1

# the models configuration, then the drawn core's and the drawn array's own
signoff: rtl layout model
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	$(SIGNOFF) run $(CORE) -j $(JOBS)
	$(SIGNOFF) run $(DAC) -j $(JOBS)

test: rtl logic synth cosim unit signoff

# each block's shortest bench at the crossings of process, passives, supply and temperature, outside CI
crossings: rtl layout
	JOBS=$(JOBS) $(PYTHON) crossings/run_crossings.py

clean:
	rm -rf $(BUILD)
