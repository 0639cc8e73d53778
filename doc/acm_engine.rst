==========
ACM engine
==========

The engine sizes the symmetric self-biased current source of the thesis
*Design of an ultra-low-power self-biased current source, independent of
supply voltage and temperature, for analog integrated circuits* (translated
title, section 5.1). From Iref, the inversion level if2 of M2 and the PTAT
voltage VS it finds every aspect ratio and inversion level, and with a unit
width per device group and a stacking scheme it turns each aspect ratio into
units that the hv models accept. ``omeris size`` writes the result to a
sizing file, ``make size`` to the committed ``design/sbcs/sizing.tcl``, and
``omeris netlist`` writes from that the schematic that every later step
simulates.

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
  has M3 as two or more fingers of equal width at one L, and ``stack`` as
  two or more series units. A sizing with less is refused when it is read.

Lengths are rounded to the 5 nm grid after the range check, so a device just
past 10 um, or a unit just short of the minimum L, is refused rather than
rounded into range. The sizing records the
aspect ratio as built.

Using the commands
==================

``omeris size`` takes the design inputs below and writes the sizing, with the
command that made it. Every design input defaults to the first design
centre, chosen by hand before the search existed.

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
     - ``tests/cases/char_tt.tcl``, ``ihp-sg13g2``, ``build/size/sizing.tcl``
     - characterisation table, kit for the mismatch constants, output file

An input that is not above zero, a unit W outside 0.3 to 10 um, a device
outside the model's range, a garbled table or a missing kit stops the command
with exit status 1 and writes nothing. A bare ``omeris size`` writes the
first design centre to ``build/size/sizing.tcl`` and leaves the committed
sizing alone. ``make size`` runs ``omeris size -archive
design/sbcs/archive.tcl -out design/sbcs/sizing.tcl``, which rewrites the
committed sizing from the archived point that the search's choice rule picks
(``doc/pareto_search.rst``).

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
structure. The table and the figures of the engine below are those that
``bin/omeris size -archive design/sbcs/archive.tcl -out
/tmp/doc-helper/sizing.tcl`` prints on a clean clone of commit ``dc60bd0``.
Its file equals the committed one.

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
     - 0.9705
     - 0.1842
     - 4.85 × 9.995
     - 2 × 1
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

The engine's forward solution of the built sizes gives 4.797 nA with
VX = VS9 = 93.20 mV in ``finger`` and 4.798 nA with 93.21 mV in ``stack``.

We simulated the whole schematic from ``omeris netlist``, start-up circuit
included, in ngspice at tt, 27 °C and 3.3 V, from the nodeset at the sized
on-state, with IREF feeding a 10 um by 10 um hv nMOS diode. These are the
figures that test ``sbcs-iref-1`` printed when ``tests/sbcs.test`` ran under
tcltest with ``-match {sbcs-iref-1 sbcs-width-1 sbcs-shorts-4 sbcs-vs9-1
sbcs-vs9-2}`` on a clean clone of commit ``dc60bd0``. The ngspice figures of
those four other tests below come from the same run.

.. list-table::
   :header-rows: 1

   * - variant
     - Iref (nA)
     - against 4.8 nA
     - supply current (nA)
     - VX (mV)
     - VS9 (mV)
   * - ``finger``
     - 4.450
     - −7.3 %
     - 22.31
     - 94.12
     - 93.77
   * - ``stack``
     - 4.759
     - −0.9 %
     - 23.86
     - 96.27
     - 95.92

Both lie inside the 15 % that the test allows, but the engine's Isq does
not fit these units. Test ``sbcs-width-1``, in the same run, shows that the
1.5 um by 8.635 um unit of M2 carries only 0.855 of the characterised current
per square, 14.5 % below the 10 um by 10 um device, and that test is a
listed miss. In ``stack`` VX and VS9 sit about 3 mV above the engine's
93.2 mV, which raises Iref and offsets most of the loss. In ``finger``,
whose M3 is two fingers of 4.85 um at 9.995 um rather than units of 6.5 um
by 6.7 um, they sit 0.6 to 0.9 mV above it, and Iref lands 7.3 % low,
although both M3s have the same aspect ratio within 0.04 %. We have not
traced which effects cancel in ``stack``. Isq at each unit's own W and L is
listed as ``omeris:char:unit_grid`` on ``signoff/pending``.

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
unit shorter. The table below is from the run of ``omeris size`` on commit
``dc60bd0`` named above.

.. list-table::
   :header-rows: 1

   * - variant
     - sigma/mean
     - largest devices
     - largest short
   * - ``finger``
     - 2.51 %
     - M3 1.56 %, M7 1.14 %, M2 0.89 %
     - M7, −24.8 %
   * - ``stack``
     - 2.29 %
     - M3 1.16 %, M7 1.14 %, M2 0.89 %
     - M3, −29.7 %

A short in M1 gives +11.6 % and one in M6 +19.9 % in both variants. The
stretch row's 40-sample Monte Carlo of the extracted layout gave 2.98 %
(``finger``) and 1.94 % (``stack``) in the ``.ci/run`` of commit
``7d63421`` (``doc/sbcs_layout.rst``). The study that compares the
estimate with it is still open, as ``omeris:study:mismatch_estimate`` on
``signoff/pending``.

Test ``sbcs-shorts-4`` compares a short in M1 (``finger``) and in M3 (``stack``)
with ngspice. It removes the first unit of the device from the netlist, ties
its drain node to its source and simulates both netlists from the same
on-state as above. M3 is the largest predicted short of ``stack``. The
largest of ``finger`` is M7, whose short ``shorts-strap-3`` below
simulates. The figures are from the run of ``tests/sbcs.test`` on commit
``dc60bd0`` named above.

.. list-table::
   :header-rows: 1

   * - variant
     - shorted unit
     - Iref change in ngspice
     - predicted
   * - ``finger``
     - one of 18 in M1
     - +12.4 %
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
below are those that the test printed when ``tests/shorts.test`` ran under
tcltest with ``-match shorts-strap-3`` on a clean clone of commit
``dc60bd0``.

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

``omeris thesis`` re-solves the three cases of section 5.4 of the thesis at
if2 = 3 and if4 = 0.005, with its Iref of 250 pA and its Isq of 58.929 nA
(nMOS) and 17.756 nA (pMOS), and prints if1, S1 to S4, if3, SP and SX
beside Table 5.2. if1 and if3 come from the self-cascode relation that the
engine uses. S3 and if3 are also given from equations 5.17 and 5.18, which
the thesis uses for M3 and which hold only in deep weak inversion. The row
``VS of if1`` is the VS at which the relation gives the thesis's if1. The
command solves every case at the φt of 25.9 mV of equation 5.12, and again
at 26.0 mV for the reason given below. The figures in this section come
from ``bin/omeris thesis`` at commit ``982405b``, whose output at 25.9 mV is
below as printed.

::

   Thesis cases beside Table 5.2, Iref 250 pA, Isq 58.929 nA nMOS and 17.756 nA pMOS
   if2 = 3, if4 = 0.005, ifP = 0.1, ifX = 0.01, N = J = K = 1
   S3 and if3 from the full self-cascode relation, S3 eq 5.17 and if3 eq 5.18 from the weak-inversion form
   VS of if1 is the VS at which the self-cascode relation gives the thesis's if1

   phit = 25.9 mV (equation 5.12 at 300 K)
   VS mV       25                              50                              75
               ours       thesis    difference ours       thesis    difference ours       thesis    difference
   if1         5.4315     5.420     +0.2 %     8.9873     10.150    -11.5 %    13.814     13.750    +0.5 %
   VS of if1   24.903     25        -0.4 %     56.694     50        +13.4 %    74.711     75        -0.4 %
   S1          0.0034895  3.50E-003 -0.3 %     0.0014171  1.18E-03  +20.1 %    0.00078464 7.89E-004 -0.6 %
   S2          0.0014141  1.40E-003 +1.0 %     0.0014141  1.41E-03  +0.3 %     0.0014141  1.41E-003 +0.3 %
   S3          1.0474     1.00E+000 +4.7 %     0.29042    2.20E-01  +32.0 %    0.10145    1.00E-001 +1.5 %
   S3 eq 5.17  1.0440     1.00E+000 +4.4 %     0.28796    2.20E-01  +30.9 %    0.099254   1.00E-001 -0.7 %
   if3         0.013101   0.013     +0.8 %     0.034215   0.043     -20.4 %    0.088634   0.089     -0.4 %
   if3 eq 5.18 0.013127   0.013     +1.0 %     0.034465   0.043     -19.8 %    0.090486   0.089     +1.7 %
   S4          0.84848    8.48E-001 +0.1 %     0.84848    8.40E-01  +1.0 %     0.84848    8.48E-001 +0.1 %
   SP          0.14080    1.40E-001 +0.6 %     0.14080    1.40E-01  +0.6 %     0.14080    1.40E-001 +0.6 %
   SX          0.42424    4.24E-001 +0.1 %     0.42424    4.24E-01  +0.1 %     0.42424    4.24E-001 +0.1 %

Test ``sbcs-thesis-3`` checks if1 and if3 of all three cases within 1e-6
against sympy's ``nsolve`` solution of VS / φt = F(if1) − F(if2), which
``tests/acm_sympy.py --thesis`` prints, and ``sbcs-thesis-1`` checks that
the printed if1 and if3 are sympy's.

At 25.9 mV the thesis's own equations do not give the following numbers of
Table 5.2. The difference is ours against the thesis's.

.. list-table::
   :header-rows: 1

   * - case
     - number
     - Table 5.2
     - from the equations
     - difference
   * - 50 mV
     - if1
     - 10.150
     - 8.9873
     - −11.5 %
   * - 50 mV
     - S1
     - 1.18E-03
     - 0.0014171
     - +20.1 %
   * - 50 mV
     - S3
     - 2.20E-01
     - 0.29042, and 0.28796 by equation 5.17
     - +32.0 %, +30.9 %
   * - 50 mV
     - if3
     - 0.043
     - 0.034215, and 0.034465 by equation 5.18
     - −20.4 %, −19.8 %
   * - 50 mV
     - S4
     - 8.40E-01
     - 0.84848
     - +1.0 %
   * - 25 mV
     - S3
     - 1.00E+000
     - 1.0474, and 1.0440 by equation 5.17
     - +4.7 %, +4.4 %
   * - 25 mV
     - S2
     - 1.40E-003
     - 0.0014141
     - +1.0 %

The 50 mV case is off as a whole. Its if1 of 10.15 belongs to VS = 56.7 mV,
and the text of section 5.4, which presents its worked example as this case,
gives S2/S1 = 1.7916, which is (13.75 − 3) / 6 and belongs to the 75 mV
case. S4 does not depend on VS, and the other two cases print it as
8.48E-01. Every other number lies within 1.7 % of ours in either form of M3.

The differences in if1 and S1 at 25 mV and 75 mV go away at φt = 26.0 mV.
There the relation gives if1 = 5.4201 and 13.750, and the thesis's if1
belong to VS = 24.999 and 74.999 mV. At 75 mV, S1 comes out as 0.00078927,
and equations 5.17 and 5.18 give S3 = 0.10043 and if3 = 0.089483. These are
the S1 = 7.8927E-04, S3 = 1.0043E-01 and if3 = 8.9483E-02 of the worked
example in section 5.4 to every printed digit, and test ``sbcs-thesis-6``
checks them with its S4/S3 = 8.4483. So the thesis appears to have worked
its numbers at 26 mV with the weak-inversion form for M3, rather than at
the 25.9 mV of its equation 5.12. The 50 mV case stays off at 26.0 mV,
with if1 11.8 % and S3 33.2 % apart.

Table 5.2 cuts its numbers to three digits rather than rounding them. SP is
0.14080 and appears as 1.40E-01 in all three cases, 0.6 % below ours, and
the text's 1.4079E-01 is cut short the same way.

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
- The ngspice checks above (``sbcs-iref-1``, ``sbcs-width-1``,
  ``sbcs-shorts-4``), and the check of VS9 below.

Test ``sbcs-vs9-1`` sizes M3 and M4 for VS = 50 mV at if4 = 0.005 and 0.1,
in both forms of M3, and simulates VS9 in ngspice against a limit of 1 mV.
Test ``sbcs-vs9-2`` sizes them from equation 5.17 at if4 = 0.1 instead and
must miss by more than 2 mV. The figures are from the run of
``tests/sbcs.test`` on commit ``dc60bd0`` named above.

.. list-table::
   :header-rows: 1

   * - if4
     - sizing of M3 and M4
     - VS9 (mV)
   * - 0.005
     - full relation, ``finger``
     - 50.06
   * - 0.005
     - full relation, ``stack``
     - 49.92
   * - 0.1
     - full relation, ``finger``
     - 51.83
   * - 0.1
     - full relation, ``stack``
     - 50.43
   * - 0.1
     - equation 5.17
     - 57.60

At if4 = 0.1 the finger form narrows M3 to two fingers of 1.69 um at
9.995 um, and VS9 lands 1.83 mV high, so ``sbcs-vs9-1`` fails and is a
listed miss for the same reason as ``sbcs-width-1``.

The tests in ``tests/shorts.test`` cover the fault's choice of unit.

- The unit chosen belongs to the device of the larger change, for two
  unequal changes of opposite sign given in both orders.
- A sizing without ``shorts_pct``, with a garbled one or garbled as a whole
  is refused.
- The ngspice check above (``shorts-strap-3``).

``tests/acm_sympy.py`` derives gm/ID in saturation from the unified
current-control model with sympy, by implicit differentiation, and compares
it with ``acm::gm_over_id`` at 25 levels from 0.01 to 100. With ``--thesis``
it solves the self-cascode relation for if1 and if3 of the three thesis
cases by ``nsolve``, and ``sbcs-thesis-3`` holds the engine's values within
1e-6 of those, with ``sbcs-thesis-4`` just past and just inside that bound.
