# ============================================================================
# stream.py  Routed link block merged with the cell layouts
# ============================================================================

import argparse
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from odrac import rules  # noqa: E402

DESIGN    = "link16"
DEF       = ROOT / "build" / "block" / "link16.def"
OUT       = ROOT / "build" / "block" / "link16.gds"
CELL_LEF  = ROOT / "build" / "lef"
CELL_GDS  = ROOT / "build" / "gds"
TECH_LEF  = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"

# layers that may carry the block's ports, and the purposes each port gets
METALS    = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
PURPOSES  = ("drawing", "pin", "text")


class StreamError(RuntimeError):
    pass


def kit_file(relative):
    try:
        path = rules.kit_file(relative)
    except rules.RuleError as error:
        raise StreamError(str(error)) from None
    if not path.is_file():
        raise StreamError(f"{path} is missing")
    return path


def port_layers():
    """{(metal, purpose): (layer, datatype)} from the kit's layer properties."""
    names = {(metal, purpose): f"{metal}.{purpose}" for metal in METALS for purpose in PURPOSES}
    try:
        return rules.read_layers(kit_file(rules.LAYER_PROPERTIES), names)
    except rules.RuleError as error:
        raise StreamError(str(error)) from None


# ============================================================================
# DEF contents
# ============================================================================
def masters(text):
    """Cell names placed in the COMPONENTS section."""
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not body:
        raise StreamError("the DEF has no COMPONENTS section")
    return sorted({entry.split()[2] for entry in body[1].split(";") if entry.split()[:1] == ["-"]})


def ports(text):
    """(net, metal, box in DEF units) of every port shape in the PINS section."""
    body = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.M | re.S)
    if not body:
        raise StreamError("the DEF has no PINS section")
    found = []
    for entry in body[1].split(";"):
        net = re.search(r"\+ NET (\S+)", entry)
        if not net:
            continue
        for port in entry.split("+ PORT"):
            place = re.search(r"(?:PLACED|FIXED|COVER) \( (-?\d+) (-?\d+) \) (\w+)", port)
            if not place:
                continue
            if place[3] != "N":
                raise StreamError(f"port of {net[1]} is turned {place[3]}; only N is read")
            shift = db.Vector(int(place[1]), int(place[2]))
            for metal, *corners in re.findall(
                    r"LAYER (\S+)[^(]*\( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", port):
                if metal not in METALS:
                    raise StreamError(f"port of {net[1]} is on {metal}, which is no metal")
                found.append((net[1], metal, db.Box(*map(int, corners)).moved(shift)))
    if not found:
        raise StreamError("the DEF places no port")
    return found


# ============================================================================
# Stream
# ============================================================================
def lefs(folder):
    """Cell LEF files, the site first. KLayout takes a relative path from the DEF's folder."""
    paths = sorted(pathlib.Path(folder).resolve().glob("*.lef"), key=lambda path: "SITE" not in path.read_text())
    if not paths:
        raise StreamError(f"{folder} holds no LEF; run make views")
    return [str(path) for path in paths]


def stream(def_path, out, cell_lef, cell_gds):
    text = pathlib.Path(def_path).read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units:
        raise StreamError(f"{def_path} has no UNITS DISTANCE MICRONS")

    # cell layouts
    cells = masters(text)
    layouts = {cell: pathlib.Path(cell_gds) / f"{cell}.gds" for cell in cells}
    missing = [str(path) for path in layouts.values() if not path.is_file()]
    if missing:
        raise StreamError(f"no layout for {', '.join(missing)}; run make views")

    # DEF with the LEF and the kit's layer map
    config = db.LEFDEFReaderConfiguration()
    config.map_file              = str(kit_file(LAYER_MAP))
    config.lef_files             = [str(kit_file(TECH_LEF))] + lefs(cell_lef)
    config.macro_layout_files    = [str(path.resolve()) for path in layouts.values()]
    config.macro_resolution_mode = 2
    config.create_other_layers   = False
    config.dbu                   = 1.0 / int(units[1])
    options = db.LoadLayoutOptions()
    options.lefdef_config = config

    layout = db.Layout()
    layout.read(str(def_path), options)
    top = layout.cell(DESIGN)
    if top is None:
        raise StreamError(f"{def_path} holds no cell {DESIGN}")

    # every placed cell must come from its own layout
    for cell in cells:
        placed = layout.cell(cell)
        if placed is None or placed.is_ghost_cell() or placed.is_empty():
            raise StreamError(f"{cell} came out of the DEF without its layout")

    # The reader's pin shapes and names follow the map file. They are
    # replaced by one shape on the metal, its pin layer and its text layer
    # for each port shape of the DEF, since the kit's LVS reads those layers.
    kit_layers = port_layers()
    for metal in METALS:
        for purpose in ("pin", "text"):
            top.shapes(layout.layer(*kit_layers[(metal, purpose)])).clear()
    scale = layout.dbu * int(units[1])
    for net, metal, box in ports(text):
        box = db.Box(box.left / scale, box.bottom / scale, box.right / scale, box.top / scale)
        top.shapes(layout.layer(*kit_layers[(metal, "drawing")])).insert(box)
        top.shapes(layout.layer(*kit_layers[(metal, "pin")])).insert(box)
        top.shapes(layout.layer(*kit_layers[(metal, "text")])).insert(db.Text(net, db.Trans(box.center())))

    for index in layout.layer_indexes():
        if layout.get_info(index).layer < 0:
            raise StreamError(f"layer {layout.get_info(index)} is not in the kit's map")

    # no write time in the header, so a rerun gives the same file
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out), save)
    print(f"{DESIGN}: {out}, {len(cells)} cells, {len(ports(text))} port shapes")


def main(argv=None):
    parser = argparse.ArgumentParser(description="stream the routed block to GDS")
    parser.add_argument("--def", dest="def_path", type=pathlib.Path, default=DEF)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--lef", type=pathlib.Path, default=CELL_LEF)
    parser.add_argument("--gds", type=pathlib.Path, default=CELL_GDS)
    args = parser.parse_args(argv)
    try:
        stream(args.def_path, args.out, args.lef, args.gds)
    except StreamError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
