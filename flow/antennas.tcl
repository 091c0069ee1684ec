# =============================================================================
# antennas.tcl  Antenna check on the routed controller
# =============================================================================
read_db $::env(FINAL_DIR)/6_final.odb
check_antennas
