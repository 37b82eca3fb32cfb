# ============================================================================
# setting.py  Corner, netlists and run folders of one bench run
# ============================================================================

import dataclasses
import os
import pathlib

from odrac import line
from odrac.char import decks, run

# every bench output carries LOAD_FF, and every line is the 6 mm test line
LOAD_FF = 5
LINE = "line_6mm"


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Setting:
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    vdd: float
    temp: float
    res: str
    cap: str
    corner: str = "typ_1p20V_25C"
    process: str = "tt"


VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_CORNER", "SIGNOFF_PROCESS")


def from_environment(environment=None):
    """The setting that signoff gives a command bench through its environment."""
    environment = os.environ if environment is None else environment
    missing = [name for name in VARIABLES if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the benches run under signoff")
    values = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            values[name] = float(environment[name])
        except ValueError:
            raise BenchError(f"{name} = {environment[name]!r} is not a number") from None
    setting = Setting(
        folder=pathlib.Path(environment["SIGNOFF_DIR"]).resolve(),
        header=pathlib.Path(environment["SIGNOFF_HEADER"]).resolve(),
        netlist=pathlib.Path(environment["SIGNOFF_NETLIST"]).resolve(),
        vdd=values["SIGNOFF_VDD"],
        temp=values["SIGNOFF_TEMP"],
        res=environment["SIGNOFF_RES"],
        cap=environment["SIGNOFF_CAP"],
        corner=environment["SIGNOFF_CORNER"],
        process=environment["SIGNOFF_PROCESS"],
    )
    for path in (setting.header, setting.netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    if setting.vdd <= 0:
        raise BenchError(f"supply {setting.vdd:g} V is not positive")
    return setting


# The kit has Liberty at 1.08 V only at 125 C. At the project's cooler slow
# corners the source keeps the ramp of that Liberty, and the chain's hand
# figures read its buffer, so the source is the same at every slow corner.
KIT_STAND_IN = {"slow_1p08V_25C": "slow_1p08V_125C", "slow_1p08V_m40C": "slow_1p08V_125C"}


def kit_corner(setting):
    """The corner of the kit Liberty that the source and the hand figures read."""
    return KIT_STAND_IN.get(setting.corner, setting.corner)


def line_for(setting):
    """The kit line of the corner's resistance, capacitance and temperature."""
    try:
        return line.kit_line(setting.res, setting.cap, setting.temp)
    except line.LineError as error:
        raise BenchError(f"line: {error}") from None


def line_lines(wire):
    """The test line of odrac.line's length and sections as subcircuit LINE."""
    return line.subcircuit(wire, LINE).splitlines()


def head(setting, title):
    """Title line, models, netlists and supplies of a bench deck."""
    return [
        f"* {title}",
        f".include {setting.header}",
        f".include {setting.netlist}",
        decks.OPTIONS,
        f"vvdd VDD 0 {setting.vdd:g}",
        "vvss VSS 0 0",
    ]


def simulate(setting, name, lines, expected):
    """Run one deck in its own folder under the bench's folder; its values by name."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.cir").write_text("\n".join(lines) + "\n")
    (folder / "expected.txt").write_text("\n".join(expected) + "\n")
    (folder / ".spiceinit").write_text(decks.spiceinit())
    try:
        return run.run(folder)
    except run.RunError as error:
        raise BenchError(str(error)) from None


def echo(name, vector):
    return f'echo "odrac {name} = $&{vector}"'
