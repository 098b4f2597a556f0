# logsize-biquad
SHELL := /bin/bash
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# The benches' measurement scripts run as python3, so the environment's interpreter comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# The sizers run with one BLAS thread: their small programs gain nothing from more, and their results stay equal
# on machines with any number of cores. It is not exported, because signoff takes OMP_NUM_THREADS as its own
# limit of parallel runs.
ONE_THREAD := OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ota_ac ota_offset ota_noise clkgen filter_dc filter_tone settle loop model
FD_BENCHES := ota_fd_ac ota_fd_offset ota_fd_noise settle_fd clkgen_fd filter_fd_dc filter_fd_tone loop_fd
CORNERS := tt,ss_hot,ss_cold,ff_cold
# The single-ended filter's runs are the longer, so they take every core and the fully differential ones half
SINGLE_JOBS ?= $(JOBS)
FD_JOBS ?= $(shell n=$(JOBS); echo $$(( n > 1 ? n / 2 : 1 )))

.PHONY: all venv size size-fd characterise layout layout-plot rules benches test pytest signoff pending \
        crossings mismatch model-sweep sizer-compare datasheet clean

all: size size-fd layout benches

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

size-fd: characterise
	$(PYTHON) -m sizer.size_fd --fits build/sizer/fits.json --out build/sizer/ota_fd_sizes.toml
	cp build/sizer/ota_fd_sizes.toml sizer/ota_fd_sizes.toml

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
	$(SIGNOFF) sim signoff/biquad_fd.toml $(FD_BENCHES) --corner tt -j $(JOBS)

test: pytest rules signoff pending

pytest: venv
	$(PYTHON) -m pytest -q tests

# Both sizers' results are rebuilt side by side while the other configurations run, so that signoff compares them
# with the committed copies. The two filters' runs then share the machine with more workers than cores, because
# each run's last whole-filter benches would otherwise leave cores idle.
signoff: characterise layout
	@echo "make: rebuilding both sizers' results in the background"
	@( $(ONE_THREAD) $(PYTHON) -m sizer.size --fits build/sizer/fits.json --out build/sizer/ota_sizes.toml > build/sizer/size.log 2>&1 & single=$$!; \
	   $(ONE_THREAD) $(PYTHON) -m sizer.size_fd --fits build/sizer/fits.json --out build/sizer/ota_fd_sizes.toml > build/sizer/size_fd.log 2>&1 & fd=$$!; \
	   wait $$single; single_status=$$?; wait $$fd; fd_status=$$?; \
	   [ $$single_status -eq 0 ] && [ $$fd_status -eq 0 ] ) & sizers=$$!; \
	for config in $(filter-out signoff/biquad.toml signoff/biquad_fd.toml,$(CONFIGS)); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config -j $(FD_JOBS) || { wait $$sizers; exit 1; }; \
	done; \
	wait $$sizers; sizers_status=$$?; \
	tail -n 3 build/sizer/size.log build/sizer/size_fd.log; \
	[ $$sizers_status -eq 0 ] || { echo "make: a sizer failed" >&2; exit 1; }
	@echo "make: signoff run on signoff/biquad.toml and signoff/biquad_fd.toml side by side"
	@( set -o pipefail; $(SIGNOFF) run signoff/biquad.toml -j $(SINGLE_JOBS) 2>&1 | sed -u 's/^/[biquad] /' ) & single=$$!; \
	( set -o pipefail; $(SIGNOFF) run signoff/biquad_fd.toml -j $(FD_JOBS) 2>&1 | sed -u 's/^/[biquad_fd] /' ) & fd=$$!; \
	wait $$single; single_status=$$?; wait $$fd; fd_status=$$?; \
	[ $$single_status -eq 0 ] && [ $$fd_status -eq 0 ] || { echo "make: a sign-off run failed" >&2; exit 1; }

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
