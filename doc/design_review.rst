Design review
=============

The Odrac plan covers the row template, the cells, their characterisation, the
link benches and the 16-bit block. It went through one design review before any
design work. The reviewers had only the specification and the plan, and each
worked concrete cases in one area: ordinary operation (O), limits, errors and
mode changes (L), and budgets (B). One finding (R) came from checking the plan
against the kit's layout rules, and a later case list came from a second reading
of the plan. The plan was changed for each finding, and no requirement was
eased.

1 Findings
----------

The findings of the first review are listed below with the test or run that
covers each one and whether that test exists at this stage.

.. list-table::
   :header-rows: 1
   :widths: 7 7 32 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - O1, L2
     - high
     - With the termination as its only load, cms_otx_1 stops driving at the
       termination's switching point. Z settles near 0.61 V (typ) and 0.55 V
       (slow) for both values of A, 5 mV apart, and no pair of ``levels``
       can pass the logic check.
     - The fixture of cms_otx_1 holds cms_wtx_1 on the same A and Z together
       with the cms_rx_1 termination, so Z reaches the levels of the lane.
     - signoff logic on cms_otx_1 at the typical and slow corners, with the
       fixture and the levels of Z stated in signoff/odrac.toml; the DC
       levels of the extracted lane in doc/drivers.rst
     - exists (drivers) for the levels; exists (characterisation) for
       logic, which passes cms_otx_1 at both corners
   * - O2
     - high
     - A reduced-swing Z (0.40 V to 0.79 V open, Vm ± 125 mV terminated)
       never reaches 20% or 80% of VDD, so a characteriser with VDD
       thresholds reports failed measures.
     - Delay and slew of a reduced-swing pin are measured as a share of the
       pin's settled swing. The definition is confirmed with
       ``signoff run --only arcs -v`` on the first driver.
     - signoff arcs on cms_wtx_1, and a characteriser test with a
       reduced-swing waveform (test_arc_tables_land_on_their_edges in
       tests/test_char.py, an output from 0.2 V to 1.0 V)
     - exists (characterisation); arcs passes cms_wtx_1 and cms_otx_1 at
       both corners, doc/drivers.rst section 10
   * - O3
     - high
     - Without an inverter on D, NOR2(A, D) is high at rest with A = 0, and
       the wide NMOS of cms_ftx_1 pulls against the termination. No lane of
       the block used the cell.
     - An inverter on D is placed inside the cell, and Z is three-state with
       ``three_state : "!(A^D)"``. The block gains CMS-Fpw lanes once
       cms_ftx_1 is built.
     - signoff logic on cms_ftx_1, and the routed check of the block that
       contains it
     - not yet (cms_ftx_1)
   * - O4
     - medium
     - With a single A to X arc, dlyp4_1 is compared only in its slowest
       select state (S1 S0 = 11). A swap of S0 and S1 leaves that state
       unchanged, so the planted fault passes. A patch to the layout alone
       would fail lvs instead of the intended check.
     - Four arcs with ``when`` and four Verilog ``if`` paths. The patch edits
       generator and CDL, and the fault build remakes the layout without
       re-characterising.
     - the four delays of the extracted dlyp4_1, distinct and ordered at
       both corners, in doc/drivers.rst (``study/dlyp4/run.sh``); fault
       dlyp4_swap must fail arcs
     - exists (dlyp4_1) for the delays; exists (characterisation) for the
       fault, which arcs catches
   * - O5, B2
     - medium
     - "logic or spec:data_rate" is not one check. With the feedback input
       tied to VSS the logic check still passes, because the weak driver
       alone moves Z both ways. A link bench re-run costs about 35 min per
       corner.
     - The cut input is tied to VSS in generator and CDL. A figure
       settled_swing in the short swing bench (both drivers over the weak
       driver alone, at most 1.25) catches the strong PMOS held on.
     - fault feedback_cut, which fails spec:settled_swing (2.78 typical,
       2.84 slow) in ``signoff run``; doc/proof.rst section 4. No fault
       re-runs link or link_doc (doc/link.rst section 9)
     - exists (benches)
   * - L1
     - high
     - ``tapcell -distance 36`` on odrac_site rows placed taps 72 um apart and
       the first one 36 um or 72 um from the row start. A P+ Activ at
       x = 0.5 um is then 35 um from the nearest tie, and the routed block
       fails LU.a.
     - ``-distance`` is half the greatest in-row tap pitch (20.16 um, taps
       84 sites apart), read by the flow from ``python -m odrac.row --tcl``,
       and tap_1 also serves as the end cap of each row.
     - signoff routed on the 16-bit block (its DRC runs the kit's deck on
       the routed GDS), and the hand-placed rows of tests/test_tie_rows.py,
       where one site past the greatest pitch shows the LU.a marker
     - exists (block)
   * - L3
     - high
     - Three ngspice failures were shown in a run folder. Without .spiceinit the
       PSP model type is unknown. With the kit's .spiceinit but the machine's
       default PDK the OSDI library is not found. A measure that never
       triggers prints "failed" while the exit code is 0.
     - Each run folder gets a .spiceinit with absolute OSDI paths and
       PDK=ihp-sg13g2. A non-zero exit, a failed measure or a missing value
       fails the run.
     - three characteriser tests, one for each failure
       (test_nonzero_exit_fails_and_clears_stale_results,
       test_bad_results_of_a_clean_exit_fail and
       test_run_sets_the_kit_whatever_the_caller_has in tests/test_char.py)
     - exists (characterisation)
   * - L4
     - high
     - With a 25 mV rx step, a 26 mV eye centred on the termination point
       passes although each level is only 13 mV from it. An eye at +28/−2 mV
       passes although the receiver never switches low. A search without a
       bracket can print its lower bound as the result.
     - Each eye edge is measured against the termination point of the same
       run, and a search that does not bracket fails.
     - tests/test_bench_link.py, in which a 26 mV eye centred on the
       termination point, an eye at +28/-2 mV, a closed eye and an open eye
       whose Y misses a bit each fail at a 25 mV step, and a search with no
       lower or no upper bracket fails; the link bench judges each edge
       against the replica of the same run (doc/link.rst section 3)
     - exists (link bench)
   * - L5, B1
     - high
     - The plan's 52 min on 8 cores scales to about 150 min on 2 cores, over
       the specification's 60 min and the machine's 120 min. Abutment,
       ``make test`` and the fault runs were not counted.
     - Each stage has a budget for 8 and for 2 cores, and the first CI run
       times each signoff check alone. A stage over budget loses sweep points,
       not checks. The specification's 60 min is met on 8 cores only, and the
       2-core figure is stated.
     - build/ci_times.txt, printed by each CI run, and the stage table of
       doc/ci_budget.rst
     - exists (first cells)
   * - B3
     - high
     - A 6 mm Metal3 line 0.2 um wide is 2.64 kohm and 1.14 pF. Against a
       termination of 2.56 kohm (typ) to 4.82 kohm (slow), the weak driver
       alone needs 3.3 ns to 6.9 ns to reach 90%, and a 1 Gb/s PRBS7 sketch
       opened only 16 mV of a 98 mV swing.
     - The kit line is Metal5, 0.42 um wide and shielded, which brings its
       resistance close to that of the document line. Termination and strong
       driver are sized for swing and eye together at the slow corner.
     - the schematic-level sizing study of the drivers at the slow corner
       (``study/drivers/run.sh``, doc/drivers.rst), then the swing and link
       benches at the slow corner
     - exists (drivers) for the study on the document line; exists
       (benches) for the swing bench on the kit line at both corners,
       doc/proof.rst section 2; not yet (link bench)
   * - B4
     - medium
     - Without a time window the receiver chain resolves +2.1/−2.3 mV at DC.
       The rx step would then come out near 2 mV and the eye criterion would
       hardly constrain anything.
     - The step is held for 500 ps, and Y must come within 10% of the rail
       inside that window.
     - rx bench in ``signoff run`` at both corners (doc/proof.rst
       section 1), and tests/test_bench_rx.py, in which a receiver whose
       output arrives 600 ps after the step finds no bracket and fails
     - exists (benches)
   * - B5
     - medium
     - Equal wire and buf_8 delay gives segments of 1.38 mm (typ) and 1.94 mm
       (slow) on the kit line. Each corner would be compared with a different
       chain of non-integer length.
     - The chain is solved once at the typical corner, rounded to whole equal
       segments, and used at both corners and on both lines.
     - tests/test_bench_link.py (the same two segments at both corners and
       on both lines, and a hand estimate within one of them); the link
       bench fails at the typical corner when its solve rounds to another
       count (3.722 mm, two segments, doc/link.rst section 6)
     - exists (link bench)
   * - R1
     - medium
     - A 0.44 um Metal1 rail counts as wide metal under M1.e. A 0.16 um wire
       on the first track is then 0.12 um from it, where 0.22 um is required
       beside a run longer than 1 um.
     - Rail width and the tracks used inside a cell are chosen together and
       stated in doc/row.rst.
     - signoff drc and abutment on every cell, the gridded drivers among
       them
     - exists (first cells)

2 Second review
---------------

The second round covered the slow-corner line, the block flow and the order of
work. Its cases are listed below with the test or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 7 7 32 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - S1
     - high
     - One set of per-mm values from the typical stack serves both corners,
       and an ngspice resistor keeps its value at 125 C. The real line has
       about 1.4 times the resistance there, so a lane reported at 1.2 Gb/s
       at the slow corner would reach about 0.9 Gb/s on the real wire.
     - A separate slow-corner line, with R and C scaled by the kit's maximum
       over nominal OpenRCX rules and R taken at 125 C, in every slow-corner
       bench with a line, the voltage-mode reference included.
     - line model tests (tests/test_line.py), and the swing bench at the
       slow corner on the slow line (tests/test_bench_swing.py checks that
       the corner's settings choose it); the link bench on the slow line at
       the slow corner, lane and chain alike (doc/link.rst)
     - exists (benches)
   * - S2
     - high
     - A test of taps one site past the old bound could not fail. The bound
       18.54 um gave an in-row pitch of 38.40 um and a farthest Activ 18.90 um
       from a tie, and the deck's first marker comes only at an 85-site pitch
       (farthest Activ 20.10 um).
     - The tie distance follows the deck's geometry (full reach sideways,
       farthest Activ at half the pitch less half the tie), doc/row.rst
       section 7. The greatest pitch is 84 sites and the tie distance
       20.16 um.
     - tests/test_tie_rows.py: rows of the project's cells between two
       tap_1 at 84 and 85 sites through the kit's deck with its extra rules;
       the first is clean and the second shows LU.a
     - exists (block)
   * - S3
     - high
     - ``signoff run --early`` on a cells configuration stops with SIGNOFF
       ERROR, so a tap check before routing cannot run.
     - Dropped. The routed check's DRC judges the taps of the finished
       block.
     - signoff routed on the 16-bit block
     - exists (block)
   * - S4
     - medium
     - The support cells were drawn before the benches and faults that
       measure the central cells, and the link bench ran through buf_2, so a
       central-cell row depended on a support cell.
     - The benches and faults come before the support cells, and the link
       bench drives both lanes from one source with the kit's middle input
       slew.
     - the order of the issues, and the link bench, whose lane and chain
       share one source (doc/link.rst section 1)
     - exists (benches); no support cell is drawn
   * - S5
     - medium
     - The Metal5 tables of the kit's OpenRCX rules hold width 0.2 um only,
       so a lookup at 0.42 um finds no row, and a temperature coefficient
       taken from the process specification falls back to 0.4% per kelvin.
     - The max over nominal ratios are read at the tables' width and stated,
       and the temperature coefficient is read from ``Rparasitic`` in the
       kit's resistors_mod.lib.
     - line model tests in tests/test_line.py: garbled and truncated rule
       entries fail, and the slow R per mm (331.8 ohm) is compared with a
       hand calculation; ratios and width stated in doc/line.rst section 5
     - exists (benches)

3 Third review
--------------

The third round covered the fast corner, the pin shapes and the dense central
cells, after the central cells had been drawn and characterised at two
corners. Its cases are listed below with the test or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 7 7 32 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - T1
     - high
     - Redrawn with shared gate columns at its present sizes, cms_wtx_1
       cannot route: its 0.80 um NMOS and 1.33 um PMOS fingers fill their
       bands, so Metal1 row 3 lies 0.16 um from the NMOS Activ, where a gate
       contact needs 0.22 um, and row 4 0.04 um from the PMOS Activ.
     - Narrower fingers with the driver study re-run, or gate contacts off
       the router's rows, with the width target checked against a drawn
       trial.
     - the LEF widths of the redrawn cells and every signoff check on them
     - exists (dense cells) for cms_wtx_1 and cms_otx_1; dlyp4_1 stays at
       66 sites, a row of signoff/pending (section 4)
   * - T2
     - medium
     - dly2_1 at the fast corner rose in 288 ps and fell in 347 ps at the
       middle index point, 20% apart, where typical and slow were within 5%,
       and the balance test read typical and slow only.
     - The fast corner joins the balance test and the kit comparison, and
       dly2_1 is redesigned so that its stages' imbalances cancel.
     - tests/test_balance.py on the committed Liberty of all three corners,
       against sg13g2_dlygate4sd1_1 extracted and run at each corner;
       doc/drivers.rst section 11
     - exists (fast corner); dly2_1 spreads 1.3% at most over the three
       corners (doc/drivers.rst section 11)
   * - T3
     - medium
     - With a third corner the link benches run at three corners, and a rate
       search of about ten runs one after another would take 27 to 34
       minutes on 8 cores against a budget of 8, and more than the machine's
       120 minutes on 2 cores.
     - The rate search runs its points side by side, and the budget is
       measured again from the first CI run with three corners.
     - build/ci_times.txt of the clean-clone CI runs on 8 and 2 cores, and
       doc/ci_budget.rst
     - exists (fast corner)

The same round moved the signal pins to one rectangle on the pin layer under
each label (architecture section 5), because Magic made no port of a pin drawn
as the merged polygon of its net. tests/test_ports.py holds each label of every
built cell to one Metal1.pin box on Metal1, and the ``magic ports`` stage of
``make`` reads each built GDS into Magic with the kit's magicrc and holds its
ports to the pins of the cell's schematic.

The reviewer also noted that the pending row of the input capacitance of
cms_rx_1 named the slow corner only. The fast corner fails the same item of
the arcs check, and it has its own row in signoff/pending.

4 Fourth review
---------------

The fourth round covered a proposed change of dlyp4_1 for the dense-cells
work. The cell had not been packed under about 56 sites on the routing grid,
against a target of 44, so its four-tap line and 4:1 mux were to become two
delay segments of two and four inverters, each bypassed by a 2:1
transmission-gate mux (S0 and S1), with the same pins, the same four steps of
two chain inverters and two transmission gates on every path. One reviewer,
who had only the specification, the plan and the proposal, worked the cases
below by reading and arithmetic. Nothing was simulated in the review.

.. list-table::
   :header-rows: 1
   :widths: 7 7 32 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - V1
     - medium
     - The proposal gives no drawn width. Scaled by its device, gate column
       and net counts (18%, 18% and 12% fewer), a 56-site packing of the
       present circuit gives 46 to 49 sites, still over 44.
     - A drawn trial of the new circuit on the same grid before the plan is
       changed.
     - the trial: the best placements of the new circuit, ordered by their
       summed net spans, left 4 to 16 nodes shared after 60 rounds at 41, 44
       and 47 sites, so the change was not taken
     - closed; dlyp4_1 keeps its circuit and is a listed miss
   * - V2
     - medium
     - A CDL written from the same source as the generator would carry a
       reversed select sense into both, and lvs, logic and arcs would all
       pass while the `when` conditions label the wrong delays.
     - The CDL stays written by hand, and a test holds the four delays of
       dlyp4_1 in every Liberty to rise with the count of S1 S0.
     - tests/test_balance.py, on the rise and fall of the four arcs of the
       committed Liberty at every corner, with equal, swapped, missing and
       garbled states as cases
     - exists (dense cells), on the present circuit
   * - V3
     - low
     - The new circuit moves every delay by a few ps, so the select state
       of the CMS-Fpw lanes and the strobe skew would need choosing again.
     - Both re-derived from the new Liberty.
     - the link_fpw bench
     - not needed; the circuit is unchanged
   * - V4
     - low
     - Section 5 of the plan and doc/drivers.rst still describe the taps,
       and the fault patch dlyp4_swap would need rewriting by hand.
     - Update them with the change.
     - the dlyp4_swap fault in signoff
     - not needed; the circuit is unchanged

The reviewer found the proposal's polarity (two to eight inversions, even in
every state), its select mapping, its glitch-free select changes and its
device counts sound. cms_wtx_1 and cms_otx_1 were redrawn in the same work
without a change of the plan, with narrower fingers as finding T1 proposed.

5 Fifth review
--------------

.. list-table::
   :header-rows: 1
   :widths: 7 7 32 28 18 10

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - W1
     - high
     - The wider feedback inverter trades eye at the hot slow corner for
       cold, and the receiver's mismatch offset (9 mV sigma, reviewer's run)
       then nears that eye.
     - Kept; mismatch stays outside the rows.
     - link at five corners
     - exists

6 Status keys
-------------

The status column takes one of the values in the next table.

=========================  ====================================================
status                     meaning
=========================  ====================================================
exists (stage)             the test runs in CI from the named stage onwards
not yet (stage)            the test is added by the named stage of the work
not built yet (pending)    the part does not exist, and its row is in
                           signoff/pending under the key given
=========================  ====================================================

Each later change that adds a test edits the status of its row in this table.
