PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables signoff modulator model pytest test clean crossings layout datasheet

all: tables

# each script runs up to nproc ngspice processes (TABLE_JOBS overrides)
tables:
	$(PYTHON) tables/gmid.py
	$(PYTHON) tables/delay.py

# the first OTA's layout, written to build/gds and never committed
layout:
	$(PYTHON) layout/anosdm_ota1.py

# every configuration, whole; the verdict is the last line
signoff: tables layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the main job: the whole modulator at the typical corner, both DC inputs
modulator: layout
	signoff sim signoff/anosdm.toml modulator_dc --corner typical --at dcin=-0.5,0.5

# the real-number model, fitted from its own block runs at the typical corner
model: layout
	signoff sim signoff/anosdm.toml model --corner typical

# doc/datasheet: the model at each corner with two mismatch samples at typical, and the first OTA's
# loop at each corner, one simulation after another and at most two runs of one at a time
# A missed row stops no plot, since the datasheet shows unmet figures too; a run that writes nothing
# still stops the plot script.
datasheet: layout
	-signoff sim signoff/anosdm.toml model --corner typical --samples 2 -j 2 --out build/datasheet/model_typical
	-signoff sim signoff/anosdm.toml model --corner slow_cold --samples 0 -j 2 --out build/datasheet/model_slow_cold
	-signoff sim signoff/anosdm.toml model --corner fast_hot --samples 0 -j 2 --out build/datasheet/model_fast_hot
	signoff sim signoff/anosdm.toml ota1_loop --corner typical -j 2 --out build/datasheet/ota1_loop_typical
	signoff sim signoff/anosdm.toml ota1_loop --corner slow_cold -j 2 --out build/datasheet/ota1_loop_slow_cold
	signoff sim signoff/anosdm.toml ota1_loop --corner fast_hot -j 2 --out build/datasheet/ota1_loop_fast_hot
	$(PYTHON) tools/datasheet_plots.py

# outside CI: each block's shortest bench at the crossings of the specification's ranges, two runs at a time
crossings: layout
	$(PYTHON) tools/crossings.py

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff
	@echo "signoff/pending:"
	@cat signoff/pending
	$(MAKE) pytest

clean:
	rm -rf build/tables build/signoff
