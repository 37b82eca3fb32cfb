# ============================================================================
# link.py  CMS-Fb lane against the sg13g2_buf_8 chain, PRBS7
# ============================================================================

import concurrent.futures
import dataclasses
import math
import os

from odrac import line
from odrac.bench import chain, eye, pattern, rx, waves
from odrac.bench.setting import (LINE, LOAD_FF, BenchError, echo, head, kit_corner, line_for, line_lines,
                                 simulate)
from odrac.char import library
from odrac.char.decks import RAMP_PER_SLEW

STEP = 5e-12
DIGITS = 15      # significant digits of the waveform table

FIGURE_RATE = 1.0
LOWEST_RATE = 0.5
HIGHEST_RATE = 4.5
# bisection levels of each round, whose rates run side by side; the first
# round also judges the figure rate, whose run is made in any case
DEPTHS = (2, 2)

# The figure run starts with A low, then holds A high and low for the
# static current, which is read over the last bits of each hold. With slow
# transistors at -40 C the line settles with a time constant near 20 ns after
# the overdrive, so a hold is three of those.
LOW_BITS = 2
HOLD_BITS = 60
STATIC_BITS = 2

LANE = ["v(data)", "v(far)", "v(vm)", "v(y)"]
LANE_SUPPLY = ["i(vlane_vdd)", "i(vlane_vss)"]
CHAIN = ["v(data)", "v(chain_y)", "i(vchain_vdd)", "i(vchain_vss)"]


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------

def ramp(setting):
    """0-100% ramp of the kit's middle input slew, in s."""
    slews, _ = library.kit_index(kit_corner(setting))
    return slews[len(slews) // 2] * RAMP_PER_SLEW * 1e-9


def levels(period, holds):
    """Bit levels of a run and the index of the first PRBS7 bit."""
    bits = pattern.prbs7(pattern.LENGTH * pattern.PASSES)
    prefix = [0] * LOW_BITS + [1] * HOLD_BITS + [0] * HOLD_BITS if holds else []
    tail = math.ceil(eye.LATENCY / period) + 2
    return prefix + bits + [bits[-1]] * tail, len(prefix)


def judged_bits(all_levels, first):
    return {index: all_levels[index] for index in pattern.measured(first)}


def window(first, period):
    """Start and end of the measured pass, in s."""
    return (first + pattern.LENGTH) * period, (first + pattern.PASSES * pattern.LENGTH) * period


def source(setting, rate, holds):
    period = 1e-9 / rate
    all_levels, first = levels(period, holds)
    points = pattern.source_points(all_levels, period, ramp(setting), setting.vdd)
    return period, all_levels, first, pattern.pwl("vdata", "data", points)


def _run_lines(vectors, stop, start, end, termination):
    lines = [
        ".control",
        f"save {' '.join(vectors)}",
        f"tran {STEP:.3g} {stop:.7g} 0 {STEP:.3g}",
    ]
    expected = []
    if termination:
        lines += [f"meas tran termination find v(vm) at={(start + end) / 2:.7g}",
                  echo("termination", "termination")]
        expected.append("termination")
    # ngspice steps in under a femtosecond at a PWL corner, and wrdata's
    # default of 9 digits would print those times alike
    lines += ["set wr_singlescale", "set wr_vecnames", f"set numdgt={DIGITS}",
              f"wrdata waves.txt {' '.join(vectors)}", ".endc", ".end"]
    return lines, expected


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def lane_deck(setting, wire, rate, holds=False):
    """cms_wtx_1 and cms_otx_1 into the line and cms_rx_1, with a replica termination."""
    period, all_levels, first, data = source(setting, rate, holds)
    start, end = window(first, period)
    lines = head(setting, f"CMS-Fb lane on the {wire.name} line, PRBS7 at {rate:g} Gb/s")
    lines += line_lines(wire)
    lines += data
    lines += [
        f"vlane_vdd lane_vdd 0 {setting.vdd:g}",
        "vlane_vss lane_vss 0 0",
        "xweak data near lane_vdd lane_vss cms_wtx_1",
        "xstrong data near lane_vdd lane_vss cms_otx_1",
        f"xline near far {LINE}",
        "xrx far y lane_vdd lane_vss cms_rx_1",
        f"cy y 0 {LOAD_FF}f",
        "",
        "* termination point of this run",
        "xreplica vm vm_y VDD VSS cms_rx_1",
    ]
    vectors = LANE + (LANE_SUPPLY if holds else [])
    control, expected = _run_lines(vectors, len(all_levels) * period, start, end, True)
    return lines + control, expected, vectors


def chain_deck(setting, wire, rate, segments=chain.SEGMENTS):
    """The buffer chain on the same line and source as the lane."""
    period, all_levels, first, data = source(setting, rate, True)
    lines = head(setting, f"{segments} x {chain.BUFFER} on the {wire.name} line, "
                          f"PRBS7 at {rate:g} Gb/s")
    lines += data
    lines += [f"vchain_vdd chain_vdd 0 {setting.vdd:g}", "vchain_vss chain_vss 0 0"]
    lines += chain.chain_lines(wire, "data", "chain_y", "chain_vdd", "chain_vss", segments)
    start, end = window(first, period)
    control, expected = _run_lines(CHAIN, len(all_levels) * period, start, end, False)
    return lines + control, expected, CHAIN


def _simulate(setting, name, deck):
    lines, expected, vectors = deck
    values = simulate(setting, name, lines, expected)
    return values, waves.read(setting.folder / name / "waves.txt", vectors)


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class RateRun:
    rate: float
    eye: eye.Eye
    y_margin: float


def rate_figures(table, all_levels, first, period, vdd):
    bits = judged_bits(all_levels, first)
    return (eye.line_eye(table, bits, 0.0, period),
            eye.output_margin(table, bits, 0.0, period, vdd))


def rate_run(setting, wire, rate):
    """Eye of one rate; the waveforms are dropped once read."""
    name = f"rate_{rate:.4f}"
    period, all_levels, first, _ = source(setting, rate, False)
    _, table = _simulate(setting, name, lane_deck(setting, wire, rate))
    line_eye, y_margin = rate_figures(table, all_levels, first, period, setting.vdd)
    (setting.folder / name / "waves.txt").unlink()
    return RateRun(rate, line_eye, y_margin)


def supply(table, vdd_name, vss_name, start, end, vdd):
    """Peak current (A), steepest slope on the STEP grid (A/s) and mean power (W)."""
    peak = slope = 0.0
    power = None
    for name, sign in ((vdd_name, -1), (vss_name, 1)):
        time, current = table.span(name, start, end)
        current = [sign * value for value in current]
        peak = max(peak, max(abs(value) for value in current))
        slope = max(slope, waves.steepest(waves.grid(time, current, STEP), STEP))
        if name == vdd_name:
            power = vdd * waves.mean(time, current)
    return peak, slope, power


def edge_delays(table, output, start, end, vdd):
    return waves.delays(waves.crossings(table, "v(data)", vdd / 2),
                        waves.crossings(table, output, vdd / 2), start, end)


def static_power(table, vdd, period):
    """Lane power with A held, mean of the high and the low hold, W."""
    held = []
    for end_bit in (LOW_BITS + HOLD_BITS, LOW_BITS + 2 * HOLD_BITS):
        end = end_bit * period
        time, current = table.span("i(vlane_vdd)", end - STATIC_BITS * period, end)
        held.append(-waves.mean(time, current))
    return vdd * sum(held) / len(held)


def lane_figures(setting, wire):
    """Eye, delay, supply and static figures of the lane at FIGURE_RATE."""
    period, all_levels, first, _ = source(setting, FIGURE_RATE, True)
    values, table = _simulate(setting, "lane", lane_deck(setting, wire, FIGURE_RATE, holds=True))
    start, end = window(first, period)
    line_eye, y_margin = rate_figures(table, all_levels, first, period, setting.vdd)
    # a lane that loses bits has no delay, and its rate shows the loss
    try:
        rise, fall = edge_delays(table, "v(y)", start, end, setting.vdd)
        unpaired = None
    except waves.UnpairedEdges as error:
        rise = fall = None
        unpaired = str(error)
    peak, slope, power = supply(table, "i(vlane_vdd)", "i(vlane_vss)", start, end, setting.vdd)
    return {
        "run": RateRun(FIGURE_RATE, line_eye, y_margin),
        "delay_rise": rise, "delay_fall": fall, "unpaired": unpaired,
        "peak": peak, "slope": slope, "power": power,
        "static": static_power(table, setting.vdd, period),
        "termination": values["termination"],
    }


def chain_figures(setting, wire):
    period, _, first, _ = source(setting, FIGURE_RATE, True)
    _, table = _simulate(setting, "chain", chain_deck(setting, wire, FIGURE_RATE))
    start, end = window(first, period)
    rise, fall = edge_delays(table, "v(chain_y)", start, end, setting.vdd)
    peak, slope, power = supply(table, "i(vchain_vdd)", "i(vchain_vss)", start, end, setting.vdd)
    return {"delay_rise": rise, "delay_fall": fall, "peak": peak, "slope": slope, "power": power}


# ----------------------------------------------------------------------------
# Second computations
# ----------------------------------------------------------------------------

STATIC_AGREEMENT = 0.05
POWER_AGREEMENT = 0.20
DELAY_AGREEMENT = 0.20
PARTS = ("weak", "strong", "rx")


def static_deck(setting, wire):
    """Operating points of the lane at either level of A, each cell on its own supply."""
    lines = head(setting, f"CMS-Fb lane on the {wire.name} line, operating points")
    lines += line_lines(wire)
    lines += [f"v{part}_vdd {part}_vdd 0 {setting.vdd:g}" for part in PARTS]
    lines += [
        f"vdata data 0 dc {setting.vdd:g}",
        "xweak data near weak_vdd VSS cms_wtx_1",
        "xstrong data near strong_vdd VSS cms_otx_1",
        f"xline near far {LINE}",
        "xrx far y rx_vdd VSS cms_rx_1",
        ".control",
    ]
    expected = []
    for state, level in (("high", setting.vdd), ("low", 0.0)):
        lines += [f"alter vdata dc = {level:g}", "op"]
        for part in PARTS:
            name = f"{part}_{state}"
            lines += [f"let {name} = -i(v{part}_vdd)", echo(name, name)]
            expected.append(name)
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return lines, expected


def static_parts(setting, wire):
    """Supply current of each lane cell, mean of both levels of A, A."""
    values = simulate(setting, "static", *static_deck(setting, wire))
    return {part: (values[f"{part}_high"] + values[f"{part}_low"]) / 2 for part in PARTS}


def hand_power(wire, all_levels, first, period, vdd, input_pf, segments=chain.SEGMENTS):
    """Chain power from the capacitance it switches: the line, the driven buffer inputs and the load, W."""
    rises = sum(1 for index in pattern.measured(first) if all_levels[index] and not all_levels[index - 1])
    capacitance = (wire.c_ff_per_mm * line.LENGTH + LOAD_FF + 1e3 * input_pf * (segments - 1)) * 1e-15
    return rises / (pattern.LENGTH * period) * capacitance * vdd ** 2


def agree(measured, second, share, name):
    """Fail when a figure and its second computation differ by more than share of the second."""
    if second <= 0:
        raise BenchError(f"the second computation of {name} is {second:.3g}, not positive")
    if abs(measured - second) > share * second:
        raise BenchError(f"{name} {measured:.4g} differs from its second computation {second:.4g} "
                         f"by more than {share:.0%}")


# ----------------------------------------------------------------------------
# Rate search
# ----------------------------------------------------------------------------

def interior(low, high, depth):
    """The rates that depth steps of bisection between low and high could visit."""
    count = 2 ** depth
    return [round(low + (high - low) * index / count, 6) for index in range(1, count)]


def narrowed(verdicts, low, high):
    """Highest passing rate below the lowest failing one, inside low to high."""
    passed = low
    for rate in sorted(rate for rate in verdicts if low <= rate <= high):
        if not verdicts[rate]:
            return passed, rate
        passed = rate
    raise BenchError(f"no rate from {low:g} to {high:g} Gb/s fails")


def search(judge, low=LOWEST_RATE, high=HIGHEST_RATE, depths=DEPTHS, extra=(FIGURE_RATE,)):
    """Bisection over rate; judge(rates) gives {rate: passed} for rates run side by side.

    A round of depth d judges every rate that d levels of bisection could
    visit, the first round the extra rates besides, and each round keeps the
    highest pass below the lowest fail, so a lane that fails at some rate is
    never credited with a higher one.
    """
    first = sorted({low, high, *interior(low, high, depths[0]), *(rate for rate in extra if low < rate < high)})
    verdicts = dict(judge(first))
    if not verdicts[low]:
        raise BenchError(f"the eye does not open at {low:g} Gb/s, so the search has no lower bracket")
    if verdicts[high]:
        raise BenchError(f"the eye still opens at {high:g} Gb/s, so the search has no upper bracket")
    passed, failed = narrowed(verdicts, low, high)
    for depth in depths[1:]:
        verdicts.update(judge(interior(passed, failed, depth)))
        passed, failed = narrowed(verdicts, passed, failed)
    return passed, failed


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def workers():
    """The cores this process may run on, so a pinned run does not overload them."""
    return max(1, len(os.sched_getaffinity(0)))


def _part(setting, name):
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(setting, folder=folder)


def receiver_step(setting):
    """The rx bench's least resolved step, in V."""
    part = _part(setting, "rx")
    up, down = rx.least_steps(lambda up_mv, down_mv: rx.evaluate(part, up_mv, down_mv))
    return rx.worse(up, down)[0] * 1e-3


def ratio(lane, reference, name):
    if reference <= 0:
        raise BenchError(f"the chain's {name} is {reference:.3g}, so no ratio can be taken")
    return lane / reference


def measure_on(setting, wire, solve):
    """Every link figure of the lane and the chain on one line."""
    log_path = setting.folder / "rates.txt"
    log_path.unlink(missing_ok=True)
    pool = concurrent.futures.ThreadPoolExecutor(workers())
    try:
        # the lowest rate is the longest run, so it starts first
        lowest = pool.submit(rate_run, setting, wire, LOWEST_RATE)
        lane_run = pool.submit(lane_figures, setting, wire)
        chain_run = pool.submit(chain_figures, setting, wire)
        step = pool.submit(receiver_step, setting)
        parts = pool.submit(static_parts, setting, wire)
        solved = pool.submit(chain.solve, _part(setting, "solve"), line_for(setting), ramp(setting) * 1e9) \
            if solve else None
        runs = {}

        def judge(rates):
            futures = {}
            for rate in rates:
                if rate == LOWEST_RATE:
                    futures[rate] = lowest
                elif rate == FIGURE_RATE:
                    futures[rate] = None
                else:
                    futures[rate] = pool.submit(rate_run, setting, wire, rate)
            for rate, future in futures.items():
                runs[rate] = lane_run.result()["run"] if future is None else future.result()
            threshold = step.result()
            verdicts = {rate: eye.opens(runs[rate].eye, threshold, runs[rate].y_margin) for rate in rates}
            with open(log_path, "a") as log:
                for rate in rates:
                    found = runs[rate]
                    log.write(f"{rate:8.4f} Gb/s  high {1e3 * found.eye.high:8.2f} mV  "
                              f"low {1e3 * found.eye.low:8.2f} mV  at {1e12 * found.eye.instant:7.1f} ps  "
                              f"y {1e3 * found.y_margin:8.2f} mV  "
                              f"{'pass' if verdicts[rate] else 'fail'}\n")
            return verdicts

        passed, failed = search(judge)
        lane, reference, threshold = lane_run.result(), chain_run.result(), step.result()
        parts = parts.result()
        # away from the corner that fixes the segment count the solve is only
        # printed, and a cold line can be faster than a buffer over its length
        try:
            solved = solved.result() if solved else None
        except chain.BeyondLine as error:
            if setting.corner == chain.SOLVED_AT:
                raise
            solved = None
            with open(log_path, "a") as log:
                log.write(f"segment length not solved: {error}\n")
    finally:
        pool.shutdown(cancel_futures=True)

    static_op = setting.vdd * sum(parts.values())
    agree(lane["static"], static_op, STATIC_AGREEMENT, "the lane's static power")
    period, all_levels, first, _ = source(setting, FIGURE_RATE, True)
    power_hand = hand_power(wire, all_levels, first, period, setting.vdd,
                            chain.input_capacitance(kit_corner(setting)))
    agree(reference["power"], power_hand, POWER_AGREEMENT, "the chain's power")
    slews, _ = library.kit_index(kit_corner(setting))
    delay_hand = chain.hand_delay(wire, chain.kit_buffer(kit_corner(setting)), slews[len(slews) // 2])

    vm_delay, _ = waves.worse_edge(reference["delay_rise"], reference["delay_fall"])
    agree(vm_delay, delay_hand, DELAY_AGREEMENT, "the chain's delay")
    figures = {
        "max_rate_gbps": passed,
        "rate_fail_gbps": failed,
        "step_mv": 1e3 * threshold,
        "eye_mv": 1e3 * lane["run"].eye.margin,
        "termination_v": lane["termination"],
        "peak_idd_ma": 1e3 * lane["peak"],
        "didt_ma_per_ns": 1e3 * 1e-9 * lane["slope"],
        "power_uw": 1e6 * lane["power"],
        "static_uw": 1e6 * lane["static"],
        "static_op_uw": 1e6 * static_op,
        "receiver_ua": 1e6 * parts["rx"],
        "driver_ua": 1e6 * (parts["weak"] + parts["strong"]),
        "vm_segments": chain.SEGMENTS,
        "vm_delay_ps": 1e12 * vm_delay,
        "vm_delay_hand_ps": 1e12 * delay_hand,
        "vm_peak_idd_ma": 1e3 * reference["peak"],
        "vm_didt_ma_per_ns": 1e3 * 1e-9 * reference["slope"],
        "vm_power_uw": 1e6 * reference["power"],
        "vm_power_hand_uw": 1e6 * power_hand,
        "peak_idd_ratio": ratio(lane["peak"], reference["peak"], "peak current"),
        "didt_ratio": ratio(lane["slope"], reference["slope"], "steepest slope"),
        "power_ratio": ratio(lane["power"], reference["power"], "power"),
    }
    if lane["unpaired"] is None:
        delay, _ = waves.worse_edge(lane["delay_rise"], lane["delay_fall"])
        figures.update({"delay_ps": 1e12 * delay, "delay_rise_ps": 1e12 * lane["delay_rise"],
                        "delay_fall_ps": 1e12 * lane["delay_fall"],
                        "delay_ratio": ratio(delay, vm_delay, "delay")})
    else:
        with open(log_path, "a") as log:
            log.write(f"lane delay not measured at {FIGURE_RATE:g} Gb/s: {lane['unpaired']}\n")
    if solved:
        length, (buffer, wire_delay) = solved
        figures.update({"vm_segment_mm": length, "vm_buffer_ps": 1e12 * buffer,
                        "vm_wire_ps": 1e12 * wire_delay})
        chain.check_count(setting.corner, length)
    return figures


def measure(setting):
    return measure_on(setting, line_for(setting), solve=True)


def measure_doc(setting):
    return measure_on(setting, line.document_line(), solve=False)
