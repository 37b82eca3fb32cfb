# ============================================================================
# eye.py  Line eye against the termination point, and bits of Y
# ============================================================================

import dataclasses

from odrac.bench.setting import BenchError

PHASES = 32
LATENCY = 4e-9
SHARE = 0.1


@dataclasses.dataclass(frozen=True)
class Eye:
    margin: float   # least of the two edges at the best instant, V
    high: float     # lowest 1 above the termination point, V
    low: float      # termination point above the highest 0, V
    instant: float  # best instant after the start of each bit, s


def instants(period, latency=LATENCY, phases=PHASES):
    """Sampling instants after the start of a bit, period/phases apart, up to latency."""
    count = int(latency / period * phases + 1e-9)
    return [index * period / phases for index in range(count + 1)]


def line_eye(waves, bits, first, period, far="v(far)", termination="v(vm)"):
    """Best instant of the far end against the termination point of the same run.

    bits maps a bit index to its value, and bit n starts at first + n * period.
    At each instant the lowest 1 and the highest 0 are measured from the
    termination point at that instant; the instant whose worse edge is
    largest is the best.
    """
    if not bits:
        raise BenchError("no bits to judge")
    best = None
    for offset in instants(period):
        high = low = None
        for index, value in bits.items():
            instant = first + index * period + offset
            distance = waves.at(far, instant) - waves.at(termination, instant)
            if value:
                high = distance if high is None else min(high, distance)
            else:
                low = -distance if low is None else min(low, -distance)
        if high is None or low is None:
            raise BenchError("the judged bits hold no 1 or no 0")
        eye = Eye(min(high, low), high, low, offset)
        if best is None or eye.margin > best.margin:
            best = eye
    return best


def output_margin(waves, bits, first, period, vdd, output="v(y)"):
    """Best instant's least distance of Y inside SHARE of its rail, V; negative misses a bit."""
    if not bits:
        raise BenchError("no bits to judge")
    best = None
    for offset in instants(period):
        least = min(
            (waves.at(output, first + index * period + offset) - (1 - SHARE) * vdd) if value
            else (SHARE * vdd - waves.at(output, first + index * period + offset))
            for index, value in bits.items())
        best = least if best is None else max(best, least)
    return best


def opens(eye, step, y_margin):
    """Both edges clear the termination point by step, and Y carries every bit."""
    if step <= 0:
        raise BenchError(f"receiver step {step:g} V is not positive")
    return eye.high >= step and eye.low >= step and y_margin >= 0
