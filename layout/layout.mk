# =============================================================================
# layout.mk  Drawn core GDS and its picture
# =============================================================================
CORE_GDS := build/gds/fagra_core.gds
CORE_PNG := layout/fagra_core.png

.PHONY: gds png

# -----------------------------------------------------------------------------
# GDS
# -----------------------------------------------------------------------------
gds:
	$(PYTHON_EXE) layout/fagra_core.py $(CORE_GDS)

# -----------------------------------------------------------------------------
# Picture
# -----------------------------------------------------------------------------
png: gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/fagra_core.py -rd gds=$(CORE_GDS) -rd png=$(CORE_PNG)
