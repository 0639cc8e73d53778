==========
ACM engine
==========

The engine sizes the symmetric self-biased current source of the thesis
*Design of an ultra-low-power self-biased current source, independent of
supply voltage and temperature, for analog integrated circuits* (translated
title, section 5.1). From Iref, the inversion level if2 of M2 and the PTAT
voltage VS it finds every aspect ratio and inversion level, and with a unit
width per device group and a stacking scheme it turns each aspect ratio into
units that the hv models accept. ``omeris size`` writes the result to
``design/sbcs/sizing.tcl``, and ``omeris netlist`` writes the schematic that
every later step simulates.

Circuit and equations
=====================

N = 1 and J = K = 1, so every mirror is unity gain and M1 and M3 each carry
two branch currents. The devices keep the thesis's names.

.. list-table::
   :header-rows: 1

   * - device
     - group
     - current
     - aspect ratio
   * - M2
     - m12
     - Iref
     - S2 = Iref / (Isq if2)
   * - M1
     - m12
     - 2 Iref
     - S1 = 2 Iref / (Isq (if1 − if2))
   * - M4
     - m34
     - Iref
     - S4 = Iref / (Isq if4)
   * - M3
     - m34
     - 2 Iref
     - S3 = 2 Iref / (Isq (if3 − if4))
   * - M8, M9
     - mx
     - Iref
     - SX = Iref / (Isq ifX)
   * - M5, M6, M7, M10, M11
     - mp
     - Iref
     - SP = Iref / (Isq,p ifP)

if1 comes from the self-cascode equations of section 3.2.2. M1's reverse
level equals if2, so VS / φt = F(if1) − F(if2), where F is the unified
current-control model (VP − VS) / φt = sqrt(1 + if) − 2 + ln(sqrt(1 + if) − 1).
This gives S2/S1 = (if1 − if2) / (if2 (1 + 1/N)), which is equation 3.9 solved
for the ratio. Equation 5.15 prints the numerator the other way round and
would give a negative ratio.

M3 and M4 are solved from the same full relation, VS / φt = F(if3) − F(if4),
rather than from equation 5.17, which holds only in deep weak inversion. The
loop pair M8 and M9 copies VS9 to VX, so one VS sets both self-cascodes.

Isq, n and VT0 come from the characterisation table at tt and 27 °C
(``tests/cases/char_tt.tcl``), and φt is kT/q at 27 °C.

Geometry
========

Each device is built of units of the unit width of its group. A unit is as
long as the hv models allow, up to 10 um, because line sensitivity needs long
nMOS.

- M1 and M2 are always series stacks with an even unit count, one column
  each side, so that each splits into two equal columns in layout.
- M4, M8, M9 and the pMOS mirrors follow the stacking scheme. With ``long``
  each is one device of L at most 10 um with fingers in parallel, and a
  device that needs more than 10 um is refused. With ``stack`` each is a
  series stack of at least two units, with columns in parallel where the
  aspect ratio is large.
- M3 is built both ways, which gives the two sign-off variants. ``finger``
  has M3 as one long device with parallel fingers, and ``stack`` has M3 as
  series units.

Lengths are rounded to the 5 nm grid after the range check, so a device just
past 10 um, or a unit just short of the minimum L, is refused rather than
rounded into range. The sizing records the
aspect ratio as built.

Using the commands
==================

``omeris size`` takes the design inputs below and writes the sizing, with the
command that made it. Every input has the design centre as its default.

.. list-table::
   :header-rows: 1

   * - option
     - default
     - meaning
   * - ``-iref``
     - 4.8
     - reference current in nA
   * - ``-if2``
     - 3
     - inversion level of M2
   * - ``-vs``
     - 75
     - PTAT voltage VX = VS9 in mV
   * - ``-ifp``, ``-ifx``, ``-if4``
     - 0.1, 0.01, 0.005
     - levels of the pMOS mirrors, of M8 and M9, and of M4
   * - ``-scheme``
     - ``long``
     - ``long`` or ``stack`` for M4, M8, M9 and the mirrors
   * - ``-width``
     - ``{m12 3 m34 5 mx 10 mp 5}``
     - unit W in um, one value or one per group
   * - ``-table``, ``-kit``, ``-out``
     - ``tests/cases/char_tt.tcl``, ``ihp-sg13g2``, ``design/sbcs/sizing.tcl``
     - characterisation table, kit for the mismatch constants, output file

An input that is not above zero, a unit W outside 0.3 to 10 um, a device
outside the model's range, a garbled table or a missing kit stops the command
with exit status 1 and writes nothing. ``make size`` reruns the design
centre.

``omeris netlist`` reads the sizing and writes ``build/netlist/sbcs_finger.spice``
and ``sbcs_stack.spice``, each a subcircuit ``sbcs`` with ports VDD, VSS and
IREF. Series and parallel units are repeated instances, never ``m=``. Beside
each it writes ``sbcs_<variant>.nodeset``, the sized on-state of every node
of an instance ``xsbcs``, which the benches read. The guesses stay outside
the subcircuit so that they also hold for the extracted netlist, which keeps
the schematic's net names. The core's nodes come from the engine's forward
solution of the sizing as read, so a patched sizing gets its own on-state.
The inner nodes of every stack follow the inversion level in equal steps
from source to drain. The subcircuit also holds the start-up circuit, which
``doc/sbcs_schematic.rst`` describes.

The sized SBCS at 4.8 nA
========================

The committed sizing is the point that the PESA search chose
(``doc/pareto_search.rst``), written by ``omeris size -archive
design/sbcs/archive.tcl`` with if2 = 5, VS = 93.2 mV, ifP = 0.219,
ifX = 0.0149, if4 = 0.00524, the scheme ``stack`` and unit widths of 1.5 um
(M1, M2), 6.5 um (M3, M4), 9 um (M8, M9) and 2.5 um (mirrors). The first
design centre, chosen by hand before the search existed, is kept as the test
case ``tests/cases/sizing_centre.tcl`` for the tests of the engine's
structure.

.. list-table::
   :header-rows: 1

   * - device
     - S
     - if
     - unit W × L (um)
     - parallel × series
   * - M1
     - 0.008994
     - 24.30
     - 1.5 × 9.265
     - 1 × 18
   * - M2
     - 0.01737
     - 5
     - 1.5 × 8.635
     - 1 × 10
   * - M3 ``finger``
     - 0.9701
     - 0.1842
     - 6.5 × 6.7
     - 1 × 1
   * - M3 ``stack``
     - 0.9701
     - 0.1842
     - 6.5 × 6.7
     - 2 × 2
   * - M4
     - 16.57
     - 0.00524
     - 6.5 × 9.805
     - 50 × 2
   * - M8, M9
     - 5.828
     - 0.0149
     - 9 × 9.265
     - 12 × 2
   * - M5, M6, M7, M10, M11
     - 0.8157
     - 0.219
     - 2.5 × 9.195
     - 6 × 2

The engine's forward solution of the built sizes gives 4.798 nA with
VX = VS9 = 93.21 mV in both variants.

We simulated the whole schematic from ``omeris netlist`` in ngspice at tt,
27 °C and 3.3 V, from the nodeset at the sized on-state, with IREF
feeding a 10 um by 10 um hv nMOS diode. These are the figures of test
``sbcs-iref-1`` in ``make test`` on the commit that adds the search.

.. list-table::
   :header-rows: 1

   * - variant
     - Iref (nA)
     - against 4.8 nA
     - supply current (nA)
     - VX (mV)
     - VS9 (mV)
   * - ``finger``
     - 4.783
     - −0.4 %
     - 23.90
     - 96.43
     - 96.08
   * - ``stack``
     - 4.759
     - −0.9 %
     - 23.78
     - 96.27
     - 95.92

Both lie well inside the 15 % that the test allows, but not because the
engine's Isq fits these units. Test ``sbcs-width-1`` shows that the 1.5 um by
8.635 um unit of M2 carries only 0.855 of the characterised current per
square, 14.5 % below the 10 um by 10 um device, and that test is a listed
miss. VX and VS9 sit about 3 mV above the engine's 93.2 mV, which raises Iref
and offsets most of the loss. We have not traced the other effects that
cancel here. With the first design centre, whose M2 unit was 3 um wide, the
same test gave 0.922 and Iref came out 6.7 % low.

Mismatch and shorted units
==========================

The engine estimates Iref sigma/mean from the kit's Pelgrom constants, read
from the hv mismatch library (7 mV·um and 0.5 %·um for the nMOS threshold and
current factor, 4.5 mV·um and 0.4 %·um for the pMOS). Each composite device
counts with its whole gate area. The weight of each device comes from the
forward solution, by a threshold and a current-factor step of 1e-4 either
side. Test ``sbcs-solve-4`` checks the weight of VX from the forward solution
against equation 5.4 of the thesis for the committed sizing, within 1 %.

For every stacked device the engine also predicts the Iref change when one
unit of one column is shorted, from the forward solution with that column one
unit shorter.

.. list-table::
   :header-rows: 1

   * - variant
     - sigma/mean
     - largest devices
     - largest short
   * - ``finger``
     - 3.04 %
     - M3 2.32 %, M7 1.14 %, M2 0.89 %
     - M7, −24.8 %
   * - ``stack``
     - 2.29 %
     - M3 1.16 %, M7 1.14 %, M2 0.89 %
     - M3, −29.7 %

A short in M1 gives +11.6 % and one in M6 +19.9 % in both variants. The
sigma/mean estimate has not been compared with a Monte Carlo run yet. That
comparison comes with the stretch row on the extracted layout.

Test ``sbcs-shorts-4`` compares a short in M1 (``finger``) and in M3 (``stack``)
with ngspice. It removes the first unit of the device from the netlist, ties
its drain node to its source and simulates both netlists from the same
on-state as above. M3 is the largest predicted short of ``stack``. The
largest of ``finger`` is now M7, whose short ``shorts-strap-3`` below simulates. The
figures are from ``make test`` on the commit that adds the search.

.. list-table::
   :header-rows: 1

   * - variant
     - shorted unit
     - Iref change in ngspice
     - predicted
   * - ``finger``
     - one of 18 in M1
     - +12.3 %
     - +11.6 %
   * - ``stack``
     - one of 2 in one of 2 columns of M3
     - −30.4 %
     - −29.7 %

Test ``shorts-strap-3`` in ``tests/shorts.test`` simulates the unit that the layout
fault shorts. It reads ``shorts_pct`` of each variant from the committed
sizing and takes the device with the largest magnitude, as the fault does.
The first unit of that device's first column stays in the netlist, and a
zero-volt source ties its drain to its source, as a shorted strap would.
The deck carries its own nodeset, so it does not depend on where the
netlist keeps its on-state. It holds the core nodes from the forward
solution and the starter's divider taps in equal steps. Without the taps,
Newton misses the on-state of the shorted core. It then reaches 3.3 V the way
the benches do, with ``optran`` and a DC sweep from 3.35 V. The clean and
the shorted deck of each variant run side by side, each in a folder of its
own with one thread.

The simulated change must lie within a fifth of the prediction. That still
fails a prediction off by a factor of two or of the wrong sign. The figures
below are from ``tclsh tests/all.tcl`` on the change that adds the test.

.. list-table::
   :header-rows: 1

   * - variant
     - shorted unit
     - Iref clean and shorted
     - change in ngspice
     - predicted
   * - ``finger``
     - ``XM7_1_1``, one of 2 in one of 6 columns
     - 4.4499 nA, 3.3086 nA
     - −25.65 %
     - −24.8 %
   * - ``stack``
     - ``XM3_1_1``, one of 2 in one of 2 columns
     - 4.7588 nA, 3.3127 nA
     - −30.39 %
     - −29.7 %

Both land within 3.4 % of the prediction. Shorting the second unit of
M7's column instead gives the same Iref to six digits.

Thesis cases
============

``omeris thesis`` re-solves the three cases of section 5.4 with if2 = 3 and
φt = 25.9 mV as in equation 5.12. Its output is below, as printed.

::

    Thesis cases, if2 = 3, N = J = K = 1, phit = 25.9 mV (equation 5.12 at 300 K)

    VS mV    if1 ours   if1 thesis  difference
    25       5.432      5.42        +0.012 (+0.2 %)
    50       8.987      10.15       -1.163 (-11.5 %)
    75       13.814     13.75       +0.064 (+0.5 %)

The 25 mV and 75 mV cases agree within 0.5 %. The 50 mV case does not. In
the same equation, if1 = 10.15 belongs to VS = 56.7 mV. The command also
prints the aspect ratios of M1 to M4, MP and MX at the thesis's Iref of
250 pA and Isq of 58.929 nA (nMOS) and 17.756 nA (pMOS) beside Table 5.2.
They agree within 5 % except at 50 mV, where M1 is 20 % and M3 32 % apart. The thesis's text gives S2/S1 = 1.7916 for its 50 mV example, which is
(13.75 − 3) / 6 and so belongs to the 75 mV case.

Checks
======

The tests in ``tests/sbcs.test`` cover the engine.

- A device just past each range limit (one long device at L of 10.001 um, a
  unit of L 0.4495 um, a unit W of 0.295 um or 10.005 um) and if2, VS or
  Iref at or below zero are
  refused, as are a garbled table, the kit ``nokit`` and a garbled or
  incomplete mismatch library.
- The hand calculation of S1 and S2 for the 75 mV thesis case, written out in
  the test.
- The forward solution returns the target Iref within the grid rounding for
  three sets of inputs, and M1 and M2 always get an even count.
- A garbled, incomplete or inconsistent sizing file is refused, and the
  committed sizing is exactly what its recorded command writes.
- The netlist holds every unit once, has no ``m=``, and chains each series
  stack from source to drain.
- The ngspice checks above (``sbcs-vs9-1``, ``sbcs-vs9-2``, ``sbcs-iref-1``, ``sbcs-width-1``,
  ``sbcs-shorts-4``).

The tests in ``tests/shorts.test`` cover the fault's choice of unit.

- The unit chosen belongs to the device of the larger change, for two
  unequal changes of opposite sign given in both orders.
- A sizing without ``shorts_pct``, with a garbled one or garbled as a whole
  is refused.
- The ngspice check above (``shorts-strap-3``).

``tests/acm_sympy.py`` derives gm/ID in saturation from the unified
current-control model with sympy, by implicit differentiation, and compares
it with ``acm::gm_over_id`` at 25 levels from 0.01 to 100.
