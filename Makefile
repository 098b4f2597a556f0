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
# Both filters' sign-offs run side by side with about half the cores each and one worker more, so that neither
# leaves a core idle while its last long runs finish
SINGLE_JOBS ?= $(shell n=$(JOBS); echo $$(( n / 2 + 1 )))
FD_JOBS ?= $(shell n=$(JOBS); echo $$(( n / 2 + 1 )))

.PHONY: all venv size size-fd characterise layout layout-plot rules reduced benches test pytest signoff pending \
        crossings mismatch model-sweep sizer-compare datasheet reduced-compare offset-pool clean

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

# Both OTA cores' layouts, their pictures and the project's own rule measurement
layout:
	$(MAGIC) layout/ota.tcl
	$(MAGIC) layout/ota_fd.tcl

layout-plot: layout venv
	$(PYTHON) layout/plot.py

rules: layout venv
	$(PYTHON) layout/rules.py build/layout/ota.gds
	$(PYTHON) layout/rules.py build/layout/ota_fd.gds

# Reduced extraction that the whole-filter runs simulate. Each device whose per-instance length draw sets
# the offset keeps its fingers in several instances (doc/layout.rst, Reduced extraction).
REDUCE_INSTANCES := --instances inp=3 --instances inn=3 --instances mirror=3 --instances vbp=4
FD_REDUCE_INSTANCES := --instances inp=9 --instances inn=9 --instances vbp=6 --instances ctrl=3
reduced: layout venv
	$(SIGNOFF) extract signoff/ota.toml ota
	$(SIGNOFF) extract signoff/ota_fd.toml ota_fd
	@mkdir -p build/reduced
	$(PYTHON) layout/reduce.py build/extracted/ota.spice --out build/reduced/ota.spice $(REDUCE_INSTANCES)
	$(PYTHON) layout/reduce.py build/extracted/ota_fd.spice --out build/reduced/ota_fd.spice $(FD_REDUCE_INSTANCES)

# Typical-corner benches, run side by side
benches: reduced
	$(SIGNOFF) sim signoff/biquad.toml $(BENCHES) --corner tt -j $(JOBS)
	$(SIGNOFF) sim signoff/biquad_fd.toml $(FD_BENCHES) --corner tt -j $(JOBS)

test: pytest rules signoff run-times pending

pytest: venv
	$(PYTHON) -m pytest -q tests

# Both sizers' results are rebuilt side by side while the other configurations run, so that signoff compares them
# with the committed copies. The two filters' runs then share the machine with more workers than cores, because
# each run's last whole-filter benches would otherwise leave cores idle.
signoff: characterise reduced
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

# Each block's shortest bench, and the DC gain from power-up, at the crossings of the specification's ranges, for both
# products (outside CI). The fully differential benches simulate the netlists that signoff/biquad_fd.toml names, and
# the two whose figures follow the input common mode run again with it 0.25 V above and below vcm. A missed row
# makes signoff exit 1, so every run is made before the target fails.
CROSSINGS := ff_hot_low,ss_hot_bcs,ff_cold_wcs
crossings: reduced
	@status=0; \
	for run in "benches/crossings.toml ota_ac settle clkgen loop --out build/signoff/crossings" \
	           "benches/crossings.toml filter_dc --out build/signoff/crossings_filter_dc" \
	           "benches/crossings_fd.toml ota_fd_ac settle_fd clkgen_fd loop_fd filter_fd_dc --out build/signoff/crossings_fd" \
	           "benches/crossings_fd.toml ota_fd_ac settle_fd --at input_cm=0.25,-0.25 --out build/signoff/crossings_fd_input_cm"; do \
	  echo "make: $(SIGNOFF) sim $$run -j $(JOBS) --corner $(CROSSINGS)"; \
	  $(SIGNOFF) sim $$run -j $(JOBS) --corner $(CROSSINGS) || { echo "make: exit $$?: $(SIGNOFF) sim $$run"; status=1; }; \
	done; \
	[ $$status -eq 0 ] || { echo "make: a crossing run missed a row or failed" >&2; exit 1; }

# DC gain over 10 fixed-seed mismatch samples at tt for both products, beside the charge model's spread (outside CI)
mismatch: reduced
	@status=0; \
	for run in "benches/mismatch.toml filter_dc --out build/signoff/mismatch" \
	           "benches/mismatch_fd.toml filter_fd_dc --out build/signoff/mismatch_fd"; do \
	  echo "make: $(SIGNOFF) sim $$run --corner tt -j $(JOBS)"; \
	  $(SIGNOFF) sim $$run --corner tt -j $(JOBS) || { echo "make: exit $$?: $(SIGNOFF) sim $$run"; status=1; }; \
	done; \
	$(PYTHON) filter/mismatch_spread.py || status=1; \
	[ $$status -eq 0 ] || { echo "make: a mismatch run missed a row or failed" >&2; exit 1; }

# The model's parameters from its bench at every corner, then its long records (outside CI)
model-sweep: reduced
	$(SIGNOFF) sim signoff/biquad.toml model --corner $(CORNERS) -j $(JOBS) --out build/signoff/model_sweep
	@for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  echo "make: model sweep at $$corner"; \
	  $(PYTHON) model/sweep.py --parameters build/signoff/model_sweep/spec/model/$$corner/model_parameters.txt \
	    --bench-log build/signoff/model_sweep/spec/model/$$corner/command.log --label $$corner --out build/model_sweep/$$corner || exit 1; \
	done

# The sizer's predictions beside the last sign-off run and the crossings' OTA benches (outside CI)
sizer-compare: reduced
	$(SIGNOFF) sim benches/crossings.toml ota_ac settle -j $(JOBS) --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/sizer_crossings
	$(PYTHON) -m sizer.compare --run build/signoff/biquad --crossings build/signoff/sizer_crossings

# The datasheet's generated tables and plots, from the last sign-off run and make model-sweep
datasheet: venv
	$(PYTHON) datasheet/tables.py --signoff build/signoff/biquad --run "$(RUN)"
	$(PYTHON) datasheet/plots.py --spec build/signoff/biquad/spec --sweep build/model_sweep --out doc

# The reduced netlist beside Magic's and the schematic: the OTA benches and the tone bench at two corners,
# and the offset pooled over mismatch samples from seeds other than the row's (outside CI)
COMPARE_BENCHES := ota_ac settle filter_tone
COMPARE_SEEDS := 21 31 41 51
COMPARE_SAMPLES := 480
COMPARE := build/reduced_compare
reduced-compare: reduced
	@rm -rf $(COMPARE)
	@echo "make: benches on Magic's netlist, the reduced one and the schematic, side by side"
	@$(SIGNOFF) sim signoff/biquad.toml $(COMPARE_BENCHES) --corner tt,ss_hot -j 2 \
	   -D ota_netlist=build/extracted/ota.spice --out $(COMPARE)/magic > $(COMPARE)-magic.log 2>&1 & magic=$$!; \
	 $(SIGNOFF) sim signoff/biquad.toml $(COMPARE_BENCHES) --corner tt,ss_hot -j 2 \
	   --out $(COMPARE)/reduced > $(COMPARE)-reduced.log 2>&1 & reduced=$$!; \
	 $(SIGNOFF) sim signoff/biquad.toml $(COMPARE_BENCHES) --corner tt,ss_hot -j 2 --schematic \
	   --out $(COMPARE)/schematic > $(COMPARE)-schematic.log 2>&1 & schematic=$$!; \
	 status=0; for job in $$magic $$reduced $$schematic; do wait $$job || status=1; done; \
	 tail -n 3 $(COMPARE)-magic.log $(COMPARE)-reduced.log $(COMPARE)-schematic.log; exit $$status
	@echo "make: offset over $(COMPARE_SAMPLES) samples at each of the seeds $(COMPARE_SEEDS), on both netlists"
	@for seed in $(COMPARE_SEEDS); do \
	   echo "$(SIGNOFF) sim signoff/biquad.toml ota_offset --corner tt -j 1 --samples $(COMPARE_SAMPLES) --seed $$seed -D ota_netlist=build/extracted/ota.spice --out $(COMPARE)/offset_magic_$$seed"; \
	   echo "$(SIGNOFF) sim signoff/biquad.toml ota_offset --corner tt -j 1 --samples $(COMPARE_SAMPLES) --seed $$seed --out $(COMPARE)/offset_reduced_$$seed"; \
	 done | xargs -P $(JOBS) -I{} sh -c '{} > /dev/null 2>&1 || { echo "make: failed: {}" >&2; exit 255; }'
	$(PYTHON) layout/length_sensitivity.py build/extracted/ota.spice $(REDUCE_INSTANCES) --doc doc/verification.rst
	$(PYTHON) layout/reduced_compare.py --magic $(COMPARE)/magic --reduced $(COMPARE)/reduced \
	  --schematic $(COMPARE)/schematic --offset-magic $(COMPARE)/offset_magic_* \
	  --offset-reduced $(COMPARE)/offset_reduced_* --doc doc/verification.rst

# Both OTA cores' offset sigma at tt pooled over sets of mismatch samples from seeds other than the rows', on the
# schematic, and each offset row on its own seeds, for the sizers' offset calibration (outside CI). A set whose
# sigma exceeds the row's limit makes signoff exit 1, so exit 1 goes on to the reader, which checks every sample.
OFFSET_POOL := build/offset_pool
OFFSET_POOL_SAMPLES := 40
OFFSET_POOL_SINGLE_ENDED_SEEDS := 101 102 103
OFFSET_POOL_FULLY_DIFFERENTIAL_SEEDS := 201 202 203 204 205 206
offset-pool: reduced
	@rm -rf $(OFFSET_POOL)
	@mkdir -p $(OFFSET_POOL)/single_ended $(OFFSET_POOL)/fully_differential
	@echo "make: offset over $(OFFSET_POOL_SAMPLES) samples at each seed on the schematic, and each row on its own seeds"
	@{ out=$(OFFSET_POOL)/fully_differential/row; \
	   echo "$(SIGNOFF) sim signoff/biquad_fd.toml ota_fd_offset --corner tt -j 1 --out $$out > $$out.log 2>&1"; \
	   for seed in $(OFFSET_POOL_FULLY_DIFFERENTIAL_SEEDS); do out=$(OFFSET_POOL)/fully_differential/seed_$$seed; \
	     echo "$(SIGNOFF) sim signoff/biquad_fd.toml ota_fd_offset --corner tt --schematic -j 1 --samples $(OFFSET_POOL_SAMPLES) --seed $$seed --out $$out > $$out.log 2>&1"; \
	   done; \
	   out=$(OFFSET_POOL)/single_ended/row; \
	   echo "$(SIGNOFF) sim signoff/biquad.toml ota_offset --corner tt -j 1 --out $$out > $$out.log 2>&1"; \
	   for seed in $(OFFSET_POOL_SINGLE_ENDED_SEEDS); do out=$(OFFSET_POOL)/single_ended/seed_$$seed; \
	     echo "$(SIGNOFF) sim signoff/biquad.toml ota_offset --corner tt --schematic -j 1 --samples $(OFFSET_POOL_SAMPLES) --seed $$seed --out $$out > $$out.log 2>&1"; \
	   done; } | xargs -P $(JOBS) -I{} sh -c '{}; status=$$?; \
	     if [ $$status -gt 1 ]; then echo "make: failed: {}" >&2; exit 255; fi; \
	     if [ $$status -eq 1 ]; then echo "make: exit 1, a missed row or a failed run: {}"; fi; exit 0'
	$(PYTHON) -m sizer.offset_pool --samples $(OFFSET_POOL_SAMPLES) \
	  --single-ended $(addprefix $(OFFSET_POOL)/single_ended/seed_,$(OFFSET_POOL_SINGLE_ENDED_SEEDS)) \
	  --single-ended-row $(OFFSET_POOL)/single_ended/row \
	  --fully-differential $(addprefix $(OFFSET_POOL)/fully_differential/seed_,$(OFFSET_POOL_FULLY_DIFFERENTIAL_SEEDS)) \
	  --fully-differential-row $(OFFSET_POOL)/fully_differential/row \
	  --out sizer/offset_pool.toml --doc doc/verification.rst

# Each bench's ngspice time at each corner in every configuration's last sign-off run, for CI's log.
# A missing run folder or a bench with no time fails.
.PHONY: run-times
run-times: venv
	$(PYTHON) datasheet/run_times.py --configurations $(CONFIGS)

pending:
	@echo "make: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
