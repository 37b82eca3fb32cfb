# ============================================================================
# figures.py  Delays, slews, energies and capacitances from run results
# ============================================================================

from typing import NamedTuple

from odrac.char.decks import RAMP_PER_SLEW, START_NS

# share of the output swing within which the end of a run must settle
SETTLED = 0.02
# capacitance is read at this slew index and the least load
CAPACITANCE_SLEW = 3


class FigureError(ValueError):
    pass


class ArcFigures(NamedTuple):
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_power: list
    fall_power: list
    rise_capacitance: float
    fall_capacitance: float


def _value(results, key):
    if key not in results:
        raise FigureError(f"no value {key}")
    return results[key]


def _static(results, quantity, edge, stop, middle):
    """Integral of a static power or current over a run: the start state up to the input's middle, the end
    state after."""
    first, last = ("low", "high") if edge == "rise" else ("high", "low")
    return _value(results, f"{first}_{quantity}") * middle + _value(results, f"{last}_{quantity}") * (stop - middle)


def arc(results, slews_ns, loads_pf, vdd, input_swing, sense="positive_unate"):
    """Tables of one arc in ns, pF and pJ, from the results of its deck."""
    if len(slews_ns) <= CAPACITANCE_SLEW:
        raise FigureError(f"{len(slews_ns)} slews; the capacitance is read at slew index {CAPACITANCE_SLEW}")
    low_out, high_out = _value(results, "low_out"), _value(results, "high_out")
    if sense == "negative_unate":
        low_out, high_out = high_out, low_out
    swing = high_out - low_out
    if swing <= 0:
        raise FigureError(f"output does not follow the input: {low_out:.4g} V at the low state, "
                          f"{high_out:.4g} V at the high state")
    tables = {name: [] for name in ("rise_delay", "fall_delay", "rise_slew", "fall_slew",
                                    "rise_energy", "fall_energy")}
    capacitance = {}
    for row, slew in enumerate(slews_ns):
        rows = {name: [] for name in tables}
        for column, load in enumerate(loads_pf):
            for edge in ("rise", "fall"):
                key = f"{edge}_{row}_{column}"
                out_rises = (edge == "rise") == (sense == "positive_unate")
                target = high_out if out_rises else low_out
                final = _value(results, f"{key}_final")
                if abs(final - target) > SETTLED * swing:
                    raise FigureError(f"{key}: output ends at {final:.4g} V, not settled at {target:.4g} V")
                delay = _value(results, f"{key}_delay") * 1e9
                slew_out = (_value(results, f"{key}_slew_end") - _value(results, f"{key}_slew_start")) * 1e9
                if slew_out <= 0:
                    raise FigureError(f"{key}: 80% is reached before 20%")
                stop = _value(results, f"{key}_stop")
                middle = (START_NS + slew * RAMP_PER_SLEW / 2) * 1e-9
                energy = _value(results, f"{key}_energy") - _static(results, "power", edge, stop, middle)
                if out_rises:
                    energy -= load * 1e-12 * vdd * swing
                out_edge = "rise" if out_rises else "fall"
                rows[f"{out_edge}_delay"].append(delay)
                rows[f"{out_edge}_slew"].append(slew_out)
                rows[f"{out_edge}_energy"].append(energy * 1e12)
                if row == CAPACITANCE_SLEW and column == 0:
                    charge = _value(results, f"{key}_charge") - _static(results, "current", edge, stop, middle)
                    capacitance[edge] = abs(charge) / input_swing * 1e12
        for name in tables:
            tables[name].append(rows[name])
    return ArcFigures(tables["rise_delay"], tables["fall_delay"], tables["rise_slew"], tables["fall_slew"],
                      tables["rise_energy"], tables["fall_energy"], capacitance["rise"], capacitance["fall"])


def pin(results, slews_ns, input_swing):
    """Energy rows (pJ) and capacitances (pF) of an input with no arc."""
    if len(slews_ns) <= CAPACITANCE_SLEW:
        raise FigureError(f"{len(slews_ns)} slews; the capacitance is read at slew index {CAPACITANCE_SLEW}")
    energy = {"rise": [], "fall": []}
    capacitance = {}
    for row, slew in enumerate(slews_ns):
        for edge in ("rise", "fall"):
            key = f"{edge}_{row}"
            stop = _value(results, f"{key}_stop")
            middle = (START_NS + slew * RAMP_PER_SLEW / 2) * 1e-9
            energy[edge].append((_value(results, f"{key}_energy")
                                 - _static(results, "power", edge, stop, middle)) * 1e12)
            if row == CAPACITANCE_SLEW:
                charge = _value(results, f"{key}_charge") - _static(results, "current", edge, stop, middle)
                capacitance[edge] = abs(charge) / input_swing * 1e12
    return energy["rise"], energy["fall"], capacitance["rise"], capacitance["fall"]


def leakage(results, count):
    """Power of each input state in pW."""
    return [_value(results, f"state_{number}_power") * 1e12 for number in range(count)]


def termination(results, pin, current):
    """Termination point (V) and small-signal resistance (ohm) of a terminated input."""
    point = _value(results, f"{pin}_point")
    resistance = (_value(results, f"{pin}_up") - _value(results, f"{pin}_down")) / (2 * current)
    if resistance <= 0:
        raise FigureError(f"{pin}: the termination does not resist ({resistance:.4g} ohm)")
    return point, resistance


def worst(values):
    """Greatest value and its place; the slowest of several side states."""
    if not values:
        raise FigureError("nothing to choose from")
    place = max(range(len(values)), key=lambda number: values[number])
    return values[place], place
