===============================================================================
Fagra design review
===============================================================================

1 Findings on the plan
======================

The plan was reviewed before any design work, by reading and hand
calculation only. The table below gives each finding with its failing case,
its severity, the fix taken into the plan and the test or run that covers it
now. "Signoff run" means the whole ``signoff run signoff/fagra.toml`` that
``make test`` starts. Where a run named in the plan is not made, the entry
says so.

====  ========  ==========================================  ==========================================  ==========================================
Item  Severity  Failing case                                Fix                                         Covered by
====  ========  ==========================================  ==========================================  ==========================================
R1    serious   An hv NMOS source follower on VO needs a    Regulated output: hv PMOS pass device in    headroom bench at slow, 0 C and fast,
                gate near 1.6 V at slow, 0 C, 1.6 V. Body   a flipped-voltage-follower loop around an   70 C (and typ), in the signoff run,
                effect leaves VO − VREF at 0.23 to 0.28 V,  hv NMOS sense device. VO − VREF and         printing vo_above_vref_v and
                under the 0.3 V floor.                      VDD − VG held with margin. New locked row   vg_headroom_v. stage1_loop bench at every
                                                            stage1_stability.                           corner, 1.6 and 3.3 V, in the signoff run.
R2    serious   No port carried the stage-2 current, and    Stage 2's diode returns to its own port     headroom bench's stage2_current_na, read
                device probes void a signoff run, so        vss2, which benches take to VSS through a   from the vss2 source, in the signoff run
                stage2_current could never print.           0 V source. Conduction guards read the      (row stage2_current at slow, 0 C).
                                                            main supply current.
R3    serious   A late VDDL or a reset sampled on TCK       Every flip-flop reset asynchronously by     tests/ctrl/tb_ctrl_reset.sv (random
                could close the VO and VREF gates           RST_N, enables decoded so that no state     register states, TCK low, RST_N opens
                together and lift VREF by 0.15 to 0.2 V.    asserts s_vo with s_vref or s_out with      every gate) and tb/tb_logic.sv (every
                                                            s_gnd.                                      value of the gate bits), in the logic
                                                                                                        bench. top bench with VDDL rising
                                                                                                        1.1 ms after VDD, in the signoff run.
R4    moderate  DC, AC and noise benches could settle in    Each such deck sets a .nodeset from {vdd},  line, tc, headroom, psrr, noise,
                the loop's zero-current state, and one      prints the supply current and prints no     stage1_loop, follower and mismatch
                void mismatch sample fails vref_spread.     figure where the loop does not conduct.     benches in the signoff run, at every
                                                                                                        corner and over the 30 samples.
R5    moderate  The follower's feedback wire was inside     Separate inp and inn ports, loop closed     follower bench at every corner, 2.5 and
                its cell, so its phase margin could not     in fagra_top, follower bench wired as the   3.3 V, in the signoff run. The pad's
                be measured.                                top cell with the probe between out and     overshoot in the testpath bench is not
                                                            inn.                                        printed.
R6    moderate  A 15 nA tail slews 30 pF at 0.5 V/ms, so    Tail of at least 60 nA at slow, 0 C         testpath bench at every corner, 2.5 and
                a 3 ms testpath run reads the pad while     (70 nA in the schematic), 1.5 ms between    3.3 V, and over 30 mismatch samples, in
                it is still slewing.                        each pad closure and its sample, mirror     the signoff run. The pad's settling time
                                                            and input devices of at least 40 um².       to 1 mV is not printed.
R7    moderate  The planned start-up ramps stopped at       The deck takes {ramp} and stops 6 ms        startup bench at 1 us, 100 us and 10 ms
                1 ms while the locked row asks for 10 ms.   after it; the kick is sized for the 10 ms   at every corner, in the signoff run.
                                                            ramp.
R8    moderate  After VDD sits at 0.8 V for 1 s the kick    Re-arm whenever the loop current is         restart bench, dips of 1 ms and 1 s, at
                node keeps its charge and cannot restart    absent (the release mirror discharges the   every corner, in the signoff run.
                the loop.                                   kick node only while the loop conducts).
                                                            New locked row restart.
R9    moderate  The stage-2 current budget assumed 1.5 nA   Budget restated at 90 nA typical, output    idd bench at typical, 3.3 V, 27 C, and
                at slow and ignored its 12 to 20 fold       sized for the fast, hot load.               headroom bench at fast, 70 C, in the
                rise at typical.                                                                        signoff run. The stage-2 inversion
                                                                                                        coefficient is not printed.
R10   moderate  The top bench's ripple left the supply      Ripple kept inside 1.6 to 3.3 V, 20 ohm     top bench at every corner, in the signoff
                range at 1.6 V, and a 10 nH feed rang       source with no inductance.                  run. It fails a source with ripple outside
                after every edge.                                                                       the range and prints pin_min, which dips
                                                                                                        2 mV for a few ns as a level shifter
                                                                                                        flips.
====  ========  ==========================================  ==========================================  ==========================================

2 Second reading of the plan
============================

A second reading of the plan and the specification, also without
simulation, raised four cases. Each was run on the first cut. The table below
gives the outcome.

====  ========================================  ====================================================  ==========================================
Item  Case                                      Outcome                                               Covered by
====  ========================================  ====================================================  ==========================================
S1    At slow, 0 C the sense current flows      Held for the first cut (design notes, note 1).        stage1_loop bench at every corner, 1.6
      into VO with only stage 2 to sink it,     Fixed: a bias replica of half of stage 2 on VO sinks  and 3.3 V. Own row stage1_loop_gain
      so the output loop loses its gain.        twice the sense current at every corner.              (at least 40 dB) beside stage1_stability.
S2    Start-up rows could pass a reference      Already handled. The settle, startup and restart      tests/cases/measure_settle.sp and
      that has not started, because "final"     benches take their final values from a conducting     measure_settle_pair.sp, and the three
      is the record's last value.               operating point at the same corner and supply, and    benches in the signoff run.
                                                fail a record that does not reach and stay within
                                                1% of it.
S3    Start-up overshoot of VO on a 1 us ramp   Held: VO reached 1.39 V at typical, 0 C and 1.49 V    headroom bench at every corner, where
      can overstress the lv devices, and the    at slow. Fixed by a zero-Vgs limit on the kick        vo_max_v is the highest VO over the DC
      DC headroom sweep does not see it.        current (design notes, note 6).                       sweep, 1 us and 100 us ramps to 3.3 V
                                                                                                      and a dip recovery. A record that does
                                                                                                      not end within 1% of the sweep's VO
                                                                                                      gives no figure.
S4    A signed test-path error lets a large     Held for the plan's definition. Fixed: the error is   tests/cases/measure_pad_error.sp (errors
      negative error pass the 12 mV limit.      the magnitude of the pad voltage less the node's      of both signs, missing input), testpath
                                                test-off value.                                       bench in the signoff run.
====  ========================================  ====================================================  ==========================================

3 Departures from the plan
==========================

The first cut departs from the plan where the plan's device or method did
not work. Each departure is listed below with its reason.

- Stage 1 uses sg13_lv devices: the bias replica (XRL, a zero-Vgs copy of
  stage 2) and the two diodes (XS2, XS4) that set VO − VREF in the gate
  stack. Both track stage 2 over process and temperature, which hv devices
  do not.
- The kick limits its current with a zero-Vgs sg13_lv device (XKL), so that
  VO stays below 1.3 V on fast ramps.
- fagra_stage2 has a fourth port (vss) for the sg13_lv device's body, which
  is the substrate.
- fagra_top holds a two-input hv NOR that makes the follower's en_b from
  the VO and VREF enables.
- The testpath bench takes the test-off values from a transient after a
  supply ramp instead of an operating point (design notes, note 7).
- Every bench feeds VDD through 20 ohm, the DC, AC and noise benches
  included, and every core bench holds the disabled follower on VBP as the
  next stage (design notes, note 10).
- The conduction guard (benches/lib/conducting.spi) takes 1 nA of supply
  current rather than a tenth of the typical current, because the
  conducting core draws 2.9 nA at slow, 0 C, itself under a tenth of its
  typical 30 nA, and it also requires VO at least 0.3 V above VREF.

4 Review of the first whole design
==================================

The first design that met every locked row on the schematic was simulated
again with its inner nodes saved, at the three corners. Five cases came out
of its waveforms, each below with its failing case, severity, fix and the
row or run that covers it now.

R11 No start-up on a slow supply ramp
-------------------------------------

Failing case (serious): with the startup bench at a 1 s ramp the core stayed
in its zero-current state, 9.6 pA at the end of the run at slow and 28 pA at
typical, against 4.2 nA and 44.8 nA when it conducts. The capacitor kick
couples C dV/dt, 0.5 pA through 0.15 pF at 3.3 V/s, so it only worked on
fast ramps.

Fix: the kick is kept, and an hv PMOS held off by its gate on VDD pulls the
kick node up by its leakage for as long as the loop is dead, while a
zero-Vgs sink keeps the picoamps of a low state away from the release
mirror (design notes, note 11). Its current, at most 0.2 nA at fast, 70 C,
is in every supply-current figure.

Covered by: own rows startup_slow_ramp (ramps of 100 ms and 1 s, every
corner), restart_slow_return (a 1 s dip to 0.8 V with a 1 s return) and
startup_mismatch (1 us and 1 s ramps, 30 samples at typical), in the
signoff run, and the startup and restart benches in ``make crossings``
(doc/crossings.rst).

R12 VO above its ceiling in test mode
-------------------------------------

Failing case (serious): in the top bench VO jumped to 1.44 V at fast when
the VO input gate and the follower enable closed, and dipped to 0.64 V when
the running follower met the pad at 0 V, leaving VO − VREF at 0.23 V at
slow before a rebound to 1.29 V at fast. VREF moved by up to 15 mV. The
headroom bench, which holds no test frame, saw none of it.

Fix: the follower's wells are on VDD, its input is parked at VO while
deselected, VREF's gate goes through a zero-Vgs limiter, and the controller
lands the pad on the idle follower before it starts (design notes, notes 14
and 15). No test-path figure or pair area was eased.

Covered by: own rows top_vo_ceiling (VO at most 1.3 V over the whole record)
and top_vo_headroom (VO − VREF at least 0.3 V from the end of start-up), at
every corner, the printed vref_test_excursion, and the controller's
sequence checks in the logic bench (tb/tb_logic.sv).

R13 A gate left closed when VDDL collapses
------------------------------------------

Failing case (moderate): a level shifter whose output was high held it if
VDDL then collapsed, since its latch runs on VDD, so a mux gate stayed
closed until VDDL returned and RST_N reset the controller, or VDD was
cycled.

Fix: the fall of VDDL is coupled through a 54 fF MIM onto a hold node that
turns on a PMOS lifting q_b, and the power-up keeper then pulls q low, so
out falls and out_b rises. The path acts on the edge and draws no static
current from VDD. A restore device recharges the hold node once out_b is
high.

Covered by: the lshift bench, which collapses VDDL with the input high and
counts in lshift.failures an output that does not fall within 10 us or
rises again before VDDL returns, at every corner (row lshift_function).

R14 Figures the review table did not print
------------------------------------------

Failing case (moderate): the pad's overshoot (R5), its settling time to
1 mV (R6), the stage-2 inversion coefficient at fast, 70 C (R9), the
follower's tail current and the main supply current at every corner were
not printed.

Fix: the testpath bench prints pad_overshoot_mv and pad_settle_us, the
headroom bench prints stage2_inversion from a gate sweep of a copy of the
zero-Vgs device at its operating point (benches/lib/inversion.spi, with its
known answers in tests/cases/measure_inversion.sp), and the top bench
prints follower_tail_na and idd_na at every corner.

Covered by: printed (stretch) rows pad_overshoot, pad_settling,
stage2_inversion, follower_tail, supply_current_corners and
vref_test_excursion in the signoff run. None is bound.

R15 Simulator options at level-shifter edges
--------------------------------------------

Failing case (moderate): the testpath and idd decks ran with backward Euler
and a 0.01 fC charge tolerance to get past a time step too small at node
vdd, blamed on the level shifters' latch contention, where the top bench
shows 100 uA spikes in the supply current.

Fix: the cause is the simulator's step control, not the latch (design
notes, note 17). The idd deck caps its step at 1 us and runs on the
project's options. The testpath deck keeps its two options, because one
run in 66 still stops at a select breakpoint without them.

Covered by: the idd and testpath benches in the signoff run at every corner
and over the mismatch samples, and ``make crossings``.

5 Reading of the layout plan
============================

The plan for the drawn core was read against the sign-off command's rules
before any device was drawn. Three cases came out of it.

R16 The core's schematic must bring its sub-blocks
--------------------------------------------------

Failing case (serious): once fagra_core is listed as a leaf in place of its
three sub-blocks, signoff finds a subcircuit only in the cell's own files
and their includes, another listed cell or the kit, so a fagra_core
schematic that only instantiated fagra_stage1, fagra_kick and fagra_stage2
could be neither simulated nor compared.

Fix: cells/fagra_core.spice includes its three sub-blocks, which serves both
configurations.

Covered by: ``signoff run signoff/core.toml`` (LVS and the core_line bench
on the extraction) and every core bench of signoff/fagra.toml.

R17 Circuit faults that no longer reach the run
-----------------------------------------------

Failing case (serious): once the core is drawn its extraction is simulated
whatever cells/ says, so a planted fault that edits only the schematic of
the core would pass unseen, and the planted fault would seem caught only
while the schematic is simulated.

Fix: the planted fault that ties stage 2 to VDD changes the layout script
and the matching schematic line together, and is built with
``make gds``.

Covered by: the [[fault]] entries for tests/faults/stage2_on_vdd_layout.patch
in both configurations (line_sensitivity and core_line_sensitivity must
fail on the extraction). The earlier patch that edited only the schematic
is removed.

R18 End dummies that carry current
----------------------------------

Failing case (moderate): an sg13_lv end dummy that shared a stage-2 unit's
VO drain, with its gate and source on VSS, would be one more zero-Vgs unit
without body effect, some 30 nA at fast and 70 C, and would move VREF.

Fix: every dummy sits on its own diffusion with each terminal tied off.

Covered by: LVS of the drawn core in ``signoff run signoff/core.toml``,
which counts any such dummy as an extra device.

6 Reading of the model and logic plan
=====================================

The plan for the real-number model, the controller's logic bench and the
last planted faults was read against the specification before they were
built. Two cases came out of it.

R19 A model fault that the refit absorbs
----------------------------------------

Failing case (serious): the model bench refits every parameter from the
netlist it is given, so a slip that the fitted forms can follow moves the
model and the transistors together. One stage-2 unit finger too many or too
few moves the W/L ratio and with it the temperature coefficient by about
46 ppm/C by estimate, and the refit follows it, so model.vref_error_pct
would stay near zero. A planted fault of that kind would never be caught by
the agreement row. This case was reasoned, not simulated.

Fix: the model's own figures, line sensitivity and temperature coefficient
from its fitted parameters, have own rows held to the specification's
limits (model_line_sensitivity and model_temperature_coefficient), so a
fault that moves them past a limit is caught. The planted model fault is a
slip that breaks the model's assumption that VDD reaches VREF only through
VO: one of stage 2's six lv unit fingers is drawn with its drain on VDD
(tests/faults/stage2_finger_on_vdd_layout.patch, in the layout script with
the matching schematic line, built with ``make gds``). The refit cannot
follow it, because stage 2 is fitted with VO driven at the corner's supply.

Covered by: the [[fault]] entry for that patch in signoff/fagra.toml
(model_agreement must fail at every corner), and the three model rows in
the signoff run.

R20 A logic bench that no corner's fit reaches
----------------------------------------------

Failing case (moderate): the logic bench is a command bench with
no_corners, and benches share no results, so it cannot read the parameters
that the model bench fits in the same run. If it ran the model with
parameters of its own, or with a committed file that the circuit has since
left behind, its check that the pad follows the selected node would hold
the controller to a model that no longer matches the transistors.

Fix: the logic bench checks sequences only and runs the model with the
committed typical parameters, model/fagra_model_typ.svh, which
``make model-params`` writes from a typical run of the model bench. At
typical the model bench also runs the model with that committed file and
prints model.committed_vref_error_pct, held by the own row
model_committed_parameters to the same 0.5 % as the agreement row, so a
stale file fails the signoff run. The pad's settling against the fitted
model is printed by the model bench at every corner.

Covered by: the logic bench (logic.failures and logic.reset_unknown_outputs)
and the model bench at every corner, in the signoff run, and the planted
logic fault in signoff/fagra.toml.

7 Review of the built specification
===================================

The design that first met every row of the specification with the core
drawn and extracted was reviewed by running its main command on a clean
clone, by reading its netlists, benches and layout script, by measuring
its GDS and extraction, and by simulating the top bench at slow and fast
with the inner nodes saved. The cases below came out of it, each with its
failing case, severity, fix and the row or test that covers it now. R27,
test mode's move of VREF, belongs to the drawing of the whole macro and is
not yet mended.

R21 The main command failed
---------------------------

Failing case (serious): ``make`` ran the top bench for 4.5 minutes and
then exited 2, because signoff sim cuts its printed line short after the
first figures and the Makefile looked for VO and the supply current in that
line. ``make gds`` with PYTHON_EXE unset stopped on "Permission denied", and
a clone under a path with an upper-case letter failed ``make test`` at
once, since ngspice folds the d_cosim line to lower case.

Fix: ``make`` reads VREF, VO and the supply current from the run's
spec/values.csv (benches/top_figures.py) and names the netlists they came
from. The Makefile takes the same tool defaults as .ci/run, which also
checks Magic and Netgen. The co-simulation deck names the controller image
by a lower-case link beside it.

Covered by: tests/benches/test_top_figures.py (a table with the rows, one
without, a garbled one), tests/ctrl/test_cosim_case.sh (the co-simulation
run through a path with upper-case letters), and ``make`` on a clean clone.

R22 Figures from a dead operating point
---------------------------------------

Failing case (serious): the settle, startup, restart, mismatch, tc and
headroom benches took their final or reference values from an operating
point guarded only by a supply current above 0.4 nA. The zero-current state
with the kick armed draws 16.7 nA, so a dead operating point would have
stood as the final value, and a dead transient near it would have settled
at once.

Fix: one guard fragment, benches/lib/conducting.spi, used by every core,
top and model bench: supply current above 1 nA and VO at least 0.3 V above
VREF, at every sweep point or at the operating point. The transient benches
also hold the operating point to the end of their own record
(benches/lib/op_match.spi). A bench prints no figure when either fails. The
six written-out guards are gone.

Covered by: the conducting and op_match cases in tests/measure/run_tests.sh
(a dead state with the kick armed, a stuck-low state, either side of both
limits, a failure at either end of a sweep, missing and garbled inputs),
and every row that reads these benches.

R23 Stage 1 out of regulation at the bottom of the range
--------------------------------------------------------

Failing case (serious): the gate stack held four gate-source voltages, so
XPG ran in triode at 1.6 V and 70 C at every corner (79 mV of drain voltage
against a saturation voltage of 133 mV at ss). VO fell 15 to 19 mV from 1.7
to 1.6 V, which set the line sensitivity at 70 C and moved VO by up to 1.7%
under ripple at the 70 C, 1.6 V crossings.

Fix: the sense pair runs at a sixth of its former density (a replica of a
third of stage 2, a quarter-unit sense current, XS1 and XSN 240 and 60 um),
which lowers the stack without moving VO (design notes, note 27). XPG keeps
at least 61 mV over its saturation voltage at every corner and crossing on
the schematic, and VO − VREF is 0.348 V at ff, 0 C, its lowest.

Covered by: own row stage1_low_supply_gain (headroom bench, VO's supply gain
from 1.6 to 1.7 V, at most 20 mV/V at 0 and 70 C, every corner), the
locked stage1_headroom row at 0 and 70 C, and the crossings.

R24 Start-up resting on a near-stall
------------------------------------

Failing case (serious): on the whole circuit at slow, VO sat 10 to 13 mV
above VREF from about 0.5 to 2.6 ms before it took off, and VREF left its
1% band for the last time 3.01 ms after the ramp. The kick's current went
into VO and VREF through the replica in reverse, and nothing drove the gate
stack until they had charged (design notes, note 28).

Fix: part of the kick is drawn from VBP, so the gate stack charges from the
start, and the kick holds until VO is above the hv threshold.

Covered by: own row top_settling (the top bench's VREF within 1% of a second
macro's operating point after its supply ramp, at most 5 ms at every
corner), and the locked settling, startup and restart rows.

R25 The drawn core's rows and pairs
-----------------------------------

Failing case (serious, layout): the first drawing was a set of
one-dimensional rows, 547 by 206 um with 6% of it devices, a tap beside
every unit and 500 um tracks on VBP, the kick node and VREF. XLV and XHV,
which make VREF, sat 140 um apart, and the sense pair XS1 and XSN was
neither interleaved nor dummied. Its non-port spines were ordered
alphabetically, so the kick node trig ran 1.0 um from vg for 104 um on
Metal3, 4.82 fF in the extraction and 2.3 times the direct VDD-to-vg
wiring, while design note 23 put the remaining coupling in the risers.

Fix: the second drawing of layout/fagra_core.py, 166.6 by 142.4 um. Each
matched set is a two-dimensional common-centroid array in its own tap ring,
generated with equal second moments. XLV and XRL share one centre with XHV,
XRH and XMN, and XS1 and XSN are interleaved with dummies. The kick limit
and the release devices lie outside the precision arrays, with the MIM
capacitors over them (design notes, notes 30 and 31). Every channel and the
spine bus are ordered by role, and the script stops if trig, kick or vdd
would run beside vg, VREF, VO or the loop without a vss track between.
Note 23 is corrected.

Covered by: the goal on fagra_core.area_um2 (at most 25,000 um²), the
project's GDS check of the matched groups (layout/check_matching.py, row
core_matching, with its tests in tests/layout/test_check_matching.py and the
planted fault stage2_units_swapped_layout, which only it catches), LU.b in
``make rules``, DRC and LVS in ``signoff run signoff/core.toml``, and the
role check in every ``make gds``.

R26 Supply current of the kick's release
----------------------------------------

Failing case (moderate): the release branch copied a full loop unit at every
corner, 7.5 nA at typ and 95 nA of the 566 nA at fast, to hold its switch
against a leakage of 1 to 88 pA, and its threshold sink took 2.3 of the
7.5 nA at typ, not the eighth its comment gave.

Fix: the branch is an eighth of a unit (XPM 0.5 um), with a mirror gain of
eight onto the kick node, and the threshold sink is gone (design notes,
note 28). With the smaller unit of R23 the whole circuit draws about 380 nA
at fast, 70 C, 3.3 V on the schematic.

Covered by: own row top_supply_current_fast (the top bench's supply current
at fast, at most 450 nA), and the slow-ramp, dip and mismatch start-up rows.

R28 Datasheet prose behind the design
-------------------------------------

Failing case (moderate): the datasheet said that a level shifter whose
output is high holds it through a VDDL collapse, and that the follower's
input floats while deselected. The shifter now returns low and the input is
parked.

Fix: the test-mode section and the rest of the datasheet's prose were read
against the cells and corrected.

Covered by: reading; no test reads prose.

R29 Conditions of a reading
---------------------------

Failing case (moderate, from runs after this review): the datasheet gave no
ripple shape, pad DC load, TM level between frames or slow VDDL fall. Fix:
sections 4 and 7 state them. Covered by: reading.
