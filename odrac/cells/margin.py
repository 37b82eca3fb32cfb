# ============================================================================
# margin.py  Generator margin of the gridded cells: net orders and rounds
# ============================================================================
#
# A gridded cell module gives NETS, the order in which its generator routes,
# ROUNDS, its router's round limit, and build(nets), which routes the given
# order. The committed order has to route within half the limit, and the
# survey routes a fixed list of orders to show how much room the floor plan
# leaves the router.

import argparse
import math
import random
import sys

from odrac import cells
from odrac.cells.grid import RoutingError

ORDERS  = 10
SEED    = 17
DRAWS   = 1000     # shuffles tried for distinct orders before giving up


class MarginError(ValueError):
    pass


def gridded():
    """The library cells whose generator routes on the grid, by their NETS."""
    return tuple(name for name in cells.CELLS if hasattr(cells.generator(name), "NETS"))


# ----------------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------------

def orders(nets, count=ORDERS, seed=SEED):
    """The committed order, then distinct shuffles of it, count in all.

    A cell with fewer than count orders gets every one of them.
    """
    committed = tuple(nets)
    if not committed:
        raise MarginError("no nets to order")
    if len(set(committed)) != len(committed):
        raise MarginError(f"a net is listed twice in {committed}")
    wanted = min(count, math.factorial(len(committed)))
    listed = [committed]
    draw = random.Random(seed)
    for _ in range(DRAWS):
        if len(listed) == wanted:
            return listed
        order = list(committed)
        draw.shuffle(order)
        if tuple(order) not in listed:
            listed.append(tuple(order))
    if len(listed) == wanted:
        return listed
    raise MarginError(f"only {len(listed)} of {wanted} orders after {DRAWS} draws")


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def rounds(module, nets):
    """Round in which the module's generator routes the given order, or None."""
    try:
        builder = module.build(nets=tuple(nets))
    except RoutingError:
        return None
    used = getattr(builder, "rounds", None)
    if not isinstance(used, int) or used < 1:
        raise MarginError(f"{getattr(module, '__name__', module)}: the builder does not say "
                          f"in which round it routed")
    return used


def hold(module):
    """Round of the committed order; fails unless it is within half the limit."""
    name = getattr(module, "__name__", str(module)).rsplit(".", 1)[-1]
    limit = module.ROUNDS
    used = rounds(module, module.NETS)
    if used is None:
        raise MarginError(f"{name}: the committed order does not route in {limit} rounds")
    if used > limit // 2:
        raise MarginError(f"{name}: the committed order routes in round {used}, "
                          f"past half the limit of {limit}")
    return used


def survey(module, count=ORDERS, seed=SEED):
    """Each listed order with its round, None where it does not route."""
    return [(order, rounds(module, order)) for order in orders(module.NETS, count, seed)]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m odrac.cells.margin")
    parser.add_argument("--cells", nargs="*", default=list(gridded()))
    args = parser.parse_args(argv)

    status = 0
    print(f"{'cell':10} {'limit':>5} {'committed':>9} {'routed':>7}  rounds of the listed orders")
    for name in args.cells:
        module = cells.generator(name)
        found = survey(module)
        routed = [used for _, used in found if used is not None]
        committed = found[0][1]
        if committed is None or committed > module.ROUNDS // 2:
            status = 1
        shown = " ".join("-" if used is None else str(used) for _, used in found)
        print(f"{name:10} {module.ROUNDS:>5} {committed or '-':>9} "
              f"{len(routed):>3} of {len(found):<2} {shown}")

    print(f"\n{'cell':10} {'sites':>5} {'NMOS gates':>10} {'columns':>7} {'PMOS gates':>10} "
          f"{'columns':>7} {'free lines':>10}")
    for name in args.cells:
        module = cells.generator(name)
        use = module.build().line_use
        print(f"{name:10} {module.SITES:>5} {use['n']['gate']:>10} {use['n']['column']:>7} "
              f"{use['p']['gate']:>10} {use['p']['column']:>7} {use['free']:>10}")
    return status


if __name__ == "__main__":
    sys.exit(main())
