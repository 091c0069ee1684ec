* =============================================================================
* fagra_tmux.spice  Test multiplexer from VO and VREF to the pad
* =============================================================================
.subckt fagra_tmux vdd vss vo vref fin fout pad s_vo s_vo_b s_vref s_vref_b s_out s_out_b s_gnd s_gnd_b

* -----------------------------------------------------------------------------
* Input gates
* -----------------------------------------------------------------------------
* These gates only drive the follower gate, so on resistance is free: keep
* them minimum width and 1 um long, which holds off leakage onto the
* nanoamp nodes below a fA and injected charge to a few fC.
XVON  vo    s_vo      fin   vss  sg13_hv_nmos w=0.5u  l=1u     $ small, nanoamp node
XVOP  vo    s_vo_b    fin   vdd  sg13_hv_pmos w=0.5u  l=1u     $ small, nanoamp node
XVRN  vref  s_vref    fin   vss  sg13_hv_nmos w=0.5u  l=1u     $ small, 2 pF node
XVRP  vref  s_vref_b  fin   vdd  sg13_hv_pmos w=0.5u  l=1u     $ small, 2 pF node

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

.ends fagra_tmux
