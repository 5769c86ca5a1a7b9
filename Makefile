# HARLO: make builds every layout and netlist, make test checks and signs off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CONFIGS := signoff/harlo.toml signoff/hvamp.toml
PENDING := signoff/pending
HARLO_SOURCES := $(shell find harlo -name '*.py')

.PHONY: all setup gds test pytest signoff matching hvamp-hand loop-hand psrr-hand soa-hand ring-check pending study plots clean

all: gds

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(BUILD)/backend.txt

# the cells are rebuilt when a library source is newer than backend.txt,
# which harlo.build writes last, so a build that stops part-way is redone
$(BUILD)/backend.txt: $(VENV)/.done $(HARLO_SOURCES)
	$(PY) -m harlo.build --out $(BUILD)

test: pytest signoff matching hvamp-hand loop-hand psrr-hand soa-hand

pytest: gds
	$(PY) -m pytest -q tests

# signoff exits non-zero on FAIL and ERROR; OPEN means every failure is listed in signoff/pending
signoff: gds
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the mismatch samples that signoff run leaves for the matching bench, each
# sigma against its Pelgrom estimate; run after signoff
matching:
	$(PY) -m harlo.checks.matching $(BUILD)/signoff/harlo/spec/match

# hvamp's hand calculation against the dc bench at tt and over the mismatch
# samples that signoff run leaves; run after signoff
hvamp-hand:
	$(PY) -m blocks.hvamp.checks.dc_hand $(BUILD)/signoff/hvamp/spec/dc

# hvamp's small-signal model against the loop bench at tt and VOUT = 4.75 V;
# run after signoff
loop-hand:
	$(PY) -m blocks.hvamp.checks.loop_hand $(BUILD)/signoff/hvamp/spec/loop

# hvamp's 2 MHz VDDHV rejection from the mirror gate's lag against the psrr
# bench at tt, VOUT = 4.75 V and 9.0 V; run after signoff
psrr-hand:
	$(PY) -m blocks.hvamp.checks.psrr_hand $(BUILD)/signoff/hvamp/spec/psrr

# the drops across hvamp's output cascodes MNC2 and MP2 from the sizing code
# against the SOA check's dc run at tt; run after signoff
soa-hand:
	$(PY) -m blocks.hvamp.checks.soa_hand $(BUILD)/signoff/hvamp/spec/soa/tt

# the step and start-up plots of doc/hvamp.rst from the waveforms that
# signoff run leaves; run after signoff, outside CI
plots:
	$(PY) doc/hvamp_plots.py $(BUILD)/signoff/hvamp/spec

# the ring check on every built GDS; run make first
ring-check:
	@status=0; for gds in $(BUILD)/gds/*.gds; do \
		$(PY) -m harlo.checks.rings $$gds || status=1; \
	done; exit $$status

# runs kept outside CI: the source-column extraction study of the 20/4 nfet,
# the loop bench against the Miller capacitance, and the 2 MHz VDDHV
# rejection against the mirror-gate bypass
study: gds
	PYTHON=$(PY) sh studies/source_columns/run.sh .
	$(PY) studies/hvamp_cc/run.py .
	$(PY) studies/hvamp_psrr_2meg/run.py .
	$(PY) studies/hvamp_crossings/run.py .

# the open items without comments and blank lines; 'none' when the list is empty
pending:
	@awk '!/^[[:space:]]*(#|$$)/ { print; count++ } END { if (!count) print "none" }' $(PENDING)

clean:
	rm -rf $(BUILD)
