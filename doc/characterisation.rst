==================================
Characterisation of the hv devices
==================================

The ACM engine, the search and the audit read three numbers per device and
corner: the slope factor n, the specific current per square Isq and the
threshold VT0. We take them from the kit's models of ``sg13_hv_nmos`` and
``sg13_hv_pmos`` with ``bin/omeris char``, which writes one table per process
to ``tests/cases/char_tt.tcl``, ``char_ss.tcl`` and ``char_ff.tcl``, and a
table over a grid of unit sizes to ``tests/cases/char_geometry.tcl``.

Sweep
=====

For each process (tt, ss, ff) and temperature (−20, 27 and 85 °C) one ngspice
deck loads the hv section of the kit's MOS corner library and sweeps both
devices. The nine corners carry the names of the locked corner list, from
``tt_cold`` to ``ff_hot``.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - device
     - W 10 um, L 10 um, one finger
   * - bias
     - \|VDS\| 1.65 V, source and bulk at 0 V
   * - gate
     - \|VGS\| from 0 to 3.3 V in 1 mV steps
   * - current
     - read in the source lead, so the drain junction's leakage stays out
   * - output
     - ID and gm/ID (ngspice's ``deriv`` of ln ID) against VGS

The decks run in parallel, one ngspice process of one thread per worker, each
worker in its own folder under ``build/char/``. The worker count defaults to
the number of cores that ``nproc`` reports. The tables do not depend on it, and
a run with one worker and one with eight gave byte-identical files.

We tightened ngspice's tolerances to ``abstol=1e-16`` and ``reltol=1e-5``,
because the sweep starts near 10 fA. In a trial deck at tt and 27 °C the
default abstol of 1 pA moved Isq by 2 % and the default reltol by 0.01 %.
Going further, to abstol 1e-18 and reltol 1e-6, sent every point through gmin
and source stepping and took seventeen times as long for the same n and Isq.

Extraction
==========

We read the three numbers from gm/ID, as the ACM model defines them.

- n is 1 / (φt · max gm/ID), the weak-inversion plateau, with φt = kT/q at
  the sweep's own temperature.
- IS is ID / 3 at the point where gm/ID has fallen to two thirds of its
  maximum, which is if = 3. Isq is IS · L / W.
- VT0 is VGS at the same point, since VP equals VS at if = 3.
- The swing is the VGS step over one decade of ID at the middle of the
  plateau. It is read apart from n, so n φt ln 10 must come out close to it.

The extraction refuses a sweep rather than write a doubtful row.

- n must lie between 1.05 and 2.0. A bulk MOS device has n above 1, and a
  value near 1 or above 2 comes from a sign or sweep fault rather than from
  the device.
- gm/ID must stay within 2 % of its peak over at least one decade of ID,
  otherwise the sweep has no weak-inversion plateau to read n from.
- The sweep must reach if = 3.
- A sweep file that is missing, cut short, garbled or of the wrong sign, whose
  current does not rise with \|VGS\|, or whose gm/ID is more than 0.1 % off
  the slope of ln ID stops the command, and no table is written.

Second method
=============

As a check on the gm/ID reading we fit the whole ID–VGS curve to the UICM by
least squares on ln ID, with ln IS, n and VT0 free and ir dropped, since
\|VDS\| = 1.65 V holds the device deep in saturation. The fit uses the points
with 0.01 ≤ if ≤ 100, where if is taken with the fit's own IS. Below that
range n rises as the surface potential falls, and above it the mobility falls
off, and neither is in the UICM with constant n. A point at the window's edge
can flip in and out from one fit to the next, and when a window comes back the
last fit uses the points that both windows share. A grid of 27 seeds around
the gm/ID values found two windows one point apart that both reproduce
themselves for the nMOS at tt_cold and at tt_hot, with Isq 0.06 % and 0.01 %
apart. The fit starts from the gm/ID values, so it picks the same one on
every run.

Results at tt and 27 °C
=======================

These are the tables that ``bin/omeris char`` wrote in commit ``69d036b``.
``make char-check`` writes them afresh in every CI run and compares them
byte for byte, and they were equal in the ``.ci/run`` of ``9a55ab5``.

.. list-table::
   :header-rows: 1

   * - device
     - n
     - Isq (nA)
     - VT0 (V)
     - swing (mV/dec)
     - n, fit
     - Isq, fit (nA)
     - VT0, fit (V)
   * - sg13_hv_nmos
     - 1.3747
     - 55.279
     - 0.5744
     - 82.14
     - 1.3770
     - 59.676
     - 0.5784
   * - sg13_hv_pmos
     - 1.5396
     - 26.871
     - 0.6860
     - 91.98
     - 1.5131
     - 24.607
     - 0.6809

At tt and 27 °C the two methods agree within 0.2 % (nMOS) and 1.7 % (pMOS) on
n and within 8.0 % and 8.4 % on Isq, inside the 10 % that this corner must meet.
For the nMOS, n φt ln 10 is 81.87 mV per decade against a swing of 82.14 mV.

Both methods side by side
=========================

The command prints the comparison below for every row, here from the same
tables. The difference is that of the fit from the gm/ID reading.

.. list-table::
   :header-rows: 1

   * - corner
     - device
     - n
     - n, fit
     - diff
     - Isq (nA)
     - Isq, fit (nA)
     - diff
   * - tt_cold
     - nmos
     - 1.3507
     - 1.3575
     - 0.5 %
     - 40.293
     - 44.392
     - 10.2 %
   * - tt_cold
     - pmos
     - 1.5106
     - 1.4892
     - 1.4 %
     - 21.825
     - 20.312
     - 6.9 %
   * - tt
     - nmos
     - 1.3747
     - 1.3770
     - 0.2 %
     - 55.279
     - 59.676
     - 8.0 %
   * - tt
     - pmos
     - 1.5396
     - 1.5131
     - 1.7 %
     - 26.871
     - 24.607
     - 8.4 %
   * - tt_hot
     - nmos
     - 1.4123
     - 1.4061
     - 0.4 %
     - 73.920
     - 76.784
     - 3.9 %
   * - tt_hot
     - pmos
     - 1.5840
     - 1.5503
     - 2.1 %
     - 33.258
     - 29.816
     - 10.3 %
   * - ss_cold
     - nmos
     - 1.3594
     - 1.3653
     - 0.4 %
     - 38.742
     - 42.417
     - 9.5 %
   * - ss_cold
     - pmos
     - 1.5251
     - 1.5035
     - 1.4 %
     - 21.155
     - 19.691
     - 6.9 %
   * - ss
     - nmos
     - 1.3833
     - 1.3846
     - 0.1 %
     - 53.099
     - 56.969
     - 7.3 %
   * - ss
     - pmos
     - 1.5543
     - 1.5275
     - 1.7 %
     - 26.054
     - 23.865
     - 8.4 %
   * - ss_hot
     - nmos
     - 1.4206
     - 1.4137
     - 0.5 %
     - 70.911
     - 73.276
     - 3.3 %
   * - ss_hot
     - pmos
     - 1.5988
     - 1.5649
     - 2.1 %
     - 32.247
     - 28.931
     - 10.3 %
   * - ff_cold
     - nmos
     - 1.3424
     - 1.3503
     - 0.6 %
     - 42.009
     - 46.637
     - 11.0 %
   * - ff_cold
     - pmos
     - 1.4962
     - 1.4748
     - 1.4 %
     - 22.448
     - 20.872
     - 7.0 %
   * - ff
     - nmos
     - 1.3665
     - 1.3697
     - 0.2 %
     - 57.703
     - 62.700
     - 8.7 %
   * - ff
     - pmos
     - 1.5250
     - 1.4985
     - 1.7 %
     - 27.645
     - 25.290
     - 8.5 %
   * - ff_hot
     - nmos
     - 1.4046
     - 1.3993
     - 0.4 %
     - 77.298
     - 80.761
     - 4.5 %
   * - ff_hot
     - pmos
     - 1.5692
     - 1.5356
     - 2.1 %
     - 34.231
     - 30.656
     - 10.4 %

The largest difference is 11.0 %, on Isq of the nMOS at ff_cold. The n values
agree within 2.1 % everywhere.

Misses
======

Five rows differ on Isq by more than 10 %, and we list them as misses rather
than move the fit window until they pass. The test ``char-agreement-2`` fails on
them and is kept in ``tests/misses``.

- nMOS at tt_cold (10.2 %) and ff_cold (11.0 %)
- pMOS at tt_hot (10.3 %), ss_hot (10.3 %) and ff_hot (10.4 %)

The fit gives the nMOS a larger Isq and the pMOS a smaller one at every
corner, and the gap grows toward the cold end for the nMOS and the hot end
for the pMOS. The gm/ID reading takes n at a single point, the plateau's
peak, while the fit spreads the curve's bend over four decades of if with
one n. We have not found out which of the two lies nearer to the current
that the SBCS draws, and the engine reads the gm/ID columns. The
``iref_target`` row holds Iref at tt within 15 % of the sizing's target,
and after extraction Iref at tt lay 7.3 % (``finger``) and 0.9 %
(``stack``) below the target of 4.8 nA in the ``.ci/run`` of ``7d63421``.
The narrow units of the sizing depart from the characterised device by more
than the two methods differ, as the next section says.

Grid of unit sizes
==================

The engine sizes every device with Isq and n of the 10 um by 10 um device,
while the layout builds each device from units of W 1.5 to 9 um and L 6.7 to
10 um in today's sizing. ``bin/omeris char`` therefore also sweeps a grid of
units at tt and 27 °C, which the engine will read to interpolate Isq and n at
each unit's own W and L.

- W is 0.3, 0.5, 1, 2, 5 and 10 um.
- L runs from the kit's least, 0.45 um for the nMOS and 0.4 um for the pMOS
  as ``lib/geometry.tcl`` holds them, through 1, 2 and 5 to 10 um.
- Each unit is one finger with the bias, sweep and tolerances of the table
  above, and gm/ID gives n, VT0 and IS, with Isq = IS · L / W at the unit's
  own W and L. The UICM fit is not run on the grid.
- Every unit is a deck of its own, so the workers share the grid. A deck
  solves all its devices at every point, and k units in one deck would take
  k squared device sweeps.

A sweep that fails the checks of the extraction stops the command, and then
no table is written. The table ``char_geometry.tcl`` has the columns
``device w_um l_um n isq_na vt0_v``, one row per unit. ``char::load_geometry``
refuses a missing or garbled file, another column list, a row of another
length, an unknown device, a value that is not a number above zero, two rows
for one unit, and a device with no row for some W at some L of its grid.
``make char`` writes the table with the others and ``make char-check``
compares it byte for byte.

The values below are from the committed table, which ``make char-check``
wrote afresh to the same bytes in the ``.ci/run`` of commit ``f7c2602``.
``make geometry-table`` types them with ``doc/geometry_table.py``.

.. include:: char_geometry_values.rst

.. figure:: isq_geometry.png

   Isq against unit W at tt and 27 °C, one line per length.
   ``make geometry-plot`` draws it with ``doc/isq_plot.py`` from the same
   table.

The 10 um by 10 um units give the n, Isq and VT0 of the tt rows at 27 °C to
the last digit, which test ``char-geometry-10`` checks. Around today's units,
an nMOS unit of W 1 to 2 um at L 5 to 10 um carries 49.6 to 55.2 nA, 0.90 to
1.00 of the 55.279 nA of the 10 um by 10 um device, and a pMOS unit of W 2 to
5 um at L 10 um carries 27.2 to 27.9 nA, 1.01 to 1.04 of 26.871 nA. At L 2 um
and below the nMOS departs far more, up to 3.2 times at W 0.3 um and
L 0.45 um. Isq of the nMOS is not monotonic in W. At L 5 and 10 um it is
least at W 1 um, and at L 0.45 um it rises again from W 1 to 2 um. The pMOS
stays within 35 % of its 10 um by 10 um value over the whole grid.

Geometry factor at other corners
================================

We plan to take the geometry factor, Isq of a unit over Isq of the 10 um by
10 um device at the same corner, from tt at 27 °C and apply it at every
corner. To test that, ``bin/omeris char`` runs the smallest unit and a middle
one of each device at ss_cold and ff_hot as well, and prints their factors
beside those at tt. The table gives the figures that ``make char-check``
printed in the run named above. They are printed figures, and the command
does not fail on them.

.. list-table::
   :header-rows: 1

   * - corner
     - device
     - W (um)
     - L (um)
     - factor
     - factor at tt
     - difference
   * - ss_cold
     - nmos
     - 0.3
     - 0.45
     - 4.2054
     - 3.2071
     - +31.13 %
   * - ss_cold
     - nmos
     - 2
     - 2
     - 1.2665
     - 1.1949
     - +6.00 %
   * - ss_cold
     - pmos
     - 0.3
     - 0.4
     - 1.0802
     - 1.1295
     - −4.37 %
   * - ss_cold
     - pmos
     - 2
     - 2
     - 1.1210
     - 1.1205
     - +0.05 %
   * - ff_hot
     - nmos
     - 0.3
     - 0.45
     - 2.7002
     - 3.2071
     - −15.81 %
   * - ff_hot
     - nmos
     - 2
     - 2
     - 1.1307
     - 1.1949
     - −5.37 %
   * - ff_hot
     - pmos
     - 0.3
     - 0.4
     - 1.1907
     - 1.1295
     - +5.42 %
   * - ff_hot
     - pmos
     - 2
     - 2
     - 1.1192
     - 1.1205
     - −0.12 %

The factor of the tt corner holds within 0.12 % for the middle pMOS unit and
within 5.4 % for the smallest. For the nMOS it moves by 6 % at the middle
unit and by 31 % at ss_cold and 16 % at ff_hot at the smallest, so a factor
taken at tt would misplace Isq of small nMOS units at the corners by that
much. Today's units lie at L 6.7 to 10 um, longer than the middle unit, and
we have not run them at these corners.

Limits of the tables
====================

- The corner tables belong to a 10 um by 10 um device, and the grid covers
  tt at 27 °C only. The engine still sizes with Isq of the 10 um by 10 um
  device, and the 1.5 um by 8.635 um unit of M2 carries 0.855 of the table's
  Isq at tt (test ``sbcs-width-1``, a listed miss, in the run of
  ``tests/sbcs.test`` on commit ``dc60bd0`` that ``doc/acm_engine.rst``
  names). The engine's use of the grid is listed as
  ``omeris:char:unit_grid`` on ``signoff/pending``.
- The tables hold tt, ss and ff only. The kit's sf and fs sections and its
  mismatch sections are not swept.
