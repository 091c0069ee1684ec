# =============================================================================
# Makefile  Fagra views, tests and sign-off
# =============================================================================
SHELL  := /bin/bash
CONFIG := signoff/fagra.toml

include tests/ctrl/ctrl.mk

.PHONY: all sim build test test-own signoff clean

# -----------------------------------------------------------------------------
# Whole circuit at typical
# -----------------------------------------------------------------------------
all: sim

sim: build
	signoff sim $(CONFIG) top --corner typ

# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------
build: ctrl-vvp

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test-own: build
	bash tests/run_all.sh

signoff: build
	signoff run $(CONFIG)

test: test-own signoff

clean:
	rm -rf build
