=============
Design review
=============

We keep the findings of the design reviews of the plan in the tables below.
The first came from reading the plan and from hand calculation, the later
ones also from runs of the tool as it stood. Every fix has been taken into
the plan, and no limit was eased to close a finding. Equations and sections
named here are those of the thesis *Design of an ultra-low-power
self-biased current source, independent of supply voltage and temperature,
for analog integrated circuits* (translated title).

Each row names the test or sign-off run that covers it and says whether that
test exists yet. So far the project holds the leaf cells, the first tiled
arrays (an nMOS series stack and a matched pMOS pair), the tcltest tests of
the tiler's floorplan arithmetic, the ``poly_spacing_cut`` fault caught by
the kit's DRC, ``signoff run`` of ``signoff/sbcs.toml`` in both variants in
CI, the characterisation tables of Isq, n and VT0 at the nine corners, and
the ACM engine with its sizing of the SBCS and netlist writer, the PESA
search that chose the committed sizing, the start-up circuit with the SBCS
benches, and the SBCS layout in both M3 variants, judged by ``signoff run``
after extraction. The audit and the charge pump come later.

Every sign-off figure below comes from the run that its row names. The
engine's figures of the committed sizing come from ``bin/omeris size
-archive design/sbcs/archive.tcl -out /tmp/doc-helper/sizing.tcl`` on a
clean clone of commit ``dc60bd0``, which writes a file equal to the
committed ``design/sbcs/sizing.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A shorter-L sizing has two stable states, 3.8 nA and 7.6 nA at 3.3 V,
       and both pass the Iref and power rows. A start-up bench that compares
       its transient with a plain ``.op`` can agree with either state.
     - high
     - The binding row ``unique_state`` limits the Iref spread over three
       forced starts. The start-up bench takes its final value from an
       ``.op`` with ``.nodeset`` at the sized on-state and also prints the
       transient's end value. The search rejects a candidate whose two starts
       differ, and a fault restores the bistable sizing.
     - The ``unique`` bench at every corner and supply, and the
       ``bistable_sizing`` fault against ``spec:unique_state``. Both run in
       every sign-off run. In the ``.ci/run`` of ``9a55ab5`` the row is met
       after extraction at all 27 points of both variants, but the fault is
       not caught, since the patched sizing settles on one state from every
       start (F1 below). The search scores every candidate from its on-state
       and from two forced starts at tt, ss_cold and ff_hot, and rejects one
       whose starts spread by more than 1 % (test ``pareto-feasible-4``).
       These starts are operating points from nodesets, not the transient
       release of the ``unique`` bench, so they only screen (T8).
   * - R2
     - The earlier feasibility bounds of 3 to 8 nA and 120 nW accept a point
       at 7.0 nA and 115 nW at tt that reaches about 155 nW at ff_hot, and one
       at 3.2 nA that falls to 2.3 nA at ss_cold. Line and TC were only
       objectives, so a point at 30 %/V counted as feasible.
     - high
     - Feasibility is scored at tt, ss_cold and ff_hot with Iref from 2.75 to
       9 nA and power at most 135 nW, and at tt with TC at most 0.6 %/°C and
       line at most 9 %/V. A failed or zero-state run is infeasible and
       logged. The chosen point is rerun at all nine corners before it is
       committed.
     - Tests ``pareto-feasible-2`` to ``pareto-feasible-7`` put a candidate
       just past and just inside each bound, and ``pareto-search-1`` and
       ``pareto-search-3`` to ``pareto-search-5`` feed the search failing
       ngspice runs (T6). The chosen point's
       nine-corner rerun is ``design/sbcs/corners.md``, a table of margins to
       the search's bounds that gives no verdict on a sign-off row
       (``doc/pareto_search.rst``).
   * - R3
     - The power row allows 45.5 nA from 3.3 V, so Iref must stay below
       8.9 nA at ff_hot. With the corner spread of 0.72 to 1.33 of typical,
       the typical Iref must lie between 3.5 and 6.7 nA, and at 1 %/°C no
       typical value keeps both rows.
     - high
     - The plan's budget table sets the design centre at 4.8 nA at tt, the
       TC budget at 0.6 %/°C and the ff_hot bound above.
     - The nine-corner rows of the ``op`` and ``temp`` benches after
       extraction. Both variants meet them in the ``.ci/run`` of
       ``7d63421``, with Iref from 3.212 to 6.305 nA and the power at
       most 105.0 nW (``doc/sbcs_layout.rst``).
   * - R4
     - Equation 5.15 as printed gives S2/S1 with the opposite sign to
       equation 3.9. Equation 5.17 assumes deep weak inversion, and at
       if4 = 0.1 it gives VS9 of 53.4 mV for a 50 mV target, which moves Iref
       by about 24 %.
     - medium
     - S2/S1 comes from equation 3.9 and S4/S3 from the full self-cascode
       relation.
     - Test ``sbcs-vs9-1`` sizes M3 and M4 at if4 = 0.005 and 0.1 and checks
       VS9 in ngspice within 1 mV, for both M3 variants, and test
       ``sbcs-vs9-2`` shows equation 5.17 missing by more than 2 mV at
       if4 = 0.1. Test ``sbcs-solve-3`` checks the sign of S2/S1.
       ``sbcs-vs9-2`` and ``sbcs-solve-3`` pass. ``sbcs-vs9-1`` is a listed
       miss, since the finger form of M3 at if4 = 0.1 puts VS9 at 51.83 mV
       in a run of the test on commit ``dc60bd0`` (``doc/acm_engine.rst``).
   * - R5
     - With M1 and M2 at S = 1/30 in three 10 um units of about 30 um² each,
       the kit's 7 mV·um gives about 1.3 mV of VT mismatch per device and
       4.4 % to 8.8 % of Iref from this pair alone. All terms together come to
       5.8 % against the 5 % stretch row, and the area objective pushes W
       toward 0.3 um.
     - medium
     - The engine estimates sigma/mean from the kit's mismatch constants and
       the search holds it at 4.5 % or less. M1 and M2 get a gate area near
       100 um² each, with an even series count so that each splits into two
       columns.
     - The tiler already builds its first nMOS stack this way, four units in
       two columns, and the engine gives M1 and M2 an even count (test
       ``sbcs-solve-2``). The engine puts the committed sizing (search point
       1130) at 2.51 % (``finger``) and 2.29 % (``stack``), with gate areas
       of 250 um² for M1 and 130 um² for M2. The search rejects every
       candidate above 4.5 % in either variant (test
       ``pareto-feasible-7``). The 40-sample Monte Carlo of the extracted
       SBCS gives 2.98 % (``finger``) and 1.94 % (``stack``) in the
       ``.ci/run`` of ``7d63421``. The estimate is not yet compared with it
       (``omeris:study:mismatch_estimate``).
   * - R6
     - Shorting one of three M1 units moves Iref from 5.5 to 17.6 nA, out of
       the window. With the eight or so units that R5 asks for, one short
       moves Iref by only about 1.4 times and can stay inside the window at
       every corner.
     - medium
     - The project row ``iref_target`` holds Iref at tt within 15 % of the
       sizing's target, and the Iref side of the fault aims at it. The tool
       predicts the excursion of a short in each stacked device and the fault
       shorts the unit with the largest. The design is left unchanged.
     - The two stack-short fault entries, caught by ``lvs`` and by
       ``spec:iref_target``. The engine's prediction of each stacked device's
       short exists (tests ``sbcs-shorts-1`` to ``sbcs-shorts-3``, and
       ``sbcs-shorts-4`` against ngspice within 0.8 points on commit
       ``dc60bd0``). For the
       committed sizing the largest is M7 at −24.8 % (``finger``) and M3 at
       −29.7 % (``stack``), and ``shorts-strap-3`` simulates the unit the
       fault shorts in each. Both fault entries catch it in both variants in
       the ``.ci/run`` of ``0c4161a``, the Iref entry at 3.31 nA
       (``doc/sbcs_layout.rst``).
   * - R7
     - A ``spec`` fault added before its row passes catches nothing, so the
       faults check fails. One LEF and one Verilog-A model cannot stand for
       two M3 variants that differ in outline and Iref, and a top cell named
       ``sbcs_stack`` gives no ``sbcs.area_um2``.
     - medium
     - Each ``spec`` fault lands in the change in which its row first passes,
       on ``ROW/schematic`` before layout. LEF and Verilog-A are kept per
       variant, and the top cell is ``sbcs`` in both.
     - The faults check runs in both sign-off runs. ``m1_aspect_x4`` landed
       when its row passed on the schematic and now rebuilds the layout, and
       the top cell is ``sbcs`` in both variants. ``[[rebuilt]]`` per
       variant comes later with the views.
   * - R8
     - In weak inversion n φt gm/ID is 0.976 at if = 0.1 and 0.9988 at
       if = 0.005, so a 1 % error in n turns 0.1 into 0.058 or 0.144 and
       0.005 into a negative level. A series stack read unit by unit shows
       about if/3 at its drain-end unit.
     - medium
     - The audit reads composite devices from a replica deck at the same
       bias, takes n as 1 + gmb/gm at the device's own bias and treats
       n φt gm/ID of 1 or more as a failed measurement. Beside each
       weak-inversion device it prints the error in n that moves the level by
       25 % and ID / (Isq S), and it lists devices it cannot resolve as misses
       with that reason.
     - Audit tests with a target of 0.1 and n off by 2 % (flagged), and with a
       garbled operating point (fails). Not there yet. They come later with
       the inversion audit.
   * - R9
     - Fed from the SBCS, the pump inherits the reference's corner spread,
       71 to 131 nA at ratio 18, so no fixed ratio gets closer than 30 % to
       the 20 % row. A standard cascode from a diode stack needs about 0.73 V
       at ss_cold against the 0.5 V end of the output range.
     - medium
     - The mirror ratio is 200 nA / (Imin + Imax). Low-voltage cascodes near
       if = 1 keep mirror, cascode and switch within 0.4 V at each end. The
       current_target stretch row is recorded as expected to stay unmet, with
       this calculation.
     - The ``pump`` bench over 0.5 to 2.8 V at every corner. Not there yet. It
       comes later with the charge pump.
   * - R10
     - The CI time of three sign-off runs in series on two cores, with every
       fault on both variants, was put at 10 min each without a measurement.
       A grid of 32 divisions over three objectives with an archive of 50
       leaves nearly every box with at most one point, so squeeze factors tie
       and selection is uniform.
     - low
     - CI runs short-form benches (four supplies, five temperatures, 3 ms
       start-up), and the whole CI is timed under ``taskset -c 0,1`` in each
       change that adds a run. The archive holds 100 points on 8 divisions
       per objective, and hypervolume is recorded at 200, 300 and 400
       evaluations.
     - The CI wall time per stage is measured and recorded in the CI section
       of the README. Tests ``pareto-grid-1`` to ``pareto-grid-3`` feed two
       points in one box and one alone in both orders, and the design run
       records hypervolume at 200, 300 and 400 evaluations
       (``doc/pareto_search.rst``).

Second review
=============

A second review found three cases that the table above does not hold. A
rule whose part was not built yet went into the pending row of that part in
``signoff/pending``, which holds it until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Case
     - Status
     - Rule
     - Pending row
   * - S1
     - The startup bench ramps VDD with ``uic`` and PG lags VDD on the ramp,
       so Iref can pass 90 % early, drop back to the zero state and recover
       late or never. A measure taken at the first crossing would still pass.
     - built
     - ``t90_ms`` is the last time Iref is below 90 % of its operating point,
       and the measurement fails when Iref ends the transient below 90 %.
     - none. Tests ``benches-recovery-1`` to ``benches-recovery-7`` hold the
       measure.
   * - S2
     - The charge pump is signed off with one SBCS variant. If ``finger``
       gives 5.5 nA and ``stack`` 4.1 nA at tt, the 26 % drop that the
       thesis saw in its section 6.2.3, a ratio set from ``finger`` of
       200 / (5.5 × (0.72 + 1.33)) = 17.7 gives 97 nA with ``finger`` but
       4.1 × 17.7 = 72.6 nA with ``stack``, below the 80 nA minimum.
     - not built yet
     - ``signoff/cp.toml`` runs with each extracted SBCS variant, and the
       typical-current rows must pass with each. Both variants are centred on
       the same Iref target so that one ratio serves both.
     - ``omeris:cp:both_sbcs_variants``
   * - S3
     - Start-up and uniqueness are tested only at 3.3 V, although VDD may lie
       anywhere from 2.7 to 3.6 V. A second state could appear only above
       3.4 V, or a starter could fail at 2.7 V at ss_cold.
     - built
     - The ``unique`` and ``startup`` benches run at 2.7, 3.3 and 3.6 V at
       every corner and print the worst value of each figure.
     - none. ``startup`` and ``unique_state`` are met after extraction at
       all 27 points of both variants in the ``.ci/run`` of ``9a55ab5``.

Third review
============

A third review read the plan after the first three parts had landed, and
measured the tool as it stood with a second simulation of the committed
sizing, a study of the search and a read of the code. T2, T3, T6 and T7
concern the search. A failure of the tool stops the search now (T6), and the
tests over several generations, the archive rule, the ranking and the
comparison with random sampling come with the search repair later.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Case
     - Status
     - Rule
     - Covered by
   * - T1
     - A starter kicked by a rising VDD does nothing at a steady supply, and a
       ``uic`` transient steps the supply and fires it, so the ``unique``
       bench would not see a zero state that a steady supply keeps.
     - built
     - ``unique`` runs 2 ms without ``uic`` from forced starts at a steady
       supply, and the starter acts whenever PG sits near VDD or NG and G34
       lag behind PG's current.
     - The ``unique`` bench. On the schematic netlist of ``9a55ab5`` with MS9
       commented out it read a spread of 99.948 % at tt and 3.3 V, so it sees
       the zero state (F2). With the starter, every start reaches the
       on-state after extraction at all 27 points of both variants in the
       ``.ci/run`` of ``9a55ab5``.
   * - T2
     - The search's test budget of 24 ngspice runs never gets past the first
       generation, so the ranking of infeasible parents, crossover, random
       children and two-gene mutation never run in a test.
     - not built yet
     - The size of the first generation is a setting. Breeding, ranking and
       the archive are tested over several generations with an analytic
       objective, and about six ngspice candidates, one that does not
       converge and one in the zero state among them, test scoring and
       failures.
     - ``omeris:pareto:breeding_test``
   * - T3
     - Read literally, the ε rule never acts, and read as additive
       ε-dominance it keeps or drops a point depending on which came first.
     - not built yet
     - Box-based ε-dominance (Laumanns, Thiele, Deb and Zitzler, 2002) with
       boxes of 1 % in area, 0.002 %/°C and 0.02 %/V, one point per box, a
       dominating point replacing the box's point, and a tie going to the
       point nearer the box's lower corner.
     - ``omeris:pareto:epsilon_archive``. A test feeds two points within ε
       of each other in both orders.
   * - T4
     - The finger variant's M3 had one finger.
     - built
     - M3 of ``finger`` has two or more fingers of equal width at one L, and
       M3 of ``stack`` two or more series units. Reading a sizing with less
       fails.
     - Test ``sbcs-sizing-5``, and test ``floorplan-tiler-m3-1`` for the
       tiler, which the search's area estimate shares.
   * - T5
     - The datasheet needs points that the benches did not print.
     - built
     - The benches print Iref at each supply and temperature point, at 20
       times of the start-up and the least Iref in each dip, and ``dip`` has
       the own row ``dip_recovery``.
     - The ``dip`` bench in every sign-off run. The datasheet comes later.
   * - T6
     - With a simulator that fails, ``omeris pareto --ngspice true
       --evaluations 10`` marked every candidate infeasible, exited 0 and
       wrote an archive of no points over the committed one.
     - built
     - Only a failed analysis, a landing in the zero state or a missed bound
       makes a candidate infeasible. A failure of the tool stops the run
       with exit status 1 and leaves the archive as it was.
     - Tests ``pareto-search-1`` and ``pareto-search-3`` to
       ``pareto-search-5``, with a fake ngspice that prints nothing, is
       killed, prints garbage or announces a failed analysis, and
       ``pareto-score-1`` to ``pareto-score-3`` for one candidate.
   * - T7
     - In the design run of seed 1 at 400 evaluations, infeasible candidates
       neither bred nor ranked, so the first feasible point became the only
       parent and most children moved one gene by about 17 %. PESA reached
       0.979 of random sampling's hypervolume.
     - not built yet
     - Feasibility-first ranking by summed normalised excess, a
       Latin-hypercube first generation, two-gene mutation with quarter-range
       steps, random children, a fixed reference point, and a comparison
       with random sampling over three seeds at equal ngspice budgets.
     - ``omeris:pareto:ranking`` and ``omeris:pareto:random_comparison``.
       The comparison runs' logs are committed with them.
   * - T8
     - DC solves from forced nodesets land on the on-state, so they show
       nothing about a zero state.
     - built
     - The search's start check is a screen only. The ``startup`` and
       ``unique`` transients decide.
     - The ``startup`` and ``unique`` benches.
   * - T9
     - A starter with a memory node of its own can hold the core at zero.
     - built
     - KICK latches through PG until NG and G34 have caught up. The forced
       starts put KICK at both rails with the core at zero, and the ``line``
       bench sweeps up and down in one DC sweep.
     - The ``unique`` and ``line`` benches. The sweep difference stays far
       below its 1 % row at every corner (``doc/sbcs_schematic.rst``).
   * - T10
     - Trapezoidal integration made a probed Iref ring, and a partial ``.ic``
       left inner nodes away from zero.
     - built
     - Every transient uses ``method=gear``, and ``.ic`` names every node of
       the block, inner nodes of series stacks included.
     - The ``startup``, ``unique`` and ``dip`` benches, and test
       ``hand-tolerance-1``.

Fourth review
=============

A fourth review read main at ``9a55ab5``, after the start-up circuit and the
layout had landed. It ran ``.ci/run`` on a clean clone with an empty HOME,
ran the ``unique`` bench with MS9 commented out of the schematic netlist,
swept the loop of the ``finger`` schematic with PG held by a source, and
read ``signoff/pending`` and the fault entries. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Case
     - Status
     - Rule
     - Covered by
   * - F1
     - The ``bistable_sizing`` patch plants no second state. It settles on
       one Iref from every forced start at all 27 points of both variants,
       largest spread 0.0083 % after extraction in the ``.ci/run`` of
       ``0c4161a``, so ``spec:unique_state`` has nothing to refuse. Its
       pending row began with ``tool:`` and blamed the command, which had
       judged correctly.
     - built, the row stays open
     - The case stays in and runs as an open item, with a plain reason on
       ``signoff/pending``, and its patch header claims nothing that the runs
       contradict. ``tool:`` is kept for a fault of the command alone.
     - The fault entry in every sign-off run, and its row
       ``sbcs:faults:bistable_sizing`` on ``signoff/pending``.
   * - F2
     - Nothing plants the zero state that the start-up circuit exists to
       remove, and forced starts show only the states that they reach. In a
       loop sweep of the ``finger`` schematic of ``9a55ab5`` with PG held,
       the current that
       the block draws above the on-state falls to 9.8 pA at tt and 2.7 V,
       where the core is nearly off and the kick not yet on.
     - built, the loop's catch open
     - A fault removes MS9 and must fail ``spec:unique_state`` and a new own
       row ``operating_points``. A loop bench holds PG with a swept source
       and counts the stable zeros of the drawn current, the zero state
       included where the start-up circuit draws nothing at the top of the
       sweep. The bench showed less than 1 pA of pull at the cold corners,
       so the foot of the kick's stack, MS11, is now 1/17.5 of its earlier
       strength. With MS9 removed the loop still counts one state,
       since MS7 draws PG down into KICK, while ``unique`` and ``startup``
       refuse the block. The ``unique`` and ``startup`` benches run at
       abstol 3e-15 A, so that those fault runs end within CI's hour.
     - The ``loop`` bench and row ``operating_points`` in every sign-off
       run, the faults ``starter_removed`` and ``starter_removed_startup``,
       tests ``states-*``, ``hand-loop-1`` and ``hand-loop-2``, and
       ``doc/sbcs_schematic.rst`` (Operating points from the loop, Second
       states). ``signoff/pending`` holds the missing catch by the loop as
       ``omeris:fault:starter_removed_loop``.
   * - F3
     - The engine takes Isq of the 10 um by 10 um device for every unit.
       After extraction Iref at tt is 4.449 nA in ``finger`` and 4.758 nA in
       ``stack`` against 4.8 nA, and the variants differ by 6.1 to 7.8 % at
       every corner in the ``.ci/run`` of ``7d63421``, although their M3s
       share the aspect ratio within 0.04 %.
     - grid built, the engine not yet
     - Isq and n over a grid of unit W and L, interpolated by the engine at
       each device's own unit size with a fixed-point iteration, and the
       committed point sized again. ``omeris char`` now writes the grid,
       and the netlist writers and the layout plan have files of their own
       ahead of the engine's change.
     - ``tests/cases/char_geometry.tcl`` with tests ``char-geometry-*`` and
       ``doc/characterisation.rst`` (Grid of unit sizes).
       ``omeris:char:unit_grid`` stays open until the engine reads it. Then
       Iref against the target in both variants from one sign-off run each,
       and the listed misses ``sbcs-width-1`` and ``sbcs-vs9-1``.

Fifth review
============

A fifth review read main at ``ceae3e5``. It ran ``.ci/run`` on a clean
clone with an empty HOME on six cores, read the time of each bench from one
variant's run folders, timed one ``op`` deck alone, read the loop bench's
figures against the fault with MS9 removed, and read the geometry grid
against direct runs of single units. No limit was eased. The rows below are
the four that the pull-margin repair takes. G2, G3 and G7 belong to the
repair of the engine and come with it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - ID
     - Case
     - Status
     - Rule
     - Covered by
   * - G1
     - With MS9 removed, ``unique`` and ``startup`` hold the block at zero,
       yet the loop bench counts one state at all 27 points of both
       variants, as MS7 still draws PG down into KICK with 0.035 pA and
       0.033 pA at ss_cold and 2.7 V. A start through that pull takes
       seconds, and a count of sign changes cannot tell it from a margin
       of picoamperes.
     - row built, the entry waits
     - Own row ``pull_margin``, ``loop.least_pull_na`` at least 1 pA at
       every corner and supply, and a fault entry with MS9 removed against
       it. The row reads the least pull at the bench's rate, the lowest of
       the three rates tried at ss_cold and 2.7 V. The entry caught the
       fault in scratch sign-offs of both variants, least pull 0.0324 pA,
       but stays out of CI for its time (G5).
     - The row in every sign-off run, met at all 27 points in the
       ``.ci/run`` of ``87900e4`` with 4.76 pA in ``finger`` and 2.32 pA in
       ``stack`` at worst. ``doc/sbcs_schematic.rst`` (The ramp's rate,
       Second states). ``signoff/pending`` holds the entry as
       ``omeris:fault:starter_removed_loop``.
   * - G4
     - ``.ci/run`` of ``f7c2602`` took 3442 s on two cores against the hour,
       with the pump, the loop's fault entry and the studies still to come.
       One variant's spec run spent 885 CPU s in ``unique``, 414 in
       ``loop`` and 289 in ``startup``.
     - partly met
     - Each bench made cheaper, with every corner, supply, forced start,
       point and fault entry kept, and a change kept only where no settled
       current moves by more than 10 ppm, no ``t90_ms`` by more than 0.5 %
       and no ``least_pull_na`` by more than 1 %. The aim is 40 minutes
       with the new entry. Three changes were kept and twelve dropped, and
       the run of ``87900e4`` took 3292 s against 3536 s for ``ceae3e5``,
       far from 40 minutes.
     - README (CI) and ``doc/sbcs_schematic.rst`` (Run time), with the time
       of every bench before and after, and ``doc/run_compare.py`` with
       tests ``runs-compare-*``.
   * - G5
     - The new entry alone reruns the loop bench at 27 points per variant
       and would take CI past its hour if it landed before the speed work.
     - met, the entry out
     - The entry lands only with enough speed to keep the two-core
       ``.ci/run`` within 60 minutes, timed first on today's main. The
       baseline took 3536 s and the run of ``87900e4`` 3292 s. The entry
       would add about 520 s, so it waits, and no commit has taken CI past
       the hour.
     - The two-core times in README (CI).
   * - G6
     - A two-sided check of the least pull at tt proves nothing where the
       row is thin, at ss_cold, where the bench read 2.32 pA against
       2.94 pA at a quarter of its rate and DC gave no answer.
     - met
     - Both checks are one-sided, the bench at most 5 % above its
       reference: at tt and 2.7 V against a DC sweep of the held PG, and at
       ss_cold and 2.7 V against the same deck at a quarter of its rate.
     - Tests ``hand-pull-1`` and ``hand-pull-2`` on the ``finger``
       schematic. In the ``.ci/run`` of ``87900e4`` the bench read 0.08 %
       above the sweep at tt and 9.1 % below the slower ramp at ss_cold.
