M3 study
========

M3 is the lower half of the second self-cascode, in triode, and the one
device that we lay out in two ways. In the ``finger`` variant it is two
fingers of 4.85 um at 9.995 um side by side. In the ``stack`` variant it is
two columns of two 6.5 um by 6.7 um units in series. Both give M3 the same
aspect ratio within 0.04 % (0.970485 and 0.970149), and the rest of the
block is the same in both. Both variants run through ``signoff run``, and
this note compares them after extraction.

The thesis *Design of an ultra-low-power self-biased current source,
independent of supply voltage and temperature, for analog integrated
circuits* (translated title, section 6.2.3) first laid out its M3 as a
stack and found the post-layout Iref at 189 pA of the 254.68 pA expected,
26 % low. It traced the loss to the high resistances (above 80 Ω) and
capacitances of the stacked M3's extracted model, and rebuilt M3 with
fingers.

Results
-------

The tables come from ``.ci/run`` on a clean clone of commit ``7d63421``
under ``taskset -c 0,1``, from ``spec/values.csv`` and ``report.json`` of
its two ``signoff run`` variants. Extraction used signoff's default
parasitics, capacitance only. ``doc/m3_table.py`` wrote them into
``doc/m3_values.rst``.

.. include:: m3_values.rst

Findings
--------

- The stack variant carries 6.9 % more Iref than the finger variant
  at tt, and between 6.1 % and 7.8 % more at every corner.
  That is the opposite sign of the thesis's −26 %.
- The difference is there before layout. ``signoff sim`` of the schematic
  at tt (``--schematic``, commit ``7d63421``) gives 4.4495 nA in
  ``finger`` and 4.7585 nA in ``stack``, and extraction moves Iref at tt by
  less than 0.01 % in either variant. The two M3s share their aspect ratio
  but not their unit W and L, and the hv model's current per square depends
  on both, as test ``sbcs-width-1`` shows for the M2 unit. We take that as the
  cause of the difference, but we have not simulated M3 alone to confirm
  it.
- Wire resistance cannot move a current of a few nanoamperes as the thesis
  saw. 80 Ω carrying 5 nA drop 0.4 uV. One ``signoff sim`` of the ``op``
  bench at tt with ``parasitics = "rc"`` on ``sbcs``, in a scratch copy of
  commit ``7d63421``, extracted 2827 resistors in ``finger`` and 2861
  in ``stack`` and gave 4.449644 nA and 4.758204 nA, within 0.01 % of the
  capacitance-only figures. The same ``op`` run took 3.5 s with
  resistances against 2.4 s without.
- CI keeps the default, capacitance only, because resistances would take it
  past the hour. We ran ``.ci/run`` with ``parasitics = "rc"`` on ``sbcs``
  in a scratch copy of commit ``e177af4`` under ``taskset -c 4,5``, while
  the timed run of the same commit used cores 0 and 1. Summed over the
  points of ``finger``, from the start of each run to the end of its log,
  ``line`` took 158 s against 44 s without resistances, ``startup`` 1151 s
  against 349 s, and ``unique`` 3553 s for 26 of its 27 points against
  1478 s for all of them. We stopped the trial after 42 minutes of
  sign-off, with its spec check not yet done, where the run without
  resistances ended its spec check after 21 minutes and the whole of
  ``.ci/run`` after 39.
- Line sensitivity and temperature coefficient hardly depend on the
  variant. The worst line sensitivity is 4.12 %/V in ``finger`` and
  3.81 %/V in ``stack``, both at ff_hot, and the worst temperature
  coefficient 0.482 and 0.470 %/°C, both at ff_cold. The wiring
  capacitance that extraction finds differs by 0.7 %.
- Both variants meet every row after extraction in the run above. The
  stack variant lies nearer the sizing's target of 4.8 nA at tt, while the
  finger variant takes 2.3 % less area, since its M3 units are narrower and
  take one row.
