# run from the project root: make -f rtl/build.mk rtl cosim

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
YOSYS ?= yosys
IVERILOG ?= iverilog

BUILD := build/rtl
SOURCE := rtl/araqsel_phase_gen.sv
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: rtl cosim clean-rtl

rtl: $(BUILD)/araqsel_phase_gen.spice

cosim: $(BUILD)/araqsel_phase_gen.vvp

$(BUILD):
	mkdir -p $@

# gate level
$(BUILD)/araqsel_phase_gen.v: $(SOURCE) rtl/synth.tcl | $(BUILD)
	PDK_ROOT=$(PDK_ROOT) $(YOSYS) -q -l $(BUILD)/synth.log -c rtl/synth.tcl

$(BUILD)/araqsel_phase_gen.spice: $(BUILD)/araqsel_phase_gen.v araqsel/spice_netlist.py
	$(PYTHON) -m araqsel.spice_netlist $< --top araqsel_phase_gen --cells $(KIT_CELLS) -o $@

# d_cosim image for ngspice's ivlng
# The RTL has no timescale of its own, and vvp would count in seconds, so a
# 1 ns / 1 ps timescale is compiled in ahead of it.
$(BUILD)/timescale.v: | $(BUILD)
	printf '`timescale 1ns/1ps\n' > $@

$(BUILD)/araqsel_phase_gen.vvp: $(BUILD)/timescale.v $(SOURCE)
	$(IVERILOG) -g2012 -o $@ $^

clean-rtl:
	rm -rf $(BUILD)
