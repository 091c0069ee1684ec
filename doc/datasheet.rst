===============================================================================
Fagra nanoamp voltage reference
===============================================================================

1 Description
=============

Fagra is an always-on voltage reference of about 0.40 V for a primary-cell
power-management chip on IHP SG13G2. It runs from 1.6 to 3.3 V, from 0 to
70 C, and draws about 45 nA at 3.3 V and 27 C. It has no trim.

The reference is a nested supply. A self-biased subthreshold first stage on
sg13_hv devices regulates its output VO with a flipped voltage follower (an
hv PMOS pass device around an hv NMOS sense device), and VO feeds nothing but
a two-transistor second stage. That stage stacks a zero-Vgs sg13_lv NMOS over
a diode-connected sg13_hv NMOS. The threshold difference of the two devices
gives the CTAT term and their W/L ratio the PTAT term, so VREF is
temperature-compensated by sizing alone. Because VREF's supply gain is the
product of the two stages' gains, the line sensitivity is far below that of
either stage.

A capacitor kick starts the first stage as the supply rises. Its current
passes through a zero-Vgs copy of the stage-2 device, so the kick cannot drive
VO above its range, and a mirror of the loop current discharges the kick
node once the loop conducts.

A locked test mode brings VO or VREF through a PMOS-input follower to a pad,
or grounds the pad through the mux alone. The follower is biased from the
first stage and draws current only in test mode.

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

================================  ==========  ==========  ==========
Condition                         Min         Typ         Max
================================  ==========  ==========  ==========
Main supply VDD                   1.6 V       3.0 V       3.3 V
Logic supply VDDL                 1.08 V      1.2 V       1.32 V
Temperature                       0 C         27 C        70 C
Load on VREF                                              2 pF
Load on the pad                                           30 pF
VDD for the test path             2.5 V                   3.3 V
Ripple at the VDD pin, 1 MHz                              100 mV pk-pk
================================  ==========  ==========  ==========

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
100 kHz. The select codes are given in the table below.

======  ========  ==========  ==================
Select  Follower  Input gate  Pad gate
======  ========  ==========  ==================
00      off       none        none (pad open)
01      on        VO          follower output
10      on        VREF        follower output
11      off       none        ground
======  ========  ==========  ==================

A frame with a wrong key or a stop bit of 0, as in a frame cut short, opens
every gate and turns the follower off. Each change is made
break-before-make. One TCK cycle after the stop bit
the pad gates open, and on the next the input gates open. Two cycles later
the new pad gate closes, onto the idle follower's output, and 16 cycles after
that the new input gate closes and starts the follower. The pad should be
read at least 1.5 ms after the input gate closes.

Every flip-flop is reset by RST_N without a clock, and no register state
closes the VO and VREF gates together or the follower-output and ground gates
together. Each level shifter powers up with its output low, so a late or
missing logic supply leaves the pad open. A level shifter whose output is
already high holds it if VDDL collapses afterwards, until VDDL returns and
RST_N resets the controller.

The follower's tail current in test mode is the follower_tail line of
section 5. Closing the VO input gate disturbs VO for under 2 ms, because the
follower input node floats while it is deselected.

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
committed typical parameters (fitted at commit 6118557), against VREF of
0.401259 V at 3.0 V and 27 C. They are figures of the model, not of the
transistors.

================================================  =====================  ============================
Record                                            VREF range (V)         Largest deviation
================================================  =====================  ============================
VDD 3.0 to 1.6 V and back over 1 s, 27 C          0.401176 to 0.401259   −0.083 mV (−0.021 %), 1.6 V
0 to 70 C in 1 C steps, 1.6 V (box 68.0 ppm/C)    0.400708 to 0.402619   +1.360 mV (+0.339 %), 70 C
0 to 70 C in 1 C steps, 3.0 V (box 78.3 ppm/C)    0.400782 to 0.402982   +1.724 mV (+0.430 %), 70 C
0 to 70 C in 1 C steps, 3.3 V (box 78.4 ppm/C)    0.400801 to 0.403006   +1.747 mV (+0.435 %), 70 C
================================================  =====================  ============================

9 Layout
========

The drawn core measures 547 um by 206 um. Its matched groups are common-centroid
arrays with end dummies, and VREF and VO are shielded from VDD by VSS metal.

.. image:: ../layout/fagra_core.png
