* =============================================================================
* fagra_top.spice  Whole analog circuit of the reference
* =============================================================================
.subckt fagra_top vdd vddl vss vref pad s_vo s_vref s_out s_gnd

* -----------------------------------------------------------------------------
* Core
* -----------------------------------------------------------------------------
XCORE  vdd vss vss vo vref vbp loop loop       fagra_core

* -----------------------------------------------------------------------------
* Level shifters
* -----------------------------------------------------------------------------
XLVO   vdd vddl vss s_vo   h_vo   h_vo_b       fagra_lshift
XLVR   vdd vddl vss s_vref h_vref h_vref_b     fagra_lshift
XLOU   vdd vddl vss s_out  h_out  h_out_b      fagra_lshift
XLGN   vdd vddl vss s_gnd  h_gnd  h_gnd_b      fagra_lshift

* -----------------------------------------------------------------------------
* Follower enable
* -----------------------------------------------------------------------------
* The follower runs whenever either input gate is selected, so its enable is
* the NOR of the two shifted selects.
XENP1  en_mid h_vo   vdd    vdd  sg13_hv_pmos w=1u    l=0.45u  $ minimum hv, static gate
XENP2  en_b   h_vref en_mid vdd  sg13_hv_pmos w=1u    l=0.45u
XENN1  en_b   h_vo   vss    vss  sg13_hv_nmos w=0.5u  l=0.45u
XENN2  en_b   h_vref vss    vss  sg13_hv_nmos w=0.5u  l=0.45u

* -----------------------------------------------------------------------------
* Follower and mux
* -----------------------------------------------------------------------------
* The follower's loop is closed here, beside the fout connection.
XFOL   vdd vss vbp en_b fin fout fout          fagra_follower
XMUX   vdd vss vo vref fin fout pad
+      h_vo h_vo_b h_vref h_vref_b h_out h_out_b h_gnd h_gnd_b
+      fagra_tmux

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
XWFI   fin    vss  cparasitic c=10f                           $ mux to follower input
XWFO   fout   vss  cparasitic c=10f                           $ follower output to mux
XWEN   en_b   vss  cparasitic c=3f
XWPA   pad    vss  cparasitic c=20f                           $ route to the pad ring

.ends fagra_top
