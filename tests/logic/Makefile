# Directed test of the TDC logic around the real-number core

ROOT := ../..
BUILD := $(ROOT)/build/logic
PARAMS := $(ROOT)/model/typical.params
SOURCES := $(ROOT)/model/tdc_params.sv $(ROOT)/model/tdc_core_model.sv tdc_logic_tb.sv $(ROOT)/rtl/tdc_logic.sv
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: test kit_cells figures
test: $(BUILD)/tdc_logic_tb.vvp kit_cells
	vvp -n $< +params=$(PARAMS)

# run the test again with the kit cells that synthesis keeps, from the kit's own models
kit_cells: $(BUILD)/tdc_logic_kit_tb.vvp
	@echo "logic test with the kit's cell models, log in $(BUILD)/kit_cells_test.log"
	@vvp -n $< +params=$(PARAMS) > $(BUILD)/kit_cells_test.log || { grep -v '^PASS' $(BUILD)/kit_cells_test.log; exit 1; }
	@grep -E 'passed,' $(BUILD)/kit_cells_test.log

# print the figures for signoff, which judges them
figures: $(BUILD)/tdc_logic_tb.vvp
	vvp -n $< +params=$(PARAMS) +figures

$(BUILD)/tdc_logic_tb.vvp: $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s tdc_logic_tb -o $@ $(SOURCES)

# Icarus says 'sorry' to the kit's edge-sensitive ifnone paths, which carry no function, so its
# messages go to a log
$(BUILD)/tdc_logic_kit_tb.vvp: $(SOURCES)
	mkdir -p $(BUILD)
	iverilog -g2012 -Wno-timescale -DSYNTHESIS -s tdc_logic_tb -o $@ $(SOURCES) \
	  $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v 2> $(BUILD)/kit_cells.log
