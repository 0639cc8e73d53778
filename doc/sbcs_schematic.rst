====================================
SBCS schematic, start-up and benches
====================================

This note covers the start-up circuit that ``omeris netlist`` writes into the
``sbcs`` subcircuit, the seven benches that ``signoff`` runs on it, and the
nine-corner figures of both M3 variants. The layout and the figures after extraction are in
``doc/sbcs_layout.rst``.

The start-up circuit
====================

The committed core is slow to leave a low current. Without a starter, a ramp
of VDD from 0 V and a steady supply with PG near VDD both held it at zero for
as long as the runs lasted, 3 ms in the third review's finding T1 and 2 ms in
our ``unique`` run below. Its large gates on NG and G34 charge from the
mirrors' own current, so at a few pA they lag far behind PG, and at ss_cold
the core took longer than 20 ms to climb (see Earlier starters). The starter
therefore acts whenever the core sits low at a steady supply, and keeps acting
until NG and G34 have caught up.

.. list-table::
   :header-rows: 1

   * - device
     - type
     - drain, gate, source, bulk
     - size
     - role
   * - MS1 to MS6
     - pMOS diodes
     - VDD to BIAS, CHAIN1 to CHAIN4, VSS
     - each 12 units of W 0.3 um by L 10 um, bulk at its own source
     - divide VDD into six equal steps, so BIAS sits VDD/6 below VDD
   * - MS7
     - pMOS
     - KICK, BIAS, PG, VDD
     - W 10 um, L 0.5 um
     - lifts KICK while PG sits near VDD
   * - MS10
     - pMOS
     - KICK, PG, VDD, VDD
     - 8 units of W 0.3 um by L 10 um
     - copies the core's current onto KICK, about 1/100 of M7's
   * - MS8
     - nMOS
     - KICK, NG, SENSE, VSS
     - W 2 um, L 10 um
     - with MS11, takes KICK to VSS once NG and G34 carry the current
   * - MS11
     - nMOS
     - SENSE, G34, VSS, VSS
     - 2 units of W 0.4 um by L 8.75 um
     - the foot of MS8, weak enough that KICK turns on before the core's own pull fades
   * - MS9
     - nMOS
     - PG, KICK, VSS, VSS
     - W 0.5 um, L 4 um
     - pulls PG down, which turns on the pMOS mirrors

The six diodes are equal and each sits in a well of its own, so the division
does not depend on their current, which is in the fA range at ss_cold and
0.5 nA at ff_hot and 3.6 V. MS7 has its source at PG. With the core at zero,
PG sits at VDD and MS7 conducts with VDD/6 across its gate, which lifts KICK.

MS10 and the stack of MS8 and MS11 compare two copies of the core's current.
MS10 copies it from PG, which follows the current at once. MS8 and MS11 copy
it from NG and G34, which follow only as fast as the mirrors charge them.
Once they have caught up, the stack carries more than MS10's current and
holds KICK at VSS. While they lag, MS10 wins, KICK rises and MS9 pulls PG
down. That in turn raises MS10's current, so the kick holds until NG and G34
are charged, and the core then settles onto the on-state from above. The
loop runs through PG, so KICK is a memory node of the starter, and the
forced starts put it at both rails. A scratch operating point at tt on the
netlist of commit ``46cf88a`` gave 44.7 pA in MS10 against 4.44 nA in M7's
six columns, the 1/100 that the table above gives.

The sizes are a fixed table in ``lib/sbcs.tcl``. The tool writes them but
does not yet size them from the core, which ``signoff/pending`` lists.

MS11 is small on purpose. With PG held near VDD the core carries only fA to
pA, and the kick has to turn on before the core's own pull on PG fades, or a
corner could leave a second state there (see the loop bench below). A weaker
foot lets MS7 lift KICK at a larger core current. It must still outrun MS10
at the on-state, or the kick stays on and moves Iref. The earlier foot of W
4 um by L 10 um left less than 1 pA of pull at the cold corners, and the
foot's size was chosen between those two limits (see Earlier starters).

Once the reference runs, the starter draws the divider's current, MS10's
copy through MS8 and MS11, and MS7's leakage. The ``op`` bench prints that
share of the block's supply current, and the own row ``starter_share`` holds
it at most 2 %. The worst point is ff_hot at 3.6 V, where the divider carries
most of it.

Benches
=======

Every bench instantiates ``sbcs`` as ``xsbcs``, meters the supply with
``VMETER`` and feeds IREF into an hv nMOS diode of W 10 um and L 10 um. That
diode is the input of the charge pump's mirror, so Iref is measured as the
pump will see it.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - row
   * - ``op``
     - the operating point
     - ``iref``, ``power``, ``iref_target``
   * - ``share``
     - the operating point with the starter's units probed
     - ``starter_share``
   * - ``line``
     - one DC sweep of VDD from 3.3 V down to 2.7 V, up to 3.6 V and down to 2.7 V in steps of 50 mV
     - ``line_sensitivity``, ``sweep_difference``
   * - ``temp``
     - operating points at −20, 5, 27, 55 and 85 °C at the corner's process
     - ``temperature_coefficient``
   * - ``startup``
     - 3 ms from a 100 us ramp of VDD with every node at 0 V
     - ``startup``
   * - ``unique``
     - 2 ms at a steady supply from each forced start
     - ``unique_state``
   * - ``dip``
     - VDD from 3.3 V to 1.0 V and to 0.5 V for 100 us with 10 us edges, then 2 ms
     - ``dip_recovery``
   * - ``loop``
     - PG held and ramped from VDD − 1.6 V to VDD, the current drawn from the source
     - ``operating_points``

Besides the figures that the rows judge, the benches print the points that a
datasheet plots: Iref at 2.7, 3.0, 3.3 and 3.6 V, at each temperature, at 20
times of the start-up, and the least Iref in each dip.

The measures
------------

- ``t90_ms`` is the last time inside the window that Iref is below 90 % of
  the bench's own operating point. A run whose Iref ends the window below that
  level has no such time, so the measure is made to fail and the run is void.
  ``startup`` also prints ``iref_end_na``. During the 100 us ramp Iref also
  carries the charging current of IREF and the load, so t90 can fall inside
  the ramp.
- ``unique`` starts from the operating point and from four forced states,
  each given by ``.ic`` on every node of the block, inner nodes of the series
  stacks included: PG at VDD with the core at zero, PG 1 V below VDD with the
  core at zero, KICK at VDD with the divider at VSS, and every node at 0 V.
  ``omeris netlist`` writes these ``.ic`` lines into
  ``build/netlist/sbcs_<variant>.starts``, and the bench moves them with
  ``alterparam``. The transients run without ``uic``, so the supply is steady
  from the start. The spread is the difference between the largest and the
  least settled Iref over the largest, so a start that stays at zero gives
  100 %.
- The divider nodes keep their operating point in the first two forced
  starts. Each is a diode with one DC value, and from a rail it reaches that
  value only as fast as its fA current allows, so such a start would measure
  that settling and not a second state. The inner nodes of MS10 start with
  those of the pMOS mirrors, and SENSE and the inner nodes of MS9 with the
  core.
- ``dip_t90_ms`` is the same last crossing, counted from the supply's return
  at 0.22 ms. Each dip prints it under one name, so the row judges both.

Simulator settings
------------------

- Every transient uses ``method=gear``. All benches use reltol 1e-4, and
  all but ``unique`` and ``startup`` use abstol 1e-15.
- ``unique`` and ``startup`` run at abstol 3e-15 A, so that a start that
  stays in the zero state, as with MS9 removed, ends in minutes. At
  1e-15 A each time point of such a start took about 24 Newton iterations
  (the start with PG high on the patched ``finger`` schematic at ss_cold and
  2.7 V, over its first 0.1 ms), one ``unique`` start at ss_cold ran for
  over 5 minutes and one ``startup`` ramp for over 7. At 1e-14 A the
  ``stack`` layout's ``unique`` start with PG high aborted at ss_cold and
  2.7 V. We reran the extracted decks of the ``.ci/run`` of ``b78de52``
  with only the abstol changed to 3e-15 A. No settled current of
  ``unique`` moved by more than 3.1 ppm at the 54 points of both variants,
  nor of the ``bistable_sizing`` runs of ``stack`` by more than 2.4 ppm,
  and ``t90_ms`` of ``startup`` moved by at most 0.23 %.
- The ``unique`` bench runs at trtol 20, which took a quarter off its time.
  Over the 27 points of both extracted layouts of commit ``14da007`` no
  settled current moved by more than 5 ppm against the default trtol, and
  the ``bistable_sizing`` patch completed all 27 points in both variants.
  On the ``stack`` schematic the start from 0 V then aborted at ff_cold and
  3.3 V and at ff and 2.7 V, so a schematic run of the bench needs the
  default trtol. Sign-off runs it on the extracted layout only.
- The ``loop`` bench runs at trtol 1, without which the time step collapsed
  on an inner node of M1 where KICK turns on, at ss, ff_hot and tt in some
  runs of both variants.
- Newton did not reach the on-state at every corner with the default gmin and
  vntol, because the divider's nodes carry fA. The benches set gmin to 1e-15
  and vntol to 0.1 mV. Every bench reads the variant's nodeset file, which
  sets each inner node of a stack from the inversion level in equal steps and
  holds one block of guesses per temperature band. From it Newton converges
  without gmin stepping at every corner.
- At 2.7 V and ss_cold Newton failed from an earlier nodeset, so the
  operating point at 2.7 and 3.6 V is the last point of a DC sweep that walks
  the supply from 3.3 V (``benches/operating.inc``). The ``line`` bench runs
  its whole path as one sweep for the same reason.
- ngspice falls back on a 10 us transient when every stepping fails and then
  reports that transient's last point as the operating point. For this block
  that point is far from settled, so the benches turn the fallback off and a
  failed operating point fails the run.
- With ``uic`` ngspice starts a node that has no ``.ic`` from its
  ``.nodeset``, and the nodeset file puts the on-state there. The ``startup``
  bench therefore reads the starts file as ``unique`` does, so that every
  node of the block starts at 0 V. Before it did, its ramp began with the
  core at the on-state and the divider in its 3.3 V steps while VDD sat at
  0 V, and the ``startup`` figures of commit ``e338e7b`` came from that
  start.
- At the default chgtol the time step collapsed on an inner node of M1 when
  the starter fires, so the transient benches set chgtol to 1e-16. At
  1e-15, on commit ``0f7c826``, the ``unique`` bench ran at every point of
  both extracted layouts, but its start with PG high on the schematic
  aborted at ss_cold and 3.6 V in both variants, so the bench stays at
  1e-16. It prints every 40 us so that the step can grow once the block
  only settles. It also holds an idle PWL source whose breakpoints keep the
  first time steps short, without which ngspice gave up on the first time
  point of the starts with KICK or every node at a rail.
- On the extracted layout at ss the time step of the ``dip`` bench collapsed
  on G34 as the supply fell. An idle PWL source with a breakpoint every
  microsecond now holds the step to 1 us while the supply falls and rises,
  and the rest of each transient takes steps of up to 10 us.

Operating points from the loop
==============================

Forced starts find only the states that they reach. The ``loop`` bench
breaks the loop instead. A source holds PG, the net of the mirrors' diode
M7, so the block no longer sets PG itself, and the bench records the
current that the block draws from that source. Where that current is zero
the held PG is an operating point, and where it rises with the voltage the
point is stable, since a PG above it is pulled down and one below it is
let up. The start-up circuit stays in place.

- PG runs from VDD − 1.6 V to VDD. At the bottom the core carries µA and
  the drawn current is negative. It crosses zero at the on-state, rises to
  a peak of some hundreds of pA where the core's own loop gain pulls PG
  down, falls as the core turns off, and turns up again by orders where
  KICK rises and MS9 pulls PG.
- ``benches/states.tcl`` reads the points and prints ``on_states``, the
  number of stable zeros plus one when ``top_pull_na``, the drawn current
  at VDD − 50 mV, is not positive. In that case nothing pulls PG down from
  VDD, so the zero state counts as a state. The own row
  ``operating_points`` holds ``on_states`` at exactly 1 at every corner
  and supply.
- ``least_pull_na`` is the least drawn current between the peak above the
  on-state and the top of the sweep, the margin against a second state.
  Just above the zero the current is small by definition, so the search
  starts at the peak. Where KICK turns on before the core's pull fades,
  the current rises all the way, and the least pull is the top's.
- A point that touches zero without a change of sign is no zero. A missing,
  garbled or unevenly spaced point, a supply that moves, or a sweep that
  does not span the 1.6 V fails the script, so the run is void and never a
  count.

A DC sweep of the held PG stopped at ss_cold where KICK turns on, even in
steps of 0.2 mV. Neither more Newton iterations, gmin or source stepping,
other pivot settings nor the KLU solver carried it past that point. KICK
there swings by volts for a fraction of a mV of PG. The bench therefore
ramps PG over 1600 s, 1 mV per second, and keeps a point every 2 mV. The
operating point is solved at 3.3 V with PG 0.6 V below VDD, near the
on-state that the nodeset file holds, so that Newton needs no gmin stepping.
In the first 10 s the supply moves to the run's value and PG to 1.6 V below
VDD, and the ramp starts at 20 s. A trtol of 1 keeps the time step from
collapsing on an inner node of M1 when KICK turns on.

The ramp is slow enough for the core to follow it as a DC sweep would.
Test ``hand-loop-2`` runs the bench and a DC sweep of the same deck at tt
and 3.3 V, where the DC sweep runs through, and compares them at 789
points above 5 pA, leaving out the turn of KICK, where the current doubles
from one point to the next. The largest difference is 0.43 %, and both
pass 1 µA on KICK's turn at 2.9397 V. Test ``hand-loop-1`` finds the stable
zero at tt within 0.02 mV of PG in the ``op`` bench's operating point.
Both figures are those that ``make test`` printed in the ``.ci/run`` of
commit ``9f4ad01``.

.. figure:: sbcs_loop.png

   Drawn current against the held PG in ``finger`` after extraction, at tt,
   ss_cold and ff_hot and 3.3 V. ``doc/loop_plot.py`` draws it from the
   bench's points, and the table below names the run.

.. include:: sbcs_loop_values.rst

On the schematics of commit ``9f4ad01``, in ``signoff sim signoff/sbcs.toml
loop --schematic --at vdd=2.7,3.3,3.6`` of each variant, the loop found one
state at all 27 points, and the least pull was 6.04 pA in ``finger`` and
2.9 pA in ``stack``, both at ss_cold and 2.7 V. At tt and 3.3 V on the same
schematics, the ``bistable_sizing`` patch gave one state with its zero at
PG = 2.7318 V in ``finger`` and 2.7294 V in ``stack``, and the patch that
removes MS9 gave one state with a top pull of 4.2 pA and 4.3 pA.

Checks of the benches
=====================

The tests in ``tests/benches.test`` run the measure includes on PWL currents
in small decks: a monotone rise, a rise that drops below 90 % and recovers at
1.2 ms (the bench gives 1.2 ms, not the first crossing), a drop that never
recovers and an end 0.1 % below the level (both void the run), the spread
with unequal starts in both orders, the starter's share just past 2 %, and
missing inputs. ``tests/states.test`` runs the loop bench's count on
made-up curves: one stable zero, a stable and an unstable zero, three zeros,
a touch of zero, a top pull of zero and just above and below it, every
curve in both sweep directions, dips of unequal depth in both orders, and
each kind of missing or garbled point, which must fail the script.
``tests/hand.test`` holds the second calculations, and the two checks of
the loop bench are described with it above.

.. list-table::
   :header-rows: 1

   * - test
     - bench figure
     - second calculation
     - agreement
   * - ``hand-power-1``
     - ``power_nw`` of ``op`` at tt, 3.3 V, 73.620 nW
     - 3.3 V times the drain currents of every pMOS unit at VDD, 73.609 nW
     - 0.014 %, the wells' leakage
   * - ``hand-line-1``
     - ``line_pct_per_v`` at tt, 2.03193 %/V
     - from the printed Iref at 2.7, 3.3 and 3.6 V, 2.03192 %/V
     - within 1e-3
   * - ``hand-tolerance-1``
     - ``startup`` at tt, 3.3 V with the bench's abstol of 3e-15 A, t90 0.0493 ms
     - the same deck at reltol 1e-4 and abstol 1e-15, t90 0.0493 ms
     - 0.018 % at most, in Iref at 0.15 ms

These figures are those that ``make test`` printed in the ``.ci/run`` of
commit ``46cf88a``, but for ``hand-tolerance-1``, which comes from that of
``77a1ef8``.

We also ran the ``unique`` bench once on the committed sizing with the
starter left out, outside CI, at tt and tt_hot for the finger variant at
3.3 V. From PG at VDD the core stayed at zero (2.3 pA at tt, 16 pA at
tt_hot after 2 ms), and the bench printed a spread of 99.95 % and 99.71 %.
So the bench sees the zero state that the starter has to leave.

Results at nine corners
=======================

The figures below come from ``spec/values.csv`` of ``signoff run
signoff/sbcs.toml`` for each variant, run by ``.ci/run`` on a clean clone of
the commit named in the generated file. ``doc/corner_table.py`` writes the
tables. Rows that the specification judges at 3.3 V only have their value on
the 3.3 V lines.

.. include:: sbcs_corner_values.rst

In that run every row is met after extraction at every corner and supply in
both variants. Apart from ``operating_points``, which has no margin by its
nature, the closest is ``starter_share`` at ff_hot and 3.6 V, where the
divider carries most of the starter's current.

What is not met
===============

- **``bistable_sizing``** is not caught. With the patch, every forced start
  of ``unique`` settles on one Iref at all 27 points of both variants in the
  ``.ci/run`` of ``46cf88a``, and again after extraction in that of
  ``0c4161a``, at 5.89 nA at tt and 3.3 V in ``finger``. So ``unique_state``
  is met with the fault in place. We also ran ``signoff sim
  signoff/sbcs.toml line --schematic -D variant=finger`` on a scratch copy
  with the patch applied. Its up and down sweeps differ by at most 0.011 %,
  while ``line_sensitivity`` misses at every corner (16.6 %/V at ff_cold)
  and ``iref_target`` misses (5.89 nA). The patched sizing therefore shows
  no second state that the row could catch. The entry stays and runs, and
  ``signoff/pending`` lists it as an open item with that reason (finding F1
  in ``doc/design_review.rst``).
- **The loop does not catch the fault with MS9 removed.** The fault runs
  against ``unique_state`` and ``startup`` and both catch it, but with MS9
  removed the loop counts one state at every point (Second states below).
  So no entry names ``operating_points``, and ``signoff/pending`` holds the
  missing catch as ``omeris:fault:starter_removed_loop``.
- **The starter's sizes** are a fixed table, not sized by the tool from the
  core.

Second states
=============

The loop bench shows where a second state would have to come from: a dip
of the drawn current below zero between the on-state and the kick. We
tried to plant one with three sizings. Each ran ``signoff sim
signoff/sbcs.toml loop --schematic --at vdd=2.7,3.3,3.6`` of ``finger`` on
a scratch copy of the working tree, with the patch applied and ``make
netlist`` run, before the change of MS11 below.

.. list-table::
   :header-rows: 1

   * - patch
     - change
     - states at 27 points
     - least pull
   * - ``design/sbcs/second_state/attempt_1.patch``
     - M8 at 9 of its 12 columns, M8 over M9 at 0.75
     - 1 at every point
     - 0.034 pA at ss_cold, 2.7 V
   * - ``design/sbcs/second_state/attempt_2.patch``
     - M8 at 6 of its 12 columns, M8 over M9 at 0.5
     - 1 at every point
     - 0.034 pA at ss_cold, 2.7 V
   * - ``design/sbcs/second_state/attempt_3.patch``
     - M6 at 8 columns, so M9 is fed at 1.33 times M7
     - 1 at every point
     - 0.10 pA at ss_cold, 2.7 V

None of the three sizings holds a second state. In weak inversion the
self-cascodes of M1 and M2 and of M3 and M4 each set a source voltage that
does not depend on the current, so above the on-state M8 sinks a fixed
multiple of the mirrors' current, about 3.7 times M7's at ss_cold and
2.7 V in the unperturbed block, and halving M8 moved the on-state's zero
by only 28 mV at tt. So no ``second_state_sizing`` entry is added.

The fault with MS9 removed, ``tests/faults/starter_removed.patch``, runs in
every sign-off. In the ``.ci/run`` of ``77a1ef8`` both of its entries caught
it in both variants after extraction.

- ``starter_removed`` against ``unique_state``. The spread was 99.2 to
  100 % at the 27 points of ``finger`` and 99.25 to 100 % in ``stack``. A
  start with PG near VDD climbs from a few pA so slowly that it is still
  there after 2 ms.
- ``starter_removed_startup`` against ``startup``. Every ramp ended below
  90 % of the operating point, at 0.083 nA or less after 3 ms, so each of
  the 27 runs of each variant gave no start-up time and the row failed.

The loop does not catch the fault. On a scratch copy of commit ``14da007``
with an entry against ``operating_points`` added, the loop counted one
state at all 27 points of both variants after extraction. KICK still rises
near the top, and MS7 draws PG down into KICK and the stack below it, so the
pull at VDD − 50 mV stays positive, from 0.047 pA in ``finger`` and
0.060 pA in ``stack`` at ss_cold and 2.7 V to 0.12 nA at ff_hot and 3.6 V.
The least pull is 0.035 pA in ``finger`` and 0.033 pA in ``stack``, both at
ss_cold and 2.7 V. This pull does not come from gmin. In ``signoff sim
signoff/sbcs.toml loop --schematic --corner ss_cold --at vdd=2.7`` of
``finger`` with the patch, on a scratch copy of ``b78de52``, the top and
least pulls were 0.043 pA and 0.026 pA, and the same deck rerun at gmin
1e-16 and 1e-17 S printed the same figures.

So the zero state that the fault leaves is a start too slow to see, not a
second operating point, and the loop's count cannot catch it. The entry
against ``operating_points`` is therefore not written.

Earlier starters
================

- **MS11 of W 4 um by L 10 um**, the foot before this change, met every row
  but left less than 1 pA of pull between the on-state and the kick at
  tt_cold and 2.7 V and at ss_cold at every supply, least 0.085 pA in
  ``finger`` and 0.083 pA in ``stack`` at ss_cold and 2.7 V. We scaled the
  foot's W/L and ran the loop bench on the ``finger`` schematic.

  .. list-table::
     :header-rows: 1

     * - MS11
       - W/L against the earlier foot
       - result
     * - W 0.4 um, L 10 um
       - 1/10
       - 0.56 pA at ss_cold, 2.7 V, on-state unchanged at ff_hot
     * - 2 units of W 0.4 um by L 7.5 um
       - 1/15
       - least 1.84 pA at ss_cold, 2.7 V over 27 points, on-states
         unchanged, and after extraction 1.47 pA in ``finger`` and 1.09 pA
         in ``stack``
     * - 2 units of W 0.4 um by L 8.75 um
       - 1/17.5
       - after extraction, least 4.76 pA in ``finger`` and 2.32 pA in
         ``stack``, both at ss_cold and 2.7 V, on-states within 0.01 mV of
         those at 1/20
     * - 2 units of W 0.4 um by L 10 um
       - 1/20
       - least 11.7 pA at ss and 2.7 V over 27 points, on-states unchanged
     * - 2 units of W 0.3 um by L 10 um
       - 1/27
       - of six points run, the kick moved the on-state at ss_cold and 3.3 V
         from 2.632 V to 2.558 V, and two runs aborted
     * - 4 units of W 0.3 um by L 10 um
       - 1/53
       - the kick moved the on-state at tt_cold, 2.7 V and at ff_hot, 3.6 V
     * - 12 units of W 0.3 um by L 10 um
       - 1/160
       - KICK on at each of the four points run, no on-state left

  The pull passes 1 pA between 1/10 and 1/15, and the kick starts to move
  the on-state between 1/20 and 1/27. We took 1/17.5, near the middle of
  that range on a log scale, so that the stack keeps some strength in hand
  against the mismatch of MS10 at the on-state and the pull some margin
  over 1 pA. A wider MS7 (W 100 um) instead gave only 0.14 pA at ss_cold and 2.7 V and
  moved the on-state at ff_hot and 3.6 V by 3.5 mV, since it lifts KICK
  through the whole sweep and not only where the core is off.

- **The divider starter alone**, MS1 to MS9 with MS8's source at VSS and MS9
  of W 2 um by L 1 um, missed ``unique_state`` at 7 of 27 points in ``finger``
  and 6 in ``stack``, worst 98.9 % at ss_cold and 3.6 V, in the ``.ci/run`` of
  commit ``e338e7b``. From PG 1 V below VDD the core stayed near zero at
  ss_cold and tt_cold, and in ``finger`` at ss and 2.7 V it settled 1.3 %
  high. At tt_cold and 3.3 V, in the 20 ms run by hand from the ``unique``
  deck of that run, Iref reached the on-state of 3.364 nA by 5 ms, while at
  ss_cold and 3.3 V it stayed between 16 and 48 pA until 20 ms.
- **Why it stopped.** We reran the start from PG 1 V below VDD by hand from
  the ``unique`` deck of a ``finger`` sign-off run on the netlist of commit
  ``a62a952``, at ss_cold and 3.6 V. After 2 ms Iref was 38 pA with PG 0.52 V
  below VDD, G34 at 0.20 V and NG at 0.33 V. In a scratch deck outside the
  project, with PG held by a source and M8's drain led out, the DC solution at
  the same PG has G34 at 0.42 V and NG at 0.45 V, and M8 sinks 3.4 times the
  current of each mirror. The core was still climbing, only as fast as tens of
  pA charge G34 and NG, while MS7 had already turned off. The same scratch
  deck at ss_cold, 2.7 V and 3.6 V, found M8 sinking more than each mirror
  carries at every PG from 0.3 V below VDD down to the on-state, and less
  beyond it. An earlier version of this note read a run with an ideal 1 nA
  sink on PG, in which the core stayed at 0.99 nA, as a second equilibrium
  near the on-state. The scratch deck shows none, so that run most likely
  ended before G34 and NG had charged.
- **A first starter** biased MS7's gate from a chain of four pMOS diodes and
  one nMOS diode, all with bulk at VDD. Its share was at most 0.85 %, but
  ``unique_state`` missed at 7 of 27 points in the finger variant. From PG at
  VDD the kick was too weak at ss_cold, and from PG 1 V below VDD the core
  stayed near zero at ss_cold and tt_cold. That run was ``signoff run
  signoff/sbcs.toml -D variant=finger`` on the working tree before the divider
  replaced the chain.
- **MS9 of the present starter** took three sizes in ``signoff sim`` runs of
  ``startup`` on the working tree. As four series units of W 0.3 um by L 10 um
  it did not start the block from the ramp at ss_cold and 2.7 V in either
  variant, and KICK rose only to 0.65 V there in ``finger``. At W 2 um by L 1
  um the time step collapsed on an inner node of M1 at tt_cold and ss_cold at
  3.6 V in both variants. W 0.5 um by L 4 um starts the block at all 27 points
  in both variants.

Faults
======

.. list-table::
   :header-rows: 1

   * - fault
     - planted by
     - expected
     - seen
   * - ``m1_aspect_x4``
     - ``tests/faults/m1_aspect_x4.patch``, M1 four times as wide at the same length
     - ``spec:iref``
     - caught, Iref from 136 to 169 nA
   * - ``bistable_sizing``
     - ``tests/faults/bistable_sizing.patch``, M1 and M2 at 10 um units and M8 and M9 at one unit of 1 um
     - ``spec:unique_state``
     - not caught, one state from every start, as above
   * - ``starter_removed``
     - ``tests/faults/starter_removed.patch``, MS9 left out of the start-up circuit
     - ``spec:unique_state``
     - caught, spread 99.2 to 100 %
   * - ``starter_removed_startup``
     - the same patch
     - ``spec:startup``
     - caught, no ramp reaches 90 % of the operating point
