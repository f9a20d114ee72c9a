# dunmerge build and checks
BUILD ?= build
VENV := $(BUILD)/venv
PYTHON := $(abspath $(VENV))/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNER ?= tt
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts)
SHIM_DIR := $(abspath $(BUILD))/ngspice-src

.PHONY: all venv logic timing flow gds extract test adc crossings convergence model sizing clean

all: venv logic

# Install the Python packages in a local environment
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# Patch a copy of d_cosim's Verilator shim
# The installed shim tests output bits with (1 << i), an int, so bits from 32 up read
# bits 0 to 7 again, and the logic's output vector is 40 bits wide. It also reports each
# input's output changes at once, while d_cosim writes the changes of every input in one
# SPICE timestep separately and keeps only the last write, which lost a DAC line at ff_hot.
# The patch holds the changes to the next step that follows no input.
# The copy stays in this checkout's build folder, because a shared one is removed by
# one checkout's build while another compiles from it. ngspice lowers the case of a
# sourcepath, so a checkout path with capitals fails the logic target's shim check.
$(SHIM_DIR)/verilator_shim.cpp: $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp rtl/verilator_shim.patch
	rm -rf $(SHIM_DIR) && mkdir -p $(SHIM_DIR)
	cp -r $(NGSPICE_SCRIPTS)/src/. $(SHIM_DIR)/
	patch -s -p1 -d $(SHIM_DIR) -i $(abspath rtl/verilator_shim.patch)
	grep -q '1ULL << i' $@
	grep -q 'input_since_step' $@

# Build the logic for d_cosim
# The library is moved into place, because copying over it crashes a simulation that has it open.
# vlnggen names its library after the first .v source, so the SystemVerilog is copied to .v names.
# The shim's source is checked in the compiler's dependency file, not in the log,
# because make -s reaches vlnggen's inner make and hides its command lines.
logic: $(BUILD)/dunmerge_logic_cosim.so

$(BUILD)/dunmerge_logic_cosim.so: rtl/dunmerge_logic.sv rtl/dunmerge_logic_cosim.sv $(SHIM_DIR)/verilator_shim.cpp
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/dunmerge_logic_cosim.sv $(BUILD)/cosim/dunmerge_logic_cosim.v
	cp rtl/dunmerge_logic.sv $(BUILD)/cosim/dunmerge_logic.v
	printf 'set sourcepath = ( %s $$sourcepath )\n' $(SHIM_DIR) > $(BUILD)/cosim/.spiceinit
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module dunmerge_logic_cosim -Wno-fatal dunmerge_logic_cosim.v dunmerge_logic.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	grep -qF 'verilator_shim.o: $(SHIM_DIR)/verilator_shim.cpp' $(BUILD)/cosim/dunmerge_logic_cosim_obj_dir/verilator_shim.d || (echo "vlnggen did not compile the patched shim"; exit 1)
	test -f $(BUILD)/cosim/dunmerge_logic_cosim.so || (cat $(BUILD)/cosim/vlnggen.log; exit 1)
	cp $(BUILD)/cosim/dunmerge_logic_cosim.so $@.new && mv $@.new $@

# Time the logic's rail-to-line path at the slow Liberty corner
timing:
	rtl/time_logic.sh $(abspath $(BUILD))/timing

# Run the logic through the stock flow and its bench on the routed netlist
flow: venv
	PYTHON=$(PYTHON) rtl/flow.sh $(abspath $(BUILD))/flow

# Draw the DAC layout
gds: venv
	$(PYTHON) layout/dunmerge_cdac.py

# Extract the DAC and merge the extraction's MOS fingers for the converter benches
# This is apart from gds, because a planted layout fault rebuilds with gds and must
# reach LVS, which the extraction's own match would stop first.
extract: gds
	signoff extract signoff/cdac.toml dunmerge_cdac
	$(PYTHON) -m dunmerge.merge_fingers build/extracted/dunmerge_cdac.spice build/extracted/dunmerge_cdac_merged.spice

# Run the converter at typical
adc: venv logic extract
	$(PYTHON) -m dunmerge.adc_run --corner $(CORNER)

# Run the block benches at the crossings of the ranges
crossings: venv logic extract
	$(PYTHON) -m dunmerge.crossings

# Run the converter benches under three simulator settings at the four corners
# Rerun it whenever the extracted netlist or the decks' settings change.
convergence: venv logic extract
	$(PYTHON) -m dunmerge.convergence

# Run the Python model at one corner, without mismatch samples of the benches
model: venv extract
	signoff sim signoff/dunmerge.toml model --corner $(CORNER) --samples 0

# Run the tests and the sign-off
test: venv logic extract
	$(PYTHON) -m pytest -q -rA tests
	signoff run signoff/dunmerge.toml
	signoff run signoff/cdac.toml

# Sweep the sizing tables
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

clean:
	rm -rf $(BUILD)
