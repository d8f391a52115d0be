import argparse
import hashlib
import itertools
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import ortools
from ortools.sat.python import cp_model

from zunal import frame, layout
from zunal import rules as rule_table
from zunal.gates import NFET, OUTPUT_PIN, PFET, SUPPLY_PINS, GateError, read_cdl
from zunal.geometry import GRID, Cell, GeometryError, Polygon, Rect, um

RAILS = ("VGND", "VPWR")
SITE = 460
HEIGHT = 2720
LIMITS = layout.ROOT / "signoff" / "zunal.limits.toml"
CACHE = layout.ROOT / "build" / "plans"

# The solver runs alone with a fixed seed, and each solve stops after this much
# deterministic time, so a plan never depends on the machine's speed.
SEED = 1
DETERMINISTIC_LIMIT = 600.0

LI, M1, POLY, PC, MCON, DIFFC = "locali", "metal1", "poly", "polycont", "viali", "diffc"
ACCESS = "access"
LEFT, RIGHT = -1, 10 ** 6
OFFSETS = (-60, 0, 60)
WIRING_LIMIT = 20.0

# A net's wiring stays within this many slots of its outermost terminals.
SPAN = 2

RELAXABLE = ("li.3", "poly.2", "met1.2", "licon.2", "ct.2", "stack", "access")


class ComposeError(GeometryError):
    pass


@dataclass(frozen=True)
class Column:
    gate: str
    n: str
    p: str
    n_left: str
    n_right: str
    p_left: str
    p_right: str
    n_width: int
    p_width: int


@dataclass(frozen=True)
class Placement:
    columns: tuple
    n_nets: tuple
    p_nets: tuple
    n_contact: tuple
    p_contact: tuple
    width: int
    sites: int
    crossing: int

    @property
    def order(self):
        return tuple(column.gate for column in self.columns)


@dataclass(frozen=True)
class Shape:
    layer: str
    s0: int
    o0: int
    y0: int
    s1: int
    o1: int
    y1: int


@dataclass
class Resource:
    key: tuple
    shapes: tuple
    nets: tuple
    owner: str | None = None


@dataclass
class Plan:
    cell: str
    placement: Placement
    sites: int
    x: dict
    levels: tuple
    nets: dict
    access: dict
    met1: int
    pins: dict = field(default_factory=dict)
    loop: bool = True
    tried: list = field(default_factory=list)

    def text(self):
        strip = "low, with the poly loop above it" if self.loop else "high, under the rail ties"
        lines = [f"cell {self.cell}", f"sites {self.sites} ({self.sites * SITE / 1000:.2f} um)",
                 "widths tried " + _widths(self.tried), f"p strip {strip}",
                 "order " + " ".join(self.placement.order),
                 "n row " + " ".join(self.placement.n_nets), "p row " + " ".join(self.placement.p_nets),
                 "x " + " ".join(f"{self.x[s] / 1000:.3f}" for s in sorted(self.x)),
                 f"met1 {self.met1}"]
        for net in sorted(self.nets):
            lines.append(f"net {net}: " + " ".join(_name(key) for key in sorted(self.nets[net], key=str)))
        for net in sorted(self.access):
            s, k = self.access[net]
            lines.append(f"pin {net}: slot {s} level {self.levels[k]}")
        return "\n".join(lines) + "\n"


def _name(key):
    return "/".join(str(part) for part in key)


# schematic

def devices(path, cell):
    try:
        schematic = read_cdl(path, cell)
    except GateError as error:
        raise ComposeError(f"{cell}: {error}") from None
    rows = {"n": [], "p": []}
    for device in schematic.devices:
        kind = {NFET: "n", PFET: "p"}.get(device.model)
        if kind is None:
            raise ComposeError(f"{cell}: device {device.name} is a {device.model}, neither the nfet nor the hvt pfet")
        rows[kind].append(device)
    pins = {port: "output" if port == OUTPUT_PIN else "input" for port in schematic.ports if port not in SUPPLY_PINS}
    return rows["n"], rows["p"], pins


# placement

def _ends(device, flip):
    return (device.source, device.drain) if flip else (device.drain, device.source)


def placements(cell, n_devices, p_devices, pins, rules, order=None):
    if len(n_devices) != len(p_devices):
        raise ComposeError(f"{cell}: {len(n_devices)} nfets and {len(p_devices)} pfets cannot share gate columns")
    gates_n = sorted(d.gate for d in n_devices)
    if gates_n != sorted(d.gate for d in p_devices):
        raise ComposeError(f"{cell}: the nfets and pfets are not gated by the same nets")
    if order is not None and sorted(order) != gates_n:
        raise ComposeError(f"{cell}: the column order {' '.join(order)} does not name each gate once per device pair")
    count = len(n_devices)
    widths = {d.name: um(d.width) for d in n_devices + p_devices}

    found = []

    def extend(sequence, used_n, used_p):
        if len(sequence) == count:
            found.append(tuple(sequence))
            return
        position = len(sequence)
        for n in n_devices:
            if n.name in used_n or (order is not None and n.gate != order[position]):
                continue
            for n_flip in (False, True):
                n_left, n_right = _ends(n, n_flip)
                if sequence and sequence[-1].n_right != n_left:
                    continue
                for p in p_devices:
                    if p.name in used_p or p.gate != n.gate:
                        continue
                    for p_flip in (False, True):
                        p_left, p_right = _ends(p, p_flip)
                        if sequence and sequence[-1].p_right != p_left:
                            continue
                        column = Column(n.gate, n.name, p.name, n_left, n_right, p_left, p_right,
                                        widths[n.name], widths[p.name])
                        extend(sequence + [column], used_n | {n.name}, used_p | {p.name})

    extend([], frozenset(), frozenset())
    if not found:
        raise ComposeError(f"{cell}: no column order shares every diffusion region without a break")

    terminals = {}
    for d in n_devices + p_devices:
        for net in (d.drain, d.source):
            terminals[net] = terminals.get(net, 0) + 1
    gate_nets = {d.gate for d in n_devices}

    unique = {}
    for sequence in found:
        mirrored = tuple(Column(c.gate, c.n, c.p, c.n_right, c.n_left, c.p_right, c.p_left, c.n_width, c.p_width)
                         for c in reversed(sequence))
        key = min(_key(sequence), _key(mirrored))
        chosen = sequence if _key(sequence) == key else mirrored
        unique[key] = _placement(chosen, terminals, gate_nets, pins, rules)
    return ranked(unique.values())


def ranked(candidates):
    return sorted(candidates, key=lambda p: (p.sites, p.width, p.crossing, _key(p.columns)))


def _key(sequence):
    return tuple((c.gate, c.n, c.p, c.n_left, c.p_left) for c in sequence)


def _contacted(net, terminals, gate_nets, pins, end):
    return end or net in RAILS or net in pins or net in gate_nets or terminals[net] > 2


def _placement(sequence, terminals, gate_nets, pins, rules):
    last = len(sequence)
    n_nets = tuple([sequence[0].n_left] + [c.n_right for c in sequence])
    p_nets = tuple([sequence[0].p_left] + [c.p_right for c in sequence])
    n_contact = tuple(_contacted(net, terminals, gate_nets, pins, r in (0, last)) for r, net in enumerate(n_nets))
    p_contact = tuple(_contacted(net, terminals, gate_nets, pins, r in (0, last)) for r, net in enumerate(p_nets))
    geometry = Pitch(rules)
    width = geometry.margin * 2 + last * geometry.poly
    for r in range(last + 1):
        width += geometry.region(r in (0, last), n_contact[r] or p_contact[r], stepped(sequence, r))
    sites = math.ceil(width / SITE)

    # pin nets that span each point between the slots
    spans = {}
    for r in range(last + 1):
        for net, contact in ((n_nets[r], n_contact[r]), (p_nets[r], p_contact[r])):
            if contact and net in pins:
                spans.setdefault(net, []).append(2 * r)
    for j, column in enumerate(sequence):
        if column.gate in pins:
            spans.setdefault(column.gate, []).append(2 * j + 1)
    crossing = 0
    for point in range(2 * last):
        crossing = max(crossing, sum(1 for slots in spans.values() if min(slots) <= point < max(slots)))
    return Placement(tuple(sequence), n_nets, p_nets, n_contact, p_contact, width, sites, crossing)


class Pitch:
    def __init__(self, rules):
        self.rules = rules
        self.cut = rules["licon.1"]
        self.to_gate = rules["licon.11a"]
        self.poly = rules["poly.1a"]
        self.margin = rules["difftap.3"] // 2

    def region(self, end, contact, stepped=False):
        if end:
            return max(self.rules["licon.5c"] + self.cut + self.to_gate, self.rules["poly.7"])
        least = 2 * self.to_gate + self.cut if contact else self.rules["poly.2"]
        if stepped:
            # the step stands poly.7 from the wider gate and poly.4 from the narrower one
            least = max(least, self.rules["poly.7"] + self.rules["poly.4"])
        return least


def stepped(columns, r):
    if r == 0 or r == len(columns):
        return False
    left, right = columns[r - 1], columns[r]
    return (left.n_width, left.p_width) != (right.n_width, right.p_width)


# the cross-section of the cell

class Section:
    def __init__(self, rules, template, placement, loop):
        self.rules = rules
        self.loop = loop
        cut = rules["licon.1"]
        half = cut // 2
        self.cut = cut
        self.columns = placement.columns
        self.n_width = max(c.n_width for c in placement.columns)
        self.p_width = max(c.p_width for c in placement.columns)

        self.n_edge = rules["poly.2"] // 2 + rules["poly.8"]
        self.loop_top = HEIGHT - rules["poly.2"] // 2
        self.loop_bottom = self.loop_top - rules["poly.1a"]
        self.p_top = self.loop_bottom - rules["poly.2"] - rules["poly.8"] if loop else HEIGHT - self.n_edge

        self.n_cuts = self._cuts(self.n_width)
        self.p_cuts = self._cuts(self.p_width)
        enclose = rules["licon.5a"]
        pitch = cut + rules["licon.2"]
        self.n_rail_cuts = [self.n_edge + enclose + k * pitch for k in range(self.n_cuts)]
        self.n_signal_cuts = self.n_rail_cuts
        self.p_rail_cuts = [self.p_top - enclose - cut - k * pitch for k in range(self.p_cuts)]
        self.p_signal_cuts = self.p_rail_cuts

        space = rules["li.3"]
        self.li_half = rules["li.1"] // 2
        vpwr_li = um(template["rails"]["li1"]["vpwr"]["bottom"])
        self.n_row = max(self.n_signal_cuts) + half
        self.p_row = min(self.p_signal_cuts) + half
        rows = sorted({self.contact_row(row, r) for row in "np" for r in range(len(self.columns) + 1)})
        n_clear = max(self.n_rail_cuts) + cut + space + self.li_half
        p_clear = min(self.p_rail_cuts) - space - self.li_half
        self.top = vpwr_li - space - self.li_half

        # Poly contacts keep licon.14 from the n diffusion and npc.4 from the
        # gates below, and licon.9 from the implant around the p diffusion above.
        self.pc_low, self.pc_high = self._pc_range(self.n_width, self.p_width)
        if self.pc_high < self.pc_low:
            raise ComposeError("the channel leaves no room for a poly contact")

        # li levels: the contact rows, the first tracks clear of the ties, the
        # extreme poly contact rows, then one track a pitch where room is left
        pitch = rules["li.1"] + space
        wanted = [self.n_row, n_clear, p_clear, self.p_row] + rows + ([self.top] if loop else [])
        wanted += [self.pc_low, self.pc_high] + list(range(n_clear + pitch, p_clear, pitch))
        levels = []
        for y in wanted:
            if all(abs(y - other) >= pitch // 4 for other in levels):
                levels.append(y)
        self.levels = tuple(sorted(levels))

        m1_low = um(template["rails"]["met1"]["vgnd"]["top"]) + rules["met1.2"]
        m1_high = um(template["rails"]["met1"]["vpwr"]["bottom"]) - rules["met1.2"]
        self.m1_pad = (cut + 2 * rules["met1.5"], cut + 2 * rules["met1.4"])

        # met1 runs on levels a whole wire pitch apart, from the lowest that clears the rail
        pitch = rules["li.1"] + rules["met1.2"] + rules["met1.4"] * 2
        chosen = []
        for k, y in enumerate(self.levels):
            if y - self.m1_pad[0] // 2 < m1_low or y + self.m1_pad[0] // 2 > m1_high:
                continue
            if not chosen or y - self.levels[chosen[-1]] >= pitch:
                chosen.append(k)
        self.m1_levels = tuple(chosen)
        self.access_levels = tuple(k for k, y in enumerate(self.levels)
                                   if y - self.m1_pad[0] // 2 >= m1_low and y + self.m1_pad[0] // 2 <= m1_high)

    def _cuts(self, width):
        enclose = self.rules["licon.5a"]
        return max(1, (width - 2 * enclose + self.rules["licon.2"]) // (self.cut + self.rules["licon.2"]))

    def width(self, row, j):
        column = self.columns[j]
        return column.n_width if row == "n" else column.p_width

    # A region's contacts sit at the rail edge within its narrower part.
    def region_cuts(self, row, r):
        near = [j for j in (r - 1, r) if 0 <= j < len(self.columns)]
        count = self._cuts(min(self.width(row, j) for j in near))
        return (self.n_rail_cuts if row == "n" else self.p_rail_cuts)[:count]

    def contact_row(self, row, r):
        cuts = self.region_cuts(row, r)
        return (max(cuts) if row == "n" else min(cuts)) + self.cut // 2

    def band(self, row, width):
        return (self.n_edge, self.n_edge + width) if row == "n" else (self.p_top - width, self.p_top)

    # A poly contact on a column keeps clear of the widest diffusion within
    # reach, which includes the wide part of a stepped region beside it.
    def pc_levels_of(self, *columns):
        near = [j for column in columns for j in (column - 1, column, column + 1) if 0 <= j < len(self.columns)]
        low, high = self._pc_range(max(self.width("n", j) for j in near), max(self.width("p", j) for j in near))
        return tuple(k for k, y in enumerate(self.levels) if low <= y <= high)

    def _pc_range(self, n_width, p_width):
        rules = self.rules
        grow = rules["licon.15"]
        n_top = self.n_edge + n_width
        p_bottom = self.p_top - p_width
        low = max(n_top + rules["licon.14"], n_top + rules["npc.4"] + grow) + self.cut // 2
        high = min(p_bottom - rules["psd.5a"] - rules["licon.9"], p_bottom - rules["npc.4"] - grow) - self.cut // 2
        return low, high


# Spacing is euclidean in both of signoff's DRC decks, so a shape beside
# another at a vertical gap needs less room across.
def _across(space, gap_y):
    if gap_y <= 0:
        return space
    need = math.isqrt(space * space - gap_y * gap_y)
    while need * need + gap_y * gap_y < space * space:
        need += 1
    return -(-need // GRID) * GRID


# the routing model

class Model:
    def __init__(self, cell, rules, template, placement, sites, pins, loop=True, relax=None):
        if relax is not None and relax[0] not in RELAXABLE:
            raise ComposeError(f"{cell}: {relax[0]} is not a rule of the composer; "
                               f"it relaxes {', '.join(RELAXABLE)}")
        self.relax = relax
        self.cell = cell
        self.rules = rules
        self.template = template
        self.placement = placement
        self.sites = sites
        self.width = sites * SITE
        self.pins = pins
        self.loop = loop
        self.section = Section(rules, template, placement, loop)
        columns = placement.columns
        self.slots = []
        for r in range(len(columns) + 1):
            self.slots.append(("r", r))
            if r < len(columns):
                self.slots.append(("c", r))
        self.spacing = {LI: rules["li.3"], POLY: rules["poly.2"], M1: rules["met1.2"], PC: rules["licon.2"],
                        DIFFC: rules["licon.2"], MCON: rules["ct.2"]}
        self.resources = {}
        self.edges = []
        self.terminals = {}

        # least distances between neighbouring slots, and from the cell edge to the end contacts
        pitch = Pitch(rules)
        self.gaps = []
        for r in range(len(columns) + 1):
            length = pitch.region(False, placement.n_contact[r] or placement.p_contact[r], stepped(columns, r))
            least = -(-(pitch.poly + length) // (2 * GRID)) * GRID
            if r > 0:
                self.gaps.append(least)
            if r < len(columns):
                self.gaps.append(least)
        self.edge_gap = pitch.margin + pitch.region(True, True) - pitch.to_gate - pitch.cut // 2
        self.least = [0]
        for gap in self.gaps:
            self.least.append(self.least[-1] + gap)

    def column_slot(self, j):
        return 2 * j + 1

    def region_slot(self, r):
        return 2 * r

    def add(self, key, shapes, nets, owner=None):
        nets = tuple(sorted(set(nets)))
        if not nets:
            return None
        resource = Resource(key, tuple(shapes), nets, owner)
        self.resources[key] = resource
        return resource

    def edge(self, a, b, key):
        if key in self.resources:
            self.edges.append((a, b, key))

    # every shape the plan may draw, with the nets allowed to draw it
    def build(self):
        section = self.section
        rules = self.rules
        placement = self.placement
        columns = placement.columns
        half = self.section.li_half
        cut = section.cut
        levels = section.levels
        top_level = len(levels) - 1

        gate_count = {}
        for column in columns:
            gate_count[column.gate] = gate_count.get(column.gate, 0) + 1
        routed = set(self.pins)
        for r in range(len(columns) + 1):
            for net, contact in ((placement.n_nets[r], placement.n_contact[r]),
                                 (placement.p_nets[r], placement.p_contact[r])):
                if contact and net not in RAILS:
                    routed.add(net)
        for column in columns:
            routed.add(column.gate)
        self.routed = sorted(routed)
        internal = [net for net in self.routed if net not in self.pins]
        looped = [net for net, count in gate_count.items() if count > 1] if self.loop else []

        # fixed shapes: rails, contacts and their ties, and the gate columns
        fixed = []
        pads = []
        for name, rail in (("VGND", "vgnd"), ("VPWR", "vpwr")):
            for layer, kind in ((LI, "li1"), (M1, "met1")):
                bounds = self._rail(kind, rail)
                fixed.append((name, Shape(layer, LEFT, 0, bounds[0], RIGHT, 0, bounds[1])))
        enclose = rules["li.5"]
        rail_bottom = self._rail("li1", "vgnd")[0]
        rail_top = self._rail("li1", "vpwr")[1]
        for r in range(len(columns) + 1):
            s = self.region_slot(r)
            for row, net, contact in (("n", placement.n_nets[r], placement.n_contact[r]),
                                      ("p", placement.p_nets[r], placement.p_contact[r])):
                if not contact:
                    continue
                cuts = section.region_cuts(row, r)
                for y in cuts:
                    fixed.append((net, Shape(DIFFC, s, -cut // 2, y, s, cut // 2, y + cut)))
                if net in RAILS:
                    if row == "n":
                        fixed.append((net, Shape(LI, s, -cut // 2 - enclose, rail_bottom, s, cut // 2 + enclose,
                                                 max(cuts) + cut)))
                    else:
                        fixed.append((net, Shape(LI, s, -cut // 2 - enclose, min(cuts), s, cut // 2 + enclose,
                                                 rail_top)))
                else:
                    pads.append((("pad", row, r), net, [
                        Shape(LI, s, -cut // 2 - enclose, min(cuts), s, cut // 2 + enclose, max(cuts) + cut),
                        Shape(LI, s, -cut // 2, min(cuts) - enclose, s, cut // 2, max(cuts) + cut + enclose)]))
                    level = levels.index(section.contact_row(row, r))
                    self.terminals.setdefault(net, []).append(("li", s, level))
        poly_half = rules["poly.1a"] // 2
        column_bottom = section.n_edge - rules["poly.8"]
        column_top = section.p_top + rules["poly.8"]
        for j, column in enumerate(columns):
            s = self.column_slot(j)
            fixed.append((column.gate, Shape(POLY, s, -poly_half, column_bottom, s, poly_half, column_top)))
            self.terminals.setdefault(column.gate, []).append(("col", j))
        for index, (net, shape) in enumerate(fixed):
            self.add(("fixed", index), [shape], [net], owner=net)

        # a signal contact's li pad encloses the cut across or along the strip
        self.pads = []
        for key, net, shapes in pads:
            for orient, shape in zip(("h", "v"), shapes):
                self.add(key + (orient,), [shape], [net])
            self.pads.append((key + ("h",), key + ("v",), net))

        # li and met1 nodes and wires
        slot_count = len(self.slots)
        self.spans = {}
        for net, nodes in self.terminals.items():
            slots = [self.column_slot(node[1]) if node[0] == "col" else node[1] for node in nodes]
            self.spans[net] = (min(slots), max(slots))
        spans = {net: (low - SPAN, high + SPAN) for net, (low, high) in self.spans.items()}

        def near(nets, first, last=None):
            last = first if last is None else last
            return [net for net in nets if spans[net][0] <= first and last <= spans[net][1]]

        for s in range(slot_count):
            for k, y in enumerate(levels):
                self.add(("li", s, k), [Shape(LI, s, -half, y - half, s, half, y + half)], near(self.routed, s))
                if s + 1 < slot_count:
                    self.add(("lih", s, k), [Shape(LI, s, -half, y - half, s + 1, half, y + half)],
                             near(self.routed, s, s + 1))
                    self.edge(("li", s, k), ("li", s + 1, k), ("lih", s, k))
                if k + 1 < len(levels):
                    self.add(("liv", s, k), [Shape(LI, s, -half, y - half, s, half, levels[k + 1] + half)],
                             near(self.routed, s))
                    self.edge(("li", s, k), ("li", s, k + 1), ("liv", s, k))
        pad_x, pad_y = section.m1_pad
        m1_levels = section.m1_levels
        for s in range(slot_count):
            for index, k in enumerate(m1_levels):
                y = levels[k]
                self.add(("m1", s, k), [Shape(M1, s, -half, y - half, s, half, y + half)], near(internal, s))
                self.add(("mcon", s, k), [Shape(MCON, s, -cut // 2, y - cut // 2, s, cut // 2, y + cut // 2),
                                          Shape(M1, s, -pad_x // 2, y - pad_y // 2, s, pad_x // 2, y + pad_y // 2)],
                         near(internal, s))
                self.edge(("li", s, k), ("m1", s, k), ("mcon", s, k))
                if s + 1 < slot_count:
                    self.add(("m1h", s, k), [Shape(M1, s, -half, y - half, s + 1, half, y + half)],
                             near(internal, s, s + 1))
                    self.edge(("m1", s, k), ("m1", s + 1, k), ("m1h", s, k))
                if index + 1 < len(m1_levels):
                    above = m1_levels[index + 1]
                    self.add(("m1v", s, k), [Shape(M1, s, -half, y - half, s, half, levels[above] + half)],
                             near(internal, s))
                    self.edge(("m1", s, k), ("m1", s, above), ("m1v", s, k))

        # poly contacts on the columns, with the li pad along or across the level
        side, end = rules["licon.8"], rules["licon.8a"]
        for j, column in enumerate(columns):
            s = self.column_slot(j)
            for k in section.pc_levels_of(j):
                y = levels[k]
                for offset in OFFSETS:
                    for orient in ("h", "v"):
                        shapes = [Shape(PC, s, offset - cut // 2, y - cut // 2, s, offset + cut // 2, y + cut // 2),
                                  Shape(POLY, s, offset - cut // 2 - side, y - cut // 2 - end,
                                        s, offset + cut // 2 + side, y + cut // 2 + end),
                                  self._li_pad(s, offset, y, orient)]
                        key = ("pc", j, k, offset, orient)
                        self.add(key, shapes, [column.gate])
                        self.edge(("li", s, k), ("col", j), key)

        # poly bridges between neighbouring columns of one net, contacted in the gap
        for j in range(len(columns) - 1):
            if columns[j].gate != columns[j + 1].gate:
                continue
            net = columns[j].gate
            a, g, b = self.column_slot(j), self.region_slot(j + 1), self.column_slot(j + 1)
            for k in section.pc_levels_of(j, j + 1):
                y = levels[k]
                bar = Shape(POLY, a, -poly_half, y - cut // 2 - end, b, poly_half, y + cut // 2 + end)
                for orient in ("h", "v"):
                    shapes = [bar, Shape(PC, g, -cut // 2, y - cut // 2, g, cut // 2, y + cut // 2),
                              self._li_pad(g, 0, y, orient)]
                    key = ("bridge", j, k, orient)
                    self.add(key, shapes, [net])
                    self.edge(("li", g, k), ("col", j), key)
                    self.edge(("col", j), ("col", j + 1), key)

        # the poly loop above the p row
        for j, column in enumerate(columns):
            s = self.column_slot(j)
            if column.gate in looped:
                self.add(("riser", j), [Shape(POLY, s, -poly_half, column_top, s, poly_half, section.loop_top)],
                         [column.gate])
                self.edge(("col", j), ("loop", j), ("riser", j))
            if j + 1 < len(columns):
                self.add(("bar", j), [Shape(POLY, s, -poly_half, section.loop_bottom, s + 2, poly_half,
                                            section.loop_top)], looped)
                self.edge(("loop", j), ("loop", j + 1), ("bar", j))

        # pin access: a spot for a block's mcon with no other net's met1 near
        access_half = max(section.m1_pad) // 2
        for net in self.pins:
            for s in range(max(0, spans[net][0]), min(slot_count, spans[net][1] + 1)):
                for k in section.access_levels:
                    y = levels[k]
                    self.add(("access", net, s, k),
                             [Shape(ACCESS, s, -access_half, y - access_half, s, access_half, y + access_half),
                              Shape(MCON, s, -cut // 2, y - cut // 2, s, cut // 2, y + cut // 2)], [net])

        missing = [net for net in self.routed if net not in self.terminals]
        if missing:
            raise ComposeError(f"{self.cell}: nets {', '.join(missing)} have no terminal in the rows")
        self.top_level = top_level

    # the drawn length of a resource's shapes at the least slot positions, in
    # units of 10 nm, which the wiring stage sums as a stand-in for capacitance
    def length(self, key):
        total = 0
        for shape in self.resources[key].shapes:
            if shape.layer in (ACCESS, PC, MCON):
                continue
            x0 = self.edge_gap + self.least[shape.s0] + shape.o0 if shape.s0 not in (LEFT, RIGHT) else 0
            x1 = self.edge_gap + self.least[shape.s1] + shape.o1 if shape.s1 not in (LEFT, RIGHT) else self.width
            total += max(x1 - x0, shape.y1 - shape.y0)
        return max(1, total // 10)

    def _li_pad(self, s, offset, y, orient):
        cut = self.section.cut
        enclose = self.rules["li.5"]
        if orient == "h":
            return Shape(LI, s, offset - cut // 2 - enclose, y - cut // 2, s, offset + cut // 2 + enclose, y + cut // 2)
        return Shape(LI, s, offset - cut // 2, y - cut // 2 - enclose, s, offset + cut // 2, y + cut // 2 + enclose)

    def _rail(self, kind, rail):
        entry = self.template["rails"][kind][rail]
        return um(entry["bottom"]), um(entry["top"])

    # pairs of shapes that break a spacing rule, as a static clash or as a least
    # distance between two slots
    def conflicts(self):
        spacing = self.spacing
        keys = sorted(self.resources, key=str)
        spans = {}
        for key in keys:
            shapes = self.resources[key].shapes
            spans[key] = (min(shape.s0 for shape in shapes), max(shape.s1 for shape in shapes))
        ordered = sorted(keys, key=lambda key: (spans[key][0], str(key)))
        found = []
        for index, a in enumerate(ordered):
            for b in ordered[index + 1:]:
                if spans[b][0] > spans[a][1] + 4:
                    break
                first, second = self.resources[a], self.resources[b]
                if first.owner is not None and second.owner is not None and first.owner == second.owner:
                    continue
                static = False
                bounds = []
                any_net = False
                for x in first.shapes:
                    for y in second.shapes:
                        rule = self._rule(x.layer, y.layer)
                        if rule is None or self._relaxed(rule[2], x, y):
                            continue
                        space, cuts = rule[:2]
                        gap_y = max(x.y0 - y.y1, y.y0 - x.y1)
                        if gap_y >= space:
                            continue
                        relation = self._apart(x, y, _across(space, gap_y))
                        if relation is None:
                            continue
                        if relation is True:
                            static = True
                        else:
                            bounds.append(relation)
                        any_net = any_net or cuts
                if static:
                    found.append((a, b, None, any_net))
                elif bounds:
                    widest = {}
                    for left, right, need in bounds:
                        widest[(left, right)] = max(need, widest.get((left, right), need))
                    for (left, right), need in sorted(widest.items()):
                        found.append((a, b, (left, right, need), any_net))
        return found

    def _rule(self, first, second):
        pair = {first, second}
        if first == second and first in (LI, POLY, M1):
            name = {LI: "li.3", POLY: "poly.2", M1: "met1.2"}[first]
            return self.spacing[first], False, name
        if pair == {ACCESS, M1}:
            return self.rules["met1.2"], False, "access"
        if pair <= {PC, DIFFC} and (first, second) != (DIFFC, DIFFC):
            return self.rules["licon.2"], True, "licon.2"
        if first == second == MCON:
            return self.rules["ct.2"], True, "ct.2"
        if MCON in pair and pair & {PC, DIFFC}:
            return 0, True, "stack"
        return None

    # A study of a full point drops one rule between shapes that both lie
    # within a window of slots, the rails included.
    def _relaxed(self, name, x, y):
        if self.relax is None:
            return False
        rule, first, last = self.relax
        within = [(shape.s0 == LEFT or shape.s0 >= first) and (shape.s1 == RIGHT or shape.s1 <= last)
                  for shape in (x, y)]
        return name == rule and all(within)

    def _apart(self, x, y, space):
        # True for a clash whatever the slots do, None for none, or (left slot,
        # right slot, least distance between them)
        if x.s1 < y.s0:
            return self._bound(x, y, space)
        if y.s1 < x.s0:
            return self._bound(y, x, space)
        if x.s0 == x.s1 == y.s0 == y.s1:
            gap_x = max(x.o0 - y.o1, y.o0 - x.o1)
            return None if gap_x >= space else True
        return True

    def _bound(self, left, right, space):
        # drop a bound that the least slot distances meet, and make one that no
        # placement within the cell can meet a clash
        need = space + left.o1 - right.o0
        if left.s1 == LEFT and right.s0 == RIGHT:
            return None if self.width >= need else True
        if left.s1 == LEFT:
            return None if self.edge_gap + self.least[right.s0] >= need else (LEFT, right.s0, need)
        if right.s0 == RIGHT:
            return None if self.edge_gap + self.least[-1] - self.least[left.s1] >= need else (left.s1, RIGHT, need)
        least = self.least[right.s0] - self.least[left.s1]
        most = self.width - 2 * self.edge_gap - (self.least[-1] - least)
        if least >= need:
            return None
        if most < need:
            return True
        return (left.s1, right.s0, need)


def solve(model, limit=DETERMINISTIC_LIMIT, feasibility=False, most_met1=None):
    model.build()
    resources = model.resources
    conflicts = model.conflicts()
    if model.width - 2 * model.edge_gap - model.least[-1] < 0:
        return None
    m = cp_model.CpModel()
    positions = Positions(model, m)

    use = {}
    for key, resource in resources.items():
        if resource.owner is not None:
            use[key] = {resource.owner: 1}
        else:
            use[key] = {net: m.NewBoolVar(f"u{_name(key)}:{net}") for net in resource.nets}
            m.AddAtMostOne(use[key].values())

    def used(key):
        return sum(use[key].values())

    # terminals and access points
    for net, nodes in model.terminals.items():
        for node in nodes:
            if node[0] == "li":
                if net not in use[node]:
                    raise ComposeError(f"{model.cell}: net {net} may not use its own contact")
                m.Add(use[node][net] == 1)
    access = {}
    for key, resource in resources.items():
        if key[0] == "access":
            net, s, k = key[1:]
            variable = use[key][net]
            node = ("li", s, k)
            m.Add(variable <= use[node][net])
            access.setdefault(net, []).append((variable, node))
    for net in model.pins:
        if net not in access:
            raise ComposeError(f"{model.cell}: pin {net} has no place for an access point")
        m.AddExactlyOne(variable for variable, node in access[net])

    for first, second, net in model.pads:
        m.AddExactlyOne([use[first][net], use[second][net]])

    # spacing
    always = m.NewBoolVar("always")
    m.Add(always == 1)
    for a, b, bound, any_net in conflicts:
        if resources[a].owner is not None and resources[b].owner is not None:
            if bound is None:
                raise ComposeError(f"{model.cell}: fixed shapes {_name(a)} and {_name(b)} clash")
            positions.require(always, bound)
            continue
        if any_net:
            if bound is None:
                m.Add(used(a) + used(b) <= 1)
            else:
                both = m.NewBoolVar("")
                m.Add(both >= used(a) + used(b) - 1)
                positions.require(both, bound)
            continue
        nets_a = use[a]
        nets_b = use[b]
        if bound is None:
            for net, variable in nets_a.items():
                m.Add(variable + used(b) - nets_b.get(net, 0) <= 1)
            continue
        apart = m.NewBoolVar("")
        for net, variable in nets_a.items():
            m.Add(variable + used(b) - nets_b.get(net, 0) - 1 <= apart)
        positions.require(apart, bound)

    # connection: one flow a net from its first terminal to every other and to its access point
    flows = {}
    for net in model.routed:
        terminals = model.terminals[net]
        supply = len(terminals) - 1 + (1 if net in model.pins else 0)
        if supply == 0:
            continue
        balance = {}
        for a, b, key in model.edges:
            variable = use[key].get(net)
            if variable is None:
                continue
            for node in (a, b):
                if node in resources and net not in use[node]:
                    break
            else:
                forward = m.NewIntVar(0, supply, "")
                backward = m.NewIntVar(0, supply, "")
                m.Add(forward + backward <= supply * variable)
                for node in (a, b):
                    if node in resources:
                        m.Add(variable <= use[node][net])
                balance.setdefault(b, []).append(forward)
                balance.setdefault(a, []).append(-forward)
                balance.setdefault(a, []).append(backward)
                balance.setdefault(b, []).append(-backward)
                flows[(key, net)] = (forward, backward)
        demand = {}
        for node in terminals[1:]:
            demand[node] = demand.get(node, 0) + 1
        demand[terminals[0]] = demand.get(terminals[0], 0) - supply
        for variable, node in access.get(net, []):
            demand[node] = demand.get(node, 0) + variable
        for node in sorted(set(balance) | set(demand), key=str):
            m.Add(sum(balance.get(node, [])) == demand.get(node, 0))

    # stray shapes: a wire that carries no flow, or a node that no wire of its
    # net reaches, is not drawn
    touching = {}
    for a, b, key in model.edges:
        for node in (a, b):
            if node in resources:
                touching.setdefault(node, []).append(key)
    fixed_nodes = {(node, net) for net, nodes in model.terminals.items() for node in nodes}
    for key, resource in resources.items():
        if resource.owner is not None or key[0] in ("access", "pad"):
            continue
        for net, variable in use[key].items():
            if key[0] in ("li", "m1"):
                if (key, net) in fixed_nodes:
                    continue
                m.Add(sum(use[edge].get(net, 0) for edge in touching.get(key, [])) >= variable)
                continue
            pair = flows.get((key, net))
            if pair is None:
                m.Add(variable == 0)
            else:
                m.Add(pair[0] + pair[1] >= variable)

    # A net that takes met1 lands on it at two mcons at least.
    mcons = {}
    for key, nets_of in use.items():
        if key[0] == "mcon":
            for net, variable in nets_of.items():
                mcons.setdefault(net, []).append(variable)
    jumped = []
    for net, variables in sorted(mcons.items()):
        m.Add(sum(variables) != 1)
        jumper = m.NewBoolVar(f"jumper:{net}")
        for variable in variables:
            m.AddImplication(variable, jumper)
        jumped.append(jumper)
    wires = [model.length(key) * variable for key, nets in use.items()
             if resources[key].owner is None and key[0] != "access" for variable in nets.values()]

    # The least count of nets on met1 is proven over every position of the
    # slots, by trying no net on met1, then each single net, then each pair, and
    # so on up to most_met1. The wiring, met1 with it, is then reduced at the
    # positions of that plan within a second deterministic budget, and
    # compaction fixes x.
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = limit
    jumpers = dict(zip(sorted(mcons), jumped))
    ranked_nets = sorted(jumpers, key=lambda net: (model.spans[net][0] - model.spans[net][1], net))
    m.AddDecisionStrategy([jumpers[net] for net in ranked_nets], cp_model.CHOOSE_FIRST, cp_model.SELECT_MIN_VALUE)
    status = solver.Solve(m)
    if status == cp_model.INFEASIBLE:
        return None
    if status not in (cp_model.FEASIBLE, cp_model.OPTIMAL):
        raise Undecided(f"feasibility undecided ({solver.StatusName(status)})")
    if feasibility:
        return True
    found = False
    most = len(ranked_nets) if most_met1 is None else min(most_met1, len(ranked_nets))
    for count in range(most + 1):
        for chosen_nets in itertools.combinations(ranked_nets, count):
            m.ClearAssumptions()
            m.AddAssumptions([jumpers[net].Not() for net in ranked_nets if net not in chosen_nets])
            status = solver.Solve(m)
            if status == cp_model.INFEASIBLE:
                continue
            if status not in (cp_model.FEASIBLE, cp_model.OPTIMAL):
                nets_text = ", ".join(chosen_nets) or "no net"
                raise Undecided(f"undecided with {nets_text} on met1 ({solver.StatusName(status)})")
            found = True
            break
        if found:
            break
    if not found:
        return None
    m.ClearAssumptions()
    for net in ranked_nets:
        if net not in chosen_nets:
            m.Add(jumpers[net] == 0)
    positions.hold(solver)
    chosen_values = {variable: solver.Value(variable) for nets_of in use.values()
                     for variable in nets_of.values() if not isinstance(variable, int)}
    if WIRING_LIMIT:
        for variable, value in chosen_values.items():
            m.AddHint(variable, value)
        m.Minimize(sum(wires))
        solver.parameters.max_deterministic_time = WIRING_LIMIT
        status = solver.Solve(m)
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            chosen_values = {variable: solver.Value(variable) for variable in chosen_values}

    nets = {}
    for key, nets_of in use.items():
        if resources[key].owner is not None or key[0] == "access":
            continue
        for net, variable in nets_of.items():
            if chosen_values[variable]:
                nets.setdefault(net, set()).add(key)
    chosen = {}
    held = {key: resource.owner for key, resource in resources.items() if resource.owner is not None}
    for net, keys in nets.items():
        held.update((key, net) for key in keys)
    for net, candidates in access.items():
        for variable, node in candidates:
            if chosen_values[variable]:
                chosen[net] = node[1:]
                held[("access", net) + node[1:]] = net
    x = compact(model, conflicts, held)
    return Plan(model.cell, model.placement, model.sites, x, model.section.levels, nets, chosen, count,
                dict(model.pins), model.loop)


class Undecided(RuntimeError):
    pass


# Each slot has an x position on the manufacturing grid, no nearer its
# neighbour than the gap's least width, and a clash that depends on the
# positions is one enforced distance between two slots or a slot and an edge.
class Positions:
    def __init__(self, model, solver_model):
        self.model = model
        self.m = solver_model
        right = model.width - model.edge_gap
        self.x = []
        for s in range(len(model.gaps) + 1):
            low = model.edge_gap + model.least[s]
            high = right - (model.least[-1] - model.least[s])
            self.x.append(solver_model.NewIntVar(low // GRID, high // GRID, f"x{s}"))
        for s, gap in enumerate(model.gaps):
            solver_model.Add(self.x[s + 1] - self.x[s] >= -(-gap // GRID))
        self.bounds = {}

    def require(self, condition, bound):
        # one literal per distinct bound, implied by every clash that needs it
        if bound not in self.bounds:
            self.bounds[bound] = self._literal(bound)
        self.m.AddImplication(condition, self.bounds[bound])

    def _literal(self, bound):
        left, right, need = bound
        literal = self.m.NewBoolVar("")
        if right == RIGHT:
            self.m.Add(self.x[left] <= (self.model.width - need) // GRID).OnlyEnforceIf(literal)
        elif left == LEFT:
            self.m.Add(self.x[right] >= -(-need // GRID)).OnlyEnforceIf(literal)
        else:
            self.m.Add(self.x[right] - self.x[left] >= -(-need // GRID)).OnlyEnforceIf(literal)
        return literal

    def hold(self, solver):
        for variable in self.x:
            self.m.Add(variable == solver.Value(variable))


# the least x of every slot that keeps apart the shapes the plan holds
def compact(model, conflicts, held):
    x = [model.edge_gap]
    for gap in model.gaps:
        x.append(x[-1] + gap)
    bounds = {}
    for a, b, bound, any_net in conflicts:
        if bound is None or a not in held or b not in held:
            continue
        if not any_net and held[a] == held[b]:
            continue
        left, right, need = bound
        if right == RIGHT:
            continue
        bounds.setdefault(right, []).append((left, need))
    for slot in range(len(x)):
        for left, need in bounds.get(slot, []):
            base = 0 if left == LEFT else x[left]
            x[slot] = max(x[slot], base + need)
        if slot + 1 < len(x):
            x[slot + 1] = max(x[slot + 1], x[slot] + model.gaps[slot])
    for a, b, bound, any_net in conflicts:
        if bound is not None and bound[1] == RIGHT and a in held and b in held and \
                (any_net or held[a] != held[b]) and model.width - x[bound[0]] < bound[2]:
            raise ComposeError(f"{model.cell}: compaction leaves slot {bound[0]} too near the right edge")
    if x[-1] > model.width - model.edge_gap:
        raise ComposeError(f"{model.cell}: compaction overruns the cell at slot {len(x) - 1}")
    return {slot: value for slot, value in enumerate(x)}


def goal_sites(cell, limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ComposeError(f"{cell}: cannot read the density goal from {limits}: {error}") from None
    for goal in table.get("goal", []):
        if goal.get("figure") == f"{cell}.area_um2":
            return int(goal["max"] * 1e6 + 0.5) // (SITE * HEIGHT)
    raise ComposeError(f"{cell}: {limits} holds no area goal for the cell")


def plan(cell, rules, template, schematic=None, order=None, most=None, limit=DETERMINISTIC_LIMIT, cache=CACHE):
    schematic = Path(schematic or layout.schematic_path(cell))
    n_devices, p_devices, pins = devices(schematic, cell)
    candidates = ranked(placements(cell, n_devices, p_devices, pins, rules, order))
    most = goal_sites(cell) if most is None else most
    key = _cache_key(cell, n_devices + p_devices, pins, rules, template, order, most, limit)
    if cache is not None:
        for path in dict.fromkeys((schematic.with_suffix(".plan.json"), stored_path(cell), cache / f"{cell}.json")):
            found = _load(path, key, candidates)
            if found is not None:
                return found

    # At each width every placement and strip is solved in rank order for its
    # least count of nets on met1, and a later one is taken only with fewer.
    least = candidates[0].sites
    tried = []
    result = None
    for sites in range(least, most + 1):
        tried.append(sites)
        for placement in candidates:
            if placement.sites > sites or (result is not None and result.met1 == 0):
                continue
            for loop in (False, True):
                model = Model(cell, rules, template, placement, sites, pins, loop)
                fewer = None if result is None else result.met1 - 1
                try:
                    found = solve(model, limit, most_met1=fewer)
                except Undecided as error:
                    raise ComposeError(f"{cell}: the plan at {sites} sites for the order "
                                       f"{' '.join(placement.order)} is undecided at the limit, {error}; "
                                       f"widths tried: {_widths(tried)}") from None
                if found is not None:
                    result = found
                if result is not None and result.met1 == 0:
                    break
        if result is not None:
            break
    if result is None:
        raise ComposeError(f"{cell}: no plan routes at any width from {least} to {most} sites; "
                           f"widths tried: {_widths(tried)}")
    result.tried = tried
    if cache is not None:
        _store(cache / f"{cell}.json", key, result, candidates)
    return result


# A plan is kept under a digest of everything it depends on: in build/, so that
# the writers, the LEF and the tests of one build solve each cell once, and in
# cells/CELL/CELL.plan.json, which `python -m zunal.compose CELL --store`
# writes, so that a clean build solves only a cell whose inputs have changed.
# The digest takes the devices and pins of the CDL, not its text, so that a
# comment or the order of the device lines does not call for a new solve.
def _cache_key(cell, devices_of, pins, rules, template, order, most, limit):
    digest = hashlib.sha256()
    digest.update(Path(__file__).read_bytes())
    netlist = sorted((d.name, d.model, d.drain, d.gate, d.source, d.body, d.width, d.length) for d in devices_of)
    digest.update(json.dumps([cell, netlist, sorted(pins.items()), template, list(order or []), most, limit,
                              rules.names(), [rules[name] for name in rules.names()], ortools.__version__],
                             sort_keys=True, default=str).encode())
    return digest.hexdigest()


def stored_path(cell):
    return layout.schematic_path(cell).with_suffix(".plan.json")


def _load(path, key, candidates):
    try:
        stored = json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return None
    if stored.get("key") != key:
        return None
    placement = candidates[stored["placement"]]
    nets = {net: {tuple(item) for item in keys} for net, keys in stored["nets"].items()}
    return Plan(stored["cell"], placement, stored["sites"], {int(s): x for s, x in stored["x"].items()},
                tuple(stored["levels"]), nets, {net: tuple(node) for net, node in stored["access"].items()},
                stored["met1"], stored["pins"], stored["loop"], stored["tried"])


def _store(path, key, result, candidates):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    stored = {"generated": "python -m zunal.compose " + result.cell + " --store", "key": key,
              "cell": result.cell, "placement": candidates.index(result.placement),
              "sites": result.sites, "x": result.x, "levels": list(result.levels),
              "nets": {net: sorted(list(item) for item in keys) for net, keys in result.nets.items()},
              "access": result.access, "met1": result.met1, "pins": result.pins, "loop": result.loop,
              "tried": result.tried}
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(stored, sort_keys=True, indent=1, default=str) + "\n")
    temporary.replace(path)


# whether each placement and strip routes at a width, with one rule relaxed or none
def study(cell, rules, template, sites, relax, order=None, schematic=None, limit=DETERMINISTIC_LIMIT):
    n_devices, p_devices, pins = devices(Path(schematic or layout.schematic_path(cell)), cell)
    found = []
    for placement in ranked(placements(cell, n_devices, p_devices, pins, rules, order)):
        if placement.sites > sites:
            continue
        for loop in (False, True):
            model = Model(cell, rules, template, placement, sites, pins, loop, relax)
            try:
                routes = "routes" if solve(model, limit, feasibility=True) else "does not route"
            except Undecided:
                routes = "undecided"
            strip = "low" if loop else "high"
            found.append(f"{cell} {sites} sites order {' '.join(placement.order)} p strip {strip}: {routes}")
    return found


def _widths(tried):
    return ", ".join(f"{sites} sites" for sites in sorted(set(tried))) or "none"


# geometry

def _rect(plan_x, width, shape):
    def at(slot, offset):
        if slot == LEFT:
            return offset
        if slot == RIGHT:
            return width + offset
        return plan_x[slot] + offset
    return Rect(at(shape.s0, shape.o0), shape.y0, at(shape.s1, shape.o1), shape.y1)


def fill_notches(rects, gap):
    # material that closes notches narrower than the spacing rule within one net
    if not rects:
        return []
    region = kdb.Region([kdb.Box(r.x0, r.y0, r.x1, r.y1) for r in rects]).merged()
    half = gap // 2
    closed = region.sized(half).sized(-half)
    extra = []
    for polygon in (closed - region).merged().each():
        points = [(point.x, point.y) for point in polygon.each_point_hull()]
        extra += Polygon(points).rects()
    return extra


DRAWN = {LI: "locali", M1: "metal1", POLY: "poly", PC: "polycont", MCON: "viali"}
TYPES = {"n": ("ndiff", "scnmos", "ndiffc"), "p": ("pdiff", "scpmoshvt", "pdiffc")}


def draw(plan, rules, template):
    model = Model(plan.cell, rules, template, plan.placement, plan.sites, plan.pins, plan.loop)
    model.build()
    section = model.section
    placement = plan.placement
    columns = placement.columns
    x = plan.x
    width = plan.sites * SITE
    cell = Cell(plan.cell, width, HEIGHT)
    frame.rails(cell, rules, template)
    frame.implants(cell, template)
    frame.wells(cell, template)

    # Every device lines up on its strip's rail edge. A region between gates of
    # two widths is drawn at the narrower width with the wide part poly.7 long
    # beside the wider gate, which leaves one notched polygon.
    poly_half = rules["poly.1a"] // 2
    end = rules["licon.5c"] + section.cut // 2
    extension = rules["poly.7"]
    last = len(columns)
    for row, contacts in (("n", placement.n_contact), ("p", placement.p_contact)):
        diff, gate, contact = TYPES[row]
        for r in range(last + 1):
            s = model.region_slot(r)
            left = x[s] - end if r == 0 else x[s - 1] + poly_half
            right = x[s] + end if r == last else x[s + 1] - poly_half
            widths = [section.width(row, j) for j in (r - 1, r) if 0 <= j < last]
            y0, y1 = section.band(row, min(widths))
            cell.add(diff, Rect(left, y0, right, y1))
            if len(widths) == 2 and widths[0] != widths[1]:
                y0, y1 = section.band(row, max(widths))
                if widths[0] > widths[1]:
                    cell.add(diff, Rect(left, y0, left + extension, y1))
                else:
                    cell.add(diff, Rect(right - extension, y0, right, y1))
        for j in range(last):
            s = model.column_slot(j)
            y0, y1 = section.band(row, section.width(row, j))
            cell.add(gate, Rect(x[s] - poly_half, y0, x[s] + poly_half, y1))
        for r in range(last + 1):
            if not contacts[r]:
                continue
            s = model.region_slot(r)
            for y in section.region_cuts(row, r):
                cell.add(contact, Rect(x[s] - section.cut // 2, y, x[s] + section.cut // 2, y + section.cut))

    # fixed li and poly, then the plan's own shapes, each net with its notches filled
    owned = {}
    for key, resource in model.resources.items():
        if resource.owner is None:
            continue
        for shape in resource.shapes:
            if shape.layer in (LI, POLY) and shape.s0 != LEFT:
                owned.setdefault(resource.owner, []).append((shape.layer, _rect(x, width, shape)))
    for net in sorted(plan.nets):
        for key in sorted(plan.nets[net], key=str):
            for shape in model.resources[key].shapes:
                owned.setdefault(net, []).append((shape.layer, _rect(x, width, shape)))
    for net in sorted(owned):
        for layer, rect in owned[net]:
            cell.add(DRAWN[layer], rect)
        for layer, rule in ((LI, "li.3"), (POLY, "poly.2"), (M1, "met1.2")):
            for rect in fill_notches([rect for drawn, rect in owned[net] if drawn == layer], rules[rule]):
                cell.add(DRAWN[layer], rect)

    # nitride poly cut over every poly contact, across the cell as in the kit
    cuts = cell.shapes.get("polycont", [])
    if cuts:
        grow = rules["licon.15"]
        cell.add("npc", Rect(0, min(r.y0 for r in cuts) - grow, width, max(r.y1 for r in cuts) + grow))

    # ports at the access points, and ZN on its n-row contact
    half = section.li_half
    for net in sorted(plan.access):
        s, k = plan.access[net]
        rect = Rect(x[s] - half, plan.levels[k] - half, x[s] + half, plan.levels[k] + half)
        frame.port(cell, net, "locali", rect, model.pins[net])
    if "ZN" in model.terminals:
        node = model.terminals["ZN"][0]
        if node[0] == "li":
            s, k = node[1:]
        else:
            s, k = sorted(key[1:] for key in plan.nets["ZN"] if key[0] == "li")[0]
        cell.label("ZN", "locali", Rect(x[s] - half, plan.levels[k] - half, x[s] + half, plan.levels[k] + half))
    cell.plan = plan
    return cell


def compose(cell, rules, template, order=None, schematic=None, most=None, limit=DETERMINISTIC_LIMIT):
    result = plan(cell, rules, template, schematic=schematic, order=order, most=most, limit=limit)
    return draw(result, rules, template)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zunal.compose")
    parser.add_argument("cell")
    parser.add_argument("--plan", action="store_true", help="print the placement, each net's resources and the width")
    parser.add_argument("--store", action="store_true", help="keep the plan beside the cell's CDL")
    parser.add_argument("--sites", type=int, help="say whether each placement and strip routes at this width")
    parser.add_argument("--relax", metavar="RULE", help="with --sites, drop RULE between shapes within --slots")
    parser.add_argument("--slots", metavar="FIRST:LAST", help="the window of slots, both included")
    parser.add_argument("--every-order", action="store_true", help="with --sites, every order, not the source's")
    options = parser.parse_args(argv)
    if options.sites is not None or options.relax is not None:
        return _study(options)
    try:
        cell = layout.build(options.cell)
    except (GeometryError, layout.LayoutError, rule_table.RuleError) as error:
        print(f"zunal.compose: {error}", file=sys.stderr)
        return 1
    plan_of = getattr(cell, "plan", None)
    if plan_of is None:
        print(f"zunal.compose: {options.cell} is not drawn by this composer", file=sys.stderr)
        return 1
    if options.plan:
        sys.stdout.write(plan_of.text())
    if options.store:
        built = CACHE / f"{options.cell}.json"
        if not built.is_file():
            print(f"zunal.compose: {built} is missing; the plan came from the committed one", file=sys.stderr)
            return 1
        target = stored_path(options.cell)
        target.write_text(built.read_text())
        print(f"zunal.compose: wrote {target}")
    return 0


def _study(options):
    relax = None
    try:
        if options.sites is None:
            raise ValueError
        if options.relax is not None:
            first, last = (int(part) for part in (options.slots or "").split(":"))
            if first > last:
                raise ValueError
            relax = (options.relax, first, last)
    except ValueError:
        print("zunal.compose: --relax needs --sites N and --slots FIRST:LAST", file=sys.stderr)
        return 1
    try:
        order = None if options.every_order else getattr(layout.source(options.cell), "ORDER", None)
        lines = study(options.cell, rule_table.load(), layout.load_template(), options.sites, relax, order)
    except (GeometryError, layout.LayoutError, rule_table.RuleError) as error:
        print(f"zunal.compose: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
