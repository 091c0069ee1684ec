# =============================================================================
# flow.mk  Controller through the stock OpenROAD flow
# =============================================================================
.PHONY: flow test-flow

# Routed controller in build/flow/orfs, with its violations and slack
flow:
	bash flow/run_flow.sh

test-flow:
	python3 tests/flow/test_figures.py
