# Directed test of the TDC logic around the real-number core

ROOT := ../..
BUILD := $(ROOT)/build/logic
PARAMS := $(ROOT)/model/typical.params
SOURCES := $(ROOT)/model/tdc_params.sv $(ROOT)/model/tdc_core_model.sv tdc_logic_tb.sv $(ROOT)/rtl/tdc_logic.sv

.PHONY: test figures
test: $(BUILD)/tdc_logic_tb.vvp
	vvp -n $< +params=$(PARAMS)

# print the figures for signoff, which judges them
figures: $(BUILD)/tdc_logic_tb.vvp
	vvp -n $< +params=$(PARAMS) +figures

$(BUILD)/tdc_logic_tb.vvp: $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s tdc_logic_tb -o $@ $(SOURCES)
