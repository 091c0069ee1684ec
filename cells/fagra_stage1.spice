* =============================================================================
* fagra_stage1.spice  Regulated hv first stage supplying VO
* =============================================================================
.subckt fagra_stage1 vdd vss vo vbp kick loop_out loop_in

* -----------------------------------------------------------------------------
* Bias replica on VO
* -----------------------------------------------------------------------------
* A third-size copy of stage 2 sets the loop unit, so the bias tracks the
* stage-2 current over process and temperature and VO keeps a fixed sink.
XRL  vo    kick  kick  vss  sg13_lv_nmos w=50u   l=10u ng=2   $ third of stage 2 in its 25u fingers: 0.46 nA at ss, 0 C
XRH  kick  kick  vss   vss  sg13_hv_nmos w=23.34u l=10u ng=2  $ third of the stage-2 diode in its 11.67u fingers, long for DIBL

* -----------------------------------------------------------------------------
* Mirror to VBP
* -----------------------------------------------------------------------------
XMN  vbp   kick  vss   vss  sg13_hv_nmos w=23.34u l=10u ng=2  $ matched to XRH
XPD  vbp   vbp   vdd   vdd  sg13_hv_pmos w=4u    l=10u ng=4   $ unit of four 1u fingers, long for DIBL

* -----------------------------------------------------------------------------
* Gate stack
* -----------------------------------------------------------------------------
* XPG must stay saturated at 1.6 V and 70 C, where its drain has only
* VDD - VG. The sense pair XS1 and XSN therefore runs at a low current
* density, which takes VG down without moving VO (VO = VG - Vgs of XSN).
XPG  vg    vbp   vdd   vdd  sg13_hv_pmos w=4u    l=10u ng=4   $ unit current into the stack
XS1  vg    vg    n1    vss  sg13_hv_nmos w=240u  l=2u  ng=16  $ XSN's density at four times its current
XS2  n1    n1    nm    vss  sg13_lv_nmos w=1u    l=10u        $ two lv diodes set VO - VREF
XS4  nm    nm    n0    vss  sg13_lv_nmos w=1u    l=10u        $ second of the pair
XS3  n0    n0    vss   vss  sg13_hv_nmos w=23.34u l=10u ng=2  $ stage-2 diode density

* -----------------------------------------------------------------------------
* Flipped voltage follower
* -----------------------------------------------------------------------------
XPS  loop_out vbp vdd  vdd  sg13_hv_pmos w=1u    l=10u        $ quarter unit sense current, one mirror finger
XSN  loop_out vg  vo   vss  sg13_hv_nmos w=60u   l=2u  ng=4   $ sense, 60 mV of XPG headroom at ss, 70 C, 1.6 V
XPP  vo    loop_in vdd vdd  sg13_hv_pmos w=10u   l=1u  ng=2   $ pass, 0.3 uA at fast, 70 C

* The top plate is on loop_in, so the bottom plate's capacitance to the
* substrate sits on vdd. On loop_in it would hold the pass gate below the
* supply on a fast edge and turn the pass device on.
* The loop node must follow a supply edge closely, since the small sense
* current takes microseconds to correct the pass current that a lag lets
* through. At 1.35 pF the sense drain's capacitance to the substrate left a
* 1.7% lag, and VO moved 0.9% under the converter's ripple at typical.
XCC  loop_in vdd   cap_cmim w=43u l=58u                       $ 3.75 pF dominant pole, pass off at power-up

* What the loop node still lags a supply edge lets a pass current step
* through, which VO integrates until the sense current corrects it. A
* capacitor on VO slows that integration; it also lowers the loop's second
* pole, so its size is set by the phase margin. It is a thick-oxide gate,
* inverted at every corner by VO, where the lv oxide would leak about 1 nA;
* 4 um wide, it fits a row of the release block.
XCV  vss   vo    vss   vss  sg13_hv_nmos w=4u    l=19u        $ 0.3 pF on VO: ripple 25% lower, margin 51 deg

* -----------------------------------------------------------------------------
* Ripple filter
* -----------------------------------------------------------------------------
* A supply edge reaches the gate-stack node vg through XPG, whose current
* jumps while VBP lags the edge, and through the drain capacitances of XPG
* and XSN; VO follows vg. XCG integrates that charge.
XCG  vg      vss   cap_cmim w=8u  l=8u                        $ 0.1 pF: VO's ripple 20% lower

.ends fagra_stage1
