Test line
=========

The link benches drive a 6 mm line of Metal5, 0.42 um wide, with a grounded
Metal5 shield 0.42 um away on each side and a grounded Metal4 plane below. It
is modelled as a distributed RLC line of 60 equal pi sections. The per-mm
values are computed by odrac/line.py from the kit's typical ITF stack, its
OpenRCX rules and its resistor models, and every figure in this document was
printed by ``python -m odrac.line`` on the kit in $PDK_ROOT/ihp-sg13g2.

1 Geometry and stack
--------------------

The line's geometry and the values read from
libs.tech/parasitics/itf/sg13g2_typ.itf are listed below. The dielectric
height is the sum of every DIELECTRIC entry between Metal5 and Metal4 in the
ITF, which is ox4 alone in the kit.

.. list-table:: Table 1. Geometry and stack
   :header-rows: 1
   :widths: 40 20 40

   * - quantity
     - value
     - source
   * - width w
     - 0.42 um
     - line
   * - spacing s to each shield
     - 0.42 um
     - line
   * - Metal5 thickness t
     - 0.49 um
     - CONDUCTOR Metal5 THICKNESS
   * - Metal5 sheet resistance
     - 0.088 ohm/sq
     - CONDUCTOR Metal5 RPSQ
   * - Metal5 least width and spacing
     - 0.2 um, 0.21 um
     - CONDUCTOR Metal5 WMIN, SMIN
   * - dielectric height h
     - 1.03 um
     - DIELECTRIC ox4 THICKNESS
   * - relative permittivity
     - 4.1
     - DIELECTRIC ox4 ER

A width below WMIN or a spacing below SMIN is refused, and so are dielectrics
of different ER between the two metals, because the capacitance formula takes
one permittivity. A garbled or truncated ITF entry stops the command with the
file's line number.

2 Resistance
------------

The resistance per mm is the sheet resistance over the width,
0.088 / 0.42 um x 1000 um = 209.5 ohm/mm at 25 C.

3 Capacitance
-------------

The capacitance is the closed-form three-wire model of Multilevel Metal
Capacitance Models for CAD Design Synthesis Systems (IEEE Electron Device
Letters, 1992), for a wire between two grounded neighbours over a ground
plane. With eps = 4.1 eps0 and all lengths in um::

   Cg / eps = w/h + 2.217 (s/(s + 0.702 h))^3.193
              + 1.171 (s/(s + 1.510 h))^0.7642 (t/(t + 4.532 h))^0.1204
   Cc / eps = 1.144 (t/s) (h/(h + 2.059 s))^0.0944
              + 0.7428 (w/(w + 1.592 s))^1.144
              + 1.158 (w/(w + 1.874 s))^0.1612 (h/(h + 0.9801 s))^1.179
   C        = Cg + 2 Cc

Both shields are grounded, so both coupling terms count in full. For the line,
Cg is 27.9 fF/mm and Cc is 78.7 fF/mm to each shield, which gives C =
185.2 fF/mm.

4 Inductance
------------

The inductance is the loop inductance with the return current split equally
between the two shields, from geometric mean distances::

   L = mu0 / (2 pi) ln(d^2 / (g sqrt(2 g d)))

Here d = w + s = 0.84 um is the centre distance from the line to a shield and
g = 0.2235 (w + t) = 0.203 um is the geometric mean radius of a rectangular
bar, the same for the line and the shields. This gives L = 0.356 nH/mm. The
Metal4 plane is taken to carry none of the return current. Any share it takes
at high frequency lowers the loop inductance, so the value is an upper
estimate.

5 Slow and fast corners
-----------------------

The kit has one ITF, for the typical stack at 25 C, and OpenRCX rules for its
minimum, nominal and maximum corners
(libs.tech/librelane/openrcx/ihp-sg13g2.{min,nom,max}.magic.rules). The slow
line scales the typical R and C each by the ratio of the maximum rules to the
nominal ones, and the fast line by the ratio of the minimum rules to the
nominal ones. The Metal5 tables of those rules hold a width of 0.2 um only, so
both ratios are read at 0.2 um and not at the line's width. The resistance
ratio does not depend on width. The capacitance ratio is read at the line's
spacing, from the table of a wire with both neighbours over Metal4, and is
interpolated linearly between rows when the spacing falls between them. A
spacing outside the table is refused.

The ratios and the rule entries they come from are listed below. OpenRCX
gives a wire both the coupling and the fringe of a row once for each side, as
its own extraction of a probe layout shows (section 7), so a shielded wire
has twice the sum of the two columns.

.. list-table:: Table 2. Corner ratios at width 0.2 um
   :header-rows: 1
   :widths: 12 24 20 22 22

   * - quantity
     - rule table
     - nominal
     - maximum, slow ratio
     - minimum, fast ratio
   * - R
     - Metal 5 RESOVER 0, res
     - 0.000444444 kohm/um
     - 0.000520202 kohm/um, 1.1705
     - 0.000368687 kohm/um, 0.8295
   * - C
     - Metal 5 OVER 4, s = 0.42 um
     - 0.000550330 pF/um
     - 0.000611926 pF/um, 1.1119
     - 0.000499437 pF/um, 0.9075

The resistance is then scaled to the temperature T with the linear
coefficient of the kit's metal resistance model, TC1 = 3.53e-3 per kelvin,
read from the Rparasitic subcircuit in
libs.tech/ngspice/models/resistors_mod.lib. R(T) = R (1 + TC1 (T - 25 C)),
which is a factor of 1.353 at 125 C and 0.7705 at -40 C. A resistor in ngspice keeps its value at
any temperature, so the temperature is applied here and never left to the
simulator. L is the same at every corner.

kit_line() takes the corner's SIGNOFF_RES and SIGNOFF_CAP settings. The
setting typ keeps the typical value, wcs applies the maximum ratio and bcs the
minimum ratio, and any other setting is refused. The typical line is typ, typ
at 25 C, the slow line wcs, wcs at 125 C, and the fast line bcs, bcs at -40 C.
tests/test_line.py holds the slow and the fast line each to a hand
calculation from the rule entries of Table 2 and TC1.

6 Lines
-------

The four lines used by the benches are listed below per mm and for 6 mm, as
``python -m odrac.line`` prints them. The
document line is the one of Current Mode Interconnect, section 2.7, and is run
as a comparison only.

.. list-table:: Table 3. Lines per mm and for 6 mm
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - quantity
     - kit typical
     - kit slow
     - kit fast
     - document
   * - R, ohm/mm
     - 209.5
     - 331.8
     - 133.9
     - 244.0
   * - L, nH/mm
     - 0.356
     - 0.356
     - 0.356
     - 1.5
   * - C, fF/mm
     - 185.2
     - 206.0
     - 168.1
     - 201.0
   * - R, 6 mm, ohm
     - 1257
     - 1991
     - 804
     - 1464
   * - L, 6 mm, nH
     - 2.14
     - 2.14
     - 2.14
     - 9.0
   * - C, 6 mm, pF
     - 1.111
     - 1.236
     - 1.009
     - 1.206

``python -m odrac.line --out DIR`` writes the four lines as ngspice
subcircuits line_typ, line_slow, line_fast and line_doc (files line_typ.inc,
line_slow.inc, line_fast.inc and line_doc.inc), each with the ports near and
far. Each of the 60 sections is a series R and L with C/2 to ground at either
end.

7 Closed form against the rules
-------------------------------

The closed-form capacitance was compared with the nominal OpenRCX rule at the
rule's own width and the line's spacing (w = 0.2 um, s = 0.42 um, Metal 5
OVER 4), and with a field solve of the same cross-sections. The next table
gives the capacitance per unit length of the middle wire from each.

.. list-table:: Table 4. Capacitance of a Metal5 wire between grounded shields over Metal4, fF/mm
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - w, s in um
     - closed form
     - field solve
     - OpenRCX, nominal rule
     - closed form over rule
   * - 0.42, 0.42
     - 185.2
     - 186.9
     - 550.3
     - 0.34
   * - 0.2, 0.42
     - 165.4
     - 168.0
     - 550.3
     - 0.30
   * - 0.2, 2.1
     - 92
     - 94.6
     - 212.6
     - 0.43

The OpenRCX column is the middle net's total from ``study/line/rcx.sh``,
which writes a DEF of three Metal5 wires 100 um long over a Metal4 plane,
extracts it with ``extract_parasitics`` and the nominal rules, and reads the
SPEF. Each neighbour gets the coupling column and each side the fringe
column, and the rule has no row for 0.42 um, so the two widths give the same
figure. The field solve is ``study/line/run.sh``, a finite-volume solution of
Laplace's equation over the cross-section in one dielectric of ER 4.1, with
the plane 1.03 um below the wires and a grounded box 20 um from them, at a
grid pitch of 0.005 um. Halving the pitch or doubling the box changes the
totals by less than 0.3%.

The closed form lies within 3% of the field solve, and both lie at a third of
the rule, so the test against the rule fails by its 30% margin and is kept as
a known miss in tests/known_misses.txt. Most of the difference is coupling.
The rule gives 244 fF/mm to each neighbour at 0.42 um, against 68 fF/mm from
the field solve and 42 fF/mm for the sidewalls alone as parallel plates, and
its coupling column is the same in every Metal 5 table whatever lies above or
below. Magic's own sidewall coefficient for Metal5 gives about 120 fF/mm. The
cause has not been found. The benches take C from the closed form and use the
rules only for the slow-corner and fast-corner ratios, which do not depend on
the factor of two per side. The settled swing does not depend on the line's capacitance,
but the link bench's rate does, so a link run on a line with the rule's
capacitance would show how much the choice matters.
