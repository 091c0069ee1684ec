* =============================================================================
* fagra_kick.spice  Capacitor kick start-up for stage 1
* =============================================================================
.subckt fagra_kick vdd vss vbp kick vo

* -----------------------------------------------------------------------------
* Kick
* -----------------------------------------------------------------------------
* The top plate is on trig, so the bottom plate's capacitance to the
* substrate sits on vdd and does not divide the supply rise that trig takes.
XCK  trig  vdd   cap_cmim w=12u l=12u                         $ 0.22 pF couples the supply rise
XMK1 vdd   trig  k1    vss  sg13_hv_nmos w=2u    l=5u         $ switch, stacked so a partly raised trig passes little
XMK2 k1    trig  k2    vss  sg13_hv_nmos w=2u    l=5u
XMK3 k2    trig  k3    vss  sg13_hv_nmos w=2u    l=5u
XMK4 k3    trig  limit vss  sg13_hv_nmos w=2u    l=5u

* Part of the kick is drawn from VBP, so the PMOS mirrors feed the gate stack
* from the first microseconds. Fed only into the kick node, the kick first
* charged VO and VREF through the replica in reverse, and VG rose only after
* that: VO then sat 10 to 20 mV above VREF for over a millisecond at slow.
XKB  vbp   trig  limit vss  sg13_hv_nmos w=1u    l=5u         $ shares the limited kick with the kick node

* The kick current is held by a zero-Vgs copy of the replica, so it stays
* near three times the loop unit at every corner and ramp rate. An unlimited
* kick drove the gate stack, and VO with it, past 1.3 V on fast ramps.
XKL  limit kick  kick  vss  sg13_lv_nmos w=150u  l=10u ng=6   $ three replicas in 25u fingers: 12.5u ones slowed start-up

* -----------------------------------------------------------------------------
* Release once VO is up
* -----------------------------------------------------------------------------
* The release needs both the loop current and VO above the hv threshold, so
* the kick holds through the whole rise of VO. A release on the loop current
* alone acted on the kick's own current and let go while VO was still low.
XPM  sense vbp   vdd   vdd  sg13_hv_pmos w=0.5u  l=10u        $ eighth of a unit
XND  sense sense vss   vss  sg13_hv_nmos w=1u    l=10u        $ diode for the release mirror
XNO  trig  sense nv    vss  sg13_hv_nmos w=4u    l=5u         $ gain of eight, discharges the kick node
XNV  nv    vo    vss   vss  sg13_hv_nmos w=1u    l=2u         $ off while VO is below the hv threshold

* -----------------------------------------------------------------------------
* Hold while the loop is dead
* -----------------------------------------------------------------------------
* Off-state leakage pulls the kick node up for as long as the release is off,
* so the kick is armed on a supply that rises slowly or sits still. Once VO
* is up, XNO sinks decades more than it.
XPU  trig  vdd   vdd   vdd  sg13_hv_pmos w=20u   l=0.45u ng=4 $ 20 fA at ss, 0 C, 0.2 nA at ff, 70 C

.ends fagra_kick
