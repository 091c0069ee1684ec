===============================================================================
Stage-2 sizing
===============================================================================

1 Equation
==========

Stage 2 stacks an sg13_lv NMOS with its gate tied to its source (XLV) over a
diode-connected sg13_hv NMOS (XHV). Both carry the same current. In weak
inversion the zero-Vgs device gives

    I = I0,lv (W/L)lv exp(-Vth,lv(VREF) / (n_lv VT))

and the diode gives

    I = I0,hv (W/L)hv exp((VREF - Vth,hv) / (n_hv VT)).

Equating them gives

    VREF = Vth,hv - (n_hv / n_lv) Vth,lv + n_hv VT ln(K I0,lv / I0,hv),
    K    = (W/L)lv / (W/L)hv.

The threshold difference, scaled by the slope factors, is the CTAT term and
n_hv VT ln(K ...) is the PTAT term. Setting dVREF/dT = 0 gives

    K = (I0,hv / I0,lv) exp( q [ (n_hv/n_lv) dVth,lv/dT - dVth,hv/dT ] / (n_hv k) ),

which is the form of equation 9 in section 2 of "Line Sensitivity Enhancement
of Low Power Voltage Reference Circuits Using a Novel Two Stage Structure in
Subthreshold". Because the lv body sits at VSS, Vth,lv includes the body
effect at VSB = VREF, so the equation is solved with the devices biased as in
the stage.

2 Numbers
=========

The kit's PSP models give the terms directly as per-square currents, so the
compensation equation is solved in the form

    VREF(T) = V_b + n_hv(T) VT ln(K I_lv,sq(T) / I_hv,sq(T, V_b)),

where I_lv,sq is the zero-Vgs current of one 25 um finger of XLV (L = 10 um,
VSB = 0.40 V, VDS = 0.45 V), I_hv,sq is the current of one 10 um finger of XHV
at V_b = 0.40 V, and n_hv comes from the slope over 50 mV. The script
doc/stage2_sizing.py makes the extraction with ngspice and solves for the K
that gives equal VREF at 0 and 70 C. Its output at the typical corner is
given in the table below.

========  ============  ============  =====
T (C)     I_lv,sq (A)   I_hv,sq (A)   n_hv
========  ============  ============  =====
0         2.82e-10      5.96e-10      1.363
27        1.00e-09      2.11e-09      1.376
70        5.36e-09      1.12e-08      1.418
========  ============  ============  =====

The equation gives K = 2.00 at typical, 2.38 at ss and 1.61 at ff, with
VREF = 0.398 V, 0.414 V and 0.377 V. The fingers of the two devices differ
in width, because the lv model's current per square keeps rising with finger
width up to about 100 um, so each device is sized with its own finger width
and the ratio is taken per square.

3 Widths
========

The width is set by the zero-Vgs current at the slow corner and 0 C, which
must be at least 1 nA. At ss, 0 C one 25 um finger carries 0.23 nA at
VSB = 0.41 V, so XLV has six fingers (W/L = 150/10 = 15). XHV then needs
W/L = 15 / K, which is 7.5 at typical. Seven fingers of 10 um (W/L = 7,
K = 2.14) were chosen after a sweep of 4 to 8 fingers at tt, ss and ff,
which gave the lowest worst-corner box coefficient at seven (14, 39 and
97 ppm/C at tt, ss and ff, VO held at 0.80 V). These are schematic runs with
an ideal VO, outside the sign-off tool.

At these sizes the stage carries 1.39 nA at ss, 0 C, 13 nA at tt, 25 C and
180 nA at ff, 70 C (same runs). The supply gain dVREF/dVO is 17 mV/V from 0.7
to 0.9 V and 13 mV/V from 0.9 to 1.2 V at tt. The long channels keep the
lv device's DIBL small, and the large areas (1500 um2 and 700 um2) keep the
mismatch of VREF low.
