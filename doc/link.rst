CMS-Fb link against the buffer chain
====================================

A CMS-Fb lane (cms_wtx_1 and cms_otx_1 on one line pin, 6 mm of line and
cms_rx_1 at the far end) is compared with a voltage-mode chain of
sg13g2_buf_8 buffers on the same line, driven by the same PRBS7 source. The
``link`` bench runs both on the kit line of doc/line.rst (the typical line at
typ_1p20V_25C, the slow line at slow_1p08V_125C and the fast line at
fast_1p32V_m40C), and ``link_doc`` runs both on the line of Current Mode
Interconnect, section 2.7, at the same three corners. Each is a Python
command (``python3 -m odrac.bench link`` and ``link_doc``) that ``signoff
run`` calls once for each corner on the netlists it extracts from the
layouts, the kit's sg13g2_buf_8 among them.

Every figure in this document comes from ``signoff run signoff/odrac.toml``
in the ``make`` of the dense-cells work, commit fade4d9, at all three corners,
unless the text names another run.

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

2 Conditions
------------

The conditions below hold for every run of both benches.

.. list-table:: Table 2. Conditions
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - line
     - 6 mm in 60 RLC sections, the corner's kit line in ``link`` and 244 ohm,
       1.5 nH and 201 fF per mm at every corner in ``link_doc``
   * - pattern
     - PRBS7 (x^7 + x^6 + 1 from the all-ones state), two passes of 127 bits,
       the second judged, then the last level held for at least 4 ns and two
       more bits
   * - source
     - moves between 0 and VDD at the slope of the kit's middle input slew
       (0.3294 ns from 20% to 80%, so 0.549 ns rail to rail) and turns back
       where a bit is shorter than that
   * - time step
     - at most 5 ps, in every transient
   * - figure rate
     - 1 Gb/s, with A held low 2 ns, high 20 ns and low 20 ns before the
       pattern
   * - windows
     - the second pass for the eye, delay, peak current, slope and power, and
       the last 2 ns of each 20 ns hold for the static power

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
     - 2.0
     - 6.74
     - 36.3
     - 32.4
     - 118.6
     - pass
   * - typ_1p20V_25C
     - 2.25
     - 6.74
     - -8.3
     - -9.6
     - -1077.8
     - fail
   * - slow_1p08V_125C
     - 1.125
     - 12.89
     - 38.7
     - 38.1
     - 107.9
     - pass
   * - slow_1p08V_125C
     - 1.25
     - 12.89
     - 4.8
     - -3.8
     - -950.8
     - fail
   * - fast_1p32V_m40C
     - 2.25
     - 4.69
     - 54.2
     - 51.3
     - 132.0
     - pass
   * - fast_1p32V_m40C
     - 2.5
     - 4.69
     - 14.5
     - -3.5
     - -1150.0
     - fail

The Y margin is the least distance of a bit of Y inside its 10% band at Y's
best instant, and it is negative when a bit misses. At the typical corner the
line eye closes and Y fails at the same rate. At the slow corner the lowest 1
at 1.25 Gb/s lies only 4.8 mV above the termination point, less than the
receiver step, and the highest 0 lies 3.8 mV above it. Y misses bits at the
same rate, so this run does not show whether the line eye or the receiver
following the line sets the rate there. At the fast corner the highest 0 at
2.5 Gb/s lies above the termination point, and Y misses bits at the same
rate.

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
   :widths: 22 13 13 13 13 13 13

   * - figure
     - lane, typ
     - chain, typ
     - lane, slow
     - chain, slow
     - lane, fast
     - chain, fast
   * - highest rate passed, Gb/s
     - 2.0
     -
     - 1.125
     -
     - 2.25
     -
   * - eye at 1 Gb/s, worse edge, mV
     - 60.0
     -
     - 47.6
     -
     - 72.8
     -
   * - termination point, V
     - 0.621
     -
     - 0.561
     -
     - 0.685
     -
   * - delay at 1 Gb/s, ps (rise, fall)
     - 914 (914, 852)
     - 904
     - 1577 (1577, 1466)
     - 1511
     - 548 (548, 533)
     - 552
   * - peak supply current, mA
     - 0.773
     - 2.307
     - 0.425
     - 1.300
     - 1.226
     - 3.824
   * - steepest slope, mA/ns
     - 7.83
     - 28.57
     - 3.79
     - 14.14
     - 17.97
     - 56.75
   * - power at 1 Gb/s, uW
     - 126.0
     - 433.1
     - 84.8
     - 337.6
     - 227.6
     - 496.4
   * - static power, uW
     - 52.4
     -
     - 21.3
     -
     - 138.7
     -

The ratios of the lane over the chain, which the specification limits, are
given in the next table for both lines.

.. list-table:: Table 5. Lane over chain
   :header-rows: 1
   :widths: 20 10 10 10 12 12 12 14

   * - ratio
     - kit, typ
     - kit, slow
     - kit, fast
     - document, typ
     - document, slow
     - document, fast
     - specification
   * - peak supply current
     - 0.335
     - 0.327
     - 0.321
     - 0.334
     - 0.327
     - 0.343
     - at most 1.0
   * - steepest slope
     - 0.274
     - 0.268
     - 0.317
     - 0.276
     - 0.266
     - 0.360
     - at most 1.0 (stretch)
   * - delay
     - 1.011
     - 1.044
     - 0.993
     - 0.999
     - 1.097
     - 1.015
     - at most 1.0 (stretch)
   * - power at 1 Gb/s
     - 0.291
     - 0.251
     - 0.458
     - 0.271
     - 0.256
     - 0.389
     - at most 1.0 (stretch)

The lane's peak current is about a third of the chain's at every corner and
on both lines, and its steepest slope 0.27 to 0.36 of the chain's. The delays
are close, because the chain has only two buffers over 6 mm (section 6). The
lane misses the stretch delay ratio at four of the six points. It meets it at
the fast corner on the kit line and at the typical corner on the document
line. The power ratio is highest at the fast corner, where the lane's static
power is 138.7 uW of its 227.6 uW on the kit line.

The figures on the document line are given below.

.. list-table:: Table 6. Lane and chain on the document line
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - figure
     - lane, typ
     - chain, typ
     - lane, slow
     - chain, slow
     - lane, fast
     - chain, fast
   * - highest rate passed, Gb/s
     - 2.0
     -
     - 1.0
     -
     - 2.0
     -
   * - eye at 1 Gb/s, worse edge, mV
     - 54.6
     -
     - 54.8
     -
     - 43.5
     -
   * - delay at 1 Gb/s, ps (rise, fall)
     - 1000 (1000, 935)
     - 1001
     - 1510 (1510, 1471)
     - 1376
     - 779 (779, 759)
     - 768
   * - peak supply current, mA
     - 0.760
     - 2.273
     - 0.443
     - 1.353
     - 1.178
     - 3.434
   * - steepest slope, mA/ns
     - 7.77
     - 28.17
     - 3.82
     - 14.35
     - 18.12
     - 50.38
   * - power at 1 Gb/s, uW
     - 124.3
     - 458.4
     - 88.3
     - 345.1
     - 223.2
     - 573.8
   * - static power, uW
     - 52.0
     -
     - 21.5
     -
     - 134.3
     -

Current Mode Interconnect, section 2.7, gives 700 ps, 2.56 Gb/s and 146 uW
for its CMS-Fb lane on this line, and 1100 ps, 2.85 Gb/s and 655 uW for its
voltage-mode link, with its own process and sizes, designed for 2.65 Gb/s. The
lane here reaches 2.0 Gb/s at the typical and the fast corner, short of the
specification's stretch rate of 2.65 Gb/s.

Against the previous version of this document the figures below moved by more
than 5%. Between its runs and this one cms_wtx_1 and cms_otx_1 were redrawn
dense (CMS-Fb drivers, section 7). cms_rx_1 and the chain are unchanged, and
the chain's figures agree to the digits given, except its steepest slope on
the document line at the fast corner (50.39 against 50.38 mA/ns). The eye at 1
Gb/s fell by 6 to 7% on the kit line (64.8 to 60.0, 50.5 to 47.6 and 78.1 to
72.8 mV at typical, slow and fast) and by 10 to 13% on the document line (62.6
to 54.6, 60.6 to 54.8 and 49.8 to 43.5 mV). The likely cause is the weak
driver's narrower fingers, which make its settled swing about 6% smaller in
the schematic study (CMS-Fb drivers, section 3.1). That matches the loss on
the kit line but not the whole loss on the document line, and no run separated
the swing from the new output PMOS and lighter wiring of cms_otx_1. The same
cause is the likely one for the edges of Table 3 at the passing rates, which
fell from 42.5 and 42.5 to 38.7 and 38.1 mV (slow) and from 57.1 and 54.9 to
54.2 and 51.3 mV (fast), and for the document line's slow rate, which fell
from 1.125 to 1.0 Gb/s because both its line eye and Y now fail at 1.125 Gb/s.
The edges at the failing rates moved as well, from -14.1 and -18.7 to -8.3 and
-9.6 mV (typical), from 29.5 and 19.0 to 4.8 and -3.8 mV (slow) and from 16.1
and -10.3 to 14.5 and -3.5 mV (fast), and the slow corner's Y margin at 1.25
Gb/s went from -284.2 to -950.8 mV. These belong to closed eyes, and no run
separated a cause for them beyond the redrawn drivers. The lane's power at 1
Gb/s fell by 7.0% (typical) and 9.1% (slow) on the kit line and by 6.9% and
9.4% on the document line, and the power ratio by about the same shares (0.313
to 0.291, 0.276 to 0.251, 0.291 to 0.271 and 0.283 to 0.256). The static power
moved by less than 2%, so the fall lies in the switched part, which fell by 9
to 12% at every point. That is close to the 11 to 13% by which the Liberty
energy of the two drivers fell with their narrower devices and lighter wiring
(CMS-Fb drivers, section 10), the likely cause. The steepest slope at the slow
corner fell by 8% on both lines (4.13 to 3.79 and 4.17 to 3.82 mA/ns, with
ratios 0.292 to 0.268 and 0.291 to 0.266), while at the other corners it rose
by 2 to 4%. No run separated which part of the redrawn drivers sets it, so its
cause is not known beyond the redraw.

5 Eye diagrams
--------------

The diagrams below are drawn from the 1 Gb/s run of each bench by ``make
eyes`` after the signoff run, which calls ``python3 -m odrac.bench.eyeplot``
on each run's waveform table. The plot folds the 127 judged bits on a window
of two bits. The upper panel is the far end less the termination point, the
lower one is Y. All six are drawn from the run of commit fade4d9.

.. figure:: link/eye_kit_typ.png

   Figure 1. Kit line, typ_1p20V_25C, 1 Gb/s

.. figure:: link/eye_kit_slow.png

   Figure 2. Kit line, slow_1p08V_125C, 1 Gb/s

.. figure:: link/eye_kit_fast.png

   Figure 3. Kit line, fast_1p32V_m40C, 1 Gb/s

.. figure:: link/eye_doc_typ.png

   Figure 4. Document line, typ_1p20V_25C, 1 Gb/s

.. figure:: link/eye_doc_slow.png

   Figure 5. Document line, slow_1p08V_125C, 1 Gb/s

.. figure:: link/eye_doc_fast.png

   Figure 6. Document line, fast_1p32V_m40C, 1 Gb/s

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
rounds to another count. The next table gives the solve at the three corners
and a hand estimate.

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
input slew of a chain, is about 280 ps at the typical corner. The slow and
the fast solve would round to the same two segments.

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
   :widths: 23 11 11 11 11 11 11 11

   * - figure
     - kit, typ
     - kit, slow
     - kit, fast
     - document, typ
     - document, slow
     - document, fast
     - share
   * - lane static power, transient, uW
     - 52.42
     - 21.28
     - 138.75
     - 52.03
     - 21.53
     - 134.28
     -
   * - from operating points, uW
     - 52.42
     - 21.29
     - 138.74
     - 52.02
     - 21.57
     - 134.27
     - 5%
   * - chain power at 1 Gb/s, uW
     - 433.1
     - 337.6
     - 496.4
     - 458.4
     - 345.1
     - 573.8
     -
   * - from switched capacitance, uW
     - 408.2
     - 367.0
     - 449.1
     - 442.5
     - 358.3
     - 535.7
     - 20%
   * - chain delay at 1 Gb/s, ps
     - 904.2
     - 1511.0
     - 552.0
     - 1000.8
     - 1376.4
     - 768.0
     -
   * - from the Liberty and the RC of the segments, ps
     - 991.6
     - 1661.6
     - 611.8
     - 1101.3
     - 1508.0
     - 846.2
     - 20%

The operating points give the receiver's supply current (29.7 uA typical,
13.2 uA slow and 72.5 uA fast on the kit line) and the two drivers' (14.0,
6.5 and 32.6 uA), so most of the static power is the termination's. On the
kit line the chain draws 6% more than its switched capacitance at the typical
corner and 11% more at the fast corner, because the hand estimate leaves out
the buffers' own nodes and crossover current. At the slow corner it draws 8%
less, because an isolated bit no longer swings the chain's far end to the
rail. In the same 1 Gb/s run its isolated 1 peaks at 0.763 V and its isolated
0 bottoms at 0.153 V of the 1.08 V supply, against 1.145 V and 0.014 V of
1.2 V at the typical corner. The hand delay is 10% to 11% over the simulated
one at every point, as the kit Liberty gives sg13g2_buf_8 longer delays than
its extracted netlist shows (section 6).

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

The lane meets the specification's 1 Gb/s and its peak-current ratio at
every corner on the kit line, so no case misses the reference's peak supply
current or the rate. Two stretch rows miss and are listed in signoff/pending
with their figures:

* data_rate_stretch, 2.0 Gb/s (typical), 1.125 Gb/s (slow) and 2.25 Gb/s
  (fast) on the kit line, and 2.0, 1.0 and 2.0 Gb/s on the document line,
  against 2.65 Gb/s;
* delay_ratio, 1.011 (typical) and 1.044 (slow) on the kit line and 1.097
  (slow) and 1.015 (fast) on the document line, against at most 1.0.

The delay ratio meets the stretch limit at the fast corner on the kit line
(0.993) and at the typical corner on the document line (0.999). On the
document line the slow corner passes 1.0 Gb/s, exactly the limit of the
doc_data_rate stretch row, and fails at 1.125 Gb/s.

The slow-corner rate on the kit line is 12.5% over the specification's limit.
At 1.25 Gb/s the line eye and Y both fail (section 3), so this run does not
show which of the two sets the rate. The search's step there is
0.125 Gb/s, and an earlier form of the search with finer steps (commit
28ca084), with the drivers before the dense redraw, found 1.1875 Gb/s.

9 Run time
----------

The six bench runs (two benches at three corners) run side by side under
``signoff run``. Each runs as many ngspice processes at once as it has cores
to run on, one single-threaded process in each run folder. One bench run at
one corner simulates nine PRBS7 lane runs (six in the first round of the
search, the 1 Gb/s run among them, and three in the second), the 1 Gb/s chain
run, the receiver step, the operating points and, in
``link``, the segment solve. The lowest rate, 0.5 Gb/s, is the longest run.
No planted fault re-runs the link benches (design review, finding B2).
doc/ci_budget.rst gives the times measured with two corners and with three:
the spec check took 425 s on 8 cores and 1607 s on 2 cores in the clean-clone
CI runs of commit 0c629fe.

10 Not run
----------

The following was not run: mismatch or Monte Carlo of the termination and
the feedback inverter, a rate search of the chain, any run on a line with the
capacitance of the kit's OpenRCX rule (doc/line.rst), and wire resistance
inside the cells, because the extraction that signoff gives carries
capacitance only.
