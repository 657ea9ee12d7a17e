.. ------------------------------------------------------------------------------
.. design_review.rst    Design review findings and their coverage
.. ------------------------------------------------------------------------------

========================================
stim_driver design review table
========================================

1. Findings of the first review
===============================

The table below holds each finding of the plan's design review, the case that
fails without the fix, the fix taken in this project and the test or run that
covers it. Where the covering part is not built yet, the table names the part,
and the matching row stays in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Cascodes biased from fixed ladder fractions sit in triode at the region 1
       trough (4.83 V, 133 kOhm, 32 uA), so the VCC ripple reaches the load
       through RL alone.
     - high
     - The cascodes under the output device and under its diode take their gate
       from a diode-connected PMOS pair carrying a copy of the reference
       current, one VSG and one VDSAT below VCC. Ladder taps bias only the
       protecting devices (``MP3``, ``MNS``, ``MNB``, ``MLA2``, ``MLB2``,
       ``MND2``).
     - Not yet covered. The ``ripple`` bench (rows ``vcc_ripple`` and
       ``vcc_ripple_mismatch``), the saturation test of the headroom equations
       and the ``short_cascode`` fault are unbuilt rows of ``signoff/pending``.
   * - R2
     - A 1.8 V inverter on VDD = 1.95 V at fast_hot has VGS and VDS at its
       rating, and every VST edge lifts it past.
     - high
     - The VST buffers and the mirror switches are ``g5v0d10v5`` devices on
       VDD.
     - The netlist renderer test checks that every transistor is a
       ``g5v0d10v5`` device. The ``stress`` bench at fast_hot and the
       ``settle`` bench at slow_cold are unbuilt rows of ``signoff/pending``.
   * - R3
     - With its gate at VCC/3 the lowest PMOS of the output branch exceeds
       5.5 V source-gate at dropout in region 4 and with an open electrode.
     - high
     - The protecting PMOS gate sits on the ladder's middle tap, 0.5 VCC, so
       its source-gate voltage is at most 4.82 V at 9.63 V, whatever the
       current.
     - Not yet covered. The headroom test at dropout and the ``stress`` bench
       (open and shorted electrode, IREF raised by 13 %) are unbuilt rows of
       ``signoff/pending``.
   * - R4
     - The current window at the region 1 top holds neither the corner spread
       nor three sigma of mismatch.
     - high
     - The mirror chain is sized for a sigma near 0.5 uA, with every multiple
       device written as separate instances so that the kit's mismatch model
       sees each unit's area. The PMOS diode branch carries 8 uA, and a gate
       pull-up holds the mirror gate at VCC while VST is low.
     - Row ``output_current_mismatch`` (40 samples at tt) in ``signoff run``.
       The window computation of the headroom equations and row
       ``vcc_ripple_mismatch`` are unbuilt rows of ``signoff/pending``.
   * - R5
     - Verification read a netlist that was not written yet.
     - medium
     - The netlist is rendered from the committed sizes by one template.
     - ``tests/test_netlist.py`` checks that ``jalstimsizer netlist``
       reproduces the committed netlist exactly. The optimiser's own
       verification step is unbuilt.
   * - R6
     - The stress bench could not read the extracted netlist, never visited a
       ripple trough and carried no well-junction rating.
     - medium
     - ``stress`` is to be a command bench with ``cell = "stim_driver"`` that
       includes the extracted netlist and checks wells by net.
     - Not yet covered. Row ``rated_voltage`` is in ``signoff/pending``.
   * - R7
     - The paper's fixed 0.08 V dropout threshold reads every load as too high
       for a current-source driver.
     - medium
     - The later VCC controller compares the drop on RO with a scaled copy of
       the mirror current on a matched resistor.
     - The VCC controller release, listed as ``vcc_controller:*`` in
       ``signoff/pending``.

2. Cases of the second review
=============================

The second review of the plan raised the cases below, and each held for the
plan as written. Case 1 is held by a row of its own. Case 2 waits for the
``ripple`` bench, so no kept run covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - No limit on the IREF pin voltage. At slow_cold with VDD at 1.60 V a
       high-overdrive reference mirror leaves the bias generator no headroom,
       and an ideal IREF source hides it.
     - The project adds the row ``iref_headroom``: VDD less the IREF pin
       voltage must be 0.3 V or more. The hand sizing keeps the reference pair
       near weak inversion for this reason.
     - Row ``iref_headroom`` of ``signoff/stim_driver.toml``, printed by the
       ``load`` bench at every corner. After extraction,
       ``signoff run signoff/stim_driver.toml`` gives 0.52 V at slow_cold. The
       optimiser constraint is part of the unbuilt optimiser row.
   * - 2
     - The ripple row never runs at ss/125 C, where VDSAT is largest and the
       headroom at the region 1 trough is least.
     - The ``ripple`` bench is to run at ss/125 C and ff/-25 C in the
       crossings as well as ``load``, and the gm/ID tables and the headroom
       window are to include ss/125 C.
     - Unbuilt rows ``stim_driver:spec:vcc_ripple``, ``unbuilt:crossings``
       and ``unbuilt:gmid_tables`` of ``signoff/pending`` carry the rule.
