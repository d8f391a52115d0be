import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as kdb

from zunal import frame, stack
from zunal.geometry import Cell, GeometryError, Polygon, Rect
from zunal.stack import Diff, Gate

LI, M1, POLY = 0, 1, 2


class RoutingError(RuntimeError):
    pass


def _regions(row):
    return [Diff(r) if isinstance(r, str) else r for r in row]


def _lengths(rules, n_regions, p_regions):
    # both rows take the longer of their two regions so that the gate columns line up
    cut = rules["licon.1"]
    to_gate = rules["licon.11"]
    lengths = []
    last = len(n_regions) - 1
    for index, (n, p) in enumerate(zip(n_regions, p_regions)):
        needed = []
        for region in (n, p):
            if region.length is not None:
                needed.append(region.length)
            elif index in (0, last):
                needed.append(max(rules["licon.5c"] + cut + to_gate, rules["poly.7"]))
            elif region.contact:
                needed.append(2 * to_gate + cut)
            else:
                needed.append(rules["poly.2"])
        lengths.append(max(needed))
    return lengths


# the frame of a cell and the region lengths of its two rows
def start(name, sites, rules, template, gates, n_row, p_row):
    if len(n_row) != len(gates) + 1 or len(p_row) != len(gates) + 1:
        raise GeometryError("each row needs one region more than there are gate columns")
    cell = Cell(name, sites * 460, 2720)
    frame.rails(cell, rules, template)
    frame.implants(cell, template)
    frame.wells(cell, template)
    n_regions, p_regions = _regions(n_row), _regions(p_row)
    return cell, n_regions, p_regions, _lengths(rules, n_regions, p_regions)


# A terminal of kind n enters the grid at the lowest level above an n-row
# contact, one of kind p at the highest level, and a gate terminal is the poly of
# a gate column, reached through a poly contact on one of its levels.
@dataclass(frozen=True)
class Terminal:
    kind: str
    x: int
    levels: tuple = ()


@dataclass
class Net:
    name: str
    terminals: list
    nodes: set = field(default_factory=set)
    vias: set = field(default_factory=set)
    contacts: set = field(default_factory=set)
    bridges: set = field(default_factory=set)


# The grid has li and met1 on every node, with mcons between them. Positions sit
# closer than one wire pitch, so a node keeps other nets off the same layer at
# the neighbouring positions, and an mcon keeps other mcons one level away.
class Channel:
    def __init__(self, width, levels, gate_levels, top=None, layers=(LI, M1)):
        self.width = width
        self.levels = levels
        self.layers = layers
        self.gate_levels = tuple(gate_levels)
        self.top = levels - 1 if top is None else top
        self.blocked = set()
        self.fixed = {}
        self.columns = {}
        self.contact_reach = 2
        self.entry_vias = False
        self.pins = ()

    def inside(self, x, y):
        return 0 <= x < self.width and 0 <= y < self.levels

    def beside(self, x):
        # the gate columns on either side of column x
        order = sorted(self.columns)
        index = order.index(x)
        return [order[i] for i in (index - 1, index + 1) if 0 <= i < len(order)]


def _entries(channel, terminal):
    if terminal.kind == "n":
        return [(LI, terminal.x, 0)]
    if terminal.kind == "p":
        return [(LI, terminal.x, channel.top)]
    levels = terminal.levels or channel.gate_levels
    return [(POLY, terminal.x, y) for y in levels]


def _neighbours(layer, x, y):
    return ((layer, x - 1, y), (layer, x, y), (layer, x + 1, y))


# present and historical congestion
class _Costs:

    def __init__(self, channel):
        self.channel = channel
        self.users = {}
        self.vias = {}
        self.contacts = {}
        self.history = {}
        self.penalty = 1.0

    def add(self, name, nodes, vias, contacts=()):
        for node in nodes:
            self.users.setdefault(node, set()).add(name)
        for via in vias:
            self.vias.setdefault(via, set()).add(name)
        for contact in contacts:
            self.contacts.setdefault(contact, set()).add(name)

    def remove(self, name, nodes, vias, contacts=()):
        for node in nodes:
            self.users[node].discard(name)
        for via in vias:
            self.vias[via].discard(name)
        for contact in contacts:
            self.contacts[contact].discard(name)

    def contact_clash(self, name, x, y):
        # li around a poly contact reaches past the cut on both sides, so two
        # contacts two positions apart on one level would touch
        reach = self.channel.contact_reach
        if not reach:
            return 0
        return sum(len(self.contacts.get((x + dx, y), set()) - {name}) for dx in (-reach, reach))

    def clash(self, name, node):
        count = 0
        for other in _neighbours(*node):
            count += len(self.users.get(other, set()) - {name})
        return count

    def via_clash(self, name, x, y):
        count = 0
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                count += len(self.vias.get((x + dx, y + dy), set()) - {name})
        return count

    def price(self, name, node, base):
        if node[0] == POLY:
            return base
        return (base + self.history.get(node, 0)) * (1 + self.penalty * self.clash(name, node))


def _search(channel, costs, name, sources, targets, via_cost):
    queue = [(0, node) for node in sorted(sources)]
    heapq.heapify(queue)
    came = {node: None for node in sources}
    best = {node: 0 for node in sources}
    done = set()
    while queue:
        cost, node = heapq.heappop(queue)
        if node in done:
            continue
        done.add(node)
        if node in targets:
            path = []
            while node is not None:
                path.append(node)
                node = came[node]
            return path
        layer, x, y = node
        steps = []
        if layer == POLY:
            # up and down its own gate column, or out through a poly contact
            steps += [((POLY, x, y + 1), 1), ((POLY, x, y - 1), 1), ((LI, x, y), via_cost)]
            # a poly bridge to the next column when it carries the same net
            steps += [((POLY, other, y), 2) for other in channel.beside(x) if channel.columns.get(other) == name]
        else:
            for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                base = 1 if layer == LI else (2 if dx else 3)
                steps.append(((layer, x + dx, y + dy), base))
            # no mcon where the net may need a poly contact of its own, nor on
            # an entry whose li overlaps the diffusion contact below
            if not (channel.columns.get(x) == name and y in channel.gate_levels) and (
                    channel.entry_vias or (LI, x, y) not in channel.fixed):
                other = M1 if layer == LI else LI
                steps.append(((other, x, y), via_cost * (1 + costs.penalty * costs.via_clash(name, x, y))))
            if layer == LI and y in channel.gate_levels and channel.columns.get(x) == name:
                steps.append(((POLY, x, y), via_cost * (1 + costs.penalty * costs.contact_clash(name, x, y))))
        for step, base in steps:
            slayer, sx, sy = step
            if slayer == POLY:
                if channel.columns.get(sx) != name or sy not in channel.gate_levels or step in done:
                    continue
            elif slayer not in channel.layers or not channel.inside(sx, sy) or step in channel.blocked or step in done:
                continue
            if channel.fixed.get(step, name) != name:
                continue
            total = cost + costs.price(name, step, base)
            if total < best.get(step, float("inf")):
                best[step] = total
                came[step] = node
                heapq.heappush(queue, (total, step))
    return None


def _route_net(channel, costs, net, via_cost):
    entries = [_entries(channel, t) for t in net.terminals]
    if len(entries) == 1:
        # a lone gate takes its least crowded poly contact
        layer, x, y = min(entries[0], key=lambda node: (costs.price(net.name, (LI, node[1], node[2]), 1)
                                                        * (1 + costs.penalty * costs.contact_clash(net.name, node[1], node[2])), node))
        return {(LI, x, y)}, set(), {(x, y)}, set()
    order = sorted(range(len(net.terminals)), key=lambda i: (len(entries[i]), i))
    first = order[0]
    tree = set(entries[first])
    chosen = {}
    nodes = set()
    vias = set()
    for index in order[1:]:
        path = _search(channel, costs, net.name, tree, set(entries[index]), via_cost)
        if path is None:
            raise RoutingError(f"net {net.name} cannot reach all its terminals")
        chosen[index] = path[0]
        if first not in chosen:
            chosen[first] = path[-1]
            tree = {path[-1]}
        for a, b in zip(path, path[1:]):
            if {a[0], b[0]} == {LI, M1}:
                vias.add((a[1], a[2]))
        tree |= set(path)
        nodes |= set(path)
    chosen.setdefault(first, entries[first][0])
    nodes |= set(chosen.values())

    # a poly contact wherever li meets its gate column
    contacts = set()
    for layer, x, y in nodes:
        if layer == POLY and (LI, x, y) in nodes:
            contacts.add((x, y))
    if not contacts:
        for layer, x, y in nodes:
            if layer == POLY:
                contacts.add((x, y))
                nodes.add((LI, x, y))
                break
    bridges = {(x, y) for layer, x, y in nodes if layer == POLY
               and any(other > x and (POLY, other, y) in nodes for other in channel.beside(x))}
    nodes = {node for node in nodes if node[0] != POLY}
    return nodes, vias, contacts, bridges


def _covering(costs, name, x, y):
    return [(M1, x + dx, y + dy) for dx in (-1, 0, 1) for dy in (-1, 0, 1)
            if costs.users.get((M1, x + dx, y + dy), set()) - {name}]


def _clashes(costs, nets):
    found = [node for net in nets for node in net.nodes if costs.clash(net.name, node)]
    found += [(M1, x, y) for net in nets for x, y in net.vias if costs.via_clash(net.name, x, y)]
    found += [(LI, x, y) for net in nets for x, y in net.contacts if costs.contact_clash(net.name, x, y)]

    # a pin needs one li node with no met1 of another net over or beside it, where
    # the router of a block can drop its mcon
    for net in nets:
        if net.name not in costs.channel.pins:
            continue
        spots = [(x, y) for layer, x, y in net.nodes if layer == LI]
        covers = [_covering(costs, net.name, x, y) for x, y in spots]
        if spots and all(covers):
            found += [node for cover in covers for node in cover]
    return found


def _sequential(channel, nets, tries):
    # one net after another, each kept off the space of those before it, over net orders
    hard = 1e9
    for attempt, order in enumerate(itertools.permutations(range(len(nets)))):
        if attempt >= tries:
            return False
        costs = _Costs(channel)
        costs.penalty = hard
        placed = []
        for index in order:
            net = nets[index]
            net.nodes, net.vias, net.contacts, net.bridges = _route_net(channel, costs, net, 4)
            costs.add(net.name, net.nodes, net.vias, net.contacts)
            placed.append(net)
            if _clashes(costs, placed):
                break
        else:
            return True
    return False


# Negotiated congestion first: every net is ripped up and routed again each
# round while the price of shared space rises. Then one net after another over
# a fixed sequence of net orders.
def route(channel, nets, via_cost=4, rounds=60, tries=400):
    channel.fixed = {}
    channel.columns = {}
    for net in nets:
        for t in net.terminals:
            if t.kind == "gate":
                channel.columns[t.x] = net.name
            else:
                for node in _entries(channel, t):
                    channel.fixed[node] = net.name
    costs = _Costs(channel)
    for net in nets:
        net.nodes, net.vias, net.contacts, net.bridges = set(), set(), set(), set()
    for round_ in range(rounds):
        # rip up in a rotating order so that no net always routes first
        shift = round_ % len(nets)
        for net in nets[shift:] + nets[:shift]:
            costs.remove(net.name, net.nodes, net.vias, net.contacts)
            net.nodes, net.vias, net.contacts, net.bridges = _route_net(channel, costs, net, via_cost)
            costs.add(net.name, net.nodes, net.vias, net.contacts)
        clashes = _clashes(costs, nets)
        if not clashes:
            return nets
        for node in clashes:
            costs.history[node] = costs.history.get(node, 0) + 1
        costs.penalty *= 1.3
    if _sequential(channel, nets, tries):
        return nets
    raise RoutingError(f"nets still clash after {rounds} negotiated rounds and {tries} net orders")


RAILS = ("VGND", "VPWR")
CUT = 170


def _close(rects, gap):
    # fill notches narrower than the spacing rule inside one net's wiring
    region = kdb.Region()
    for r in rects:
        region.insert(kdb.Box(r.x0, r.y0, r.x1, r.y1))
    half = gap // 2
    region = region.merged().sized(half).sized(-half)
    out = []
    for polygon in region.each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        out += Polygon(points).rects()
    return out


# A threshold gate from its gate columns and the regions of its two rows, one
# region more than there are columns, with the channel between the rows routed.
def compose(name, sites, rules, template, gates, n_row, p_row, n_width, p_width, pins, pitch=None,
            layers=(LI, M1), extra=0, spares=None):
    cell, n_regions, p_regions, lengths = start(name, sites, rules, template, gates, n_row, p_row)

    # contacts two positions apart both carry li reaching past the cut sideways
    least = CUT + 2 * rules["li.5"] + rules["li.3"]
    pitch = max(pitch or 0, least)
    lengths = [max(length, pitch - rules["poly.1a"]) if 0 < i < len(lengths) - 1 else length for i, length in enumerate(lengths)]
    half = (pitch - rules["poly.1a"]) // 2
    end = max(lengths[0], lengths[-1], half + CUT // 2 + rules["licon.5c"])
    lengths[0] = lengths[-1] = end
    offsets = {0: end - half - CUT // 2, len(lengths) - 1: half - CUT // 2}

    # A spare is one more grid position after the contact of an inner region,
    # which lengthens the region by half a pitch and gives the channel room.
    spares = spares or {}
    for index, count in spares.items():
        if not 0 < index < len(lengths) - 1:
            raise GeometryError(f"{name}: region {index} cannot take spare positions")
        lengths[index] += count * (pitch // 2)
        offsets[index] = half - CUT // 2

    def sticks(regions, widths):
        out = []
        for index, region in enumerate(regions):
            out.append(Diff(region.net, region.contact, lengths[index], offsets.get(index, region.place)))
            if index < len(gates):
                out.append(Gate(gates[index], widths[index] if isinstance(widths, (list, tuple)) else widths))
        return out

    n_edge = rules["poly.2"] // 2 + rules["poly.8"]
    p_edge = cell.height - n_edge
    x0 = rules["difftap.3"] // 2 + extra
    # every contact sits at the rail edge of its strip, under li that encloses it
    # sideways, so that the channel starts as close to the rows as the ties allow
    every = {region.net for region in n_regions + p_regions}
    n = stack.draw(cell, rules, "n", sticks(n_regions, n_width), x0, n_edge, rail_side=every)
    p = stack.draw(cell, rules, "p", sticks(p_regions, p_width), x0, p_edge, rail_side=every)
    if n.right + rules["difftap.3"] // 2 > cell.width:
        raise GeometryError(f"{name}: diffusion ends at {n.right} nm, past {cell.width - rules['difftap.3'] // 2}")

    columns = [gate.rect for gate in n.gates]
    for rect in columns:
        cell.add("poly", Rect(rect.x0, n_edge - rules["poly.8"], rect.x1, p_edge + rules["poly.8"]))

    # rail contacts go straight to their rails
    for strip in (n, p):
        for contacts in strip.contacts:
            for placed in contacts:
                if placed.net in RAILS:
                    frame.tie(cell, rules, template, placed.rect)

    # grid positions: each region's contact, its spares, then the next gate column
    xs = []
    region_at = []
    column_at = []
    for index, region in enumerate(n.regions):
        contacts = n.contacts[index] or p.contacts[index]
        centre = contacts[0].x if contacts else region.rect.x0 + offsets.get(index, half - CUT // 2) + CUT // 2
        region_at.append(len(xs))
        xs.append(centre)
        for k in range(spares.get(index, 0)):
            xs.append(centre + (k + 1) * (pitch // 2))
        if index < len(columns):
            column_at.append(len(xs))
            xs.append((columns[index].x0 + columns[index].x1) // 2)

    # five li levels between the rows: the lowest clears the ground ties and the
    # highest clears the power ties
    space = rules["li.3"]
    n_tie_top = max((c.rect.y1 for cs in n.contacts for c in cs if c.net in RAILS), default=n_edge)
    p_tie_bottom = min((c.rect.y0 for cs in p.contacts for c in cs if c.net in RAILS), default=p_edge)
    top_level = p_tie_bottom - space - CUT // 2
    levels = [top_level - k * (CUT + space) for k in range(5)][::-1]
    n_signal_top = max((c.rect.y1 for cs in n.contacts for c in cs if c.net not in RAILS), default=n_edge)
    if levels[0] + CUT // 2 < n_signal_top or levels[0] - CUT // 2 < n_tie_top:
        raise GeometryError(f"{name}: the lowest li level does not clear the n row")
    pc_low = n_edge + max(n_width if isinstance(n_width, int) else max(n_width), 0) + rules["licon.14"]
    pc_high = p_edge - (p_width if isinstance(p_width, int) else max(p_width)) - rules["licon.9"] - rules["psd.5a"]
    gate_levels = tuple(k for k, y in enumerate(levels) if y - CUT // 2 >= pc_low and y + CUT // 2 <= pc_high)

    # terminals
    terminals = {}
    for index in range(len(n.regions)):
        for kind, strip in (("n", n), ("p", p)):
            contacts = strip.contacts[index]
            if contacts and contacts[0].net not in RAILS:
                terminals.setdefault(contacts[0].net, []).append(Terminal(kind, region_at[index]))
    for index, gate in enumerate(gates):
        terminals.setdefault(gate, []).append(Terminal("gate", column_at[index]))
    nets = [Net(net, terms) for net, terms in sorted(terminals.items())]

    grid = Channel(len(xs), len(levels), gate_levels, layers=layers)
    grid.entry_vias = True
    grid.pins = tuple(pins)
    enclosed = CUT + 2 * rules["li.5"]
    if all(xs[b] - xs[a] >= enclosed + space for a, b in zip(column_at, column_at[1:])):
        grid.contact_reach = 0
    for index in range(len(n.regions)):
        for strip, level in ((n, 0), (p, len(levels) - 1)):
            contacts = strip.contacts[index]
            if contacts and contacts[0].net in RAILS:
                tie = contacts[0].rect
                tie_y = (tie.y0, tie.y1)
                y0, y1 = levels[level] - CUT // 2, levels[level] + CUT // 2
                if y0 < tie_y[1] + space and y1 > tie_y[0] - space:
                    for dx in (-1, 0, 1):
                        grid.blocked.add((LI, region_at[index] + dx, level))
    route(grid, nets)

    enclose = rules["li.5"]
    for net in nets:
        before = {layer: len(cell.shapes.get(layer, [])) for layer in ("locali", "metal1")}
        for layer, i, k in net.nodes:
            x, y = xs[i], levels[k]
            shape = "locali" if layer == LI else "metal1"
            half = CUT // 2 if layer == LI else rules["met1.1"] // 2
            cell.add(shape, Rect(x - half, y - half, x + half, y + half))
            for di, dk in ((1, 0), (0, 1)):
                if (layer, i + di, k + dk) in net.nodes:
                    x1, y1 = xs[i + di], levels[k + dk]
                    cell.add(shape, Rect(x - half, y - half, x1 + half, y1 + half))

        for i, k in net.vias:
            x, y = xs[i], levels[k]
            cell.add("viali", Rect(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2))
            side = CUT // 2 + rules["met1.5"]
            cell.add("metal1", Rect(x - side, y - CUT // 2 - rules["met1.4"], x + side, y + CUT // 2 + rules["met1.4"]))

        for i, k in net.contacts:
            x, y = xs[i], levels[k]
            contact = frame.poly_contact(cell, rules, x, y - CUT // 2)
            cell.add("locali", contact.grown(enclose, 0, enclose, 0))

        # poly bridges between neighbouring columns of one net
        for i, k in net.bridges:
            left, right = columns[column_at.index(i)], columns[column_at.index(i) + 1]
            y = levels[k]
            cell.add("poly", Rect(left.x0, y - CUT // 2, right.x1, y + CUT // 2))

        # contact stubs into the channel
        for term in net.terminals:
            if term.kind == "gate":
                continue
            strip, level = (n, 0) if term.kind == "n" else (p, len(levels) - 1)
            cut = strip.contacts[region_at.index(term.x)][0].rect
            y = levels[level]
            cell.add("locali", cut.grown(enclose, 0, enclose, 0))
            if term.kind == "n":
                cell.add("locali", Rect(cut.x0, cut.y0, cut.x1, y + CUT // 2))
            else:
                cell.add("locali", Rect(cut.x0, y - CUT // 2, cut.x1, cut.y1))

        for layer, rule in (("locali", "li.3"), ("metal1", "met1.2")):
            drawn = cell.shapes.get(layer, [])
            mine = drawn[before[layer]:]
            if mine:
                cell.shapes[layer] = drawn[:before[layer]] + _close(mine, rules[rule])

    # ports on li at a channel node of each signal net
    for net in nets:
        direction = pins.get(net.name)
        node = min((node for node in net.nodes if node[0] == LI), key=lambda node: (node[2], node[1]))
        x, y = xs[node[1]], levels[node[2]]
        rect = Rect(x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)
        if direction:
            frame.port(cell, net.name, "locali", rect, direction)
        elif net.name == "ZN":
            cell.label("ZN", "locali", rect)

    # nitride poly cut over every poly contact
    cuts = cell.shapes["polycont"]
    grow = rules["licon.15"]
    cell.add("npc", Rect(min(r.x0 for r in cuts) - grow, min(r.y0 for r in cuts) - grow,
                         max(r.x1 for r in cuts) + grow, max(r.y1 for r in cuts) + grow))
    cell.routing = {"levels": levels, "xs": xs, "nets": nets}
    return cell
