# HARLO: make builds every layout and netlist, make test checks and signs off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIGS := signoff/harlo.toml signoff/hvamp.toml

.PHONY: all setup gds test pytest signoff ring-check clean

all: gds

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: setup
	$(PY) -m harlo.build --out $(BUILD)

test: pytest signoff

pytest: gds
	$(PY) -m pytest -q tests

# signoff exits non-zero on FAIL and ERROR; OPEN means every failure is listed in signoff/pending
signoff: gds
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

ring-check: gds
	@status=0; for gds in $(BUILD)/gds/*.gds; do \
		$(PY) -m harlo.checks.rings $$gds || status=1; \
	done; exit $$status

clean:
	rm -rf $(BUILD)
