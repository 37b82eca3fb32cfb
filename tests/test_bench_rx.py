# ============================================================================
# test_bench_rx.py  Receiver step search on behavioural receivers
# ============================================================================

import pathlib

import pytest

from odrac.bench import rx
from odrac.bench.setting import BenchError, Setting, from_environment, simulate

CASES = pathlib.Path(__file__).parent / "cases" / "bench"


def setting(tmp_path, netlist):
    return Setting(folder=tmp_path, header=CASES / "header.spice", netlist=CASES / netlist,
                   vdd=1.2, temp=25.0, res="typ", cap="typ")


# ----------------------------------------------------------------------------
# Rail criterion
# ----------------------------------------------------------------------------

def test_rail_share_at_its_limit():
    assert rx.resolved(1.08, "up", 1.2)
    assert not rx.resolved(1.0799, "up", 1.2)
    assert rx.resolved(0.12, "down", 1.2)
    assert not rx.resolved(0.1201, "down", 1.2)


def test_unknown_direction():
    with pytest.raises(ValueError):
        rx.resolved(1.0, "sideways", 1.2)


def test_worse_direction_in_both_orders():
    assert rx.worse(12.0, 20.0) == (20.0, "down")
    assert rx.worse(20.0, 12.0) == (20.0, "up")


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def thresholds(up_mv, down_mv):
    return lambda up, down: (up >= up_mv, down >= down_mv)


def test_bisection_finds_each_threshold():
    up, down = rx.least_steps(thresholds(7.3, 41.0))
    assert 7.3 <= up <= 7.3 + rx.RESOLUTION_MV
    assert 41.0 <= down <= 41.0 + rx.RESOLUTION_MV


def test_no_lower_bracket_fails():
    with pytest.raises(BenchError, match="lower bracket"):
        rx.least_steps(lambda up, down: (True, down > 5))


def test_no_upper_bracket_fails():
    with pytest.raises(BenchError, match="upper bracket"):
        rx.least_steps(thresholds(10.0, rx.HIGH_MV + 1))


# ----------------------------------------------------------------------------
# Runs on behavioural receivers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("netlist, up, down", [
    ("rx_up12_down20_delay300.spice", 12, 20),
    ("rx_up20_down12_delay300.spice", 20, 12),
])
def test_worse_direction_is_printed(tmp_path, netlist, up, down):
    figures = rx.measure(setting(tmp_path, netlist))
    assert figures["step_up_mv"] == pytest.approx(up, abs=0.5)
    assert figures["step_down_mv"] == pytest.approx(down, abs=0.5)
    assert figures["step_mv"] == pytest.approx(20, abs=0.5)


def test_output_after_600_ps_fails(tmp_path):
    with pytest.raises(BenchError, match="upper bracket"):
        rx.measure(setting(tmp_path, "rx_up12_down20_delay600.spice"))


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice"):
        rx.measure(setting(tmp_path, "no_rx.spice"))


def test_missing_measure_fails(tmp_path):
    bench = setting(tmp_path, "rx_up12_down20_delay300.spice")
    lines, expected = rx.deck(bench, 30, 30)
    lines = [line for line in lines if not line.startswith('echo "odrac down_peak')]
    with pytest.raises(BenchError, match="missing"):
        simulate(bench, "cut", lines, expected)


def test_failed_measure_fails(tmp_path):
    bench = setting(tmp_path, "rx_up12_down20_delay300.spice")
    lines, expected = rx.deck(bench, 30, 30)
    never = "meas tran termination when v(vm)=5"
    lines = [never if line.startswith("meas tran termination") else line for line in lines]
    with pytest.raises(BenchError, match="failed"):
        simulate(bench, "failed", lines, expected)


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def environment(tmp_path):
    return {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "header.spice"),
        "SIGNOFF_NETLIST": str(CASES / "no_rx.spice"), "SIGNOFF_VDD": "1.2",
        "SIGNOFF_TEMP": "25", "SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ",
        "SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt",
    }


def test_environment_read(tmp_path):
    assert from_environment(environment(tmp_path)).vdd == 1.2


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", "", "not set"),
    ("SIGNOFF_VDD", "1.2V", "not a number"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "missing"),
    ("SIGNOFF_VDD", "-1.2", "not positive"),
])
def test_environment_garbled(tmp_path, name, value, message):
    garbled = environment(tmp_path)
    garbled[name] = value
    with pytest.raises(BenchError, match=message):
        from_environment(garbled)
