===============================================================================
Fagra nanoamp voltage reference
===============================================================================

1 Description
=============

Fagra is an always-on voltage reference of about 0.40 V for a primary-cell
power-management chip on IHP SG13G2. It runs from 1.6 to 3.3 V and draws
about 45 nA at 3.3 V and 27 C.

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

2 Pins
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
through the chip's own buffers. Its pins are given in the table below.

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

3 Operating corners
===================

Every figure is judged at the three corners given in the table below.

======  ============  ======  ======  ===========
Corner  Process       VDD     VDDL    Temperature
======  ============  ======  ======  ===========
typ     tt, typical   3.0 V   1.20 V  27 C
slow    ss, worst     1.6 V   1.08 V  0 C
fast    ff, best      3.3 V   1.32 V  70 C
======  ============  ======  ======  ===========

Rows with their own supply or temperature points (line sensitivity, PSRR,
temperature coefficient, test path) sweep them at each corner.

4 Electrical characteristics
============================

.. results: begin

The table is filled in from a whole signoff run by doc/results_table.py.

.. results: end

5 Test mode
===========

A frame is a start bit (1), the 16-bit key 0xF4A7 sent MSB first and a 2-bit
select, sampled on rising TCK edges. The select codes are given in the table
below.

======  ========  ==========  ==================
Select  Follower  Input gate  Pad gate
======  ========  ==========  ==================
00      off       none        none (pad open)
01      on        VO          follower output
10      on        VREF        follower output
11      off       none        ground
======  ========  ==========  ==================

A frame with a wrong key opens every gate and turns the follower off. Each
change is made break-before-make. The pad gates open first, then the input
gates. Two TCK cycles later the new input gate and the follower enable close,
and the pad gate closes 16 cycles after that. The pad should be read at least
1.5 ms after its gate closes.

Every flip-flop is reset by RST_N without a clock, and no register state
closes the VO and VREF gates together or the follower-output and ground gates
together. Each level shifter powers up with its output low, so a late or
missing logic supply leaves the pad open. A level shifter whose output is
already high holds it if VDDL collapses afterwards, until VDDL returns and
RST_N resets the controller.

In test mode the follower's tail draws 70 nA at slow, 0 C, 2.5 V and 7.4 uA
at fast, 70 C, 3.3 V from VDD. These two figures come from operating points
of the schematic with the follower buffering VREF, run once in plain ngspice
outside CI. Closing the VO input gate disturbs VO for under 2 ms, because
the follower input node floats while it is deselected.
