===============================================================================
Fagra nanoamp voltage reference
===============================================================================

1 Description
=============

Fagra is an always-on voltage reference of about 0.40 V for a primary-cell
power-management chip on IHP SG13G2. It runs from 1.6 to 3.3 V, from 0 to
70 C, and draws about 30 nA at 3.3 V and 27 C. It has no trim.

The reference is a nested supply. A self-biased subthreshold first stage,
mostly of sg13_hv devices, regulates its output VO with a flipped voltage
follower (an hv PMOS pass device around an hv NMOS sense device), whose
dominant pole is a MIM capacitor from the supply to the pass gate, with a
thick-oxide gate capacitor on VO against the converter's ripple. VO feeds
nothing but a two-transistor second stage and the first stage's third-size
copy of it, which sets the loop current. The second stage stacks a zero-Vgs
sg13_lv NMOS over a diode-connected sg13_hv NMOS. The threshold difference of
the two devices gives the CTAT term and their W/L ratio the PTAT term, so
VREF is temperature-compensated by sizing alone. Because VREF's supply gain
is the product of the two stages' gains, the line sensitivity is far below
that of either stage.

A capacitor kick starts the first stage as the supply rises. Its current
passes through a zero-Vgs copy of the stage-2 device, so the kick cannot drive
VO above its range, and it feeds both the replica and the PMOS mirror, so the
first stage's gate stack charges from the start. A mirror of the loop current
discharges the kick node once VO is above the hv threshold. On a supply that
rises slowly or sits still, leakage keeps the kick armed until then.

A locked test mode brings VO or VREF through a PMOS-input follower to a pad,
or grounds the pad through the mux alone. The follower is biased from the
first stage and draws current only while VO or VREF is selected.

2 Block diagram
===============

The blocks and their supplies are shown below. Only the core (stage 1, the
kick and stage 2) is drawn as one cell; the follower, mux and level shifters
are schematics.

::

    VDD ──┬────────────────┬───────────────────────┬──────────────┐
          │                │                       │              │
      ┌───┴───┐   kick ┌───┴──────────┐  VO   ┌────┴─────┐        │
      │ kick  ├───────►│ stage 1      ├──────►│ stage 2  ├──► VREF│
      │ (cap) │◄───────┤ hv, FVF out  │       │ lv + hv  │    │   │
      └───────┘  VBP   └───┬──────────┘       └──────────┘    │   │
                           │ VBP              VO ──┐   ┌──────┘   │
                      ┌────┴─────┐  inp  ┌─────────┴───┴──┐       │
                      │ follower │◄──────┤ transmission-  │       │
                      │ (test)   ├──────►│ gate mux       ├──► PAD│
                      └──────────┘  out  └───────┬────────┘       │
                                                 │ enables        │
    VDDL ─────► controller (TCK, TM, RST_N) ──► level shifters ───┘

3 Pins
======

The pins of the analog cell fagra_top are given in the table below.

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
vdd      supply     Main supply, 1.6 to 3.3 V
vddl     supply     Logic supply of the controller, 1.2 V
vss      supply     Ground and substrate
vref     output     Reference, into up to 2 pF
pad      output     Test pad, into 30 pF; open in normal operation
s_vo     input      Closes the VO input gate and enables the follower (VDDL)
s_vref   input      Closes the VREF input gate and enables the follower (VDDL)
s_out    input      Closes the follower-output pad gate (VDDL)
s_gnd    input      Closes the ground pad gate (VDDL)
=======  =========  ==========================================================

The controller fagra_ctrl runs on VDDL and drives the four select inputs
through the chip's own buffers. Its inputs must come through a buffer as
well, since the tester's edges are slower than the cells' input transition
limit, and its constraints assume a kit sg13g2_buf_1 on each. Its pins are
given in the table below.

=======  =========  ==========================================================
Pin      Direction  Function
=======  =========  ==========================================================
clk      input      Tester clock TCK; TM is sampled on its rising edge
rst_n    input      Asynchronous reset, low active; opens every gate
tm       input      Serial frame
s_vo     output     To fagra_top s_vo
s_vref   output     To fagra_top s_vref
s_out    output     To fagra_top s_out
s_gnd    output     To fagra_top s_gnd
=======  =========  ==========================================================

4 Operating conditions
======================

The reference is specified under the conditions in the table below.

==========================================  ==========  ==========  ==========
Condition                                   Min         Typ         Max
==========================================  ==========  ==========  ==========
Main supply VDD                             1.6 V       3.0 V       3.3 V
Logic supply VDDL                           1.08 V      1.2 V       1.32 V
Temperature                                 0 C         27 C        70 C
Load on VREF                                                        2 pF
Load on the pad                                                     30 pF
VDD for the test path                       2.5 V                   3.3 V
Ripple at the VDD pin, 1 MHz, triangular                            100 mV pk-pk
==========================================  ==========  ==========  ==========

The pad takes no DC load. The follower sources at most its tail current
(follower_tail line of section 5), so the pad must be read by a meter whose
input current is negligible against it.

Every figure is judged at the three corners in the table below, and rows
with their own supply or temperature points sweep them at each corner.

======  ============  ======  ======  ===========  ========================
Corner  Process       VDD     VDDL    Temperature  Resistors, capacitors
======  ============  ======  ======  ===========  ========================
typ     tt            3.0 V   1.20 V  27 C         typical
slow    ss            1.6 V   1.08 V  0 C          worst case (wcs)
fast    ff            3.3 V   1.32 V  70 C         best case (bcs)
======  ============  ======  ======  ===========  ========================

5 Electrical characteristics
============================

Each line holds one row of the sign-off configuration at one of its points.
The source column says whether a figure comes from the model, the schematic
or the extracted layout. Noise is integrated from 0.1 to 10 Hz out of a
.noise analysis of the core; ngspice's devices are silent in a transient, so
it is an estimate. Where a limit applies at the typical corner alone, the
minimum and maximum columns are empty.

.. characteristics: begin

.. Generated by doc/characteristics.py; do not edit by hand.

The table below gives every figure of the whole signoff run of 2026-12-26, .ci/run on a clean clone of commit e6b2589: the minimum and maximum over the three corners with the typical corner's value, or over the mismatch samples with their mean.

================================================================================================================================  =============================  ========================  =========  =========  =========  =====  ======  ===========================================
Parameter                                                                                                                         Row                            Conditions                Min        Typ        Max        Unit   Limit   Source
================================================================================================================================  =============================  ========================  =========  =========  =========  =====  ======  ===========================================
VREF line sensitivity, 1.6 to 3.3 V, into 2 pF                                                                                    line_sensitivity               temp=0                    0.01372    0.01385    0.01425    %/V    ≤ 0.25  extracted fagra_core, schematic of the rest
VREF line sensitivity, 1.6 to 3.3 V, into 2 pF                                                                                    line_sensitivity               temp=70                   0.01748    0.01835    0.02024    %/V    ≤ 0.25  extracted fagra_core, schematic of the rest
VREF supply rejection at 100 Hz, 1.8 V, into 2 pF                                                                                 psrr_100hz                     temp=0 vdd=1.8            67.22      76.04      82.49      dB     ≥ 50    extracted fagra_core, schematic of the rest
VREF supply rejection at 100 Hz, 1.8 V, into 2 pF                                                                                 psrr_100hz                     temp=70 vdd=1.8           81.54      82.18      82.18      dB     ≥ 50    extracted fagra_core, schematic of the rest
VREF temperature coefficient, box method, 0 to 70 C                                                                               temperature_coefficient        vdd=1.6                   11.09      69.69      166.5      ppm/C  ≤ 300   extracted fagra_core, schematic of the rest
VREF temperature coefficient, box method, 0 to 70 C                                                                               temperature_coefficient        vdd=3.3                   12         70.78      168        ppm/C  ≤ 300   extracted fagra_core, schematic of the rest
Untrimmed VREF sigma over mean, mismatch, typical                                                                                 vref_spread                    sigma/mean of 30 samples             0.0006838             -      ≤ 0.02  extracted fagra_core, schematic of the rest
Main supply current, 3.3 V, 27 C, test mode off, logic supply excluded                                                            supply_current                 temp=27 vdd=3.3                      30.27                 nA     ≤ 200   extracted fagra_core, schematic of the rest
VREF within 1% of final after a 100 us supply ramp, into 2 pF                                                                     settling                       each corner               0          0.03435    1.088      ms     ≤ 5     extracted fagra_core, schematic of the rest
Test-path error at the pad into 30 pF, first-stage output                                                                         testpath_vo                    vdd=2.5                   0.1668     0.2178     0.2186     mV     ≤ 12    extracted fagra_core, schematic of the rest
Test-path error at the pad into 30 pF, first-stage output                                                                         testpath_vo                    vdd=3.3                   0.1659     0.2198     0.227      mV     ≤ 12    extracted fagra_core, schematic of the rest
Test-path error at the pad into 30 pF, VREF                                                                                       testpath_vref                  vdd=2.5                   0.1262     0.2882     0.9196     mV     ≤ 12    extracted fagra_core, schematic of the rest
Test-path error at the pad into 30 pF, VREF                                                                                       testpath_vref                  vdd=3.3                   0.1284     0.2921     0.9213     mV     ≤ 12    extracted fagra_core, schematic of the rest
Test-path error at the pad into 30 pF, first-stage output, mismatch                                                               testpath_vo_mismatch           vdd=2.5, 30 samples       0.0318     1.302      3.57       mV     ≤ 12    extracted fagra_core, schematic of the rest
Test-path error at the pad into 30 pF, first-stage output, mismatch                                                               testpath_vo_mismatch           vdd=3.3, 30 samples       0.0255     1.296      3.564      mV     ≤ 12    extracted fagra_core, schematic of the rest
Test-path error at the pad into 30 pF, VREF, mismatch                                                                             testpath_vref_mismatch         vdd=2.5, 30 samples       0.0097     1.274      3.051      mV     ≤ 12    extracted fagra_core, schematic of the rest
Test-path error at the pad into 30 pF, VREF, mismatch                                                                             testpath_vref_mismatch         vdd=3.3, 30 samples       0.0185     1.271      3.045      mV     ≤ 12    extracted fagra_core, schematic of the rest
First-stage output, highest over 1.6 to 3.3 V                                                                                     stage1_output_max              temp=0                    0.8021     0.8021     0.8152     V      ≤ 1.3   extracted fagra_core, schematic of the rest
First-stage output, highest over 1.6 to 3.3 V                                                                                     stage1_output_max              temp=70                   0.9489     0.9542     0.9927     V      ≤ 1.3   extracted fagra_core, schematic of the rest
First-stage output above VREF, lowest over 1.6 to 3.3 V                                                                           stage1_headroom                temp=0                    0.3481     0.3647     0.3819     V      ≥ 0.3   extracted fagra_core, schematic of the rest
First-stage output above VREF, lowest over 1.6 to 3.3 V                                                                           stage1_headroom                temp=70                   0.4493     0.4493     0.4549     V      ≥ 0.3   extracted fagra_core, schematic of the rest
Zero-Vgs device current, lowest over 1.6 to 3.3 V, slow corner, 0 C                                                               stage2_current                 temp=0                    1.388                 1.388      nA     ≥ 1     extracted fagra_core, schematic of the rest
Follower phase margin through the mux into 30 pF                                                                                  follower_stability             vdd=2.5                   86.04      86.04      88.41      deg    ≥ 45    extracted fagra_core, schematic of the rest
Follower phase margin through the mux into 30 pF                                                                                  follower_stability             vdd=3.3                   85.62      85.62      88.22      deg    ≥ 45    extracted fagra_core, schematic of the rest
First-stage output loop phase margin                                                                                              stage1_stability               vdd=1.6                   50.65      51.01      52.98      deg    ≥ 45    extracted fagra_core, schematic of the rest
First-stage output loop phase margin                                                                                              stage1_stability               vdd=3.3                   50.66      51.06      53.05      deg    ≥ 45    extracted fagra_core, schematic of the rest
VO and VREF within 1% of final after the end of a supply ramp                                                                     startup                        ramp=1u                   0.01904    0.1648     1.617      ms     ≤ 5     extracted fagra_core, schematic of the rest
VO and VREF within 1% of final after the end of a supply ramp                                                                     startup                        ramp=100u                 0.001972   0.1048     1.572      ms     ≤ 5     extracted fagra_core, schematic of the rest
VO and VREF within 1% of final after the end of a supply ramp                                                                     startup                        ramp=10m                  0          0          0          ms     ≤ 5     extracted fagra_core, schematic of the rest
VO and VREF within 1% of final after a dip to 0.8 V, from the supply's return                                                     restart                        dip=1m                    0.000907   0.08457    2.448      ms     ≤ 5     extracted fagra_core, schematic of the rest
VO and VREF within 1% of final after a dip to 0.8 V, from the supply's return                                                     restart                        dip=1                     0.0009071  0.08452    2.503      ms     ≤ 5     extracted fagra_core, schematic of the rest
Whole circuit: VREF held under switching ripple through the source impedance                                                      function_typical               typ corner                           0.03709               %      ≤ 1     extracted fagra_core, schematic of the rest
Whole circuit: failed functional checks of start-up, hold and test mode                                                           function_corners               each corner               0          0          0          -      ≤ 0     extracted fagra_core, schematic of the rest
Real-number model against the transistors, VREF over the supply sweep                                                             model_agreement                each corner               0.0002522  0.0002522  0.0003012  %      ≤ 0.5   model, fitted to the extracted core
Controller self-checking bench failures                                                                                           logic_bench                    typ corner                           0                     -      ≤ 0     RTL in Icarus
Controller outputs unknown after reset, Icarus                                                                                    logic_reset                    typ corner                           0                     -      ≤ 0     RTL in Icarus
Controller routed by the kit's stock flow: routing, antenna and DRC violations                                                    flow_violations                typ corner                           0                     -      ≤ 0     routed controller
Controller worst setup slack, slow and fast corners, 5% derate                                                                    flow_setup_slack               typ corner                           2999                  ns     ≥ 0     routed controller
Controller worst hold slack, slow and fast corners, 5% derate                                                                     flow_hold_slack                typ corner                           0.1761                ns     ≥ 0     routed controller
VREF supply rejection at 10 kHz, 1.8 V, into 2 pF                                                                                 psrr_10khz                     temp=0 vdd=1.8            50.57      54.81      58.48      dB     none    extracted fagra_core, schematic of the rest
VREF supply rejection at 10 kHz, 1.8 V, into 2 pF                                                                                 psrr_10khz                     temp=70 vdd=1.8           54.68      59.48      65.15      dB     none    extracted fagra_core, schematic of the rest
VREF noise, 0.1 to 10 Hz, from .noise                                                                                             noise                          each corner               1.896      1.924      2.644      uV     none    extracted fagra_core, schematic of the rest
Level shifter: power-up low without the logic supply, levels, edges and static current                                            lshift_function                each corner               0          0          0          -      ≤ 0     schematic of fagra_lshift
First-stage output loop gain at 10 mHz: the loop regulates, with its sense current sunk, at every corner                          stage1_loop_gain               vdd=1.6                   82.6       84.89      85.48      dB     ≥ 40    extracted fagra_core, schematic of the rest
First-stage output loop gain at 10 mHz: the loop regulates, with its sense current sunk, at every corner                          stage1_loop_gain               vdd=3.3                   83.22      84.76      85.08      dB     ≥ 40    extracted fagra_core, schematic of the rest
VO and VREF within 1% of final after the end of a slow supply ramp                                                                startup_slow_ramp              ramp=100m                 0          0          0          ms     ≤ 5     extracted fagra_core, schematic of the rest
VO and VREF within 1% of final after the end of a slow supply ramp                                                                startup_slow_ramp              ramp=1                    0          0          0          ms     ≤ 5     extracted fagra_core, schematic of the rest
VO and VREF within 1% of final after a 1 s dip to 0.8 V whose supply returns over 1 s                                             restart_slow_return            back=1 dip=1              0          0          0          ms     ≤ 5     extracted fagra_core, schematic of the rest
Start-up after the fastest and a slow supply ramp, every mismatch sample                                                          startup_mismatch               ramp=1u, 30 samples       0.1571     0.1646     0.1742     ms     ≤ 5     extracted fagra_core, schematic of the rest
Start-up after the fastest and a slow supply ramp, every mismatch sample                                                          startup_mismatch               ramp=1, 30 samples        0          0          0          ms     ≤ 5     extracted fagra_core, schematic of the rest
VO's change from 1.6 to 1.7 V over the 0.1 V step, as a magnitude: stage 1 stays in regulation at the bottom of the supply range  stage1_low_supply_gain         temp=0                    3.536      3.602      3.771      mV/V   ≤ 20    extracted fagra_core, schematic of the rest
VO's change from 1.6 to 1.7 V over the 0.1 V step, as a magnitude: stage 1 stays in regulation at the bottom of the supply range  stage1_low_supply_gain         temp=70                   4.955      4.955      5.362      mV/V   ≤ 20    extracted fagra_core, schematic of the rest
VO over the whole-circuit record: start-up, ripple and every test frame                                                           top_vo_ceiling                 each corner               0.7968     0.8485     0.8641     V      ≤ 1.3   extracted fagra_core, schematic of the rest
VO - VREF over the whole-circuit record from the end of start-up                                                                  top_vo_headroom                each corner               0.3772     0.3895     0.4515     V      ≥ 0.3   extracted fagra_core, schematic of the rest
Whole circuit: VREF within 1% of a separate conducting operating point after the supply ramp                                      top_settling                   each corner               0          0.03869    1.114      ms     ≤ 5     extracted fagra_core, schematic of the rest
Main supply current of the whole circuit, test mode off, before the ripple                                                        top_supply_current_fast        each corner               379.2                 379.2      nA     ≤ 450   extracted fagra_core, schematic of the rest
Model VREF line sensitivity, 1.6 to 3.3 V, worse of 0 and 70 C                                                                    model_line_sensitivity         each corner               0.01733    0.01824    0.02012    %/V    ≤ 0.25  model, fitted to the extracted core
Model VREF temperature coefficient, box method, 0 to 70 C, worse of 1.6 and 3.3 V                                                 model_temperature_coefficient  each corner               12.55      70.81      168        ppm/C  ≤ 300   model, fitted to the extracted core
Committed typical model parameters against the transistors, VREF over the supply sweep                                            model_committed_parameters     typ corner                           0.0002526             %      ≤ 0.5   model, fitted to the extracted core
VREF with test mode off, before the ripple, every corner                                                                          vref_output                    each corner               0.3904     0.3994     0.4081     V      none    extracted fagra_core, schematic of the rest
First-stage output VO with test mode off, before the ripple, every corner                                                         vo_output                      each corner               0.7904     0.7956     0.8509     V      none    extracted fagra_core, schematic of the rest
Main supply current with test mode off, before the ripple, every corner                                                           supply_current_corners         each corner               2.883      30.2       379.2      nA     none    extracted fagra_core, schematic of the rest
Largest move of VREF from its test-off value during the test frames                                                               vref_test_excursion            each corner               2.819      3.217      4.189      mV     none    extracted fagra_core, schematic of the rest
Follower tail current while it runs, the lower of the two frames                                                                  follower_tail                  each corner               58.48      640.7      7286       nA     none    extracted fagra_core, schematic of the rest
Pad overshoot past its final value after the follower starts, into 30 pF                                                          pad_overshoot                  vdd=2.5                   0.1535     0.1535     1.864      mV     none    extracted fagra_core, schematic of the rest
Pad overshoot past its final value after the follower starts, into 30 pF                                                          pad_overshoot                  vdd=3.3                   0.4438     0.9024     3.753      mV     none    extracted fagra_core, schematic of the rest
Pad settling to within 1 mV of its final value from the follower start                                                            pad_settling                   vdd=2.5                   9.123      49.34      788.7      us     none    extracted fagra_core, schematic of the rest
Pad settling to within 1 mV of its final value from the follower start                                                            pad_settling                   vdd=3.3                   8.326      44.73      751.5      us     none    extracted fagra_core, schematic of the rest
Level-shifter delay into 20 fF, slowest of its four output edges                                                                  lshift_delay                   each corner               7.464      9.122      26.09      ns     none    schematic of fagra_lshift
Level-shifter static current from VDD, worst settled state                                                                        lshift_static                  each corner               0.04607    0.4804     43.38      pA     none    schematic of fagra_lshift
Model supply current at the corner's supply and temperature                                                                       model_supply_current           each corner               2.86       30.2       378.9      nA     none    model, fitted to the extracted core
Model pad settling time to 1 mV against the test path's, worse step                                                               model_pad_settling             each corner               7.04       7.04       239        %      none    model, fitted to the extracted core
Inversion coefficient of the stage-2 zero-Vgs device at the corner's supply                                                       stage2_inversion               temp=0                    0.0001374  0.0003752  0.0009582  -      none    extracted fagra_core, schematic of the rest
Inversion coefficient of the stage-2 zero-Vgs device at the corner's supply                                                       stage2_inversion               temp=70                   0.003197   0.006959   0.0152     -      none    extracted fagra_core, schematic of the rest
================================================================================================================================  =============================  ========================  =========  =========  =========  =====  ======  ===========================================

.. characteristics: end

6 Typical curves
================

The curves below are drawn by doc/plots.py from the records that the line,
tc, psrr, settle and top benches wrote in the whole signoff run named in
section 5, with the drawn core's extraction.

VREF against VDD at the three corners, at 0 C (dashed) and 70 C:

.. image:: plots/vref_vdd.png

VREF against temperature at 1.6 V (dashed) and 3.3 V:

.. image:: plots/vref_temp.png

Supply rejection of VREF at 1.8 V, at 0 C (dashed) and 70 C:

.. image:: plots/psrr.png

VO (dashed) and VREF after a 100 us supply ramp, 2 pF on VREF:

.. image:: plots/startup.png

The whole circuit with its controller: start-up, 100 mV of 1 MHz supply
ripple from 6 to 7 ms, then a frame with a wrong key, and frames that select
VO, VREF and ground in turn:

.. image:: plots/frames.png

7 Test mode
===========

A frame is a start bit (1), the 16-bit key 0xF4A7 sent MSB first, a 2-bit
select and a stop bit (1), sampled on rising TCK edges. TCK runs at up to
100 kHz. TM must return low after the stop bit and stay low between frames.
A TM held high starts a new frame, whose wrong key opens every gate. The
select codes are given in the table below.

======  ========  ==========  ==================
Select  Follower  Input gate  Pad gate
======  ========  ==========  ==================
00      off       none        none (pad open)
01      on        VO          follower output
10      on        VREF        follower output
11      off       none        ground
======  ========  ==========  ==================

A frame with a wrong key or a stop bit of 0, as in a frame cut short, opens
every gate and turns the follower off. Each change is made break-before-make.
One TCK cycle after the stop bit the pad gates open, and on the next the input
gates open. Two cycles later the new pad gate closes, onto the idle follower's
output, and 16 cycles after that the new input gate closes and starts the
follower. The pad should be read at least 1.5 ms after the input gate closes.
The VO and VREF readings hold the specification's 12 mV with the triangular
ripple of section 4 on VDD. Square ripple of 100 mV pk-pk with fast edges
during a reading makes the VREF reading fail that limit, so VREF must be read
with the ripple triangular or the converters stopped.

Every flip-flop is reset by RST_N without a clock, and no register state
closes the VO and VREF gates together or the follower-output and ground gates
together. Each level shifter powers up with its output low, so a late or
missing logic supply leaves the pad open. If VDDL collapses while a shifter's
output is high, the fall of VDDL is coupled into its latch and the output
returns low within 10 us of VDDL leaving its range when VDDL falls within
10 us, so every gate opens and the follower stops. A slower fall releases it
later, once VDDL has fallen part way, and the pad stays connected and the
follower on until then. Once VDDL returns the shifters follow the controller
again, which should then be reset by RST_N.

The follower's tail current in test mode is the follower_tail line of
section 5. While neither input is selected, the follower's input node is
parked on a 0.6 pF reservoir that a zero-Vgs tie holds at VO, so the VO gate
closes on a node already close to VO. The VREF gate reaches VREF through a
zero-Vgs limiter, which lets the charge that the input node brings from VO
into VREF slowly. The largest move of VREF during the test frames is the
vref_test_excursion line of section 5.

8 Real-number model
===================

model/fagra_model.sv gives VO, VREF, the pad voltage and the supply current
against VDD, temperature and the four selects, for system simulation in
Icarus. Stage 1 gives VO(VDD, T) and stage 2 gives VREF(VO, T), so the
model's supply gain is the product of the two stages' gains. The follower's
offset, each node's shift while it is selected and the pad's time constant
come from the test path at the same corner.

The model bench fits these parameters at each corner from the extracted
core and the test path, and compares the model with the transistors over
1.6 to 3.3 V. The model lines of section 5 give its agreement and its own
line sensitivity, temperature coefficient and supply current. The typical
parameters are committed in model/fagra_model_typ.svh for the controller's
logic bench and for system users. The model holds its inputs to 1.6 to
3.3 V and 0 to 70 C, so it shows neither start-up nor dropout below 1.6 V,
and its test-path figures are fitted at 2.5 V where the corner's supply is
lower.

Records too long for CI come from the model. The table below gives the two
that ``make model-droop`` and ``make model-temperature`` wrote from the
committed typical parameters (fitted at commit 9160f6a), against VREF of
0.399367 V at 3.0 V and 27 C. They are figures of the model, not of the
transistors.

================================================  =====================  ============================
Record                                            VREF range (V)         Largest deviation
================================================  =====================  ============================
VDD 3.0 to 1.6 V and back over 1 s, 27 C          0.399284 to 0.399367   −0.082 mV (−0.021 %), 1.6 V
0 to 70 C in 1 C steps, 1.6 V (box 69.7 ppm/C)    0.398845 to 0.400796   +1.430 mV (+0.358 %), 70 C
0 to 70 C in 1 C steps, 3.0 V (box 70.6 ppm/C)    0.398920 to 0.400896   +1.529 mV (+0.383 %), 70 C
0 to 70 C in 1 C steps, 3.3 V (box 70.8 ppm/C)    0.398939 to 0.400920   +1.554 mV (+0.389 %), 70 C
================================================  =====================  ============================

9 Layout
========

The drawn core measures 166.6 um by 146.0 um (24,317 um²). Each matched group
is a two-dimensional common-centroid array with dummies in its own tap ring:
the stage-2 pair with the first stage's replica and mirror on one centre, the
sense pair of the flipped voltage follower, and the PMOS mirror. The MIM
capacitors lie over the kick devices, and in every channel a VSS track
stands between the nets that follow the supply and VG, VREF, VO or the loop.
Each loop track has a VDD track beside it, so that its wiring capacitance
follows the supply as the pass gate's capacitor does.

.. image:: ../layout/fagra_core.png
