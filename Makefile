# dufclassedrive: tests, simulations and sign-off

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: test pytest signoff sim venv clean

test: pytest signoff

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

pytest: venv
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on FAIL and ERROR; OPEN means every failure is on signoff/pending
signoff: venv layout merged
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

.PHONY: layout
layout:
	mkdir -p build/layout
	rm -f build/layout/output_stage.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/output_stage.tcl </dev/null
	test -s build/layout/output_stage.gds

# the output stage with parallel fingers merged, which the models configuration simulates
.PHONY: merged
merged: venv layout
	rm -rf build/merged
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_merged.tcl </dev/null
	$(PYTHON) -m classe.extraction build/merged/fingers.spice build/merged/magic_merged.spice \
		circuits/output_stage.spice build/merged/output_stage.spice

# the output stage with wiring resistance against capacitance only, outside CI (doc/wiring_resistance.md)
.PHONY: rc
rc: venv layout
	@rm -rf build/rc; status=0; \
	signoff sim benches/rc.toml switch drive --corner tt,ss_hot --samples 0 -j $(JOBS) --out build/rc/rc || status=$$?; \
	signoff sim benches/rc.toml switch drive --corner tt,ss_hot --samples 0 -j $(JOBS) -D parasitics=c --out build/rc/c || status=$$?; \
	$(PYTHON) -m classe.wiring build/rc/rc build/rc/c || status=$$?; \
	exit $$status

# each block's shortest bench once at the crossings of the ranges, outside CI (doc/corner_crossings.md)
CROSSINGS := ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_low,sf,fs,ff_passives_high,ss_passives_low
.PHONY: crossings
crossings: venv merged
	signoff sim benches/crossings.toml startup loop reference_startup reference_loop detect rest drive modes pa \
		--corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings

# the pa bench at tt on the drawn and extracted output stage; the exit status is signoff sim's, and the last line
# counts the rows that missed or gave no value
sim: venv merged
	@mkdir -p build/sim; rm -f build/sim/pa.status
	@{ signoff sim signoff/dufclassedrive.toml pa --corner tt -j $(JOBS) --out build/sim/pa; echo $$? > build/sim/pa.status; } 2>&1 | tee build/sim/pa.log
	@status=$$(cat build/sim/pa.status); \
	echo "waveforms (pa.txt), deck and log: build/sim/pa/spec/pa/tt"; \
	if [ "$$status" -ne 0 ]; then \
		missed=$$(grep -c '^row [^,]*, missed' build/sim/pa.log); \
		unmeasured=$$(grep -c '^row [^,]*, not measured' build/sim/pa.log); \
		if [ $$missed -eq 0 ] && [ $$unmeasured -eq 0 ]; then \
			echo "make sim: signoff sim exited with status $$status before judging any row (build/sim/pa.log)"; \
		else \
			echo "make sim: signoff sim exited with status $$status: $$missed rows missed their limits and $$unmeasured gave no value at tt, each row's line above says why"; \
		fi; \
	fi; \
	exit $$status

# model sweeps at tt, outside CI; every run, failed or not, is recorded in doc/sweeps/runs.md
.PHONY: sweeps
sweeps: venv merged
	@mkdir -p doc/sweeps; rm -rf build/sweeps; status=0; \
	signoff sim benches/sweeps.toml sweeps --corner tt --samples 0 -j 1 --out build/sweeps || status=$$?; \
	if [ $$status -eq 0 ]; then cp build/sweeps/spec/sweeps/tt/vdrain.csv build/sweeps/spec/sweeps/tt/duty.csv build/sweeps/spec/sweeps/tt/shunt.csv doc/sweeps/ || status=$$?; fi; \
	echo "| $$(date -u +%Y-%m-%d) | $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits benches classe layout || echo ' with local changes') | $$( [ $$status -eq 0 ] && echo 'passed, CSV files renewed' || echo "failed with exit $$status, CSV files kept") |" >> doc/sweeps/runs.md; \
	exit $$status

# the datasheet figures in doc/, from the last signoff run in build/signoff and the sweep in doc/sweeps
.PHONY: plots
plots: venv
	$(PYTHON) doc/plot_datasheet.py

clean:
	rm -rf build
