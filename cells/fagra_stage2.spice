* =============================================================================
* fagra_stage2.spice  Two-transistor reference on VO
* =============================================================================
.subckt fagra_stage2 vo vss2 vref vss

XLV  vo    vref  vref  vss  sg13_lv_nmos w=150u  l=10u ng=6   $ zero-Vgs in 25u fingers, 1.4 nA at ss, 0 C
XHV  vref  vref  vss2  vss  sg13_hv_nmos w=70.02u l=10u ng=6  $ W/L ratio for zero TC, 11.67u fingers shared with stage 1

.ends fagra_stage2
