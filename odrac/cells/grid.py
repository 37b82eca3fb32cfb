# ============================================================================
# grid.py  Gridded row cells routed on Metal1 and poly
# ============================================================================

import heapq
import itertools

from odrac import params, primitives
from odrac.layout import Builder

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Lines sit on the Metal2 tracks and rows on the Metal1 tracks, so a Cont pad,
# a poly pad or a Via1 landing fits on any node without touching a neighbour.
PITCH_X     = 0.48
PITCH_Y     = 0.42
ROWS        = range(1, 8)
METAL       = "Metal1"
POLY        = "GatPoly"
WIRE        = {METAL: 0.16, POLY: 0.13}
COST        = {METAL: 1.0, POLY: 3.0}
VIA_COST    = 6.0
TURN_COST   = 0.5
POLY_PAD    = 0.30
CONT_REACH  = 0.22     # Cnt.e plus half a cut, Cont on poly to Activ
POLY_REACH  = 0.135    # Gat.d plus half a poly wire


class RoutingError(ValueError):
    pass


def _distance(box, x, y):
    """Gap between a point and a box, zero inside."""
    dx = max(box[0] - x, 0.0, x - box[2])
    dy = max(box[1] - y, 0.0, y - box[3])
    return max(dx, dy)


class GridCell:
    """A row cell whose devices and wires sit on the routing grid."""

    def __init__(self, name, sites):
        self.builder = Builder(name)
        self.rules, self.row = self.builder.rules, self.builder.row
        primitives.rail_pair(self.builder, sites)
        self.lines = range(1, sites)
        self.owner = {}
        self.terminals = {}
        self.extensions = {}
        self.activ = []
        self.room = {}
        self.pads = {}
        self.pins = {}
        self.columns = {}
        self.keepouts = {METAL: [], POLY: []}
        self.gate_lines = {"n": set(), "p": set()}

    # ------------------------------------------------------------------------
    # Coordinates
    # ------------------------------------------------------------------------

    @staticmethod
    def x(line):
        return round(line * PITCH_X, 4)

    @staticmethod
    def y(row):
        return round(row * PITCH_Y, 4)

    def _claim(self, layer, line, row, net):
        key = (layer, line, row)
        held = self.owner.get(key)
        if held is not None and held != net:
            raise RoutingError(f"{self.builder.name}: {layer} node ({line}, {row}) is {held}, "
                               f"not {net}")
        self.owner[key] = net

    def _terminal(self, net, group, layer, line, row, extension=None):
        self._claim(layer, line, row, net)
        self.terminals.setdefault(net, {}).setdefault(group, set()).add((layer, line, row))
        if extension is not None:
            self.extensions[(layer, line, row)] = extension

    # ------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------

    def device(self, kind, line, nets, width, length):
        """One Activ strip; nets alternate column, gate or gate list, column."""
        b, r, row = self.builder, self.rules, self.row
        w = params.length("w", width, step=params.WIDTH_STEP_UM)
        l = params.length("l", length, least=r["Gat.a"])
        if kind == "n":
            y0, y1, rail, inward = row.nmos_bottom, row.nmos_bottom + w, "VSS", 1
        else:
            y0, y1, rail, inward = row.pmos_top - w, row.pmos_top, "VDD", -1
        y0, y1 = round(y0, 4), round(y1, 4)

        slots = []
        for entry in nets:
            if isinstance(entry, (list, tuple)):
                slots.extend(("gate", net) for net in entry)
            elif not slots or slots[-1][0] == "gate":
                slots.append(("column", entry))
            else:
                slots.append(("gate", entry))
        if slots[0][0] != "column" or slots[-1][0] != "column":
            raise RoutingError(f"{b.name}: a strip starts and ends with a column")
        stacked = any(first[0] == second[0] == "gate" for first, second in zip(slots, slots[1:]))
        if stacked and PITCH_X - l < r["Gat.b"] - 1e-9:
            raise RoutingError(f"{b.name}: stacked gates of l {l} are under Gat.b apart")

        edge = r["Cnt.a"] / 2 + r["Cnt.c"]
        left, right = self.x(line) - edge, self.x(line + len(slots) - 1) + edge
        if line < 1 or line + len(slots) - 1 > self.lines[-1]:
            raise RoutingError(f"{b.name}: strip at line {line} leaves the cell")
        box = (round(left, 4), y0, round(right, 4), y1)
        for other in self.activ:
            gap = max(other[0] - box[2], box[0] - other[2], other[1] - box[3], box[1] - other[3])
            if 0 < gap < r["Act.b"]:
                raise RoutingError(f"{b.name}: strip at line {line} is {gap:.2f} from another, "
                                   f"under Act.b")
        self.activ.append(box)
        b.box("Activ", *box)

        for offset, (slot, net) in enumerate(slots):
            k = line + offset
            x = self.x(k)
            if slot == "column":
                # strips that share a column must agree on it, or the cuts overlap
                drawn = self.columns.get((kind, k))
                if drawn is not None:
                    if drawn != (net, y0, y1):
                        raise RoutingError(f"{b.name}: strips share line {k} with another net or width")
                    continue
                self.columns[(kind, k)] = (net, y0, y1)
                strap = primitives.contact_column(b, x, y0 + r["Cnt.c"], y1 - r["Cnt.c"],
                                                  area=False)["metal"]
                self._column(net, k, strap, rail, inward)
            else:
                self._gate(net, k, l, y0, y1, inward)
                self.gate_lines[kind].add(k)
        self.room.clear()
        return box

    def _column(self, net, line, strap, rail, inward):
        b, x = self.builder, self.x(line)
        bottom, top = strap[1], strap[3]
        self.keepouts[METAL].append((net, strap))
        reach = WIRE[METAL] / 2 + self.rules["M1.b"]
        if net == rail:
            if inward > 0:
                b.box(METAL, x - WIRE[METAL] / 2, 0, x + WIRE[METAL] / 2, top)
            else:
                b.box(METAL, x - WIRE[METAL] / 2, bottom, x + WIRE[METAL] / 2, self.row.height)
        group = ("column", line, inward)
        for row in ROWS:
            y = self.y(row)
            on_rail_side = (y < bottom) if inward > 0 else (y > top)
            if bottom <= y <= top or (net == rail and on_rail_side):
                self._terminal(net, group, METAL, line, row)
            elif bottom - reach < y < top + reach:
                self._terminal(net, group, METAL, line, row, extension=(bottom, top))

    def _gate(self, net, line, length, y0, y1, inward):
        b, x = self.builder, self.x(line)
        overhang = self.rules["Gat.c"]
        if inward > 0:
            first = min(row for row in ROWS if self.y(row) > y1)
            end = max(self.y(first) + WIRE[POLY] / 2, y1 + overhang)
            b.box(POLY, x - length / 2, y0 - overhang, x + length / 2, end)
            self.keepouts[POLY].append((net, (x - length / 2, y0 - overhang, x + length / 2, end)))
        else:
            first = max(row for row in ROWS if self.y(row) < y0)
            end = min(self.y(first) - WIRE[POLY] / 2, y0 - overhang)
            b.box(POLY, x - length / 2, end, x + length / 2, y1 + overhang)
            self.keepouts[POLY].append((net, (x - length / 2, end, x + length / 2, y1 + overhang)))
        self._terminal(net, ("gate", line, inward), POLY, line, first)

    # ------------------------------------------------------------------------
    # Legal nodes
    # ------------------------------------------------------------------------

    def _room(self, line, row):
        """Gap from a node to the nearest Activ, kept per node with the other gaps."""
        key = (line, row)
        if key not in self.room:
            x, y = self.x(line), self.y(row)
            self.room[key] = min((_distance(box, x, y) for box in self.activ), default=float("inf"))
        return self.room[key]

    def _poly_free(self, line, row):
        return self._room(line, row) >= POLY_REACH

    def _gap(self, layer, line, row, net):
        """Gap from a node to another net's gate poly or column strap, which may be long."""
        key = (layer, line, row, net)
        if key not in self.room:
            x, y = self.x(line), self.y(row)
            self.room[key] = min((_distance(box, x, y) for held, box in self.keepouts[layer]
                                  if held != net), default=float("inf"))
        return self.room[key]

    def _via_free(self, line, row, net):
        # a pad on the outer rows would sit under M1.b from the rail
        if row in (ROWS[0], ROWS[-1]) or self._room(line, row) < CONT_REACH:
            return False
        if self._gap(POLY, line, row, net) < self.rules["Gat.b"] + POLY_PAD / 2:
            return False
        # the metal pad reaches M1.c1 past the cut, nearer a strap than a wire is
        pad = self.rules["Cnt.a"] / 2 + self.rules["M1.c1"]
        if self._gap(METAL, line, row, net) < self.rules["M1.b"] + pad:
            return False
        for step in (-1, 1):
            held = self.pads.get((line, row + step))
            if held is not None and held != net:
                return False
        return True

    def _usable(self, key, net):
        held = self.owner.get(key)
        if held is not None:
            return held == net
        layer, line, row = key
        if line not in self.lines or row not in ROWS:
            return False
        if layer == POLY and not self._poly_free(line, row):
            return False
        if layer == POLY and self._gap(POLY, line, row, net) < self.rules["Gat.b"] + WIRE[POLY] / 2:
            return False
        return True

    # ------------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------------

    def route(self, nets, rounds=40):
        """Route every net at once, negotiating shared nodes round by round.

        The round in which no node is shared any more is returned, and kept
        on the builder as rounds.
        """
        for net in nets:
            if not self.terminals.get(net):
                raise RoutingError(f"{self.builder.name}: net {net} has no terminal")
        history = {}
        users = {}
        paths = {net: [] for net in nets}
        for round_ in range(rounds):
            penalty = 0.5 * 1.15 ** round_
            for net in nets:
                for resource in self._resources(paths[net]):
                    users[resource].discard(net)
                paths[net] = self._tree(net, users, history, penalty)
                for resource in self._resources(paths[net]):
                    users.setdefault(resource, set()).add(net)
            shared = [resource for resource, held in users.items() if len(held) > 1]
            if not shared:
                for net in nets:
                    for path in paths[net]:
                        self._commit(net, path)
                self.builder.rounds = round_ + 1
                return round_ + 1
            for resource in shared:
                history[resource] = history.get(resource, 0.0) + 1.0
        raise RoutingError(f"{self.builder.name}: {len(shared)} nodes still shared after "
                           f"{rounds} rounds, first {sorted(shared)[0]}")

    @staticmethod
    def _resources(paths):
        held = set()
        for path in paths:
            held.update(path)
            for first, second in zip(path, path[1:]):
                if first[0] != second[0]:
                    _, line, row = first
                    held.update({("via", line, row), ("stack", line, row), ("stack", line, row - 1)})
        return held

    def _tree(self, net, users, history, penalty):
        groups = [self.terminals[net][key] for key in sorted(self.terminals[net])]
        tree = set(groups[0])
        paths = []
        for group in groups[1:]:
            if group & tree:
                tree |= group
                continue
            path = self._search(net, tree, group, users, history, penalty)
            if path is None:
                raise RoutingError(f"{self.builder.name}: no route for net {net}")
            paths.append(path)
            tree |= set(path) | group
        return paths

    def _price(self, resource, net, users, history, penalty):
        others = len(users.get(resource, ())) - (net in users.get(resource, ()))
        return (1.0 + history.get(resource, 0.0)) * (1.0 + penalty * others)

    def _search(self, net, sources, targets, users, history, penalty):
        counter = itertools.count()
        frontier = []
        cost = {}
        previous = {}
        for node in sorted(sources):
            cost[node] = 0.0
            heapq.heappush(frontier, (0.0, next(counter), node, None))
        while frontier:
            spent, _, node, heading = heapq.heappop(frontier)
            if spent > cost.get(node, float("inf")):
                continue
            if node in targets:
                path = [node]
                while path[-1] in previous:
                    path.append(previous[path[-1]])
                return path[::-1]
            layer, line, row = node
            other = POLY if layer == METAL else METAL
            steps = [((layer, line + 1, row), "x"), ((layer, line - 1, row), "x"),
                     ((layer, line, row + 1), "y"), ((layer, line, row - 1), "y"),
                     ((other, line, row), "via")]
            for neighbour, move in steps:
                if not self._usable(neighbour, net):
                    continue
                price = self._price(neighbour, net, users, history, penalty)
                if move == "via":
                    if not self._via_free(line, row, net):
                        continue
                    price *= VIA_COST
                    for resource in (("via", line, row), ("stack", line, row),
                                     ("stack", line, row - 1)):
                        price += self._price(resource, net, users, history, penalty) - 1.0
                else:
                    price *= COST[layer]
                    if heading not in (None, move, "via"):
                        price += TURN_COST
                total = spent + price
                if total < cost.get(neighbour, float("inf")):
                    cost[neighbour] = total
                    previous[neighbour] = node
                    heapq.heappush(frontier, (total, next(counter), neighbour, move))
        return None

    def _commit(self, net, path):
        for node in path:
            self._claim(*node, net)
        for first, second in zip(path, path[1:]):
            if first[0] != second[0]:
                self.pads[(first[1], first[2])] = net
                self._draw_via(first[1], first[2])
            else:
                self._draw_segment(first, second)
        for node in set(path) & self.extensions.keys():
            self._draw_extension(node)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def _draw_segment(self, first, second):
        layer = first[0]
        half = WIRE[layer] / 2
        x0, y0 = self.x(first[1]), self.y(first[2])
        x1, y1 = self.x(second[1]), self.y(second[2])
        self.builder.box(layer, min(x0, x1) - half, min(y0, y1) - half,
                         max(x0, x1) + half, max(y0, y1) + half)

    def _draw_extension(self, node):
        _, line, row = node
        bottom, top = self.extensions[node]
        x, y, half = self.x(line), self.y(row), WIRE[METAL] / 2
        self.builder.box(METAL, x - half, min(y - half, bottom), x + half, max(y + half, top))

    def _draw_via(self, line, row):
        b, r = self.builder, self.rules
        x, y = self.x(line), self.y(row)
        cut = r["Cnt.a"] / 2
        b.box("Cont", x - cut, y - cut, x + cut, y + cut)
        b.box(POLY, x - POLY_PAD / 2, y - POLY_PAD / 2, x + POLY_PAD / 2, y + POLY_PAD / 2)
        b.box(METAL, x - cut, y - cut - r["M1.c1"], x + cut, y + cut + r["M1.c1"])

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    def pin(self, name, line, row):
        """A Metal1 node of net name that takes a Via1 on the Metal2 track above."""
        key = (METAL, line, row)
        beside = [self.pads.get((line, row + step), name) for step in (-1, 1)]
        if (not self._usable(key, name) or row in (ROWS[0], ROWS[-1])
                or any(held != name for held in beside)):
            raise RoutingError(f"{self.builder.name}: pin {name} cannot sit at ({line}, {row})")
        held = self.pads.get((line, row))
        if held is not None and held != name:
            raise RoutingError(f"{self.builder.name}: pin {name} at ({line}, {row}) is on {held}")
        self._terminal(name, ("pin", line, row), METAL, line, row)
        self.pads[(line, row)] = name
        self.pins[name] = (line, row)

    def _stub(self, name, line, row):
        """Metal1 to a free neighbour, for a pin whose net is all poly."""
        for spare in ((METAL, line, row + 1), (METAL, line, row - 1),
                      (METAL, line + 1, row), (METAL, line - 1, row)):
            if spare[2] in ROWS and self._usable(spare, name) and not self._beside_pad(spare, name):
                self._commit(name, [(METAL, line, row), spare])
                return
        raise RoutingError(f"{self.builder.name}: pin {name} is under M1.d and has no room to grow")

    def _beside_pad(self, node, net):
        _, line, row = node
        return any(self.pads.get((line, row + step), net) != net for step in (-1, 1))

    def _widen_islands(self):
        """Strap of an inner node with nothing else on it, widened to M1.d."""
        b, r = self.builder, self.rules
        for _, (left, bottom, right, top) in self.keepouts[METAL]:
            island = b.net_at((left + right) / 2, (bottom + top) / 2)
            if island.area() * b.layout.dbu ** 2 >= r["M1.d"]:
                continue
            half = r["M1.d"] / (top - bottom) / 2
            half = -(-half // r["grid"]) * r["grid"]
            middle = (left + right) / 2
            b.box(METAL, middle - half, bottom, middle + half, top)

    def finish(self):
        """Via1 landing on every pin, which is also its pin box and label."""
        b, r = self.builder, self.rules
        self._widen_islands()
        half_x = r["V1.a"] / 2 + r["V1.c"]
        half_y = r["V1.a"] / 2 + r["V1.c1"]
        for name, (line, row) in self.pins.items():
            x, y = self.x(line), self.y(row)
            b.box(METAL, x - half_x, y - half_y, x + half_x, y + half_y)
            if b.net_at(x, y).area() * b.layout.dbu ** 2 < r["M1.d"]:
                self._stub(name, line, row)
        for name, (line, row) in self.pins.items():
            b.pin_box(name, self.x(line), self.y(row), ((half_x, half_y),))

        # gate and contacted lines of each band, for the area account
        used = set()
        b.line_use = {}
        for kind in ("n", "p"):
            columns = {line for band, line in self.columns if band == kind}
            b.line_use[kind] = {"gate": len(self.gate_lines[kind]), "column": len(columns)}
            used |= columns | self.gate_lines[kind]
        b.line_use["free"] = len(self.lines) - len(used)
        return b
