# ============================================================================
# row.py  Row template of odrac_site derived from the rule table
# ============================================================================

import math
from dataclasses import dataclass, field
from decimal import Decimal, ROUND_CEILING, ROUND_FLOOR

# ----------------------------------------------------------------------------
# Choices of the template
# ----------------------------------------------------------------------------

SITE_NAME         = "odrac_site"
METAL1_PITCH      = 0.42     # kit technology LEF, Metal1 horizontal
METAL2_PITCH      = 0.48     # kit technology LEF, Metal2 vertical
TRACKS            = 8
RAIL_WIDTH        = 0.28     # below M1.e_w, so a rail is never wide metal
NMOS_SHARE        = 0.376    # share of the device height given to NMOS
TIE_HEIGHT        = 0.34     # one row of tie contacts


class RowError(ValueError):
    pass


def _snap_up(value, grid):
    steps = (Decimal(str(round(value, 6))) / Decimal(str(grid))).to_integral_value(ROUND_CEILING)
    return float(steps * Decimal(str(grid)))


def _snap_down(value, grid):
    steps = (Decimal(str(round(value, 6))) / Decimal(str(grid))).to_integral_value(ROUND_FLOOR)
    return float(steps * Decimal(str(grid)))


@dataclass
class Row:
    source: str
    site_width: float
    height: float
    rail_width: float
    nmos_bottom: float
    nmos_top: float
    pmos_bottom: float
    pmos_top: float
    nwell_bottom: float
    psd_bottom: float
    gate_center: float
    side_inset: float
    nwell_overhang: float
    ptie: tuple
    ntie: tuple
    tap_psd_bottom: float
    tap_psd_top: float
    tap_width: float
    tap_pitch: float
    farthest_activ: float
    tie_distance: float
    arithmetic: list = field(default_factory=list)

    @property
    def nmos_width_max(self):
        return round(self.nmos_top - self.nmos_bottom, 4)

    @property
    def pmos_width_max(self):
        return round(self.pmos_top - self.pmos_bottom, 4)

    def track_x(self, index):
        return round(index * METAL2_PITCH, 4)


class _Checked:
    """Rule values as positive numbers, or a RowError naming the rule."""

    def __init__(self, table):
        self.table = table

    def __getitem__(self, name):
        value = self.table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RowError(f"rule {name} = {value!r} from {self.table.source}: not a number")
        if not math.isfinite(value) or value <= 0:
            raise RowError(f"rule {name} = {value!r} from {self.table.source}: must be above zero")
        return float(value)


def derive(table):
    """Work out every edge of the row from the rule table."""
    r = _Checked(table)
    grid = r["grid"]
    notes = []

    def note(name, value, text):
        notes.append((name, round(value, 4), text))
        return round(value, 4)

    # site and rails
    height = note("height", TRACKS * METAL1_PITCH, f"{TRACKS} Metal1 tracks of {METAL1_PITCH}")
    site = note("site_width", METAL2_PITCH, "one Metal2 pitch, so every site edge is on a track")
    if RAIL_WIDTH > r["M1.e_w"]:
        raise RowError(f"rail width {RAIL_WIDTH} is wide metal under M1.e (from {r['M1.e_w']})")
    first_track_space = METAL1_PITCH - RAIL_WIDTH / 2 - r["M1.a"] / 2
    if first_track_space < r["M1.b"] - 1e-9:
        raise RowError(f"a wire on the first track is {first_track_space:.3f} from the rail, M1.b needs {r['M1.b']}")
    note("rail_width", RAIL_WIDTH,
         f"under M1.e_w {r['M1.e_w']}, first track wire {first_track_space:.3f} from it >= M1.b {r['M1.b']}")

    # device bands
    strap_gap = r["M1.b"] + r["M1.c1"] - r["Cnt.c"]
    nmos_bottom = note("nmos_bottom", RAIL_WIDTH / 2 + strap_gap,
                       "rail half + M1.b + M1.c1 - Cnt.c")
    pmos_top = note("pmos_top", min(height - RAIL_WIDTH / 2 - strap_gap, height - r["NW.c"]),
                    "least of (height - rail half - M1.b - M1.c1 + Cnt.c) and (height - NW.c)")
    band_gap = max(r["NW.c"] + r["NW.d"], r["pSD.i"] + r["pSD.j"],
                   2 * r["Cnt.e"] + r["Cnt.a"],
                   2 * (r["M1.b"] - r["Cnt.c"] + r["M1.c1"]) + r["Cnt.a"] + 2 * r["M1.c1"])
    note("band_gap", band_gap, "greatest of NW.c + NW.d, pSD.i + pSD.j, 2 Cnt.e + Cnt.a, gate pad and M1.b to both straps")
    device_height = pmos_top - nmos_bottom - band_gap
    nmos_top = note("nmos_top", _snap_down(nmos_bottom + NMOS_SHARE * device_height, 0.01),
                    f"nmos_bottom + {NMOS_SHARE} of the device height, on 10 nm")
    pmos_bottom = note("pmos_bottom", nmos_top + band_gap, "nmos_top + band_gap")
    nwell = note("nwell_bottom", nmos_top + r["NW.d"], "nmos_top + NW.d")
    if pmos_bottom - nwell < r["NW.c"] - 1e-9:
        raise RowError(f"NWell edge {nwell} is {pmos_bottom - nwell:.3f} from PMOS Activ, NW.c needs {r['NW.c']}")
    psd = note("psd_bottom", _snap_up(nmos_top + r["pSD.j"], grid), "nmos_top + pSD.j")
    if pmos_bottom - psd < r["pSD.i"] - 1e-9:
        raise RowError(f"pSD edge {psd} is {pmos_bottom - psd:.3f} inside PMOS Activ, pSD.i needs {r['pSD.i']}")
    gate = note("gate_center", _snap_down((nmos_top + pmos_bottom) / 2, grid), "middle of the band gap")

    # side edges
    inset = note("side_inset", max(r["pSD.c"], r["Act.b"] / 2), "pSD.c, so pSD can stop on the cell side")
    overhang = note("nwell_overhang", max(r["NW.c"] - inset, 0.0), "NW.c - side_inset")

    # ties in tap_1
    # The pSD strip above the N+ tie keeps the VDD edge of a tap covered, and
    # the pSD under the P+ tie stops half pSD.b short of the VSS edge, so taps
    # in neighbouring rows never meet corner to corner.
    ptie = (nmos_bottom, nmos_bottom + TIE_HEIGHT)
    ntie_top = min(pmos_top, _snap_down(height - r["pSD.a"] - r["pSD.d1"], grid))
    ntie = (round(ntie_top - TIE_HEIGHT, 4), ntie_top)
    tap_psd_bottom = _snap_up(r["pSD.b"] / 2, grid)
    tap_psd_top = round(ntie_top + r["pSD.d1"], 4)
    if ptie[0] - tap_psd_bottom < r["pSD.c1"] - 1e-9:
        raise RowError(f"tap pSD from {tap_psd_bottom} encloses the P+ tie by less than pSD.c1 {r['pSD.c1']}")
    if ptie[1] > nwell - r["NW.f"] + 1e-9:
        raise RowError(f"P+ tie top {ptie[1]} is closer than NW.f {r['NW.f']} to the NWell edge {nwell}")
    if ntie[0] < nwell + r["NW.e"] - 1e-9:
        raise RowError(f"N+ tie bottom {ntie[0]} is closer than NW.e {r['NW.e']} to the NWell edge {nwell}")
    note("ptie_top", ptie[1], f"nmos_bottom + {TIE_HEIGHT}, below nwell_bottom - NW.f")
    note("ntie_bottom", ntie[0], f"height - pSD.a - pSD.d1 - {TIE_HEIGHT}, above nwell_bottom + NW.e")
    note("tap_psd_bottom", tap_psd_bottom, "half of pSD.b above the VSS edge, up to the grid")
    note("tap_psd_top", tap_psd_top, "N+ tie top + pSD.d1, a pSD.a strip to the VDD edge")
    tie_least = 2 * inset + r["Cnt.a"] + 2 * r["Cnt.c"]
    tap_width = note("tap_width", math.ceil(tie_least / site - 1e-9) * site,
                     "whole sites holding one tie contact with Cnt.c inside side_inset on both sides")

    # tie distance
    # The deck grows each tie by the full reach inside its well, sideways as
    # well as up and down, so only the in-row tap pitch counts. The farthest
    # Activ lies halfway between two ties, half the pitch less half the tie.
    tie_activ = round(tap_width - 2 * inset, 4)
    reach = min(r["LU.a"], r["LU.b"])
    rule = "LU.a" if r["LU.a"] <= r["LU.b"] else "LU.b"
    pitch_sites = math.floor(round((2 * reach + tie_activ) / site, 6))
    pitch = note("tap_pitch", pitch_sites * site,
                 f"whole sites in 2 {rule} + tie Activ {tie_activ}, tap to tap in a row")
    if pitch_sites < 2 * tap_width / site:
        raise RowError(f"{rule} {reach} leaves a tap pitch of {pitch_sites} sites, "
                       f"under two tap widths, so no cell fits between two taps")
    farthest = note("farthest_activ", (pitch - tie_activ) / 2, "(tap_pitch - tie Activ) / 2")
    distance = note("tie_distance", pitch / 2,
                    "tap_pitch / 2, as tapcell puts the taps of a row twice -distance apart")

    return Row(table.source, site, height, RAIL_WIDTH, nmos_bottom, nmos_top, pmos_bottom,
               pmos_top, nwell, psd, gate, inset, overhang, ptie, ntie, tap_psd_bottom,
               tap_psd_top, tap_width, pitch, farthest, distance, notes)


# ----------------------------------------------------------------------------
# Values for the block flow
# ----------------------------------------------------------------------------

def write_tcl(template, path):
    lines = [
        "# Generated by python -m odrac.row from the rule table; do not edit.",
        f"# rule source: {template.source}",
        f"set odrac_site_width    {template.site_width}",
        f"set odrac_row_height    {template.height}",
        f"set odrac_rail_width    {template.rail_width}",
        f"set odrac_tap_pitch     {template.tap_pitch}",
        f"set odrac_tie_distance  {template.tie_distance}",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    import argparse
    from odrac import rules

    parser = argparse.ArgumentParser(prog="python -m odrac.row")
    parser.add_argument("--tcl", required=True, help="file of Tcl set commands to write")
    args = parser.parse_args(argv)
    write_tcl(derive(rules.load()), args.tcl)
    print(f"row: {args.tcl}")


if __name__ == "__main__":
    main()
