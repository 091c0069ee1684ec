===============================================================================
Fagra corner crossings
===============================================================================

1 Crossings
===========

The signoff corners move process, supply, temperature and passives
together. The runs below cross them where the specification's ranges allow,
outside CI, by ``make crossings`` (crossings/run.py on
crossings/crossings.toml, which takes the cells and benches of the signoff
configuration and only changes the corners). The table that follows lists
the twelve crossings.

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

At each crossing the runs are each block's shortest bench (stage1_loop,
headroom and line for the core, follower, testpath and lshift), every ramp of
the startup bench (1 us to 1 s), the restart bench at a 1 ms and a 1 s dip
and at a 1 s dip with a 1 s return, and the top bench. The test path is
bound from 2.5 V, so at a 1.6 V crossing its benches run at 2.5 V. Every
bench holds the drawn core from its extraction.

2 Results
=========

The table below gives every figure that a row of the signoff configurations
bounds, with the specification's limit or the project's own, and the
printed figures beside them. A run that gave no figures is a failure.

The table holds the runs that finished in the last ``make crossings``
before this table was committed: 24 runs, all of ss_0c_3v3 but its lshift
and top runs, and the core benches of ff_70c_1v6, each with the extracted
core, all passing. The sweep was stopped there, so the other runs of that
sweep are not in the table and stand in signoff/pending as not run.

Earlier sweeps, whose records are not kept, ran as follows. The core
benches (stage1_loop, headroom, line, every startup ramp and the three
restart runs) ran at all twelve crossings on the core's schematic with its
estimated wire loads, before the arrays were re-united: 132 runs, where the
restart bench stopped on a time step at ss_bcs (design notes, note 12) and
passed at every crossing once mended. The follower, testpath, lshift and
top benches ran at all twelve crossings on an earlier test path, while it
was being changed, so their figures do not stand for the present design.
In that sweep the top bench counted a failure at ff_70c_1v6, VO moving
2.31% under the ripple (design notes, note 13), which stays in
signoff/pending, and the lshift bench of the earlier level shifter did not
finish at ss_0c_3v3.


.. include:: crossings_table.rst
