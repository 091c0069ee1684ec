* =============================================================================
* fagra_kick.spice  Capacitor kick start-up for stage 1
* =============================================================================
.subckt fagra_kick vdd vss vbp kick

* -----------------------------------------------------------------------------
* Kick
* -----------------------------------------------------------------------------
XCK  vdd   trig  cap_cmim w=10u l=10u                         $ 0.15 pF couples the supply rise
XMK1 vdd   trig  k1    vss  sg13_hv_nmos w=0.3u  l=10u        $ four in series limit the kick current
XMK2 k1    trig  k2    vss  sg13_hv_nmos w=0.3u  l=10u
XMK3 k2    trig  k3    vss  sg13_hv_nmos w=0.3u  l=10u
XMK4 k3    trig  kick  vss  sg13_hv_nmos w=0.3u  l=10u

* -----------------------------------------------------------------------------
* Release once the loop conducts
* -----------------------------------------------------------------------------
XPM  sense vbp   vdd   vdd  sg13_hv_pmos w=2u    l=10u        $ unit copy of the loop current
XND  sense sense vss   vss  sg13_hv_nmos w=3u    l=10u        $ diode for the release mirror
XNO  trig  sense vss   vss  sg13_hv_nmos w=1u    l=10u        $ discharges the kick node

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
XWTR  trig     vss  cparasitic c=3f
XWSE  sense    vss  cparasitic c=2f

.ends fagra_kick
