# Cosimulation image of the logic

COSIM_VVP := build/cosim/tdc_logic_cosim.vvp

$(COSIM_VVP): rtl/tdc_logic_cosim.sv rtl/tdc_logic.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s tdc_logic_cosim -o $@ $^
