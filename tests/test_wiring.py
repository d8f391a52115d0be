import pytest

from zunal import rules as rule_table
from zunal.geometry import Rect
from zunal.wiring import DIFFC, LI, M1, MCON, PC, POLY, Grid, Net, WiringError, gap, route

RULES = rule_table.load()
LEVELS = [660, 1000, 1340, 1680, 2020]
COSTS = {"li": 1.0, "met1": 6.0, "via": 12.0, "pc": 3.0, "bridge": 2.0}


def grid(columns, width=9, pitch=215, contacts=(), fixed=()):
    slots = []
    for i in range(width):
        kind = ("c", i // 2) if i % 2 else ("r", i // 2)
        slots.append((300 + i * pitch, kind))
    contact_rects = {}
    for kind, i, net in contacts:
        x = slots[i][0]
        y = 445 if kind == "n" else 2105
        contact_rects[(kind, i)] = (net, Rect(x - 85, y, x + 85, y + 170))
    column_nets = {j: (slots[2 * j + 1][0], net) for j, net in columns.items()}
    built = Grid(RULES, slots, column_nets, LEVELS, (1, 2, 3), contact_rects)
    for net, layer, rect in fixed:
        built.add_fixed(net, layer, rect)
    for (kind, i), (net, rect) in contact_rects.items():
        built.add_fixed(net, DIFFC, rect)
    built.build(COSTS)
    return built


def layers(built, net):
    return {layer for key in net.resources for layer, _ in built.resources[key].shapes}


def test_gap_is_euclidean_between_corners():
    assert gap(Rect(0, 0, 10, 10), Rect(40, 50, 60, 60)) == 50
    assert gap(Rect(0, 0, 10, 10), Rect(10, 0, 20, 10)) == 0
    assert gap(Rect(0, 0, 10, 10), Rect(5, 5, 20, 20)) == 0


@pytest.mark.parametrize("distance, clash", [(RULES["li.3"], False), (RULES["li.3"] - 5, True)])
def test_li_closer_than_its_spacing_clashes(distance, clash):
    built = grid({})
    first = built.resources[(LI, 0, 2)]
    x = first.shapes[0][1].x1 + distance
    other = type(first)(("probe",), ((LI, Rect(x, 1255, x + 170, 1425)),))
    assert built._clash(first, other) is clash
    assert built._clash(other, first) is clash


def test_mcon_over_a_poly_contact_clashes_although_the_layers_differ():
    built = grid({1: "A"})
    assert ("pc", 1, 2, "h") in built.conflicts[("via", 3, 2)]
    assert ("via", 3, 2) in built.conflicts[("pc", 1, 2, "h")]


def test_resource_near_a_fixed_shape_belongs_to_its_net():
    tie = Rect(220, 275, 550, 445)
    built = grid({}, fixed=[("VGND", LI, tie)])
    assert built.owner[(LI, 0, 0)] == {"VGND"}
    assert built.usable((LI, 0, 0), "VGND")
    assert not built.usable((LI, 0, 0), "a")
    assert built.usable((LI, 0, 1), "a")


def test_mcon_may_not_sit_on_a_diffusion_contact():
    built = grid({}, contacts=[("n", 0, "a")])
    assert None in built.owner[("via", 0, 0)]
    assert not built.usable(("via", 0, 0), "a")


def test_two_contacts_route_in_li_alone():
    built = grid({}, contacts=[("n", 0, "a"), ("p", 8, "a")])
    net = Net("a", [("n", 0), ("p", 8)])
    route(built, [net])
    assert layers(built, net) == {LI}


def test_a_lone_gate_column_gets_one_poly_contact():
    built = grid({2: "A"})
    net = Net("A", [("c", 2)], pin=True)
    route(built, [net])
    contacts = [key for key in net.resources if key[0] == "pc"]
    assert len(contacts) == 1 and contacts[0][1] == 2
    assert {POLY, PC, LI} <= layers(built, net)


def test_neighbouring_columns_of_one_net_join_over_a_bridge():
    built = grid({1: "A", 2: "A"})
    net = Net("A", [("c", 1), ("c", 2)], pin=True)
    route(built, [net])
    joins = [key for key in net.resources if key[0] in ("bridge", "pcb")]
    assert joins


def test_crossing_nets_both_route_without_a_clash():
    built = grid({}, contacts=[("n", 0, "a"), ("p", 8, "a"), ("n", 8, "b"), ("p", 0, "b")])
    nets = [Net("a", [("n", 0), ("p", 8)]), Net("b", [("n", 8), ("p", 0)])]
    route(built, nets)
    for net in nets:
        for key in net.resources:
            others = built.conflicts[key] | {key}
            assert not others & next(other for other in nets if other is not net).resources


def test_a_terminal_that_cannot_be_reached_fails():
    wall = Rect(0, 0, 5000, 2720)
    built = grid({}, contacts=[("n", 0, "a"), ("p", 8, "a")], fixed=[("b", LI, wall), ("b", M1, wall)])
    with pytest.raises(WiringError, match="net a cannot reach all its terminals"):
        route(built, [Net("a", [("n", 0), ("p", 8)])])


def test_clashes_left_after_the_last_round_fail_and_name_the_nets():
    built = grid({}, width=3, contacts=[("n", 0, "a"), ("p", 2, "a"), ("n", 2, "b"), ("p", 0, "b")])
    with pytest.raises(WiringError, match="a with b"):
        route(built, [Net("a", [("n", 0), ("p", 2)]), Net("b", [("n", 2), ("p", 0)])], rounds=2)
