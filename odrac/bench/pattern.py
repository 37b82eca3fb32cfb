# ============================================================================
# pattern.py  PRBS7 bits and the slew-limited data source
# ============================================================================

from odrac.bench.setting import BenchError

LENGTH = 127
PASSES = 2

# times closer than this are one breakpoint
RESOLUTION = 1e-15


def prbs7(count):
    """Bits of x^7 + x^6 + 1 from the all-ones state."""
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def measured(first_bit):
    """Indices of the second pass, the bits that are judged."""
    return range(first_bit + LENGTH, first_bit + PASSES * LENGTH)


def source_points(levels, period, ramp, high):
    """Time and value pairs of a source that ramps toward each bit's level.

    levels holds one level (0 or 1) for each bit of length period. The source
    moves at high/ramp volts per second, so when the bit is shorter than the
    ramp it turns back before it reaches the rail, as a slew-limited driver
    does.
    """
    if period <= 0 or ramp <= 0 or high <= 0:
        raise BenchError(f"period {period:g} s, ramp {ramp:g} s and level {high:g} V must be positive")
    if not levels or any(level not in (0, 1) for level in levels):
        raise BenchError("the pattern must hold bits of 0 or 1")
    slope = high / ramp
    time, value = 0.0, high * levels[0]
    target = value
    points = [(time, value)]
    for index in range(1, len(levels)):
        start = index * period
        following = high * levels[index]
        if following == target:
            continue
        if value != target:
            reach = time + abs(target - value) / slope
            if reach <= start + RESOLUTION:
                time, value = min(reach, start), target
            else:
                value += (slope if target > value else -slope) * (start - time)
                time = start
            points.append((time, value))
        if start - time > RESOLUTION:
            time = start
            points.append((time, value))
        target = following
    if value != target:
        points.append((time + abs(target - value) / slope, target))
    return points


def pwl(name, node, points):
    """A PWL voltage source on node, one point a line."""
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time:.10e} {value:.6g}" for time, value in points]
    lines.append("+ )")
    return lines
