# =============================================================================
# ctrl.mk  Controller build, logic benches and co-simulation
# =============================================================================
# Include from the top Makefile, or run as make -f tests/ctrl/ctrl.mk TARGET.

CTRL_DIR   := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT  := $(abspath $(CTRL_DIR)/../..)
CTRL_BUILD ?= $(CTRL_ROOT)/build/ctrl
CTRL_RUN   ?= $(CTRL_BUILD)/cosim

.PHONY: ctrl-vvp ctrl-test ctrl-logic ctrl-cosim

ctrl-vvp: $(CTRL_ROOT)/build/ctrl/fagra_ctrl.vvp

$(CTRL_ROOT)/build/ctrl/fagra_ctrl.vvp: $(CTRL_ROOT)/rtl/fagra_ctrl.sv $(CTRL_DIR)/build.sh
	bash $(CTRL_DIR)/build.sh $@

ctrl-test:
	CTRL_BUILD=$(CTRL_BUILD) bash $(CTRL_DIR)/run_tests.sh

# The sign-off logic bench, run by hand into build/logic
ctrl-logic:
	bash $(CTRL_ROOT)/tb/run_logic.sh

ctrl-cosim: ctrl-vvp
	bash $(CTRL_DIR)/run_cosim.sh $(CTRL_RUN)
