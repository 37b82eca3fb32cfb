# ============================================================================
# test_bench_swing.py  Swing figures and their check against the op point
# ============================================================================

import os
import pathlib

import pytest

from odrac import line
from odrac.bench import swing
from odrac.bench.setting import BenchError, Setting

from cdl import spice_subcircuit

ROOT = pathlib.Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
LANE = ("cms_wtx_1", "cms_otx_1", "cms_rx_1")


def levels(weak=(0.55, 0.69), both=(0.55, 0.69), drift=0.0):
    values = {}
    for lane, (low, high) in (("weak", weak), ("both", both)):
        values.update({f"{lane}_low": low, f"{lane}_high": high,
                       f"{lane}_low_early": low + drift, f"{lane}_high_early": high})
    return values


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_swings_and_ratio():
    figures = swing.figures(levels(weak=(0.55, 0.69), both=(0.54, 0.71)))
    assert figures["weak_mv"] == pytest.approx(140)
    assert figures["both_mv"] == pytest.approx(170)
    assert figures["settled_ratio"] == pytest.approx(170 / 140)


def test_swing_at_zero_fails():
    with pytest.raises(BenchError, match="does not reach the line"):
        swing.figures(levels(weak=(0.6, 0.6)))
    assert swing.figures(levels(weak=(0.6, 0.600001)))["weak_mv"] > 0


def test_inverted_swing_fails():
    with pytest.raises(BenchError):
        swing.figures(levels(weak=(0.69, 0.55)))


def test_drift_is_the_greatest_in_both_orders():
    values = levels()
    values["weak_low_early"] = values["weak_low"] + 0.002
    values["both_high_early"] = values["both_high"] - 0.005
    assert swing.figures(values)["drift_mv"] == pytest.approx(5)
    values["weak_low_early"] = values["weak_low"] + 0.005
    values["both_high_early"] = values["both_high"] - 0.002
    assert swing.figures(values)["drift_mv"] == pytest.approx(5)


def test_missing_level_fails():
    values = levels()
    del values["both_high"]
    with pytest.raises(KeyError):
        swing.figures(values)


def static(current_high=20e-6, current_low=-24e-6, term_up=0.603, term_down=0.597):
    return {"current_high": current_high, "current_low": current_low, "far_high": 0.68,
            "far_low": 0.55, "term_up": term_up, "term_down": term_down}


def test_static_swing():
    figures = swing.static_figures(static())
    assert figures["termination_kohm"] == pytest.approx(3.0)
    assert figures["static_mv"] == pytest.approx(44e-6 * 3000 * 1000)


def test_static_resistance_not_positive_fails():
    with pytest.raises(BenchError, match="not positive"):
        swing.static_figures(static(term_up=0.597, term_down=0.603))


def test_static_current_sense_fails():
    with pytest.raises(BenchError, match="do not flow"):
        swing.static_figures(static(current_high=-20e-6))
    with pytest.raises(BenchError, match="do not flow"):
        swing.static_figures(static(current_low=24e-6))


# ----------------------------------------------------------------------------
# Line of the corner
# ----------------------------------------------------------------------------

def corner_setting(tmp_path, res="typ", temp=25.0, netlist=None, header=None, vdd=1.2):
    return Setting(folder=tmp_path, header=header or CASES / "header.spice",
                   netlist=netlist or CASES / "no_rx.spice", vdd=vdd, temp=temp, res=res, cap=res)


def test_slow_corner_takes_the_slow_line(tmp_path):
    slow = swing.line_for(corner_setting(tmp_path, "wcs", 125.0))
    assert slow.r_ohm_per_mm == pytest.approx(line.slow_line().r_ohm_per_mm)
    assert slow.c_ff_per_mm == pytest.approx(line.slow_line().c_ff_per_mm)
    typical = swing.line_for(corner_setting(tmp_path))
    assert typical.r_ohm_per_mm == pytest.approx(line.typical_line().r_ohm_per_mm)


def test_fast_corner_takes_the_fast_line(tmp_path):
    fast = swing.line_for(corner_setting(tmp_path, "bcs", -40.0))
    assert fast.r_ohm_per_mm == pytest.approx(line.fast_line().r_ohm_per_mm)
    assert fast.c_ff_per_mm == pytest.approx(line.fast_line().c_ff_per_mm)


def test_unknown_line_setting_fails(tmp_path):
    with pytest.raises(BenchError, match="line"):
        swing.line_for(corner_setting(tmp_path, "nokit"))


# ----------------------------------------------------------------------------
# Schematic lane at the typical corner
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The lane's schematics as ngspice subcircuits, and a typical-corner header."""
    folder = tmp_path_factory.mktemp("schematic")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    header = folder / "header.spice"
    header.write_text(f"* typical\n.lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
                      ".temp 25\n.param vdd=1.2\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(spice_subcircuit(ROOT / "cells" / f"{cell}.cdl") for cell in LANE))
    return header, netlist


def test_settled_swing_against_the_operating_point(tmp_path, schematic):
    header, netlist = schematic
    setting = corner_setting(tmp_path, netlist=netlist, header=header)
    settled = swing.measure(setting)
    computed = swing.measure_static(setting)
    assert settled["drift_mv"] < 1
    assert settled["settled_ratio"] == pytest.approx(1, abs=0.05)
    assert settled["weak_mv"] == pytest.approx(computed["static_far_mv"], rel=0.01)
    assert settled["weak_mv"] == pytest.approx(computed["static_mv"], rel=0.15)
