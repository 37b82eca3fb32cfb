Row template
============

Every Odrac cell is built on one row template of NMOS below and PMOS above,
with shared power rails at the cell top and bottom. All edges of the template
are derived from the SG13G2 layout rules by row.derive() in odrac/row.py. The
rule source read for the values below is PDKMaster c4m-pdk-ihpsg13g2 0.1.3
(PDKMaster 0.12.1), with the kit's KLayout rule deck for the rules PDKMaster
lacks. Coordinates are in micrometres from the cell's lower left corner.

1 Site and rails
----------------

The site odrac_site is one Metal2 pitch wide and eight Metal1 tracks high, so
every site edge lies on a vertical track and both rails lie on horizontal
tracks. Its LEF gives CLASS CORE and SYMMETRY Y, as for the kit's own core
site.

The rails are Metal1, centred on y = 0 for VSS and on the cell top for VDD,
and abutting rows share them. Their width is kept under M1.e_w, the width
above which M1.e asks 0.22 um of space beside a run longer than 1 um. A rail is
therefore never wide metal, and a minimum wire on the first track keeps only
M1.b from it. The derivation fails if the rail is wider than M1.e_w or if the
first track comes closer than M1.b.

2 Device bands
--------------

The NMOS band starts one Metal1 space above the VSS rail, counted from the
strap over its contacts. The PMOS band ends the same distance below the VDD
rail or NW.c below the top of the cell's NWell, whichever is lower. The gap
between the bands is the greatest of the well, implant, contact and gate-pad
spacings. A fixed share of the remaining device height is given to NMOS,
rounded down to 10 nm.

3 Gate-contact band
-------------------

Gate contacts are centred in the band gap. The gap holds a contact pad of
Cnt.a with M1.c1 on each side, and leaves M1.b to the Metal1 strap of each
device band.

4 NWell and pSD edges
---------------------

The NWell runs from NW.d above the NMOS band to the cell top, which keeps the
PMOS band NW.c inside it. The pSD edge lies pSD.j above the NMOS band, rounded
up to the 5 nm grid, and the derivation fails if that leaves less than pSD.i
to the PMOS band. With rule values on the grid this cannot happen, because the
band gap already holds pSD.i plus pSD.j. The same holds for the NW.c check on
the NWell edge.

5 Side edges
------------

Activ is kept pSD.c from each cell side, so pSD stops at the cell sides and
still encloses every PMOS Activ. NWell extends past each side by NW.c less
the side inset. A cell standing alone therefore still meets NW.c, and the
NWell of abutted cells overlaps.

6 Ties of tap_1
---------------

tap_1 holds a P+ tie to VSS at the bottom of the NMOS band and an N+ tie to
VDD near the top of the PMOS band. Each tie is one contact row high and spans
the cell between the side insets. Two sites are the fewest whose tie Activ
holds a contact with Cnt.c on both sides. The derivation fails if the P+ tie
comes closer than NW.f to the NWell edge or the N+ tie closer than NW.e.

Taps in neighbouring rows may stand side by side, one row up, and their pSD
must then never meet corner to corner (pSD.a and pSD.b). The pSD of the P+
tie therefore stops half of pSD.b above the VSS edge, which still encloses
the tie by more than pSD.c1, so the tie pSD of two rows is always at least
pSD.b apart. At the VDD edge, tap_1 carries a pSD strip of width pSD.a across
its whole width, like every other cell, and the N+ tie sits pSD.d1 below it.
The derivation fails if the strip pushes the N+ tie out of NW.e or the tie
pSD encloses the P+ tie by less than pSD.c1.

7 Tie distance
--------------

The kit's deck checks LU.a by growing every N+ tie inside its NWell, in steps
of 0.1 um, by the full 20 um reach, and flags any P+ Activ in the NWell that
the grown tie does not cover. The growth is the same sideways as up and down,
so the height of a device band above or below the tie in the same row costs
nothing, and only the spacing of the taps along the row matters. With taps
P apart in a row (tap left edge to tap left edge) and a tie Activ w wide, the
farthest Activ lies halfway between two ties, at

   farthest = ( P − w ) / 2

from the nearer tie. The greatest pitch is the largest whole number of sites
for which this stays within the smaller of LU.a and LU.b, and the tie
distance is half of it. The rule table gives both at 20 um. The deck's extra
rules hold LU.a in this form. Its main rules hold LU.b in a weaker one, which
flags an N+ Activ only when no part of it lies within reach of a P+ tie.

The block places tap_1 with OpenROAD's tapcell, whose -distance puts the taps
of one row twice that distance apart, rounded down to whole tap widths, and
staggers them between rows. The tie distance is therefore passed to it as
-distance, and the stagger between rows only adds margin. tap_1 is also the
end cap of every row, so the first and last cells of a row have a tie beside
them. The derivation fails if the pitch comes out under two tap widths.

The flow reads the tie distance from a file written by ``python -m odrac.row
--tcl``, never from a retyped value. Two hand-placed rows test the derivation
in the kit's deck with its extra rules. The row at the greatest pitch, with
PMOS and NMOS Activ across the midpoint between its taps, shows no LU.a
marker, and the same row one site wider shows one. For LU.b,
tests/test_tie_rows.py measures the reach of each part of N+ Activ in the same
two rows with ``odrac.instances.out_of_reach``. No part is out of reach at the
greatest pitch. One site wider, the part from 20.78 to 20.98 um is, more than
20 um from the P+ tie of the left tap, which ends at 0.78 um, and from that of
the right tap, which begins at 40.98 um.

8 Derived values
----------------

Table 1 lists every derived value with its rules and arithmetic for the rule
source named above. All values are in micrometres.

.. list-table:: Table 1. Row template derived by row.derive() in odrac/row.py
   :header-rows: 1
   :widths: 16 8 20 56

   * - value
     - um
     - rules
     - arithmetic
   * - height
     - 3.36
     - Metal1 pitch
     - 8 tracks of 0.42
   * - site width
     - 0.48
     - Metal2 pitch
     - one pitch of 0.48
   * - rail width
     - 0.28
     - M1.e_w, M1.b
     - under M1.e_w 0.30, first track wire 0.42 − 0.14 − 0.08 = 0.20 from the
       rail, not less than M1.b 0.18
   * - NMOS bottom
     - 0.30
     - M1.b, M1.c1, Cnt.c
     - rail half + M1.b + M1.c1 − Cnt.c = 0.14 + 0.18 + 0.05 − 0.07
   * - PMOS top
     - 3.05
     - M1.b, M1.c1, Cnt.c, NW.c
     - lesser of 3.36 − 0.14 − 0.18 − 0.05 + 0.07 = 3.06 and
       3.36 − NW.c 0.31 = 3.05
   * - band gap
     - 0.62
     - NW.c, NW.d, pSD.i, pSD.j, Cnt.e, Cnt.a, M1.b
     - greatest of NW.c + NW.d = 0.62, pSD.i + pSD.j = 0.60,
       2 Cnt.e + Cnt.a = 0.44 and gate pad with M1.b to both straps
       2 × (0.18 − 0.07 + 0.05) + 0.16 + 2 × 0.05 = 0.58
   * - NMOS top
     - 1.10
     -
     - 0.30 + 0.376 × (3.05 − 0.30 − 0.62) = 1.1009, down to 10 nm
   * - PMOS bottom
     - 1.72
     -
     - NMOS top + band gap = 1.10 + 0.62
   * - NWell bottom
     - 1.41
     - NW.d
     - 1.10 + 0.31
   * - pSD bottom
     - 1.40
     - pSD.j
     - 1.10 + 0.30, up to the 5 nm grid
   * - gate centre
     - 1.41
     -
     - middle of 1.10 and 1.72, down to the 5 nm grid
   * - side inset
     - 0.18
     - pSD.c, Act.b
     - greater of pSD.c 0.18 and half of Act.b 0.21
   * - NWell overhang
     - 0.13
     - NW.c
     - NW.c − side inset = 0.31 − 0.18
   * - P+ tie
     - 0.30 to 0.64
     - NW.f
     - NMOS bottom + 0.34, under NWell bottom − NW.f = 1.41 − 0.24
   * - N+ tie
     - 2.68 to 3.02
     - pSD.a, pSD.d1, NW.e
     - 3.36 − pSD.a 0.31 − pSD.d1 0.03 = 3.02, less 0.34, over NWell bottom +
       NW.e = 1.41 + 0.24
   * - tap pSD
     - 0.155 to 1.09, 3.05 to 3.36
     - pSD.b, pSD.c1, pSD.d1
     - from pSD.b / 2 up to the grid, enclosing the P+ tie by 0.145 over
       pSD.c1 0.03, up to pSD bottom − pSD.b; and from the N+ tie top +
       pSD.d1 to the cell top
   * - tap width
     - 0.96
     - Cnt.a, Cnt.c, pSD.c
     - two sites, tie Activ 0.96 − 2 × 0.18 = 0.60 holds one contact of
       Cnt.a + 2 Cnt.c = 0.30, where one site would leave 0.12
   * - tap pitch
     - 40.32
     - LU.a, LU.b
     - tie Activ w = 0.96 − 2 × 0.18 = 0.60, (2 × 20 + 0.60) / 0.48 = 84.58,
       down to 84 sites
   * - farthest Activ
     - 19.86
     - LU.a, LU.b
     - (40.32 − 0.60) / 2, within 20; one site more gives 20.10
   * - tie distance
     - 20.16
     - LU.a, LU.b
     - 40.32 / 2, the -distance of tapcell
