# insdbl: build, run and test. Everything built lands under build/ (not committed).
#   make doubler   the main job: the whole macro at the typical corner, its figures printed
#   make test      the tests: the extractor's known-answer tests, then `signoff run` on every configuration
#                  in signoff/, then signoff/pending and the wall time
# Both set up what they need first (a Python venv with numpy and pytest, the self-test logic for Icarus).

SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# Yosys's abc hangs where TMPDIR is long (known trap); keep it short for every tool.
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl doubler test pytest signoff blocks tables coldstart clean

all: rtl

setup: $(VENV)/.done rtl

$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest
	touch $@

# The self-test logic compiled for Icarus; benches/selftest.sp loads it into ngspice's d_cosim.
rtl: build/rtl/selftest.vvp

build/rtl/selftest.vvp: rtl/selftest.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ rtl/selftest.sv

# The main job: the doubler at typical over the four input extremes (no mismatch draws).
doubler: setup
	signoff sim signoff/insdbl.toml doubler --corner tt --samples 0

test: setup
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending; \
	echo "== CI wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

pytest: setup
	python3 -m pytest -q tests

signoff: setup
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

# Block benches at the extreme corners (their figures are in doc/review.md).
blocks: setup
	for b in comparator squarer div8; do for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/insdbl.toml $$b --corner $$c --out build/signoff/blocks.$$b.$$c | head -n 1; done; done

# The sizing tables (scripts/tables/*.csv) from ngspice sweeps on the kit.
tables: setup
	python3 scripts/gmid_table.py
	python3 scripts/inv_table.py
	python3 scripts/centred_table.py

clean:
	rm -rf build

# DR-7: the cold-start run against the doubler bench at typical (0.3 Vpp, 0.66 GHz).
coldstart: setup
	signoff sim signoff/insdbl.toml coldstart --corner tt --at vin_pp=0.3 --out build/signoff/coldstart
