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
signoff: venv
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config || exit 1; \
	done

sim: venv
	signoff sim signoff/dufclassedrive.toml pa --corner tt --out build/sim/pa

clean:
	rm -rf build
