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
     - fault feedback_cut must fail spec:settled_swing
     - not yet (benches)
   * - L1
     - high
     - ``tapcell -distance 36`` on odrac_site rows placed taps 72 um apart and
       the first one 36 um or 72 um from the row start. A P+ Activ at
       x = 0.5 um is then 35 um from the nearest tie, and the routed block
       fails LU.a.
     - ``-distance`` is the greatest distance to a tie (18 um at most), and
       tap_1 also serves as the end cap of each row.
     - signoff routed on the block, and a placed block one site past the
       limit that must show the LU.a marker
     - not yet (block)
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
     - link bench tests in which a small centred eye, an offset eye and a
       closed eye each fail
     - not yet (benches)
   * - L5, B1
     - high
     - The plan's 52 min on 8 cores scales to about 150 min on 2 cores, over
       the specification's 60 min and the machine's 120 min. Abutment,
       ``make test`` and the fault runs were not counted.
     - Each stage has a budget for 8 and for 2 cores, and the first CI run
       times each signoff check alone. A stage over budget loses sweep points,
       not checks. The specification's 60 min is met on 8 cores only, and the
       2-core figure is stated.
     - build/ci_times.txt, printed by each CI run
     - not yet (first CI run)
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
     - exists (drivers) for the study on the document line; not yet
       (benches) for the kit line
   * - B4
     - medium
     - Without a time window the receiver chain resolves +2.1/−2.3 mV at DC.
       The rx step would then come out near 2 mV and the eye criterion would
       hardly constrain anything.
     - The step is held for 500 ps, and Y must come within 10% of the rail
       inside that window.
     - rx bench, and a test in which a step that settles in 600 ps fails
     - not yet (benches)
   * - B5
     - medium
     - Equal wire and buf_8 delay gives segments of 1.38 mm (typ) and 1.94 mm
       (slow) on the kit line. Each corner would be compared with a different
       chain of non-integer length.
     - The chain is solved once at the typical corner, rounded to whole equal
       segments, and used at both corners and on both lines.
     - line model test that the segment count is the same at both corners
     - not yet (line model)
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

The second reading of the plan found the slow-corner line case below. Its fix is
the rule that the line model must follow, and nothing for the line is built yet.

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
     - The slow-corner benches use the typical line at room temperature. An
       ngspice resistor without a temperature coefficient keeps its value at
       125 C, while aluminium wiring gains about 0.4% per kelvin, so the real
       line has about 1.4 times the resistance. At about 210 ohm/mm the 6 mm
       line rises from about 1.26 kohm to 1.76 kohm and its RC time grows by
       40%. A lane reported at 1.2 Gb/s would reach only about 0.9 Gb/s.
     - The line model must provide a separate slow-corner line with its
       resistance taken at 125 C and the kit's greatest sheet resistance and
       capacitance. The kit's parasitics folder holds only the typical ITF
       (sg13g2_typ.itf), so the greatest values are read from the hrhc variant
       of the kit's Magic extraction rules (Metal5 at 103 mohm/sq against
       88 mohm/sq typical). The slow line is used in each slow-corner swing and
       link bench, the voltage-mode reference included.
     - line model test that the slow line has greater R and C per mm than the
       typical line, and the slow-corner swing and link benches
     - not built yet (pending ``odrac-line:slow_corner_line``)

3 Status keys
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
