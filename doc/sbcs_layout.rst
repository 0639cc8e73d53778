SBCS layout
===========

The block is laid out twice from the committed sizing, once for each M3
variant, and both top cells are named ``sbcs``. ``sbcs::layout_plan`` in
``lib/sbcs_layout.tcl`` arranges the devices into arrays, ``lib/block.tcl`` places
the units and routes the block, and ``layout/sbcs.tcl`` draws the plan in
Magic from our leaf cells and writes ``build/gds/sbcs_<variant>.gds``. The
search's area estimate is the footprint of the same plan, so the two cannot
drift apart.

.. image:: sbcs_finger_layout.png
   :alt: floorplan of the finger variant

.. image:: sbcs_stack_layout.png
   :alt: floorplan of the stack variant

``make pictures`` draws both pictures from the built layouts with
``doc/layout_picture.py``.

Floorplan
---------

The nMOS arrays of the core sit in a row below a routing channel, and the
starter and the pMOS mirrors in a row above it. Every array is closed by a
guard ring of its tap type, hv ptap for nMOS and hv ntap in NWell for pMOS.
An array of several tiers has a rung of the ring between neighbouring
tiers, so every device lies within a few micrometres of a tie.

.. list-table::
   :header-rows: 1

   * - array
     - row
     - devices
     - arrangement
   * - ``m12``
     - below
     - M1, M2
     - each folded into two columns, M1 with 9 units a column and M2 with 5,
       side by side between two dummy columns
   * - ``m34``
     - below
     - M3, M4
     - M3 in a tier of its own, M4 in tiers of 7 column pairs, dummy columns
       at the ends of every tier
   * - ``mx``
     - below
     - M8, M9
     - M9 and then M8 in tiers of 3 column pairs, dummy columns at the ends
       of every tier
   * - ``starter_n``
     - above
     - MS8, MS11, MS9
     - one column each
   * - ``mp``
     - above
     - M5, M6, M7, M10, M11
     - 15 column pairs in one row, interdigitated M5 M6 M7 M10 M11, then
       M11 M10 M7 M6 M5, then M5 M6 M7 M10 M11, between two dummy columns
   * - ``starter_p``
     - above
     - MS1, MS10, MS7
     - MS1 and MS10 folded into two columns, MS7 one column, in a well at
       VDD
   * - ``starter_ms2`` to ``starter_ms6``
     - above
     - MS2 to MS6
     - each folded into two columns, in a well of its own tied to its source

A device is built from elements. An element is two facing columns whose
gate contacts meet in a bus between them, or one column where the parallel
count is odd. A column is a chain of series units joined by straps. A
device of one chain with an even series count folds up the first column and
down the second, so both its ends sit at the bottom. A device of several
chains gives each chain a column. Where a tier holds one device, its
sources join in one Metal1 line below the tier and its drains in one above
it. A diode's gate bus climbs to its drain line.

In the finger variant M3 is one element of two fingers of 4.85 um at
9.995 um. In the stack variant it is one element of two columns of two
6.5 um by 6.7 um units. The tiler refuses a finger M3 of one finger, a
stack M3 of one unit, and an M1 or M2 that does not split into two equal
columns.

Routing
-------

Every terminal of an array that leaves it has a port, a point on its own
Metal1 where a Via1 can land. Each port drops on a Metal2 column of its own
to a Metal1 trunk in the channel, one trunk per net. No routed wire is
wider than 0.3 um and the tracks sit 0.6 um apart, so no wire counts as wide
under the kit's rules M1.e and M2.e. The dummy plates are wide Metal1 and
stand at least 0.6 um from every other net.

A narrow unit gives its strip ports a flag of Metal1 out past its
diffusion, so that the ports of one element have room for separate
columns. The tiers of an array are staggered by one track, so that gate
pads at a fixed x in different tiers never share a column. Two columns may
share an x where their lengths do not meet in the channel.

The pins VDD, VSS and IREF are labelled on the left ends of their trunks.
Every other net carries its schematic name on its trunk, and the inner
nodes of parallel chains carry theirs on their straps. The chains are
alike, so without those names the extraction would leave them unnamed, and
the ``.ic`` lines of the ``startup`` and ``unique`` benches could not reach
them.

Faults
------

The patch ``tests/faults/stack_unit_short.patch`` makes the tiler short one
series unit of the stacked device with the largest predicted short, with a
strip of Metal1 from its source strip to its drain strip. The device is read
from the sizing's ``shorts_pct`` of each variant, which names M7 in
``finger`` and M3 in ``stack``. The entry ``stack_unit_short_lvs`` expects
``lvs`` to fail, and ``stack_unit_short_iref`` expects ``iref_target`` to.
Both entries were caught in both variants in the ``.ci/run`` of ``0c4161a``,
where the shorted block gave 3.31 nA at tt in each. Test
``shorts-strap-3`` simulates the same short on the schematic.

Worst corners
-------------

Every row holds after extraction in both variants. The table gives each
row's worst corner and its margin to the limit, on the schematic and on the
extracted layout. The extracted figures come from ``.ci/run`` on a clean clone of commit ``7d63421`` under ``taskset -c 0,1``, from ``spec/table.md`` of its two ``signoff run`` variants. The schematic
figures come from ``signoff sim signoff/sbcs.toml BENCH --schematic`` of
every bench and variant on commit ``7d63421``, whose benches and netlists
are the same. A margin is the distance to the nearer limit, in the row's
unit. Since ``7d63421`` only the ``dip`` bench's time step and the
``unique`` bench's print step have changed. In the sign-off runs of commit
``e177af4`` the extracted worst figures of those two rows moved by at most
0.0002 % (``unique_state``) and 0.001 ms (``dip_recovery``), and the other
rows were not read again.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - finger, schematic
     - finger, extracted
     - stack, schematic
     - stack, extracted
   * - ``iref`` (nA)
     - 2.5 to 10
     - 3.212 at ss_cold, 0.712
     - 3.212 at ss_cold, 0.712
     - 3.440 at ss_cold, 0.940
     - 3.440 at ss_cold, 0.940
   * - ``line_sensitivity`` (%/V)
     - at most 10
     - 5.19 at ff_hot, 4.81
     - 4.12 at ff_hot, 5.88
     - 4.79 at ff_hot, 5.21
     - 3.81 at ff_hot, 6.19
   * - ``temperature_coefficient`` (%/°C)
     - at most 1
     - 0.487 at ff_cold, 0.513
     - 0.482 at ff_cold, 0.518
     - 0.475 at ff_cold, 0.525
     - 0.470 at ff_cold, 0.530
   * - ``power`` (nW)
     - at most 150
     - 99.1 at ff_hot, 50.9
     - 98.6 at ff_hot, 51.4
     - 105.5 at ff_hot, 44.5
     - 105.0 at ff_hot, 45.0
   * - ``startup`` (ms)
     - at most 2
     - 0.066 at ss_cold and 2.7 V, 1.934
     - 0.618 at ss_cold and 2.7 V, 1.382
     - 0.066 at ss_cold and 2.7 V, 1.934
     - 0.624 at ss_cold and 2.7 V, 1.376
   * - ``unique_state`` (%)
     - at most 1
     - 0.0078 at ff_hot and 3.6 V, 0.992
     - 0.0077 at ss_hot and 3.3 V, 0.992
     - 0.0072 at ff_hot and 3.6 V, 0.993
     - 0.0074 at ss_hot and 3.3 V, 0.993
   * - ``area`` (um²)
     - at most 50 000
     - no layout
     - 44 198, 5 802
     - no layout
     - 45 235, 4 765
   * - ``iref_target`` (nA)
     - 4.08 to 5.52
     - 4.450 at tt, 0.370
     - 4.449 at tt, 0.369
     - 4.759 at tt, 0.679
     - 4.758 at tt, 0.678
   * - ``starter_share`` (%)
     - at most 2
     - 1.864 at ff_hot and 3.6 V, 0.136
     - 1.882 at ff_hot and 3.6 V, 0.118
     - 1.755 at ff_hot and 3.6 V, 0.245
     - 1.770 at ff_hot and 3.6 V, 0.230
   * - ``sweep_difference`` (%)
     - at most 1
     - 0.0088 at ss_cold, 0.991
     - 0.0088 at ss, 0.991
     - 0.0092 at ss, 0.991
     - 0.0099 at ss_cold, 0.990
   * - ``dip_recovery`` (ms)
     - at most 2
     - 0.183 at ss_hot, 1.817
     - 0.167 at ss_cold, 1.833
     - 0.209 at ss, 1.791
     - 0.160 at ss_cold, 1.840
   * - ``mismatch_spread``, stretch
     - at most 5 %
     - 2.94 % at tt
     - 2.98 % at tt
     - 2.63 % at tt
     - 1.94 % at tt

The thinnest margin is the starter's share in ``finger`` at ff_hot and
3.6 V. Extraction moves most rows little, with two exceptions besides the
stretch row. That row's two figures in ``stack`` lie further apart than the
other rows' do, and we have not looked into why. Each of its 40 samples
draws every device's mismatch afresh, and the extracted netlist orders the
devices differently.

- The start-up at ss_cold and 2.7 V takes about nine times as long, still
  1.4 ms inside its row. The extracted netlist adds the capacitance of the
  wiring and of every junction, which the starter has to charge. We have not
  measured how much of the delay each part causes.
- The line sensitivity falls where the process is fast or the corner hot.
  In ``finger`` it goes from 5.19 to 4.12 %/V at ff_hot, 2.80 to 2.42 at ff,
  2.40 to 2.24 at ff_cold and 2.48 to 2.37 at tt_hot, while the ss corners
  and tt at 27 °C and below move by at most 0.01 %/V. The extracted netlist
  gives every unit its source and drain areas and perimeters, which the
  schematic's units lack, and it keeps the dummy units. We have not traced
  which of these lowers it.
