# Directed test of the TDC logic

ROOT := ../..
BUILD := $(ROOT)/build/logic
SOURCES := $(ROOT)/rtl/tdc_logic.sv core_model.sv tdc_logic_tb.sv

.PHONY: test figures
test: $(BUILD)/tdc_logic_tb.vvp
	vvp -n $<

# print the figures for signoff, which judges them
figures: $(BUILD)/tdc_logic_tb.vvp
	vvp -n $< +figures

$(BUILD)/tdc_logic_tb.vvp: $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s tdc_logic_tb -o $@ core_model.sv tdc_logic_tb.sv $(ROOT)/rtl/tdc_logic.sv
