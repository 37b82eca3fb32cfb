#!/usr/bin/env python3
# ============================================================================
# prbs7.py  PRBS7 piecewise-linear sources for the link decks
# ============================================================================
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from odrac.bench.pattern import prbs7  # noqa: E402

PASSES = 2
TAIL_BITS = 4


def points(bits, period, edge, high):
    pairs = [(0.0, high if bits[0] else "0")]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * period
            pairs.append((start, high if bits[index - 1] else "0"))
            pairs.append((start + edge, high if bits[index] else "0"))
    return pairs


def source(name, node, pairs):
    lines = [f"{name} {node} 0 PWL("]
    for time, value in pairs:
        lines.append(f"+ {time:.6e} {value}")
    lines.append("+ )")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rate", type=float, help="bit rate in Gb/s")
    parser.add_argument("--slew", type=float, default=0.33e-9, help="0-100%% input ramp in s")
    args = parser.parse_args()

    period = 1e-9 / args.rate
    if args.slew >= period:
        parser.error(f"input ramp {args.slew:g} s does not fit a bit of {period:g} s")
    bits = prbs7(127 * PASSES + TAIL_BITS)

    print(f"* PRBS7 at {args.rate:g} Gb/s, {PASSES} passes and {TAIL_BITS} tail bits")
    print(f".param period = {period:.6e}")
    print(f".param bits   = {len(bits)}")
    print(source("vdata", "data", points(bits, period, args.slew, "{vsupply}")))
    print(source("vreference", "reference", points(bits, period, 1e-12, "1")))


main()
