# ============================================================================
# __init__.py  Cell generators of the Odrac library
# ============================================================================

import importlib

CELLS = ("tap_1", "fill_1", "dly2_1", "cms_rx_1", "cms_wtx_1", "cms_otx_1", "dlyp4_1")


def generator(name):
    if name not in CELLS:
        raise KeyError(f"no generator for cell {name!r}; cells are {', '.join(CELLS)}")
    return importlib.import_module(f"odrac.cells.{name}")
