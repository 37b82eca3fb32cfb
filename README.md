# Odrac

Odrac is a cell library for a repeaterless current-mode link on IHP SG13G2. A
weak and a strong driver push a small current into a long on-chip line, a
shorted-inverter termination at the far end holds the line near its switching
point, and an amplifier inverter restores full CMOS levels. The cells are drawn
by the project's own Python generators on klayout.db, from primitive PCells
registered in the KLayout library `OdracPrimitives`.

## 1 Row template

Every row cell sits on `odrac_site`, 0.48 um by 3.36 um (8 Metal1 tracks of
0.42 um). VSS and VDD are 0.28 um Metal1 rails centred on the cell's bottom and
top edges, and every pin is on Metal1 with a Via1 landing on a Metal2 track.
The cells carry no well or substrate ties and sit between tap_1 cells, placed
with taps at most 84 sites (40.32 um) apart in a row, so that no Activ lies
more than 19.86 um from a tie. The edges and their rules are derived in
`odrac/row.py` and explained in doc/row.rst.

## 2 Cells

The cells built so far are listed below. The rest of the set is on the pending
list (section 9).

| cell      | pins         | function                                          | sites |
|-----------|--------------|---------------------------------------------------|-------|
| tap_1     | VDD, VSS     | N+ tie in the NWell to VDD, P+ tie to VSS         | 2     |
| fill_1    | VDD, VSS     | filler that carries the rails and wells           | 1     |
| dly2_1    | A, X         | X = A, cascaded-inverter delay                    | 7     |
| cms_rx_1  | A, Y         | Y = A, shorted-inverter termination and amplifier | 11    |
| cms_wtx_1 | A, Z         | Z = A at reduced swing, weak driver               | 24    |
| cms_otx_1 | A, Z         | Z = A, dynamic-overdrive strong driver            | 28    |
| dlyp4_1   | A, S0, S1, X | X = A, four-tap delay selected by S1 S0           | 66    |

Each cell has a generator under `odrac/cells/`, a schematic in `cells/CELL.cdl`
that is written apart from the layout and never derived from it, and a LEF abstract in `lef/CELL.lef` read back from the layout
by `odrac/views/lef.py`.

tap_1, fill_1, dly2_1 and cms_rx_1 are drawn compactly, with their gate
contacts between the NMOS and PMOS devices. The other cells are
drawn on a routing grid by `odrac/cells/grid.py`. Its lines are the Metal2
tracks, 0.48 um apart, and its rows are the Metal1 tracks, 0.42 um apart, so a
contact pad, a poly pad or a Via1 landing fits on any node. Columns and gates
stand on lines, and the nets are routed on Metal1 and poly with contacts
between them by a negotiated-congestion router, which shares no node between
two nets in its result. The drivers' NMOS and PMOS stacks stand on the same
lines, with fingers narrow enough to leave two rows between the bands for gate
contacts and the nets that cross there. `python -m odrac.cells.margin` routes
each gridded cell in ten net orders and prints the round of each, and
tests/test_margin.py holds the committed order to half the round limit
(dlyp4_1 misses it, doc/drivers.rst section 7). The LEF files and `lef/odrac_site.lef` are generated
and committed, and the sign-off holds them equal to a fresh build. GDS files are
built under `build/gds/` and never committed.

Every pin is one rectangle on Metal1.pin under its label, and that rectangle
lies wholly on the pin's Metal1. A grid pin's rectangle is its Via1 landing. On
the compact cells it is a box of the same size, upright or across, centred on
the pin point, and the rails carry their whole rail. Magic reliably makes a
port of a label only on a pin rectangle. When the pins were drawn as the merged
polygons of their nets, it made no port of A and Z of both drivers, A of
cms_rx_1 or A and X of dlyp4_1. The LEF pin still lists every Metal1 rectangle
of the net under the label. The views stage `magic ports`
(`python -m odrac.views.ports`) reads each built GDS into Magic with the kit's
magicrc and holds the cell's ports, rails included, to the pins on the
`.SUBCKT` line of its schematic. A missing tool or file, a Magic error or a
line of Magic's output that is not understood fails the stage.
tests/test_ports.py also checks with KLayout that each label sits on exactly
one Metal1.pin box on Metal1.

## 3 Primitive PCells

The primitives are `finger_stack` (type, w, l, fingers, stack), `contact_column`
(layers, height), `rail_pair` (width in sites) and `tap_strip` (width in sites),
each with a `cell_name`. Parameters are strings such as `"0.84u"`, as for the
kit's SG13_dev PCells. A value that is off the 5 nm grid, has an unknown unit,
does not fit the row or lies outside the range in the next table is refused
with a message naming the parameter. Through KLayout the refusal is the only
shape drawn, as text on the error layer.

| PCell          | parameter | least                 | greatest                  |
|----------------|-----------|-----------------------|---------------------------|
| finger_stack   | w         | 0.30u                 | 0.80u (n), 1.33u (p)      |
| finger_stack   | l         | 0.13u                 | 10u                       |
| finger_stack   | fingers   | 1                     | 64                        |
| finger_stack   | stack     | 1                     | 8                         |
| contact_column | height    | one cut, 0.16u (Cont) or 0.19u (Via1) | 100u      |
| rail_pair      | width     | 1 site                | 400 sites                 |
| tap_strip      | width     | 2 sites               | 400 sites                 |

The greatest values keep the largest variant under 6 mm on a side, far inside
the 32-bit range of the layout database. Each parameter's description in
KLayout states its range. `cell_name` is a letter followed by letters, digits
or underscores, and it names the cell in `odrac.pcells.instance()` and the
variant that `Layout.create_cell(name, "OdracPrimitives", parameters)` makes.
KLayout adds a suffix such as `$1` when two variants carry one name.

```
klayout -e -r scripts/load_library.py     # GUI session with OdracPrimitives
klayout -zz -r scripts/load_library.py    # batch check that the library loads
```

Each primitive carries a prBoundary at which copies abut in either flip. The
box of a finger stack runs from the centre of its first contact column to the
centre of its last and spans its Activ in height, so abutted copies share the
end column and its diffusion. The box of a contact column lies half a spacing
outside each of its layers, with the array spacing for the cuts, so abutted
copies keep every spacing and never merge. rail_pair and tap_strip abut at the
cell boundary, and copies flipped top to bottom share a rail as flipped rows
do.

Drawn as a PCell, a finger stack lengthens its gate ends wherever gates with
plain Gat.c ends would fall under the least area of Gat.e, as at l 0.13 um
and w up to 0.33 um. A contact column drawn as a PCell grows its Activ or
GatPoly to the least area of Act.d or Gat.e. Row cells join their gates
across the band and keep the plain ends.

`python -m odrac.instances` draws a fixed set of 48 instances into
`build/primitives/`. Each PCell is drawn at its least and at a typical set of
parameters, and the finger stack and contact column also at the sets that
failed when copies were placed at their bounding box in the first review,
each alone and abutted to a copy of itself in both flips. A copy
mirrored left to right is placed beside the first one and a copy mirrored top
to bottom above it, except for a finger stack, whose copy is placed beside it
in both flips. A finger stack or an Activ contact column has a two-site tap
strip on its left, whose VSS or VDD is its bulk and whose N+ tie meets LU.a
for P+ Activ in NWell. Where some N+ Activ outside NWell lies more than LU.b's
20 um from that strip's P+ tie, as in the three n_long instances, a tap strip
as wide as the instance lies above it, flipped top to bottom so that the two
share the VDD rail as flipped rows do, and its P+ tie runs along the whole
stack. Its VSS rail is a second Metal1 piece of VSS, which both P+ ties join
through the substrate. The kit's deck flags an N+ Activ under LU.b only when
no part of it lies within reach of a tie, so `odrac.instances.out_of_reach`
measures the reach of each part, and tests/test_instances.py holds every
instance to it. The parameter sets are given in the next table.

| PCell          | set       | parameters                               |
|----------------|-----------|------------------------------------------|
| finger_stack   | least     | n, w 0.30u, l 0.13u, 1 finger, stack 1   |
| finger_stack   | typical   | p, w 1.00u, l 0.13u, 2 fingers, stack 2  |
| finger_stack   | gate_area | p, w 0.30u, l 0.13u, 7 fingers, stack 2  |
| finger_stack   | n_stack   | n, w 0.49u, l 130n, 5 fingers, stack 3   |
| finger_stack   | n_long    | n, w 0.3u, l 5u, 6 fingers, stack 1      |
| finger_stack   | p_odd     | p, w 0.87u, l 130n, 3 fingers, stack 1   |
| finger_stack   | p_stack   | p, w 1.29u, l 0.13u, 4 fingers, stack 3  |
| contact_column | least     | Activ/Metal1, height 0.16u               |
| contact_column | typical   | Metal1/Metal2, height 0.80u              |
| contact_column | activ     | Activ/Metal1, height 2.975u              |
| contact_column | poly      | GatPoly/Metal1, height 1.2u              |
| contact_column | via       | Metal1/Metal2, height 1.2u               |
| rail_pair      | least     | width 1                                  |
| rail_pair      | typical   | width 4                                  |
| tap_strip      | least     | width 2                                  |
| tap_strip      | typical   | width 4                                  |

Each instance has a schematic in `cells/primitives/`, written apart from the
layout. The finger stack schematics are generated from the parameter sets
alone by `python -m odrac.instances --cdl cells/primitives`, and the tests hold
the committed files equal to that output. The gates of a finger stack are not
contacted, so they are open nets in the schematic as well. `make primitives` draws the set and runs
`signoff run signoff/primitives.toml`.

## 4 Liberty and Verilog

`make lib` characterises every cell at the corners typ_1p20V_25C,
slow_1p08V_125C and fast_1p32V_m40C with `odrac/char`, on the netlists that
`signoff extract signoff/odrac.toml` writes, and writes
`build/lib/odrac_CORNER.lib`, `build/lib/odrac_termination.txt` and
`build/verilog/CELL.v`. The committed copies in `lib/` and `verilog/` are held
equal to these by the sign-off. The tables are 7 by 7 on the kit's slew and
load index, with delays at 50% and slews from 20% to 80%, both taken as a
share of each pin's own settled swing, so a reduced-swing pin has a slew. Pin
capacitance, every leakage state and rise and fall energy are written for
every input. dlyp4_1 has one A to X arc for each select state (`when` and
`sdf_cond`). The CMS cells are characterised inside the fixtures of
`signoff/odrac.toml` and carry `dont_use`; doc/drivers.rst, section 10,
states how each one is modelled. `lib/odrac_termination.txt` gives the
termination point and resistance of cms_rx_1. The specification names the
typical and slow corners. The fast corner is the library's own (process ff,
1.32 V, -40 C, wire resistance and capacitance at their best case), for a
user's hold analysis of paths into these lanes, and every specification row is
run there as well, so the peak supply current is checked where the currents
are highest.

The rx, swing, link and link_doc benches also run at slow_1p08V_25C and
slow_1p08V_m40C, slow transistors at 1.08 V and 25 C and -40 C, which have no
Liberty. At 1.08 V the lane's devices work near their thresholds, so their
currents fall as the thresholds rise when cold, and 125 C is not the lane's
worst temperature. Every row of the specification is therefore held at five
corners: typical transistors at 1.2 V and 25 C, slow transistors at 1.08 V and
-40, 25 and 125 C, and fast transistors at 1.32 V and -40 C. Other crossings
of the supply range (1.08 to 1.32 V) and the temperature range (-40 to 125 C),
and the sf and fs transistor corners, are not run.

Each ngspice run is one process with one thread in its own folder under
`build/char/CORNER/CELL/`, which holds the deck, a `.spiceinit` with absolute
paths to the kit's OSDI models, and the log. A run fails on a non-zero exit, on
any measure that ngspice reports as failed and on a missing value. The runs are
spread over every core with `make -j`. The Verilog models take their specify
delays from the committed typical Liberty, at the middle of each table.

## 5 Link block

`make block` places and routes `link16`, sixteen data lanes and a strobe lane
of the central cells, with OpenROAD. The netlist `block/link16.v` is generated
by `block/link16.py`. `block/flow.tcl` floorplans on `odrac_site` with the
transmitters along the left edge and the receivers along the right edge, about
200 um apart, places tap_1 as tap and end cap at the tie distance that
`python -m odrac.row --tcl` writes, builds the project's own tracks
(`block/tracks.tcl`) and power grid (`block/pdn.tcl`), and places, fills and
routes the block. `block/stream.py` merges the cells' GDS into
`build/block/link16.gds` with KLayout, and `odrac/blockreport.py` reads the
size, the cells and each line's routed length from the database into
`build/block/report.txt`. Everything stays under `build/block/`. The block is
described in doc/block.rst, and the sign-off's `routed` check runs the kit's
DRC and LVS on it.

## 6 Line and benches

The link benches drive a 6 mm line of Metal5, 0.42 um wide, between grounded
Metal5 shields over a Metal4 plane. `python -m odrac.line` computes its R, L
and C per mm from the kit's typical ITF, scales R and C for the slow corner by
the kit's maximum over nominal OpenRCX rules and R to 125 C with the
temperature coefficient of the kit's metal resistor model, does the same for
the fast corner with the minimum rules and -40 C, and prints the four lines
(kit typical, kit slow, kit fast and the document line) side by side.
`--out DIR` writes each as a 60-section ngspice subcircuit. The arithmetic is
in doc/line.rst. The benches take the slow line's R to the temperature of each
slow corner, and the source of the cooler slow corners keeps the ramp of the
kit's slow Liberty, the only one at 1.08 V.

`python3 -m odrac.bench rx` and `python3 -m odrac.bench swing` are the
receiver-step and line-swing benches. `signoff run` calls them at each corner
on the netlists it extracts, through the `[[bench]]` entries of
`signoff/odrac.toml`, and they print the figures that the specification
limits. `python3 -m odrac.bench swing_static` computes the settled swing a
second way, from operating points. The benches and their results are
described in doc/proof.rst.

`python3 -m odrac.bench link` runs the CMS-Fb lane (cms_wtx_1, cms_otx_1, the
line and cms_rx_1) and a chain of two sg13g2_buf_8 on the same line from one
PRBS7 source. It searches the highest rate at which both eye edges clear the
termination point by the receiver step and Y carries every bit, and it prints
the delay, peak supply current, steepest slope and power at 1 Gb/s of both
circuits and their ratios. `link_doc` does the same on the document line.
Both run under `signoff run` at each corner, and each uses as many ngspice
processes as it has cores to run on. `python3 -m odrac.bench.eyeplot` draws
an eye diagram from a run's waveform table with ImageMagick. The results are
in doc/link.rst.

Both study scripts of doc/line.rst section 7,
`study/line/run.sh` (a field solve of the line's cross-section) and
`study/line/rcx.sh` (OpenRCX on a probe layout), run apart from CI.

## 7 Tools

The project needs these tools on the machine:

| tool | used for |
|------|----------|
| `signoff` | the project's sign-off (DRC, LVS, extraction, LEF, models, benches, faults) |
| KLayout 0.30 | the Python module `klayout` for the generators, from PyPI |
| ngspice | the characterisation and the studies, and called by `signoff` |
| OpenROAD | placement and routing of the link block, and reading its database |
| Magic, Netgen | called by `signoff`, and Magic by the `magic ports` stage of `make` |
| ImageMagick 7 (`magick`) | the eye diagrams of doc/link.rst, from the Debian package imagemagick-7.q16 |
| the SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | rules, layers, models and the kit's DRC deck |

The rule values are read from the `c4m-pdk-ihpsg13g2` technology object of
PDKMaster (pdkmaster 0.12.1 with c4m-pdk-ihpsg13g2 0.1.3, both from PyPI).
Rules that PDKMaster does not carry, and every rule when it cannot be imported,
come from the kit's DRC deck defaults. Every build prints which source was read.

## 8 Build and test

Both commands set themselves up on a fresh machine. They install the Debian
packages in `debian-packages.txt` where missing and a venv under `.venv` from
`requirements.txt`.

```
make          # every view, the block, signoff run signoff/odrac.toml, then make primitives
make lib      # extraction, characterisation, Liberty and Verilog only
make block    # the placed and routed link block under build/block
make test     # unit tests
make eyes     # eye diagrams of doc/link.rst from the last signoff run
```

The unit tests include two hand-placed rows of the project's cells between
two tap_1, at the greatest tap pitch of doc/row.rst and one site wider, which
tests/test_tie_rows.py runs through the kit's DRC deck with its extra rules
(about 40 s). `python -m odrac.tierow` runs the same two rows on their own.

`.ci/run` runs `make test` and then `make` with an empty HOME, and prints the
pending list and `build/ci_times.txt`.

The ngspice studies behind doc/drivers.rst are run apart from CI, each run in
its own folder under `build/study/`:

```
study/drivers/run.sh      # driver sizing on the document line, about 8 min on 5 cores
study/drivers/levels.sh   # DC levels of Z on the extracted drivers
study/dlyp4/run.sh        # dlyp4_1 delays on its extracted netlist
study/dly2/run.sh         # dly2_1 sizings at schematic level beside the kit delay gate
study/kitcells/run.sh     # kit delay gates on their own Magic extraction, about 11 min with JOBS=3
```

`study/kitcells/run.sh sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1
sg13g2_dlygate4sd3_1` writes the table kept in tests/cases/balance/kitcells.txt,
against which tests/test_balance.py holds the fall slew of dly2_1 and dlyp4_1.
With `--check` first it also runs dly2_1 of the last commit on both its
netlists.

## 9 Sign-off

`signoff run signoff/odrac.toml` judges what `make` has just built. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` passed every check that is not on the pending list
`signoff/pending`, which holds every cell, check, specification row and planted
fault not built or not met yet, each with its reason. No release is cut while
the list holds a row. The specification's limits are in
`signoff/odrac.limits.toml`, a locked file that is never edited here.
