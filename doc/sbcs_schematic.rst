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
     - ``operating_points``, ``pull_margin``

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
  runs of both variants. Wherever the block only follows the ramp, its step
  then stays at 1 s. ngspice bounds the step of a charge that hardly moves
  by about the square root of trtol, in seconds. A test deck of one
  resistor and capacitor fed from a steady source took steps of 1 s at
  trtol 1, 2 s at trtol 4 and 2.65 s at the default of 7, whatever the
  print step.
- The nodeset file picks its block of guesses for the run's temperature by
  ``alterparam`` and a reset, which reads the whole extracted netlist again,
  about a second. The file is parsed with its 27 °C block, so at 27 °C it
  leaves the reset out. Test ``sbcs-nodeset-4`` counts one reset at −20 and
  85 °C and none at 27 °C.
- ``startup`` and ``dip`` let the step grow to 50 us where the block only
  settles, against their print step of 10 us. ``dip`` still holds it to
  1 us while the supply moves (below).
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

The own row ``pull_margin`` holds ``least_pull_na`` at 1 pA or more at
every corner and supply. A count of sign changes cannot tell a pull of
femtoamperes from one of picoamperes, and a start through a pull of 0.03 pA
takes seconds, so the margin has a row of its own. With MS9 removed the
count stays at one while the least pull falls to 0.03 pA (Second states
below).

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

The ramp's rate
---------------

At tt the ramp is slow enough for the core to follow it as a DC sweep
would, as the checks below show. Near the least pull at the cold corners it
is not. There the large gates on NG and G34 follow PG through currents of a
few pA, and the drawn current still depends on how fast PG moves. We ran the
extracted loop deck of each variant at ss_cold and 2.7 V with the ramp at
the bench's rate, at half of it and at a quarter, each with a point every
2 mV, from the run folders of a scratch ``signoff run`` of commit
``ceae3e5``.

.. list-table::
   :header-rows: 1

   * - variant
     - ramp of 1600 s, the bench's
     - ramp of 3200 s
     - ramp of 6400 s
   * - ``finger``
     - 4.759 pA at PG = 2.286 V
     - 5.464 pA at 2.280 V
     - 6.038 pA at 2.276 V
   * - ``stack``
     - 2.317 pA at 2.312 V
     - 2.710 pA at 2.308 V
     - 2.938 pA at 2.304 V

Each halving of the rate still raised the least pull by 10 to 17 %, so
none of the three rates is settled within 5 %. The bench's rate gave the
lowest figure of the three in both variants, so the row reads the lower of
any two of these rates, and its comment in ``signoff/sbcs.toml`` says so.
The slower ramps took 3294 and 6524 time points in ``finger`` against the
bench's 1663, one for each second of ramp.

The checks of the loop
----------------------

Test ``hand-loop-2`` runs the bench and a DC sweep of the same deck at tt
and 3.3 V, where the DC sweep runs through, and compares them at 789
points above 5 pA, leaving out the turn of KICK, where the current doubles
from one point to the next. The largest difference is 0.43 %, and both
pass 1 µA on KICK's turn at 2.9397 V. Test ``hand-loop-1`` finds the stable
zero at tt within 0.02 mV of PG in the ``op`` bench's operating point.
Both figures are those that ``make test`` printed in the ``.ci/run`` of
commit ``9f4ad01``.

Two further checks bound the least pull from above only. The row fails
when the pull is small, so a bench that read high would pass it wrongly,
while one that reads low errs on the safe side.

- ``hand-pull-1`` runs the bench on the ``finger`` schematic at tt and
  2.7 V, and a DC sweep of the held PG in the same deck, which runs through
  there. The bench's least pull may lie at most 5 % above the sweep's
  current at the same PG.
- ``hand-pull-2`` runs the bench at ss_cold and 2.7 V, where no DC sweep
  passes the turn of KICK, and the same deck at a quarter of its rate. The
  bench's least pull may lie at most 5 % above the slower ramp's.

Their figures are in the table of Checks of the benches below.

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
     - 0.087 % at most, in Iref at 0.30 ms
   * - ``hand-pull-1``
     - ``least_pull_na`` of ``loop`` at tt, 2.7 V, 35.652 pA at PG = 2.376 V
     - a DC sweep of the held PG, 35.625 pA at that PG
     - the bench 0.08 % above, against at most 5 %
   * - ``hand-pull-2``
     - ``least_pull_na`` of ``loop`` at ss_cold, 2.7 V, 6.041 pA
     - the same deck ramped over 6400 s, 6.643 pA
     - the bench 9.1 % below, against at most 5 % above

These figures are those that ``make test`` printed in the ``.ci/run`` of
commit ``46cf88a``, but for ``hand-tolerance-1`` and the two ``hand-pull``
checks, which come from that of ``87900e4``.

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
divider carries most of the starter's current. ``pull_margin`` holds 2.3
times its limit in ``stack`` and 4.8 times in ``finger``, both at ss_cold
and 2.7 V.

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
- **The loop's entry of the fault with MS9 removed is not in CI.** The
  row ``pull_margin`` catches the fault, as the scratch sign-offs in Second
  states below show, but the entry reruns the loop bench at all 27 points
  of each variant, and with it the two-core ``.ci/run`` would pass its
  hour (Run time below). ``signoff/pending`` holds it as
  ``omeris:fault:starter_removed_loop`` until the benches are faster.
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
second operating point, and the loop's count cannot catch it. No entry
names ``operating_points``. The least pull does see it, and the row
``pull_margin`` is there for that. We added the entry
``starter_removed_loop``, the same patch against ``spec:pull_margin``, to
the working tree before commit ``87900e4`` and ran ``signoff run`` of each
variant on scratch copies. It caught the fault in both. The least pull fell
to 0.0325 pA in ``finger`` and 0.0324 pA in ``stack`` at ss_cold and 2.7 V,
and 10 of the 27 points of each variant lay below 1 pA. The entry is left
out of ``signoff/sbcs.toml`` for CI's time alone (What is not met above).

Run time
========

In the two-core ``.ci/run`` each variant's ``signoff run`` has one core and
runs one ngspice deck at a time, so CI takes about as long as the slower
variant. ``doc/run_times.py`` reads the time of every run from its folder,
from the birth of its log to the last log written. The command line is no
start mark, since signoff writes the next run's command line while the last
one still runs. A fault entry counts its build and its run, since signoff
copies and patches the next entries while one runs. The table gives the
seconds of each bench in the ``.ci/run`` of ``ceae3e5``, before the changes
below, and of ``87900e4``, after them, both under ``taskset -c 0,1`` on
clean clones with an empty HOME.

.. list-table::
   :header-rows: 1

   * - group
     - runs
     - ``finger`` before
     - ``finger`` after
     - ``stack`` before
     - ``stack`` after
   * - ``unique``
     - 27
     - 646 s
     - 575 s
     - 658 s
     - 572 s
   * - ``loop``
     - 27
     - 499 s
     - 514 s
     - 577 s
     - 524 s
   * - ``startup``
     - 27
     - 240 s
     - 266 s
     - 243 s
     - 283 s
   * - ``op``
     - 49
     - 154 s
     - 123 s
     - 156 s
     - 125 s
   * - ``temp``
     - 9
     - 136 s
     - 159 s
     - 166 s
     - 145 s
   * - ``dip``
     - 9
     - 101 s
     - 74 s
     - 97 s
     - 78 s
   * - ``share``
     - 27
     - 65 s
     - 71 s
     - 67 s
     - 72 s
   * - ``line``
     - 9
     - 46 s
     - 45 s
     - 47 s
     - 36 s
   * - fault ``bistable_sizing``
     - 27
     - 816 s
     - 748 s
     - 817 s
     - 774 s
   * - fault ``starter_removed``
     - 27
     - 594 s
     - 572 s
     - 617 s
     - 629 s
   * - fault ``starter_removed_startup``
     - 27
     - 194 s
     - 134 s
     - 182 s
     - 129 s
   * - the four other faults
     - 
     - 77 s
     - 69 s
     - 77 s
     - 73 s

The tests run on the same two cores during the first minutes of sign-off,
503 s after the change against 373 s before, so single benches moved by
more than our changes in both directions. ``startup`` and ``temp`` ran
while the tests did. The whole ``.ci/run`` took 3536 s before and 3292 s
after (README, CI).

The time goes into three things. We read them from a profile of one ``op``
and one ``unique`` run with ``perf`` and from time stamps between the
analyses of one ``unique`` run at ss_cold and 2.7 V.

- Reading the netlist. Each start of ngspice and each reset takes about a
  second, most of it in expanding the kit's device subcircuits of the
  extracted netlist. A ``unique`` run reads it five or six times, once at
  the start, once for the nodeset's block away from 27 °C and once for
  each forced start, about a fifth of its time.
- Newton iterations of the transients, about 1.8 ms each on the extracted
  layout, most of it in evaluating the PSP model of 375 devices. The four
  starts of ``unique`` take about three quarters of its time. The starts
  from every node at 0 V and with KICK at VDD spent two thirds of their time
  points in their first microsecond, in ``finger`` at ss_cold and 2.7 V.
- The first iterations of each operating point. The profile of ``op``
  spent 41 % of its samples in one loop of ngspice that walks a list of the
  matrix, and a nodeset of fewer nodes made ``op`` faster (below), so we
  take that time to go into holding the nodes that the nodeset names.

We kept three changes. ``doc/run_compare.py`` compared every run of both
variants in the two ``.ci/run`` above. No settled current moved by more
than 5.9 ppm (``iref_end_na`` of ``startup`` at ss_cold and 3.3 V in
``finger``), no ``t90_ms`` by more than 0.30 % (``startup`` at tt_cold and
2.7 V in ``stack``), and no ``least_pull_na`` at all. The script fails a
change of more than 10 ppm, 0.5 % and 1 % in these.

- The nodeset file resets only away from 27 °C, which spares one reading
  of the netlist in a third of the runs and in every sample of ``op``.
- ``startup`` lets the step grow to 50 us, which took 20 to 30 % off the
  time points of three of its runs.
- ``dip`` does the same, which took 32 % off its time points over the nine
  corners of each variant.

We tried these and dropped them, each on the run folders of a scratch
``signoff run`` of ``ceae3e5`` unless said otherwise.

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - KLU in place of Sparse 1.3
     - one ``unique`` run at ss_cold and 2.7 V took 325 s against 24 s, and its settled currents moved by up to 0.3 %
   * - ``unique`` at chgtol 1e-15
     - 29 % less time, but 7 of the 54 runs of both variants lost a start to "Timestep too small", which reads as 0 nA
   * - ``unique`` at chgtol 1e-14, or at trtol 50
     - starts lost at tt_cold and at ss_cold, of four runs tried with each
   * - ``unique`` with itl4 30, or with maxord 3, 4 or 5
     - the same figures, and with maxord the same time points
   * - ``startup`` at trtol 20
     - ``t90_ms`` moved by up to 2.5 %
   * - ``loop`` at trtol 3
     - ``least_pull_na`` moved by 2.3 % at tt and 3.3 V, and at trtol 7 the run at ff_cold and 2.7 V stopped on "Timestep too small"
   * - ``loop`` with a print step of 4 or 8 s
     - the same figures to the last digit, since trtol sets the step
   * - ``loop`` at reltol 2e-4 or 5e-4, abstol 3e-15 or 1e-14, or chgtol 1e-15 or 1e-14
     - time points within 0.5 % of the bench's over six runs
   * - ``temp`` as two DC sweeps of the temperature in steps of 1 °C from the corner's own, with no reset
     - settled currents moved by up to 58 ppm, as each point starts from the last one and not from the guesses
   * - the nodeset of the named nets alone, or without the divider's inner nodes
     - gmin stepping in the ``op`` runs of both variants
   * - the nodeset without the inner nodes of M4 to M11
     - no gmin stepping, Iref of ``op`` within 4.1 ppm at the nine corners, and 13 % less time for ``op``, not yet compared across the other benches
   * - the 27 °C block of the nodeset at every temperature, with no reset
     - gmin stepping at ss_cold in both variants, which took 13 s against 2.2 s

With the entry ``starter_removed_loop`` each variant would rerun the loop
bench at all 27 points, which took 514 s and 524 s in the ``.ci/run`` of
``87900e4``, so that run would have taken about 3800 s against CI's 3600 s.
The entry waits. The aim of 40 minutes with it needs about 1400 s less in
each variant, and one recorded attempt, this one, is far from it. Three
quarters of each variant's time goes into ``unique``, in its spec run and
two fault runs, and into ``loop``, and neither takes a larger step without
losing starts or moving the least pull.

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
   * - ``starter_removed_loop``
     - the same patch, not yet in ``signoff/sbcs.toml``
     - ``spec:pull_margin``
     - caught in scratch sign-offs, least pull 0.0324 pA
