# ============================================================================
# load_library.py  Registers OdracPrimitives in a KLayout session
# ============================================================================
#   klayout -e -r scripts/load_library.py     (GUI, the library stays loaded)
#   klayout -zz -r scripts/load_library.py    (batch, prints the PCells)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from odrac import pcells  # noqa: E402
from odrac.layout import context  # noqa: E402

library = pcells.register()
print(f"{library.name()}: {', '.join(sorted(library.layout().pcell_names()))}")
print(f"rules: {context()[0].source}")
