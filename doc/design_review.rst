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

5. Cases of the third review
============================

The third review read the headroom tests against the product code, ran their
decks once in ngspice, and drew six faults on the schematic with a fixed seed.
The table below holds its findings R17 to R22. Its figures come from the
tests named in the last column and from single runs of their decks, on the
hand sizing with 20 um ladder capacitors (commit 281b37c). The optimised sizes
that followed move the figures of the strict expected failures, and
``signoff/pending`` gives them as they stand. The schematic now carries the
drain and source diffusion that the layout draws (0.29 um beside each gate),
so that a node between two off devices has its junction capacitance before
extraction as well.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R17
     - The pair proof of the headroom step could not fail. The search returns
       only a ladder whose worst pair is within its rating, and it stopped at
       the first pair over it, before the clamp list was written, so that
       list was always empty.
     - high
     - ``jalstimsizer headroom`` now evaluates the chosen ladder once more in
       full, with no early stop, at all seven table corners, and reports
       that evaluation. With 8 um capacitors the tap swings by 3.9 V at
       fast_hot and the list names ``XMP3`` among others. The schematic
       stress bench at tt and 27 C gave 1.098 before this revision (``XMND1``
       gate to drain, with ``pd1`` pumped to 6.0 V by the raised-IREF
       pulse), because the schematic had no junctions. With the diffusion
       drawn it gives 0.924 (``XMP3`` gate to well), against 0.991 from the
       equations (``XMLA2`` gate to source, fast_hot).
     - ``tests/test_headroom.py`` (full evaluation, clamp case) and
       ``test_stress_bench_on_schematic`` in ``tests/test_stress.py``, which
       holds the bench at 1.0 or under and the equations no lower than the
       bench less 0.05.
   * - R18
     - Predictions were held only to a factor of 2. The cascode margin was
       compared with the product's own formula, the window top with a
       window of 1 to 4 uA, and the tap swing read 9 % under the simulation.
     - medium
     - The gm/ID tables now step VSB by 0.25 V below 0.5 V, and the lookup
       interpolates the current geometrically along VSB. Read at ngspice's
       own nodes at the region 1 trough, the cascode's current was 46 % high
       and is now 2 % low. The predicted margin moved from +29 to +32 mV
       against ngspice's +81 mV. The rest of the miss is the cascode bias
       pair, whose 1 um device carries 12 % less in the 10 um tables than in
       ngspice. The tap charge is now a bound: the output protect device's
       whole gate capacitance while its source and drain fall together, then
       its drain overlap. It reads 0.50 V against a simulated 0.345 V at
       fast_hot. The headroom step then asks for 20 um capacitors in place
       of 18 um. The bound stays conservative because the ladder diodes give
       back charge during the 240 ns fall of the electrode.
     - Strict expected failures in ``tests/test_headroom.py``, listed in
       ``signoff/pending`` as ``tests:misses``: the margin within 30 mV, the
       window-top sag within 25 % (1.09 uA against 2 uA), and the tap swing
       within 30 %. ``test_tap_swing_bounds_transient`` holds the bound.
   * - R19
     - Tests that pick a worst value had symmetric inputs.
     - low
     - The far-end test uses unequal far ends in both orders, the pair test
       swaps drain and source, and the row-width search is run on boxes whose
       least area lies inside the range, once nearer each end.
     - ``tests/test_headroom.py`` and ``tests/test_layout.py``.
   * - R20
     - The uncaught ``short_cascode`` fault had two recorded attempts.
     - low
     - A 0.42 V ripple moves the current by 2 uA only through an output
       resistance under about 210 kOhm, and the shortest cascode of the kit
       still gives 17.3 MOhm at 32 uA, so the fault is out of reach of the
       ripple row. The three attempts are listed below the table.
     - Row ``stim_driver:faults:short_cascode`` in ``signoff/pending``,
       marked out of reach with its best figure.
   * - R21
     - A missing ladder capacitor (``XCL2``, tap1 to the protect tap)
       survived every row.
     - low
     - The equations take the capacitors out of the side of the tap that
       lacks one. Without ``XCL2`` they read 1.106 of the rating (tap swing
       1.27 V) against 0.991 with it, while the stress bench on a copy
       without it gives 0.949 against 0.924, both on the schematic at tt and
       27 C. The bound reads above the bench by the ladder diodes' recovery
       during the edge, as for R18, and the equations are run at all seven
       table corners against the bench's one. The paper's 1 us VCC edges are
       the fastest that the pump's storage and the driver's own draw allow,
       so no faster stress condition is added.
     - ``test_stress_without_second_ladder_capacitor`` in
       ``tests/test_stress.py`` holds the equations no lower than that bench
       less 0.05.
   * - R22
     - An output left on while VST is low passed every row.
     - medium
     - The project row ``off_current`` holds the current through RO with VST
       low at 0.1 uA, at each region's VCC and both ends of its load, as the
       drop across RO over RO itself taken with VST high. After extraction
       (``signoff sim`` of the ``supply`` bench at the three sign-off
       corners) the driver passes at most 0.35 nA, at fast_hot. With the
       pull-up taken out the row reads 3.90 to 9.42 uA at every point, while
       the electrode stays at 23 mV on the schematic at tt, 9.36 V and
       250 kOhm.
     - Row ``off_current`` of ``signoff run`` (the ``supply`` bench), and the
       ``removed_pullup`` fault, whose entry must fail that row.

The three attempts at the ``short_cascode`` fault are these.

1. The schematic ripple bench with the cascode from 0.5 to 1.0 um at tt,
   slow_hot and fast_cold, in ``doc/cascode_study.md``, now run on the
   optimised sizes. At 0.5 um the
   worst ripple there is 0.140 uA, at slow_hot and 100 kHz.
2. The extraction at the three sign-off corners through ``signoff run``: the
   worst ripple was 0.243 uA at 0.5 um against 0.238 uA at 1.0 um.
3. The extraction of the previous revision (18 um ladder capacitors, commit
   b65a16e) with and without the patch, at ss, 125 C and at ff, -25 C, at the
   region 1 points only, with both waveforms, reduced by
   ``jalstimsizer.ripple`` as in sign-off.
   The table below gives ``iout_pp_ua`` with nominal resistors and
   capacitors. With the resistors and capacitors paired as the sign-off
   corners pair them the worst figures are 0.2042 and 0.1991 uA as sized and
   0.2255 and 0.2015 uA with the fault (ss and ff). An operating point at the
   4.83 V trough shows the shorter cascode losing margin, from -31 to -78 mV
   at ss, 125 C and from +147 to +71 mV at ff, -25 C. The output devices
   ``MP1`` take up that voltage and stay in saturation, so the current at the
   trough moves by less than 0.1 uA.

The third attempt gives the figures below, in uA.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - Netlist
     - Corner
     - 100 kHz, 100k
     - 100 kHz, 133k
     - 25 MHz, 100k
     - 25 MHz, 133k
   * - as sized, 1.0 um
     - ss, 125 C
     - 0.1767
     - 0.2028
     - 0.1209
     - 0.1843
   * - as sized, 1.0 um
     - ff, -25 C
     - 0.1782
     - 0.1999
     - 0.1234
     - 0.1756
   * - fault, 0.5 um
     - ss, 125 C
     - 0.1774
     - 0.2197
     - 0.1292
     - 0.1966
   * - fault, 0.5 um
     - ff, -25 C
     - 0.1789
     - 0.2023
     - 0.1294
     - 0.1834

6. Cases of the fourth review
=============================

The fourth review asked for a level shifter that draws no static current and
for project rows that hold the driver's draw from VCC (architecture Sect. 2.5).
The table below holds its findings R23 to R26, and R27 and R28, cases that the
first sign-off run of the new shifter and the schematic stress bench found. The figures before come from the
``supply`` bench (Sect. 13 of the README) run once on the schematic of the
diode-loaded shifter (commit 8c315ec) at tt, 27 C and at ff, -25 C, the worst
of four corners tried; the figures after come from the sign-off run named in
each row.

The draw from VCC by branch, from operating points of the schematic at
9.36 V and 250 kOhm (the sum of the drain currents of every device on VCC,
by group; single scratch runs, not kept), before (commit 8c315ec) and after
(this revision), in uA with VST
high and low:

.. list-table::
   :header-rows: 1

   * - Branch
     - Before, tt
     - After, tt
     - Before, ff, -25 C
     - After, ff, -25 C
   * - electrode
     - 32.29 / 0
     - 33.23 / 0
     - 32.32 / 0
     - 33.25 / 0
   * - PMOS diode branch
     - 8.07 / 0
     - 6.05 / 0
     - 8.08 / 0
     - 6.05 / 0
   * - cascode bias
     - 2.02 / 2.02
     - 2.02 / 2.02
     - 2.02 / 2.02
     - 2.02 / 2.02
   * - level shifter
     - 14.73 / 14.73
     - 0.00 / 0.00
     - 23.10 / 23.10
     - 0.00 / 0.00
   * - pull-up through the sink leg and its leaker
     - 0 / 1.73
     - 0 / 0
     - 0 / 3.18
     - 0 / 0
   * - ladder
     - 0.70 / 0.70
     - 0.70 / 0.70
     - 0.90 / 0.90
     - 0.90 / 0.90
   * - VCC current
     - 57.82 / 19.18
     - 42.00 / 2.72
     - 66.42 / 29.20
     - 42.21 / 2.91

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R23
     - With the diode loads taken out and the protect devices as they were,
       the latch nodes fall to ground, which puts 9.63 V on the gates of the
       pull-up and the latch PMOS.
     - high
     - PMOS protect devices with their gates on the VCC/2 tap sit under the
       cross-coupled PMOS latch, so that a node that its switch pulls down
       stops above the tap. Their n-wells are on VCC, so the junction leakage
       of a low latch node draws it up, never down; with the n-well on the
       node itself an operating point at ff, 125 C put it 0.29 V below the
       tap. The equations' ``latch`` constraint holds VCC less the lowest
       latch level (the tap at every table corner) within 5.5 V at 9.63 V;
       the latch switches at fs, -25 C leave the node at 5.78 V, 3.85 V below
       VCC, on the schematic.
     - Row ``rated_voltage`` of ``signoff run``; ``test_lowest_level_bounds_the_driver``
       and ``test_pullup_gate_drive`` in ``tests/test_latch.py``.
   * - R24
     - At VDD 1.60 V the switch could not overcome the PMOS that holds the
       node: a 40 us VST pulse left the latch unchanged.
     - high
     - The switches and the NMOS protect devices are 1 um by 0.5 um and the
       latch PMOS 0.42 um by 2 um (R28). The ``flip`` constraint holds the switch
       side's current at twice the holding PMOS's or more, at 9.63 V and the
       five table corners at -25 C: 3.36 at fs, the least, against 0.18 for
       the first shifter's 0.5 by 4 um switch and NMOS protect device
       (``test_first_shifter_never_flips``). The ``supply`` bench starts each
       state from a VST edge. The ``load`` and ``mismatch`` benches still take
       an operating point with VST driven: with the switch side at more than
       twice the holding current, the node that VST pulls down has no
       operating point left high. That is reasoned, not shown by a bench.
     - ``test_pull_down_current``, ``test_holding_current``,
       ``test_flip_ratio`` and ``test_fs_is_the_worst_cold_corner`` in
       ``tests/test_latch.py``; the latch edges in ``doc/crossings.md``
       Sect. 1.5; the ``supply`` bench.
   * - R25
     - The overhead row had 0.010 of margin inside the spread of row 6.
     - medium
     - The row ``vcc_overhead_mismatch`` holds the overhead over 40 samples
       at each sign-off corner at 9.63 V and 250 kOhm, where it is highest.
       The study's ``overhead`` constraint holds the row at three sigmas of
       the spread that the study allows, and chose a mirror ratio of 3 to 22
       (5.5 in the PMOS mirror); the study may also halve the bias leg.
     - Rows ``vcc_overhead`` and ``vcc_overhead_mismatch`` of ``signoff run``;
       ``test_overhead_is_the_branch_sum``.
   * - R26
     - The idle floor was named wrongly, and the sink leg's leaker took up to
       1.9 uA.
     - low
     - The leaker MNK is cut: the sink protect device and its clamp hold
       ``nm``. The leakers under the shifter's protect devices are cut as
       well, since the NMOS protect devices hold those nodes as followers.
       The floor is the bias leg (2 uA at IREF) and the ladder, and
       the ladder search now skips a depth whose ladder draws more at 9.63 V
       than the idle row leaves beside the bias: a two-step ladder would draw
       5.1 uA. With the leaker gone, the ``removed_pullup`` fault no longer
       fails ``off_current``: without the pull-up the mirror gate rises only
       through its diode's subthreshold current, which leaves at most 36 nA
       through RO 15 us after VST falls after extraction (fast_hot, 125 C, in
       the fault's sign-off run), against the row's 100 nA. The design is not weakened to catch it, and the fault stays
       open in ``signoff/pending``.
     - Row ``vcc_idle_current`` of ``signoff run``; the
       ``diode_loaded_shifter`` fault, whose entry must fail that row (it
       reads 56.4 uA at fast_hot, -25 C);
       ``test_idle_is_the_branch_sum`` and ``test_extra_leak_reads_back``.
   * - R27
     - The first sign-off run of the new shifter read ``rated_voltage`` at
       1.0092 at fast_hot, -25 C: the gate of the shifter's PMOS protect
       device 5.55 V above its drain ``mb``, 4 ns after VST rose. The middle
       nodes ``ma`` and ``mb`` swing the whole of VCC in opposite senses, the
       extraction couples them by 9.85 fF, and the side whose switch had just
       let go floated while the other fell, so the fall pulled it below
       ground.
     - high
     - The A side's switch takes VST itself as well as VSTI (device MLA6),
       and the input buffer's NMOS are 0.42 um by 8 um, so that VSTB and
       VSTI fall over some 10 ns: each side's switch lets go only after the
       other side's has pulled its middle node down. On the schematic with
       10 fF between the middle nodes, under the stress bench's raised-IREF
       edge, the worst gate-drain voltage went from 5.64 to 5.26 V over six
       corners; slowing the buffer alone left 5.63 V at ff, -25 C. The next
       extraction read 1.0195 at fast_hot, 125 C: the latch node ``lsa``
       5.61 V below VCC 6 ns after VST fell, drawn down through its 5 to 7 fF
       to ``lsb`` and ``mb`` as they fell. The buffer's PMOS are 0.42 um by
       8 um as well, so that VSTB rises slowly enough for the latch PMOS to
       hold its node; on that extraction with the two PMOS made so, the worst
       read 0.9775 over six corners. A weaker MLA6 as well gave 0.9317 at
       ff, 125 C but 0.9831 at ss, -25 C, and was not kept.
     - Row ``rated_voltage`` of ``signoff run``.
   * - R28
     - On the schematic the stress bench read 1.169 at tt, 1.017 at
       slow_cold and 1.17 at fast_hot for the sizes that the study chose
       first (output leg's lower device three units of 8.85 by 16 um). When
       the mirror switch closes after VST rises, the channel of that device
       forms and draws its charge from the node ``no`` above it, which is
       left floating between two off devices while VST is low: ``no`` jumped
       from 0.7 to 7.3 V at tt, and MOT's gate-drain reached 6.4 to 6.7 V.
       Sign-off on the extraction read 0.9487, where the wiring loads the
       node, and a second candidate then failed on the latch: its 1 um by
       8 um PMOS coupled the fall of one latch node into the other, 5.57 V
       below VCC at fast_hot.
     - high
     - The study offers the output leg's lower device no more than 10 um,
       the latch PMOS is 0.42 um by 2 um (flip ratio 3.36 at fs, -25 C), and
       the verify step of ``jalstimsizer size`` runs the stress bench at the
       three sign-off corners on the schematic, with five candidates in
       place of three. A slower VSTI rise, which gives the channel time to
       fill from the source, moved the fraction by 0.04 at most, and a diode
       clamp from ``no`` to ``nm`` not at all.
     - The verify step's stress rows; ``test_stress_bench_on_schematic``.

The study's sizes put the output cascode at 0.5 um, the kit's least length,
so the ``short_cascode`` patch of R20, which drew the cascode at 0.5 um, would
change nothing. Its patch now takes MP2 and MPD2 out: MP1 drives the protect
device MP3 directly and the diode MPD1 has its drain on its gate. On the
schematic the ripple bench then reads 0.401 uA at tt, 0.454 uA at ss, 125 C
with resistors high and 0.402 uA at ff, -25 C with resistors low (single runs
of the ``ripple`` bench), against the row's 2 uA: MP3, its gate on the tap,
cascodes MP1 by itself. The fault stays open in ``signoff/pending``.


7. Cases of the fifth review
============================

The fifth review ran the README's commands on a fresh clone and read the
study, the reductions and the tests against the product code. The table below
holds its findings R29, R30 and R32 to R36, and R39, into which R42 of the
plan's review is folded. The figures after come from the sizes step of this
revision (its log, 96 trials and 45 of the descent), single runs of the
equations on the committed sizes before and after, and the ``signoff run`` of
this revision in the developers' checkout, on the extraction of the new sizes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R29
     - ``make signoff`` on a fresh clone ended in SIGNOFF FAIL, because the
       ``swap_gmid_axes`` fault's clean run of ``tests/test_prediction.py``
       found no gm/ID tables.
     - high
     - The ``signoff`` target of the Makefile depends on ``tables`` as well
       as on the views. The README gives the command's time on a fresh clone.
     - The fresh-clone run named in the README, Sect. 1.
   * - R30
     - The ``window`` constraint could not be positive: where the sag at the
       delivered current already exceeded the ripple limit, the window's top
       was set to the delivered current, and the search only went upward.
       With the limit at 0.05 uA it read 0.0 on the committed sizes.
     - medium
     - The top is searched in both directions from the delivered current
       (``scale_where``) and bracketed before the root is refined. With the
       limit at 0.05 uA the old sizes now read +0.613 uA at tt (window top
       32.457 against 33.071 uA delivered). The window's top is also capped
       at the output row's maximum less three sigma, so the ``middle``
       constraint reads that row.
     - ``test_window_just_past_the_sag`` (1.01 and 0.99 of the sag, and
       0.05 uA) and ``test_window_top_below_output_row`` in
       ``tests/test_study.py``.
   * - R32
     - ``overhead`` and ``idle`` were taken at four corners that leave out ff
       and fs at -25 C, where the draw is largest (idle 2.823 uA at
       fast_cold and 2.872 uA at fs_cold against 2.713 uA at the study's
       corners, on the old sizes), and the IREF pin at slow_cold alone
       (0.410 V) where fs at -25 C reads 0.383 V.
     - medium
     - Every constraint is taken at the worst of the nine table corners,
       judged in stages (tt, then the screen of five corners, then all
       nine, then the pairs at the six corners other than the tt ones), so
       that a trial that misses early costs one corner. On the new sizes the
       worst idle draw and overhead fall at fs_cold (1.869 uA, 0.238) and
       the pin at fs_cold (0.389 V). The spread prediction is held against
       the verify step's 40 samples at slow_cold as well as at tt.
     - ``test_spread_against_ngspice[tt]`` and ``[slow_cold]`` and
       ``test_constraint_takes_the_worst_corner``.
   * - R33
     - The verify step was tested only on a sizing that it had passed.
     - medium
     - The verdict is a function of its own (``verdicts``), fed the figures
       of the benches, the rated fractions and the samples. A current of
       29.99 uA, a rated fraction of 1.001, a ripple of 2.001 uA and a sigma
       a thousandth over the row each give the miss, and the values just
       inside give none. A missing stress figure or bench figure fails.
     - The verdict tests in ``tests/test_study.py``.
   * - R34
     - ``tests/test_ripple.py`` held the 100 kHz ripple to the output
       admittance within a factor of 1.5, hiding a 27 % miss.
     - low
     - Held within 25 %, kept as a strict expected failure with its row. The
       gate lag is a fifth of the ripple (1.27 times the resistive share), not
       3.2 times, so ``GATE_LAG`` is 2.0: that share times the half by which
       extraction raises the ripple. README Sect. 9 says so.
     - ``test_ripple_matches_output_impedance`` and its row in
       ``signoff/pending``.
   * - R35
     - A fault patch's header contradicted its pending row, the train report
       always said "falls short", the supply reduction took a negative idle
       or off current, seven constraints had no case past their limit, and
       four worst-value picks had no unequal values in both orders.
     - low
     - Each mended as the issue states.
     - ``test_constraint_just_past_its_limit`` (seven constraints, a
       thousandth either side), ``test_report_follows_the_sign_of_the_gap``,
       ``test_idle_current_above_zero``, ``test_off_current_above_zero``,
       ``test_worst_ripple_of_each_waveform`` and
       ``test_least_and_greatest_charge``.
   * - R36
     - The CI run of the review took 2,934 s on two loaded cores, pytest
       1,249 s of it, and the study rejected on its margins a sizing of
       15,252 um2 that held every row on the schematic.
     - medium
     - The lookups read one slice a point and skip a length plane on the
       grid, the solves keep their results for a sizing and bracket the
       output current near the mirror's ratio, trials are judged in stages
       and by forked workers, and a trial whose box cannot become a
       candidate is not judged. Each margin is written with its reason
       (README Sect. 12): the spread 0.6 of its row, the ripple resistance
       twice the bare need, the cascode -20 mV. A descent from the study's
       best follows the study. The committed sizes went from 17,069 to
       15,583 um2 from the generator (15,690 um2 in the sign-off box). The
       sizing of 15,252 um2 meets every new constraint (cascode margin
       -10 mV at slow_hot, IREF pin 0.357 V at fs_cold) but the study does
       not reach it.
     - ``make benchmark-study`` (``doc/study_speed.md``), the CI time in
       the closing note.
   * - R39
     - IREF, the region VCCs and the mirror ratios were written in decks and
       code, so the driver could not be re-targeted without editing code,
       and the sign-off configuration repeated the locked rows' limits and
       the conditions' points.
     - medium
     - ``blocks/stim_driver/benches/conditions.spice`` is generated by the
       netlist step from the conditions and the specification table, and
       every deck includes it; the verify step writes its own from the
       conditions as they stand. The mirror ratios are formed from the
       conditions and the rows, the raised IREF of the stress bench is
       derived (1 plus three sigmas of the spread row over the output row's
       floor, 2.2667 uA), and the copied rows and points are held to their
       parents by ``jalstimsizer/config.py``, because the configuration
       takes no references (R42).
     - ``tests/test_config.py``, ``tests/test_benches.py`` and
       ``tests/test_retarget.py``, which re-targets a scratch copy to a 20
       to 30 uA window at IREF 1.5 uA and runs the sizes step whole.


8. Cases of the sixth review
============================

The sixth review probed the latch on the extraction below the specified VCC
range, drew six faults with a new seed and ran held-out cases on the
extraction. Every row held in every case within the specification's
conditions. The table below holds the cases that failed or left the design
blind: R31, R37 and R38, with R40, R41, R43 and R44 of the plan's design
review folded in. The figures come from the sizes step of this revision (96
trials and 88 of the descent), the ``signoff run`` of this revision in the
developers' checkout, scratch runs on the extraction of the previous sizes
(commit 7d32bf9) and of this revision, and the tests named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R31
     - The ``flip`` constraint was taken at 9.63 V alone. At the region 1
       trough (4.83 V) the same equations gave a flip ratio of 0.002 at sf,
       -25 C, yet ngspice flips the latch there. The static fight is not
       how the latch flips at the trough: the PMOS protect device stops the
       pulled node a threshold above the tap, the other side's switch lets
       go, and the freed latch PMOS, with a gate drive near its threshold,
       charges the floating node. The tables, swept at 10 um, also read the
       shifter's 1 um and 0.42 um devices near threshold two to nine times
       low: the switch side's current at sf, -25 C and 4.83 V came out
       0.136 uA against ngspice's 0.749 uA at the same node.
     - high
     - The grid holds tables of the 5 V devices at the shifter's own widths
       (1 um at 0.5 and 1 um long, and the PMOS at 0.42 um, 2 and 4 um
       long), and the shifter's four groups read them. The release (the
       switch side's node where it draws what the holding PMOS passes, its
       gate on the floating node) and the freed PMOS's current there are
       new equations. The flip time sums ``latch_node`` over that current
       as the floating node rises from its level at rest to the middle of
       its swing, the level at rest being where its protect device passes
       3.5 pA, ngspice's gmin across the node's junctions. The ``flip``
       constraint holds the ratio at 9.63 V and the flip time within 0.3 of
       the settling row at both ends of VCC at the five cold corners. The
       trough bench (4.83 V, 133 kOhm) runs at sf and fs, -25 C, VDD 1.60 V
       in the ``crossing`` command as the row ``crossing_settling``. The
       study's sizes changed with its constraints.
     - ``test_release_current_at_trough`` and
       ``test_release_level_at_trough`` (an operating point at sf, -25 C and
       4.83 V), ``test_flip_time_at_trough[sf_cold]`` and ``[fs_cold]``
       (the driver with 300 fF on lsb, a transient),
       ``test_sf_is_the_slowest_flip_at_trough``,
       ``test_constraint_just_past_its_limit[flip]``,
       ``test_flip_takes_the_slowest_corner``,
       ``test_narrow_table_against_operating_point``, the row
       ``crossing_settling`` of ``signoff run``, and the strict expected
       failure ``test_flip_within_share_at_femtoampere_leakage``.
   * - R37
     - A seeded draw of six faults from twenty (seed 20261222), run on the
       schematic with every bench but ``crossing`` at the three sign-off
       corners, left five standing: the ladder capacitor XCL3 left out, the
       A side's VST switch MLA6 left out, the B side's PMOS protect device
       MLB3 left out, the input buffer drawn 0.5 um long, and the diode-side
       cascode MPD2 with its gates on ``pg``.
     - medium
     - No change to the design. On the sizes of this revision the fault with
       MPD2 on ``pg`` fails ``vcc_ripple_temperature`` on the extraction
       (2.433 uA at slow_cold, 125 C), and it is now the ``[[fault]]`` entry
       ``diode_cascode_on_pg`` for that row. It no longer fails
       ``vcc_ripple`` (1.697 uA at slow_cold). The other four hold every row
       that was run, the two latch-timing faults and the shifter fault on
       the extraction and the ladder fault on both views with VCC steps as
       fast as the stress bench's 1 us edges, which are faster than the
       paper's 1.17 us region steps. Their harm lies outside what the
       specification judges, and each stays a ``draw:`` row.
     - The patches in ``tests/faults/draw``, the ``diode_cascode_on_pg``
       fault of ``signoff run``, the ``draw:`` rows in ``signoff/pending``
       and the runs of Sect. 8.3.
   * - R38 (R40, R41, R43)
     - No bench ran the driver with VCC present and VDD at 0 V, at power-up
       or in a brown-out of the 1.8 V supply while the pump's storage still
       holds VCC. The input buffer then holds VSTB low, so the pull-down is
       off, and the latch lands in either state. In the review's held-out
       runs a power-up lifted an open electrode to 216 mV at tt and 9.36 V
       until VDD passed 1.2 V, with 3.8 mV on 250 kOhm, and a brown-out
       during a pulse left the latch on: an open electrode read 9.05 V
       260 us later (R40). The idle bench's ideal IREF source would put the
       IREF pin at 91.5 V without VDD (R41). Without VDD the ladder alone
       draws up to 0.98 uA at 9.63 V, so the driver cannot draw nothing
       from VCC there, and the idle row's 5 uA is the bound (R43).
     - medium
     - One IREF source that fades to zero over the last 0.3 V below VDD,
       ``blocks/stim_driver/benches/iref_source.spice``, serves the stress,
       idle and supply decks, the three that move VDD. The stress bench's
       figures did not change with it (0.923, 0.9245 and 0.9269 at -25, 27
       and 125 C at tt on the schematic, before and after). The idle and
       supply benches gain a power-up (VCC up in 10 us, VDD held at 0 V to
       260 us and then ramped in 10 us, VST low) and a brown-out (VST high
       from 5 us, VDD and VST falling from 30 to 40 us), each read 250 us
       after VDD has gone, at 9.36 V with 100 and 250 kOhm, and in the
       supply bench at 9.63 V with 250 kOhm as well. The rows
       ``idle_electrode``, ``off_current`` and ``vcc_idle_current`` hold
       them, and the open electrode is printed as ``open_electrode_v``,
       which no row names, because no load of the specification's range is
       open.
     - The rows of ``signoff run``; the VDD-absent tests of
       ``tests/test_idle.py``, ``tests/test_supply.py`` and
       ``tests/test_supply_bench.py``, among them the brown-out at
       250 kOhm at tt on the schematic against the current through an
       ammeter in RO times RL in a second run (0.2152 against 0.2133 mV on
       the sizes of commit 7d32bf9), and the power-up draw at 9.36 V and
       250 kOhm against the ladder's current in an operating point without
       VDD (0.7040 against 0.7037 uA, the same sizes).
   * - R44
     - fs is the slowest cold corner at 9.63 V, but sf is the slowest at
       4.83 V.
     - low
     - The flip time is taken at both ends of VCC at every cold corner, and
       the ratio at 9.63 V at every cold corner.
     - ``test_fs_is_the_worst_cold_corner`` and
       ``test_sf_is_the_slowest_flip_at_trough``.

8.1 The latch at the region 1 trough
------------------------------------

The table below gives the latch's flip after the VST rise at the region 1
trough (4.83 V, 133 kOhm, VDD 1.60 V, -25 C), from the VST edge until both
latch nodes have crossed the middle of their swing, and t90 of the trough
bench, on the extraction of this revision (scratch runs of the latch deck and
of ``trough.sp``), with the flip time of the equations at ``latch_node`` of
175 fF. At 9.63 V the flip takes 57 to 83 ns on the same extraction.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20

   * - Corner
     - Flip, extraction (ns)
     - Flip, equations (ns)
     - t90 at the trough (us)
   * - ss, -25 C
     - 937
     - 1,232
     - 2.29
   * - tt, -25 C
     - 415
     - 530
     - 2.05
   * - ff, -25 C
     - 219
     - 280
     - 1.94
   * - fs, -25 C
     - 199
     - 226
     - 1.99
   * - sf, -25 C
     - 1,597
     - 2,167
     - 2.39

The equations read the flip 14 to 36 % slower than this extraction, because
``latch_node`` was read from the extraction of the previous sizes (163 to
183 fF at the same points, against 129 to 154 fF now), and the value is kept
on the safe side. The sign-off row ``crossing_settling`` reads 2.39 us at sf
and 1.99 us at fs. The review's probe below the range (3.7 us at 4.6 V and
8.3 us at 4.4 V at sf) shows how fast the flip slows as VCC falls, and the
specification's range stops at 4.83 V.

The flip time depends on the level at which the floating node rests, and that
level is set by leakage. ngspice puts a conductance of 1 pS across every
junction, which holds the node where its protect device passes about 3.5 pA;
the equations, given that leakage, put it within 2 mV of ngspice's operating
point at sf and fs. Silicon junctions at -25 C leak far less, and with 1 fA
the node rests some 0.2 V lower and the equations give 6.1 us at sf, -25 C,
over the flip's 0.3 share of the settling row. This is kept as the strict
expected failure ``test_flip_within_share_at_femtoampere_leakage`` with its
row in ``signoff/pending``. The design is not changed for it in this
revision.

8.2 The driver while VDD is absent
----------------------------------

The table below gives the VDD-absent points of the idle and supply benches on
the extraction of this revision (``signoff sim`` of the idle and supply
benches at the three sign-off corners). The electrode is the largest
magnitude in the read window, at each corner's own temperature; for the
power-up the window runs on through the VDD ramp, where the largest value
falls. The VCC current is the largest over the supply bench's three
temperatures, at 9.63 V and 250 kOhm, and the off current the largest over
the three temperatures and the three loads of each case.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 14 14 14

   * - Case
     - Corner
     - Electrode at 100 kOhm (mV)
     - Electrode at 250 kOhm (mV)
     - Open electrode (V)
     - VCC current (uA)
     - Off current (nA)
   * - Power-up
     - tt
     - 2.737
     - 2.800
     - 0.0084
     - 0.867
     - 5.07
   * - Power-up
     - slow_cold
     - 2.833
     - 2.884
     - 0.0548
     - 0.759
     - 3.25
   * - Power-up
     - fast_hot
     - 4.189
     - 5.513
     - 0.135
     - 0.986
     - 2.98
   * - Brown-out
     - tt
     - 0.180
     - 0.412
     - 9.076
     - 0.866
     - 5.78
   * - Brown-out
     - slow_cold
     - 0.107
     - 0.264
     - 9.036
     - 0.759
     - 6.65
   * - Brown-out
     - fast_hot
     - 0.315
     - 0.787
     - 9.188
     - 0.981
     - 3.22

Every row holds: the electrode reads 5.51 mV at most against 50 mV, the off
current 6.65 nA against 100 nA, and the draw 0.99 uA against 5 uA, the ladder
alone. Right after a brown-out the electrode drains only through RL and the
fading mirror, because the pull-down needs VDD. On the sizes of commit
7d32bf9 it stayed above 50 mV on 250 kOhm until 41.3 us at tt and 43.7 us at
fast_hot, against VDD at 0 V from 40 us, and read 80 mV at fast_hot 2 us
after VDD reached 0 V. The bench reads the case 250 us after VDD has gone and
does not judge that stretch, which is not a gap between pulses. During the
VCC ramp of the power-up itself the electrode reached 20 mV (slow_cold,
250 kOhm, the same sizes), outside the read window as well.

8.3 Runs of the seeded fault draw
---------------------------------

Each fault was applied as its patch to a copy of the committed revision
(sizes of 96 trials and 88 of the descent), the netlist and layout were
rebuilt and extracted, and ``signoff sim`` ran at the three sign-off corners,
each row at its own temperatures and points. On the extraction ``stress``,
``settle`` and ``idle`` were run for the two latch-timing faults, ``stress``
for the ladder fault, ``supply`` and ``idle`` for the shifter fault, and
``load`` and ``ripple`` for the cascode fault. On the schematic only
``stress`` was run, for the ladder fault and without a fault. The figures
without a fault on the extraction are those of the sign-off run of the same
revision, whose layout matched the copies' apart from the GDS time stamps,
and a ``stress`` run on the extraction without a fault read the same 0.9373.

Two scratch decks, which are not kept in the project, read what no bench prints. The first
repeats the stress bench's VCC steps with edges of 0.5, 0.92, 1 and 1.17 us
and is judged by the stress checker. It was run at slow_cold, 125 C. The
second holds VCC at 9.63 V and RL at 250 kOhm, raises VST at 1 us and lowers
it at 11 us with 1 ns edges, and reads the middle nodes, the latch nodes,
the switch gates and the VCC current. It was run on the extraction at the
three corners for the two latch-timing faults and without a fault.

The idle bench now holds VDD-absent points beside the VST-low points. Its
worst value with or without a fault comes from a power-up point (region 4
VCC, 250 kOhm, fast_hot), so the table gives the VST-low worst apart.

The table below gives each row's worst value with and without the fault,
and the scratch figures at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 18 30 26 26

   * - Fault
     - Run and figure
     - With the fault
     - Without
   * - removed_ladder_cap
     - ``stress``, schematic, ``rated_voltage``
     - 0.9738 (slow_cold, 125 C)
     - 0.9354 (fast_hot, 125 C)
   * - removed_ladder_cap
     - ``stress``, extraction, ``rated_voltage``
     - 0.965 (fast_hot, 125 C)
     - 0.9373 (fast_hot, 125 C)
   * - removed_ladder_cap
     - step deck, schematic, slow_cold, 125 C, tap after a 5.04 to 9.36 V
       jump in 1.17, 0.92 and 0.5 us
     - 5.278, 5.399 and 5.724 V
     - 4.712, 4.714 and 4.718 V
   * - removed_ladder_cap
     - step deck, extraction, slow_cold, 125 C, the same jumps
     - 5.162, 5.255 and 5.489 V
     - 4.691, 4.693 and 4.698 V
   * - removed_vst_switch
     - ``stress``, ``settle`` and ``idle``, extraction
     - 0.9724 (fast_hot, -25 C), 3.416 us (slow_cold) and 5.265 mV
       (fast_hot)
     - 0.9373 (fast_hot, 125 C), 3.395 us (slow_cold) and 5.513 mV
       (fast_hot)
   * - removed_vst_switch
     - ``idle``, extraction, VST-low points only
     - 0.0448 mV (slow_cold)
     - 0.0243 mV (fast_hot)
   * - removed_vst_switch
     - latch deck, least ``mb`` on the VST rise, extraction, tt, slow_cold
       and fast_hot
     - -0.542, -0.555 and -0.381 V
     - -0.038, -0.029 and -0.053 V
   * - removed_vst_switch
     - latch deck, extraction, VCC current peak on the VST fall, tt,
       slow_cold and fast_hot
     - 63.8, 63.1 and 63.8 uA
     - 63.1, 61.8 and 60.3 uA
   * - removed_shifter_protect
     - ``supply`` and ``idle``, extraction, ``off_current`` and
       ``idle_electrode``
     - 26.4 nA (tt, 125 C) and 5.536 mV (fast_hot)
     - 6.65 nA (slow_cold, 125 C) and 5.513 mV (fast_hot)
   * - removed_shifter_protect
     - ``supply`` and ``idle``, extraction, with VDD present and VST low
     - 26.4 nA (tt, 125 C) and 0.877 mV (fast_hot)
     - 1.11 nA (tt, 125 C) and 0.0243 mV (fast_hot)
   * - short_buffer
     - ``stress``, ``settle`` and ``idle``, extraction
     - 0.9573 (fast_hot, -25 C), 3.071 us (fast_hot) and 2.809 mV
       (fast_hot)
     - 0.9373 (fast_hot, 125 C), 3.395 us (slow_cold) and 5.513 mV
       (fast_hot)
   * - short_buffer
     - ``idle``, extraction, VST-low points only
     - 0.0246 mV (fast_hot)
     - 0.0243 mV (fast_hot)
   * - short_buffer
     - latch deck, extraction, least ``mb`` on the rise, tt, slow_cold and
       fast_hot
     - -0.378, -0.326 and -0.329 V
     - -0.038, -0.029 and -0.053 V
   * - short_buffer
     - latch deck, extraction, least ``ma`` on the fall, tt, slow_cold and
       fast_hot
     - -0.090, -0.110 and -0.093 V
     - -0.054, -0.054 and -0.064 V
   * - short_buffer
     - latch deck, extraction, VCC current peak on the VST fall, tt,
       slow_cold and fast_hot
     - 94.3, 75.2 and 105.5 uA
     - 63.1, 61.8 and 60.3 uA
   * - diode_cascode_on_pg
     - ``load``, extraction, electrode current
     - 34.75 to 36.51 uA
     - 32.92 to 33.62 uA
   * - diode_cascode_on_pg
     - ``ripple``, extraction, ``vcc_ripple`` and
       ``vcc_ripple_temperature``
     - 1.697 uA (slow_cold), 2.433 uA (slow_cold, 125 C)
     - 0.246 uA (fast_hot), 0.283 uA (slow_cold, 125 C)

Without XCL3 the series pair XCL1 and XCL2 lifts the tap on a VCC step with
no capacitor below it. On the schematic the stress bench's worst falls at
the end of the 1 us jump from 5.04 to 9.36 V with VST low, where the tap
reaches 5.356 V (0.9738). On the extraction the worst is the gate of the
output protect device 5.307 V below its n-well as VST falls with the
electrode open (0.965), where the design without the fault reads 5.155 V,
and the same jump reads 5.222 V at slow_cold, 125 C. The stimulator paper
gives region transition times of 0.92 to 1.39 us (1.17 us into region 2).
With 1.17 us edges the tap stays 0.22 V under the 5.5 V gate rating of MLA2,
MLB2 and MND2 on the schematic, and with 0.92 us edges 0.10 V under it.
Between adjacent regions it reaches 4.921 V at most with 0.92 us edges. Only
a jump in 0.5 us crosses the rating on the schematic, which lies outside the
specification's conditions, and on the extraction that jump stays 11 mV
under it.

Without MLA6 the A side's switch waits for VSTI, so the B side's switch lets
go first and ``mb`` floats while ``ma`` falls. On the extraction the dip
reaches -0.56 V, against -0.03 to -0.05 V as designed, and the stress
bench's worst pair, the drain of MLB3 to its n-well on VCC, rises to 10.21 V
of 10.5 V (0.9724 against 0.9373). Settling and the idle electrode stay far
inside their rows.

Without MLB3 the latch node ``lsb`` never falls, so the pull-up MPU never
turns on. This is the ``removed_pullup`` mechanism of R26, and the supply
bench reads 26.4 nA through RO on the extraction with VST low, against
1.11 nA as designed. The idle electrode with VST low rises from 0.024 to
0.88 mV. A check of the latch swing would see the fault, but no row of the
specification asks for one.

With the buffer at 0.5 um, VSTB and VSTI cross the switch threshold within
15 ns of VST at every corner on the extraction, against 60 to 330 ns as
sized, the mechanism of R27 returns, and ``mb`` dips to -0.38 V. The stress
bench's worst pair, the drain of MLB3 to its n-well on VCC, reads 10.05 V
of 10.5 V (0.9573). The VCC current peak on the VST fall rises by up to
three quarters. No row judges a transient VCC current or a junction forward
bias.

With MPD2 on ``pg`` the diode leg's drain no longer follows the output
leg's cascode, and the load bench's current rises from 32.92 to 33.62 uA to
34.75 to 36.51 uA. At the region 1 top (5.04 V, 133 kOhm) the ripple rises
to 1.697 uA at slow_cold, under the 2 uA of ``vcc_ripple``, and to 2.433 uA
at slow_cold, 125 C, so ``vcc_ripple_temperature`` fails there. On the
sizes of 96 trials and 45 of the descent the same fault read 2.444 uA at
fast_hot and failed ``vcc_ripple`` as well.

9. Findings of the matched-array layout
=======================================

The layout of the matched arrays (the README, Sect. 14) changed the study's
objective, so the sizes step chose new sizes, and the sign-off of those sizes
failed two rows that the verify step had not run on an extraction. The table
below holds that finding (L1) and a supply sequence that the committed sizes
do not hold (L2). The figures of L1 come from the ``signoff run`` of the
sizes of 96 trials and 44 of the descent in the developers' checkout, from
scratch decks of the idle bench's power-up point on their extraction, and
from the verify step's runs named. The figure of L2 comes from the scratch
deck of the README, Sect. 8.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - With VDD absent at power-up nothing drives the level shifter's
       latch, and its state followed the drawn wiring. On the extraction of
       the sizes of 96 trials and 44 of the descent the B node came up high,
       so the pull-up stayed off, the mirror gate sank to 1.1 V under VCC,
       and the mirror conducted for about 1 us when VDD returned:
       ``idle_electrode`` read 296.3 mV at tt (row 50 mV) and
       ``off_current`` 0.1749 uA at ff, -25 C (row 0.1 uA). The schematic
       of the same sizes held both rows, and the verify step ran the
       VDD-absent points on the schematic alone. The sizes of commit
       9d505c9, drawn by the same generator, read 2.4 mV.
     - high
     - A MiM capacitor (CLA, 5 x 5 um) from the latch's A node to VCC pulls
       that node up with VCC at power-up. In the scratch deck 30 fF held
       the power-up point under 0.14 mV at tt, ss and ff at -25, 27 and
       125 C, and 15 fF did not. Across CLA the A node stays within 5 V of
       VCC, under the MiM's rating. The flip time adds CLA to
       ``latch_node``. The verify step now runs the ``supply`` bench at
       -25, 27 and 125 C and the ``idle`` bench on the candidate's own
       extraction, and it rejected the first two candidates without CLA.
     - the verify step (``tests/test_study.py``, the extraction and idle
       cases); ``idle_electrode`` and ``off_current`` in sign-off
   * - L2
     - VCC and VDD ramped together over 1 ms leave 153.5 mV on the electrode
       at tt (row 50 mV).
     - low
     - The README, Sect. 8, names the sequences that hold.
     - a scratch deck, no bench
