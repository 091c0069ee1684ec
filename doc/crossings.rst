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

The sweep has not been run on the second core (design notes, notes 27 to
32, and its second drawing), and ``make crossings`` now runs it as a
configuration of its own, which has not been run whole either. The table is
the last whole sweep, made by the earlier script on the first core, and
none of its figures stands for the present design. It holds the sweep of
``make crossings`` run on 2026-12-25 on commit 8f33f35 with the extracted
core: 180 runs, 15 at each of the twelve
crossings. Every core bench (stage1_loop, headroom, line, the five startup
ramps and the three restart runs) met its rows at every crossing, and so did
the follower and the test path. Five figures failed:

- The top bench at the three crossings of 70 C and 1.6 V counted one
  failure each: VO moved 1.74% at ff_70c_1v6, 1.41% at fs_70c_1v6 and 1.19%
  at sf_70c_1v6 from its test-off value under the supply ripple, against the
  bench's own 1%, while VREF held within 0.07%. XPG has too little drain
  voltage there (design notes, notes 13 and 22, with ten recorded attempts). The
  case stands in signoff/pending as crossing_vo_ripple.
- The level-shifter bench did not finish within signoff's 30 minutes at
  ss_0c_3v3 and sf_0c_3v3. The cause was the bench's current tolerance, not
  the cell (design notes, note 25). With it mended, the bench at those two
  crossings (``signoff sim crossings/crossings.toml lshift``, with the bench
  as committed in c71e342) counted no failure, with a delay of 13.8 and
  8.2 ns. The table below still holds the two time-outs of the whole
  sweep.

The sweep before it, on the same layout with a smaller kick capacitor and
the default gmin, failed at every operating-point bench at fs_0c_1v6 and at
start-up at ss_bcs (5.65 ms); design notes, note 23, gives both and their
fixes. Earlier sweeps ran on the schematic while the test path and the core
were changing; their records are not kept.

The top bench over ten fixed-seed mismatch samples at typical (the command
of ``make top-mismatch`` with ``-j 2``, on commit 8f33f35) counted no failure in any sample: VO held
within 0.72 to 0.75% of its test-off value under the ripple, VREF within
0.028%, VO peaked at 0.934 V at most and stayed at least 0.408 V above VREF.


.. include:: crossings_table.rst
