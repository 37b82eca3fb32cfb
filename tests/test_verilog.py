# ============================================================================
# test_verilog.py  Verilog models, specify delays and failures
# ============================================================================
import re
from pathlib import Path

import pytest

from odrac.char import cells, liberty
from odrac.views import verilog
from odrac.views.verilog import VerilogError

ROOT    = Path(__file__).parent.parent
CASES   = Path(__file__).parent / "cases" / "verilog"
TYPICAL = ROOT / "lib" / "odrac_typ_1p20V_25C.lib"

SLEWS = "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074"
LOADS = "0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"

PATH = re.compile(r"(?:if \((?P<condition>[^)]*)\)\s*)?"
                  r"\((?P<input>\w+) => (?P<output>\w+)\)"
                  r" = \((?P<rise>[-\d.]+), (?P<fall>[-\d.]+)\);")


def specify(text):
    return [match.groupdict() for match in PATH.finditer(text)]


def table(kind, centre):
    """A delay table whose entries all differ, centre at the middle index."""
    rows = [", ".join(f"{centre + (row - 3) * 0.1 + (column - 3) * 0.01:.4f}" for column in range(7))
            for row in range(7)]
    values = ", \\\n".join(f'        "{row}"' for row in rows)
    return (f"      {kind} (delay_7x7) {{\n        index_1 (\"{SLEWS}\");\n        index_2 (\"{LOADS}\");\n"
            f"        values ( \\\n{values} \\\n        );\n      }}\n")


def dly2_library(rise, fall=None):
    tables = table("cell_rise", rise) + (table("cell_fall", fall) if fall is not None else "")
    return f"""library (test) {{
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_7x7) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{SLEWS}");
    index_2 ("{LOADS}");
  }}
  cell (dly2_1) {{
    pin (A) {{
      direction : input;
    }}
    pin (X) {{
      direction : output;
      function : "A";
      timing () {{
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
{tables}      }}
    }}
  }}
}}
"""


def middle(timing, kind):
    return timing.one(kind).table()[3][3]


# ============================================================================
# Delays
# ============================================================================
@pytest.mark.parametrize("rise, fall", [(0.4123, 0.7456), (0.7456, 0.4123)])
def test_rise_and_fall_in_place(rise, fall):
    paths = specify(verilog.model(liberty.parse(dly2_library(rise, fall)), "dly2_1"))
    assert len(paths) == 1
    for path in paths:
        assert (path["input"], path["output"], path["condition"]) == ("A", "X", None)
        assert (path["rise"], path["fall"]) == (f"{rise:.3f}", f"{fall:.3f}")


def test_typical_dly2():
    top = liberty.read(TYPICAL)
    timing = top.one("cell", "dly2_1").one("pin", "X").one("timing")
    text = verilog.model(top, "dly2_1")
    assert "module dly2_1 (A, X);" in text
    assert "buf (X, A);" in text
    assert "do not edit" in text
    paths = specify(text)
    assert len(paths) == 1
    for path in paths:
        assert float(path["rise"]) == round(middle(timing, "cell_rise"), 3)
        assert float(path["fall"]) == round(middle(timing, "cell_fall"), 3)


def test_typical_dlyp4_conditions():
    top = liberty.read(TYPICAL)
    groups = top.one("cell", "dlyp4_1").one("pin", "X").find("timing")
    text = verilog.model(top, "dlyp4_1")
    assert "module dlyp4_1 (A, S0, S1, X);" in text
    paths = specify(text)
    conditions = {path["condition"] for path in paths}
    assert conditions == {f"S1 == 1'b{s1} && S0 == 1'b{s0}" for s1 in (0, 1) for s0 in (0, 1)}
    assert len(paths) == 4
    for timing in groups:
        found = [path for path in paths if path["condition"] == timing.attributes["sdf_cond"]]
        assert len(found) == 1
        for path in found:
            assert float(path["rise"]) == round(middle(timing, "cell_rise"), 3)
            assert float(path["fall"]) == round(middle(timing, "cell_fall"), 3)


@pytest.mark.parametrize("cell", ["tap_1", "fill_1"])
def test_no_ports(cell):
    text = verilog.model(liberty.read(TYPICAL), cell)
    assert f"module {cell} ();" in text
    assert specify(text) == []


def test_every_cell_written(tmp_path):
    assert verilog.main(["--lib", str(TYPICAL), "--out", str(tmp_path)]) == 0
    assert sorted(path.stem for path in tmp_path.glob("*.v")) == sorted(cells.CELLS)


# ============================================================================
# Failures
# ============================================================================
def test_no_cell_fall():
    with pytest.raises(VerilogError, match="cell_fall"):
        verilog.model(liberty.parse(dly2_library(0.4123)), "dly2_1")


@pytest.mark.parametrize("lib, message", [
    (CASES / "absent.lib",       "cannot read the Liberty"),
    (CASES / "missing_cell.lib", "0 cells dly2_1"),
    (CASES / "garbled.lib",      "no closing brace"),
])
def test_command_fails(lib, message, tmp_path, capsys):
    assert verilog.main(["--lib", str(lib), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []
