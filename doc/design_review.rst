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
- The conduction guards use 0.4 nA rather than a tenth of the typical
  current, because the conducting core draws 4.2 nA at slow, 0 C, which is
  itself under a tenth of its typical 45 nA.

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
