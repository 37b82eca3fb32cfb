CMS-Fb link against the buffer chain
====================================

A CMS-Fb lane (cms_wtx_1 and cms_otx_1 on one line pin, 6 mm of line and
cms_rx_1 at the far end) is compared with a voltage-mode chain of sg13g2_buf_8
buffers on the same line, driven by the same PRBS7 source. The ``link`` bench
runs both on the kit line of doc/line.rst (the typical line at typ_1p20V_25C,
the slow line at slow_1p08V_125C, the same slow line with its resistance taken
to 25 C and -40 C at slow_1p08V_25C and slow_1p08V_m40C, and the fast line at
fast_1p32V_m40C), and ``link_doc`` runs both on the line of Current Mode
Interconnect, section 2.7, at the same five corners. The two cooler slow
corners have slow transistors at 1.08 V like slow_1p08V_125C. The kit has no
Liberty there, so the source keeps the ramp of the kit's slow Liberty and the
chain's hand figures read that Liberty's buffer. Each is a Python command
(``python3 -m odrac.bench link`` and ``link_doc``) that ``signoff run`` calls
once for each corner on the netlists it extracts from the layouts, the kit's
sg13g2_buf_8 among them.

Every figure in this document comes from ``signoff run signoff/odrac.toml``
of commit 111ca41 at all five corners, unless the text names another run.

1 Lane and reference
--------------------

The two circuits under test are listed below. Both drive the line from the
near end, and both end in 5 fF.

.. list-table:: Table 1. Circuits under test
   :header-rows: 1
   :widths: 22 78

   * - circuit
     - parts
   * - CMS-Fb lane
     - cms_wtx_1 and cms_otx_1 with A on the source and Z on the near end of
       the line, cms_rx_1 on the far end, 5 fF on Y. The three cells share
       one supply pair, whose current is the lane's.
   * - voltage-mode chain
     - two sg13g2_buf_8, the first on the source, each driving 3 mm of the
       same line (30 sections), the second segment ending in 5 fF. The
       buffers share one supply pair, whose current is the chain's.
   * - termination point
     - a replica cms_rx_1 with its input open, on the bench supply, in the
       same deck as the lane

The source's own current and the replica's current are counted for neither.

The receiver step and the rates hold with 5 fF on Y, the load of every bench.
Y drives a larger load, such as a block output, through a buffer, because a
load inside the Liberty's index range raises the step over its limit and loses
bits at the slow corner.

2 Conditions
------------

The conditions below hold for every run of both benches.

.. list-table:: Table 2. Conditions
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - line
     - 6 mm in 60 RLC sections, the corner's kit line in ``link`` (the slow
       line with its resistance at 25 C and -40 C at the two cooler slow
       corners) and 244 ohm, 1.5 nH and 201 fF per mm at every corner in
       ``link_doc``
   * - pattern
     - PRBS7 (x^7 + x^6 + 1 from the all-ones state), two passes of 127 bits,
       the second judged, then the last level held for at least 4 ns and two
       more bits
   * - source
     - moves between 0 and VDD at the slope of the kit's middle input slew
       (0.3294 ns from 20% to 80%, so 0.549 ns rail to rail, in every kit
       Liberty, the slow one standing in at the two cooler slow corners) and
       turns back where a bit is shorter than that
   * - time step
     - at most 5 ps, in every transient
   * - figure rate
     - 1 Gb/s, with A held low 2 ns, high 60 ns and low 60 ns before the
       pattern, long enough for the line to settle at slow_1p08V_m40C
   * - windows
     - the second pass for the eye, delay, peak current, slope and power, and
       the last 2 ns of each 60 ns hold for the static power

3 Data rate
-----------

A rate passes when two things hold over the judged pass. First, at the best
sampling instant the lowest 1 at the far end lies at least one receiver step
above the termination point, and the highest 0 at least one step below it.
The termination point is read from the replica at the same instant of the
same run. Second, Y carries every bit, so at its own best instant every 1 of
Y is above 0.9 VDD and every 0 below 0.1 VDD. The instants are taken 1/32 of
a bit apart, up to 4 ns after the start of each bit. The receiver step is
measured in the same bench run with the code of the rx bench (doc/proof.rst,
section 1).

The search starts between 0.5 and 4.5 Gb/s, and both bounds are simulated.
If the eye does not open at 0.5 Gb/s or still opens at 4.5 Gb/s, the bench
stops with an error, because the search has no bracket. The first round runs
the bounds, the three rates that two steps of bisection could visit (1.5, 2.5
and 3.5 Gb/s) and 1 Gb/s, whose run the bench makes for its other figures in
any case, side by side. The second round runs the three rates that two more
steps could visit inside the interval that is left. The rate is then known to
0.25 Gb/s, or to 0.125 Gb/s between 0.5 and 1.5 Gb/s, where the 1 Gb/s run
halves the first interval. Each round keeps the highest passing rate below the
lowest failing one, so a lane that fails at some rate is never credited with a
higher one. The bench prints the highest pass as max_rate_gbps and the lowest
fail as rate_fail_gbps. The rounds were cut to keep the benches inside their
time budget (doc/ci_budget.rst).

The next table gives both edges at the highest rate passed and at the
lowest rate failed, from the rates.txt file that the bench writes in its run
folder.

.. list-table:: Table 3. Search results on the kit line
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - corner
     - rate, Gb/s
     - receiver step, mV
     - lowest 1, mV
     - highest 0, mV
     - Y margin, mV
     - verdict
   * - typ_1p20V_25C
     - 1.75
     - 0.439
     - 34.42
     - 46.43
     - 119.98
     - pass
   * - typ_1p20V_25C
     - 2.0
     - 0.439
     - 24.21
     - 33.48
     - -376.17
     - fail
   * - slow_1p08V_125C
     - 1.125
     - 1.904
     - 24.01
     - 42.29
     - 107.67
     - pass
   * - slow_1p08V_125C
     - 1.25
     - 1.904
     - 19.21
     - 39.47
     - -971.81
     - fail
   * - slow_1p08V_25C
     - 1.25
     - 7.617
     - 43.04
     - 44.49
     - 107.35
     - pass
   * - slow_1p08V_25C
     - 1.375
     - 7.617
     - -8.33
     - 4.22
     - -972.00
     - fail
   * - slow_1p08V_m40C
     - 1.0
     - 24.023
     - 66.10
     - 64.11
     - 108.00
     - pass
   * - slow_1p08V_m40C
     - 1.125
     - 24.023
     - -23.30
     - -26.23
     - -972.00
     - fail
   * - fast_1p32V_m40C
     - 2.25
     - 0.146
     - 36.74
     - 37.61
     - 132.00
     - pass
   * - fast_1p32V_m40C
     - 2.5
     - 0.146
     - 8.68
     - 5.23
     - -1187.99
     - fail

The Y margin is the least distance of a bit of Y inside its 10% band at Y's
best instant, and it is negative when a bit misses. The receiver step is the
upper end of the bisection's last interval, which is 0.146 mV wide, and at
fast_1p32V_m40C it is the least step that the bisection tests, so there it
is an upper bound only (doc/proof.rst, section 1). At typ_1p20V_25C,
slow_1p08V_125C and fast_1p32V_m40C the line eye at the failing rate is still
open by far more than the receiver step, and Y misses bits, so the rate there
is set by Y carrying every bit. At slow_1p08V_25C and slow_1p08V_m40C the line
eye closes at the failing rate, to below the termination point at both edges
at slow_1p08V_m40C, and Y misses bits at the same rate. This run therefore
does not show whether the line eye or the receiver following the line sets the
rate at those two corners.

4 Figures
---------

Delay is taken from 50% of the source to 50% of Y (the chain's far end for
the reference) at every input edge of the judged pass. The k-th crossing of
the output is paired with the k-th crossing of the input, and a missing,
extra or reversed crossing stops the bench. The worse of the greatest rise
and the greatest fall delay is printed. Peak current is the greatest
magnitude of the VDD or the VSS current at the simulator's points. The
steepest slope is taken between neighbours of a uniform 5 ps grid
interpolated from the simulator's points, because two points a fraction of
a picosecond apart at a source breakpoint give a slope that is a numerical
artefact. Power is VDD times the mean VDD current. The figures on the kit
line are given below.

.. list-table:: Table 4. Lane and chain on the kit line
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_25C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - highest rate passed, Gb/s
     - 1.75
     - 1.125
     - 1.25
     - 1.0
     - 2.25
   * - eye at 1 Gb/s, worse edge, mV
     - 42.9
     - 28.2
     - 50.4
     - 64.1
     - 59.2
   * - termination point, V
     - 0.621
     - 0.561
     - 0.555
     - 0.550
     - 0.685
   * - lane delay at 1 Gb/s, ps (rise, fall)
     - 1012 (1012, 923)
     - 1787 (1787, 1544)
     - 1805 (1805, 1560)
     - 1943 (1943, 1901)
     - 605 (605, 587)
   * - chain delay at 1 Gb/s, ps
     - 904
     - 1511
     - 1458
     - 1397
     - 552
   * - lane peak supply current, mA
     - 0.826
     - 0.489
     - 0.536
     - 0.552
     - 1.309
   * - chain peak supply current, mA
     - 2.307
     - 1.300
     - 1.374
     - 1.411
     - 3.824
   * - lane steepest slope, mA/ns
     - 11.06
     - 4.17
     - 4.89
     - 5.07
     - 25.00
   * - chain steepest slope, mA/ns
     - 28.57
     - 14.14
     - 17.53
     - 20.33
     - 56.75
   * - lane power at 1 Gb/s, uW
     - 124.9
     - 79.2
     - 76.5
     - 84.7
     - 239.2
   * - chain power at 1 Gb/s, uW
     - 433.1
     - 337.6
     - 350.5
     - 361.1
     - 496.4
   * - lane static power, uW
     - 57.4
     - 23.5
     - 9.6
     - 4.3
     - 150.5

The ratios of the lane over the chain, which the specification limits, are
given in the next table for both lines.

.. list-table:: Table 5. Lane over chain
   :header-rows: 1
   :widths: 22 12 12 12 12 12 18

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_25C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - specification
   * - peak supply current, kit line
     - 0.358
     - 0.376
     - 0.390
     - 0.391
     - 0.342
     - at most 1.0
   * - peak supply current, document line
     - 0.361
     - 0.345
     - 0.391
     - 0.404
     - 0.369
     - at most 1.0 (stretch)
   * - steepest slope, kit line
     - 0.387
     - 0.295
     - 0.279
     - 0.249
     - 0.440
     - at most 1.0 (stretch)
   * - steepest slope, document line
     - 0.392
     - 0.293
     - 0.276
     - 0.282
     - 0.495
     -
   * - delay, kit line
     - 1.119
     - 1.182
     - 1.239
     - 1.391
     - 1.096
     - at most 1.0 (stretch)
   * - delay, document line
     - 1.141
     - 1.144
     - 1.240
     - 1.361
     - 1.201
     -
   * - power at 1 Gb/s, kit line
     - 0.288
     - 0.235
     - 0.218
     - 0.235
     - 0.482
     - at most 1.0 (stretch)
   * - power at 1 Gb/s, document line
     - 0.270
     - 0.241
     - 0.220
     - 0.223
     - 0.411
     -

The specification states the peak-current ratio on the document line as a
stretch row, and it states no slope, delay or power ratio there. The lane's
peak current is 0.34 to 0.40 of the chain's at every corner and on both lines,
and its steepest slope 0.25 to 0.50 of the chain's. The lane misses the
stretch delay ratio at every corner on both lines, by 10 to 39%, the most at
slow_1p08V_m40C. The power ratio is highest at the fast corner, where the
lane's static power is 150.5 uW of its 239.2 uW on the kit line. At the two
cooler slow corners the lane's static power falls to 9.6 and 4.3 uW, with
the currents of the operating points (section 7).

The figures on the document line are given below.

.. list-table:: Table 6. Lane and chain on the document line
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_25C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
   * - highest rate passed, Gb/s
     - 1.75
     - 1.375
     - 1.25
     - 1.125
     - 1.75
   * - eye at 1 Gb/s, worse edge, mV
     - 33.4
     - 41.9
     - 50.8
     - 62.0
     - 32.8
   * - lane delay at 1 Gb/s, ps (rise, fall)
     - 1142 (1142, 1029)
     - 1575 (1575, 1380)
     - 1773 (1773, 1542)
     - 1960 (1960, 1824)
     - 922 (922, 870)
   * - chain delay at 1 Gb/s, ps
     - 1001
     - 1376
     - 1430
     - 1440
     - 768
   * - lane peak supply current, mA
     - 0.821
     - 0.467
     - 0.535
     - 0.551
     - 1.267
   * - chain peak supply current, mA
     - 2.273
     - 1.353
     - 1.368
     - 1.362
     - 3.434
   * - lane steepest slope, mA/ns
     - 11.04
     - 4.21
     - 4.80
     - 5.57
     - 24.93
   * - chain steepest slope, mA/ns
     - 28.17
     - 14.35
     - 17.38
     - 19.72
     - 50.38
   * - lane power at 1 Gb/s, uW
     - 123.9
     - 83.3
     - 76.1
     - 77.8
     - 235.9
   * - chain power at 1 Gb/s, uW
     - 458.4
     - 345.1
     - 346.0
     - 348.8
     - 573.8
   * - lane static power, uW
     - 56.9
     - 23.9
     - 9.6
     - 4.3
     - 144.6

Current Mode Interconnect, section 2.7, gives 700 ps, 2.56 Gb/s and 146 uW
for its CMS-Fb lane on this line, and 1100 ps, 2.85 Gb/s and 655 uW for its
voltage-mode link, with its own process and sizes, designed for 2.65 Gb/s. The
lane here reaches 1.75 Gb/s at the typical and the fast corner, short of the
specification's stretch rate of 2.65 Gb/s.

Against the previous version of this document, from the run of commit
fade4d9 at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, the figures
below moved by more than 5%. Between the two runs the feedback inverter of
cms_otx_1 was widened to the size of the whole termination, two gain
inverters were added to cms_rx_1 between its amplifier and its output
inverter, and the holds before the pattern grew from 20 to 60 ns. The chain is
unchanged, and its figures agree to the digits given.

* The eye at 1 Gb/s fell from 60.0, 47.6 and 72.8 mV to 42.9, 28.2 and
  59.2 mV on the kit line (typical, slow_1p08V_125C and fast) and from 54.6,
  54.8 and 43.5 to 33.4, 41.9 and 32.8 mV on the document line. The wider
  feedback inverter ends the strong driver's overdrive pulse sooner, so the
  line carries less of it into each bit. The same cause moved the edges of
  Table 3 at the passing rates, the high edge at slow_1p08V_125C from 38.7 to
  24.0 mV and both edges at the fast corner from 54.2 and 51.3 to 36.7 and
  37.6 mV.
* The low edge at slow_1p08V_125C and 1.125 Gb/s rose from 38.1 to 42.3 mV,
  and the edges at the failing rates moved from 4.8 and -3.8 to 19.2 and
  39.5 mV (slow_1p08V_125C, 1.25 Gb/s) and from 14.5 and -3.5 to 8.7 and
  5.2 mV (fast, 2.5 Gb/s). No run separated a cause for these.
* The receiver step fell from 6.74, 12.89 and 4.69 mV to 0.439, 1.904 and
  0.146 mV, because the gain inverters amplify the step before the output
  inverter.
* The rate fell from 2.0 to 1.75 Gb/s at the typical corner on both lines and
  at the fast corner on the document line. With the step under 1 mV there,
  the rate is set by Y carrying every bit, and whether the smaller
  eye or the receiver's added stages make Y lose bits at 2.0 Gb/s was not
  separated.
* The document line's rate at slow_1p08V_125C rose from 1.0 to 1.375 Gb/s,
  where the previous run failed at 1.125 Gb/s on both the line eye and Y. The
  smaller step and the shorter overdrive were not separated as its cause.
* The lane's delay grew by 10 to 18% (914 to 1012, 1577 to 1787 and 548 to
  605 ps on the kit line, 1000 to 1142 and 779 to 922 ps on the document line
  at typical and fast), and the delay ratio by the same shares (1.011 to 1.119,
  1.044 to 1.182, 0.993 to 1.096, 0.999 to 1.141 and 1.015 to 1.201). The
  shorter overdrive and the receiver's two added stages both lie in its path,
  and no run separated them.
* The lane's peak supply current rose by 6 to 15% (0.773 to 0.826, 0.425 to
  0.489 and 1.226 to 1.309 mA on the kit line, 0.760 to 0.821, 0.443 to 0.467
  and 1.178 to 1.267 mA on the document line), and its ratio by the same
  shares (0.335 to 0.358, 0.327 to 0.376, 0.321 to 0.342, 0.334 to 0.361,
  0.327 to 0.345 and 0.343 to 0.369). No run separated the wider feedback
  inverter from the gain inverters as its cause.
* The steepest slope rose by 10% at slow_1p08V_125C and by 38 to 42% at
  typical and fast (7.83 to 11.06, 3.79 to 4.17 and 17.97 to 25.00 mA/ns on
  the kit line, 7.77 to 11.04, 3.82 to 4.21 and 18.12 to 24.93 mA/ns on the
  document line), and its ratio by the same shares (0.274 to 0.387, 0.268 to
  0.295, 0.317 to 0.440, 0.276 to 0.392, 0.266 to 0.293 and 0.360 to 0.495).
  Its cause was not separated either.
* The static power rose by 8 to 11% (52.4 to 57.4, 21.3 to 23.5 and 138.7 to
  150.5 uW on the kit line, 52.0 to 56.9, 21.5 to 23.9 and 134.3 to 144.6 uW on
  the document line). The operating points put the whole rise in the drivers'
  current (section 7), with the receiver's unchanged, and the drivers' only
  changed device is the feedback inverter, whose input sits at the line level
  near its threshold. The longer holds change only the window of the static
  power, and at these three corners the previous run's static power already
  agreed with its operating points to 0.2%.
* The lane's power at 1 Gb/s fell by 6.6% at slow_1p08V_125C and rose by 5.1%
  at the fast corner on the kit line (84.8 to 79.2 and 227.6 to 239.2 uW), and
  by 5.7% each way on the document line (88.3 to 83.3 and 223.2 to 235.9 uW),
  the power ratio by the same shares (0.251 to 0.235, 0.458 to 0.482, 0.256 to
  0.241 and 0.389 to 0.411). At the fast corner the rise is the static rise
  above. At slow_1p08V_125C the switched part, the power less the static
  power, fell by 11 to 12%, and no run separated the shorter overdrive from
  the gain inverters as its cause.

5 Eye diagrams
--------------

The diagrams below are drawn from the 1 Gb/s run of each bench by ``make
eyes`` after the signoff run, which calls ``python3 -m odrac.bench.eyeplot``
on each run's waveform table. The plot folds the 127 judged bits on a window
of two bits. The upper panel is the far end less the termination point, the
lower one is Y. The kit line is drawn at all five corners and the document
line at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. All eight are
drawn from the run of commit 111ca41.

.. figure:: link/eye_kit_typ.png

   Figure 1. Kit line, typ_1p20V_25C, 1 Gb/s

.. figure:: link/eye_kit_slow.png

   Figure 2. Kit line, slow_1p08V_125C, 1 Gb/s

.. figure:: link/eye_kit_slow25.png

   Figure 3. Kit line, slow_1p08V_25C, 1 Gb/s

.. figure:: link/eye_kit_slowm40.png

   Figure 4. Kit line, slow_1p08V_m40C, 1 Gb/s

.. figure:: link/eye_kit_fast.png

   Figure 5. Kit line, fast_1p32V_m40C, 1 Gb/s

.. figure:: link/eye_doc_typ.png

   Figure 6. Document line, typ_1p20V_25C, 1 Gb/s

.. figure:: link/eye_doc_slow.png

   Figure 7. Document line, slow_1p08V_125C, 1 Gb/s

.. figure:: link/eye_doc_fast.png

   Figure 8. Document line, fast_1p32V_m40C, 1 Gb/s

6 Reference chain
-----------------

The chain's segment length L' is the one at which a segment's wire delay
equals the delay of the buffer that drives it (Current Mode Interconnect,
section 1.2.1). The ``link`` bench finds it by bisection over length on a
chain of three extracted sg13g2_buf_8, each driving a segment of the length
under test, and measures the middle stage. The buffer delay runs from 50% at
the middle buffer's input to 50% at its output, the wire delay from there to
50% at the next buffer's input, each the mean of both edges. The length was
solved once at the typical corner and rounded to whole equal segments over
6 mm. That count is fixed in odrac/bench/chain.py and used at every corner
and on both lines, and the bench fails at the typical corner when its solve
rounds to another count. At the other corners the solve is only printed, and
where the wire of the whole 6 mm is still faster than one buffer the bench
skips it and writes "segment length not solved" in rates.txt. The next table
gives the solve at the five corners and a hand estimate.

.. list-table:: Table 7. Segment length of the chain on the kit line
   :header-rows: 1
   :widths: 40 20 20 20

   * - source
     - L', mm
     - delay at L', ps
     - segments over 6 mm
   * - simulation, typ_1p20V_25C
     - 3.722
     - 277.8 (buffer), 277.6 (wire)
     - 1.61, so 2
   * - simulation, slow_1p08V_125C
     - 3.756
     - 494.5 (buffer), 494.9 (wire)
     - 1.60
   * - simulation, slow_1p08V_25C
     - 5.070
     - 656.9 (buffer), 656.9 (wire)
     - 1.18
   * - simulation, slow_1p08V_m40C
     - not solved
     -
     -
   * - simulation, fast_1p32V_m40C
     - 3.699
     - 162.3 (buffer), 162.1 (wire)
     - 1.62
   * - hand estimate, typical
     - 4.94
     -
     - 1.21, so 1

The hand estimate (tests/test_bench_link.py) takes the wire's Elmore delay,
r L' (c L' / 2 + C_in), and the buffer delay from the kit's typical Liberty
at a load of c L' + C_in. Each buffer of a chain is driven by one like itself,
so its input slew is its own output transition at that load, found by
repeated lookup. The test holds the hand count within one of the chain's.
The Liberty delays are longer than the extracted buffer's, which moves the
hand estimate to a longer segment. With 3 mm segments the Liberty gives
336 ps, the mean of both edges at the buffer's own transition, where one
stage run at 3 mm (``chain.stage_delays`` on the netlists that ``signoff
sim`` extracted at the typical corner) gave 252 ps.

The segment is longer than the 1.38 mm of the design review's estimate
(finding B5), because the extracted buffer's delay into a segment, with the
input slew of a chain, is about 280 ps at the typical corner. The
slow_1p08V_125C and the fast solve would round to the same two segments, and
the slow_1p08V_25C solve would round to one. At slow_1p08V_m40C the solve was
skipped, and rates.txt holds the note "segment length not solved: the wire of
6 mm is still faster than the buffer, so the search has no upper bracket".
There the stage with 6 mm gave 776 ps in the buffer and 714 ps in the wire,
each the mean of both edges. At the cooler corners the buffer is slower and
the wire faster than at 125 C. At 3.1 mm, the first length inside the bounds
in both solves, the buffer takes 504 ps at slow_1p08V_25C against 451 ps at
slow_1p08V_125C, and the wire 258 ps against 346 ps. The chain keeps its two
segments at every corner.

7 Second computations
---------------------

Three figures are computed a second way in every run of both benches, and
the bench stops with an error when they disagree by more than the share
given. The static power is compared with VDD times the supply currents of the
three lane cells at operating points with A high and with A low, each cell on
its own supply. The chain's power is compared with the charge that it moves,
the rising edges of the judged pass times the capacitance of the line, the
load and the one driven buffer input (from the kit Liberty) times VDD
squared. The chain's delay is compared with the sum over its two stages of
the buffer delay in the kit Liberty of the corner and 0.38 R C of the segment
plus 0.69 R times the capacitance at its end, where the first buffer sees the
kit's middle slew and the second the first one's output transition, for the
worse edge. The bench prints it as vm_delay_hand_ps.

.. list-table:: Table 8. Second computations
   :header-rows: 1
   :widths: 28 12 12 12 12 12 8

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_25C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - share
   * - kit line, lane static power, transient, uW
     - 57.44
     - 23.52
     - 9.65
     - 4.27
     - 150.52
     -
   * - kit line, from operating points, uW
     - 57.43
     - 23.52
     - 9.65
     - 4.30
     - 150.51
     - 5%
   * - kit line, chain power at 1 Gb/s, uW
     - 433.1
     - 337.6
     - 350.5
     - 361.1
     - 496.4
     -
   * - kit line, from switched capacitance, uW
     - 408.2
     - 367.0
     - 367.0
     - 367.0
     - 449.1
     - 20%
   * - kit line, chain delay at 1 Gb/s, ps
     - 904.2
     - 1511.0
     - 1457.5
     - 1396.7
     - 552.0
     -
   * - kit line, from the Liberty and the RC of the segments, ps
     - 991.6
     - 1661.6
     - 1537.3
     - 1456.5
     - 611.8
     - 20%
   * - document line, lane static power, transient, uW
     - 56.92
     - 23.88
     - 9.65
     - 4.25
     - 144.60
     -
   * - document line, from operating points, uW
     - 56.92
     - 23.88
     - 9.65
     - 4.27
     - 144.59
     - 5%
   * - document line, chain power at 1 Gb/s, uW
     - 458.4
     - 345.1
     - 346.0
     - 348.8
     - 573.8
     -
   * - document line, from switched capacitance, uW
     - 442.5
     - 358.3
     - 358.3
     - 358.3
     - 535.7
     - 20%
   * - document line, chain delay at 1 Gb/s, ps
     - 1000.8
     - 1376.4
     - 1429.6
     - 1439.5
     - 768.0
     -
   * - document line, from the Liberty and the RC of the segments, ps
     - 1101.3
     - 1508.0
     - 1508.0
     - 1508.0
     - 846.2
     - 20%

The operating points give the receiver's supply current (29.7 uA at
typ_1p20V_25C, 13.2, 5.2 and 2.3 uA at the three slow corners from 125 C down
to -40 C and 72.5 uA at fast_1p32V_m40C on the kit line) and the two drivers'
(18.2, 8.6, 3.7, 1.7 and 41.6 uA), so most of the static power is the
termination's. On the kit line the chain draws 6% more than its switched
capacitance at the typical corner and 11% more at the fast corner, because
the hand estimate leaves out the buffers' own nodes and crossover current. At
the slow corners it draws 8% (125 C), 5% (25 C) and 2% (-40 C) less, because
an isolated bit does not swing the chain's far end to the rail. In the same
1 Gb/s runs its isolated 1 peaks at 0.763, 0.817 and 0.877 V and its isolated
0 bottoms at 0.153, 0.078 and 0.047 V of the 1.08 V supply, against 1.145 V
and 0.014 V of 1.2 V at the typical corner. The hand delay is 10% to 11% over
the simulated one at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, as
the kit Liberty gives sg13g2_buf_8 longer delays than its extracted netlist
shows (section 6). At the two cooler slow corners, where the hand figures read
the Liberty of 125 C, it is 4% to 6% over. The hand power there differs from
that of slow_1p08V_125C in no digit, because the line's capacitance does not
follow the temperature and the buffer's input capacitance is read from the
same Liberty.

The rate, the eye, the peak current and the slope have no second computation
on the extracted cells. Their code, and that of the lane's delay, which uses
the chain's, is held by the tests in tests/test_bench_link.py on made-up
waveforms with known answers. An eye of 26 mV centred on the termination
point, an eye at +28 and -2 mV, a closed eye and an open eye whose Y misses
one bit all fail at a 25 mV step. Unequal edges and unequal rails give the
worse one in both orders, and the slope on the 5 ps grid ignores two points
0.1 fs apart.

8 Misses
--------

The lane meets the specification's 1 Gb/s and its peak-current ratio at every
corner on the kit line, with nominal devices. Under the kit's mismatch models
some lanes make bit errors at 1 Gb/s at the slow corner. At slow_1p08V_m40C
the rate on the kit line is 1.0 Gb/s, exactly the specification's limit. The
lane passes 1.0 Gb/s there and fails at 1.125 Gb/s, the next rate that the
search runs. Both the line eye and Y fail at 1.125 Gb/s (section 3), so this
run does not show which of the two sets the rate. Two stretch rows miss and
are listed in signoff/pending. Their figures in this run are:

* data_rate_stretch, 1.75 Gb/s (typ_1p20V_25C), 1.125 Gb/s
  (slow_1p08V_125C), 1.25 Gb/s (slow_1p08V_25C), 1.0 Gb/s (slow_1p08V_m40C)
  and 2.25 Gb/s (fast_1p32V_m40C) on the kit line, and 1.75, 1.375, 1.25,
  1.125 and 1.75 Gb/s on the document line, against 2.65 Gb/s;
* delay_ratio, 1.119, 1.182, 1.239, 1.391 and 1.096 on the kit line in the
  same order, against at most 1.0.

The delay ratio misses the stretch limit at every corner, and on the
document line as well (1.141 to 1.361), where the specification states none.
On the document line every corner passes the 1 Gb/s of the doc_data_rate
stretch row, the least being 1.125 Gb/s at slow_1p08V_m40C. At the two cooler
slow corners the logic check of the same run also fails for Z of cms_wtx_1
and cms_otx_1, whose settled levels at Z miss the levels that
signoff/odrac.toml states for the logic check. These four rows are listed in
signoff/pending, and the link benches pass their rows there.

9 Run time
----------

The ten bench runs (two benches at five corners) run side by side under
``signoff run``. Each runs as many ngspice processes at once as it has cores
to run on, one single-threaded process in each run folder. One bench run at
one corner simulates nine PRBS7 lane runs (six in the first round of the
search, the 1 Gb/s run among them, and three in the second), the 1 Gb/s chain
run, the receiver step, the operating points and, in
``link``, the segment solve. The lowest rate, 0.5 Gb/s, is the longest run.
No planted fault re-runs the link benches (design review, finding B2).
doc/ci_budget.rst gives the times measured with two corners and with three:
the spec check took 425 s on 8 cores and 1607 s on 2 cores in the clean-clone
CI runs of commit 0c629fe. With five corners the spec check of the run of
commit 111ca41 took 1147 s, a time that doc/ci_budget.rst does not cover.

10 Not run
----------

The following was not run: a rate search of the chain, any run on a line
with the capacitance of the kit's OpenRCX rule (doc/line.rst), and wire
resistance inside the cells, because the extraction that signoff gives carries
capacitance only.
