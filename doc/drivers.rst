CMS-Fb drivers
==============

The CMS-Fb transmitter is a weak driver, cms_wtx_1, and a dynamic-overdrive
strong driver, cms_otx_1, on the same input A and the same line pin Z. The weak
driver holds the line a small, nearly constant current away from the
termination point of cms_rx_1 at the far end, so it sets the level that stands
for A. The strong driver is on only while A and the line disagree. It dumps a
large current into the line at each transition and turns itself off once the
line has crossed the threshold of its feedback inverter (Current Mode
Interconnect, sections 1.7.3 and 2.4). The sizes below come from a
schematic-level ngspice study in study/drivers, run with
``study/drivers/run.sh``.

1 Circuits
----------

cms_wtx_1 has an input inverter (A to nA) and two stacks of depth two. The
pull-up stack is a PMOS switch at VDD with its gate on nA, in series with a
PMOS whose gate and drain are Z. The pull-down stack is an NMOS switch at VSS
with its gate on nA, in series with an NMOS whose gate and drain are Z. The
line-gated devices are diode-connected, so Z cannot rise past about VDD − Vtp
or fall below about Vtn.

cms_otx_1 has a feedback inverter from Z to fb, a NAND2 (A, fb) that drives
the gate pg of a wide PMOS from VDD to Z, and a NOR2 (A, fb) that drives the
gate ng of a wide NMOS from Z to VSS. The feedback inverter has the P/N ratio
and gate length of the termination inverter of cms_rx_1 and the termination's
whole width (0.80 um NMOS, 1.60 um PMOS), so its threshold lies a few mV under
the termination point (Table 5). With only the termination on Z, the strong
driver leaves the line at the termination point for either value of A, so
cms_otx_1 is always used, simulated and characterised with cms_wtx_1 on the
same A and Z.

cms_rx_1 holds the shorted-inverter termination on A, the amplifier inverter
of the same sizes beside it, two gain inverters of the termination's ratio
(0.40 um NMOS, 0.80 um PMOS) and the output inverter that drives Y (section 4).

The pins of both drivers are listed below.

.. list-table:: Table 1. Pins of cms_wtx_1 and cms_otx_1
   :header-rows: 1
   :widths: 12 14 74

   * - pin
     - direction
     - function
   * - A
     - input
     - data, full swing
   * - Z
     - output
     - line, Z = A at reduced swing around the termination point
   * - VDD
     - supply
     - 1.2 V core supply
   * - VSS
     - supply
     - ground

2 Device sizes
--------------

The next table gives every device of both drivers as width per finger, number
of fingers and gate length. All devices are sg13_lv_nmos or sg13_lv_pmos, and
every finger fits the row (NMOS at most 0.80 um, PMOS at most 1.33 um). The
switch and the line-gated device of each weak-driver stack have the same width
and finger count, so each stack can be drawn as one finger stack of depth two.
The weak-driver stacks and the output PMOS are narrower than the study first
chose (0.80 and 1.33 um, and two output PMOS fingers of 1.33 um), so that the
cells can be drawn dense (section 7). The figures of this document are from
the narrower sizes.
The schematics are study/drivers/cms_wtx_1.inc and study/drivers/cms_otx_1.inc.

.. list-table:: Table 2. Device sizes
   :header-rows: 1
   :widths: 12 10 40 13 10 15

   * - cell
     - device
     - function
     - W/finger, um
     - fingers
     - L, um
   * - cms_wtx_1
     - MNI
     - input inverter NMOS, A to nA
     - 0.40
     - 1
     - 0.13
   * - cms_wtx_1
     - MPI
     - input inverter PMOS, A to nA
     - 0.80
     - 1
     - 0.13
   * - cms_wtx_1
     - MPS
     - pull-up switch, gate nA, source VDD
     - 1.13
     - 6
     - 0.13
   * - cms_wtx_1
     - MPL
     - pull-up line-gated PMOS, gate and drain Z
     - 1.13
     - 6
     - 0.13
   * - cms_wtx_1
     - MNS
     - pull-down switch, gate nA, source VSS
     - 0.72
     - 6
     - 0.13
   * - cms_wtx_1
     - MNL
     - pull-down line-gated NMOS, gate and drain Z
     - 0.72
     - 6
     - 0.13
   * - cms_otx_1
     - MNF
     - feedback inverter NMOS, Z to fb
     - 0.80
     - 1
     - 0.13
   * - cms_otx_1
     - MPF
     - feedback inverter PMOS, Z to fb
     - 0.80
     - 2
     - 0.13
   * - cms_otx_1
     - MNA0
     - NAND2 series NMOS, gate A, drain pg
     - 0.40
     - 1
     - 0.35
   * - cms_otx_1
     - MNA1
     - NAND2 series NMOS, gate fb, source VSS
     - 0.40
     - 1
     - 0.35
   * - cms_otx_1
     - MPA0
     - NAND2 PMOS, gate A
     - 0.40
     - 1
     - 0.35
   * - cms_otx_1
     - MPA1
     - NAND2 PMOS, gate fb
     - 0.40
     - 1
     - 0.35
   * - cms_otx_1
     - MPO0
     - NOR2 series PMOS, gate A, source VDD
     - 0.80
     - 2
     - 0.35
   * - cms_otx_1
     - MPO1
     - NOR2 series PMOS, gate fb, drain ng
     - 0.80
     - 2
     - 0.35
   * - cms_otx_1
     - MNO0
     - NOR2 NMOS, gate A
     - 0.40
     - 1
     - 0.50
   * - cms_otx_1
     - MNO1
     - NOR2 NMOS, gate fb
     - 0.40
     - 1
     - 0.50
   * - cms_otx_1
     - MPD
     - output PMOS, gate pg
     - 0.80
     - 3
     - 0.13
   * - cms_otx_1
     - MND
     - output NMOS, gate ng
     - 0.80
     - 3
     - 0.13

3 Sizing argument
-----------------

The sizes aim at the least peak supply current and the gentlest di/dt that
still carry 1 Gb/s at the slow corner with margin. The study takes margin to
mean an eye of at least 1.5 times the specification's 30 mV receiver step at
1 Gb/s at both corners, and the same at 1.25 Gb/s at the slow corner.

3.1 Weak driver
~~~~~~~~~~~~~~~

The settled swing at the receiver is the weak driver's current times R_L of the
termination. Both the line-gated devices and the termination are
diode-connected devices of the same process, so the weak current falls with
R_L from the typical to the slow corner and the swing stays almost the same.
With six fingers in each stack the swing is 126.6 mV at the typical corner and
125.5 mV at the slow corner, inside the aim of 100 to 160 mV and about twice
the specification's limit of 60 mV on one side and 250 mV on the other. Four
fingers give 104 to 106 mV and eight give 141 to 142 mV at both corners (op
deck). The full-band fingers of the first drawing (0.80 and 1.33 um) gave
134.4 and 134.1 mV, so the 10% and 15% narrower fingers cost 6% of the swing.

The line-gated devices work with almost no headroom. At the slow corner the
line-gated NMOS has 3 mV more gate voltage than its threshold when A is low,
and the line-gated PMOS 18 mV more when A is high (Table 5), so the weak current
is a near-threshold current and needs wide devices. The switches are as wide
as the line-gated devices because the stack is drawn as one, and they drop 3 to
6 mV, so they take almost nothing from that headroom.

3.2 Strong driver
~~~~~~~~~~~~~~~~~

The feedback inverter turns the strong driver off once the driver end of the
line crosses the termination point. The far end is still well short of it at
that moment, and what carries the far end past the point is the charge
delivered between the crossing and the moment the output device is off, which
is roughly the output current times the release delay of the feedback inverter
and the NAND2 or NOR2. Long-channel NAND2 and NOR2 gates lengthen the release
delay and slow the edges of pg and ng, so a smaller output current opens the
same eye with a gentler di/dt. The release delay grows at the slow corner, and
once it outlasts a bit the pulse runs into the next bit and the eye closes. Of
the lengths tried, L = 0.35 um keeps the slow-corner rate well above 1 Gb/s
and still opens the eye. The NOR2 NMOS devices, which end the pull-down pulse,
are 0.50 um long to lengthen that pulse. With 0.35 um (even_gates in Table 3)
the eye at the typical corner falls to 42.5 mV for the same peak current. After
a settled hold the gate of the output NMOS stays past half the rail for 259 ps
(typical) and 484 ps (slow), and the gate of the output PMOS for 460 ps and
800 ps (swing deck).

The release delay has a second part that moves the other way with temperature.
While the strong driver charges the line, Z stands only about 0.1 V past the
termination point, so the devices of the feedback inverter work near their
thresholds, and with slow transistors at 1.08 V they are slowest cold. A
feedback inverter of the termination's finger sizes then does not switch fb
within a bit at 25 C and below, the pulse runs into the next bit and the next
edge is not driven. The feedback inverter is therefore as wide as the whole
termination, with the same ratio so that its threshold stays at the
termination point. The wider inverter also ends the pulse sooner when hot,
which costs eye at the slow corner. doc/link.rst gives the extracted lane with
slow transistors at 1.08 V and -40, 25 and 125 C.

The trade-off is shown by five variants of cms_otx_1 in study/drivers/variants,
run by ``study/drivers/run.sh`` on the same link deck. Each changes one choice
of the study sizes, and the next table gives the eye, the lane's peak supply
current and its steepest di/dt.

.. list-table:: Table 3. Strong-driver variants, PRBS7 on the document line
   :header-rows: 1
   :widths: 20 26 18 12 12 12

   * - variant
     - change
     - corner, rate
     - eye, mV
     - peak, mA
     - di/dt, mA/ns
   * - study sizes
     - (Table 2)
     - typ, 1 Gb/s
     - 29.8
     - 0.83
     - 13.0
   * -
     -
     - slow, 1 Gb/s
     - 36.2
     - 0.47
     - 4.7
   * -
     -
     - slow, 1.25 Gb/s
     - 32.3
     - 0.51
     - 6.0
   * - small_output
     - MND 2 fingers
     - typ, 1 Gb/s
     - 29.8
     - 0.63
     - 8.9
   * -
     -
     - slow, 1 Gb/s
     - 36.8
     - 0.36
     - 4.5
   * -
     -
     - slow, 1.25 Gb/s
     - 32.9
     - 0.38
     - 6.0
   * - large_output
     - MPD 3 of 1.33 um, MND 4 fingers
     - typ, 1 Gb/s
     - 42.8
     - 0.98
     - 14.9
   * -
     -
     - slow, 1 Gb/s
     - 52.8
     - 0.58
     - 5.2
   * -
     -
     - slow, 1.25 Gb/s
     - 49.8
     - 0.63
     - 5.4
   * - even_gates
     - NOR2 NMOS at 0.35 um
     - typ, 1 Gb/s
     - 28.3
     - 0.82
     - 14.0
   * -
     -
     - slow, 1 Gb/s
     - 34.0
     - 0.47
     - 4.5
   * -
     -
     - slow, 1.25 Gb/s
     - 31.4
     - 0.50
     - 6.1
   * - fast_gates
     - NAND2 and NOR2 at L = 0.13 um
     - typ, 1 Gb/s
     - 8.2
     - 0.94
     - 18.5
   * -
     -
     - slow, 1 Gb/s
     - 9.3
     - 0.50
     - 6.4
   * -
     -
     - slow, 1.25 Gb/s
     - 6.6
     - 0.49
     - 6.4
   * - slow_gates
     - NAND2 0.50 um, NOR2 0.50 and 0.75 um
     - typ, 1 Gb/s
     - 43.9
     - 0.81
     - 10.6
   * -
     -
     - slow, 1 Gb/s
     - 51.2
     - 0.49
     - 7.1
   * -
     -
     - slow, 1.25 Gb/s
     - 34.3
     - 0.56
     - 7.9

The smaller pull-down saves 25% of the peak current at the typical corner for
the same eye. The larger output devices add 13 to 17 mV of eye for 18 to 24%
more peak current. Fast gates lose about three quarters of the eye and give
the steepest di/dt of all, so edge rate on the output gates buys nothing here.
Slower gates open a wider eye at 1 Gb/s, and at the slow corner and 1.25 Gb/s
the pulse runs into the next bit and most of that gain is lost.

The study sizes were chosen to meet the margin of section 3 with a feedback
inverter of the termination's finger sizes and an output PMOS of two 1.33 um
fingers (eyes of 48.1, 59.3 and 49.6 mV in the three runs of the table). The
feedback inverter as wide as the whole termination ends the pulse sooner, and
the three runs now give 29.8, 36.2 and 32.3 mV. That is under the margin, and
at the typical corner just under the 30 mV that the study takes for a pass.
Of the variants only large_output and slow_gates regain the margin at 1 Gb/s.
The larger output PMOS does not fit the 28 sites of the drawn cell, and the
longer gates of slow_gates lengthen the release, which is what fails with slow
transistors cold (section 3.2); slow_gates was not run cold. The sizes are
kept, because the extracted lane meets every row of the specification at the
five corners with the receiver's own step (doc/link.rst), which is 0.4 mV at
the typical corner and, with slow transistors at 1.08 V, 1.9 mV at 125 C,
7.6 mV at 25 C and 24.0 mV at -40 C (doc/proof.rst).

Note that the eye at 1 Gb/s is smaller at the typical corner than at the slow
one. At the typical corner R_L is about half, so the line relaxes toward the
termination point faster between transitions, and the faster gates shorten the
overdrive pulse.

4 Receiver
----------

Two gain inverters stand between the amplifier and the output inverter of
cms_rx_1. With slow transistors at 1.08 V and -40 C the amplifier's devices
work near their thresholds at the termination point, and the amplifier alone
does not carry a 30 mV step to the output inverter fast enough to bring Y to
the rail inside 500 ps. The gain inverters have the termination's ratio, so
they switch at the termination point. The input is forced to the termination
point plus a step, and the time to bring Y within 10% of the rail is given
below for the worse direction, from ``study/drivers/run.sh`` (rx_step deck).

.. list-table:: Table 4. Time from a step at the cms_rx_1 input to Y within 10% of the rail
   :header-rows: 1
   :widths: 30 35 35

   * - step, mV
     - typ_1p20V_25C, ps
     - slow_1p08V_125C, ps
   * - 30
     - 120
     - 212
   * - 20
     - 133
     - 238
   * - 15
     - 143
     - 258
   * - 10
     - 160
     - 290

Every step of this grid resolves inside 500 ps at both corners, so the least
step lies under 10 mV. The rx bench finds it on the extracted cell
(doc/proof.rst).

5 Operating points
------------------

The operating points behind the argument are listed below, from
``study/drivers/run.sh`` (op deck). They are read by ngspice measures from a DC
analysis with the line as its 60 segments, and R_L is 1/(gmn + gmp) over the two
NMOS and two PMOS devices of the termination.

.. list-table:: Table 5. Operating points
   :header-rows: 1
   :widths: 52 16 16 16

   * - quantity
     - typ_1p20V_25C
     - slow_1p08V_125C
     - unit
   * - termination point Vm
     - 0.621
     - 0.561
     - V
   * - gm of one termination NMOS, PMOS
     - 80.1, 81.3
     - 40.5, 41.4
     - uA/V
   * - R_L = 1/(gmn + gmp)
     - 3.10
     - 6.11
     - kohm
   * - R_L with gds
     - 2.93
     - 5.77
     - kohm
   * - termination current
     - 16.0
     - 7.0
     - uA
   * - feedback inverter threshold
     - 0.617
     - 0.554
     - V
   * - weak driver, Z at the driver end, A high and low
     - 0.709, 0.518
     - 0.633, 0.475
     - V
   * - weak driver, Z at the receiver end, A high and low
     - 0.679, 0.553
     - 0.619, 0.493
     - V
   * - weak driver current, A high and low
     - 20.1, 23.5
     - 10.1, 12.2
     - uA
   * - line-gated PMOS Vgs and Vth, A high
     - 0.486, 0.423
     - 0.442, 0.424
     - V
   * - line-gated NMOS Vgs and Vth, A low
     - 0.514, 0.459
     - 0.472, 0.469
     - V
   * - switch drop, PMOS and NMOS
     - 5.7, 3.9
     - 4.2, 3.1
     - mV
   * - cms_otx_1 supply current, settled, A high and low
     - 8.0, 7.3
     - 3.7, 4.0
     - uA

As a hand check, the weak current with A high times R_L with gds gives 58.8 mV
(typical) and 58.1 mV (slow) for the receiver end above Vm, against 58.1 mV and
57.2 mV from the operating point. R_L without gds gives about 6% more. The
feedback inverter threshold lies 4.3 mV (typical) and 7.1 mV (slow) under Vm,
because its NMOS is one 0.80 um finger where the termination has two of
0.40 um. While Z rests high, the lower threshold holds fb further below the
threshold of the NOR2, whose PMOS are in series, and so strengthens the
pull-down with slow transistors cold.

6 Figures
---------

The figures that the specification limits are given below for both corners,
from ``study/drivers/run.sh`` (swing and link decks). The eye is the least
distance of a sampled bit at the receiver end from the termination point of the
same run, at the best of 24 sampling phases an eighth of a bit apart, over the
second pass of PRBS7. The peak current and di/dt are those of the greater of the
VDD and VSS currents of the lane (both drivers and cms_rx_1), and di/dt is
taken from the change of that current over 5 ps. The power is the lane's VDD power at 1 Gb/s.

.. list-table:: Table 6. Figures at both corners
   :header-rows: 1
   :widths: 42 18 18 22

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
     - specification
   * - weak-only settled swing at the receiver, mV
     - 126.6
     - 125.5
     - 60 to 250
   * - settled swing, both drivers over weak only
     - 1.000
     - 1.000
     - at most 1.25
   * - least resolved receiver step (grid of 10 to 30 mV), mV
     - under 10
     - under 10
     - at most 30
   * - eye at 1 Gb/s, mV
     - 29.8
     - 36.2
     - at least 30
   * - eye at 1.25 Gb/s, mV
     - 26.9
     - 32.3
     -
   * - highest rate passed, lowest failed, Gb/s
     - none, 1.0
     - 1.38, 1.44
     - at least 1.0
   * - lane peak supply current at 1 Gb/s, mA
     - 0.831
     - 0.471
     -
   * - buffer chain peak supply current, mA
     - 2.247
     - 1.301
     -
   * - peak current ratio
     - 0.37
     - 0.36
     - at most 1.0
   * - lane steepest di/dt, mA/ns
     - 13.0
     - 4.7
     -
   * - buffer chain steepest di/dt, mA/ns
     - 39.1
     - 20.1
     -
   * - di/dt ratio
     - 0.33
     - 0.23
     - at most 1.0 (stretch)
   * - lane power at 1 Gb/s, uW
     - 119
     - 77
     -
   * - buffer chain power at 1 Gb/s, uW
     - 514
     - 413
     -
   * - power ratio
     - 0.23
     - 0.19
     - at most 1.0 (stretch)
   * - delay A to Y after a settled hold, ps
     - 1150
     - 1543
     -
   * - delay ratio against the chain
     - 1.12
     - 1.02
     - at most 1.0 (stretch)

A rate passes when the eye is at least 30 mV and Y is within 10% of the rail
for every bit at one sampling phase. The receiver's own step is under 10 mV,
so the 30 mV of the specification's limit makes the rates conservative. At the
typical corner the eye at 1 Gb/s is 0.2 mV under it, so no rate of the grid
passes there by this rule, while the extracted lane, judged against the
receiver's own step, passes up to 1.75 Gb/s (doc/link.rst). The specification's
stretch rate of 2.65 Gb/s is not reached at either corner.

7 Drawn cells
-------------

The drivers and dlyp4_1 are drawn on the routing grid of odrac/cells/grid.py,
whose lines are the Metal2 tracks, 0.48 um apart, so a cell of n sites has
n − 1 lines for gates and contacted diffusions. dly2_1 and cms_rx_1 are drawn
compactly, off the grid. The next table gives each cell's width beside the
lines its gates and contacted diffusions take in the fuller band. The counts
come from ``python -m odrac.cells.margin`` for the gridded cells and from the
generators of the compact cells.

.. list-table:: Table 7. Width of the central cells against their devices
   :header-rows: 1
   :widths: 16 14 16 16 20 18

   * - cell
     - sites (um)
     - gates, NMOS and PMOS
     - contacted diffusions, NMOS and PMOS
     - lines with neither
     - width before the dense drawing, sites
   * - cms_wtx_1
     - 24 (11.52)
     - 13, 13
     - 9, 9
     - 1
     - 45
   * - cms_otx_1
     - 28 (13.44)
     - 8, 11
     - 11, 14
     - 1
     - 39
   * - dlyp4_1
     - 66 (31.68)
     - 18, 18
     - 32, 32
     - 15
     - 66
   * - cms_rx_1
     - 11 (5.28)
     - 7, 7
     - 10, 10
     - compact
     - 8
   * - dly2_1
     - 7 (3.36)
     - 4, 4
     - 6, 6
     - compact
     - 7

In cms_wtx_1 both stacks now stand on the same 19 lines with the same gate
nets, so every gate is one straight column through both bands, as in an
inverter. Each stack begins and ends with a Z column, and the input inverter
(nA, A and VSS from the left) is separated from it by one line, which Act.b
needs. The line count therefore sets the width: 13 gates, 9 contacted
diffusions and the one free line fill the 23 lines of 24 sites. Full-band
fingers leave no row between the bands for a gate contact, so the
stack fingers are 0.72 um (NMOS) and 1.13 um (PMOS), which frees rows 3 and 4.
In each span of the stack nA and Z cross between the bands. Z then reaches
from the NMOS drains to the PMOS drains through two poly contacts and the gate
poly of its line-gated devices, about 1.5 um of 0.13 um poly. At the kit's
15 ohm a poly contact (Magic extraction table) and 7 ohm a square of
silicided GatPoly (rsil model) that is about 110 ohm, so even the whole weak
current (at most 23.5 uA, Table 5) would drop 2.6 mV there. The extraction
that signoff runs carries capacitance only, so this drop is in no Liberty
figure or bench. The LEF pin Z of cms_wtx_1 likewise lists only the Metal1
joined to its label in Metal1, about a third of the stack, and the Z metal
beyond the poly crossings is an obstruction, so the block router reaches Z
there alone.

In cms_otx_1 the output stage stands at the left end, so no other net has to
cross it. The two feedback PMOS fingers head the strip of the output PMOS
fingers and share its first VDD column, and Z reaches their gates inside the
strip. The first of these gates runs on through both bands into the feedback
NMOS, one finger of 0.80 um. A shared strip has one width, and the feedback
PMOS keeps the termination's finger width (section 1), so the output PMOS is
three fingers of 0.80 um (2.40 um) instead of two of 1.33 um (2.66 um). The
NAND2 and the NOR2 follow in the PMOS band, and their NMOS share a VSS column.
Both Z columns of the output stage join their NMOS and PMOS drains in Metal1,
so the strong driver's current takes no poly.

cms_rx_1 holds the termination and the amplifier in one four-finger strip, so
that their thresholds track, then the two gain inverters in a two-finger strip
around a shared rail column, then the output inverter. The amplifier output
reaches the first gain gate on a poly strap under the s0 column, as n2 does in
dly2_1. Y is taken on track 10 at the right end.

dlyp4_1 keeps its 66 sites. A strip can share a contacted column only with a
strip of the same width and net, so its PMOS band splits into the 0.70 um
chain devices (at least four strips), the 0.30 um pass and select devices (at
least five) and the output stage, which with a free line between strips takes
at least 55 lines. The narrowest packing that routed took 65 sites, in one net
order of ten, and none of 44 to 58 sites routed. Every line of a packed strip
joins its NMOS and PMOS side or holds a gate through both bands, and each
complementary pair of pass gates needs its select nets to cross, so the nets
run out of crossings before the lines run out. A circuit of two bypassed
delay segments (design review, section 4) would need 39 lines before routing,
but its best placements left 4 to 16 nodes shared after 60 rounds at 41, 44
and 47 sites. The target of 44 sites is a row of signoff/pending.

The lane (cms_wtx_1, cms_otx_1 and cms_rx_1) is 63 sites, or 101.6 um2,
against 47.2 um2 for the two sg13g2_buf_8 (6.24 um by 3.78 um) of the
voltage-mode chain over 6 mm, 2.15 times their area. The cells before the dense
drawing took 148 um2, 3.1 times.

7.1 Generator margin
~~~~~~~~~~~~~~~~~~~~

The router of odrac/cells/grid.py routes every net of a cell at once and
settles shared nodes over rounds, so the order in which it takes the nets
matters. ``python -m odrac.cells.margin`` routes each gridded cell in a fixed
list of ten orders, the committed one first and then distinct shuffles of it
from a seeded generator (all six orders of the three nets of cms_wtx_1). The
next table gives the result.

.. list-table:: Table 8. Routing rounds of the gridded cells
   :header-rows: 1
   :widths: 14 12 16 14 44

   * - cell
     - round limit
     - committed order, round
     - orders routed
     - rounds of the listed orders
   * - cms_wtx_1
     - 60
     - 25
     - 6 of 6
     - 25, 25, 25, 27, 27, 27
   * - cms_otx_1
     - 40
     - 12
     - 10 of 10
     - 12, 15, 11, 15, 15, 18, 11, 10, 12, 10
   * - dlyp4_1
     - 60
     - 40
     - 5 of 10
     - 40, 56, 54, −, 58, −, 41, −, −, −

tests/test_margin.py holds the committed order of each gridded cell to at most
half its round limit. dlyp4_1 misses it, and the case is a listed miss in
tests/known_misses.txt. A floor plan of dlyp4_1 with its two spare lines moved
routes the committed order in round 30, but only that one order of the ten, so
it was not taken.

The levels that the logic check holds Z to come from the extracted cells, the
netlists that ``signoff extract`` writes, with the termination of cms_rx_1 on
Z and no line. The next table gives the DC levels from
``study/drivers/levels.sh``.

.. list-table:: Table 9. DC levels of Z, extracted cells on the termination
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - quantity
     - typ_1p20V_25C
     - slow_1p08V_125C
     - slow_1p08V_25C
     - slow_1p08V_m40C
     - fast_1p32V_m40C
     - unit
   * - termination point Vm
     - 0.621
     - 0.561
     - 0.555
     - 0.550
     - 0.685
     - V
   * - Vm as a share of the supply
     - 0.518
     - 0.520
     - 0.513
     - 0.510
     - 0.519
     -
   * - Z with cms_wtx_1 alone, A low and high
     - 0.535, 0.693
     - 0.484, 0.626
     - 0.502, 0.597
     - 0.512, 0.582
     - 0.579, 0.776
     - V
   * - Z with both drivers, A low and high
     - 0.535, 0.693
     - 0.484, 0.626
     - 0.502, 0.597
     - 0.512, 0.582
     - 0.579, 0.776
     - V

The sign-off configuration therefore states the levels of Z as 0.518 of the
supply less and more 40 mV. The extracted levels clear them by 32 to 47 mV at
the typical corner, by 26 to 36 mV at the slow corner and by 52 to 65 mV at the
fast corner. With slow transistors at 1.08 V and 25 C or -40 C they do not
(0.479 and 0.599 V). The diode-connected devices of the weak driver stop Z
near Vtn and VDD - Vtp, and both thresholds rise when cold, so the swing at Z
falls to 96 mV at 25 C and 70 mV at -40 C while the termination point drops
to 0.51 of the supply. The four logic items that this fails are rows of
signoff/pending. The line-swing rows hold at both corners (doc/proof.rst).
Without the line the swing at Z is 158 mV (typical), 142 mV (slow) and 197 mV
(fast), more than the 127 mV at the far end of the document line, because the
line drops part of the driver's headroom. The narrower fingers of the dense
cells took 5 to 6 mV from each level at every corner (the full-band cells
cleared the levels by 38 to 52 mV at typical and 32 to 40 mV at slow).

8 Conditions and limits of the study
------------------------------------

The line is the document line of Current Mode Interconnect, section 2.7
(244 ohm, 1.5 nH and 201 fF per mm), 6 mm in 60 RLC segments, at both corners.
The kit line model (odrac/line.py, a shielded Metal5 line from the kit's metal
stack, with its own slow-corner values) is not built yet, so no figure here is
on the kit line. The figures are schematic-level. Devices carry the kit model's
own junction areas for their finger counts, and there are no layout
parasitics.

The drivers are driven from an ideal source with a straight 0.33 ns ramp, and
cms_rx_1 drives 5 fF. The voltage-mode reference is four sg13g2_buf_8 buffers
from the kit's CDL, each driving 1.5 mm of the same line, on the same source,
with 5 fF at the end. The segment length is the rough estimate of equal wire
and buffer delay (about 1.4 mm) rounded to four equal segments, and it was
not solved here. Neither the source's power nor its current is counted for the lane
or the chain. The link bench of doc/link.rst measures the extracted cells
on the kit line against a chain whose segment is solved there (two segments of
3 mm).

The sizes were chosen from exploratory runs of these decks with other sizes,
which are not kept. Table 3 repeats the comparisons that decided them with
``study/drivers/run.sh``.

The following was not run: the kit line, extracted netlists, the fast corner
and slow transistors below 125 C (but for the DC levels of Table 9), mismatch
or Monte Carlo of the termination and the feedback inverter, buf_2 in front of
the drivers, and a bisection of the receiver step. A
mismatch between the feedback inverter and the termination slows CMS-Fb
(Current Mode Interconnect, section 2.5.1), and extracted gate capacitance
lengthens the overdrive pulse at the slow corner, which moves the rate toward
the point where the pulse outlasts a bit. Both should be checked when the kit
line and the extracted netlists exist.

9 dlyp4_1 delays
----------------

dlyp4_1 is a chain of seven inverters from A whose outputs n1, n3, n5 and n7
are the four taps, a 4:1 mux of transmission gates and an output inverter, so X
= A in every select state. The mux is a tree of two levels. S0 selects n1 or n3
into m0 and n5 or n7 into m1, and S1 selects m0 or m1 into the output
inverter, so S1 S0 = 00 takes n1 and 11 takes n7. Each level-1 pair has its own
inverter for S0, so that only S0 itself runs between the pairs, and level 2
has one for S1. The devices are listed below.

.. list-table:: Table 10. Devices of dlyp4_1
   :header-rows: 1
   :widths: 40 20 20 20

   * - part
     - NMOS W/L, um
     - PMOS W/L, um
     - count
   * - chain inverter
     - 0.30/0.20
     - 0.70/0.20
     - 7
   * - transmission gate
     - 0.30/0.13
     - 0.30/0.13
     - 6
   * - select inverter
     - 0.30/0.13
     - 0.30/0.13
     - 3
   * - output inverter, two fingers
     - 2 x 0.80/0.13
     - 2 x 0.60/0.13
     - 1

The delays below were simulated by ``study/dlyp4/run.sh`` on the netlist that
``signoff extract signoff/odrac.toml dlyp4_1`` writes. The input is a straight
ramp with a 0.3294 ns slew (20% to 80%) on A, X carries 64.8 fF, delays are
taken at 50% and slews from 20% to 80%. sg13g2_dlygate4sd1_1 is simulated in
the same deck from the kit's CDL, so it carries no wiring capacitance.

.. list-table:: Table 11. Delays and output slews of dlyp4_1, ps
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - S1 S0
     - typ rise
     - typ fall
     - typ slew rise, fall
     - slow rise
     - slow fall
     - slow slew rise, fall
   * - 00
     - 673
     - 668
     - 289, 191
     - 1070
     - 1018
     - 460, 308
   * - 01
     - 781
     - 794
     - 289, 191
     - 1270
     - 1241
     - 459, 309
   * - 10
     - 905
     - 908
     - 289, 191
     - 1441
     - 1397
     - 458, 309
   * - 11
     - 987
     - 998
     - 288, 191
     - 1599
     - 1568
     - 456, 309
   * - sg13g2_dlygate4sd1_1
     - 371
     - 376
     - 268, 200
     - 561
     - 565
     - 415, 332

The four delays are distinct and rise with S1 S0 at both corners. The states 01
and 10, which a swap of S0 and S1 exchanges, lie 114 to 124 ps apart at the
typical corner and 156 to 171 ps apart at the slow corner. Rise and fall
delays lie within 5% of each other in every state, and the fall slew of X is
faster than that of the kit cell at both corners.

The extraction holds capacitance only. The longest poly run of the mux, about
13 um at 7 ohm per square (the kit's typical stack), is about 0.7 kohm on a
net of about 7 fF, which adds a few ps to a delay, under 1% of it.

10 Liberty models of the CMS cells
----------------------------------

The Liberty files lib/odrac_typ_1p20V_25C.lib and lib/odrac_slow_1p08V_125C.lib
are written by ``make lib`` (odrac/char) from ngspice runs on the netlists that
``signoff extract`` writes. Each CMS cell is simulated with the fixture that
the sign-off configuration puts around it, so its tables describe the lane and
not the cell alone. Delays are taken at 50% and slews from 20% to 80% of the
settled swing of each pin, the swing being read from operating points at
either input level with the fixture in place. For full-swing pins this is the
supply within microvolts. A reduced-swing pin never crosses 20% and 80% of
the supply, so the share of its own swing is the only definition that gives a
slew.

The definition was compared with ``signoff run --only arcs -v`` on cms_wtx_1
before the other cells were characterised. At the typical corner the check
reported the fall at 96.6 ps input slew and 108 fF as 259.2 to 289.9 ps in
ngspice against 259.2 ps in the table, and the rise at 329.4 ps and 1 fF as
270.5 to 281.1 ps against 281.2 ps. The lower ends of those ranges are the
delays at half the supply and the upper ends at half the pin's own swing, and
the tables lie at the own-swing end. The output slews agreed within 1%.

The modelling of each CMS cell is given below.

.. list-table:: Table 12. Modelling of the CMS cells
   :header-rows: 1
   :widths: 16 28 56

   * - cell
     - fixture
     - what the Liberty holds
   * - cms_wtx_1
     - cms_rx_1 on Z
     - A to Z with Z measured on its own swing (0.535 to 0.693 V typical,
       0.484 to 0.626 V slow). The table load is added to Z beside the
       termination. Leakage is the static power of the lane, driver and
       termination, at either value of A.
   * - cms_otx_1
     - cms_rx_1 on Z, cms_wtx_1 on A and Z
     - A to Z of both drivers together, which is the only way the strong
       driver is used. Its pin capacitance, leakage and energy include the
       weak driver and the termination.
   * - cms_rx_1
     - none
     - A is driven between 0.518 of the supply less and more 40 mV, the levels
       of the sign-off configuration, and the input slew is 20% to 80% of that
       80 mV step. The input carries the DC current of the termination, so
       the pin capacitance is the input charge less the operating-point
       currents of either level, over the step. The termination point and its
       small-signal resistance are in lib/odrac_termination.txt.

The receiver step and the rates hold with 5 fF on Y, the load of every bench.
Y drives a larger load, such as a block output, through a buffer, because a
load inside the Liberty's index range raises the step over its limit and loses
bits at the slow corner.

Switching energy is the energy drawn from VDD during a run, less the static
power of the start state up to the middle of the input edge and of the end
state after it, and less C times VDD times the pin's own swing for the load on
a rising output. A power tool that adds C times VDD squared for the load of a
reduced-swing net therefore overstates the lane's energy by C times VDD times
the difference between VDD and the swing.

Because each driver's tables already hold the receiver's input, a lane timed
with these files counts the receiver twice when the tool adds the capacitance
of cms_rx_1 on A to the load of Z. This is about 19 fF, and it errs on the
slow side.

The figures below are read from the two Liberty files at the middle of their
tables (0.3294 ns input slew and 64.8 fF load). Energy is rise plus fall.

.. list-table:: Table 13. CMS cells at the middle of their tables
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - cell
     - corner
     - delay rise, fall, ps
     - slew rise, fall, ps
     - input capacitance, fF
     - static power, uW
     - energy, fJ
   * - cms_wtx_1
     - typical
     - 342, 315
     - 195, 182
     - 2.3
     - 50.5
     - 49.3
   * - cms_wtx_1
     - slow
     - 504, 456
     - 364, 325
     - 2.2
     - 20.5
     - 39.3
   * - cms_otx_1
     - typical
     - 198, 270
     - 46, 40
     - 13.7
     - 61.7
     - 167
   * - cms_otx_1
     - slow
     - 312, 382
     - 57, 63
     - 13.1
     - 25.1
     - 139
   * - cms_rx_1
     - typical
     - 551, 575
     - 299, 305
     - 19.3
     - 36.9
     - 19.2
   * - cms_rx_1
     - slow
     - 893, 905
     - 462, 509
     - 17.8
     - 14.5
     - 14.9

The energy of each driver includes the receiver of its fixture, whose two
gain inverters and output inverter switch from rail to rail on every edge.
The static power of cms_otx_1 exceeds that of cms_wtx_1 by 11.2 uW at the
typical corner and 4.6 uW at the slow corner. That is the current of its
feedback inverter, whose input rests only the weak swing away from its
threshold, and of the NAND2 and NOR2 at those levels of fb.

The termination of cms_rx_1 holds A at 0.6211 V with 2.93 kohm at the typical
corner and at 0.5614 V with 5.77 kohm at the slow corner, from operating
points with 1 uA into and out of A (lib/odrac_termination.txt). The sum of gm
and gds of the four termination devices at the same point of the schematic
gives 2.93 kohm (tests/test_char_second.py).

signoff's arcs check passes every item of the three cells at the typical and
slow corners but one. For the input capacitance of cms_rx_1 at the slow corner
it finds 4.5 fF in ngspice against 17.8 fF in the table, less than the 10.5 fF
of oxide under the gates on A alone, while it finds 22.9 fF against 19.3 fF at
the typical corner (signoff run of commit 111ca41). Its charge over swing depends on how the DC current of the
termination is taken out. The item is a 'tool:' row of signoff/pending, and in
its place tests/test_char_second.py integrates the ac capacitance of A over
the levels (19.8 fF slow, 21.7 fF typical, schematic without wiring) and holds
the table to it within a factor of 1.35. With the fast Liberty the same item
fails at the fast corner the other way, 60.6 fF in ngspice against 20.1 fF in
the table. It has its own 'tool:' row of signoff/pending, and the same test
holds the fast table to the ac capacitance over the levels there (22.9 fF).

The dlyp4_1 tables agree with Table 11 within 1 ps at the same point, for
example 673 and 667 ps in state 00 at the typical corner, although the two
come from separate decks.

11 Edge balance of the delay cells
----------------------------------

A delay whose rising and falling edges take different times narrows or widens
every pulse that passes it, which matters for the strobe lane of the block and
for the overdrive pulse of CMS-Fpw. At the middle index point of the kit's
tables (0.3294 ns input slew, 64.8 fF load) the project holds dly2_1 and every
select state of dlyp4_1 to two limits at the typical, slow and fast corners.
The longer of the rise and fall delays exceeds the shorter by at most 10%, and
the fall slew is no slower than that of sg13g2_dlygate4sd1_1 on its own
extracted netlist at the same corner. tests/test_balance.py applies both
limits to the committed Liberty files.

dly2_1 is a chain of four inverters in two strips, seven sites (3.36 um) wide.
The input stage and the second stage are narrow and share the rail column of
the left strip. The third stage and the output stage are wide and share that
of the right strip. Only the third stage has a long channel. The devices are
listed below.

.. list-table:: Table 14. Devices of dly2_1
   :header-rows: 1
   :widths: 40 30 30

   * - stage
     - NMOS W/L, um
     - PMOS W/L, um
   * - input stage, A to n1
     - 0.30/0.13
     - 0.60/0.13
   * - second stage, n1 to n2
     - 0.30/0.13
     - 0.60/0.13
   * - third stage, n2 to n3
     - 0.80/0.275
     - 1.25/0.275
   * - output stage, n3 to X
     - 0.80/0.13
     - 1.25/0.13

In the left strip the contact of A lies below that of n1, and A reaches Metal2
track 2 (0.96 um). n2 reaches the gate of the third stage on a poly strap that
passes under the n3 column, from a contact beside the n2 column, and X meets
track 6 (2.88 um) over its NMOS strap. The third stage's 0.275 um is the
longest channel that leaves Metal1 space between that landing and the rail
strap of the right strip in seven sites.

dly2_1 was first drawn as two stages, a long-channel stage of 0.30 um NMOS and
0.60 um PMOS at 0.50 um and an output stage of 0.50 um NMOS and 1.00 um PMOS.
Its fall was 34% longer than its rise at the typical corner, and its fall slew
was 316 ps. Commit c0cbb96 resized it to a long-channel stage of 0.30 um and
0.46 um at 0.55 um and a two-finger output stage of 2 x 0.80 um and 2 x 0.50
um. That cell, dly2_1 before in the next table, spreads 4.6% at the typical
corner and 3.9% at the slow corner but 20.5% at the fast corner.

The figures below are read at the middle index point. Those of dly2_1 and
dlyp4_1 come from the Liberty files of ``make lib`` at commit 0c629fe.
Those of dly2_1 before come from the committed Liberty of commit c0cbb96 at
the typical and slow corners and, at the fast corner, for which that commit
has no Liberty, from ``study/kitcells/run.sh --check`` run on the tree of
commit 0c629fe (section 11.2). The kit cells were run on the same tree by
``study/kitcells/run.sh sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1
sg13g2_dlygate4sd3_1``, whose output is tests/cases/balance/kitcells.txt. Each
kit cell is extracted from the kit's GDS by Magic with the kit's set-up, the
nominal ngspice style and capacitance only, as the project's own cells are,
and simulated with the deck writer and figures of odrac/char. The spread is
the longer delay over the shorter, less one.

.. list-table:: Table 15. Delay cells at the middle index point
   :header-rows: 1
   :widths: 26 14 10 10 10 10 10 10

   * - cell, state
     - corner
     - rise, ps
     - fall, ps
     - spread
     - rise slew, ps
     - fall slew, ps
     - A, fF
   * - dly2_1 before
     - typ
     - 438
     - 458
     - 4.6%
     - 307
     - 148
     - 4.75
   * - dly2_1
     - typ
     - 400
     - 396
     - 1.2%
     - 242
     - 188
     - 2.06
   * - dlyp4_1, S1 S0 = 00
     - typ
     - 673
     - 667
     - 0.8%
     - 290
     - 191
     - 2.57
   * - dlyp4_1, 01
     - typ
     - 781
     - 794
     - 1.6%
     - 289
     - 192
     - 2.57
   * - dlyp4_1, 10
     - typ
     - 906
     - 909
     - 0.3%
     - 289
     - 192
     - 2.57
   * - dlyp4_1, 11
     - typ
     - 987
     - 998
     - 1.1%
     - 288
     - 192
     - 2.57
   * - sg13g2_dlygate4sd1_1
     - typ
     - 386
     - 391
     - 1.3%
     - 270
     - 202
     - 2.18
   * - sg13g2_dlygate4sd2_1
     - typ
     - 448
     - 463
     - 3.3%
     - 270
     - 205
     - 2.20
   * - sg13g2_dlygate4sd3_1
     - typ
     - 656
     - 667
     - 1.7%
     - 275
     - 216
     - 2.24
   * - dly2_1 before
     - slow
     - 673
     - 647
     - 3.9%
     - 483
     - 236
     - 4.48
   * - dly2_1
     - slow
     - 606
     - 614
     - 1.3%
     - 375
     - 310
     - 2.01
   * - dlyp4_1, S1 S0 = 00
     - slow
     - 1070
     - 1018
     - 5.1%
     - 460
     - 309
     - 2.46
   * - dlyp4_1, 01
     - slow
     - 1270
     - 1241
     - 2.4%
     - 460
     - 310
     - 2.46
   * - dlyp4_1, 10
     - slow
     - 1442
     - 1397
     - 3.2%
     - 458
     - 310
     - 2.46
   * - dlyp4_1, 11
     - slow
     - 1600
     - 1568
     - 2.0%
     - 457
     - 310
     - 2.46
   * - sg13g2_dlygate4sd1_1
     - slow
     - 585
     - 591
     - 1.0%
     - 418
     - 334
     - 2.13
   * - sg13g2_dlygate4sd2_1
     - slow
     - 671
     - 688
     - 2.5%
     - 418
     - 338
     - 2.15
   * - sg13g2_dlygate4sd3_1
     - slow
     - 991
     - 1008
     - 1.7%
     - 427
     - 354
     - 2.19
   * - dly2_1 before
     - fast
     - 288
     - 347
     - 20.5%
     - 199
     - 105
     - 5.11
   * - dly2_1
     - fast
     - 267
     - 267
     - 0.3%
     - 156
     - 129
     - 2.12
   * - dlyp4_1, S1 S0 = 00
     - fast
     - 457
     - 454
     - 0.7%
     - 189
     - 127
     - 2.71
   * - dlyp4_1, 01
     - fast
     - 512
     - 521
     - 1.7%
     - 189
     - 127
     - 2.71
   * - dlyp4_1, 10
     - fast
     - 608
     - 611
     - 0.6%
     - 189
     - 128
     - 2.71
   * - dlyp4_1, 11
     - fast
     - 649
     - 657
     - 1.2%
     - 188
     - 128
     - 2.71
   * - sg13g2_dlygate4sd1_1
     - fast
     - 254
     - 268
     - 5.5%
     - 173
     - 138
     - 2.24
   * - sg13g2_dlygate4sd2_1
     - fast
     - 301
     - 323
     - 7.3%
     - 174
     - 141
     - 2.26
   * - sg13g2_dlygate4sd3_1
     - fast
     - 452
     - 471
     - 4.2%
     - 177
     - 149
     - 2.30

dly2_1 and all four states of dlyp4_1 meet both limits at all three corners.
The spread of dly2_1 is 1.3% at most, and its fall slew lies 6 to 7% under the
kit gate's at every corner. dlyp4_1 was not altered, and at the fast corner
its states spread 1.7% at most. The mean delay of dly2_1 is 398 ps at the
typical corner, 11% under that of the two-stage cell (448 ps) and 2% over the
kit gate's (389 ps). Its rise slew (242 ps typical) is now faster than the kit
gate's (270 ps), and its input capacitance fell from 4.75 fF to 2.06 fF, near
the kit gate's 2.18 fF. Neither is held to a limit. The kit gates themselves
spread 4.2 to 7.3% at the fast corner.

11.1 Sizing study
~~~~~~~~~~~~~~~~~

The design was chosen with ``study/dly2/run.sh``, which runs each sizing of
its list at the three corners at schematic level beside the kit cell's
schematic. For each sizing it prints fall less rise as a share of the mean
delay (the skew) at each corner and the range of the skew over the corners.
The next table gives part of its list from its run on the tree of commit
0c629fe. Stages are given as NMOS width/PMOS width/length in um, input stage
first.

.. list-table:: Table 16. Skew of dly2_1 sizings at schematic level
   :header-rows: 1
   :widths: 16 36 8 8 8 8 8 8

   * - sizing
     - stages
     - typ
     - slow
     - fast
     - range
     - mean typ, ps
     - fall slew / kit's
   * - today
     - 0.30/0.46/0.55, 2 x 0.80/0.50/0.13
     - +3.8%
     - -5.2%
     - +18.2%
     - 23.4
     - 440
     - 0.75
   * - first_l80_p30
     - 0.30/0.30/0.80, 2 x 0.80/0.50/0.13
     - +30.3%
     - +27.3%
     - +39.3%
     - 12.0
     - 568
     - 1.02
   * - first_l30_p120
     - 0.30/1.20/0.30, 2 x 0.80/0.50/0.13
     - -41.3%
     - -49.6%
     - -33.6%
     - 16.0
     - 333
     - 0.56
   * - both_long_25
     - 0.30/0.46/0.45, 2 x 0.80/0.80/0.25
     - -0.3%
     - -4.9%
     - +7.2%
     - 12.1
     - 537
     - 0.88
   * - long_first
     - 0.30/0.60/0.44 twice, 0.80/1.00/0.13 twice
     - -1.6%
     - -5.5%
     - +7.8%
     - 13.3
     - 546
     - 0.92
   * - long_middle
     - 0.80/1.33/0.13, 0.30/0.40/0.20 twice, 0.80/1.33/0.13
     - -0.0%
     - +2.2%
     - -0.7%
     - 2.9
     - 361
     - 0.98
   * - wide_last_20
     - 0.30/0.50/0.13, 0.30/0.50/0.20, 0.80/1.25/0.20, 0.80/1.25/0.13
     - -10.1%
     - -7.6%
     - -9.0%
     - 2.5
     - 402
     - 0.93
   * - wide_last_p50
     - 0.30/0.50/0.13 twice, 0.80/1.25/0.275, 0.80/1.25/0.13
     - +0.0%
     - +1.5%
     - +2.6%
     - 2.6
     - 396
     - 0.94
   * - wide_last_q115
     - 0.30/0.60/0.13 twice, 0.80/1.15/0.275, 0.80/1.15/0.13
     - -3.2%
     - -1.0%
     - -2.0%
     - 2.2
     - 396
     - 0.94
   * - wide_last_q133
     - 0.30/0.60/0.13 twice, 0.80/1.33/0.275, 0.80/1.33/0.13
     - +1.4%
     - +3.8%
     - +2.4%
     - 2.4
     - 389
     - 0.94
   * - chosen
     - 0.30/0.60/0.13 twice, 0.80/1.25/0.275, 0.80/1.25/0.13
     - -0.5%
     - +1.9%
     - +0.6%
     - 2.4
     - 392
     - 0.94

The fall slew column is the greatest ratio over the three corners of the
cell's fall slew to that of the kit gate's schematic. At every two-stage
sizing of the list the skew moves by 12 to 27 points of the mean over the
corners, with the fast corner above the slow one, so no resize of the
two-stage cell holds 10% at all three. Two causes add up. The input stage's
switching threshold moves with the corner against an input ramp whose slew is
the same at every corner, and a long-channel input stage moves it most. With a
20 ps ramp (``SLEW=20p study/dly2/run.sh``, the same list) the range of the
two-stage cell falls from 23.4 to 10.0 points and that of the long-channel
first pair from 13.3 to 2.3 points. The rest is the long-channel stage's own
balance, which a short output stage does not cancel, and two long stages leave
12 to 16 points.

Four stages whose input stage has a short channel hold the range to about 3
points. The kit gate's arrangement, a long pair between two short stages, fits
seven sites only with the outer stages in one strip and so with one set of
widths. Its sizing with the least skew (long_middle) has a mean delay of 361
ps and a fall slew within 2% of the kit gate's. The drawn design puts the two
narrow short stages in one strip and the wide third and output stages in the
other, so that three of the four stages have short channels and the one long
stage is wide and drives only the output gate. Moving channel length from the
second stage to the third, from wide_last_20 to wide_last_p50, raises the skew
by about 10 points at about the same mean delay, and the width of the output
PMOS places it near zero. From 1.15 um to 1.33 um that width moves the skew by
about 5 points without changing its range.

11.2 Checks and limits
~~~~~~~~~~~~~~~~~~~~~~

The kit cells' delays and slews lie within 2% of the kit's own Liberty files
at all three corners (the same run prints both). Their input capacitance does
not: 2.18 fF on the extracted netlist against 1.49 fF in the kit's typical
Liberty. Two further runs of the same deck, which the study does not keep,
split the difference. The extracted devices without wiring give 1.24 fF, and
the kit's schematic gives 1.72 fF. The extracted wiring on A adds about 0.94
fF, of which 0.35 fF couples A to the first inverter's output, which swings
the other way and so counts about twice in charge over swing. Which netlist
the kit's figure comes from is not known.

The study's extraction was checked against the project's flow with
``study/kitcells/run.sh --check``, which builds dly2_1 of the last commit and
runs the same deck on the netlist of ``signoff extract`` and on the study's
own Magic netlist. On commit 919e4ad both gave 381 and 513 ps, 304 and 316 ps
and 5.01 fF at the typical corner and 589 and 753 ps, 470 and 525 ps and 4.73
fF at the slow corner, equal to the committed Liberty of that commit. Run on
the tree of commit 0c629fe, with f097489 as the last commit and so the
two-stage cell of c0cbb96, both gave the committed Liberty's figures of Table
13 at the typical and slow corners, and 288 and 347 ps, 199 and 105 ps and
5.11 fF at the fast corner. A cell without its own taps has a floating well
and substrate in that extraction, so the study ties the device bodies to VDD
and VSS as tap_1 would. Without that, dly2_1 came out 6 to 8% fast.

The switching threshold of dly2_1 and its figures under mismatch and with the
kit's corner extraction styles were not run. The link16 block (Link block,
section 2) was placed and routed again with this dly2_1, whose pins moved from
tracks 1 and 5 to tracks 2 and 6, and signoff's routed check passed on it in
the sign-off run of commit 0c629fe. The cell's area is unchanged, and so are the
block's cell counts and line lengths.
