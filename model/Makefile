# Real-number model of the converter core

PARAMS ?= typical.params
OUT ?= ../build/model
SAMPLES ?= 10
SIGMA ?= 12.45e-3
SEED ?= 1
PYTHON ?= python3
SOURCES := tdc_params.sv tdc_core_model.sv sweep_tb.sv ../rtl/tdc_logic.sv

# INL sweeps through the logic; PARAMS and OUT are taken from this folder unless absolute
.PHONY: sweep
sweep:
	mkdir -p $(OUT)
	rm -f $(OUT)/sweep_*.txt
	iverilog -g2012 -Wall -Wno-timescale -s tdc_sweep_tb -o $(OUT)/sweep.vvp $(SOURCES)
	vvp -n $(OUT)/sweep.vvp +params=$(PARAMS) +out=$(OUT) +samples=$(SAMPLES) +sigma=$(SIGMA) +seed=$(SEED)
	$(PYTHON) inl.py $(OUT)/sweep_nominal.txt --samples $(SAMPLES) --mismatch $(OUT)/sweep_sample_*.txt
