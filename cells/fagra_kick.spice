* =============================================================================
* fagra_kick.spice  Capacitor kick start-up for stage 1
* =============================================================================
.subckt fagra_kick vdd vss vbp kick

* -----------------------------------------------------------------------------
* Kick
* -----------------------------------------------------------------------------
* The top plate is on trig, so the bottom plate's capacitance to the
* substrate sits on vdd and does not divide the supply rise that trig takes.
XCK  trig  vdd   cap_cmim w=12u l=12u                         $ 0.22 pF couples the supply rise: start-up in 3.4 ms at ss, 0 C, bcs
XMK1 vdd   trig  k1    vss  sg13_hv_nmos w=0.3u  l=10u        $ switch, stacked so a partly raised trig passes little
XMK2 k1    trig  k2    vss  sg13_hv_nmos w=0.3u  l=10u
XMK3 k2    trig  k3    vss  sg13_hv_nmos w=0.3u  l=10u
XMK4 k3    trig  limit vss  sg13_hv_nmos w=0.3u  l=10u

* The kick current is held by a zero-Vgs copy of the replica, so it stays
* near twice the loop current at every corner and ramp rate. An unlimited
* kick drove the gate stack, and VO with it, past 1.3 V on fast ramps.
XKL  limit kick  kick  vss  sg13_lv_nmos w=150u  l=10u ng=6   $ twice the replica in 25u fingers: 12.5u ones slowed start-up

* -----------------------------------------------------------------------------
* Release once the loop conducts
* -----------------------------------------------------------------------------
XPM  sense vbp   vdd   vdd  sg13_hv_pmos w=2u    l=10u ng=2   $ unit copy of the loop current
XND  sense sense vss   vss  sg13_hv_nmos w=3u    l=10u        $ diode for the release mirror
XNO  trig  sense vss   vss  sg13_hv_nmos w=1u    l=10u        $ discharges the kick node

* A zero-Vgs sink takes the first eighth of the copied loop current, so the
* pA loop current of the low state left by a slow supply ramp never reaches
* XND and cannot release the kick. It tracks the replica over corners.
XTH  sense vss   vss   vss  sg13_lv_nmos w=10u   l=10u        $ 0.9 nA at typ against a 7.5 nA unit

* -----------------------------------------------------------------------------
* Hold while the loop is dead
* -----------------------------------------------------------------------------
* Off-state leakage pulls the kick node up for as long as XNO is off, so the
* kick is armed on a supply that rises slowly or sits still. Once the loop
* conducts, XNO sinks two decades more than it.
XPU  trig  vdd   vdd   vdd  sg13_hv_pmos w=20u   l=0.45u ng=2 $ 20 fA at ss, 0 C, 0.2 nA at ff, 70 C

.ends fagra_kick
