# =============================================================================
# Makefile  Fagra views, tests and sign-off
# =============================================================================
SHELL  := /bin/bash
CONFIG := signoff/fagra.toml
.DEFAULT_GOAL := all

# Machine tools, as in .ci/run
export PDK_ROOT   := $(or $(PDK_ROOT),/opt/pdk)
export FLOW_HOME  := $(or $(FLOW_HOME),/opt/orfs/flow)
export PYTHON_EXE := $(or $(PYTHON_EXE),/opt/eda/bin/python3)

include tests/ctrl/ctrl.mk
include layout/layout.mk
include flow/flow.mk
include model/model.mk

.PHONY: all sim build test test-own signoff results plots crossings top-mismatch rules clean

# -----------------------------------------------------------------------------
# Whole circuit at typical
# -----------------------------------------------------------------------------
all: sim

# signoff sim cuts its printed line short, so VREF, VO and the main supply
# current are read from the run's values table.
sim: build
	set -o pipefail; signoff sim $(CONFIG) top --corner typ --out build/signoff/sim | tee build/sim.log
	@python3 benches/top_figures.py build/signoff/sim/spec/values.csv --config $(CONFIG)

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
# crossings/crossings.toml run whole at the twelve crossings, then
# doc/crossings_table.rst from its spec folder. The table is written after a
# failed run too, and make then stops with signoff's status.
CROSSINGS := build/signoff/crossings
crossings: build
	signoff run crossings/crossings.toml -j $(or $(JOBS),8) --out $(CROSSINGS); status=$$?; \
	  python3 doc/crossings_table.py "$(or $(RUN),$$(date +%F) on commit $$(git rev-parse --short HEAD))" \
	    $(CROSSINGS)/spec && exit $$status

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
