import pytest
from conftest import Pieces

from zunal import channel, layout
from zunal import rules as rule_table
from zunal.channel import LI, M1, Channel, Net, RoutingError, Terminal, route

LAYERS = {channel.LI: "locali", channel.M1: "metal1"}
CELLS = {name: layout.build(name) for name in ("th23_1", "th34w2_1")}


def connected(net, channel):
    # li and met1 meet at vias; li nodes on one gate column, or on columns joined
    # by a poly bridge, meet through the poly
    root = {}

    def find(x):
        while root.get(x, x) != x:
            x = root[x]
        return x

    for x, y in sorted(net.bridges):
        other = min(c for c in channel.beside(x) if c > x)
        root[find(other)] = find(x)
    nodes = set(net.nodes)
    seen = set()
    todo = [min(nodes)]
    while todo:
        layer, x, y = todo.pop()
        if (layer, x, y) in seen:
            continue
        seen.add((layer, x, y))
        steps = [(layer, x + dx, y + dy) for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1))]
        if (x, y) in net.vias:
            steps.append((M1 if layer == LI else LI, x, y))
        if layer == LI and (x, y) in net.contacts:
            steps += [(LI, cx, k) for cx, k in net.contacts if find(cx) == find(x)]
        todo += [step for step in steps if step in nodes]
    entries = {(LI, t.x, 0) for t in net.terminals if t.kind == "n"}
    entries |= {(LI, t.x, channel.top) for t in net.terminals if t.kind == "p"}
    columns = {t.x for t in net.terminals if t.kind == "gate"}
    touched = {find(x) for x, y in net.contacts}
    return seen == nodes and entries <= nodes and all(find(x) in touched for x in columns)


def crossing(layers=(LI, M1)):
    channel = Channel(5, 3, (1,), layers=layers)
    nets = [Net("a", [Terminal("n", 0), Terminal("p", 4)]), Net("b", [Terminal("n", 4), Terminal("p", 0)])]
    return channel, nets


def test_two_terminals_on_an_empty_grid_route_in_li():
    channel = Channel(5, 5, (1, 2, 3))
    net = Net("a", [Terminal("n", 0), Terminal("p", 4)])
    route(channel, [net])
    assert {layer for layer, x, y in net.nodes} == {LI}
    assert net.vias == set()
    assert len(net.nodes) == 9
    assert connected(net, channel)


def test_crossing_nets_take_met1():
    channel, nets = crossing()
    route(channel, nets)
    assert sum(1 for net in nets if any(layer == M1 for layer, x, y in net.nodes)) == 1
    for net in nets:
        assert connected(net, channel)
    li = [{(x, y) for layer, x, y in net.nodes if layer == LI} for net in nets]
    assert not any((x + dx, y) in li[1] for x, y in li[0] for dx in (-1, 0, 1))


def test_crossing_nets_without_met1_fail():
    channel, nets = crossing(layers=(LI,))
    with pytest.raises(RoutingError, match="still clash after 60 negotiated rounds"):
        route(channel, nets)


def test_two_runs_give_the_same_routes():
    results = []
    for run in range(2):
        channel = Channel(11, 5, (1, 2, 3))
        nets = [
            Net("a", [Terminal("n", 0), Terminal("p", 10)]),
            Net("b", [Terminal("n", 10), Terminal("p", 0)]),
            Net("g", [Terminal("gate", 1), Terminal("gate", 9)]),
            Net("h", [Terminal("n", 4), Terminal("p", 6)]),
        ]
        route(channel, nets)
        assert all(connected(net, channel) for net in nets)
        results.append([(net.name, sorted(net.nodes), sorted(net.vias), sorted(net.contacts)) for net in nets])
    assert results[0] == results[1]


@pytest.mark.parametrize("reverse", [False, True])
def test_lone_gate_takes_one_contact_off_another_net(reverse):
    channel = Channel(5, 3, (0, 1, 2))
    gate = Net("g", [Terminal("gate", 2)])
    nets = [gate, Net("h", [Terminal("n", 1), Terminal("n", 3)])]
    route(channel, nets[::-1] if reverse else nets)
    (x, level), = gate.contacts
    assert gate.nodes == {(LI, x, level)}
    other = nets[1].nodes
    assert not any((LI, x + dx, level) in other for dx in (-1, 0, 1))


def test_lone_gate_keeps_to_its_levels():
    channel = Channel(5, 3, (0, 1, 2))
    gate = Net("g", [Terminal("gate", 2, levels=(2,))])
    route(channel, [gate])
    assert gate.contacts == {(2, 2)}


def walled():
    # li cut at the middle level
    channel = Channel(3, 5, (1, 2, 3), layers=(LI,))
    channel.blocked |= {(LI, x, 2) for x in range(3)}
    return channel


def test_net_passes_through_its_own_gate_column():
    channel = walled()
    net = Net("a", [Terminal("n", 0), Terminal("p", 2), Terminal("gate", 1)])
    route(channel, [net])
    assert net.contacts == {(1, 1), (1, 3)}
    assert not any(y == 2 for layer, x, y in net.nodes)
    assert connected(net, channel)


def test_net_cannot_pass_through_another_nets_gate_column():
    channel = walled()
    nets = [Net("a", [Terminal("n", 0), Terminal("p", 2)]), Net("g", [Terminal("gate", 1)])]
    with pytest.raises(RoutingError, match="net a cannot reach all its terminals"):
        route(channel, nets)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_routing_net_is_one_piece_of_its_own(name):
    cell = CELLS[name]
    pieces = Pieces(cell)
    xs, levels = cell.routing["xs"], cell.routing["levels"]
    found = {}
    for net in cell.routing["nets"]:
        points = [(LAYERS[layer], xs[i], levels[k]) for layer, i, k in net.nodes]
        points += [("poly", xs[i], levels[k]) for i, k in net.contacts]
        points += [("poly", xs[t.x], levels[0]) for t in net.terminals if t.kind == "gate"]
        found[net.name] = {pieces.piece(*point) for point in points}
    for rail in ("VGND", "VPWR"):
        label = next(label for label in cell.labels if label.text == rail)
        found[rail] = {pieces.piece("metal1", label.rect.x0, label.rect.y0)}
    assert set(found) == {net.name for net in cell.routing["nets"]} | {"VGND", "VPWR"}
    assert all(len(piece) == 1 for piece in found.values())
    assert len(set.union(*found.values())) == len(found)


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_pin_has_a_node_clear_of_other_met1(name):
    cell = CELLS[name]
    nets = cell.routing["nets"]
    met1 = {(i, k): net.name for net in nets for layer, i, k in net.nodes if layer == channel.M1}
    for net in nets:
        if not any(label.text == net.name and label.is_port for label in cell.labels):
            continue
        clear = [(i, k) for layer, i, k in net.nodes if layer == channel.LI
                 and all(met1.get((i + di, k + dk), net.name) == net.name for di in (-1, 0, 1) for dk in (-1, 0, 1))]
        assert clear, net.name


@pytest.mark.parametrize("short", ["n", "p"])
def test_rows_of_different_length_fail(short):
    gates = ["A", "B"]
    full = ["VGND", "s", "Z"]
    with pytest.raises(channel.GeometryError, match="each row needs one region more"):
        channel.start("case", 4, rule_table.load(), layout.load_template(), gates,
                      full[:-1] if short == "n" else full, full[:-1] if short == "p" else full)
