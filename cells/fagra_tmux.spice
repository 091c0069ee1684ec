* =============================================================================
* fagra_tmux.spice  Test multiplexer from VO and VREF to the pad
* =============================================================================
.subckt fagra_tmux vdd vss vo vref fin fout pad s_vo s_vo_b s_vref s_vref_b s_out s_out_b s_gnd s_gnd_b

* -----------------------------------------------------------------------------
* Input gates
* -----------------------------------------------------------------------------
* These gates only drive the follower gate, so on resistance is free: keep
* them minimum width and 1 um long, which holds off leakage onto the
* nanoamp nodes below a fA and injected charge to a few fC. The VO gate
* closes on a fin already parked at VO, so it shares no charge with VO.
XVON  vo    s_vo      fin   vss  sg13_hv_nmos w=0.5u  l=1u     $ small, nanoamp node
XVOP  vo    s_vo_b    fin   vdd  sg13_hv_pmos w=0.5u  l=1u     $ small, nanoamp node
XVRN  vlim  s_vref    fin   vss  sg13_hv_nmos w=0.5u  l=1u     $ small, 2 pF node
XVRP  vlim  s_vref_b  fin   vdd  sg13_hv_pmos w=0.5u  l=1u     $ small, 2 pF node

* -----------------------------------------------------------------------------
* VREF limiter
* -----------------------------------------------------------------------------
* Fin comes to VREF from VO with about 50 fC. A zero-Vgs limiter lets that
* charge into VREF at a sixth of the stage-2 current, which lifts VREF by a
* few mV instead of the 10 to 15 mV of a direct gate. It clamps vlim to VREF
* while the gate is open, so its drain never sees more than VO.
XVRL  vlim  vref      vref  vss  sg13_lv_nmos w=25u   l=10u    $ one stage-2 finger: a sixth of its current at every corner

* -----------------------------------------------------------------------------
* Park at VO
* -----------------------------------------------------------------------------
* While neither input is selected, fin sits on a reservoir that a zero-Vgs tie
* holds at VO. Fin comes back from VREF by sharing charge with the reservoir,
* to within about 50 mV of VO, and the tie refills the reservoir from VO
* slowly.
XTZ   vo      res       res     vss  sg13_lv_nmos w=25u   l=10u  $ one stage-2 finger, a light load on VO while it refills
XCR   res     vss       cap_cmim w=20u l=20u                     $ 0.6 pF, about five times fin
XPN1  res     s_vo_b    park_n  vss  sg13_hv_nmos w=0.5u  l=1u   $ series pair, on only with both selects low
XPN2  park_n  s_vref_b  fin     vss  sg13_hv_nmos w=0.5u  l=1u   $ as XPN1
XPP1  res     s_vo      park_p  vdd  sg13_hv_pmos w=0.5u  l=1u   $ as XPN1
XPP2  park_p  s_vref    fin     vdd  sg13_hv_pmos w=0.5u  l=1u   $ as XPN1

* -----------------------------------------------------------------------------
* Pad gates
* -----------------------------------------------------------------------------
XOUN  fout  s_out     pad   vss  sg13_hv_nmos w=4u    l=0.45u  $ under 1 kohm, zero far above the loop crossover
XOUP  fout  s_out_b   pad   vdd  sg13_hv_pmos w=8u    l=0.45u  $ twice the nmos for mobility
XGNN  pad   s_gnd     vss   vss  sg13_hv_nmos w=1u    l=0.45u  $ empties 30 pF in well under 1 us
XGNP  pad   s_gnd_b   vss   vdd  sg13_hv_pmos w=1u    l=0.45u  $ minimum hv

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
XWPD  pad   vss  cparasitic c=5f                              $ between the pad gates
XWRS  res   vss  cparasitic c=3f
XWVL  vlim  vss  cparasitic c=3f

.ends fagra_tmux
