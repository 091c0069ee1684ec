* =============================================================================
* fagra_lshift.spice  Logic-to-main supply level shifter, low at power-up
* =============================================================================
.subckt fagra_lshift vdd vddl vss in out out_b

* -----------------------------------------------------------------------------
* Input inverter on VDDL
* -----------------------------------------------------------------------------
XIP  in_b  in    vddl  vddl sg13_hv_pmos w=0.3u  l=0.45u        $ hv for pA leakage, drives one gate
XIN  in_b  in    vss   vss  sg13_hv_nmos w=0.3u  l=0.45u        $ hv for pA leakage

* -----------------------------------------------------------------------------
* Latch
* -----------------------------------------------------------------------------
XN1  q_b   in    vss   vss  sg13_hv_nmos w=1u    l=0.45u        $ 6x XP1 at fast, 3.3 V against 1.32 V
XN2  q     in_b  vss   vss  sg13_hv_nmos w=1u    l=0.45u        $ matched to XN1
XP1  q_b   q     vdd   vdd  sg13_hv_pmos w=0.3u  l=2u           $ weak, so XN1 wins with 1.08 V gate drive
XP2  q     q_b   vdd   vdd  sg13_hv_pmos w=0.3u  l=2u           $ matched to XP1

* -----------------------------------------------------------------------------
* Power-up keeper
* -----------------------------------------------------------------------------
* Below threshold the capacitors hold q low and q_b at VDD, so out stays low.
* Above it the out_b inverter follows VDD and the keeper clamps q, so the
* latch resolves to out low whether or not VDDL is up.
XNK  q     out_b vss   vss  sg13_hv_nmos w=0.3u  l=10u          $ well below XP2, so in high still sets q
XCB  vdd   q_b   cap_cmim w=4u l=4u                             $ 25 fF, q_b tracks VDD below threshold
XCQ  q     vss   cap_cmim w=4u l=4u                             $ 25 fF, holds q against the XBP gate coupling

* -----------------------------------------------------------------------------
* Output inverters
* -----------------------------------------------------------------------------
XOP  out   q_b   vdd   vdd  sg13_hv_pmos w=1u    l=0.45u        $ 20 fF plus the enable NOR in a few ns
XON  out   q_b   vss   vss  sg13_hv_nmos w=0.5u  l=0.45u        $ half of XOP for a mid-rail trip
XBP  out_b q     vdd   vdd  sg13_hv_pmos w=1u    l=0.45u        $ as XOP; also drives the keeper gate
XBN  out_b q     vss   vss  sg13_hv_nmos w=0.5u  l=0.45u        $ as XON

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
XWIB  in_b     vss  cparasitic c=2f
XWQ   q        vss  cparasitic c=3f
XWQB  q_b      vss  cparasitic c=3f

.ends fagra_lshift
