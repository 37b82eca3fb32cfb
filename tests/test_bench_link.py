# ============================================================================
# test_bench_link.py  Pattern, eye, rate search and figures of the link bench
# ============================================================================

import dataclasses
import pathlib

import pytest

from odrac import line
from odrac.bench import chain, eye, link, pattern, waves
from odrac.bench.setting import BenchError, Setting
from odrac.char import liberty
from odrac.char.liberty import LibertyError

CASES = pathlib.Path(__file__).parent / "cases" / "bench"
PERIOD = 1e-9


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def test_prbs7_repeats_after_127_bits():
    bits = pattern.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert "1" * 7 in "".join(map(str, bits[:127]))
    assert "0" * 7 not in "".join(map(str, bits[:127] * 2))


def test_measured_pass_is_the_second():
    assert list(pattern.measured(5)) == list(range(132, 259))


def test_source_reaches_the_rail_inside_a_long_bit():
    points = pattern.source_points([0, 1, 1, 0], PERIOD, 0.5e-9, 1.2)
    expected = [(0.0, 0.0), (1e-9, 0.0), (1.5e-9, 1.2), (3e-9, 1.2), (3.5e-9, 0.0)]
    assert [time for time, _ in points] == pytest.approx([time for time, _ in expected])
    assert [value for _, value in points] == [value for _, value in expected]


def test_source_turns_back_inside_a_short_bit():
    points = pattern.source_points([0, 1, 0, 0], PERIOD, 2e-9, 1.2)
    assert points[2] == (2e-9, pytest.approx(0.6))
    assert points[-1] == (pytest.approx(3e-9), 0.0)
    times = [time for time, _ in points]
    assert times == sorted(set(times))
    assert all(0.0 <= value <= 1.2 for _, value in points)


@pytest.mark.parametrize("rate", [0.5, 1.0, 1.82, 2.0625, 2.4375, 4.5])
def test_source_breakpoints_increase_as_written(rate):
    period = 1e-9 / rate
    bits = pattern.prbs7(254)
    lines = pattern.pwl("vdata", "data", pattern.source_points(bits, period, 0.3294e-9 / 0.6, 1.2))
    times = [float(text.split()[1]) for text in lines[1:-1]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("levels, period, ramp", [
    ([0, 2, 1], PERIOD, 0.5e-9),
    ([], PERIOD, 0.5e-9),
    ([0, 1], 0.0, 0.5e-9),
    ([0, 1], PERIOD, -1e-12),
])
def test_source_garbled(levels, period, ramp):
    with pytest.raises(BenchError):
        pattern.source_points(levels, period, ramp, 1.2)


# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------

def table(tmp_path, text, name="waves.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD = " time v(a) v(b)\n 0 0 1\n 1e-9 1 0\n 2e-9 0.5 0.25\n"


def test_table_read(tmp_path):
    read = waves.read(table(tmp_path, GOOD), ["v(a)", "v(b)"])
    assert read.at("v(a)", 1.5e-9) == pytest.approx(0.75)
    assert read.at("v(b)", 2e-9) == pytest.approx(0.25)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n 0 0\n 1e-9 1\n", "columns"),
    (" time v(a) v(b)\n 0 0 1\n 1e-9 x 0\n", "not a row of numbers"),
    (" time v(a) v(b)\n 0 0 1\n 1e-9 1\n", "fields"),
    (" time v(a) v(b)\n 0 0 1\n 0 1 0\n", "does not increase"),
    (" time v(a) v(b)\n 0 0 1\n 1e-9 nan 0\n", "not finite"),
    (" time v(a) v(b)\n 0 0 1\n", "too few"),
])
def test_table_garbled(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        waves.read(table(tmp_path, text), ["v(a)", "v(b)"])


def test_table_is_written_with_more_digits_than_a_femtosecond_step_needs():
    # Printed to 9 digits, times near 0.12 us resolve 1 fs, and a fast-corner
    # run that stepped in under that at a PWL corner failed on repeated times.
    lines, _ = link._run_lines(["v(a)"], 2e-6, 0.0, 1e-9, False)
    digits = [int(line.split("=")[1]) for line in lines if line.startswith("set numdgt=")]
    assert digits and digits[0] >= 12
    assert lines.index(f"set numdgt={digits[0]}") < next(
        index for index, line in enumerate(lines) if line.startswith("wrdata"))


def test_table_missing(tmp_path):
    with pytest.raises(BenchError):
        waves.read(tmp_path / "waves.txt", ["v(a)"])


def test_sample_outside_the_run_fails(tmp_path):
    read = waves.read(table(tmp_path, GOOD), ["v(a)", "v(b)"])
    with pytest.raises(BenchError, match="outside"):
        read.at("v(a)", 2.1e-9)
    with pytest.raises(BenchError, match="no vector"):
        read.at("v(c)", 1e-9)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def square(levels, delay, high=1.2, edge=20e-12):
    """Times and values of a square wave of bit levels, delayed, with straight edges."""
    time, values = [0.0], [high * levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * PERIOD + delay
            time += [start, start + edge]
            values += [high * levels[index - 1], high * levels[index]]
    time.append(len(levels) * PERIOD + 1e-9)
    values.append(values[-1])
    return time, values


def test_delays_worse_edge_in_both_orders():
    inputs = [(1e-9, 1), (2e-9, -1), (4e-9, 1), (5e-9, -1)]
    slow_rise = [(1.3e-9, 1), (2.2e-9, -1), (4.25e-9, 1), (5.2e-9, -1)]
    slow_fall = [(1.2e-9, 1), (2.3e-9, -1), (4.2e-9, 1), (5.25e-9, -1)]
    rise, fall = waves.delays(inputs, slow_rise, 0, 6e-9)
    assert (rise, fall) == (pytest.approx(0.3e-9), pytest.approx(0.2e-9))
    assert waves.worse_edge(rise, fall) == (rise, "rise")
    rise, fall = waves.delays(inputs, slow_fall, 0, 6e-9)
    assert (rise, fall) == (pytest.approx(0.2e-9), pytest.approx(0.3e-9))
    assert waves.worse_edge(rise, fall) == (fall, "fall")


def test_delays_only_inside_the_window():
    inputs = [(1e-9, 1), (2e-9, -1), (4e-9, 1), (5e-9, -1)]
    outputs = [(1.9e-9, 1), (2.2e-9, -1), (4.2e-9, 1), (5.2e-9, -1)]
    rise, _ = waves.delays(inputs, outputs, 3e-9, 6e-9)
    assert rise == pytest.approx(0.2e-9)


@pytest.mark.parametrize("outputs, message", [
    ([(1.2e-9, 1), (2.2e-9, -1)], "crosses 2 times"),
    ([(1.2e-9, -1), (2.2e-9, 1), (4.2e-9, 1), (5.2e-9, -1)], "does not follow"),
    ([(0.9e-9, 1), (2.2e-9, -1), (4.2e-9, 1), (5.2e-9, -1)], "does not follow"),
])
def test_output_that_misses_an_edge_fails(outputs, message):
    inputs = [(1e-9, 1), (2e-9, -1), (4e-9, 1), (5e-9, -1)]
    with pytest.raises(waves.UnpairedEdges, match=message):
        waves.delays(inputs, outputs, 0, 6e-9)


def test_crossings_of_a_square_wave():
    time, values = square([0, 1, 1, 0, 1], 0.1e-9)
    found = waves.crossings(waves.Waves(time, {"v(y)": values}), "v(y)", 0.6)
    assert [sense for _, sense in found] == [1, -1, 1]
    assert found[0][0] == pytest.approx(1.1e-9 + 10e-12)


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def test_slope_on_the_grid_ignores_close_breakpoint_points():
    # a 1 mA/ns ramp with two simulator points 0.1 ps apart on it
    time = [0.0, 1e-9, 1e-9 + 1e-16, 2e-9]
    current = [0.0, 1e-3, 1e-3 + 1e-8, 2e-3]
    raw = max(abs(b - a) / (t2 - t1) for a, b, t1, t2 in zip(current, current[1:], time, time[1:]))
    assert raw > 50 * 1e6
    slope = waves.steepest(waves.grid(time, current, 5e-12), 5e-12)
    assert slope == pytest.approx(1e6, rel=0.01)


def test_steepest_in_both_orders():
    assert waves.steepest([0, 1, 3, 3.5], 1.0) == 2.0
    assert waves.steepest([3.5, 3, 1, 0], 1.0) == 2.0


def test_mean_of_a_triangle():
    assert waves.mean([0.0, 1.0, 2.0], [0.0, 2.0, 0.0]) == pytest.approx(1.0)


def supply_table(vdd_peak, vss_peak):
    time = [index * 1e-11 for index in range(101)]
    vdd = [-vdd_peak if index == 50 else -1e-5 for index in range(101)]
    vss = [vss_peak if index == 60 else 1e-5 for index in range(101)]
    return waves.Waves(time, {"i(vdd)": vdd, "i(vss)": vss})


@pytest.mark.parametrize("vdd_peak, vss_peak", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_peak_is_the_greater_rail_in_both_orders(vdd_peak, vss_peak):
    peak, slope, power = link.supply(supply_table(vdd_peak, vss_peak), "i(vdd)", "i(vss)", 0, 1e-9, 1.2)
    assert peak == pytest.approx(2e-3)
    assert slope == pytest.approx((2e-3 - 1e-5) / 1e-11, rel=0.01)
    assert power > 0


def test_current_drawn_from_the_supply_is_positive_power():
    table = supply_table(1e-3, 1e-3)
    _, _, power = link.supply(table, "i(vdd)", "i(vss)", 0, 1e-9, 1.2)
    expected = 1.2 * waves.mean(table.time, [-value for value in table["i(vdd)"]])
    assert power == pytest.approx(expected)


# ----------------------------------------------------------------------------
# Eye against the termination point (design review L4)
# ----------------------------------------------------------------------------

STEP = 25e-3
VDD = 1.2
TERMINATION = 0.6


def eye_table(bits, high_mv, low_mv, y_miss=None, open_from=0.0):
    """Far end at the termination point plus high_mv for a 1 and minus low_mv for a 0,
    settled from open_from of each bit on; Y full swing, with bit y_miss wrong."""
    time, far, y = [], [], []
    for index in range(len(bits)):
        for share in (0.0, open_from, 0.999):
            instant = (index + share) * PERIOD
            if time and instant <= time[-1]:
                continue
            settled = share >= open_from
            level = (high_mv if bits[index] else -low_mv) * 1e-3 if settled else 0.0
            time.append(instant)
            far.append(TERMINATION + level)
            wrong = index == y_miss
            y.append(VDD if bits[index] != wrong else 0.0)
    tail = len(bits) * PERIOD + eye.LATENCY + PERIOD
    time.append(tail)
    far.append(far[-1])
    y.append(y[-1])
    return waves.Waves(time, {"v(far)": far, "v(vm)": [TERMINATION] * len(time), "v(y)": y})


BITS = pattern.prbs7(254) + [0] * 8
JUDGED = {index: BITS[index] for index in pattern.measured(0)}


def verdict(table):
    line_eye = eye.line_eye(table, JUDGED, 0.0, PERIOD)
    margin = eye.output_margin(table, JUDGED, 0.0, PERIOD, VDD)
    return line_eye, margin, eye.opens(line_eye, STEP, margin)


def test_open_eye_passes():
    line_eye, margin, opened = verdict(eye_table(BITS, 30, 30))
    assert opened
    assert line_eye.margin == pytest.approx(0.030)
    assert margin == pytest.approx(0.1 * VDD)


def test_small_centred_eye_fails():
    line_eye, _, opened = verdict(eye_table(BITS, 13, 13))
    assert line_eye.margin == pytest.approx(0.013)
    assert not opened


def test_offset_eye_fails():
    line_eye, _, opened = verdict(eye_table(BITS, 28, -2))
    assert line_eye.high == pytest.approx(0.028)
    assert line_eye.low == pytest.approx(-0.002)
    assert not opened


def test_closed_eye_fails():
    line_eye, _, opened = verdict(eye_table(BITS, -5, -5))
    assert line_eye.margin < 0
    assert not opened


def test_open_eye_whose_y_misses_a_bit_fails():
    line_eye, margin, opened = verdict(eye_table(BITS, 60, 60, y_miss=200))
    assert line_eye.margin == pytest.approx(0.060)
    assert margin < 0
    assert not opened


@pytest.mark.parametrize("high_mv, low_mv", [(25.0, 24.9), (24.9, 25.0)])
def test_edge_just_under_the_step_fails_in_both_orders(high_mv, low_mv):
    _, _, opened = verdict(eye_table(BITS, high_mv, low_mv))
    assert not opened


@pytest.mark.parametrize("high_mv, low_mv", [(40.0, 26.0), (26.0, 40.0)])
def test_worse_edge_sets_the_margin_in_both_orders(high_mv, low_mv):
    line_eye, _, opened = verdict(eye_table(BITS, high_mv, low_mv))
    assert line_eye.margin == pytest.approx(0.026)
    assert opened


def test_best_instant_is_found_late_in_the_bit():
    line_eye, _, opened = verdict(eye_table(BITS, 30, 30, open_from=0.6))
    assert opened
    assert line_eye.instant % PERIOD >= 0.6 * PERIOD


def test_no_bits_or_no_step_fails():
    table = eye_table(BITS, 30, 30)
    with pytest.raises(BenchError):
        eye.line_eye(table, {}, 0.0, PERIOD)
    with pytest.raises(BenchError):
        eye.line_eye(table, {index: 1 for index in range(130, 140)}, 0.0, PERIOD)
    with pytest.raises(BenchError):
        eye.opens(eye.Eye(0.03, 0.03, 0.03, 0.0), 0.0, 0.1)


# ----------------------------------------------------------------------------
# Rate search
# ----------------------------------------------------------------------------

def lane(limit, holes=()):
    calls = []

    def judge(rates):
        calls.append(list(rates))
        return {rate: rate <= limit and rate not in holes for rate in rates}
    return judge, calls


def test_search_brackets_the_rate():
    judge, calls = lane(2.17)
    passed, failed = link.search(judge)
    assert passed <= 2.17 < failed
    assert failed - passed == pytest.approx((link.HIGHEST_RATE - link.LOWEST_RATE) / 16)
    assert [len(rates) for rates in calls] == [6, 3]
    assert link.FIGURE_RATE in calls[0]


def test_figure_rate_refines_the_first_round():
    judge, calls = lane(1.2)
    passed, failed = link.search(judge)
    assert passed <= 1.2 < failed
    assert failed - passed == pytest.approx(0.125)


@pytest.mark.parametrize("depths", [(3, 2), (1, 1, 1, 1, 1), (2, 2, 1)])
def test_search_resolution_follows_the_levels(depths):
    judge, calls = lane(1.93)
    passed, failed = link.search(judge, depths=depths, extra=())
    assert passed <= 1.93 < failed
    assert failed - passed == pytest.approx(4.0 / 2 ** sum(depths))
    assert [len(rates) for rates in calls] == [2 ** depths[0] + 1] + [2 ** depth - 1 for depth in depths[1:]]


def test_search_at_the_lowest_rate():
    passed, failed = link.search(lane(0.5)[0])
    assert passed == 0.5
    assert failed == pytest.approx(0.625)


def test_search_without_lower_bracket_fails():
    with pytest.raises(BenchError, match="lower bracket"):
        link.search(lane(0.49)[0])


def test_search_without_upper_bracket_fails():
    with pytest.raises(BenchError, match="upper bracket"):
        link.search(lane(4.5)[0])


def test_search_keeps_the_highest_pass_below_the_lowest_fail():
    passed, failed = link.search(lane(3.2, holes=(1.5,))[0])
    assert passed < 1.5
    assert failed == 1.5
    passed, failed = link.search(lane(3.2, holes=(2.5,))[0])
    assert passed < 2.5
    assert failed == 2.5


# ----------------------------------------------------------------------------
# Reference chain
# ----------------------------------------------------------------------------

def setting(tmp_path, res, temp, corner):
    return Setting(folder=tmp_path, header=CASES / "header.spice", netlist=CASES / "no_rx.spice",
                   vdd=1.2, temp=temp, res=res, cap=res, corner=corner)


def buffers(lines):
    return sum(1 for text in lines if text.split()[-1:] == [chain.BUFFER] and text.startswith("x"))


def test_same_segment_count_at_both_corners(tmp_path):
    typical = setting(tmp_path, "typ", 25.0, "typ_1p20V_25C")
    slow = setting(tmp_path, "wcs", 125.0, "slow_1p08V_125C")
    counts = []
    for corner in (typical, slow):
        lines, _, _ = link.chain_deck(corner, link.line_for(corner), 1.0)
        counts.append(buffers(lines))
    assert counts == [chain.SEGMENTS, chain.SEGMENTS]
    lines, _, _ = link.chain_deck(slow, line.document_line(), 1.0)
    assert buffers(lines) == chain.SEGMENTS


def test_cool_slow_corners_take_the_kit_slow_source(tmp_path):
    slow = setting(tmp_path, "wcs", 125.0, "slow_1p08V_125C")
    for corner, temp in (("slow_1p08V_25C", 25.0), ("slow_1p08V_m40C", -40.0)):
        cool = setting(tmp_path, "wcs", temp, corner)
        assert link.kit_corner(cool) == "slow_1p08V_125C"
        assert link.ramp(cool) == link.ramp(slow)
        # the line itself is taken to the corner's own temperature
        assert link.line_for(cool).r_ohm_per_mm < link.line_for(slow).r_ohm_per_mm
    assert link.kit_corner(slow) == "slow_1p08V_125C"
    assert link.kit_corner(setting(tmp_path, "typ", 25.0, "typ_1p20V_25C")) == "typ_1p20V_25C"


def test_source_of_a_corner_without_kit_liberty_fails(tmp_path):
    with pytest.raises(OSError):
        link.ramp(setting(tmp_path, "wcs", 25.0, "nokit_1p08V_25C"))


def test_hand_estimate_within_one_segment():
    length, count = chain.hand_segments()
    assert 0 < length <= chain.LONGEST_MM
    assert abs(count - chain.SEGMENTS) <= 1


def test_segment_length_needs_a_bracket():
    with pytest.raises(BenchError, match="lower bracket"):
        chain.equal_delay_length(lambda length: 1.0)
    with pytest.raises(BenchError, match="upper bracket"):
        chain.equal_delay_length(lambda length: -1.0)
    assert chain.equal_delay_length(lambda length: length - 2.0) == pytest.approx(2.0, abs=0.005)


def test_solved_count_is_held_at_the_typical_corner_only():
    chain.check_count(chain.SOLVED_AT, 3.72)
    chain.check_count("slow_1p08V_125C", 4.1)
    with pytest.raises(BenchError, match="round to 1"):
        chain.check_count(chain.SOLVED_AT, 4.1)
    with pytest.raises(BenchError, match="round to 3"):
        chain.check_count(chain.SOLVED_AT, 2.3)


def test_rounded_segments():
    assert chain.rounded(3.72) == 2
    assert chain.rounded(4.1) == 1
    with pytest.raises(BenchError):
        chain.rounded(0.0)


def flat_buffer(delay, transition, capacitance):
    """A made-up buffer whose tables hold one value each."""
    tables = "".join(f"""{kind} (t) {{ index_1 ("0.01, 3"); index_2 ("0.001, 3");
        values ("{value}, {value}", "{value}, {value}"); }}"""
                     for kind, value in (("cell_rise", delay), ("rise_transition", transition),
                                         ("cell_fall", delay), ("fall_transition", transition)))
    text = f"""library (kit) {{ cell (nokit_buf) {{ pin (A) {{ capacitance : {capacitance}; }}
        pin (X) {{ timing () {{ {tables} }} }} }} }}"""
    return liberty.parse(text).one("cell", "nokit_buf")


def test_hand_delay_of_the_chain():
    # two 3 mm segments of 100 ohm and 100 fF per mm: 0.38 x 300 ohm x 0.3 pF each,
    # 0.69 x 300 ohm into 10 fF of input, then into the 5 fF load
    wire = line.Line("test", 100.0, 1.0, 100.0, "")
    delay = chain.hand_delay(wire, flat_buffer(0.1, 0.05, 0.010), 0.3294, segments=2)
    expected = 0.2 + (2 * 0.38 * 300 * 0.3 + 0.69 * 300 * 0.010 + 0.69 * 300 * 0.005) * 1e-3
    assert delay == pytest.approx(expected * 1e-9)


def test_hand_delay_takes_the_worse_edge():
    wire = line.Line("test", 100.0, 1.0, 100.0, "")
    cell = flat_buffer(0.1, 0.05, 0.010)
    timing = cell.one("pin", "X").one("timing")
    timing.one("cell_fall").attributes["values"] = ["0.3, 0.3", "0.3, 0.3"]
    slow_fall = chain.hand_delay(wire, cell, 0.3294, segments=1)
    timing.one("cell_fall").attributes["values"] = ["0.1, 0.1", "0.1, 0.1"]
    timing.one("cell_rise").attributes["values"] = ["0.3, 0.3", "0.3, 0.3"]
    slow_rise = chain.hand_delay(wire, cell, 0.3294, segments=1)
    assert slow_fall == pytest.approx(slow_rise)
    assert slow_fall > chain.hand_delay(wire, flat_buffer(0.1, 0.05, 0.010), 0.3294, segments=1)


def test_kit_cell_missing():
    with pytest.raises(LibertyError, match="no cell nokit_buf"):
        chain.kit_cell("library (kit) { }", "nokit_buf")
    with pytest.raises(LibertyError, match="closing brace"):
        chain.kit_cell("library (kit) { cell (nokit_buf) { area : 1; ", "nokit_buf")


def test_lookup_inside_and_outside_the_table():
    table = liberty.parse("""library (kit) { cell_rise (t) {
        index_1 ("0.1, 0.3"); index_2 ("0.01, 0.03"); values ("1, 2", "3, 5"); } }""").one("cell_rise")
    assert chain.lookup(table, 0.2, 0.02) == pytest.approx(2.75)
    assert chain.lookup(table, 0.3, 0.03) == pytest.approx(5.0)
    with pytest.raises(LibertyError):
        chain.lookup(table, 0.31, 0.02)
    with pytest.raises(LibertyError):
        chain.lookup(table, 0.2, 0.009)


# ----------------------------------------------------------------------------
# Second computations
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("measured, second", [(1.049, 1.0), (0.951, 1.0)])
def test_agreement_inside_the_share(measured, second):
    link.agree(measured, second, 0.05, "power")


@pytest.mark.parametrize("measured, second", [(1.051, 1.0), (0.949, 1.0), (2.0, 1.0), (0.5, 1.0)])
def test_agreement_just_past_the_share_fails(measured, second):
    with pytest.raises(BenchError, match="differs"):
        link.agree(measured, second, 0.05, "power")


def test_agreement_without_a_second_figure_fails():
    with pytest.raises(BenchError, match="not positive"):
        link.agree(1.0, 0.0, 0.05, "power")


def test_hand_power_of_the_chain():
    # 32 rising edges in 127 bits, 6 mm of 200 fF/mm, 5 fF of load and one driven input of 10 fF
    wire = line.Line("test", 200.0, 1.0, 200.0, "")
    period, all_levels, first = 1e-9, pattern.prbs7(254), 0
    power = link.hand_power(wire, all_levels, first, period, 1.2, 0.010, segments=2)
    assert power == pytest.approx(32 / 127e-9 * 1215e-15 * 1.44)


# ----------------------------------------------------------------------------
# Runs on behavioural cells
# ----------------------------------------------------------------------------

def behavioural(tmp_path, netlist="lane.spice"):
    return Setting(folder=tmp_path, header=CASES / "header.spice", netlist=CASES / netlist,
                   vdd=1.2, temp=25.0, res="typ", cap="typ")


def test_lane_without_a_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice exit"):
        link.rate_run(behavioural(tmp_path, "no_rx.spice"), line.typical_line(), 4.5)


def test_failed_measure_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(link, "window", lambda first, period: (1e-6, 2e-6))
    with pytest.raises(BenchError, match="failed|missing"):
        link.rate_run(behavioural(tmp_path), line.typical_line(), 4.5)


def test_receiver_step_with_the_rx_code(tmp_path):
    assert link.receiver_step(behavioural(tmp_path)) == pytest.approx(0.020, abs=0.5e-3)


# ----------------------------------------------------------------------------
# Figures of the bench from its parts
# ----------------------------------------------------------------------------

def faked(monkeypatch, tmp_path, chain_power_share=1.05, static_share=1.0, chain_delay_share=1.0):
    """A link bench whose runs are replaced by fixed figures."""
    opened = eye.Eye(0.05, 0.05, 0.06, 1e-9)
    closed = eye.Eye(-0.01, -0.01, 0.02, 1e-9)
    wire = line.typical_line()
    corner = setting(tmp_path, "typ", 25.0, "typ_1p20V_25C")
    period, all_levels, first, _ = link.source(corner, link.FIGURE_RATE, True)
    hand = link.hand_power(wire, all_levels, first, period, 1.2, chain.input_capacitance(corner.corner))

    def rate_run(setting_, wire_, rate):
        return link.RateRun(rate, opened if rate <= 1.7 else closed, 0.1)

    monkeypatch.setattr(link, "rate_run", rate_run)
    monkeypatch.setattr(link, "lane_figures", lambda setting_, wire_: {
        "run": link.RateRun(1.0, opened, 0.1), "delay_rise": 900e-12, "delay_fall": 800e-12,
        "peak": 0.8e-3, "slope": 7.5e6, "power": 135e-6, "static": 50e-6 * static_share,
        "termination": 0.62, "unpaired": None})
    monkeypatch.setattr(link, "chain_figures", lambda setting_, wire_: {
        "delay_rise": 700e-12, "delay_fall": 1000e-12 * chain_delay_share, "peak": 2.0e-3, "slope": 30e6,
        "power": hand * chain_power_share})
    monkeypatch.setattr(chain, "hand_delay", lambda wire_, cell, slew, segments=2: 1000e-12)
    monkeypatch.setattr(link, "receiver_step", lambda setting_: 0.012)
    monkeypatch.setattr(link, "static_parts", lambda setting_, wire_: {
        "weak": 10e-6 / 1.2, "strong": 5e-6 / 1.2, "rx": 35e-6 / 1.2})
    monkeypatch.setattr(chain, "solve", lambda setting_, wire_, ramp: (3.7, (280e-12, 279e-12)))
    return corner, wire


def test_bench_figures_from_their_parts(monkeypatch, tmp_path):
    corner, wire = faked(monkeypatch, tmp_path)
    figures = link.measure_on(corner, wire, solve=True)
    assert figures["max_rate_gbps"] == pytest.approx(1.5)
    assert figures["rate_fail_gbps"] == pytest.approx(1.75)
    assert figures["step_mv"] == pytest.approx(12.0)
    assert figures["delay_ps"] == pytest.approx(900.0)
    assert figures["vm_delay_ps"] == pytest.approx(1000.0)
    assert figures["delay_ratio"] == pytest.approx(0.9)
    assert figures["peak_idd_ma"] == pytest.approx(0.8)
    assert figures["peak_idd_ratio"] == pytest.approx(0.4)
    assert figures["didt_ma_per_ns"] == pytest.approx(7.5)
    assert figures["didt_ratio"] == pytest.approx(0.25)
    assert figures["static_op_uw"] == pytest.approx(50.0)
    assert figures["vm_segment_mm"] == pytest.approx(3.7)
    assert (tmp_path / "rates.txt").read_text().count("Gb/s") == 9


def test_lane_that_loses_bits_has_a_rate_but_no_delay(monkeypatch, tmp_path):
    corner, wire = faked(monkeypatch, tmp_path)
    closed = eye.Eye(-0.03, -0.03, -0.02, 1e-9)
    opened = eye.Eye(0.05, 0.05, 0.06, 1e-9)
    monkeypatch.setattr(link, "rate_run", lambda setting_, wire_, rate: link.RateRun(
        rate, opened if rate <= 0.5 else closed, 0.1 if rate <= 0.5 else -0.9))
    monkeypatch.setattr(link, "lane_figures", lambda setting_, wire_: {
        "run": link.RateRun(1.0, closed, -0.9), "delay_rise": None, "delay_fall": None,
        "peak": 0.8e-3, "slope": 7.5e6, "power": 135e-6, "static": 50e-6, "termination": 0.62,
        "unpaired": "the output crosses 109 times for 129 input crossings"})
    figures = link.measure_on(corner, wire, solve=True)
    assert figures["max_rate_gbps"] == pytest.approx(0.5)
    assert figures["peak_idd_ratio"] == pytest.approx(0.4)
    assert not {"delay_ps", "delay_rise_ps", "delay_fall_ps", "delay_ratio"} & set(figures)
    assert "lane delay not measured at 1 Gb/s: the output crosses 109" in (tmp_path / "rates.txt").read_text()


def test_lane_that_keeps_its_bits_has_a_delay(monkeypatch, tmp_path):
    corner, wire = faked(monkeypatch, tmp_path)
    figures = link.measure_on(corner, wire, solve=True)
    assert figures["delay_rise_ps"] == pytest.approx(900.0)
    assert figures["delay_fall_ps"] == pytest.approx(800.0)
    assert "not measured" not in (tmp_path / "rates.txt").read_text()


def test_cold_line_beyond_one_buffer_skips_the_printed_solve(monkeypatch, tmp_path):
    corner, wire = faked(monkeypatch, tmp_path)

    def beyond(setting_, wire_, ramp):
        raise chain.BeyondLine("the wire of 6 mm is still faster than the buffer")

    monkeypatch.setattr(chain, "solve", beyond)
    cold = dataclasses.replace(corner, corner="slow_1p08V_m40C", process="ss")
    figures = link.measure_on(cold, wire, solve=True)
    assert "vm_segment_mm" not in figures and figures["max_rate_gbps"] == pytest.approx(1.5)
    assert "segment length not solved: the wire of 6 mm" in (tmp_path / "rates.txt").read_text()
    with pytest.raises(chain.BeyondLine):
        link.measure_on(corner, wire, solve=True)


def test_solve_without_an_upper_bracket_is_beyond_the_line():
    with pytest.raises(chain.BeyondLine, match="no upper bracket"):
        chain.equal_delay_length(lambda length: -1.0)
    with pytest.raises(BenchError, match="no lower bracket") as raised:
        chain.equal_delay_length(lambda length: 1.0)
    assert not isinstance(raised.value, chain.BeyondLine)


def test_bench_stops_when_a_second_computation_disagrees(monkeypatch, tmp_path):
    corner, wire = faked(monkeypatch, tmp_path, static_share=1.06)
    with pytest.raises(BenchError, match="static power"):
        link.measure_on(corner, wire, solve=True)
    corner, wire = faked(monkeypatch, tmp_path, chain_power_share=0.5)
    with pytest.raises(BenchError, match="chain's power"):
        link.measure_on(corner, wire, solve=True)
    corner, wire = faked(monkeypatch, tmp_path, chain_delay_share=2.0)
    with pytest.raises(BenchError, match="chain's delay"):
        link.measure_on(corner, wire, solve=True)


def test_bench_stops_when_the_typical_solve_rounds_otherwise(monkeypatch, tmp_path):
    corner, wire = faked(monkeypatch, tmp_path)
    monkeypatch.setattr(chain, "solve", lambda setting_, wire_, ramp: (2.2, (280e-12, 279e-12)))
    with pytest.raises(BenchError, match="round to 3"):
        link.measure_on(corner, wire, solve=True)
