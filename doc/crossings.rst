===============================================================================
Fagra corner crossings
===============================================================================

1 Crossings
===========

The signoff corners move process, supply, temperature and passives
together. The crossings below cross them where the specification's ranges
allow. crossings/crossings.toml is a signoff configuration of its own, with
the twelve crossings as its corners and the cells and benches of the
sign-off configuration. ``make crossings`` runs it whole with ``signoff run``
outside CI, so signoff judges every row. The table that follows lists the
twelve crossings.

==========  =======  ======  =====  ==========  =====
Crossing    Devices  Supply  Temp   Passives    VDDL
==========  =======  ======  =====  ==========  =====
ss_0c_3v3   ss       3.3 V   0 C    wcs         1.08
ff_70c_1v6  ff       1.6 V   70 C   bcs         1.32
sf_0c_1v6   sf       1.6 V   0 C    typical     1.2
sf_0c_3v3   sf       3.3 V   0 C    typical     1.2
sf_70c_1v6  sf       1.6 V   70 C   typical     1.2
sf_70c_3v3  sf       3.3 V   70 C   typical     1.2
fs_0c_1v6   fs       1.6 V   0 C    typical     1.2
fs_0c_3v3   fs       3.3 V   0 C    typical     1.2
fs_70c_1v6  fs       1.6 V   70 C   typical     1.2
fs_70c_3v3  fs       3.3 V   70 C   typical     1.2
ss_bcs      ss       1.6 V   0 C    bcs         1.08
ff_wcs      ff       3.3 V   70 C   wcs         1.32
==========  =======  ======  =====  ==========  =====

The configuration's rows cover each block's shortest bench (stage1_loop,
headroom and line for the core, follower, testpath and lshift), every ramp of
the startup bench (1 us to 1 s), the restart bench at a 1 ms and a 1 s dip
and at a 1 s dip with a 1 s return, and the top bench's own figures. Each
row that bounds a figure has the limit of the sign-off rows on that figure,
the specification's or the project's own, and the other figures are printed
as stretch rows. The test path is bound from 2.5 V, so its rows hold at the
crossing's own supply at the 3.3 V crossings, and at 2.5 V (rows ending in
_2v5) at the 1.6 V crossings. Every bench holds the drawn core from its
extraction. One bench is run at one crossing while working, for example
``signoff sim crossings/crossings.toml headroom --corner ff_70c_1v6``.

2 Results
=========

doc/crossings_table.py writes the tables below from the spec folder of the
whole run (table.md and values.csv under build/signoff/crossings). The first
gives each row with signoff's status and its worst crossing, and the second
each row's value at every crossing. A run that gave no value is shown as
none, and signoff fails its row.

The table holds the whole run of ``make crossings`` on 2026-12-26 on
commit e6b2589, the second core with its second drawing, every bench on the
drawn core's extraction. It ended SIGNOFF PASS: every row was met at all
twelve crossings. The top bench counted no failure at any crossing, so VO
held within 1% of its test-off value under the ripple everywhere; read from
the run's records, VO moved 0.71 to 0.93% (worst ff_70c_1v6), against 1.19
to 1.74% at the 70 C, 1.6 V crossings of the first core. The first stage's
phase margin was at least 49.1 deg (ss_bcs), VO - VREF at least 0.356 V
(fs_0c_1v6) and VO's supply gain from 1.6 to 1.7 V at most 5.37 mV/V. Every
start-up ended within 1.83 ms of its ramp (ss_bcs, 1 us ramp), and the
whole circuit settled within 1.10 ms of its supply ramp (ss_bcs).

The run before it, on commit a1cd7d6 with the same circuit and drawing,
met every row but startup: one of its 60 runs, sf_0c_3v3 on a 100 us ramp,
stopped in ngspice on a time step too small, which the bench's step cap
then mended (design notes, note 33).

The sweeps before it ran on the first core and drawing: the last, on commit
8f33f35, failed VO's hold under the ripple at ff, fs and sf at 70 C, 1.6 V
and timed out the level-shifter bench at ss_0c_3v3 and sf_0c_3v3 (design
notes, notes 13, 22 and 25); an earlier one failed the operating point at
fs_0c_1v6 and start-up at ss_bcs (note 23). Their tables are not kept.

.. include:: crossings_table.rst
