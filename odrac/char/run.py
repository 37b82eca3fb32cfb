# ============================================================================
# run.py  One ngspice run in its own folder
# ============================================================================

import json
import math
import os
import pathlib
import re
import subprocess

from odrac.char import config

NGSPICE = "ngspice"
RESULT = re.compile(r"^odrac (\S+) = (.*)$")
FAILED = re.compile(r"\bfailed\b|^\s*error\b|timestep too small", re.I | re.M)


class RunError(RuntimeError):
    pass


def environment():
    env = dict(os.environ)
    env.update(PDK=config.KIT, OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    return env


def parse(log, expected):
    """Values of the 'odrac NAME = VALUE' lines; every expected one must be a number."""
    failure = FAILED.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise RunError(f"ngspice reports: {line.strip()}")
    values = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            values[name] = float(text)
        except ValueError:
            raise RunError(f"{name}: no value ({text.strip() or 'empty'})") from None
        if not math.isfinite(values[name]):
            raise RunError(f"{name}: {text.strip()} is not a finite value")
    missing = [name for name in expected if name not in values]
    if missing:
        raise RunError(f"{len(missing)} values missing, first {missing[0]}")
    return values


def run(folder, command=NGSPICE):
    """Run FOLDER/deck.cir and write FOLDER/results.json; any fault raises RunError."""
    folder = pathlib.Path(folder)
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    for name in ("deck.cir", "expected.txt", ".spiceinit"):
        if not (folder / name).is_file():
            raise RunError(f"{folder}: no {name}")
    expected = (folder / "expected.txt").read_text().split()
    try:
        finished = subprocess.run([command, "-b", "deck.cir"], cwd=folder, env=environment(),
                                  capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{folder}: {command} cannot start: {error}") from None
    log = finished.stdout + finished.stderr
    (folder / "ngspice.log").write_text(log)
    if finished.returncode != 0:
        raise RunError(f"{folder}: ngspice exit {finished.returncode}")
    try:
        values = parse(log, expected)
    except RunError as error:
        raise RunError(f"{folder}: {error}") from None
    results.write_text(json.dumps(values, indent=1, sort_keys=True) + "\n")
    return values
