# =============================================================================
# corner_timing.tcl  Worst slacks of the routed controller, one corner
# =============================================================================
read_liberty $::env(CORNER_LIB)
read_db      $::env(FINAL_DIR)/6_final.odb
read_sdc     $::env(FINAL_DIR)/6_final.sdc
read_spef    $::env(FINAL_DIR)/6_final.spef

# An unclocked or unconstrained pin would drop out of the worst slack.
if {![check_setup -verbose]} {
    puts "timing constraints incomplete"
    exit 1
}

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
