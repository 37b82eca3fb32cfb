CI budget
=========

A CI run installs the project, runs the unit tests, builds every view and runs
``signoff run`` whole on signoff/odrac.toml and on signoff/primitives.toml. Every stage writes its time to
build/ci_times.txt, which CI prints. The specification allows 60 minutes for a
run and the machine allows 120.

1 Stages
--------

The next table sets the budget of each stage beside the time measured on the
library as it stands (tap_1, fill_1, dly2_1, cms_rx_1, cms_wtx_1, cms_otx_1
and dlyp4_1 with their Liberty at two corners, and the 48 primitive
instances). The 8-core column is the clean-clone run of ``.ci/run`` on commit
c0cbb96, and the 2-core column is the same command on the same commit pinned
with ``taskset -c 0,1``. Stages that do not exist yet are marked as such.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - stage
     - budget, 8 cores
     - measured, 8 cores
     - budget, 2 cores
     - measured, 2 cores
     - note
   * - install (apt, venv)
     - 4 min
     - 27 s
     - 4 min
     - 25 s
     - the venv is built from requirements.txt
   * - unit tests
     - 2 min
     - 10 s
     - 3 min
     - 8 s
     - pytest, one process
   * - layout, LEF and pin access
     - 1 min
     - 9 s
     - 2 min
     - 8 s
     - seven cells, three of them routed on the grid
   * - extraction and characterisation
     - 4 min
     - 122 s
     - 12 min
     - 333 s
     - 36 ngspice runs, 1,624 transients
   * - block flow
     - 3 min
     - not built
     - 6 min
     - not built
     -
   * - signoff run, every check
     - 18 min
     - 47 s
     - 48 min
     - 96 s
     - the whole ``signoff run signoff/odrac.toml``, checks side by side
   * - primitive instances
     - in the line above
     - 12 s
     - in the line above
     - 23 s
     - 48 layouts drawn in 3 s, then ``signoff run signoff/primitives.toml``
   * - signoff spec benches
     - 8 min
     - not built
     - 25 min
     - not built
     -
   * - total
     - 40 min
     - 231 s
     - 100 min
     - 498 s
     -

The budget of the signoff run is the sum of the plan's budgets for the drawn
checks, for logic, liberty and arcs, and for the faults (8, 6 and 4 minutes
on 8 cores, 20, 18 and 10 on 2 cores), because signoff runs them side by side
in one command. The characterisation is 1,568 transients of the 7 by 7 arcs
and 56 of the select pins of dlyp4_1, with operating points besides, in 36
decks. The longest deck is the arc of cms_otx_1 at the slow corner, 59 s when
run alone on commit ce83e21 and 73 s when run alone on commit c0cbb96 while the
2-core run took two other cores, so on 8 cores the stage is bound by the
longest decks and the runs queued behind them, and on 2 cores by the total of
about 10 minutes of processor time. The stage took 75 s on commit ce83e21 and 122 s on c0cbb96
on 8 cores. The ngspice runs of the stage alone (``make -f build/char/runs.mk``
on 8 cores) then took 105 s on c0cbb96 and 106 s on 919e4ad, the commit before
dly2_1 changed, one after the other on the same machine, so the change of cell
did not slow the stage, and the spread between runs is the machine's.

The primitive instances share the budget of the drawn checks. At 12 s for 48
layouts they take about 2% of it, so the set can grow if a new parameter case
needs an instance.

2 Sign-off checks alone
-----------------------

Each check was run alone once with ``signoff run signoff/odrac.toml --only
CHECK``, the drawn checks on commit e906d8a and the others on commit ce83e21,
on 8 cores and pinned to 2 cores. Each time includes the time signoff spends
reading the configuration.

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
faults     22.6 s          44.9 s          dlyp4_swap and dly2_half_arc
=========  ==============  ==============  ==========================================

On 8 cores, drc of the 24 primitive instances of commit e906d8a alone took 8.3 s and lvs
1.2 s, and drc of the 48 instances of commit c363342 took 7 s within a whole run.
The checks spec and routed only reported their missing inputs, so their times
say nothing yet. They are measured again when the benches and the block exist.
