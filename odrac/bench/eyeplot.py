# ============================================================================
# eyeplot.py  Eye diagram of a link bench waveform table
# ============================================================================

import argparse
import bisect
import dataclasses
import math
import pathlib
import subprocess
import sys
import tempfile

from odrac.bench import eye, pattern, waves
from odrac.bench.setting import BenchError

MAGICK = "magick"
FONT = "DejaVu-Sans"
WIDTH = 800
HEIGHT = 600

FAR = "v(far)"
TERMINATION = "v(vm)"
OUTPUT = "v(y)"
LINE = "line"

LEFT = 80
RIGHT = 24
TOP = 64
BOTTOM = 56
GAP = 64
TICK = 5

INK = "#202020"
TRACE = "#1a2a50"
ZERO = "#909090"


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def load(path):
    """Every vector of the wrdata table at path, by the names of its header."""
    try:
        with path.open() as stream:
            header = stream.readline().split()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    table = waves.read(path, header[1:])
    missing = [name for name in (FAR, TERMINATION, OUTPUT) if name not in table.vectors]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)} in the table")
    return table


def line_table(table):
    """The far end against the termination point, V."""
    difference = [far - middle for far, middle in zip(table[FAR], table[TERMINATION])]
    return waves.Waves(table.time, {LINE: difference})


def latency(table, line, first, period):
    """Window shift that puts the mean line crossing on the window's edges.

    The crossing phase is averaged on the circle. The whole bits of the shift
    come from the best sampling instant of the line eye, so the window of bit
    k opens on the crossing just ahead of that bit's own sample.
    """
    measured = pattern.measured(first)
    levels = pattern.prbs7(pattern.LENGTH * pattern.PASSES)
    bits = {index: levels[index - first] for index in measured}
    instant = eye.line_eye(table, bits, 0.0, period).instant

    start, stop = measured[0] * period, (measured[-1] + 1) * period
    found = [moment for moment, _ in waves.crossings(line, LINE, 0.0) if start <= moment <= stop]
    if not found:
        raise BenchError(f"{FAR} never crosses {TERMINATION} in the measured bits")
    angles = [2 * math.pi * moment / period for moment in found]
    phase = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles))) / (2 * math.pi)
    return instant - (instant - phase * period) % period


def trace(table, name, start, stop):
    """Points of one vector from start to stop, time counted from start."""
    time, values = table.time, table[name]
    low = bisect.bisect_right(time, start)
    high = bisect.bisect_left(time, stop)
    points = [(0.0, table.at(name, start))]
    points += [(time[index] - start, values[index]) for index in range(low, high)]
    points.append((stop - start, table.at(name, stop)))
    return points


def folded(table, name, first, period, shift, scale):
    """Traces of the measured bits over two bits each, in ps and scale units."""
    traces = []
    for index in pattern.measured(first):
        start = index * period + shift
        points = trace(table, name, start, start + 2 * period)
        traces.append([(1e12 * time, scale * value) for time, value in points])
    return traces


# ----------------------------------------------------------------------------
# Axes
# ----------------------------------------------------------------------------

def step_for(span, count=6):
    """A round tick step giving about count steps over span."""
    raw = span / count
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 2.5, 5):
        if factor * power >= raw * (1 - 1e-9):
            return factor * power
    return 10 * power


def ticks(low, high, step):
    first = math.ceil(low / step - 1e-9)
    last = math.floor(high / step + 1e-9)
    return [round(index * step, 9) for index in range(first, last + 1)]


def label(value):
    return f"{value:g}".replace("-", "\u2212")


@dataclasses.dataclass(frozen=True)
class Panel:
    left: float
    top: float
    width: float
    height: float
    span: float     # time across the panel, ps
    low: float
    high: float

    def x(self, time):
        return self.left + self.width * time / self.span

    def y(self, value):
        return self.top + self.height * (self.high - value) / (self.high - self.low)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def quoted(text):
    return "'" + text.replace("\\", "\\\\").replace("'", "\\'") + "'"


def text(x, y, anchor, words, size=12):
    return [f"font-size {size}", f"text-anchor {anchor}", f"text {x:.1f},{y:.1f} {quoted(words)}"]


def trace_drawing(panel, traces):
    """Every trace of a panel as one path, which ImageMagick strokes far faster than many polylines."""
    parts = []
    for points in traces:
        coordinates = [f"{panel.x(time):.1f},{panel.y(value):.1f}" for time, value in points]
        parts.append(f"M {coordinates[0]} L {' '.join(coordinates[1:])}")
    return ["fill none", f"stroke '{TRACE}'", "stroke-width 0.6", f"path '{' '.join(parts)}'"]


def axis_drawing(panel, step, heading, zero):
    right, bottom = panel.left + panel.width, panel.top + panel.height
    time_ticks = ticks(0, panel.span, step_for(panel.span, 8))
    value_ticks = ticks(panel.low, panel.high, step)

    # frame and ticks
    lines = ["fill none", "stroke-width 1"]
    if zero:
        lines += [f"stroke '{ZERO}'", f"line {panel.left},{panel.y(0):.1f} {right},{panel.y(0):.1f}"]
    lines += [f"stroke '{INK}'", f"rectangle {panel.left},{panel.top} {right},{bottom}"]
    for time in time_ticks:
        lines.append(f"line {panel.x(time):.1f},{bottom} {panel.x(time):.1f},{bottom - TICK}")
    for value in value_ticks:
        lines.append(f"line {panel.left},{panel.y(value):.1f} {panel.left + TICK},{panel.y(value):.1f}")

    # labels
    lines += [f"fill '{INK}'", "stroke none"]
    for time in time_ticks:
        lines += text(panel.x(time), bottom + 16, "middle", label(time))
    for value in value_ticks:
        lines += text(panel.left - 6, panel.y(value) + 4, "end", label(value))
    lines += text(panel.left, panel.top - 8, "start", heading)
    return lines


def drawing(line_traces, output_traces, span, vdd, title):
    """MVG text of the two panels, line above and output below."""
    height = (HEIGHT - TOP - BOTTOM - GAP) / 2
    width = WIDTH - LEFT - RIGHT

    reach = max(1.0, max(abs(value) for points in line_traces for _, value in points))
    line_step = step_for(2 * reach)
    bound = line_step * (math.floor(reach / line_step + 1e-9) + 1)
    upper = Panel(LEFT, TOP, width, height, span, -bound, bound)
    lower = Panel(LEFT, TOP + height + GAP, width, height, span, 0.0, vdd)

    lines = [f"viewbox 0 0 {WIDTH} {HEIGHT}", "fill white", "stroke none",
             f"rectangle 0,0 {WIDTH},{HEIGHT}"]
    lines += trace_drawing(upper, line_traces)
    lines += trace_drawing(lower, output_traces)

    # A clip path costs seconds per figure in ImageMagick, so the overshoot
    # past a panel's edge is painted over with the background instead.
    lines += ["fill white", "stroke none"]
    for low, high in ((0, upper.top), (upper.top + height, lower.top), (lower.top + height, HEIGHT)):
        lines.append(f"rectangle 0,{low:.1f} {WIDTH},{high:.1f}")

    lines += [f"font {quoted(FONT)}", f"fill '{INK}'"]
    lines += text(WIDTH / 2, 28, "middle", title, 15)
    lines += axis_drawing(upper, line_step, f"{FAR} \u2212 {TERMINATION} (mV)", True)
    lines += axis_drawing(lower, step_for(vdd), f"{OUTPUT} (V)", False)
    lines += text(LEFT + width / 2, HEIGHT - 12, "middle", "time in the two-bit window (ps)")
    return "\n".join(lines) + "\n"


def render(mvg, out):
    """PNG of the MVG text; the date chunks are left out so a re-run gives the same bytes."""
    with tempfile.TemporaryDirectory() as folder:
        source = pathlib.Path(folder) / "eye.mvg"
        source.write_text(mvg, encoding="utf-8")
        command = [MAGICK, f"mvg:{source}", "-depth", "8",
                   "-define", "png:exclude-chunks=date,time", f"png:{out}"]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"{MAGICK}: {error.strerror or error}") from None
    if result.returncode != 0:
        raise BenchError(f"{MAGICK} exited with {result.returncode}: {result.stderr.strip()}")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def plot(path, out, rate, first, vdd, title=None, shift=None):
    """Eye diagram of the measured bits of path into out; the shift used, s."""
    if rate <= 0 or vdd <= 0:
        raise BenchError(f"rate {rate:g} Gb/s and supply {vdd:g} V must be positive")
    if first < 0:
        raise BenchError(f"first bit {first} is negative")
    period = 1e-9 / rate
    table = load(path)
    line = line_table(table)
    if shift is None:
        shift = latency(table, line, first, period)

    line_traces = folded(line, LINE, first, period, shift, 1e3)
    output_traces = folded(table, OUTPUT, first, period, shift, 1.0)
    measured = pattern.measured(first)
    if title is None:
        title = (f"{rate:g} Gb/s, bits {measured[0]} to {measured[-1]}, "
                 f"window {1e12 * shift:.0f} ps after each bit")
    render(drawing(line_traces, output_traces, 2e12 * period, vdd, title), out)
    return shift


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odrac.bench.eyeplot")
    parser.add_argument("waves", type=pathlib.Path, help="ngspice wrdata table")
    parser.add_argument("out", type=pathlib.Path, help="PNG to write")
    parser.add_argument("--rate", type=float, required=True, help="Gb/s")
    parser.add_argument("--first", type=int, required=True, help="index of the first PRBS7 bit")
    parser.add_argument("--vdd", type=float, required=True, help="V")
    parser.add_argument("--latency", type=float, help="window start after each bit's start, ps")
    parser.add_argument("--title")
    options = parser.parse_args(argv)
    shift = None if options.latency is None else 1e-12 * options.latency
    try:
        shift = plot(options.waves, options.out, options.rate, options.first, options.vdd,
                     options.title, shift)
    except BenchError as error:
        print(f"eyeplot: {error}", file=sys.stderr)
        return 1
    print(f"{options.out}: window {1e12 * shift:.1f} ps after each bit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
