* =============================================================================
* fagra_kick.spice  Capacitor kick start-up for stage 1
* =============================================================================
.subckt fagra_kick vdd vss vbp kick

* -----------------------------------------------------------------------------
* Kick
* -----------------------------------------------------------------------------
XCK  vdd   trig  cap_cmim w=10u l=10u                         $ 0.15 pF couples the supply rise
XMK1 vdd   trig  k1    vss  sg13_hv_nmos w=0.3u  l=10u        $ switch, stacked so a partly raised trig passes little
XMK2 k1    trig  k2    vss  sg13_hv_nmos w=0.3u  l=10u
XMK3 k2    trig  k3    vss  sg13_hv_nmos w=0.3u  l=10u
XMK4 k3    trig  limit vss  sg13_hv_nmos w=0.3u  l=10u

* The kick current is held by a zero-Vgs copy of the replica, so it stays
* near twice the loop current at every corner and ramp rate. An unlimited
* kick drove the gate stack, and VO with it, past 1.3 V on fast ramps.
XKL  limit kick  kick  vss  sg13_lv_nmos w=150u  l=10u ng=6   $ twice the replica, same finger width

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
XWLM  limit    vss  cparasitic c=5f

.ends fagra_kick
