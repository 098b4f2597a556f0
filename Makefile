# logsize-biquad
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ota_ac ota_offset ota_noise filter_dc filter_tone settle loop

.PHONY: all size characterise benches test pytest signoff pending clean

all: size benches

# Device fits and the sizer's result
characterise:
	$(PYTHON) -m sizer.characterise --out build/sizer

size: characterise
	$(PYTHON) -m sizer.size --fits build/sizer/fits.json --out build/sizer/ota_sizes.toml
	cp build/sizer/ota_sizes.toml sizer/ota_sizes.toml

# Typical-corner benches, one after another
benches:
	@for bench in $(BENCHES); do \
	  echo "make: bench $$bench at tt"; \
	  $(SIGNOFF) sim signoff/biquad.toml $$bench --corner tt || exit 1; \
	done

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The sizer's result is rebuilt first, so that signoff compares it with the committed copy
signoff: characterise
	$(PYTHON) -m sizer.size --fits build/sizer/fits.json --out build/sizer/ota_sizes.toml
	@for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "make: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
