from zunal import frame, stack, wiring
from zunal.compose import fill_notches
from zunal.geometry import Cell, GeometryError, Rect
from zunal.stack import Diff, Gate

RAILS = ("VGND", "VPWR")
CUT = 170
COSTS = {"li": 1.0, "met1": 6.0, "via": 12.0, "pc": 3.0, "bridge": 2.0}
LAYERS = {wiring.LI: "locali", wiring.M1: "metal1", wiring.POLY: "poly", wiring.PC: "polycont", wiring.MCON: "viali"}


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


def levels(rules, n_edge, p_edge, n_width, p_width):
    # li levels down from just below the power ties to just above the ground
    # ties; the outer two pass only where no tie is near
    cut = rules["licon.1"]
    space = rules["li.3"]
    pitch = rules["li.1"] + space
    n_tie_top = n_edge + rules["licon.5a"] + cut
    p_tie_bottom = p_edge - rules["licon.5a"] - cut
    found = []
    y = p_tie_bottom - space - wiring.HALF
    while y - wiring.HALF >= n_tie_top:
        found.append(y)
        y -= pitch
    found.reverse()
    low = n_edge + n_width + rules["licon.14"] + cut // 2
    high = p_edge - p_width - rules["licon.9"] - rules["psd.5a"] - cut // 2
    contacts = tuple(k for k, y in enumerate(found) if low <= y <= high)
    return found, contacts


# A threshold gate from its gate columns and the regions of its two rows, one
# region more than there are columns. Signal contacts sit at the channel edge of
# their strip and rail contacts at the rail edge, and the nets are routed by
# zunal/wiring.py on li between the rows, with poly contacts on the gate
# columns and met1 where li cannot pass.
def compose(name, sites, rules, template, gates, n_row, p_row, pins, n_width=420, p_width=420,
            costs=COSTS, rounds=80):
    cell, n_regions, p_regions, lengths = start(name, sites, rules, template, gates, n_row, p_row)

    def sticks(regions):
        out = []
        for index, region in enumerate(regions):
            out.append(Diff(region.net, region.contact, lengths[index], region.place))
            if index < len(gates):
                width = n_width if regions is n_regions else p_width
                out.append(Gate(gates[index], width))
        return out

    n_edge = rules["poly.2"] // 2 + rules["poly.8"]
    p_edge = cell.height - n_edge
    x0 = rules["difftap.3"] // 2
    n = stack.draw(cell, rules, "n", sticks(n_regions), x0, n_edge, rail_side=RAILS)
    p = stack.draw(cell, rules, "p", sticks(p_regions), x0, p_edge, rail_side=RAILS)
    limit = cell.width - rules["difftap.3"] // 2
    if max(n.right, p.right) > limit:
        raise GeometryError(f"{name}: diffusion ends at {max(n.right, p.right)} nm, past {limit}")

    columns = [gate.rect for gate in n.gates]
    for rect in columns:
        cell.add("poly", Rect(rect.x0, n_edge - rules["poly.8"], rect.x1, p_edge + rules["poly.8"]))

    found, pc_levels = levels(rules, n_edge, p_edge, n_width, p_width)
    enclose = rules["li.5"]

    # slots: each region's contact, or its middle, then the next gate column
    slots = []
    for index in range(len(n.regions)):
        placed = {contacts[0].x for contacts in (n.contacts[index], p.contacts[index]) if contacts}
        if len(placed) > 1:
            raise GeometryError(f"{name}: the n and p contacts of region {index} are not in one column")
        region = n.regions[index].rect
        x = placed.pop() if placed else stack.snap((region.x0 + region.x1) // 2)
        slots.append((x, ("r", index)))
        if index < len(columns):
            slots.append(((columns[index].x0 + columns[index].x1) // 2, ("c", index)))
    if any(b[0] <= a[0] for a, b in zip(slots, slots[1:])):
        raise GeometryError(f"{name}: two slots share an x")

    # a free slot in the middle of every gap wide enough for one more li track
    spread = []
    for a, b in zip(slots, slots[1:]):
        spread.append(a)
        if b[0] - a[0] >= 2 * 215:
            spread.append((stack.snap((a[0] + b[0]) // 2), ("x", len(spread))))
    slots = spread + slots[-1:]
    region_slot = {kind[1]: i for i, (x, kind) in enumerate(slots) if kind[0] == "r"}

    # contacts: rails tie straight down or up, signal contacts get an li pad
    grid_contacts = {}
    fixed = []
    for kind, strip in (("n", n), ("p", p)):
        for index, contacts in enumerate(strip.contacts):
            for placed in contacts:
                if placed.net in RAILS:
                    before = len(cell.shapes["locali"])
                    frame.tie(cell, rules, template, placed.rect)
                    fixed += [(placed.net, "locali", r) for r in cell.shapes["locali"][before:]]
                else:
                    pad = placed.rect.grown(0, enclose, 0, enclose)
                    cell.add("locali", pad)
                    fixed.append((placed.net, "locali", pad))
                    grid_contacts[(kind, region_slot[index])] = (placed.net, placed.rect)

    grid = wiring.Grid(rules, slots, {j: ((r.x0 + r.x1) // 2, gates[j]) for j, r in enumerate(columns)},
                       found, pc_levels, grid_contacts)
    for net, layer, rect in fixed:
        grid.add_fixed(net, wiring.LI, rect)
    for strip in (n, p):
        for contacts in strip.contacts:
            for placed in contacts:
                grid.add_fixed(placed.net, wiring.DIFFC, placed.rect)
    for j, rect in enumerate(columns):
        grid.add_fixed(gates[j], wiring.POLY, Rect(rect.x0, n_edge - rules["poly.8"], rect.x1, p_edge + rules["poly.8"]))
    grid.build(costs)

    # terminals
    terminals = {}
    for (kind, i), (net, rect) in grid_contacts.items():
        terminals.setdefault(net, []).append((kind, i))
    for j, gate in enumerate(gates):
        terminals.setdefault(gate, []).append(("c", j))
    nets = [wiring.Net(net, terms, pin=net in pins) for net, terms in sorted(terminals.items())]
    wiring.route(grid, nets, rounds=rounds, access=_access)

    # shapes of every net, with notches inside one net filled
    for net in nets:
        drawn = {}
        for key in sorted(net.resources, key=str):
            for layer, rect in grid.resources[key].shapes:
                drawn.setdefault(LAYERS[layer], []).append(rect)
        own = [rect for owner, layer, rect in fixed if owner == net.name]
        for layer in ("locali", "metal1", "poly", "polycont", "viali"):
            for rect in drawn.get(layer, []):
                cell.add(layer, rect)
        li = drawn.get("locali", []) + own
        cell_poly = [Rect(r.x0, n_edge - rules["poly.8"], r.x1, p_edge + rules["poly.8"])
                     for j, r in enumerate(columns) if gates[j] == net.name]
        for layer, rects, rule in (("locali", li, "li.3"), ("metal1", drawn.get("metal1", []), "met1.2"),
                                   ("poly", drawn.get("poly", []) + cell_poly, "poly.2")):
            for rect in fill_notches(rects, rules[rule]):
                cell.add(layer, rect)

    # ports on li at the most open node of each pin net
    for net in nets:
        spot = _label_spot(grid, net)
        if spot is None:
            continue
        rect = wiring.box(*spot, CUT, CUT)
        if net.name in pins:
            frame.port(cell, net.name, "locali", rect, pins[net.name])
        elif net.name == "ZN":
            cell.label("ZN", "locali", rect)

    # nitride poly cut over every poly contact
    cuts = cell.shapes.get("polycont", [])
    if cuts:
        grow = rules["licon.15"]
        cell.add("npc", Rect(min(r.x0 for r in cuts) - grow, min(r.y0 for r in cuts) - grow,
                             max(r.x1 for r in cuts) + grow, max(r.y1 for r in cuts) + grow))
    cell.routing = {"grid": grid, "nets": nets, "levels": found, "slots": slots}
    return cell


def _li_nodes(grid, net):
    for key in sorted(net.resources, key=str):
        if key[0] == wiring.LI and len(key) == 3:
            yield key


def _access(grid, nets, users):
    # a pin needs one li node where a block's router can drop an mcon with no
    # other net's met1 or mcon too near
    found = set()
    for net in nets:
        if not net.pin:
            continue
        blocking = set()
        for _, i, k in _li_nodes(grid, net):
            via = ("via", i, k)
            if via not in grid.resources:
                continue
            near = {other for other in grid.conflicts[via]
                    if any(layer in (wiring.M1, wiring.MCON) for layer, _ in grid.resources[other].shapes)}
            held = {other for other in near if users.get(other, set()) - {net.name}}
            if not held:
                blocking = set()
                break
            blocking |= held
        found |= blocking
    return found


def _label_spot(grid, net):
    spots = []
    for _, i, k in _li_nodes(grid, net):
        via = ("via", i, k)
        crowd = len(grid.conflicts.get(via, ()))
        spots.append((crowd, k, i))
    if not spots:
        return None
    _, k, i = min(spots)
    return grid.slots[i][0], grid.levels[k]
