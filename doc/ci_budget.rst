CI budget
=========

A CI run installs the project, runs the unit tests, builds every view and runs
``signoff run`` whole on signoff/odrac.toml and on signoff/primitives.toml.
Every stage writes its time to build/ci_times.txt, which CI prints. The
specification allows 60 minutes for a run and the machine allows 120.

1 Stages
--------

The next table sets the budget of each stage, from section 10 of the plan as
its third review left it, beside the times measured on the library as it
stands: tap_1, fill_1, dly2_1, cms_rx_1, cms_wtx_1, cms_otx_1 and dlyp4_1 with
their Liberty at three corners, the 16-bit link block and the 48 primitive
instances, with the rx, swing, link and link_doc benches at three corners and
four planted faults in the signoff run. The columns for commit 0c629fe are
the clean-clone runs of ``.ci/run`` on that commit, on 8 cores and pinned to
2 cores with ``taskset -c 0,1``, one after the other on the same machine. The
columns for commit 1d3a8a0 are the same runs with two corners, before the
fast corner was added. The benches and the faults run inside ``signoff run``,
and their lines give the times of the spec and faults checks that
build/ci_times.txt takes from the run's report.json.

.. list-table::
   :header-rows: 1
   :widths: 26 9 9 9 9 9 9 20

   * - stage
     - budget, 8 cores
     - 1d3a8a0, 8 cores
     - 0c629fe, 8 cores
     - budget, 2 cores
     - 1d3a8a0, 2 cores
     - 0c629fe, 2 cores
     - note
   * - install (apt, venv)
     - 4 min
     - 26 s
     - 24 s
     - 4 min
     - 35 s
     - 23 s
     - the venv is built from requirements.txt
   * - unit tests
     - 2 min
     - 56 s
     - 60 s
     - 3 min
     - 69 s
     - 54 s
     - pytest, one process
   * - layout, LEF, pin access and Magic ports
     - 1 min
     - 10 s
     - 11 s
     - 2 min
     - 9 s
     - 12 s
     - seven cells, three of them routed on the grid; the Magic stage is new
       and took 3 s on 8 cores
   * - extraction and characterisation
     - 6 min
     - 113 s
     - 133 s
     - 15 min
     - 414 s
     - 479 s
     - 54 ngspice runs at three corners, 36 at two
   * - block flow
     - 4 min
     - 6 s
     - 7 s
     - 6 min
     - 8 s
     - 6 s
     - row values, OpenROAD, stream and report
   * - signoff run, every check
     - 33 min
     - 393 s
     - 475 s
     - 81 min
     - 1511 s
     - 1763 s
     - the whole ``signoff run signoff/odrac.toml``, checks side by side
   * - signoff spec benches
     - 15 min
     - 351 s
     - 425 s
     - 35 min
     - 1414 s
     - 1607 s
     - within the line above: rx, swing, link and link_doc
   * - signoff faults
     - 3 min
     - 42 s
     - 49 s
     - 8 min
     - 97 s
     - 155 s
     - within the signoff run: dlyp4_swap, dly2_half_arc, termination_cut and
       feedback_cut
   * - primitive instances
     - in the signoff run
     - 13 s
     - 10 s
     - in the signoff run
     - 19 s
     - 22 s
     - 48 layouts, then ``signoff run signoff/primitives.toml``
   * - total
     - 50 min
     - 617 s
     - 724 s
     - 111 min
     - 2065 s
     - 2361 s
     -

The two cooler slow corners (slow_1p08V_25C and slow_1p08V_m40C) add the four
benches and the logic check at two more corners. The clean-clone run of
``.ci/run`` on commit b7ee58d took 1390 s on 8 cores by its stage times, of
which the signoff run took 1122 s, with spec at 1030 s, arcs at 763 s and
logic at 743 s side by side. The run pinned to 2 cores was not made. Scaled by
the ratio of the two runs of commit 0c629fe (2361 s against 724 s) it would
take about 75 minutes, which is over the specification's 60 minutes and
inside the machine's 120.

The budget of the signoff run is the sum of the plan's budgets for the drawn
checks, for logic, liberty and arcs, for the spec benches and for the faults
(7, 8, 15 and 3 minutes on 8 cores, 18, 20, 35 and 8 on 2 cores), because
signoff runs them side by side in one command. Inside the run of commit
0c629fe on 8 cores the longest drawn checks, abutment and routed, took 118 s
and 107 s, logic 131 s and arcs 194 s, each beside the benches.

The link benches take most of the spec check, and their rate search was cut
four times, as section 10 of the plan asks for a sweep over its budget. The
table below gives each form of the search with the time of spec in the
clean-clone CI runs of its commit.

=========  ================================================  ==========  ===========  ===========
commit     rounds of the rate search                         step, Gb/s  spec, 8      spec, 2
=========  ================================================  ==========  ===========  ===========
bf16887    9 rates side by side, then 1, 1 and 1             0.0625      537 s        not run
58fc409    9 rates side by side, then 3                      0.125       430 s        1530 s
098749a    9 rates side by side, then 1 and 1                0.125       567 s        not run
28ca084    6 rates (1 Gb/s among them), then 3 and 1         0.125       430 s        1530 s
1d3a8a0    6 rates (1 Gb/s among them), then 3               0.25        351 s        1414 s
0c629fe    6 rates (1 Gb/s among them), then 3               0.25        425 s        1607 s
=========  ================================================  ==========  ===========  ===========

Commit 0c629fe runs the same search at three corners, so six link runs start
at once where four did. Within each run the rates of a round are simulated
side by side, as many at a time as the cores the run may use, so a search is
two rounds long whatever the corner. The third corner added 74 s to spec on 8
cores and 193 s on 2 cores. The third review of the plan (T3)
estimated 27 to 34 minutes on 8 cores for a search of about ten runs one
after another at three corners. The measured spec is 7.1 minutes on 8 cores
and 26.8 minutes on 2 cores, within the plan's 15 and 35 minutes, and the
whole CI run took 12.1 minutes on 8 cores and 39.4 minutes on 2, within the
plan's 50 and 111 minutes and, on both machines, within the specification's
60 minutes, which section 10 of the plan expected a 2-core machine to miss.

On 58fc409 each of the four bench runs started eight ngspice processes on the
two cores, and logic and arcs, which run beside spec, took 1528 s and 1545 s.
From 098749a on, a bench starts only as many processes as the cores it may
run on. Single steps at the end of the search leave cores idle while each
bench waits for one run, and rates run side by side cost processor time that
a 2-core machine does not have, so 28ca084 takes the quarter rates and the
1 Gb/s run that the bench makes in any case as its first round. That still
took 1530 s on 2 cores, so 1d3a8a0 drops the last step, and the rate is known
to 0.25 Gb/s above 1.5 Gb/s and to 0.125 Gb/s below. On 2 cores logic and
arcs then took 806 s and 1398 s beside spec, and on commit 0c629fe, with three
corners, 105 s and 1585 s. arcs is over the plan's 20 minutes for logic,
liberty and arcs on 2 cores, although alone on commit ce83e21 it took 12.1 s
there (section 2). It waits for the cores that the link benches hold, and the
signoff run as a whole stays inside its budget. The link runs start at once,
so on 8 cores too they share the machine with the drawn checks and arcs.

At two corners the characterisation was 1,568 transients of the 7 by 7 arcs
and 56 of the select pins of dlyp4_1, with operating points besides, in 36
decks, and the fast corner adds half as many again, 54 decks in all. The longest deck is the arc of cms_otx_1 at the slow corner, 59 s when
run alone on commit ce83e21 and 73 s when run alone on commit c0cbb96 while the
2-core run took two other cores, so on 8 cores the stage is bound by the
longest decks and the runs queued behind them, and on 2 cores by the total of
about 10 minutes of processor time. The stage took 75 s on commit ce83e21 and 122 s on c0cbb96
on 8 cores. The ngspice runs of the stage alone (``make -f build/char/runs.mk``
on 8 cores) then took 105 s on c0cbb96 and 106 s on 919e4ad, the commit before
dly2_1 changed, one after the other on the same machine, so the change of cell
did not slow the stage, and the spread between runs is the machine's. On
commit e92a99a, which changed no deck, the stage took 165 s on 8 cores and
558 s on 2 cores, and on commit 326012a, which changed none either, 133 s and
434 s, still within its budget. On commit 1d3a8a0 it took 113 s and 414 s.
Commit 0c629fe adds the fast corner, 18 more decks, and the stage took 133 s
on 8 cores and 477 s on 2 cores, within the plan's 6 and 15 minutes for three
corners.

The block flow of about 8,900 instances, most of them fill_1, takes a few
seconds in OpenROAD with four threads. Its budget of 4 minutes was set for the
plan's block of about 300 cells with the support cells and the CMS-Fpw lanes,
and it leaves room for those.

The primitive instances share the budget of the drawn checks. At 11 s for 48
layouts on 8 cores they take about 2% of it, so the set can grow if a new parameter case
needs an instance.

2 Sign-off checks alone
-----------------------

Each check was run alone once with ``signoff run signoff/odrac.toml --only
CHECK``, the drawn checks on commit e906d8a, routed on e92a99a, spec and
faults on 326012a and the others on commit ce83e21, on 8 cores and pinned to
2 cores, all of them with two corners. The checks were not run alone again
with the fast corner. spec with the link benches was not run alone, and the
CI runs of section 1 give its time beside the other checks. Each time
includes the time signoff spends reading the configuration.

=========  ==============  ==============  ==========================================
check      8 cores         2 cores         what it ran on
=========  ==============  ==============  ==========================================
lock       0.6 s           0.6 s           the locked limits file
drc        7.1 s           8.7 s           seven cells, each between taps
abutment   13.1 s          12.6 s          every pair and flip in rows
lvs        1.1 s           2.2 s           seven cells
pex        1.4 s           2.1 s           seven cells, parasitics "c"
lef        0.7 s           0.7 s           seven cells and the site
original   0.9 s           0.9 s           five cells with devices
logic      4.5 s           5.3 s           five cells with outputs, two corners
liberty    1.0 s           0.8 s           two Liberty files of seven cells
arcs       6.8 s           12.1 s          five cells with arcs, two corners
rebuilt    0.7 s           0.5 s           LEF, Liberty, termination report and Verilog
spec       25.6 s          34.6 s          rx and swing, two corners each
faults     63.2 s          163.2 s         dlyp4_swap, dly2_half_arc, termination_cut, feedback_cut
routed     29 s            34 s            the 16-bit block, DRC with extra rules and LVS
=========  ==============  ==============  ==========================================

On 8 cores, drc of the 24 primitive instances of commit e906d8a alone took 8.3 s and lvs
1.2 s, and drc of the 48 instances of commit c363342 took 7 s within a whole run.
routed was run alone on commit e92a99a, the first with the block. On commit
ce83e21 faults held dlyp4_swap and dly2_half_arc only and took 22.6 s and
44.9 s. The two faults of the swing bench each remake one layout and run the
swing bench at both corners. No fault re-runs the link benches.
