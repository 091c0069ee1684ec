* =============================================================================
* fagra_follower.spice  PMOS-input buffer driving the test pad
* =============================================================================
.subckt fagra_follower vdd vss vbp en_b inp inn out

* -----------------------------------------------------------------------------
* Tail
* -----------------------------------------------------------------------------
XTL  tail    vbp     vdd     vdd     sg13_hv_pmos w=36u   l=1u   ng=4   $ 70 nA at ss, 0 C, 2.5 V; short, so little gate load on vbp
XEN  source  en_b    tail    tail    sg13_hv_pmos w=4u    l=0.45u        $ series switch; well on tail, no body effect

* -----------------------------------------------------------------------------
* Input pair
* -----------------------------------------------------------------------------
* The wells sit on VDD, not on the common source. The common source moves by
* up to 0.8 V when the follower starts or meets the pad, and a well on it
* would couple that step through about 100 fF of gate capacitance into fin
* and VO. The price is about 60 fF from fin to VDD, so supply ripple reaches
* fin in test mode.
XIP  mirror  inp     source  vdd     sg13_hv_pmos w=20u   l=2.5u ng=2   $ 50 um2 for the offset; 3 fF to the source while off
XIN  out     inn     source  vdd     sg13_hv_pmos w=20u   l=2.5u ng=2   $ matched to XIP

* -----------------------------------------------------------------------------
* Mirror load
* -----------------------------------------------------------------------------
XMD  mirror  mirror  vss     vss     sg13_hv_nmos w=12u   l=10u  ng=2   $ 120 um2 against the larger nmos mismatch
XMO  out     mirror  vss     vss     sg13_hv_nmos w=12u   l=10u  ng=2   $ matched to XMD

* -----------------------------------------------------------------------------
* Disable
* -----------------------------------------------------------------------------
* Grounding the mirror gate when the tail is off leaves the output high-impedance.
XOFF mirror  en_b    vss     vss     sg13_hv_nmos w=0.5u  l=1u           $ long, sub-pA leakage while the follower runs

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
XWTL tail    vss  cparasitic c=5f
XWSO source  vss  cparasitic c=5f
XWMI mirror  vss  cparasitic c=5f
XWOU out     vss  cparasitic c=5f

.ends fagra_follower
