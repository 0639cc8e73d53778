=============
Pareto search
=============

The committed SBCS sizing is a point of a Pareto front found by a PESA search
(Corne, Knowles and Oates, 2000), the algorithm that the thesis *Design of
an ultra-low-power self-biased current source, independent of supply voltage
and temperature, for analog integrated circuits* (translated title) used in
its section 6.1. ``omeris pareto`` varies the engine's inputs, scores every
candidate in ngspice, and keeps the non-dominated feasible points in an
archive. ``omeris size -archive`` then writes the sizing from the point that a
fixed rule picks.

The search
==========

A genome holds ten genes, each kept between 0 and 1 and decoded on its own
scale. Iref stays at the design centre of 4.8 nA.

.. list-table::
   :header-rows: 1

   * - gene
     - range
     - scale
   * - if2
     - 1 to 10
     - logarithmic, three figures
   * - VS
     - 50 to 100 mV
     - linear, three figures
   * - ifP
     - 0.03 to 0.3
     - logarithmic, three figures
   * - ifX
     - 0.005 to 0.05
     - logarithmic, three figures
   * - if4
     - 0.002 to 0.01
     - logarithmic, three figures
   * - unit W of m12, m34, mx and mp
     - 1 to 10 um
     - steps of 0.5 um
   * - stacking scheme
     - ``long`` or ``stack``
     - choice

All three objectives are minimised. They are the area estimate, the
temperature coefficient and the line sensitivity, each the worse of the two
M3 variants. The area estimate is the footprint of ``sbcs::layout_plan``,
the plan that the tiler lays the block out by (``doc/sbcs_layout.rst``).
Test ``pareto-area-1`` checks that the estimate equals the plan's footprint
in both variants, and ``pareto-area-2`` that the committed sizing lies
within the area row. The design run below was scored with an earlier
estimate, ``floorplan::block``, which the plan replaced in commit
``8e8c075``, so the areas in its archive are those of that estimate.

PESA keeps an internal population of 10 and an archive of at most 100 points,
with a hyper-grid of 8 divisions per objective over the archive's own range.
Parents come from the archive by binary tournament on the squeeze factor, the
count of archived points in the parent's box. A child comes from uniform
crossover of two parents with probability 0.7, else from one parent, and is
then mutated. Each gene moves with a chance of one in ten, and one moves when
none did. A child that decodes to a point already scored breeds again, up to
20 times. When the archive overflows, a point of the most crowded box goes.
The random search draws every candidate from the same 48-bit stream that
PESA's first generation comes from, and both keep their archives by the same
rules.

Scoring
=======

Each candidate is sized by the engine, written as a sizing file, read back,
and turned into one ngspice deck by the netlist writer of ``omeris netlist``.
The deck holds both variants on one 3.3 V supply with their own meters and a
10 um by 10 um nMOS diode each at IREF. It moves between corners with
``alterparam`` on the parameters of the kit's corner library and ``reset``.

- Operating points at tt, ss_cold and ff_hot, each from three nodesets: the
  engine's on-state, every named node at 0 V, and PG 1 V below VDD with the
  other nodes at 0 V.
- At tt, two DC sweeps of VDD from 3.3 V down to 3.0 and 2.7 V and up to
  3.6 V, and two sweeps of temperature from 27 °C down to 3.5 and −20 °C and
  up to 56 and 85 °C. Each sweep leaves the operating point, so no point is
  reached from another branch.
- The deck stops at the first analysis that fails.

The deck leaves the start-up circuit out. Its forced starts are Newton
solutions from nodesets, not the transient release of the ``unique`` bench,
and a DC solve lands on the on-state even from a zero nodeset (finding T8
of ``doc/design_review.rst``). The start check therefore only screens, and
the ``startup`` and ``unique`` benches of the sign-off run decide. ngspice 45
falls back on a 10 us transient when every stepping fails and takes its end
as the operating point. A block that settles in
milliseconds is far from its state by then, and trial decks returned supply
currents of −909 nA that way, so the deck switches the fallback off.

A candidate is feasible when it meets every bound below in both variants.
Area and mismatch are checked before ngspice, so a candidate that fails them
is never simulated.

.. list-table::
   :header-rows: 1

   * - bound
     - where
     - limit
   * - Iref
     - tt, ss_cold, ff_hot
     - 2.75 to 9 nA
   * - power, load included
     - tt, ss_cold, ff_hot
     - at most 135 nW
   * - spread of Iref over the three starts, (max − min) / mean
     - tt, ss_cold, ff_hot
     - at most 1 %
   * - every start above the zero state
     - tt, ss_cold, ff_hot
     - 0.25 nA
   * - TC, (Imax − Imin) / (Imean × 105 °C)
     - tt
     - at most 0.6 %/°C
   * - line, (Imax − Imin) / (I at 3.3 V × 0.9 V)
     - tt
     - at most 9 %/V
   * - sigma/mean from the engine
     - both variants
     - at most 4.5 %
   * - area estimate
     - both variants
     - at most 50 000 um², the area row
   * - every unit inside the hv model's range
     - sizing
     - W 0.3 to 10 um, L 0.45 (nMOS) or 0.40 (pMOS) to 10 um

Only a missed bound, a sizing that the engine or the tiler refuses, a start
in the zero state or out of the load, or an analysis that the deck itself
reports as failed, as one that does not converge, makes the candidate
infeasible. Its reasons go into ``evaluations.txt`` in the run folder, and
it is never scored.

Anything else is a failure of the tool, and it stops the run. Such a
failure is ngspice exiting with an error or on a signal, figures that are
missing, garbled or repeated, a result that cannot be read, or a Tcl error.
The command names the candidate and its log, exits with status 1 and writes
nothing to the archive, so an archive given as ``-out`` stays as it was. An
archive of no points would be no search result. Tests ``pareto-search-1`` and
``pareto-search-3`` to ``pareto-search-5`` run the search with a fake
ngspice that prints nothing, is killed, prints garbage or reports a failed
analysis, and ``pareto-score-1`` to ``pareto-score-3`` hold the same rules
for one candidate.

Candidates run in parallel, one ngspice process of one thread per worker and
one folder per worker. Results merge into the archive in candidate order, so
the archive does not depend on the number of workers (test ``pareto-search-2``).

Hypervolume is the share of the box from the origin to the reference point
(50 000 um², 0.6 %/°C, 9 %/V) that the archive dominates. It is recorded
every 100 evaluations from 200 on. PESA's budget grows by 100 while the last
100 gained more than 1 %, up to ``-most``.

The design run
==============

The design run was ``omeris pareto --seed 1 --evaluations 400 --workers 8``
on commit ``1836f1b``, whose options then had two dashes, and it records its
command in ``design/sbcs/archive.tcl`` with the default ``--most 2000``. The
random search was ``make pareto-random`` on the same commit, which ran
``omeris pareto --seed 1 --evaluations 400 --search random --out
design/sbcs/archive_random.tcl``. The figures below are read from the two
archives committed in ``1836f1b`` and from the ``evaluations.txt`` of each
run.

.. list-table::
   :header-rows: 1

   * - evaluations
     - PESA hypervolume
     - gain over the last 100
     - random search hypervolume
   * - 200
     - 0.06869
     -
     - 0.09965
   * - 300
     - 0.07274
     - 5.9 %
     - 0.10098
   * - 400
     - 0.09886
     - 35.9 %
     - 0.10100
   * - 500
     - 0.11021
     - 11.5 %
     -
   * - 600
     - 0.11442
     - 3.8 %
     -
   * - 700
     - 0.11722
     - 2.5 %
     -
   * - 800
     - 0.11892
     - 1.4 %
     -
   * - 900
     - 0.12728
     - 7.0 %
     -
   * - 1000
     - 0.13208
     - 3.8 %
     -
   * - 1100
     - 0.13613
     - 3.1 %
     -
   * - 1200
     - 0.14309
     - 5.1 %
     -
   * - 1300
     - 0.14400
     - 0.6 %
     -

At 400 evaluations PESA reaches 0.979 of the random search's hypervolume,
so at a budget of 400 it did not beat random sampling. Within its first 200
evaluations the random search drew points with TC of 0.471 to 0.475 %/°C, at
if2 of 5.9 to 8.0 and VS of 89 to 100 mV. The 202 feasible points of PESA's
first 300 evaluations had if2 of 1.0 to 2.6 and VS of 57 to 82 mV, and none
had a TC below 0.494 %/°C. TC moves only between 0.459 and 0.518 %/°C over
the feasible points of both runs, so a handful of low-TC points carry most of
the hypervolume. PESA's archive also held only 1 to 46 points during the run,
so most boxes of the grid were empty and the squeeze factor rarely told
parents apart. The growing budget then took PESA to 1300 evaluations, where
it reaches 1.43 times the random search's figure at 400.

PESA's run found 913 of its 1300 candidates feasible. Of the other 387, 217
failed the mismatch estimate, 118 the area estimate, 34 needed a long device
above 10 um, and 18 had an operating point that did not converge. The random
search found 35 of 400 feasible. Of the other 365, 240 failed the area
estimate, 58 the mismatch estimate, 26 needed a long device above 10 um, and
41 did not converge.

An earlier start of the design run with wider ranges (VS 40 to 120 mV, ifP
0.02 to 1, ifX 0.003 to 0.1, if4 0.002 to 0.05, unit W from 0.5 um) had no
feasible point after 130 evaluations, and we stopped it. The ranges in the
table above replaced those.

Wall time
=========

On commit ``1836f1b`` the 24-evaluation run of test ``pareto-search-2``,
``omeris pareto --seed 1 --evaluations 24``, took 82.5 s with one worker and
28.7 s with eight on this machine, a ratio of 2.87, and both wrote the same
archive. The generations of 10 limit the gain, since each waits for its
slowest deck and eight workers leave two candidates of each generation for
a second round. The
1300-evaluation design run took 2131 s on eight workers, the first 17 minutes
of it beside an earlier run of the random search on the same cores. The
committed random search ran alone in 1017 s on eight workers, more per
evaluation than PESA because more of its candidates failed to converge, and
a failing deck runs through gmin stepping before it stops. Its archive equals
that of the earlier run point for point.

The front
=========

.. image:: pareto_front.png

``make front`` draws the figure from both committed archives with
``doc/pareto_front.py``, and the committed picture was drawn on commit
``1836f1b``. In the archive of the design run the PESA front runs from
10 300 um² at 2.57 %/V to 31 800 um² at 1.80 %/V, by the earlier area
estimate.

The chosen point
================

``omeris size -archive design/sbcs/archive.tcl`` takes the archived points
whose tt Iref lies within 15 % of 4.8 nA in both variants, the window of the
project's ``iref_target`` row, and picks the one nearest the origin with each
objective divided by its reference value. All 42 points qualified, and the
rule picked point 1130 at a distance of 0.8094. The sizing file states the
same reason. The table gives the point's figures as the archive of
``1836f1b`` records them.

The rule has a fault that we keep open. It divides each objective by its
reference in Tcl's arithmetic, and an area that the archive holds as a whole
number, such as the 29 075 um² of point 1130, divides to zero in integers.
Six of the 42 points have such an area, and point 1130 won without it.
Taken in floating point, the same rule picks point 1201 at a distance of
0.8500. Test ``pareto-choose-4`` holds the case and is a listed miss, and
``signoff/pending`` keeps it as ``omeris:pareto:choice_rule``. The archive's
areas come from an estimate that the layout plan has since replaced, so we
mend the rule when the search repair rewrites the archive and the sizing
together, rather than choose again from stale areas.

.. list-table::
   :header-rows: 1

   * - input
     - value
   * - if2
     - 5
   * - VS
     - 93.2 mV
   * - ifP
     - 0.219
   * - ifX
     - 0.0149
   * - if4
     - 0.00524
   * - unit W (m12, m34, mx, mp)
     - 1.5, 6.5, 9, 2.5 um
   * - scheme
     - ``stack``
   * - area estimate
     - 29 075 um²
   * - TC at tt
     - 0.468 %/°C
   * - line at tt
     - 1.97 %/V
   * - sigma/mean
     - 3.04 % (``finger``), 2.29 % (``stack``)

Some of these figures have changed since the run. The ``finger`` variant's
M3 became two fingers of 4.85 um at 9.995 um in commit ``ad063ef``, where
the search had sized it as one unit of 6.5 um by 6.7 um. The engine now puts
its sigma/mean at 2.51 % (``bin/omeris size -archive design/sbcs/archive.tcl
-out /tmp/doc-helper/sizing.tcl`` on commit ``dc60bd0``), and the nine-corner
rerun below gives its TC and line sensitivity. The laid-out block
measures 44 198 um² (``finger``) and 45 235 um² (``stack``) in ``signoff
run`` of the ``.ci/run`` of ``7d63421``, and a one-off call of
``sbcs::area_estimate`` on commit ``dc60bd0`` gives the same.

For the first design centre, chosen by hand before the search and kept as
``tests/cases/sizing_centre.tcl``, ``omeris corners`` gave 0.497 %/°C and
3.47 %/V at tt on commit ``1836f1b``, and ``floorplan::block`` gave
19 257 um² for its ``stack`` variant (a one-off call, not a command of the
tool). The search traded area for TC and line sensitivity.

``omeris corners -out design/sbcs/corners.md`` reruns the committed sizing
at all nine corners of the SBCS limits with the search's deck, so on the
schematic and without the start-up circuit. The table gives each figure's
margin to the search's bounds. It is a margin table of the chosen point and
no verdict on a sign-off row, which only ``signoff run`` gives
(``doc/sbcs_layout.rst``). On a clean clone of commit ``dc60bd0``, ``bin/omeris
corners`` gave Iref from 3.212 nA (``finger``, ss_cold) to 6.321 nA
(``stack``, ff_hot), power up to 104.0 nW, line sensitivity up to
4.09 %/V (``finger``, ff_hot), TC up to 0.484 %/°C (``finger``, ff) and a
spread over the starts of at most 0.0011 %. In proportion to its bound, the
closest figure is Iref at ss_cold in ``finger``, 0.462 nA above 2.75 nA.

Known limits
============

- The search sized the ``finger`` variant's M3 as one unit, and its
  objectives and sigma/mean for ``finger`` are those of that M3. The
  committed sizing has two fingers, as the tiler requires.
- The narrow 1.5 um units of M1 and M2 carry 14.5 % less current per square
  than the characterised device (test ``sbcs-width-1``, a listed miss). The
  engine does not model it. On the schematic the ngspice Iref at tt lands
  0.9 % below 4.8 nA in ``stack`` and 7.3 % below in ``finger``
  (``doc/acm_engine.rst``).
- The forced starts are DC starts, and a candidate whose Newton solution
  needs gmin stepping is solved from ngspice's continuation rather than from
  the start itself.
