# ============================================================================
# probe_def.py  DEF of Metal5 wires over a Metal4 plane
# ============================================================================

import sys

DBU = 1000
LENGTH = 100.0
ROW = 20.0


def dbu(value):
    return int(round(value * DBU))


def main(width, space, neighbours):
    pitch = width + space
    start, end = 10 + width / 2, 10 + LENGTH - width / 2
    nets = [("mid", ROW)]
    if neighbours:
        nets += [("lo", ROW - pitch), ("hi", ROW + pitch)]

    # every layer wide enough for the shapes drawn on it
    widths = {"Metal1": 200, "Metal2": 200, "Metal3": 200, "Metal4": dbu(110),
              "Metal5": dbu(width), "TopMetal1": 1640, "TopMetal2": 2000}
    out = ['VERSION 5.8 ;', 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN probe ;",
           "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 120000 40000 ) ;",
           "NONDEFAULTRULES 1 ;", "- wide"]
    out += [f"  + LAYER {layer} WIDTH {value}" for layer, value in widths.items()]
    out += [" ;", "END NONDEFAULTRULES", f"PINS {len(nets) + 1} ;"]
    for name, row in nets:
        out.append(f"- {name} + NET {name} + DIRECTION INPUT + USE SIGNAL + LAYER Metal5 "
                   f"( -100 -100 ) ( 100 100 ) + PLACED ( {dbu(start)} {dbu(row)} ) N ;")
    out.append("- plane + NET plane + DIRECTION INPUT + USE SIGNAL + LAYER Metal4 "
               f"( -100 -100 ) ( 100 100 ) + PLACED ( {dbu(60)} {dbu(2)} ) N ;")
    out += ["END PINS", f"NETS {len(nets) + 1} ;"]
    for name, row in nets:
        out.append(f"- {name} ( PIN {name} ) + ROUTED Metal5 ( {dbu(start)} {dbu(row)} ) "
                   f"( {dbu(end)} * ) + NONDEFAULTRULE wide ;")

    # The plane runs in Metal4's preferred direction, vertical; drawn across
    # it, OpenRCX misses it and takes the substrate table instead.
    out.append(f"- plane ( PIN plane ) + ROUTED Metal4 ( {dbu(60)} {dbu(2)} ) ( * {dbu(38)} ) "
               "+ NONDEFAULTRULE wide ;")
    out += ["END NETS", "END DESIGN"]
    print("\n".join(out))


if __name__ == "__main__":
    main(float(sys.argv[1]), float(sys.argv[2]), int(sys.argv[3]))
