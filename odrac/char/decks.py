# ============================================================================
# decks.py  ngspice decks of the characterisation runs
# ============================================================================

import itertools
import os
import pathlib

from odrac.char import config

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# 20% to 80% of a straight ramp is 60% of its length
RAMP_PER_SLEW = 1 / 0.6
START_NS = 0.05
SLOW_SETTLE = 2.0

OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"


class Bench:
    """What every deck of one cell at one corner shares."""

    def __init__(self, cell, corner, netlists, setup):
        self.cell = cell
        self.corner = corner
        self.netlists = [pathlib.Path(path).resolve() for path in netlists]
        self.setup = setup
        text = self.netlists[0].read_text()
        self.ports = config.ports(text, cell.name)
        for pin in (*cell.inputs, *(pin for pin, _ in cell.outputs), "VDD", "VSS"):
            if pin not in self.ports:
                raise config.ConfigError(f"{cell.name}: pin {pin} is not a port of the netlist")

    @property
    def vdd(self):
        return self.corner.vdd

    def levels(self, pin):
        return config.pin_levels(self.setup, pin, self.vdd)

    def settle_ns(self, load_pf):
        settle = self.cell.settle_ns + self.cell.settle_ns_per_pf * load_pf
        return settle * (SLOW_SETTLE if self.corner.process == "ss" else 1.0)

    def head(self, title, held, ramped=None):
        """Title, models, netlists, supplies, the cell and its fixture."""
        kit = PDK_ROOT / config.KIT
        lines = [
            f"* {self.cell.name} {title} at {self.corner.name}",
            f".lib {kit}/libs.tech/ngspice/models/cornerMOSlv.lib {config.PROCESS[self.corner.process]}",
            f".temp {self.corner.temp:g}",
        ]
        lines += [f".include {path}" for path in self.netlists]
        lines += [
            f"xdut {' '.join(self.ports)} {self.cell.name}",
            f"vvdd VDD 0 {self.vdd:g}",
            "vvss VSS 0 0",
        ]
        for pin in self.cell.inputs:
            low, high = self.levels(pin)
            level = high if held.get(pin) else low
            if pin == ramped:
                lines.append(f"v{pin.lower()} {pin} 0 pwl(0 {level:.6g} 1 {level:.6g})")
            else:
                lines.append(f"v{pin.lower()} {pin} 0 dc {level:.6g}")
        if self.setup.fixture:
            lines += ["* fixture of the sign-off configuration", self.setup.fixture]
        lines.append(OPTIONS)
        return lines


def spiceinit():
    kit = PDK_ROOT / config.KIT
    lines = ["set num_threads=1"]
    lines += [f"osdi '{kit}/libs.tech/ngspice/osdi/{name}.osdi'" for name in OSDI]
    return "\n".join(lines) + "\n"


def _set_level(lines, name, expression):
    lines.append(f"let value = {expression}")
    lines.append(f'set {name} = "$&value"')


def _echo(lines, expected, key, vector):
    lines.append(f'echo "odrac {key} = $&{vector}"')
    expected.append(key)


def _states(lines, expected, bench, source, levels, out=None):
    """Operating points at either level of a source: supply power and source current."""
    for state, value in zip(("low", "high"), levels):
        lines.append(f"alter @{source}[pwl] = [ 0 {value:.6g} 1 {value:.6g} ]")
        lines.append("op")
        if out:
            _set_level(lines, f"{state}_out", out)
            _echo(lines, expected, f"{state}_out", "value")
        lines.append(f"let power = -{bench.vdd:g} * i(vvdd)")
        lines.append(f"let current = i({source})")
        _echo(lines, expected, f"{state}_power", "power")
        _echo(lines, expected, f"{state}_current", "current")
        lines.append("destroy all")


def _ramp(source, first, last, ramp):
    """A straight ramp after START_NS, held at its end."""
    return (f"alter @{source}[pwl] = [ 0 {first:.6g} {START_NS * 1e-9:.6g} {first:.6g} "
            f"{(START_NS + ramp) * 1e-9:.6g} {last:.6g} 1 {last:.6g} ]")


# ----------------------------------------------------------------------------
# Arc deck
# ----------------------------------------------------------------------------

def arc_deck(bench, arc, slews_ns, loads_pf):
    """All grid points of one arc, both edges, in one deck."""
    held = dict(arc.side)
    source = f"v{arc.related.lower()}"
    low, high = bench.levels(arc.related)
    middle = (low + high) / 2
    out = f"v({arc.output.lower()})"
    lines = bench.head(f"arc {arc.label}", held, ramped=arc.related)
    lines.append(f"cload {arc.output} 0 1f")
    expected = []
    lines += [".control"]

    # settled levels and static figures at either input state
    _states(lines, expected, bench, source, (low, high), out)
    # shares of the output's own swing, from its low level up
    bottom, top = ("low_out", "high_out") if arc.sense == "positive_unate" else ("high_out", "low_out")
    for share in (20, 50, 80):
        _set_level(lines, f"out{share}", f"${bottom} + {share / 100} * (${top} - ${bottom})")

    for (row, slew), (column, load) in itertools.product(enumerate(slews_ns), enumerate(loads_pf)):
        ramp = slew * RAMP_PER_SLEW
        stop = START_NS + ramp + bench.settle_ns(load)
        step = min(0.02, ramp / 4)
        for edge in ("rise", "fall"):
            first, last = (low, high) if edge == "rise" else (high, low)
            out_edge = edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            start, end = ("out20", "out80") if out_edge == "rise" else ("out80", "out20")
            key = f"{edge}_{row}_{column}"
            lines += [
                f"* {edge}, slew {slew:g} ns, load {load:g} pF",
                _ramp(source, first, last, ramp),
                f"alter cload = {load:g}p",
                f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                f"meas tran delay trig v({arc.related.lower()}) val={middle:.6g} {edge}=1 "
                f"targ {out} val=$out50 {out_edge}=1",
                f"meas tran slew_start when {out}=${start} {out_edge}=1",
                f"meas tran slew_end when {out}=${end} {out_edge}=1",
                f"let power = -{bench.vdd:g} * i(vvdd)",
                f"meas tran energy integ power from=0 to={stop:.6g}n",
                f"meas tran charge integ i({source}) from=0 to={stop:.6g}n",
                f"let final = {out}[length({out}) - 1]",
            ]
            for name in ("delay", "slew_start", "slew_end", "energy", "charge", "final"):
                _echo(lines, expected, f"{key}_{name}", name)
            lines += [f'echo "odrac {key}_stop = {stop * 1e-9:.6g}"', "destroy all"]
            expected.append(f"{key}_stop")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


# ----------------------------------------------------------------------------
# Static deck
# ----------------------------------------------------------------------------

def states(cell):
    """Every input state, as dicts of pin to 0 or 1."""
    return [dict(zip(cell.inputs, values)) for values in itertools.product((0, 1), repeat=len(cell.inputs))]


def static_deck(bench):
    """Power from every source at every input state."""
    lines = bench.head("static", {})
    lines.append(".control")
    expected = []
    for number, state in enumerate(states(bench.cell)):
        sources = [f"-{bench.vdd:g} * i(vvdd)"]
        for pin, value in state.items():
            low, high = bench.levels(pin)
            level = high if value else low
            lines.append(f"alter v{pin.lower()} dc = {level:.6g}")
            sources.append(f"-{level:.6g} * i(v{pin.lower()})")
        lines.append("op")
        lines.append(f"let power = {' + '.join(sources)}")
        _echo(lines, expected, f"state_{number}_power", "power")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


# ----------------------------------------------------------------------------
# Pin deck
# ----------------------------------------------------------------------------

def pin_deck(bench, pin, slews_ns):
    """Charge and energy of an input with no arc, other inputs low."""
    source = f"v{pin.lower()}"
    low, high = bench.levels(pin)
    lines = bench.head(f"pin {pin}", {}, ramped=pin)
    expected = []
    lines.append(".control")
    _states(lines, expected, bench, source, (low, high))
    for row, slew in enumerate(slews_ns):
        ramp = slew * RAMP_PER_SLEW
        stop = START_NS + ramp + bench.settle_ns(0.0)
        step = min(0.02, ramp / 4)
        for edge in ("rise", "fall"):
            first, last = (low, high) if edge == "rise" else (high, low)
            key = f"{edge}_{row}"
            lines += [
                _ramp(source, first, last, ramp),
                f"tran {step:.4g}n {stop:.6g}n 0 {step:.4g}n",
                f"let power = -{bench.vdd:g} * i(vvdd)",
                f"meas tran energy integ power from=0 to={stop:.6g}n",
                f"meas tran charge integ i({source}) from=0 to={stop:.6g}n",
            ]
            for name in ("energy", "charge"):
                _echo(lines, expected, f"{key}_{name}", name)
            lines += [f'echo "odrac {key}_stop = {stop * 1e-9:.6g}"', "destroy all"]
            expected.append(f"{key}_stop")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected


# ----------------------------------------------------------------------------
# Termination deck
# ----------------------------------------------------------------------------

TEST_CURRENT = 1e-6


def termination_deck(bench, pin):
    """Termination point and small-signal resistance of a terminated input."""
    lines = bench.head(f"termination {pin}", {})
    source = f"v{pin.lower()}"
    lines = [line for line in lines if not line.startswith(f"{source} ")]
    lines.append(f"i{pin.lower()} 0 {pin} dc 0")
    expected = []
    lines.append(".control")
    for name, current in (("point", 0.0), ("up", TEST_CURRENT), ("down", -TEST_CURRENT)):
        lines.append(f"alter i{pin.lower()} dc = {current:g}")
        lines.append("op")
        lines.append(f"let level = v({pin.lower()})")
        _echo(lines, expected, f"{pin}_{name}", "level")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", expected
