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
corner, the typical line at typ_1p20V_25C, the slow line at slow_1p08V_125C,
the same slow line with its resistance taken to 25 C and -40 C at
slow_1p08V_25C and slow_1p08V_m40C, and the fast line at fast_1p32V_m40C. The
link benches, which measure the receiver step with the code of ``rx``, are
described in doc/link.rst.

Tables 1 and 2 come from ``signoff run signoff/odrac.toml`` of commit 111ca41
at all five corners, and Table 3 was computed on the netlists of that run
(section 3). Table 4 and section 5 keep the runs that they cite, those of
commits 326012a and 0c629fe, whose cells are older than those of commit
111ca41, and section 4 adds the faults check of the run of commit 111ca41.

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
   :widths: 25 13 13 13 13 13 10

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_25C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - specification
   * - step up, mV
     - 0.439
     - 1.904
     - 7.617
     - 24.023
     - 0.146
     -
   * - step down, mV
     - 0.439
     - 1.904
     - 7.324
     - 23.438
     - 0.146
     -
   * - step_mv, the worse, mV
     - 0.439
     - 1.904
     - 7.617
     - 24.023
     - 0.146
     - at most 30

Each figure is the upper end of the last interval of its bisection. From
300 mV the bisection halves 11 times before the interval is 0.25 mV or less,
so the interval is 0.146 mV wide and the least step lies at most that much
under the figure. At fast_1p32V_m40C the figure, 0.146 mV, is the least step
that the bisection tests, so the step there is given as an upper bound only.

The two gain inverters between the amplifier and the output inverter of
cms_rx_1 (commit 111ca41) brought the step under 1 mV at the typical and the
fast corner. Before them the run of commit 0c629fe gave 6.74 mV (typical),
12.89 mV (slow_1p08V_125C) and 4.69 mV (fast). The step grows as the
transistors cool at 1.08 V, and at slow_1p08V_m40C it is 24.0 mV, the nearest
of the five to the limit of 30 mV. The schematic-level study of doc/drivers.rst
section 4 was made on the receiver without the gain inverters, so its figures
are not compared with these.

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
   :widths: 25 13 13 13 13 13 10

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_25C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - specification
   * - line
     - kit typical
     - kit slow
     - kit slow at 25 C
     - kit slow at -40 C
     - kit fast
     -
   * - weak_mv, weak driver alone, mV
     - 130.13
     - 120.68
     - 88.82
     - 67.36
     - 156.09
     - 60 to 250
   * - both drivers, mV
     - 130.13
     - 120.68
     - 88.82
     - 67.36
     - 156.09
     -
   * - settled_ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - at most 1.25
   * - drift_mv, mV
     - 0.000
     - 0.001
     - 0.001
     - 0.001
     - 0.000
     -

The swing falls as the slow transistors cool, because the weak driver's
current falls faster than R_L of the termination rises (Table 3), and at
slow_1p08V_m40C it is 67.36 mV, 7.4 mV over the specification's 60 mV. The
typical, slow_1p08V_125C and fast figures are 5.6 to 6.3% under those of the
runs of commits 326012a and 0c629fe that this document gave before (138.36,
128.76 and 165.32 mV). Those runs held the weak driver of the first drawing,
and the dense redraw of commit fade4d9 narrowed its fingers, which costs 6% of
the swing in the schematic study (doc/drivers.rst, section 3.1). R_L is
unchanged and the weak current fell (Table 3), as that cause requires.

3 Swing from the operating point
--------------------------------

The settled swing is the weak driver's static current times R_L of the
termination (Current Mode Interconnect, section 1.7.3). ``python3 -m
odrac.bench swing_static`` computes it a second way, from ngspice operating
points of the weak lane on the same line. The current through the line is
read at either level of A, and R_L is the change of the termination point of
a replica cms_rx_1 under a test current of plus and minus 1 uA. The next table
gives this computation on the netlists that the signoff run of commit 111ca41
extracted for its swing bench, at each corner with the environment that
signoff gave that bench.

.. list-table:: Table 3. Swing from the operating point against the transient
   :header-rows: 1
   :widths: 30 13 13 13 13 13 8

   * - quantity
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_25C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - unit
   * - weak current, A high
     - 20.62
     - 9.69
     - 4.04
     - 1.76
     - 47.86
     - uA
   * - weak current, A low
     - 24.22
     - 11.64
     - 5.19
     - 2.42
     - 54.54
     - uA
   * - R_L of the termination
     - 2.93
     - 5.77
     - 9.97
     - 16.94
     - 1.53
     - kohm
   * - both currents times R_L
     - 131.38
     - 123.07
     - 92.02
     - 70.66
     - 156.67
     - mV
   * - far-end levels of the same operating points
     - 130.13
     - 120.68
     - 88.83
     - 67.37
     - 156.09
     - mV
   * - weak_mv from the transient (Table 2)
     - 130.13
     - 120.68
     - 88.82
     - 67.36
     - 156.09
     - mV

The product of current and R_L is 1.0% (typical), 2.0% (slow_1p08V_125C),
3.6% (slow_1p08V_25C), 4.9% (slow_1p08V_m40C) and 0.4% (fast) above the
transient swing, because R_L is a small-signal value and the termination is
less steep over the half swing on either side of its point.
tests/test_bench_swing.py runs both computations on the schematics at the
typical corner and holds them within 15% of each other, and holds the
transient to the operating points' far-end levels within 1%. Against the runs
that this table gave before, the weak currents fell by 4.5 to 7.6% at the three
corners that both runs hold (22.24, 10.49 and 51.38 uA to 20.62, 9.69 and
47.86 uA with A high, 25.50, 12.32 and 57.13 uA to 24.22, 11.64 and 54.54 uA
with A low) and their product with R_L by 5.6 to 6.5%, for the reason given
under Table 2.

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
below. That of feedback_cut fell at slow_1p08V_125C, so the fast corner was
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

The patches were made again for the cells of commit 111ca41, and the faults
check of its signoff run ran each at the five corners and caught both. It
reports only the
worst value of each row and the range of the five, so these figures are given
here and not in Table 4. termination_cut gave a worst weak_mv of 711.7 mV at
fast_1p32V_m40C, with the five values between 191.2 and 711.7 mV and four of
them over the limit. At slow_1p08V_m40C the unterminated lane stayed under
250 mV (191.2 mV, from the fault's own run folder under
build/signoff/odrac/faults). Without the termination the swing is set by the
weak driver's diode-connected devices alone, which stop the line near Vtn and
VDD - Vtp, and with slow transistors at 1.08 V and -40 C those two lie only
that far apart. feedback_cut gave a worst
settled_ratio of 5.836 at slow_1p08V_m40C, with the five values between 2.605
and 5.836, all over the limit.

5 Run time
----------

On commit 326012a the two benches at its two corners took 25.6 s run alone
with ``signoff run signoff/odrac.toml --only spec`` on 8 cores and 34.6 s
pinned to 2 cores. In the CI run of that commit, with the other checks beside them,
the four runs took 12 to 28 s (rx) and 26 to 33 s (swing).
The four faults together took 63.2 s alone on 8 cores and 163.2 s on 2 cores.
doc/ci_budget.rst has these beside their budgets.
