# ============================================================================
# chain.py  Voltage-mode reference: sg13g2_buf_8 chain over the line
# ============================================================================

import bisect
import re

from odrac import line
from odrac.bench.setting import LOAD_FF, BenchError, echo, head, simulate
from odrac.char import config, decks, liberty, library

BUFFER = "sg13g2_buf_8"
SECTIONS_PER_MM = line.SECTIONS / line.LENGTH

# Solved at typ_1p20V_25C on the kit typical line by the link bench: equal
# delays at 3.722 mm (link.vm_segment_mm), and 6 mm / 3.722 mm rounds to 2.
# The link bench fails at that corner when its solve rounds otherwise.
SEGMENTS = 2
SOLVED_AT = "typ_1p20V_25C"

SHORTEST_MM = 0.2
LONGEST_MM = 6.0
RESOLUTION_MM = 0.005
HOLD_NS = 5.0
START_NS = 1.0
SLEW_ROUNDS = 20


def sections(length_mm):
    return max(2, round(SECTIONS_PER_MM * length_mm))


def segment_subcircuit(wire, name, length_mm):
    return line.subcircuit(wire, name, length_mm, sections(length_mm)).splitlines()


def chain_lines(wire, source, output, supply, ground, segments=SEGMENTS, prefix="chain"):
    """Buffers from source, each driving an equal segment; the last segment ends at output."""
    if not isinstance(segments, int) or segments < 1:
        raise BenchError(f"{segments} segments cannot be drawn")
    segment = f"{prefix}_segment"
    lines = segment_subcircuit(wire, segment, line.LENGTH / segments)
    node = source
    for index in range(1, segments + 1):
        driven = f"{prefix}_s{index}"
        end = output if index == segments else f"{prefix}_b{index + 1}"
        lines.append(f"x{prefix}_buffer{index} {driven} {node} {supply} {ground} {BUFFER}")
        lines.append(f"x{prefix}_piece{index} {driven} {end} {segment}")
        node = end
    lines.append(f"c{prefix}_load {output} 0 {LOAD_FF}f")
    return lines


# ----------------------------------------------------------------------------
# Segment length by simulation
# ----------------------------------------------------------------------------

def stage_deck(setting, wire, length_mm, ramp_ns):
    """Three buffers, each into a segment of length_mm; the middle one is measured."""
    vdd = setting.vdd
    rise = START_NS
    fall = START_NS + ramp_ns + HOLD_NS
    stop = fall + ramp_ns + HOLD_NS
    lines = head(setting, f"{BUFFER} stage into {length_mm:.4f} mm of line")
    lines += segment_subcircuit(wire, "segment", length_mm)
    lines += [
        f"vdata data 0 pwl(0 0 {rise}n 0 {rise + ramp_ns:.6g}n {vdd:g} {fall}n {vdd:g} "
        f"{fall + ramp_ns:.6g}n 0)",
        f"x1 s1 data VDD VSS {BUFFER}",
        "xpiece1 s1 b2 segment",
        f"x2 s2 b2 VDD VSS {BUFFER}",
        "xpiece2 s2 b3 segment",
        f"x3 s3 b3 VDD VSS {BUFFER}",
        "xpiece3 s3 far segment",
        f"cfar far 0 {LOAD_FF}f",
        ".control",
        "save v(b2) v(s2) v(b3)",
        f"tran 1p {stop:.6g}n 0 5p",
    ]
    expected = []
    half = vdd / 2
    for edge in ("rise", "fall"):
        for name, start, end in (("buffer", "b2", "s2"), ("wire", "s2", "b3")):
            label = f"{name}_{edge}"
            lines.append(f"meas tran {label} trig v({start}) val={half:g} {edge}=1 "
                         f"targ v({end}) val={half:g} {edge}=1")
            lines.append(echo(label, label))
            expected.append(label)
    lines += [".endc", ".end"]
    return lines, expected


def stage_delays(setting, wire, length_mm, ramp_ns):
    """Buffer and wire delay of the middle stage in s, each the mean of both edges."""
    values = simulate(setting, f"stage_{length_mm:.4f}", *stage_deck(setting, wire, length_mm, ramp_ns))
    buffer = (values["buffer_rise"] + values["buffer_fall"]) / 2
    wire_delay = (values["wire_rise"] + values["wire_fall"]) / 2
    return buffer, wire_delay


class BeyondLine(BenchError):
    """The wire of the whole line is still faster than one buffer."""


def equal_delay_length(difference, shortest=SHORTEST_MM, longest=LONGEST_MM, resolution=RESOLUTION_MM):
    """Length where wire delay less buffer delay changes sign, by bisection."""
    if difference(shortest) >= 0:
        raise BenchError(f"the wire of {shortest:g} mm is already as slow as the buffer, "
                         "so the search has no lower bracket")
    if difference(longest) <= 0:
        raise BeyondLine(f"the wire of {longest:g} mm is still faster than the buffer, "
                         "so the search has no upper bracket")
    low, high = shortest, longest
    while high - low > resolution:
        middle = (low + high) / 2
        if difference(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def solve(setting, wire, ramp_ns):
    """Segment length in mm at which the wire delay equals the buffer delay."""
    delays = {}

    def difference(length_mm):
        delays[length_mm] = stage_delays(setting, wire, length_mm, ramp_ns)
        buffer, wire_delay = delays[length_mm]
        return wire_delay - buffer

    length = equal_delay_length(difference)
    nearest = min(delays, key=lambda tried: abs(tried - length))
    return length, delays[nearest]


def rounded(length_mm):
    """Whole number of equal segments over the line."""
    if not length_mm > 0:
        raise BenchError(f"segment length {length_mm:g} mm is not positive")
    return max(1, round(line.LENGTH / length_mm))


def check_count(corner, length_mm):
    """At the corner of the solve, the solved length must round to SEGMENTS."""
    if corner == SOLVED_AT and rounded(length_mm) != SEGMENTS:
        raise BenchError(f"segments of {length_mm:.3f} mm round to {rounded(length_mm)} over "
                         f"{line.LENGTH:g} mm at {SOLVED_AT}, but the chain holds {SEGMENTS}")


# ----------------------------------------------------------------------------
# Segment length from the Elmore delay and the kit Liberty
# ----------------------------------------------------------------------------

def kit_cell(text, name):
    """The Liberty group of one cell cut from a library text."""
    match = re.search(r"\bcell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)\s*\{", text)
    if not match:
        raise liberty.LibertyError(f"no cell {name}")
    depth, position = 0, match.end() - 1
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                break
    if depth:
        raise liberty.LibertyError(f"cell {name}: no closing brace")
    return liberty.parse(f"library (kit) {{ {text[match.start():position + 1]} }}").one("cell", name)


def lookup(table, slew, load):
    """Bilinear value of a 2D table, inside its index only."""
    slews, loads, values = table.index(1), table.index(2), table.table()
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise liberty.LibertyError(f"slew {slew:g} and load {load:g} lie outside the table")
    row = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    top = values[row][column] + down * (values[row][column + 1] - values[row][column])
    bottom = values[row + 1][column] + down * (values[row + 1][column + 1] - values[row + 1][column])
    return top + across * (bottom - top)


def hand_length(wire, cell, slew_ns):
    """Length in mm where the Elmore delay equals the Liberty buffer delay.

    Each buffer of a long chain is driven by one like itself, so its input
    slew is taken as its own output transition at the segment's load, found
    by repeated lookup from slew_ns. The wire's own slowing of the edge is
    left out. Delays and transitions are the means of both edges.
    """
    capacitance = float(cell.one("pin", "A").attributes["capacitance"])  # pF
    timing = cell.one("pin", "X").one("timing")
    tables = {kind: timing.one(kind) for kind in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}

    def both(first, second, slew, load):
        return (lookup(tables[first], slew, load) + lookup(tables[second], slew, load)) / 2

    def difference(length_mm):
        wire_pf = wire.c_ff_per_mm * 1e-3 * length_mm
        load = wire_pf + capacitance
        slew = slew_ns
        for _ in range(SLEW_ROUNDS):
            slew = both("rise_transition", "fall_transition", slew, load)
        buffer = both("cell_rise", "cell_fall", slew, load)
        elmore = wire.r_ohm_per_mm * length_mm * (wire_pf / 2 + capacitance) * 1e-3  # ns
        return elmore - buffer

    return equal_delay_length(difference)


def hand_delay(wire, cell, slew_ns, segments=SEGMENTS):
    """Chain delay in s from the Liberty buffer delays and the segments' RC, the worse edge.

    Each segment adds 0.38 R C of its own wire and 0.69 R times the
    capacitance at its end, the next buffer's input or the load. The first
    buffer sees slew_ns, each later one the previous buffer's transition.
    """
    capacitance = float(cell.one("pin", "A").attributes["capacitance"])  # pF
    timing = cell.one("pin", "X").one("timing")
    length = line.LENGTH / segments
    wire_pf = wire.c_ff_per_mm * 1e-3 * length
    resistance = wire.r_ohm_per_mm * length
    worst = 0.0
    for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        slew, total = slew_ns, 0.0
        for index in range(segments):
            end_pf = capacitance if index < segments - 1 else LOAD_FF * 1e-3
            load = wire_pf + end_pf
            total += lookup(timing.one(delay), slew, load)
            total += (0.38 * resistance * wire_pf + 0.69 * resistance * end_pf) * 1e-3  # ns
            slew = lookup(timing.one(transition), slew, load)
        worst = max(worst, total)
    return worst * 1e-9


def kit_buffer(corner):
    path = decks.PDK_ROOT / config.KIT / library.KIT_LIBERTY.format(corner=corner)
    return kit_cell(path.read_text(), BUFFER)


def input_capacitance(corner):
    """Capacitance of the buffer's input in the kit Liberty of a corner, pF."""
    return float(kit_buffer(corner).one("pin", "A").attributes["capacitance"])


def hand_segments(corner=SOLVED_AT):
    """Segment count of the hand estimate on the kit typical line."""
    slews, _ = library.kit_index(corner)
    length = hand_length(line.typical_line(), kit_buffer(corner), slews[len(slews) // 2])
    return length, rounded(length)
