# ============================================================================
# citimes.py  Check times of a sign-off report for build/ci_times.txt
# ============================================================================

import argparse
import json
import math
import pathlib
import sys


class ReportError(ValueError):
    pass


def check_times(path, required=()):
    """(check, seconds, status) of every check of a report.json, in its order."""
    path = pathlib.Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not checks:
        raise ReportError(f"{path}: no checks")
    missing = [name for name in required if name not in checks]
    if missing:
        raise ReportError(f"{path}: no check {', '.join(missing)}")
    times = []
    for name, check in checks.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        status = check.get("status") if isinstance(check, dict) else None
        if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) \
                or not math.isfinite(seconds) or seconds < 0:
            raise ReportError(f"{path}: check {name} has no time ({seconds!r})")
        if not isinstance(status, str) or not status:
            raise ReportError(f"{path}: check {name} has no status")
        times.append((name, float(seconds), status))
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.citimes")
    parser.add_argument("report")
    parser.add_argument("--require", default="", help="checks that must be in the report, by comma")
    options = parser.parse_args(argv)
    required = [name for name in options.require.split(",") if name]
    try:
        times = check_times(options.report, required)
    except ReportError as error:
        print(f"citimes: {error}", file=sys.stderr)
        return 1
    label = pathlib.Path(options.report).parent.name
    for name, seconds, status in times:
        print(f"{'  ' + label + ' ' + name:<28s} {seconds:6.0f} s  {status}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
