Receiver and swing benches
==========================

Two benches measure what the specification asks of the receiver and of the
line level that the drivers hold. ``rx`` finds the least step at the input of
cms_rx_1 that brings its output to the rail in time, and ``swing`` measures
the settled line swing at the far end of the 6 mm kit line, first with
cms_wtx_1 alone and then with cms_otx_1 beside it. Both are Python commands
(``python3 -m odrac.bench rx`` and ``python3 -m odrac.bench swing``) that
``signoff run`` calls once for each corner on the netlists that it has
extracted from the layouts. The line is the one of doc/line.rst for the
corner, the typical line at typ_1p20V_25C, the slow line at slow_1p08V_125C
and the fast line at fast_1p32V_m40C. The link benches, which measure the
receiver step with the code of ``rx``, are described in doc/link.rst.

The figures in this document come from ``signoff run signoff/odrac.toml``.
Those at typ_1p20V_25C and slow_1p08V_125C are from the clean-clone CI run of
commit 326012a, whose cells are those of commit cc7d2ac, and those at
fast_1p32V_m40C are from the clean-clone CI run of commit 0c629fe. A table that
gives all three corners therefore holds figures of both runs. The benches of
the run of commit 0c629fe printed the same typical and slow figures, to the
digits given here.

1 Receiver step
---------------

A replica of cms_rx_1 with its input open gives the termination point. Two
more receivers have their input forced by a source to the termination point,
and at 0.5 ns one input steps up and the other down by the step under test,
with a 10 ps edge. Each output Y carries 5 fF. The step is held for 500 ps,
and a direction resolves the step when Y comes within 10% of the rail of that
direction inside this window (at least 0.9 VDD for a step up, at most
0.1 VDD for a step down). The greatest and least value of Y in the window
decide it, so no measure can miss.

The least step is found by bisection in each direction between 0 and 300 mV
down to 0.25 mV, with both directions simulated in one run. The bounds are
simulated first: a step of 0 mV that resolves, or a step of 300 mV that does
not, stops the bench with an error, because the search then has no bracket.
The bench prints the worse of the two directions as step_mv, and both
directions beside it. The results are given below.

.. list-table:: Table 1. Least step resolved inside 500 ps
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - specification
   * - step up, mV
     - 6.30
     - 12.89
     - 4.10
     -
   * - step down, mV
     - 6.74
     - 12.89
     - 4.69
     -
   * - step_mv, the worse, mV
     - 6.74
     - 12.89
     - 4.69
     - at most 30

The schematic-level study of doc/drivers.rst section 4 found 10 mV (typical)
and 15 mV (slow) on its grid of 5 mV, which agrees with these figures. That
section gives no figure at the fast corner.

2 Line swing
------------

The swing bench drives A low at 2 ns and high again 150 ns later, with ramps of
0.33 ns, into two lanes. One lane has cms_wtx_1 alone, the other cms_wtx_1 and
cms_otx_1 on the same A and line pin, and both drive the 6 mm line into
cms_rx_1 with 5 fF on Y. The far-end voltage is read at the end of each hold,
and its difference is the settled peak-to-peak swing. settled_ratio is the
swing of the lane with both drivers over that of the weak driver alone, so it
is near 1 when the strong driver releases the line. The bench also prints the
largest change of any of the four levels over the last 20 ns of its hold
(drift_mv), which shows whether the levels had settled. The results are listed
below.

.. list-table:: Table 2. Settled swing at the receiver end of the 6 mm line
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - specification
   * - line
     - kit typical
     - kit slow
     - kit fast
     -
   * - weak_mv, weak driver alone, mV
     - 138.36
     - 128.76
     - 165.32
     - 60 to 250
   * - both drivers, mV
     - 138.36
     - 128.77
     - 165.32
     -
   * - settled_ratio
     - 1.000
     - 1.000
     - 1.000
     - at most 1.25
   * - drift_mv, mV
     - 0.000
     - 0.001
     - 0.000
     -

3 Swing from the operating point
--------------------------------

The settled swing is the weak driver's static current times R_L of the
termination (Current Mode Interconnect, section 1.7.3). ``python3 -m
odrac.bench swing_static`` computes it a second way, from ngspice operating
points of the weak lane on the same line. The current through the line is
read at either level of A, and R_L is the change of the termination point of
a replica cms_rx_1 under a test current of plus and minus 1 uA. The next table
gives this computation on the netlists that ``signoff sim signoff/odrac.toml
swing`` extracted from the same layouts. The fast column was computed on the
netlists of a sign-off run of the tree of commit 0c629fe, with the environment
that signoff gave the swing bench at that corner.

.. list-table:: Table 3. Swing from the operating point against the transient
   :header-rows: 1
   :widths: 40 16 16 16 12

   * - quantity
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - unit
   * - weak current, A high
     - 22.24
     - 10.49
     - 51.38
     - uA
   * - weak current, A low
     - 25.50
     - 12.32
     - 57.13
     - uA
   * - R_L of the termination
     - 2.93
     - 5.77
     - 1.53
     - kohm
   * - both currents times R_L
     - 139.88
     - 131.65
     - 166.02
     - mV
   * - far-end levels of the same operating points
     - 138.36
     - 128.77
     - 165.32
     - mV
   * - weak_mv from the transient (Table 2)
     - 138.36
     - 128.76
     - 165.32
     - mV

The product of current and R_L is 1.1% (typical), 2.2% (slow) and 0.4%
(fast) above the transient swing, because R_L is a small-signal value and the termination is
less steep over a swing of about 65 mV each way. tests/test_bench_swing.py
runs both computations on the schematics at the typical corner and holds them
within 15% of each other, and holds the transient to the operating points'
far-end levels within 1%.

4 Planted faults
----------------

Two planted faults must make the swing bench fail. Each is a patch under
tests/faults/ that signoff applies to a copy of the project, whose layout is
then remade without a new characterisation, and signoff then runs only the
named row, at every corner. The next table gives the figures of each faulty
copy. The typical and slow columns are from the CI run of commit 326012a,
when the faults were run at those two corners only. In the run of commit
0c629fe each fault ran at all three corners, but the faults check reports only
the worst value of the row with its corner and the range of the three values.
The worst value of termination_cut fell at the fast corner and is given
below. That of feedback_cut fell at the slow corner, so the fast corner was
given no figure for it. Its three values lay between 2.513 and 2.835, all
above the limit.

.. list-table:: Table 4. Swing bench on the faulty copies
   :header-rows: 1
   :widths: 20 22 15 15 15 13

   * - fault
     - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - fast_1p32V_m40C
     - limit
   * - termination_cut
     - weak_mv, mV
     - 579.5
     - 495.7
     - 720.8
     - at most 250
   * - feedback_cut
     - settled_ratio
     - 2.784
     - 2.835
     -
     - at most 1.25

termination_cut removes the strap between the input and the output of the
termination inverter of cms_rx_1, so the line is unterminated and the weak
driver pulls it close to its own limits. The levels then still creep by 5.8
and 7.2 mV over the last 20 ns of each hold, which does not change the
verdict. feedback_cut ties the input of the feedback inverter of cms_otx_1 to
VSS, so the strong PMOS stays on while A is high and the high level of the
lane with both drivers rises by 247 mV (typical) and 236 mV (slow). The weak
lane is unchanged. The creep and the rise are figures of the run of 326012a.
Both faults are caught by the rows named in signoff/odrac.toml,
spec:line_swing_max and spec:settled_swing, in both runs.

5 Run time
----------

On commit 326012a the two benches at its two corners took 25.6 s run alone
with ``signoff run signoff/odrac.toml --only spec`` on 8 cores and 34.6 s
pinned to 2 cores. In the CI run of that commit, with the other checks beside them,
the four runs took 12 to 28 s (rx) and 26 to 33 s (swing).
The four faults together took 63.2 s alone on 8 cores and 163.2 s on 2 cores.
doc/ci_budget.rst has these beside their budgets.
