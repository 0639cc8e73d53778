SBCS layout
===========

The block is laid out twice from the committed sizing, once for each M3
variant, and both top cells are named ``sbcs``. ``sbcs::layout_plan`` in
``lib/sbcs.tcl`` arranges the devices into arrays, ``lib/block.tcl`` places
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
Test ``strap-3`` simulates the same short on the schematic.
