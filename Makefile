# dunmerge build and checks
BUILD := build
PYTHON ?= python3
CORNER ?= tt

.PHONY: all logic test signoff adc sizing clean

all: logic

# Build the logic for d_cosim
# vlnggen names its library after the first .v source, so the SystemVerilog is copied to .v names.
logic: $(BUILD)/dunmerge_logic_cosim.so

$(BUILD)/dunmerge_logic_cosim.so: rtl/dunmerge_logic.sv rtl/dunmerge_logic_cosim.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cp rtl/dunmerge_logic_cosim.sv $(BUILD)/cosim/dunmerge_logic_cosim.v
	cp rtl/dunmerge_logic.sv $(BUILD)/cosim/dunmerge_logic.v
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module dunmerge_logic_cosim -Wno-fatal dunmerge_logic_cosim.v dunmerge_logic.v > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(BUILD)/cosim/dunmerge_logic_cosim.so || (cat $(BUILD)/cosim/vlnggen.log; exit 1)
	cp $(BUILD)/cosim/dunmerge_logic_cosim.so $@

clean:
	rm -rf $(BUILD)
