import heapq
import math
from dataclasses import dataclass, field

from zunal.geometry import Rect

LI, M1, POLY, PC, MCON = "locali", "metal1", "poly", "polycont", "viali"
DIFFC = "diffc"
HALF = 85

# Magic keeps every contact type of the li plane apart, so an mcon may not
# overlap a poly or diffusion contact even where the GDS rules would allow it.
APART = {(MCON, PC), (PC, MCON), (MCON, DIFFC)}


class WiringError(RuntimeError):
    pass


@dataclass(frozen=True)
class Resource:
    key: tuple
    shapes: tuple


@dataclass
class Net:
    name: str
    terminals: list
    pin: bool = False
    resources: set = field(default_factory=set)


# euclidean distance between two rectangles, zero where they touch or overlap
def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return math.hypot(dx, dy)


def box(x, y, width, height):
    return Rect(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


# The wiring grid of one cell. Slots are the x of every contact and gate column,
# and li and met1 share the levels that run between the rows. Every choice the
# router can make is a Resource holding the shapes it would draw, and two nets
# may not hold resources whose shapes break a spacing rule.
class Grid:
    def __init__(self, rules, slots, columns, levels, pc_levels, contacts):
        self.rules = rules
        self.slots = slots
        self.columns = columns
        self.levels = levels
        self.pc_levels = pc_levels
        self.contacts = contacts
        self.spacing = {LI: rules["li.3"], M1: rules["met1.2"], POLY: rules["poly.2"],
                        PC: rules["licon.2"], MCON: rules["ct.2"]}
        self.fixed = []
        self.edges = {}
        self.resources = {}
        self.owner = {}

    def add_fixed(self, net, layer, rect):
        self.fixed.append((net, layer, rect))

    def _resource(self, key, shapes):
        resource = Resource(key, tuple(shapes))
        self.resources[key] = resource
        return resource

    def _edge(self, a, b, resource, cost, directed=False):
        self.edges.setdefault(a, []).append((b, resource.key, cost))
        if not directed:
            self.edges.setdefault(b, []).append((a, resource.key, cost))

    def build(self, costs):
        rules = self.rules
        cut = rules["licon.1"]
        side, end = rules["licon.8"], rules["licon.8a"]
        li_end = rules["li.5"]
        pad = cut + 2 * rules["met1.5"]
        poly_pad = (cut + 2 * side, cut + 2 * end)
        xs = [x for x, _ in self.slots]
        column_slot = {kind[1]: index for index, (x, kind) in enumerate(self.slots) if kind[0] == "c"}

        # li and met1 nodes and wires
        levels = self.levels
        for layer, step in ((LI, costs["li"]), (M1, costs["met1"])):
            for i, x in enumerate(xs):
                for k, y in enumerate(levels):
                    node = (layer, i, k)
                    self._resource(node, [(layer, box(x, y, 2 * HALF, 2 * HALF))])
                    if i + 1 < len(xs):
                        wire = self._resource((layer, "h", i, k), [(layer, Rect(x - HALF, y - HALF, xs[i + 1] + HALF, y + HALF))])
                        self._edge(node, (layer, i + 1, k), wire, step * (xs[i + 1] - x) / 215)
                    if k + 1 < len(levels):
                        wire = self._resource((layer, "v", i, k), [(layer, Rect(x - HALF, y - HALF, x + HALF, levels[k + 1] + HALF))])
                        self._edge(node, (layer, i, k + 1), wire, step * (levels[k + 1] - y) / 215)

        # mcons between li and met1
        for i, x in enumerate(xs):
            for k, y in enumerate(levels):
                via = self._resource(("via", i, k), [(MCON, box(x, y, cut, cut)), (M1, box(x, y, pad, pad)),
                                                      (LI, box(x, y, 2 * HALF, 2 * HALF))])
                self._edge((LI, i, k), (M1, i, k), via, costs["via"])

        # poly contacts on gate columns, with the li pad along or across the level
        for j, (x, net) in self.columns.items():
            i = column_slot[j]
            for k, y in enumerate(self.levels):
                if k not in self.pc_levels:
                    continue
                for orient, li_pad in (("h", (cut + 2 * li_end, cut)), ("v", (cut, cut + 2 * li_end))):
                    shapes = [(PC, box(x, y, cut, cut)), (POLY, box(x, y, *poly_pad)), (LI, box(x, y, *li_pad))]
                    contact = self._resource(("pc", j, k, orient), shapes)
                    self._edge((LI, i, k), ("col", j), contact, costs["pc"])

        # poly bridges between neighbouring columns of one net, and contacts on them
        for j, (x, net) in self.columns.items():
            if j + 1 not in self.columns or self.columns[j + 1][1] != net:
                continue
            x1 = self.columns[j + 1][0]
            poly = rules["poly.1a"]
            for k, y in enumerate(self.levels):
                if k not in self.pc_levels:
                    continue
                bar = Rect(x - poly // 2, y - poly // 2, x1 + poly // 2, y + poly // 2)
                bridge = self._resource(("bridge", j, k), [(POLY, bar)])
                self._edge(("col", j), ("col", j + 1), bridge, costs["bridge"])
                i = column_slot[j] + 1
                mid = self.slots[i][0]
                for orient, li_pad in (("h", (cut + 2 * li_end, cut)), ("v", (cut, cut + 2 * li_end))):
                    shapes = [(POLY, bar), (PC, box(mid, y, cut, cut)), (POLY, box(mid, y, *poly_pad)),
                              (LI, box(mid, y, *li_pad))]
                    contact = self._resource(("pcb", j, k, orient), shapes)
                    self._edge((LI, i, k), ("pair", j), contact, costs["pc"], directed=True)
                    self._edge(("pair", j), ("col", j), contact, 0, directed=True)
                    self._edge(("pair", j), ("col", j + 1), contact, 0, directed=True)

        # diffusion contacts: a stub to the nearest li level. Magic keeps a
        # diffusion contact and an mcon on one li plane, so no mcon sits on one.
        for (kind, i), (net, rect) in self.contacts.items():
            x = self.slots[i][0]
            if kind == "n":
                level = 0
                stub = Rect(x - HALF, rect.y0 - li_end, x + HALF, self.levels[0] + HALF)
            else:
                level = len(self.levels) - 1
                stub = Rect(x - HALF, self.levels[-1] - HALF, x + HALF, rect.y1 + li_end)
            wire = self._resource((kind + "stub", i), [(LI, stub)])
            self._edge((kind + "con", i), (LI, i, level), wire, costs["li"])

        self._owners()
        self._conflicts()

    def _owners(self):
        # a resource that comes too near a fixed shape belongs to that shape's net
        for key, resource in self.resources.items():
            owners = set()
            for layer, rect in resource.shapes:
                for net, fixed_layer, fixed in self.fixed:
                    if fixed_layer == layer and gap(rect, fixed) < self.spacing[layer]:
                        owners.add(net)
                    elif (layer, fixed_layer) in APART and rect.overlaps(fixed):
                        owners.add(None)
            self.owner[key] = owners

    def _conflicts(self):
        keys = list(self.resources)
        spans = {}
        for key in keys:
            rects = [rect for _, rect in self.resources[key].shapes]
            spans[key] = (min(r.x0 for r in rects), max(r.x1 for r in rects))
        reach = max(self.spacing.values())
        order = sorted(keys, key=lambda key: spans[key][0])
        self.conflicts = {key: set() for key in keys}
        for a_index, a in enumerate(order):
            for b in order[a_index + 1:]:
                if spans[b][0] > spans[a][1] + reach:
                    break
                if self._clash(self.resources[a], self.resources[b]):
                    self.conflicts[a].add(b)
                    self.conflicts[b].add(a)

    def _clash(self, first, second):
        for layer, rect in first.shapes:
            for other_layer, other in second.shapes:
                if layer == other_layer and gap(rect, other) < self.spacing[layer]:
                    return True
                if (layer, other_layer) in APART and rect.overlaps(other):
                    return True
        return False

    def usable(self, key, net):
        owners = self.owner[key]
        return not owners or owners == {net}


def _terminal_nodes(terminal):
    kind, index = terminal
    if kind in ("n", "p"):
        return [(kind + "con", index)]
    return [("col", index)]


# Negotiated congestion: every net is ripped up and routed again each round,
# and a resource costs more the more other nets hold resources that clash
# with it, and more again each round that it took part in a clash.
def route(grid, nets, rounds=80, access=None, growth=1.4, step=1.0):
    users = {}
    history = {}
    penalty = 0.5

    def present(key, name):
        count = 0
        for other in grid.conflicts[key] | {key}:
            count += len(users.get(other, set()) - {name})
        return count

    def price(key, name, base):
        return (base + history.get(key, 0)) * (1 + penalty * present(key, name))

    for net in nets:
        net.resources = set()
    for round_ in range(rounds):
        for net in nets[round_ % len(nets):] + nets[:round_ % len(nets)]:
            for key in net.resources:
                users[key].discard(net.name)
            net.resources = _route_net(grid, net, price)
            for key in net.resources:
                users.setdefault(key, set()).add(net.name)
        clashes = _clashes(grid, nets, users)
        blocking = access(grid, nets, users) if access else set()
        if not clashes and not blocking:
            _polish(grid, nets, users, access)
            return nets
        for key in clashes:
            history[key] = history.get(key, 0) + step
        for key in blocking:
            history[key] = history.get(key, 0) + 4 * step
        penalty *= growth
    raise WiringError(f"nets still clash after {rounds} rounds: {describe(grid, nets, users)}"
                      + (", and a pin has no free spot for an mcon" if blocking else ""))


# Each net alone is routed again at its plain cost, held off the space of the
# others, and kept where nothing then clashes, which removes the detours left
# by the negotiation.
def _polish(grid, nets, users, access, passes=2):
    def present(key, name):
        return any(users.get(other, set()) - {name} for other in grid.conflicts[key] | {key})

    def price(key, name, base):
        return base + (1e6 if present(key, name) else 0)

    for _ in range(passes):
        for net in nets:
            before = net.resources
            for key in before:
                users[key].discard(net.name)
            try:
                net.resources = _route_net(grid, net, price)
            except WiringError:
                net.resources = before
            for key in net.resources:
                users.setdefault(key, set()).add(net.name)
            if _clashes(grid, nets, users) or (access and access(grid, nets, users)):
                for key in net.resources:
                    users[key].discard(net.name)
                net.resources = before
                for key in before:
                    users.setdefault(key, set()).add(net.name)


def _clashes(grid, nets, users):
    found = set()
    for net in nets:
        for key in net.resources:
            for other in grid.conflicts[key] | {key}:
                if users.get(other, set()) - {net.name}:
                    found.add(key)
                    found.add(other)
    return found


def describe(grid, nets, users):
    pairs = set()
    for net in nets:
        for key in net.resources:
            for other in grid.conflicts[key] | {key}:
                for name in users.get(other, set()) - {net.name}:
                    pairs.add(tuple(sorted((net.name, name))))
    return ", ".join(f"{a} with {b}" for a, b in sorted(pairs)) or "none"


def _route_net(grid, net, price):
    targets = [_terminal_nodes(t) for t in net.terminals]
    tree = set(targets[0])
    held = set()
    for goal in targets[1:]:
        if not tree & set(goal):
            _grow(grid, net.name, tree, held, set(goal), price, "cannot reach all its terminals")

    # a net of gate columns alone still needs one poly contact to reach li
    if not any(node[0] == LI for node in tree):
        goals = {node for node in grid.edges if node[0] == LI}
        _grow(grid, net.name, tree, held, goals, price, "has no poly contact it can use")
    held |= tree & set(grid.resources)
    return held


def _grow(grid, name, tree, held, goals, price, failure):
    path = _search(grid, name, tree, goals, price)
    if path is None:
        raise WiringError(f"net {name} {failure}")
    for node, key in path:
        tree.add(node)
        if key is not None:
            held.add(key)


def _search(grid, name, sources, goals, price):
    queue = [(0.0, index, node) for index, node in enumerate(sorted(sources, key=str))]
    heapq.heapify(queue)
    came = {node: (None, None) for node in sources}
    best = {node: 0.0 for node in sources}
    counter = len(queue)
    while queue:
        cost, _, node = heapq.heappop(queue)
        if cost > best.get(node, math.inf):
            continue
        if node in goals:
            path = []
            while node is not None:
                previous, key = came[node]
                path.append((node, key))
                node = previous
            return path
        for following, key, base in grid.edges.get(node, ()):
            if not grid.usable(key, name):
                continue
            step = price(key, name, base)
            if following in grid.resources:
                if not grid.usable(following, name):
                    continue
                step += price(following, name, 0)
            total = cost + step
            if total < best.get(following, math.inf):
                best[following] = total
                came[following] = (node, key)
                counter += 1
                heapq.heappush(queue, (total, counter, following))
    return None
