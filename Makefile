# =============================================================================
# Makefile  Fagra views, tests and sign-off
# =============================================================================
SHELL  := /bin/bash
CONFIG := signoff/fagra.toml
.DEFAULT_GOAL := all

include tests/ctrl/ctrl.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk

.PHONY: all sim build test test-own signoff results plots crossings top-mismatch rules clean

# -----------------------------------------------------------------------------
# Whole circuit at typical
# -----------------------------------------------------------------------------
all: sim

# The top bench prints every figure on one line; the three below are VREF,
# VO and the main supply current with test mode off.
sim: build
	set -o pipefail; signoff sim $(CONFIG) top --corner typ --out build/signoff/sim | tee build/sim.log
	@grep -o 'vref_v=[^,]*, vo_v=[^,]*, idd_na=[^,]*' build/sim.log \
	  | awk -F'[=,]' '{ printf "VREF %s V, VO %s V, supply current %s nA (typical, schematic)\n", $$2, $$4, $$6 }' \
	  | grep . || { echo "sim: the top bench printed no VREF, VO or supply current" >&2; exit 1; }

# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------
build: ctrl-vvp gds

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test-own: build ctrl-cosim rules
	bash tests/run_all.sh

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	@echo "Open items, signoff/pending:"
	@cat signoff/pending

# README results and datasheet characteristics from one whole run: RUN names
# it, SPEC is its spec folder
SPEC ?= build/signoff/fagra/spec
results:
	python3 doc/results_table.py "$(RUN)" $(SPEC)/table.md
	python3 doc/characteristics.py "$(RUN)" $(SPEC)/values.csv

test: test-own signoff

# -----------------------------------------------------------------------------
# Outside CI
# -----------------------------------------------------------------------------
# Every block's shortest bench, every start-up ramp and dip, and the top
# bench at the twelve crossings; rewrites doc/crossings_table.rst
crossings: build
	python3 crossings/run.py --jobs $(or $(JOBS),8)

# The whole circuit over ten fixed-seed mismatch samples at typical
top-mismatch: build
	set -o pipefail; signoff sim $(CONFIG) top --corner typ --samples 10 --out build/top_mismatch | tee build/top_mismatch.log

# Datasheet curves from the records of the whole run in SPEC
plots:
	test -x build/plotenv/bin/python || { python3 -m venv build/plotenv && build/plotenv/bin/pip install -q matplotlib; }
	build/plotenv/bin/python doc/plots.py $(SPEC)

# Latch-up, wide-metal spacing and matched groups on the drawn core
rules: gds
	$(PYTHON_EXE) layout/check_rules.py build/gds/fagra_core.gds --cell fagra_core
	$(PYTHON_EXE) layout/check_matching.py build/gds/fagra_core.gds --cell fagra_core --strict

clean:
	rm -rf build
