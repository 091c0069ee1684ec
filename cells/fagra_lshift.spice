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
* Above it q_b follows VDD and the keeper clamps q, so the latch resolves to
* out low whether or not VDDL is up.
XNK  q     q_b   vss   vss  sg13_hv_nmos w=0.3u  l=10u          $ well below XP2, so in high still sets q
XCB  vdd   q_b   cap_cmim w=4u l=4u                             $ 25 fF, q_b tracks VDD below threshold
XCQ  q     vss   cap_cmim w=4u l=4u                             $ 25 fF, holds q against the XBP gate coupling

* -----------------------------------------------------------------------------
* Logic supply loss
* -----------------------------------------------------------------------------
* Without VDDL neither XN1 nor XN2 conducts, so the latch would keep out high.
* The fall of VDDL is coupled onto hold, XPR lifts q_b and the keeper pulls q
* low. A static detector of VDDL would draw current from VDD, so this one
* acts on the edge: hold floats at VDD while out is high and XPH restores it
* once out_b is high. XPH waits for out_b rather than following q, because at
* fast, in still holds XN1 partly on as VDDL falls, and an early restore let
* the latch fall back to out high. The top plate of XCL is on VDDL because
* with it on hold, its 55 mohm series resistor left ngspice crawling at 30 ps
* steps.
XCL  vddl  hold  cap_cmim w=6u l=6u                             $ 54 fF, 0.9 of the VDDL fall reaches hold
XPR  q_b   hold  vdd   vdd  sg13_hv_pmos w=1u    l=0.45u        $ lifts 35 fF of q_b in under 1 us at slow
XPH  hold  restore vdd vdd  sg13_hv_pmos w=0.3u  l=1u           $ small, as its channel charge lifts hold when it turns off
XRP  restore out_b vdd vdd  sg13_hv_pmos w=0.3u  l=2u           $ long for leakage, drives one small gate
XRN  restore out_b vss vss  sg13_hv_nmos w=0.3u  l=2u           $ as XRP

* -----------------------------------------------------------------------------
* Output inverters
* -----------------------------------------------------------------------------
XOP  out   q_b   vdd   vdd  sg13_hv_pmos w=1u    l=0.45u        $ 20 fF plus the enable NOR in a few ns
XON  out   q_b   vss   vss  sg13_hv_nmos w=0.5u  l=0.45u        $ half of XOP for a mid-rail trip
XBP  out_b q     vdd   vdd  sg13_hv_pmos w=1u    l=0.45u        $ as XOP
XBN  out_b q     vss   vss  sg13_hv_nmos w=0.5u  l=0.45u        $ as XON

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
XWIB  in_b     vss  cparasitic c=2f
XWQ   q        vss  cparasitic c=3f
XWQB  q_b      vss  cparasitic c=3f
XWHO  hold     vss  cparasitic c=3f                        $ includes the MIM bottom plate

.ends fagra_lshift
