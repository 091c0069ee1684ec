# =============================================================================
# model.mk  Real-number model: parameters, checks and long records
# =============================================================================
# Include from the top Makefile, or run as make -f model/model.mk TARGET.

MODEL_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL_CONFIG ?= $(or $(CONFIG),signoff/fagra.toml)
MODEL_BUILD  ?= $(MODEL_ROOT)/build/model
MODEL_PARAMS := $(MODEL_ROOT)/model/fagra_model_typ.svh

.PHONY: model-params model-lint model-test model-droop model-temperature

# -----------------------------------------------------------------------------
# Committed typical parameters
# -----------------------------------------------------------------------------
# The bench names its parameter file only when every figure came out, so a
# failed run leaves nothing to copy. signoff's own verdict is not the test
# here: a stale committed file misses model_committed_parameters, which is
# what this target mends.
model-params:
	rm -rf $(MODEL_BUILD)/typ
	mkdir -p $(MODEL_BUILD)
	cd $(MODEL_ROOT) && signoff sim $(MODEL_CONFIG) model --corner typ --out $(MODEL_BUILD)/typ \
	  > $(MODEL_BUILD)/typ.log 2>&1; cat $(MODEL_BUILD)/typ.log
	cp $(MODEL_BUILD)/typ/spec/model/typ/fagra_model_typ.svh $(MODEL_PARAMS)

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
model-lint:
	verilator --lint-only -Wall +incdir+$(MODEL_ROOT)/model \
	  -DFAGRA_MODEL_PARAMS='"fagra_model_typ.svh"' $(MODEL_ROOT)/model/fagra_model.sv

model-test:
	bash $(MODEL_ROOT)/tests/model/run_tests.sh

# -----------------------------------------------------------------------------
# Long records, outside CI
# -----------------------------------------------------------------------------
model-droop:
	python3 $(MODEL_ROOT)/benches/model/records.py droop $(MODEL_PARAMS) $(MODEL_BUILD)

model-temperature:
	python3 $(MODEL_ROOT)/benches/model/records.py temperature $(MODEL_PARAMS) $(MODEL_BUILD)
