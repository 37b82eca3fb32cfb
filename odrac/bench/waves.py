# ============================================================================
# waves.py  Waveform tables from ngspice wrdata and what is read from them
# ============================================================================

import bisect
import math

from odrac.bench.setting import BenchError


class Waves:
    """Time and named vectors of one run, the time strictly increasing."""

    def __init__(self, time, vectors):
        if len(time) < 2:
            raise BenchError(f"{len(time)} time points are too few for a waveform")
        if any(later <= earlier for earlier, later in zip(time, time[1:])):
            raise BenchError("time does not increase from point to point")
        for name, values in vectors.items():
            if len(values) != len(time):
                raise BenchError(f"{name} has {len(values)} points against {len(time)} times")
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise BenchError(f"no vector {name} in the waveforms") from None

    def at(self, name, instant):
        """Linear interpolation of one vector at one instant inside the run."""
        time = self.time
        if not time[0] <= instant <= time[-1]:
            raise BenchError(f"{instant:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
        values = self[name]
        index = bisect.bisect_right(time, instant)
        if index == len(time):
            return values[-1]
        before, after = time[index - 1], time[index]
        share = (instant - before) / (after - before)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def span(self, name, start, stop):
        """The simulator's points of a vector from start to stop."""
        low = bisect.bisect_left(self.time, start)
        high = bisect.bisect_right(self.time, stop)
        if high - low < 2:
            raise BenchError(f"fewer than two points of {name} from {start:.4g} to {stop:.4g} s")
        return self.time[low:high], self[name][low:high]


def read(path, names):
    """The wrdata table at path, written with wr_singlescale and wr_vecnames."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise BenchError(f"{path}: columns {' '.join(header)}, expected time {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: {line.strip()!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    return Waves(columns[0], dict(zip(names, columns[1:])))


# ----------------------------------------------------------------------------
# Crossings and delays
# ----------------------------------------------------------------------------

def crossings(waves, name, level):
    """Instants and senses (+1 rising, -1 falling) where a vector crosses level."""
    time, values = waves.time, waves[name]
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            share = before / (before - after)
            instant = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((instant, 1 if after >= 0 else -1))
    return found


class UnpairedEdges(BenchError):
    """The output does not cross once for every input crossing."""


def delays(inputs, outputs, start, stop):
    """Rise and fall delays of each input crossing from start to stop.

    The output must cross once for every input crossing, in the same sense
    and in the same order, so the k-th crossings are paired.
    """
    if len(inputs) != len(outputs):
        raise UnpairedEdges(f"the output crosses {len(outputs)} times for {len(inputs)} input crossings")
    found = {1: [], -1: []}
    for (entry, sense), (exit, exit_sense) in zip(inputs, outputs):
        if sense != exit_sense or exit <= entry:
            raise UnpairedEdges(f"the output does not follow the input crossing at {entry:.4g} s")
        if start <= entry <= stop:
            found[sense].append(exit - entry)
    if not found[1] or not found[-1]:
        raise BenchError(f"no rising or no falling input crossing from {start:.4g} to {stop:.4g} s")
    return max(found[1]), max(found[-1])


def worse_edge(rise, fall):
    """The greater of the rise and fall delays, and which it is."""
    return (rise, "rise") if rise >= fall else (fall, "fall")


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def grid(time, values, step):
    """Values on a uniform grid of step from the first to the last point."""
    count = int((time[-1] - time[0]) / step + 1e-9)
    if count < 1:
        raise BenchError(f"{time[-1] - time[0]:.4g} s holds no grid step of {step:.4g} s")
    out = []
    index = 1
    for point in range(count + 1):
        instant = time[0] + point * step
        while index < len(time) - 1 and time[index] < instant:
            index += 1
        before, after = time[index - 1], time[index]
        share = (instant - before) / (after - before)
        out.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return out


def steepest(values, step):
    """Greatest absolute slope between neighbours of a uniform grid."""
    if len(values) < 2:
        raise BenchError("a slope needs two grid points")
    return max(abs(later - earlier) for earlier, later in zip(values, values[1:])) / step


def mean(time, values):
    """Time average by the trapezoid rule."""
    area = sum((time[index] - time[index - 1]) * (values[index] + values[index - 1]) / 2
               for index in range(1, len(time)))
    return area / (time[-1] - time[0])
