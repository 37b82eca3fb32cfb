# ============================================================================
# cdl.py  Schematics of the cells as ngspice subcircuits
# ============================================================================

import re
from pathlib import Path


def spice_subcircuit(path):
    """CDL text for ngspice: the kit devices are subcircuits, so M lines become X lines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if re.match(r"[mM]\S", line):
            line = "X" + re.sub(r"\s+ng=\S+", "", line)
        lines.append(line)
    return "\n".join(lines) + "\n"
