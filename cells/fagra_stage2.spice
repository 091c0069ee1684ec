* =============================================================================
* fagra_stage2.spice  Two-transistor reference on VO
* =============================================================================
.subckt fagra_stage2 vo vss2 vref vss

XLV  vo    vref  vref  vss  sg13_lv_nmos w=150u  l=10u ng=6   $ zero-Vgs, 1.4 nA at ss, 0 C
XHV  vref  vref  vss2  vss  sg13_hv_nmos w=70u   l=10u ng=7   $ W/L ratio for zero TC

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
XWVR  vref     vss  cparasitic c=10f                          $ to the load and the mux

.ends fagra_stage2
