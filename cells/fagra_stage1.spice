* =============================================================================
* fagra_stage1.spice  Regulated hv first stage supplying VO
* =============================================================================
.subckt fagra_stage1 vdd vss vo vbp kick loop_out loop_in

* -----------------------------------------------------------------------------
* Bias replica on VO
* -----------------------------------------------------------------------------
* A half-size copy of stage 2 sets the loop current, so the bias tracks the
* stage-2 current over process and temperature and VO keeps a fixed sink.
XRL  vo    kick  kick  vss  sg13_lv_nmos w=75u   l=10u ng=6   $ half of stage 2: 0.7 nA at ss, 0 C
XRH  kick  kick  vss   vss  sg13_hv_nmos w=35u   l=10u ng=4   $ stage-2 diode density in its 8.75u fingers, long for DIBL

* -----------------------------------------------------------------------------
* Mirror to VBP
* -----------------------------------------------------------------------------
XMN  vbp   kick  vss   vss  sg13_hv_nmos w=35u   l=10u ng=4   $ matched to XRH
XPD  vbp   vbp   vdd   vdd  sg13_hv_pmos w=2u    l=10u ng=2   $ unit of two 1u fingers, long for DIBL

* -----------------------------------------------------------------------------
* Gate stack
* -----------------------------------------------------------------------------
XPG  vg    vbp   vdd   vdd  sg13_hv_pmos w=2u    l=10u ng=2   $ unit current into the stack
XS1  vg    vg    n1    vss  sg13_hv_nmos w=40u   l=2u  ng=4   $ two sense units, same density as XSN
XS2  n1    n1    nm    vss  sg13_lv_nmos w=1u    l=10u        $ two lv diodes set VO - VREF
XS4  nm    nm    n0    vss  sg13_lv_nmos w=1u    l=10u        $ second of the pair
XS3  n0    n0    vss   vss  sg13_hv_nmos w=35u   l=10u ng=4   $ stage-2 diode density

* -----------------------------------------------------------------------------
* Flipped voltage follower
* -----------------------------------------------------------------------------
XPS  loop_out vbp vdd  vdd  sg13_hv_pmos w=1u    l=10u        $ half unit sense current, one mirror finger
XSN  loop_out vg  vo   vss  sg13_hv_nmos w=20u   l=2u  ng=2   $ sense, low density for headroom
XPP  vo    loop_in vdd vdd  sg13_hv_pmos w=10u   l=1u         $ pass, 0.3 uA at fast, 70 C

* The top plate is on loop_in, so the bottom plate's capacitance to the
* substrate sits on vdd. On loop_in it would hold the pass gate below the
* supply on a fast edge and turn the pass device on.
XCC  loop_in vdd   cap_cmim w=30u l=30u                       $ 1.35 pF dominant pole, pass off at power-up

* -----------------------------------------------------------------------------
* Ripple filter
* -----------------------------------------------------------------------------
* A supply edge reaches the gate-stack node vg through XPG, whose current
* jumps while VBP lags the edge, and through the drain capacitances of XPG
* and XSN; VO follows vg. XCG integrates that charge. More capacitance here
* lowers the ripple further but slows the start-up at the slow corner.
XCG  vg      vss   cap_cmim w=8u  l=8u                        $ 0.1 pF: VO's ripple 20% lower, start-up 0.5 ms longer at slow

.ends fagra_stage1
