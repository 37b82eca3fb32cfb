# ============================================================================
# cells.py  Functions, arcs and Liberty attributes of the cells
# ============================================================================

from typing import NamedTuple


class Arc(NamedTuple):
    related: str
    output: str
    sense: str
    side: tuple = ()            # other inputs held: (("S0", 0), ("S1", 1))
    when: str = ""
    sdf_cond: str = ""

    @property
    def label(self):
        states = "".join(f"_{pin}{value}" for pin, value in self.side)
        return f"{self.related}_{self.output}{states}"


class Cell(NamedTuple):
    name: str
    inputs: tuple = ()
    outputs: tuple = ()         # (pin, function)
    arcs: tuple = ()
    settle_ns: float = 3.0      # after the input ramp, at the least load
    settle_ns_per_pf: float = 20.0
    attributes: tuple = ()
    footprint: str = ""
    terminated: tuple = ()      # inputs that hold their own termination


def _select_states():
    arcs = []
    for s1 in (0, 1):
        for s0 in (0, 1):
            when = f"{'' if s1 else '!'}S1&{'' if s0 else '!'}S0"
            sdf = f"S1 == 1'b{s1} && S0 == 1'b{s0}"
            arcs.append(Arc("A", "X", "positive_unate", (("S0", s0), ("S1", s1)), when, sdf))
    return tuple(arcs)


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

# The CMS cells carry reduced-swing pins, so synthesis must never pick them
# as buffers; they are placed by name.
CELLS = {cell.name: cell for cell in (
    Cell("tap_1", attributes=(("dont_touch", "true"), ("dont_use", "true")), footprint="tap"),
    Cell("fill_1", attributes=(("dont_touch", "true"), ("dont_use", "true"), ("is_filler_cell", "true")),
         footprint="fill"),
    Cell("dly2_1", ("A",), (("X", "A"),), (Arc("A", "X", "positive_unate"),), footprint="dly2"),
    Cell("dlyp4_1", ("A", "S0", "S1"), (("X", "A"),), _select_states(), settle_ns=5.0, footprint="dlyp4"),
    Cell("cms_wtx_1", ("A",), (("Z", "A"),), (Arc("A", "Z", "positive_unate"),),
         settle_ns=4.0, settle_ns_per_pf=25.0, attributes=(("dont_use", "true"),), footprint="cms_wtx"),
    Cell("cms_otx_1", ("A",), (("Z", "A"),), (Arc("A", "Z", "positive_unate"),),
         settle_ns=4.0, settle_ns_per_pf=25.0, attributes=(("dont_use", "true"),), footprint="cms_otx"),
    Cell("cms_rx_1", ("A",), (("Y", "A"),), (Arc("A", "Y", "positive_unate"),),
         attributes=(("dont_use", "true"),), footprint="cms_rx", terminated=("A",)),
)}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"no characterisation set-up for cell {name}")
    return CELLS[name]


def arc_inputs(cell_):
    """Inputs that have a timing arc of their own."""
    return sorted({arc.related for arc in cell_.arcs})
