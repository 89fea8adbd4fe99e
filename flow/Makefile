# TDC logic through the kit's OpenROAD flow

ROOT := $(abspath ..)
BUILD := $(ROOT)/build/flow
WORK := $(BUILD)/work
RESULTS := $(WORK)/results/ihp-sg13g2/tdc_logic/base
LOGS := $(WORK)/logs/ihp-sg13g2/tdc_logic/base
REPORTS := $(BUILD)/reports
LIBRARIES := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
SLOW_LIBERTY := $(LIBRARIES)/sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIBERTY := $(LIBRARIES)/sg13g2_stdcell_fast_1p32V_m40C.lib
TYPICAL_LIBERTY := $(LIBRARIES)/sg13g2_stdcell_typ_1p20V_25C.lib
PYTHON ?= python3
CORES ?= 2

ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(ROOT)/flow/config.mk \
  WORK_HOME=$(WORK) NUM_CORES=$(CORES)
REPORT = REPORT_DIR=$(REPORTS) REPORT_ODB=$(RESULTS)/5_route.odb REPORT_SDC=$(ROOT)/flow/tdc_logic.sdc \
  RCX_RULES=$(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules \
  openroad -exit -no_init -threads $(CORES)

.PHONY: figures route reports clean

# print the figures for signoff, from a fresh run
figures:
	@rm -rf $(BUILD)
	@$(MAKE) --no-print-directory route
	@$(MAKE) --no-print-directory reports
	@$(PYTHON) figures.py --logs $(LOGS) --drc $(WORK)/reports/ihp-sg13g2/tdc_logic/base/5_route_drc.rpt --reports $(REPORTS)

route:
	@mkdir -p $(BUILD)
	@echo "flow: synthesis to detailed route on $(CORES) cores, log in $(BUILD)/orfs.log"
	@$(ORFS) route > $(BUILD)/orfs.log 2>&1 || { tail -n 40 $(BUILD)/orfs.log; exit 1; }

reports:
	@mkdir -p $(REPORTS)
	@echo "flow: antennas and extraction"
	@REPORT_STEP=extract $(REPORT) report.tcl > $(REPORTS)/extract.log 2>&1 || { tail -n 20 $(REPORTS)/extract.log; exit 1; }
	@echo "flow: timing at the slow corner"
	@REPORT_STEP=timing REPORT_CORNER=slow REPORT_LIBERTY=$(SLOW_LIBERTY) \
	  $(REPORT) report.tcl > $(REPORTS)/timing_slow.log 2>&1 || { tail -n 20 $(REPORTS)/timing_slow.log; exit 1; }
	@echo "flow: timing at the fast corner"
	@REPORT_STEP=timing REPORT_CORNER=fast REPORT_LIBERTY=$(FAST_LIBERTY) \
	  $(REPORT) report.tcl > $(REPORTS)/timing_fast.log 2>&1 || { tail -n 20 $(REPORTS)/timing_fast.log; exit 1; }
	@echo "flow: power at the typical corner"
	@REPORT_STEP=power REPORT_CORNER=typ REPORT_LIBERTY=$(TYPICAL_LIBERTY) \
	  $(REPORT) report.tcl > $(REPORTS)/power.log 2>&1 || { tail -n 20 $(REPORTS)/power.log; exit 1; }

clean:
	rm -rf $(BUILD)
