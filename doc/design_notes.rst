===============================================================================
Design notes: failures met and their fixes
===============================================================================

Each note below records a design failure met while the first cut was built,
with its cause and the fix that stands in the cells or benches now. The
figures of notes 1 to 21 are from the schematic, from ngspice runs through
``signoff sim`` or from plain ngspice runs of the same decks. Note 22 also
gives figures from the extracted core, and says which.

1 Sense-device bias lost at the slow corner
===========================================

The first flipped voltage follower biased its hv NMOS sense device from a
fixed fraction of the stage-1 mirror. At slow, 0 C and 1.6 V the sense
current had no path but into VO, where stage 2 sinks about 1.5 nA, so VO rose
until the pass device turned off and the loop lost its gain. The body effect
of the sense device (its source is VO) made it worse.

Fix: the loop current is set by a bias replica on VO, a half-size copy of
stage 2 (XRL over XRH in fagra_stage1). It sinks twice the sense current at
every corner, because both come from the same mirror, and its current tracks
the stage-2 current over process and temperature. The stage1_loop bench now
gives a unity-gain crossing at every corner, with 73 degrees of phase margin
at typical, 1.6 and 3.3 V.

2 Miller compensation of the output loop
========================================

Compensation by a capacitor from the pass gate to VO gave 19 degrees of phase
margin at typical, because the right-half-plane zero sat below the crossing
at the loop's nanoamp currents.

Fix: the capacitor goes from VDD to the pass gate (XCC, cap_cmim 30 um by
30 um, 1.35 pF). It makes the dominant pole on the high-impedance loop node,
and it also holds the pass device off while VDD rises.

3 Output overshoot on a 1 us supply ramp
========================================

With the dominant capacitor from the pass gate to VSS, a 1 us ramp to 3.3 V
left the pass gate low while VDD rose, so the pass device conducted fully and
VO reached 2.5 V. VO supplies lv devices and must stay below 1.3 V.

Fix: the capacitor was moved to VDD (note 2), so the pass gate follows the
supply, and the kick current was limited.

4 Stuck low state at slow, 0 C
==============================

A weak kick with a fast release mirror left the circuit at ss, 0 C in a
state with VO near 0.2 to 0.3 V and VREF a little below it. The release
mirror shut the kick before the loop had enough current to hold itself up.

Fix: the release mirror was made 1 to 3 (XND 3 um against XPM 2 um, XNO
1 um), so the kick node is discharged only once the loop current is well
established.

5 Kick taken from the replica node
==================================

An attempt drove the kick into the replica node through the VO-side device.
It started the loop, but the replica then set a VO that followed the kick
device's leakage, and VO settled at the wrong value.

Fix: reverted. The kick drives the replica's diode node (kick) directly.

6 Start-up overshoot of VO on fast ramps
========================================

The headroom bench reads VO over the DC sweep and over 1 us and 100 us
ramps to 3.3 V and the dip recoveries. With an unlimited kick, VO reached
1.39 V at typical, 0 C and 1.49 V at slow on a 1 us ramp, because the kick
current drove the gate stack, and VO with it, well above its operating
point before the release mirror acted. Three attempts failed before the fix.

============================================  ================================
Attempt                                       Result
============================================  ================================
Short VO to VSS while the kick node is high   The kick latched on, VO stuck at
                                              0.12 V and the supply at 72 nA
Diode clamp on VO gated by the kick node      VO 2.3 to 3.3 V on fast ramps
Weaker kick (8 or 16 series switches,         VO 1.27 V at best, or the stuck
smaller capacitor)                            low state of note 4 at ss, 0 C
============================================  ================================

Fix: the kick current passes through a zero-Vgs sg13_lv device (XKL in
fagra_kick), a copy of the bias replica at twice its width. The kick can
never exceed about twice the loop's own current at any corner or ramp rate.
The headroom bench now gives a highest VO of 1.016 V at typical, 1.014 V at
slow and 1.042 V at fast, and start-up stays within 2.3 ms at slow.

7 Test-path operating point
===========================

The testpath bench first took the test-off values of VO and VREF from an
operating point. In 6 of 60 mismatch samples at 2.5 V the operating point
did not converge, ngspice fell back to a transient operating point, and that
found the loop's zero-current state (VO 0.09 V). The same samples start
normally from a supply ramp.

Fix: the bench starts the reference from a 100 us supply ramp and takes the
test-off values from the transient, 4.1 ms in, with the loop current and
VO − VREF checked before any error is printed. The transient runs by
backward Euler (gear of order 1) with a charge tolerance of 0.01 fC, because
gear of order 2 and the trapezoidal rule both stalled at a select edge
(timestep too small as the level shifters flip) in a third to a half of the
mismatch samples. Where all three ran, the pad figures agree to 0.2 uV.

The charge tolerance of 0.01 fC was added when backward Euler alone still
stalled at the VREF select edge at fast, 3.3 V. The idd deck, which also
holds the whole top cell, later stalled during its supply ramp at typical
and took the same two options until note 17 found the cause.

8 Controller image reused after an operating point
==================================================

The top bench ran an operating point and then a transient. The d_cosim
instance of the controller refused the second analysis ("VVP simulation has
already run"), so the transient had no controller.

Fix: the top bench is a single transient, and its reference values come from
the 5.5 to 6 ms part of the record, before the ripple.

9 Controller reset with TCK stopped
===================================

In the first top-bench run the controller never reset. RST_N was low from
the start, so Icarus saw no falling edge and the asynchronous reset did not
fire, and with TCK held low the registers stayed unknown. Two functional
checks failed.

Fix: RST_N reaches the controller through a bridge that maps the unpowered
logic supply to an unknown level, so RST_N goes from unknown to low as VDDL
rises, which is the falling edge that the asynchronous reset needs. This is
also what the chip sees when VDDL comes up after VDD.

10 Follower tail gate on VBP
============================

The whole-circuit bench at slow showed VO 7% off its final value 5 ms after
the supply ramp, while the start-up bench, which held the core alone, gave
2.2 ms. The follower's tail device (192 um by 10 um, 1920 um² of gate) hangs
on VBP whether or not test mode is on, and its gate capacitance, about 30
times that of the core's own VBP devices, slowed the loop out of its
low-current state. The core with that load started in 5.3 ms at slow.

Fix: the tail device is 12 um by 1 um. In plain ngspice runs of the
schematic outside CI it gives 70 nA at slow, 0 C, 2.5 V, and the core with
that load starts in 2.19 ms at slow. Every core bench now also holds the
disabled follower on VBP as the next stage, so the start-up, settle and
restart rows see its load.

11 No start-up on a slow supply ramp
====================================

With the startup bench at a 1 s ramp the core stayed in its zero-current
state at every corner, drawing 28 pA at typical and 9.6 pA at slow. The
capacitor kick couples C dV/dt, 0.5 pA through 0.15 pF at 3.3 V/s, which
cannot lift the kick node against the release mirror's leakage. Saving the
inner nodes also showed a second, low-current state on a slow ramp (VO at
0.1 V, VBP 0.33 V below VDD and the sense node at 0.2 V at typical) in which
the release mirror's few picoamps already held the kick node at 0.3 to
0.5 V, too low to turn the kick switch on.

Fix: an hv PMOS with its gate on VDD (XPU) pulls the kick node up by its
off-state leakage, about 20 fA at slow, 0 C, 2.5 pA at typical and 0.2 nA
at fast, 70 C, so the kick is armed for as long as the loop is dead, on any
ramp and from DC. A zero-Vgs sg13_lv sink on the sense node (XTH) takes the
first eighth of the copied unit current, so the picoamps of the low state
never reach the release diode. Once the loop conducts, XNO sinks two
decades more than XPU and releases the kick. In ``signoff sim`` runs of the
schematic, the core starts on a 1 s ramp at typical, slow and fast. The
saved waveforms show the kick node following VDD until the loop takes over,
at a supply of 0.96 V at slow, 0.9 V at typical and 0.8 V at fast, and
start_ms is 0 on 100 ms and 1 s ramps, since the core has settled before
the ramp ends. The added current is within the leakage quoted above and is
included in the supply current that every bench measures (44.8 nA at
typical, 4.2 nA at slow, 568 nA at fast in the startup bench).

12 Restart bench stopped at ss devices with bcs passives
========================================================

At the crossing of ss devices with bcs resistors and capacitors (1.6 V,
0 C), the restart bench stopped with a time step too small at node vdd,
20 us into the first supply ramp, at every dip. The startup bench, whose
transient starts with the same ramp, ran. The only difference was the first
step: the restart bench asked for 1 us against a 20 us cap, the startup
bench for 1 us against 10 us.

Fix: the restart bench starts at 0.1 us and keeps the 20 us cap, so a 1 s
hold and a 1 s return still take about 50 000 points. In plain ngspice runs
of the failing deck, a 0.1 us first step, a 10 us cap and a 5 us cap each
ran through. The bench then met its rows at that crossing and at typical
and slow (``make crossings``, and ``signoff sim`` at typ and slow).

13 VO ripple at the low-supply crossings
========================================

The top bench at ff, 70 C, 1.6 V (``make crossings``) counted one failure:
VO moved 2.31% from its test-off value under the 1 MHz, 100 mV supply
ripple, against the bench's own 1% bound. VREF moved 0.08%, well within its
1%. Saving the inner nodes in a plain ngspice run of the core at that
crossing showed VO following the ripple with a 20 mV step and a time
constant near 150 ns, and the gate-stack node vg of stage 1 rising 22 mV
with it. At 1.6 V the sense device XSN has only 0.24 V from drain to source,
and every stage-1 current moves when its loop node, held to VDD by the
1.35 pF compensation capacitor, follows the ripple faster than the loop can
correct it. At 3.3 V the same devices have more than 2 V and VO stays within
its bound.

Attempts, each in plain ngspice runs of the core at ff, 70 C, 1.6 V with the
same ripple (VO peak-to-peak, from 19.7 mV):

==============================================  =========================================
Change                                          Result
==============================================  =========================================
Pass device 20u/2u and 40u/4u (from 10u/1u)     19.2 and 18.0 mV
100 fF and 300 fF more on VO                    19.6 and 13.9 mV
0.3 to 1.2 pF from VBP to VDD                   17.4 to 15.7 mV
Sense devices XSN and XS1 at 4 um length        14.6 mV
0.6 pF from vg to VSS                           5.2 mV, top bench 1.18%; start-up at slow
                                                then took 5.46 ms on a 1 us ramp
==============================================  =========================================

None is taken: the only change that comes near the bound costs the start-up
row at slow. The case stays in signoff/pending with its figure.

14 VO pulled above its ceiling as test mode starts
==================================================

In the top bench, when the VO input gate and the follower enable closed,
VO jumped to 1.44 V at fast, 1.13 V at typical and 1.02 V at slow. The input
pair's wells sat on the common source, so the follower's input node fin had
about 100 fF of gate capacitance to that node. While deselected, fin floated
between 0.16 and 1.0 V and the tail node sat charged at VDD. When the gate
and the enable closed together, fin's stale charge and the common source's
jump of up to 1.5 V both landed on VO, a node of about 300 fF fed by
nanoamps.

Fix: the pair's wells are on VDD, which cuts fin's coupling to the common
source to about 3 fF while the pair is off, at the cost of about 60 fF from
fin to VDD. While no input is selected, fin is parked on a 0.6 pF reservoir
that a zero-Vgs sg13_lv tie holds at VO, so the VO gate closes on a node
already within 5 to 15 mV of VO. VREF's gate reaches VREF through a zero-Vgs
limiter carrying a sixth of the stage-2 current, so the roughly 50 fC that
fin brings from VO lifts VREF by 3 to 4 mV instead of 10 to 15 mV.

15 VO pulled down when the pad lands
====================================

The controller closed the pad gate after the follower was running, so the
follower's output met the 30 pF pad at 0 V. Its inverting input fell to
about 0 V, the common source fell by about 0.8 V and pulled VO down through
XIP's gate: VO dipped to 0.64 to 0.70 V, so VO − VREF fell to 0.23 V at
slow, and the first-stage loop then overshot to 1.29 V at fast.

Fix: the controller now closes the pad gate on the idle follower (step 4
after the frame) and starts the follower 16 TCK later (step 20), so a
running follower never meets a pad far from its input, and the wells on VDD
(note 14) carry what common-source movement remains to VO through a few fF.
In ``signoff sim`` runs of the top bench the highest VO is 0.92 V at
typical, 0.82 V at slow and 0.99 V at fast, now reached during start-up,
and VO − VREF stays at 0.40 V or more. The controller's frame tests check
the new order: the pad gate never closes on a running follower, the
follower starts only after its pad gate has been closed 16 TCK, and it
never stops with its pad gate closed.

16 Logic-supply loss left a gate closed
======================================

Without VDDL neither input device of a level shifter's latch conducts, so a
shifter set high stayed high and kept its mux gate closed until VDDL
returned and the controller was reset. Leakage differs about 1800 times
between fast and slow (35 pA against 0.02 pA per shifter), so no static
detector of VDDL could stay under a nanoamp at fast and still act within
10 us at slow.

Fix: the fall of VDDL is coupled through a 54 fF MIM onto a floating node,
hold, which turns on a PMOS lifting q_b, and the power-up keeper, now gated
by q_b, pulls q low. A restore device, gated by a buffered out_b so that it
cannot act before the flip is done, brings hold back to VDD. When it
followed q instead, at fast the input still held XN1 partly on as VDDL fell
and out rose again. The MIM's top plate is on VDDL, since with it on hold
the kit's plate resistance left ngspice crawling at 30 ps steps. In the
lshift bench out falls 4.9 us after VDDL leaves its range at typical,
5.8 us at slow and 4.0 us at fast, and the static current per shifter is
0.48 pA, 0.05 pA and 43 pA. Collapses of 100 us to 1 s, run outside the
bench, all left out low at slow and fast.

17 Time step too small at node vdd
==================================

The idd and testpath decks ran with backward Euler and a 0.01 fC charge
tolerance because ngspice stopped with a time step too small at node vdd.
The top bench shows 100 uA spikes in the supply current at level-shifter
edges, which looked like latch contention. It is not: the spikes are the
output inverter charging its 20 fF load and the 25 fF power-up capacitor,
with some shoot-through while q rises, and the stops fall where no node is
switching (in idd during the supply ramp between about 0.3 and 2 V, in
testpath at a select breakpoint before any node moves). Replacing the four
level shifters by resistors still stopped the idd deck. What set the rate
was the deck's own 10 us step cap: over 243 runs with ramps of 60 to
140 us at three corners, the project's options stopped 86 times with a
10 us cap and never with a 1 us cap.

Fix: the idd deck caps its step at 1 us and runs on the project's options
alone. The testpath deck keeps its two options: without them one of 66
runs (mismatch sample 2 at 3.3 V) still stopped at the 4.2 ms select
breakpoint, which either option alone cures and a 0.5 us cap does not.

18 Wiring capacitance of VBP and the loop node
==============================================

While the core was drawn, the extracted core overshot where the schematic
did not. With about 90 fF from VBP to ground, VO reached 1.54 V on a 1 us
supply ramp against its 1.3 V ceiling; in the schematic 30 fF gives 0.89 V
and 90 fF 1.46 V, because a VBP held low by ground capacitance turns every
PMOS of stage 1 on as the supply rises. About 30 fF from the loop node to
ground likewise gave 1.22 V after a supply dip, against 0.89 V with 6 fF.
The MIM capacitor XCC had its bottom plate, with its capacitance to the
substrate, on the pass gate.

Fix: VBP and the loop node run between VDD tracks in the layout, so most of
their wiring capacitance is to VDD, and XCC's top plate is on the loop node
with its bottom plate on VDD. In runs of the line, headroom, startup,
stage1_loop, tc, restart and psrr benches on the extracted core, every row
is then met at the three corners, with a phase margin of 64.5 to 65.8 degrees (73 to 74
on the schematic) and a start-up of 3.30 ms at slow on a 1 us ramp (2.14 ms
on the schematic).

19 Supply rejection read in the zero-current state
==================================================

After the arrays were re-united, the psrr bench at typical, 0 C gave
25.5 dB at 100 Hz on the schematic and on the extraction. Its operating
point did not converge, ngspice fell back to a transient operating point,
and that settled in the zero-current state with VO at 0.03 V. The bench's
conduction guard passed it, because the armed kick draws 16.7 nA there. A
transient from that state recovers to VO at 0.79 V in 20 ms, so the circuit
starts, and changes with no DC effect flipped which state the solver found.

Fix: the DC iteration limit is raised to 1000 (itl1) in both
configurations, and the psrr, noise and stage1_loop benches also require VO
to stand 0.2 V clear of VREF before they print. With it, psrr is met at
every corner on the schematic and on the extraction.

20 VO ripple with the extracted core
====================================

With the extracted core in signoff/fagra.toml, the whole signoff run
(.ci/run on a clean clone) counted one failure in the top bench at every
corner: VO moved 1.02% at typical, 1.24% at slow and 1.25% at fast from its
test-off value under the 1 MHz ripple, against the bench's own 1%, while
VREF held well within its bound. It is the mechanism of note 13, which the
extraction's 1.6 pF of wiring makes worse than the schematic, where the same
bench passed at the three corners.

Note 22 gives the cause and the fix.

21 Follower bench operating point at typical, 2.5 V
===================================================

With the core's schematic re-united and the mux's park reservoir and VREF
limiter in place, the follower bench's operating point at typical, 2.5 V
failed gmin and source stepping, and ngspice's transient fallback found the
core's zero-current state (VO 0.1 V), so no phase margin was printed. Nodesets
on the reservoir, the limiter and fin did not help, nor did an iteration
limit of 100 or 5000. A gmin of 1e-15 S in the follower deck did: the margin
is 86.1 degrees at typical, 88.4 at slow and 86.6 at fast at 2.5 V
(``signoff sim signoff/fagra.toml follower``).
The follower bench now also requires VO to stand 0.2 V clear of VREF at
each operating point before it prints a margin, as psrr, noise and
stage1_loop do, since the supply current alone does not tell the conducting
state from the zero-current one (note 19).

22 VO ripple with the extracted core: cause and fix
===================================================

Cause. Saving the core's inner nodes in plain ngspice runs of fagra_top (test
mode off, started from its operating point, 40 us of the top bench's 1 MHz,
100 mV ripple; extracted core) showed three paths from the supply edge to VO:

- VBP lags the edge by its capacitance to ground over its whole capacitance:
  12.2 mV after a 100 mV edge at fast on the extraction, 4.6 mV on the
  schematic. Its Metal2 tracks run some 640 um, across the common-centroid
  HV array, and had 31.7 fF to the substrate. Every PMOS mirror current
  steps with the lag; XPG's step charges the gate-stack node vg, and VO
  follows vg.
- The loop node lags by its 22 fF to the substrate against the 1.35 pF of
  XCC, and the pass current steps with it.
- At 1.6 V, ff, 70 C, XPG keeps only 0.12 V from drain to source and is not
  saturated: its current rises 8% for 100 mV more supply (a DC sweep of the
  device alone). This is what note 13's crossing adds.

Attempts, each VO's largest excursion from its test-off value in the same
plain runs, at fast, typical and slow, then at ff, 70 C, 1.6 V:

============================================================  ===========================  ==================================
Change                                                        VO excursion (%)             Outcome
============================================================  ===========================  ==================================
None (extraction of the core as first drawn)                  1.23, 1.02, 1.18, 2.37
Sense pair XS1 and XSN twice as wide, PMOS mirror units four  0.60, 0.60, 0.65, 0.79        Start-up at slow on a 1 us ramp
times as wide, 0.2 pF on vg (schematic with 35 fF added to    (schematic)                  took 3.96 ms on the schematic, and
VBP for its wiring)                                                                        the extraction did not start within
                                                                                           6 ms: not taken
Sense pair twice as wide, PMOS units three times as wide,     0.52, 0.51, 0.54, 0.73        Start-up at slow 5.76 ms on the
0.3 pF on vg and 1.5 pF from VBP to VDD (as above)            (schematic)                  schematic: not taken
N-well on VDD under the VBP and loop tracks and spines,       0.98, 0.87, 0.97, 2.09        Kick, VREF and vg took 2 to 10 fF
tracks reordered so the shielded block comes first                                         from VDD: not taken
N-well on VDD under the VBP and loop tracks and spines,       0.97, 0.84, 0.95, 2.08        Kept
block kept on top
The same with 0.1 pF from vg to VSS (XCG)                     0.85, 0.73, 0.82, 1.72        Kept: start-up at slow on a 1 us
                                                                                           ramp 4.0 ms on the extraction,
                                                                                           from 3.3 ms
============================================================  ===========================  ==================================

The shield halves VBP's capacitance to the substrate (31.7 to 15.9 fF) and
takes the loop's from 22.4 to 12.6 fF, in the extraction of ``signoff run
signoff/core.toml``. Moving the rest of those capacitances to VDD in the
netlist gave 0.84, 0.73 and 0.81%, so the risers from the devices to the
tracks, which no well can shield beside NMOS rows, are what is left. More
capacitance on vg or VBP slows the start-up at slow, where the kick's
nanoamps charge every node.

Fix: the n-well shield in layout/fagra_core.py and XCG in stage 1. The
whole-circuit configuration simulates the extracted core again. The
crossing at ff, 70 C, 1.6 V stays above 1%, from XPG's drain voltage; the
only change that cured it (the wider devices above) costs the start-up row.

23 Crossings of the extracted core: operating point and a weak kick
===================================================================

The first ``make crossings`` with the extracted core in every bench (180 runs)
found three faults besides the ripple of note 22.

- At fs, 0 C, 1.6 V every core bench that starts from an operating point
  (stage1_loop, headroom, line, startup, restart) found the core's
  zero-current state after gmin and source stepping failed; the top bench,
  which starts from a supply ramp, ran. The line bench then printed
  57.6 %/V, because its guard checked only the supply current, which an
  armed kick keeps above 0.4 nA. In plain ngspice runs of that deck, a gmin
  of 1e-15 S (0.0137 %/V) or nodesets on every inner node of the core
  (0.0136 %/V) each found the conducting state.
  Fix: gmin of 1e-15 S in the simulator options of both configurations, in
  place of the follower deck's own, and the line and core_line benches
  require VO at least 0.2 V above VREF at every point, as the other core
  benches do.
- At ss, 1.6 V, 0 C with bcs passives, start-up took 5.65 ms on a 1 us and a
  100 us ramp. The kick capacitor is 10% smaller there, and its bottom plate
  sat on trig, so trig took only 1.1 V of the supply's rise and the kick
  switches passed little. Fix: XCK has its top plate on trig and is 12 um
  square (0.22 pF). In plain ngspice runs of the startup deck on the
  extraction, start-up at ss_bcs went from 5.68 to 3.45 ms, at slow from 3.99
  to 3.11 ms, and VO's peak at fast from 1.03 to 1.06 V, under its 1.3 V
  ceiling.
- The trig track ran beside vg in the HV NMOS row: 7.1 fF that carried every
  supply edge into vg. Trig's tracks now go lowest in each row, under a vss
  track. What is left, 4.82 fF in the extraction and 2.3 times the direct
  wiring from VDD to vg, is not in the risers. The Metal3 spines of the nets
  that are not ports are placed in alphabetical order, so trig's spine runs
  1.0 um from vg's for 104 um.

The level-shifter bench did not finish in 30 minutes at ss, 0 C, 3.3 V and
sf, 0 C, 3.3 V (signoff's time-out); that case is open in signoff/pending.


24 A frame cut short at its last select bit
===========================================

The controller reads TM low as a 0 bit, so a frame that the tester cut off
before its last select bit still ended and selected the code with that bit
0: a ground frame (11) cut there selected VREF (10) and a VO frame (01) left
the mux open by chance alone. The logic bench, which cuts every frame at
every bit, found it while it was being written.

Fix: a stop bit. A frame is now a start bit, the 16-bit key, the 2-bit
select and a stop bit of 1, and the controller opens every gate unless TM
is high at the stop bit (rtl/fagra_ctrl.sv). The top bench's frames
(benches/top_frames.py), the co-simulation deck and the pad samples 1.5 ms
after each follower start moved by one TCK period with it. The logic bench
cuts each frame at every bit up to its stop bit.

25 Level-shifter bench crawling at ss and sf, 0 C, 3.3 V
=========================================================

At ss and sf, 0 C, 3.3 V the level-shifter bench did not finish in
signoff's 30 minutes. In a plain ngspice run at ss, 0 C, 3.3 V with wcs
passives the latch flipped in 16 ns when the input first rose at 1.5 ms,
and from 1.5056 ms every node was settled, yet ngspice went on at 0.5 ns
steps. in_b, q_b and out_b, each held at 0 V, chattered by about 1e-12 V
from step to step. The bench set an absolute current tolerance of 1 fA to
resolve the cell's static current, and that tolerance is what held the
steps down. The same run with typical passives did not crawl.

Fix: abstol of 10 fA in benches/lshift.sp, which still resolves the static
current (0.05 pA at slow, the smallest). The plain run to 1.53 ms took 0.8 s
in place of 76 s, the bench finished at both crossings with no failure, and
at typ, slow and fast it counted no failure, with static currents of 0.48,
0.046 and 43 pA and delays of 9.1, 26 and 7.5 ns.

26 Real-number model: three forms that did not fit
===================================================

The first cut of the model bench met its rows only after three changes, each
found in runs of the bench at typ, slow and fast on the extracted core while
it was written (those runs are not kept).

- The test path's transient first started from an operating point, which
  halves its CPU time. At ss, 0 C, 2.5 V the operating point fell into the
  core's zero-current state, and the bench's conduction check stopped it.
  Fix: the transient starts from a 100 us supply ramp and runs 4 ms with test
  mode off before the frames, as benches/testpath.sp does.
- A polynomial in VDD alone could not follow VO at 70 C, where stage 1 leaves
  regulation below about 1.75 V at every corner and VO falls 16 to 19 mV by
  1.6 V. Fix: the model's stage 1 has a dropout knee whose onset moves
  linearly with temperature (model/fagra_model.sv).
- A pad with one time constant settled in 37 us at typical against 59 us on
  the transistors, because the follower's rise is slew-limited into 30 pF.
  Fix: a slew limit, fitted separately for the rise and the fall, ahead of
  the time constant. The fall to VREF still begins with a bump of 2 to 17 mV
  that the model does not have, so its settling there is 5 to 11% late
  (the model_pad_settling row).

27 Stage 1 out of regulation at 1.6 V and 70 C
===============================================

The gate stack holds four gate-source voltages (XS1, the two lv diodes and
XS3), 1.52 V at ss, 70 C, and XPG feeds it from VDD. At 1.6 V and 70 C XPG
was left with less drain voltage than its saturation voltage at every
corner: 79 against 133 mV at ss, 101 against 150 mV at tt and 124 against
179 mV at ff. VO then fell 15 to 19 mV from 1.7 to 1.6 V, its supply gain
there was 150 to 187 mV/V, and the same knee moved VO by 1.2 to 1.7% under
the converter's ripple at the 70 C, 1.6 V crossings.

VO equals the stack less the Vgs of the sense device XSN, so the stack can
only come down with XSN's Vgs if VO is to stay put. The sense pair XS1 and
XSN therefore runs at about a sixth of its former current density. Three
changes make that up:

- The bias replica is a third of stage 2 instead of a half (XRL 50 um, XRH,
  XMN and XS3 23.34 um), so every mirror current is two thirds of what it
  was. This alone also takes the supply current at fast, 70 C, 3.3 V from
  566 to about 430 nA.
- XPS gives XSN a quarter of a unit instead of a half.
- XS1 and XSN are 240 and 60 um wide at 2 um, four to one like their
  currents.

The PMOS mirror units are twice as wide (4 um at 10 um), which takes XPG's
saturation voltage toward its weak-inversion floor. Attempts, each from
plain ngspice DC sweeps of the core's schematic (XPG's drain voltage less its
saturation voltage at 1.6 V, 70 C, worst of ss, tt, ff, sf and fs; VO − VREF
at ff, 0 C, the lowest over the corners):

===========================================================  ============  ==========
Change                                                       XPG margin    VO − VREF
===========================================================  ============  ==========
None                                                         −55 mV        0.373 V
Sense pair ten times as wide at 2 um, PMOS four times         +20 mV        0.373 V
Sense pair ten times as wide at 1 um                          −11 mV        0.373 V
One hv diode in place of the two lv diodes                    −84 mV        0.507 V
Replica a third, sense pair ten times as wide                 +85 mV        0.346 V
Replica a third, stack at half a unit, sense pair 100 um      +84 mV        0.339 V
Kept: replica a third, quarter-unit sense, sense 240/60 um    +61 mV        0.348 V
===========================================================  ============  ==========

The hv diode (one gate-source voltage of about VREF with body effect) would
have made VO − VREF flat over temperature, but 0.5 V of it leaves no room for
XPG. A shorter sense pair lost its density gain to the short-channel
threshold and its DIBL doubled the line sensitivity. VO − VREF is a PTAT
voltage of the two lv diodes, so every density change that lowers VO at
70 C lowers it 1.26 times less at 0 C; the kept design gives up 25 mV of it
at ff, 0 C, and 48 mV stays above the 0.3 V floor.

Fix: the sizes above in cells/fagra_stage1.spice. Own row
stage1_low_supply_gain holds VO's supply gain from 1.6 to 1.7 V to 20 mV/V
at 0 and 70 C at every corner; the schematic gives 3.5 to 5.4 mV/V.

28 Start-up resting on VO's slow charge
=======================================

On a 100 us ramp at ss, 0 C the first stage sat for about 1.2 ms with VO 16
to 20 mV above VREF before it took off, and VREF settled 2.8 ms after the
ramp. Saving the kick's and the replica's currents showed why. The kick
feeds the kick node, which the replica XRL joins to VO: while VO is low, XRL
conducts in reverse and carries the kick current into VO, and from VO
through XLV into VREF's 2 pF. The kick node stays pinned some 25 mV above VO,
under the threshold of XRH and XMN, so no current reached VBP until VO and
VREF had charged to about 0.4 V at the kick's 1.3 nA. Only then did VBP fall,
and XPG charge the gate-stack node vg, which must rise by a volt before the
pass device drives VO. The release, a mirror of the loop current, also saw
the kick's own current and began to let go during that wait.

Fix, in cells/fagra_kick.spice:

- XKB draws part of the limited kick from VBP, so the PMOS mirrors feed the
  gate stack from the first microseconds and vg rises while VO and VREF
  charge.
- The release passes through XNV, an hv device whose gate is VO, so it acts
  only once VO is above the hv threshold. The release branch is an eighth of
  a unit (XPM) with a mirror gain of eight (XND, XNO), and XTH, the
  threshold sink that kept a dead loop's picoamps from the release, is gone:
  a dead loop has VO near zero, which XNV already blocks.

On the schematic at ss, 0 C (plain ngspice, 100 us ramp) VO − VREF rises
from the ramp on with no plateau, and VO and VREF are within 1% by 1.5 ms
after the ramp. Feeding the kick into vg directly was tried first and drove
VO to 1.5 V at slow and 2.4 V at fast, because the sense device had no bias
yet; feeding it wholly into VBP gave 1.5 V at slow for the same reason. VO's
highest value on a 1 us ramp to 3.3 V is 0.94 V over the five process
corners at 0 and 70 C. Restart after a 1 ms dip to 0.8 V takes 2.2 ms at
ss, 0 C against 0.8 ms before: the larger sense pair puts about 1 pF on vg,
which the unit current recharges once the dip has pulled vg down.

Covered by: own row top_settling, the whole circuit's VREF within 1% of a
second macro's operating point after its supply ramp, at every corner.

29 Loop node lagging a supply edge
==================================

With the wider sense pair and a quarter-unit sense current, VO moved 0.9%
under the converter's ripple at typical, 3.0 V (schematic, plain ngspice,
ripple as in the top bench), against 0.5% before. A 100 mV supply step
showed the cause: the loop node lagged VDD by 1.7 mV through XCC, because
XSN's three times wider drain added capacitance to the substrate, and the
pass device let through a current step that the small sense current took
5 us to correct. VO peaked 10.7 mV high.

Fix: XCC from 1.35 to 3.75 pF (43 by 58 um, drawn over the kick limit). The
peak after the step fell to 6.1 mV, and under ripple VO moved 0.58% at
typical and 0.67 to 0.83% at the 70 C, 1.6 V crossings that had failed at
1.2 to 1.7%. The loop's phase margin stays above 57 degrees.

30 Finger width of the zero-Vgs devices
=======================================

The second drawing first cut stage 2's lv fingers from 25 to 12.5 um for
LU.b. The kit's lv model gives a zero-Vgs device less current per micron in
narrower fingers: 150 um at 10 um with a drain at 0.4 V, ss, 0 C, carries
13.5, 7.8, 4.3 and 2.4 nA in 3, 6, 12 and 24 fingers (plain ngspice). With 12
fingers VREF fell 20 mV and the stage-2 current at slow, 0 C halved, under
its 1 nA floor; the kick limit XKL in 12.5 um fingers had already slowed the
start-up at slow from 2.3 to 4.5 ms. The hv diodes change by under 5%
between 5 and 11.67 um fingers.

Fix: XLV, XRL and XKL keep 25 um fingers, and each of their rows faces a
channel with a tap strip beyond it, so LU.b holds.

31 Facing rows of one matched set
=================================

With stage 2's two hv rows facing one channel, the layout script parted
their risers by shifting the two rows apart, which is symmetric about the
centre but changes each device's second moment by a different amount: the
GDS check found XHV, XRH and XMN 16% apart. Fix: no two rows of one matched
set face each other (layout/fagra_core.py), and a matched row sits above
every channel it shares, so only the listed row below it moves.

32 VO under the converter's ripple with the second drawing
==========================================================

With the second drawing's extraction the top bench found VO 1.51, 1.69 and
1.52% off its test-off value under the ripple at typ, slow and fast, against
its own 1%, and 0.58% had been found on the schematic at typical (note 29).
Each 1 MHz edge moved VO, and the ripple's onset moved it most.

Attempts, each VO's largest excursion in the top bench (signoff sim on the
extraction) or in a plain ngspice run of the extracted core under the same
ripple at 3.0 V (typ) and 3.3 V (fast, ripple below the supply as the top
bench adds it) and 1.6 V (slow, ripple above):

==============================================================  ==================  ============================
Change                                                          VO (%) typ, slow,   Outcome
                                                                fast
==============================================================  ==================  ============================
None (loop tracks among the quiet nets, 22 fF from loop_out to  1.51, 1.69, 1.52    The loop follows each edge
VO in the extraction)                                           (top bench)         and carried it into VO
Loop and VBP tracks between vdd and the supply-following nets,  0.99, 1.03, 1.13    Kept: typ met, slow and fast
a vss track between them and vg, VREF and VO (2.7 fF left)      (top bench)         still above 1%
Extraction's wiring capacitance removed from the loop node      0.69 (fast, plain)  Shows the rest: 36 fF from
                                                                                    the loop to quiet nets
Pass device 2 by 2 um in place of 10 by 1 um                    0.95, 1.05, 0.90    VO's supply gain at 70 C
                                                                (plain)             doubles; not taken
Sense current of half a unit                                    0.85, 0.91, 0.94    The DC benches then fell
                                                                (plain)             into the zero-current state
                                                                                    on the extraction: not taken
1 pF from VO to VSS                                             0.69 (fast, plain)  Stage-1 phase margin 39 deg:
                                                                                    not taken
Gate-stack nodes n1, nm, n0 beside the quiet nets, a vdd track  1.03, 1.09 (slow,   Kept: n1 to the loop from 6.4
beside each loop track in every channel (plain runs below all   fast, plain)        to 1.2 fF
on this layout)
XCC 1.3 and 1.5 times (4.9 and 5.6 pF)                          0.98, 0.97 and      No room within the area goal,
                                                                0.92, 0.94 (slow,   start-up at slow 2.1 and 2.4
                                                                fast, plain)        ms: not taken
XCG three times (0.3 pF)                                        0.98, 1.04 (slow,   Too little
                                                                fast, plain)
0.3 pF on VO (XCV, a thick-oxide gate 4 by 19 um)               0.76, 0.82, 0.81    Kept: phase margin 50.6 to
                                                                (plain); 0.75,      53.0 deg
                                                                0.81, 0.82 (top
                                                                bench)
==============================================================  ==================  ============================

The lag of the loop node behind a supply edge, through the capacitance of
its tracks and of the sense device's four drains to quiet nets against
XCC, sets what is left: a lagging loop node lets a pass current step
through, which VO integrates until the quarter-unit sense current corrects
the loop. Removing the loop's wiring capacitance to the gate-stack nodes,
vg and VO in the extraction gave 0.89% at fast, and to VSS as well 0.72%;
the layout script now keeps the gate stack's inner nodes on the quiet side
of the vss track and runs a vdd track beside each loop track. A sense
current of half a unit cured VO on the extraction, but the DC benches' op
then stopped at 1.6 V in states that a transient from them leaves at once
(VO 0.08 V at 27 C), or in the zero-current state at ss and fs, 0 C, which
nodesets on vg did not cure.

Fix: XCV, 0.3 pF from VO to VSS as the gate of an sg13_hv NMOS 4 by 19 um
(4.0 fF per um² between 0.09 and 0.106 pF for 25 um² over the corners,
plain ngspice; an lv gate of the same capacitance leaked 1.1 nA at 0.8 V,
27 C, and 19 nA at 1.0 V, ff, 70 C), in a row of the release block, and the
track order above. A capacitor on VO slows the integration of the pass
current's step, and lowers the loop's second pole: 0.5 pF left 45.7 deg of
phase margin, 0.3 pF 51 deg. The top bench on the extraction (signoff sim
at typ, slow and fast) moves VO by 0.75, 0.81 and 0.82% under the ripple,
and the whole circuit settles after its supply ramp in 1.11 ms at slow; the
stage1_loop bench gives 50.6 to 53.0 deg at the three corners at 1.6 and
3.3 V. The core is 24,317 um². At the twelve crossings (make crossings on
e6b2589) the top bench counted no failure, VO moved 0.71 to 0.93% under the
ripple (read from the records; worst ff, 70 C, 1.6 V), and the phase margin
was at least 49.1 deg (ss devices, bcs passives, 0 C, 1.6 V).

33 A start-up run stopped by the time step
==========================================

One of the 60 runs of startup_mismatch, mismatch sample 20 at typical after
a 1 us ramp, stopped with ngspice's "timestep too small" at node vdd, 29.5 us
into the record. The waveforms up to that instant (plain ngspice of the same
deck) show a smooth start: VO at 0.42 V and rising, VREF at 0.19 V, the kick
node and VBP steady. The same deck passes that instant with a 60 us record
in place of 6 ms, with a 1 us step cap, with gmin 1e-12 S, with trap in
place of gear, or with a looser reltol, and it stops at the same instant
with a 5 us step cap in place of 10 us: the stop follows ngspice's choice of
steps, not a fault of the circuit.

A first step of 0.1 us in place of 1 us let that run finish, but the
crossings run of a1cd7d6 (make crossings) then stopped one startup run the
same way: sf_0c_3v3 on a 100 us ramp, 15.0 us in. Its record shows why: all
in subthreshold, the solver doubled its step from 0.5 us to 7.2 us within
the ramp, accepted a point at 15.0 us and found no step from there. A 1 us
step cap, trap, trtol = 1 or abstol = 1e-13 each let it finish (start 0.81
ms); a 1 us first step also did, and gear with maxord = 2 or chgtol = 1e-16
did not. The cause inside the solver was not found.

Fix: the startup bench caps its step at a hundredth of the ramp, between 1
and 10 us, so a short ramp and the record after it are taken in steps of at
most 1 us.
