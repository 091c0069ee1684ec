# =============================================================================
# fagra_ctrl.sdc  Test clock, tester inputs and enable outputs
# =============================================================================
current_design fagra_ctrl

# -----------------------------------------------------------------------------
# Test clock
# -----------------------------------------------------------------------------
# TCK runs at 100 kHz, as in the top and co-simulation benches.
set clk_period 10000.0
create_clock -name tck -period $clk_period [get_ports clk]

# -----------------------------------------------------------------------------
# Tester inputs
# -----------------------------------------------------------------------------
# TM and RST_N move while TCK is low, so they are launched from its falling
# edge. The late bound of 2 us leaves the 3 us of set-up that the top bench
# gives TM. The benches' 5 ns edges exceed the Liberty's 2.5 ns limit, so
# every input is taken as driven by a kit buffer on the 1.2 V logic supply.
set tester_inputs [get_ports {tm rst_n}]
set_input_delay -clock tck -clock_fall -max 2000.0 $tester_inputs
set_input_delay -clock tck -clock_fall -min 0.0    $tester_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# -----------------------------------------------------------------------------
# Enable outputs
# -----------------------------------------------------------------------------
# Each enable drives a kit buffer (2.4 fF at most, 5 fF with its wire) and
# then a level shifter, whose bench holds its delay under 1 us. Settling 1 us
# ahead of the next rising edge keeps the break-before-make steps a whole
# cycle apart.
set_output_delay -clock tck -max 1000.0 [all_outputs]
set_output_delay -clock tck -min 0.0    [all_outputs]
set_load 0.005 [all_outputs]

# -----------------------------------------------------------------------------
# Derating
# -----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
