# insdbl: build, run and test. Everything built lands under build/ (not committed).
#   make doubler   the main job: the whole macro at the typical corner, its figures printed
#   make test      the tests: the extractor's known-answer tests, then the drawn core and `signoff run` on
#                  every configuration in signoff/, then signoff/pending and the wall time
# Both set up what they need first (a Python venv with numpy and pytest, the self-test logic for Icarus).

SHELL := /bin/bash
PYTHON ?= python3
IVERILOG ?= iverilog
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# Yosys's abc hangs where TMPDIR is long (known trap); keep it short for every tool.
export TMPDIR := /tmp

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup rtl timeout doubler test pytest signoff blocks tables coldstart clean layout extracted records flow logic

all: rtl

setup: $(VENV)/.done rtl

$(VENV)/.done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check numpy pytest gdstk
	touch $@

# The self-test logic compiled for Icarus; benches/selftest.sp loads it into ngspice's d_cosim.
rtl: build/rtl/selftest.vvp

build/rtl/selftest.vvp: rtl/selftest.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ rtl/selftest.sv

# The self-test's timeout edge at each phase of test_en against tck, in Icarus (fails unless every phase
# latches done with fail on the 8th tck edge).
timeout: build/rtl/selftest_timeout.vvp
	vvp -n build/rtl/selftest_timeout.vvp

build/rtl/selftest_timeout.vvp: rtl/selftest.sv tests/selftest_timeout_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s selftest_timeout_tb -o $@ rtl/selftest.sv tests/selftest_timeout_tb.sv

# The self-test logic's bench around the model and its reset test, in Icarus (seconds; build/logic).
logic:
	bash rtl/logic_bench.sh

# The drawn core: build/gds/insdbl_core.gds from layout/insdbl_core.py, its resistors and MIM capacitors drawn
# by Magic's kit procedures (cached in build/layout).
layout: setup
	python3 layout/insdbl_core.py

# The drawn core as Magic extracts it (build/extracted/insdbl_core.spice, through `signoff extract`; with
# core_netlist empty the configuration names no netlist of its own), and the same netlist with each
# transistor's parallel fingers as one device with m copies, which every bench simulates (signoff/*.toml;
# scripts/merge_fingers.py says what it keeps).
extracted: layout
	signoff extract -D core_netlist= signoff/insdbl_core.toml insdbl_core
	python3 scripts/merge_fingers.py build/extracted/insdbl_core.spice build/extracted/insdbl_core_merged.spice

# The main job: the doubler at typical over the four input extremes (no mismatch draws).
doubler: setup extracted
	signoff sim signoff/insdbl.toml doubler --corner tt --samples 0

test: setup
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "== signoff/pending (what is not met or not built yet)"; cat signoff/pending; \
	echo "== simulation time by bench (ngspice, one core a run)"; python3 scripts/ci_times.py build/signoff --configs $(notdir $(basename $(CONFIGS))) || status=1; \
	echo "== CI wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# The known-answer tests, and the drawn core's implant enclosure (tests/test_implant_enclosure.py).
pytest: setup layout
	python3 -m pytest -q tests

signoff: setup extracted
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; exit $$status

# Block benches at the extreme corners (their figures are in doc/design_review.rst).
blocks: setup extracted
	for b in comparator squarer div8; do for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/insdbl.toml $$b --corner $$c --out build/signoff/blocks.$$b.$$c | head -n 1; done; done

# The sizing tables (scripts/tables/*.csv) from ngspice sweeps on the kit.
tables: setup
	python3 scripts/gmid_table.py
	python3 scripts/inv_table.py
	python3 scripts/centred_table.py
	python3 scripts/direct_table.py

clean:
	rm -rf build

# The self-test logic through the stock OpenROAD flow to GDS, timed alone at the slow and the fast corner
# (flow/run.sh; a few minutes on two cores).
flow:
	NUM_CORES=2 flow/run.sh build/flow

# DR-7: the cold start (800 ns, its own two-window check) against the doubler bench at 0.3 Vpp and 0.66 GHz at
# each corner, their figures side by side in doc/coldstart.md (failures too). Outside CI.
COLDSTART_CORNERS ?= tt,ss_cold,ff_hot
COLDSTART_RECORD ?= doc/coldstart.md
COLDSTART_OUT ?= build/signoff/coldstart
coldstart: setup extracted
	python3 scripts/coldstart_compare.py --corners $(COLDSTART_CORNERS) --jobs 2 \
	  --out $(COLDSTART_OUT) --record $(COLDSTART_RECORD)

# The model's records outside CI: the model_sweep bench at each corner (settled block runs of the extracted
# core, then the model over 0.54 to 0.66 GHz in 5 MHz steps), then doc/model-records.md and its plots
# (model/records.py, with matplotlib in the venv). Failures are recorded there too.
records: setup extracted
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check matplotlib
	set -o pipefail; for c in tt ss_cold ff_hot; do \
	  signoff sim signoff/insdbl.toml model_sweep --corner $$c --out build/signoff/records/$$c | tail -n 2 || exit 1; done
	python3 model/records.py build/signoff/records --doc doc
