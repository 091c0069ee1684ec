* =============================================================================
* fagra_core.spice  Drawn core: stage 1, kick and stage 2
* =============================================================================
.include fagra_stage1.spice
.include fagra_kick.spice
.include fagra_stage2.spice

.subckt fagra_core vdd vss vss2 vo vref vbp loop_out loop_in

X1   vdd vss vo vbp kick loop_out loop_in  fagra_stage1
X2   vdd vss vbp kick vo                    fagra_kick
X3   vo vss2 vref vss                       fagra_stage2

.ends fagra_core
