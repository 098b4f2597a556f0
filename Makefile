# logsize-biquad
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# The benches' measurement scripts run as python3, so the environment's interpreter comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ota_ac ota_offset ota_noise clkgen filter_dc filter_tone settle loop model
CORNERS := tt,ss_hot,ss_cold,ff_cold

.PHONY: all venv size characterise layout layout-plot rules benches test pytest signoff pending \
        crossings mismatch model-sweep sizer-compare datasheet clean

all: size layout benches

# Python packages in a virtual environment of the project's own
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Device fits and the sizer's result
characterise: venv
	$(PYTHON) -m sizer.characterise --out build/sizer

size: characterise
	$(PYTHON) -m sizer.size --fits build/sizer/fits.json --out build/sizer/ota_sizes.toml
	cp build/sizer/ota_sizes.toml sizer/ota_sizes.toml

# OTA core layout, its picture and the project's own rule measurement
layout:
	$(MAGIC) layout/ota.tcl

layout-plot: layout venv
	$(PYTHON) layout/plot.py

rules: layout venv
	$(PYTHON) layout/rules.py build/layout/ota.gds

# Typical-corner benches, run side by side
benches: layout
	$(SIGNOFF) sim signoff/biquad.toml $(BENCHES) --corner tt -j $(JOBS)

test: pytest rules signoff pending

pytest: venv
	$(PYTHON) -m pytest -q tests

# The sizer's result is rebuilt first, so that signoff compares it with the committed copy
signoff: characterise layout
	$(PYTHON) -m sizer.size --fits build/sizer/fits.json --out build/sizer/ota_sizes.toml
	@for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(JOBS) || exit 1; \
	done

# Each block's shortest bench, and the DC gain from power-up, at the crossings of the specification's ranges (outside CI)
crossings: layout venv
	$(SIGNOFF) sim benches/crossings.toml ota_ac settle clkgen loop -j $(JOBS) --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/crossings
	$(SIGNOFF) sim benches/crossings.toml filter_dc -j $(JOBS) --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/crossings_filter_dc

# Filter DC gain over 10 fixed-seed mismatch samples at tt, beside the charge model's spread (outside CI)
mismatch: layout venv
	$(SIGNOFF) sim benches/mismatch.toml filter_dc --corner tt -j $(JOBS) --out build/signoff/mismatch
	$(PYTHON) filter/mismatch_spread.py

# The model's parameters from its bench at every corner, then its long records (outside CI)
model-sweep: layout venv
	$(SIGNOFF) sim signoff/biquad.toml model --corner $(CORNERS) -j $(JOBS) --out build/signoff/model_sweep
	@for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  echo "make: model sweep at $$corner"; \
	  $(PYTHON) model/sweep.py --parameters build/signoff/model_sweep/spec/model/$$corner/model_parameters.txt \
	    --bench-log build/signoff/model_sweep/spec/model/$$corner/command.log --label $$corner --out build/model_sweep/$$corner || exit 1; \
	done

# The sizer's predictions beside the last sign-off run and the crossings' OTA benches (outside CI)
sizer-compare: venv
	$(SIGNOFF) sim benches/crossings.toml ota_ac settle -j $(JOBS) --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/sizer_crossings
	$(PYTHON) -m sizer.compare --run build/signoff/biquad --crossings build/signoff/sizer_crossings

# The datasheet's generated tables and plots, from the last sign-off run and make model-sweep
datasheet: venv
	$(PYTHON) datasheet/tables.py --signoff build/signoff/biquad --run "$(RUN)"
	$(PYTHON) datasheet/plots.py --spec build/signoff/biquad/spec --sweep build/model_sweep --out doc

pending:
	@echo "make: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
