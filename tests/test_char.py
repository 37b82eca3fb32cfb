# ============================================================================
# test_char.py  Characterisation runs, figures, configuration and Liberty
# ============================================================================
import json
import math
import shutil
from pathlib import Path

import pytest

from odrac.char import cells, config, decks, figures, liberty, library
from odrac.char.config import CellSetup, ConfigError, Corner
from odrac.char.figures import ArcFigures, FigureError
from odrac.char.liberty import LibertyError
from odrac.char.run import RunError, environment, parse, run
from odrac.views.access import AccessError

ROOT = config.ROOT
CASES = ROOT / "tests" / "cases" / "char"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)


def folder(tmp_path, deck, expected):
    place = tmp_path / "run"
    place.mkdir()
    if deck is not None:
        shutil.copy(CASES / deck, place / "deck.cir")
    (place / "expected.txt").write_text("\n".join(expected) + "\n")
    (place / ".spiceinit").write_text("set num_threads=1\n")
    return place


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------


def test_good_deck_writes_its_results(tmp_path):
    place = folder(tmp_path, "rc_good.cir", ["delay", "final"])
    values = run(place)
    stored = json.loads((place / "results.json").read_text())
    assert stored == values

    # 1 kohm and 1 pF: 50% delay of a short ramp is RC ln 2 = 0.693 ns
    assert stored["delay"] == pytest.approx(1e-9 * math.log(2), rel=0.01)

    # 8.95 ns after the ramp is about 9 time constants, so 1 V to within 1 mV
    assert stored["final"] == pytest.approx(1.0, abs=1e-3)


def test_nonzero_exit_fails_and_clears_stale_results(tmp_path):
    # ngspice 45 stops with exit status 1 on an include it cannot find
    place = folder(tmp_path, "rc_missing_include.cir", ["final"])
    (place / "results.json").write_text("{}\n")
    with pytest.raises(RunError, match="ngspice exit 1"):
        run(place)
    assert not (place / "results.json").exists()


@pytest.mark.parametrize("deck, expected, message", [
    ("rc_never.cir", ["final"],                   "failed"),
    ("rc_good.cir",  ["delay", "final", "slope"], "values missing, first slope"),
    ("rc_empty.cir", ["final"],                   "values missing, first final"),
    ("rc_word.cir",  ["final"],                   r"final: no value \(settled\)"),
])
def test_bad_results_of_a_clean_exit_fail(tmp_path, deck, expected, message):
    place = folder(tmp_path, deck, expected)
    with pytest.raises(RunError, match=message):
        run(place)
    assert not (place / "results.json").exists()


def test_infinite_value_fails(tmp_path):
    with pytest.raises(RunError):
        run(folder(tmp_path, "rc_infinite.cir", ["final"]))


def test_folder_without_deck_fails(tmp_path):
    with pytest.raises(RunError, match="no deck.cir"):
        run(folder(tmp_path, None, ["final"]))


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(RunError, match="no-such-ngspice cannot start"):
        run(folder(tmp_path, "rc_good.cir", ["final"]), command="no-such-ngspice")


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------


def test_parse_reads_every_value():
    log = "No. of Data Rows : 1014\nodrac delay = 6.93567E-10\n  odrac final = 0.99987\n"
    assert parse(log, ["delay", "final"]) == {"delay": 6.93567e-10, "final": 0.99987}


@pytest.mark.parametrize("log, message", [
    (" meas tran never when v(out)=2 rise=1 failed!\nodrac final = 1\n", "failed"),
    ("Error: no such vector out\nodrac final = 1\n",                      "no such vector"),
    ("doAnalyses: TRAN:  Timestep too small\nodrac final = 1\n",          "Timestep too small"),
    ("odrac delay = 1e-9\n",                                              "first final"),
    ("odrac final = \n",                                                  "first final"),
    ("odrac final = settled\n",                                           "no value"),
])
def test_parse_refuses_a_faulty_log(log, message):
    with pytest.raises(RunError, match=message):
        parse(log, ["final"])


@pytest.mark.parametrize("text", ["nan", "-INF"])
def test_parse_refuses_values_that_are_not_finite(text):
    with pytest.raises(RunError):
        parse(f"odrac final = {text}\n", ["final"])


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------


def test_level_of_an_expression():
    # 0.518 * 1.2 = 0.6216, less 0.04 gives 0.5816
    assert config.level("0.518 * vdd - 0.04", 1.2) == pytest.approx(0.58160)


@pytest.mark.parametrize("expression", ["0.5 *", "vdd ** 2", "import os"])
def test_garbled_level_fails(expression):
    with pytest.raises(ConfigError):
        config.level(expression, 1.2)


def test_pin_levels():
    setup = CellSetup("", {"A": ["0.518 * vdd - 0.04", "0.518 * vdd + 0.04"]})

    # 0.6216 - 0.04 and 0.6216 + 0.04
    assert config.pin_levels(setup, "A", 1.2) == pytest.approx((0.5816, 0.6616))
    assert config.pin_levels(setup, "S0", 1.2) == (0.0, 1.2)


@pytest.mark.parametrize("pair", [["0.518 * vdd + 0.04", "0.518 * vdd - 0.04"], ["0.5", "vdd + 0.1"]])
def test_pin_levels_out_of_order_or_above_supply_fail(pair):
    with pytest.raises(ConfigError, match="not in order within the supply"):
        config.pin_levels(CellSetup("", {"A": pair}), "A", 1.2)


def test_ports_in_order():
    assert config.ports((CASES / "dly2_1.spice").read_text(), "dly2_1") == ["A", "X", "VDD", "VSS"]


@pytest.mark.parametrize("netlist, name, message", [
    ("dly2_1.spice",          "dly3_1", "no subckt dly3_1"),
    ("dly2_1_no_ends.spice",  "dly2_1", "no .ends"),
    ("dly2_1_no_ports.spice", "dly2_1", "has no ports"),
])
def test_garbled_netlist_fails(netlist, name, message):
    with pytest.raises(ConfigError, match=message):
        config.ports((CASES / netlist).read_text(), name)


def test_ports_on_a_continuation_line():
    text = (CASES / "dlyp4_1_continued.spice").read_text()
    assert config.ports(text, "dlyp4_1") == ["A", "S0", "S1", "X", "VDD", "VSS"]


def test_fixture_cells():
    fixture = "* termination and weak driver\nxterm Z term_y VDD VSS cms_rx_1\n\nxweak A Z VDD VSS cms_wtx_1\n"
    assert config.fixture_cells(fixture) == ["cms_rx_1", "cms_wtx_1"]
    assert config.fixture_cells(config.cell_setup("cms_otx_1").fixture) == ["cms_rx_1", "cms_wtx_1"]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def bench(netlist):
    return decks.Bench(cells.cell("dly2_1"), TYPICAL, [CASES / netlist], CellSetup("", {}))


def test_bench_reads_the_ports():
    assert bench("dly2_1.spice").ports == ["A", "X", "VDD", "VSS"]


def test_bench_refuses_a_netlist_without_a_cell_pin():
    with pytest.raises(ConfigError, match="pin X is not a port"):
        bench("dly2_1_no_x.spice")


def test_bench_refuses_a_netlist_without_supply_pins():
    with pytest.raises(ConfigError):
        bench("dly2_1_no_supply.spice")


# ----------------------------------------------------------------------------
# Arc figures
# ----------------------------------------------------------------------------

SLEWS = [0.3, 0.6]
LOADS = [0.01, 0.05]
LOW_OUT, HIGH_OUT = 0.2, 1.0
RISE_DELAYS = [[0.11, 0.12], [0.13, 0.14]]
FALL_DELAYS = [[0.21, 0.22], [0.23, 0.24]]


def arc_results(rise_delays=RISE_DELAYS, fall_delays=FALL_DELAYS, low_power=0.0, high_power=0.0):
    """Results of a positive-unate arc deck on a 2x2 grid, delays in ns."""
    results = {"low_out": LOW_OUT, "high_out": HIGH_OUT,
               "low_power": low_power, "high_power": high_power, "low_current": 0.0, "high_current": 0.0}
    for row in range(2):
        for column in range(2):
            for edge, delays, slew, final, charge in (("rise", rise_delays, 0.2e-9, HIGH_OUT, 2.4e-15),
                                                      ("fall", fall_delays, 0.3e-9, LOW_OUT, -3.6e-15)):
                key = f"{edge}_{row}_{column}"
                results.update({
                    f"{key}_delay":      delays[row][column] * 1e-9,
                    f"{key}_slew_start": 1.0e-9,
                    f"{key}_slew_end":   1.0e-9 + slew,
                    f"{key}_energy":     0.1e-12,
                    f"{key}_charge":     charge,
                    f"{key}_final":      final,
                    f"{key}_stop":       5e-9,
                })
    return results


def flat(table):
    return [value for row in table for value in row]


@pytest.fixture
def short_grid(monkeypatch):
    # capacitance is read at slew index 3, past the end of a 2x2 grid
    monkeypatch.setattr(figures, "CAPACITANCE_SLEW", 1)


def test_arc_tables_land_on_their_edges(short_grid):
    found = figures.arc(arc_results(), SLEWS, LOADS, 1.2, 1.2)
    assert flat(found.cell_rise) == pytest.approx(flat(RISE_DELAYS))
    assert flat(found.cell_fall) == pytest.approx(flat(FALL_DELAYS))
    assert flat(found.rise_transition) == pytest.approx([0.2] * 4)
    assert flat(found.fall_transition) == pytest.approx([0.3] * 4)

    # 2.4 fC and 3.6 fC over a 1.2 V input swing
    assert found.rise_capacitance == pytest.approx(0.002)
    assert found.fall_capacitance == pytest.approx(0.003)


def test_load_energy_comes_off_the_rise_only(short_grid):
    found = figures.arc(arc_results(), SLEWS, LOADS, 1.2, 1.2)

    # C * 1.2 V * 0.8 V: 0.0096 pJ at 0.01 pF, 0.048 pJ at 0.05 pF, from 0.1 pJ
    assert flat(found.rise_power) == pytest.approx([0.0904, 0.052] * 2)
    assert flat(found.fall_power) == pytest.approx([0.1] * 4)


def test_static_energy_comes_off_both_edges(short_grid):
    found = figures.arc(arc_results(low_power=1e-6, high_power=2e-6), SLEWS, LOADS, 1.2, 1.2)

    # slew 0.3 ns is a 0.5 ns ramp, so the input's middle is 0.05 + 0.25 = 0.3 ns
    # rise: 1 uW * 0.3 ns + 2 uW * 4.7 ns = 0.0097 pJ, with 0.0096 pJ of load
    # fall: 2 uW * 0.3 ns + 1 uW * 4.7 ns = 0.0053 pJ
    assert found.rise_power[0][0] == pytest.approx(0.1 - 0.0097 - 0.0096)
    assert found.fall_power[0][0] == pytest.approx(0.1 - 0.0053)


def test_output_within_two_percent_is_settled(short_grid):
    # 2% of the 0.8 V swing is 16 mV; 10 mV short passes
    results = arc_results()
    results["rise_1_0_final"] = HIGH_OUT - 0.010
    figures.arc(results, SLEWS, LOADS, 1.2, 1.2)


@pytest.mark.parametrize("change, message", [
    ({"rise_1_0_final": HIGH_OUT - 0.020},                   "rise_1_0: output ends at 0.98 V"),
    ({"fall_0_1_final": LOW_OUT + 0.020},                    "fall_0_1: output ends at 0.22 V"),
    ({"rise_0_1_slew_end": 0.9e-9},                          "rise_0_1: 80% is reached before 20%"),
    ({"fall_1_1_energy": None},                              "no value fall_1_1_energy"),
    ({"low_out": 0.6, "high_out": 0.6},                      "does not follow the input"),
    ({"low_out": HIGH_OUT, "high_out": LOW_OUT},             "does not follow the input"),
])
def test_faulty_arc_results_fail(short_grid, change, message):
    results = arc_results()
    for key, value in change.items():
        if value is None:
            del results[key]
        else:
            results[key] = value
    with pytest.raises(FigureError, match=message):
        figures.arc(results, SLEWS, LOADS, 1.2, 1.2)


def test_arc_on_a_short_grid_fails_as_a_figure_error():
    with pytest.raises(FigureError):
        figures.arc(arc_results(), SLEWS, LOADS, 1.2, 1.2)


def test_worst_picks_the_greatest():
    assert figures.worst([1.5, 2.5]) == (2.5, 1)
    assert figures.worst([2.5, 1.5]) == (2.5, 0)
    with pytest.raises(FigureError):
        figures.worst([])


def test_termination():
    results = {"A_point": 0.62, "A_up": 0.6205, "A_down": 0.6195}

    # 1 mV between +1 uA and -1 uA: 0.001 / 2e-6 = 500 ohm
    point, resistance = figures.termination(results, "A", 1e-6)
    assert point == 0.62
    assert resistance == pytest.approx(500.0)


@pytest.mark.parametrize("up, down", [(0.62, 0.62), (0.6195, 0.6205)])
def test_termination_that_does_not_resist_fails(up, down):
    with pytest.raises(FigureError, match="does not resist"):
        figures.termination({"A_point": 0.62, "A_up": up, "A_down": down}, "A", 1e-6)


def test_leakage():
    results = {"state_0_power": 1e-9, "state_1_power": 2.5e-9}
    assert figures.leakage(results, 2) == pytest.approx([1000.0, 2500.0])
    with pytest.raises(FigureError, match="no value state_2_power"):
        figures.leakage(results, 3)


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------


def test_committed_library_has_every_cell():
    top = liberty.read(ROOT / "lib" / "odrac_typ_1p20V_25C.lib")
    assert len(top.find("cell")) == 7


def test_written_table_reads_back(tmp_path):
    figures_ = ArcFigures(RISE_DELAYS, FALL_DELAYS, [[0.2, 0.25], [0.3, 0.35]], [[0.4, 0.45], [0.5, 0.55]],
                          [[0.01, 0.02], [0.03, 0.04]], [[0.05, 0.06], [0.07, 0.08]], 0.002, 0.003)
    cell = cells.cell("dly2_1")
    top = library.header("odrac_test", TYPICAL, SLEWS, LOADS)
    library.add_cell(top, cell, 9.6768, [({"A": 0}, 10.0), ({"A": 1}, 20.0)], {"A": (0.002, 0.003, None)},
                     [(cell.arcs[0], figures_)], SLEWS, LOADS)
    path = tmp_path / "odrac_test.lib"
    library.write(top, path, TYPICAL)

    timing = liberty.read(path).one("cell", "dly2_1").one("pin", "X").one("timing")
    assert timing.one("cell_rise").table() == RISE_DELAYS
    assert timing.one("cell_fall").table() == FALL_DELAYS
    assert timing.one("cell_rise").index(2) == LOADS


@pytest.mark.parametrize("name, message", [
    ("unclosed_brace.lib", "no closing brace"),
    ("no_library.lib",     "no library group"),
    ("stray_token.lib",    "unexpected '\\)'"),
    ("trailing_text.lib",  "text after the library group"),
])
def test_garbled_liberty_fails(name, message):
    with pytest.raises(LibertyError, match=message):
        liberty.read(CASES / name)


def test_corners_are_those_with_a_liberty(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                      '[[corner]]\nname = "cold"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n')
    top = tmp_path / "top.toml"
    top.write_text(f'include = "{limits}"\n'
                   '[[corner]]\nname = "typ"\nlib = ["lib/typ.lib"]\n'
                   '[[corner]]\nname = "warm"\nprocess = "ss"\nvdd = 1.08\ntemp = 25\n'
                   '[[corner]]\nname = "hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\nlib = ["lib/hot.lib"]\n')
    assert [corner.name for corner in config.corners(top)] == ["typ", "hot"]
    assert config.corner("hot", top) == Corner("hot", "ss", 1.08, 125.0)
    with pytest.raises(ConfigError, match="no corner cold"):
        config.corner("cold", top)


def test_bench_corner_with_unknown_process_fails(tmp_path):
    top = tmp_path / "top.toml"
    top.write_text('[[corner]]\nname = "cold"\nprocess = "xx"\nvdd = 1.08\ntemp = -40\n')
    with pytest.raises(ConfigError, match="unknown process"):
        config.corners(top)


def test_signoff_corners_without_liberty_are_not_characterised():
    assert [corner.name for corner in config.corners()] == [
        "typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]


def test_kit_index():
    slews, loads = library.kit_index("typ_1p20V_25C")
    assert len(slews) == 7 and slews[0] == 0.0186
    assert len(loads) == 7 and loads[-1] == 0.3


def test_kit_index_of_a_corner_without_kit_file_fails():
    with pytest.raises(OSError):
        library.kit_index("nokit_corner")


def test_cell_area():
    # 3.36 um by 3.36 um
    assert library.cell_area(ROOT / "lef" / "dly2_1.lef", "dly2_1") == pytest.approx(11.2896)
    with pytest.raises(AccessError, match="no SIZE"):
        library.cell_area(CASES / "no_size.lef", "dly2_1")
    with pytest.raises(LibertyError, match="no MACRO dly3_1"):
        library.cell_area(ROOT / "lef" / "dly2_1.lef", "dly3_1")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------


def test_spiceinit_names_the_kit_models_by_absolute_path():
    paths = [line.split("'")[1] for line in decks.spiceinit().splitlines() if line.startswith("osdi")]
    assert len(paths) == len(decks.OSDI)
    for path in paths:
        assert Path(path).is_absolute() and Path(path).is_file(), path
        assert "/ihp-sg13g2/" in path


def test_run_sets_the_kit_whatever_the_caller_has(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    env = environment()
    assert env["PDK"] == "ihp-sg13g2"
    assert env["OMP_NUM_THREADS"] == "1"


def test_negative_unate_thresholds_count_from_the_output_low_level():
    inverter = cells.Cell("dly2_1", ("A",), (("X", "!A"),), (cells.Arc("A", "X", "negative_unate"),))
    bench_ = decks.Bench(inverter, TYPICAL, [CASES / "dly2_1.spice"], CellSetup("", {}))
    deck, _ = decks.arc_deck(bench_, inverter.arcs[0], [0.1], [0.01])
    # the output is high with A low, so 20% lies 0.2 of the swing above the high-A level
    assert "let value = $high_out + 0.2 * ($low_out - $high_out)" in deck
    # A rising makes X fall, from 80% to 20%
    assert "meas tran slew_start when v(x)=$out80 fall=1" in deck
    assert "targ v(x) val=$out50 fall=1" in deck
