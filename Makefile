# bodring

PYTHON ?= python3
CONFIG := signoff/bodring.toml
COSIM_VVP := build/cosim/tdc_logic_cosim.vvp

.PHONY: all cosim unit logic test signoff demo tables clean layout

all: cosim

include rtl/cosim.mk

cosim: $(COSIM_VVP)

unit:
	$(PYTHON) -m pytest -q tests

logic:
	$(MAKE) -s -C tests/logic

# the whole check that CI runs
test: cosim unit logic signoff

# drawn blocks first, then the whole converter
BLOCK_CONFIGS := signoff/mcml_stage.toml signoff/mcml_closer.toml signoff/ring.toml signoff/replica_bias.toml

signoff: cosim layout
	@echo "open items (signoff/pending):"
	@sed -e 's/^/  /' signoff/pending
	for config in $(BLOCK_CONFIGS); do signoff run $$config || exit 1; done
	signoff run $(CONFIG)
	$(PYTHON) tools/bench_times.py

# one conversion at tt, printing the codes and the LSB
demo: cosim
	signoff sim $(CONFIG) span --corner tt
	@grep -E "LSB of|shot of" build/signoff/bodring.sim.span/spec/span/tt/post.log

tables:
	$(PYTHON) tools/tables.py --out doc/tables

clean:
	rm -rf build

# drawn core: GDS under build/layout, pictures under doc/layout
LAYOUT_VENV := build/venv
layout: $(LAYOUT_VENV)/bin/python
	$(LAYOUT_VENV)/bin/python layout/draw.py

$(LAYOUT_VENV)/bin/python:
	$(PYTHON_EXE) -m venv --system-site-packages $(LAYOUT_VENV)
	$(LAYOUT_VENV)/bin/pip install -q --disable-pip-version-check gdstk matplotlib

# datasheet plots under doc/datasheet from a sign-off run's spec folder
DATASHEET_RUN ?= build/signoff/bodring/spec
DATASHEET_LOOP ?= {spec}/replica_loop/{corner}

.PHONY: datasheet

datasheet: $(LAYOUT_VENV)/bin/python
	$(LAYOUT_VENV)/bin/python doc/plots.py $(DATASHEET_RUN) --loop-runs '$(DATASHEET_LOOP)'

# block benches at the crossings of the specification's ranges, outside CI
CROSSINGS := benches/crossings/crossings.toml
CROSSING_BENCHES := ring ring_supply replica_loop startup prescaler mcml2cmos strongarm start_stop halt

.PHONY: crossings sweep_stop

crossings: layout
	-signoff sim $(CROSSINGS) $(CROSSING_BENCHES) -j 2 --out build/crossings/signoff
	-signoff sim $(CROSSINGS) span --corner ss_hot_bcs --out build/crossings/span
	$(PYTHON) benches/crossings/summary.py $(CROSSINGS) build/crossings/signoff/spec build/crossings/span/spec --out build/crossings/summary.md

# whole converter, stop swept over one ring period at tt and ss_hot, outside CI
sweep_stop: cosim layout
	-signoff sim benches/crossings/sweep_stop.toml sweep_stop -j 2 --out build/sweep_stop
	@for log in build/sweep_stop/spec/sweep_stop/*/post.log; do echo "$$log"; cat "$$log"; done
	$(PYTHON) tools/bench_times.py build/sweep_stop/spec
