# ============================================================================
# __main__.py  Runs one link proof bench and prints its figures
# ============================================================================

import argparse
import importlib
import sys

from odrac.bench.setting import BenchError, from_environment

BENCHES = {
    "rx": ("rx", "measure"),
    "swing": ("swing", "measure"),
    "swing_static": ("swing", "measure_static"),
    "link": ("link", "measure"),
    "link_doc": ("link", "measure_doc"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(argv)
    try:
        module, function = BENCHES[options.bench]
        measure = getattr(importlib.import_module(f"odrac.bench.{module}"), function)
        figures = measure(from_environment())
    except BenchError as error:
        print(f"odrac.bench {options.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
