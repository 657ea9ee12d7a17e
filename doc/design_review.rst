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
     - Rows ``vcc_ripple``, ``vcc_ripple_mismatch`` and
       ``vcc_ripple_temperature`` of ``signoff run`` (the ``ripple`` bench),
       and the saturation margin of the headroom equations. The
       ``short_cascode`` fault is not caught and stays open in
       ``signoff/pending``, with its study in ``doc/cascode_study.md``.
   * - R2
     - A 1.8 V inverter on VDD = 1.95 V at fast_hot has VGS and VDS at its
       rating, and every VST edge lifts it past.
     - high
     - The VST buffers and the mirror switches are ``g5v0d10v5`` devices on
       VDD.
     - The netlist renderer test checks that every transistor is a
       ``g5v0d10v5`` device. Row ``rated_voltage`` runs the ``stress`` bench
       at fast_hot with VDD at 1.95 V after extraction. Row ``settling`` runs
       the ``settle`` bench at slow_cold with VDD at 1.60 V after extraction,
       and its longest t90 there is 3.40 us (``signoff run`` of
       2026-12-21).
   * - R3
     - With its gate at VCC/3 the lowest PMOS of the output branch exceeds
       5.5 V source-gate at dropout in region 4 and with an open electrode.
     - high
     - The protecting PMOS gate sits on the ladder's middle tap, 0.5 VCC, so
       its source-gate voltage is at most 4.82 V at 9.63 V, whatever the
       current.
     - ``tests/test_headroom.py`` checks that the headroom step puts the
       lowest PMOS gate at 0.4 VCC or more and that its dropout point agrees
       with ngspice. Row ``rated_voltage`` runs the open and shorted electrode
       and IREF raised by 13 % after extraction.
   * - R4
     - The current window at the region 1 top holds neither the corner spread
       nor three sigma of mismatch.
     - high
     - The mirror chain is sized for a sigma near 0.5 uA, with every multiple
       device written as separate instances so that the kit's mismatch model
       sees each unit's area. The PMOS diode branch carries 8 uA, and a gate
       pull-up holds the mirror gate at VCC while VST is low.
     - Row ``output_current_mismatch`` (40 samples at tt) in ``signoff run``.
       ``jalstimsizer headroom`` prints the window at each of the seven table
       corners, and ``tests/test_headroom.py`` checks its upper end against an
       ngspice run at the region 1 top. Row ``vcc_ripple_mismatch`` holds the
       ripple row over 20 samples at tt.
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
     - ``stress`` is a command bench with ``cell = "stim_driver"`` that
       includes the extracted netlist, checks wells by net and visits the
       trough and crest of each region with VST high.
     - Row ``rated_voltage`` of ``signoff run`` at three corners and three
       temperatures, and ``tests/test_stress.py``, which holds a netlist node
       with no saved vector.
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
plan as written. Each is held by a row of its own.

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
     - The project row ``vcc_ripple_temperature`` runs the ``ripple`` bench
       at -25 and 125 C at each process corner, and the gm/ID tables and the
       headroom window include ss/125 C.
     - Row ``vcc_ripple_temperature`` of ``signoff run``. After extraction
       the worst ripple at ss/125 C is 0.215 uA and at ff/-25 C 0.225 uA.
       The ``load`` bench at the crossings is the unbuilt row
       ``unbuilt:crossings``.

3. Cases found after layout
===========================

The first drawn driver was simulated after extraction against cases that its
benches did not run. The table below holds each case, and the cases that the
stress bench and the headroom equations found while the repairs were made.
The figures before a fix come from scratch ngspice runs of the schematic of
commit 044c900 at the corner named, unless the case gives another source. The
figures after it come from ``signoff run signoff/stim_driver.toml`` on the
extraction of the repaired driver, at tt, slow_cold and fast_hot, each at -25,
27 and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - A ladder capacitor over its 5.0 V rating. The upper half of the two-step
       ladder holds 4.815 V at 9.63 V, and the open-electrode VST falling edge
       pulls the tap down through the protect gates, so it reached 5.18 V at
       ff/125 C (the lower half 4.92 V on the rising edge).
     - high
     - The ladder has four steps with a capacitor across each, and the protect
       devices sit on its middle tap. ``jalstimsizer headroom`` picks the
       depth and the capacitor side, taking the tap's swing on an electrode
       edge into every pair and across every capacitor. The largest capacitor
       voltage after the fix is 2.68 V at fast_hot, 125 C.
     - Conditions ``open_electrode`` and ``iref_raised`` of the ``stress``
       bench, row ``rated_voltage``.
   * - R9
     - Level-shifter nodes ``la1`` and ``lb1`` float while their switch is off
       and are charged by the junction of their own isolated p-well. With
       100 pA into each isolated body at ss/125 C, 9.36 V and 250 kOhm, ``lb1``
       settled at 9.69 V with VST high; the extraction left it at 5.54 V after
       a 10 us VCC ramp (figure of the repair issue).
     - high
     - The shifter and pull-down protect devices sit in the p-well on
       ``vss``, and a leaker of 0.42/10 um with its gate on the quarter tap
       holds ``la1`` and ``lb1``. The sink legs keep their p-well on their
       drain, so the protect device's impact-ionisation current returns
       through the mirror; ``nm`` has a leaker switched by VSTB, and ``nm``
       and ``nb`` each have a diode clamp to the tap for VDD absent. After the
       fix ``la1`` and ``lb1`` stay at or below 2.76 V in every condition,
       leakage at 125 C included.
     - Conditions ``vcc_ramp``, ``vdd_absent`` and the 100 pA well leakage at
       125 C of the ``stress`` bench, row ``rated_voltage``.
   * - R10
     - RO measured 3.152 kOhm at tt in a one-resistor deck, against the
       paper's 2 kOhm.
     - medium
     - RO is 1.04 um of ``res_high_po_0p35``: 1.998 kOhm at tt, 2.167 kOhm at
       slow_cold and 1.842 kOhm at fast_hot after extraction.
     - Row ``sense_resistance`` of ``signoff/stim_driver.toml``, printed by the
       ``load`` bench at every corner.
   * - R11
     - An ideal IREF source drives the unpowered ``iref`` pin to tens of volts
       with VDD absent.
     - low
     - The stress bench's IREF fades to zero over the last 0.3 V below VDD.
     - Condition ``vdd_absent`` of the ``stress`` bench.
   * - R12
     - Found by the stress bench on the schematic during the repair of R9
       (``signoff sim`` with ``--schematic``). With leakers of L = 20 um,
       a 10 us VCC ramp with VST high took ``lb1`` to 6.03 V at ss/-25 C, 2.6 V
       above VCC at that moment, and the switch below it to 1.10 of its gate
       rating. Neither channel carried current; the charge came from the
       model of the L = 20 um device, and with L = 10 um it does not appear.
     - high
     - The leakers are 0.42/10 um. ``lb1`` then stays at or below 2.52 V on
       the same ramp.
     - Condition ``vcc_ramp`` of the ``stress`` bench.
   * - R13
     - Found in a scratch run of the schematic during the repair of R9.
       With VDD absent and 100 pA into the sink leg's
       p-well at ss/125 C and 9.63 V, ``nm`` settled at 6.49 V and ``nb`` at
       7.65 V, over the gate rating of the mirror devices below them, whose
       gates are at 0 V.
     - high
     - A diode-connected device from each leg's drain to the protect tap, in
       the leg's p-well, holds it at 4.93 V in the same case.
     - Condition ``vdd_absent`` with the 125 C leakage of the ``stress``
       bench.

The headroom equations also show that the output cascode leaves saturation at
the region 1 trough at 125 C (by 29 mV at fast_hot and 58 mV at slow_hot at the
committed sizes). ngspice on the schematic gives a margin of -31 mV at
slow_hot (``doc/cascode_study.md``). After extraction the ``ripple`` bench gives at most
0.215 uA at ss/125 C.

4. Cases found at the crossings
===============================

The crossings of ``doc/crossings.md`` ran the ``load``, ``ripple`` and
``settle`` benches on the extraction at ten cases that the sign-off corners
do not cover. The table below holds the one row that a case misses.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - RO reads 2.428 kOhm at ff, 125 C with resistors high, and 1.645 kOhm
       at ss, -25 C with resistors low, against the 1.70 to 2.30 kOhm band
       of row ``sense_resistance`` (``jalstimsizer crossings`` of
       2026-12-21). The band covers the sheet-resistance spread of
       ``res_high_po`` (325 Ohm/sq, +45 and -48 at the res corners). The
       poly width corner adds 3 % at ff and takes 3 % at ss, and the body's
       temperature coefficient adds 5 % from -25 to 125 C. The sign-off
       corners pair these so that they partly cancel.
     - medium
     - None yet. A scratch sweep of one-resistor decks, not kept, ran
       ``res_high_po`` in series with ``res_xhigh_po``, whose body has a
       negative temperature coefficient, at tt, ss and ff, resistors high and
       low, and -25 and 125 C. The best pairs span 0.849 to 1.150 of their
       nominal at 1.41 um width and 0.850 to 1.149 at 5.73 um. The kit's
       ``res_xhigh_po`` corners are 2000 Ohm/sq plus and minus 300 by
       themselves, so a series that cancels the temperature coefficient
       reaches the band's 0.85 and 1.15 of 2 kOhm with no margin.
     - Row ``crossing_sense_resistance`` of ``signoff run`` (the command
       bench ``crossing``), open in ``signoff/pending``.
