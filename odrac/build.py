# ============================================================================
# build.py  Layout and LEF of every cell
# ============================================================================

import argparse
import pathlib
import sys

from odrac import cells
from odrac.layout import context

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.build")
    parser.add_argument("views", nargs="+", choices=("gds", "lef"))
    parser.add_argument("--cells", nargs="*", default=list(cells.CELLS))
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--lef-dir", default="build/lef")
    args = parser.parse_args(argv)

    rules, row = context()
    print(f"rules: {rules.source}")
    gds_dir = pathlib.Path(args.gds_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        builder = cells.generator(name).build()
        path = gds_dir / f"{name}.gds"
        builder.write(path)
        print(f"gds: {path}")
        if "lef" in args.views:
            from odrac.views import lef
            lef_dir = pathlib.Path(args.lef_dir)
            lef_dir.mkdir(parents=True, exist_ok=True)
            schematic = ROOT / "cells" / f"{name}.cdl"
            lef.write_cell(path, name, lef_dir / f"{name}.lef", schematic)
            print(f"lef: {lef_dir / (name + '.lef')}")
    if "lef" in args.views:
        from odrac.views import lef
        lef.write_site(pathlib.Path(args.lef_dir) / "odrac_site.lef", row)
    return 0


if __name__ == "__main__":
    sys.exit(main())
