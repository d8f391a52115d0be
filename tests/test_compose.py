import dataclasses
from pathlib import Path

import pytest
from conftest import Pieces

from zunal import compose, layout
from zunal import rules as rule_table
from zunal.geometry import GeometryError, boolean, um

RULES = rule_table.load()
TEMPLATE = layout.load_template()
CASES = Path(__file__).resolve().parent / "cases" / "compose"
COMPOSED = ["th22_1", "th22n_1"]


def case_plan(name, most, **options):
    return compose.plan(name, RULES, TEMPLATE, schematic=CASES / f"{name}.cdl", most=most, cache=None, **options)


@pytest.fixture(scope="module", params=layout.cell_names())
def cell(request):
    return layout.build(request.param)


@pytest.fixture(scope="module", params=COMPOSED)
def composed(request):
    return layout.build(request.param)


@pytest.fixture(scope="module")
def and2():
    return case_plan("and2_1", 5)


def test_labels_sit_on_their_layers(cell):
    pins = {label.text for label in cell.labels if label.is_port and label.use == "signal"}
    assert {label.text for label in cell.labels} == pins | {"ZN", "VGND", "VPWR", "VPB", "VNB"}
    for label in cell.labels:
        assert boolean([label.rect], cell.drawn(label.layer), "not") == [], label.text


# plans

@pytest.mark.parametrize("name", COMPOSED)
def test_plan_equals_its_fixture(name):
    fixture = Path(__file__).resolve().parent / "cases" / f"{name}.plan"
    assert layout.build(name).plan.text() == fixture.read_text()


@pytest.mark.parametrize("name", COMPOSED)
def test_committed_plan_is_that_of_the_current_inputs(name):
    source = layout.source(name)
    schematic = layout.schematic_path(name)
    n_devices, p_devices, pins = compose.devices(schematic, name)
    key = compose._cache_key(name, n_devices + p_devices, pins, RULES, TEMPLATE, source.ORDER, source.MOST_SITES,
                             compose.DETERMINISTIC_LIMIT)
    candidates = compose.ranked(compose.placements(name, n_devices, p_devices, pins, RULES, source.ORDER))
    stored = compose._load(schematic.with_suffix(".plan.json"), key, candidates)
    assert stored is not None
    assert stored.text() == layout.build(name).plan.text()


def test_committed_plan_is_kept_across_comments_and_dropped_for_new_devices(tmp_path):
    cdl = tmp_path / "buf_1.cdl"
    cdl.write_text((CASES / "buf_1.cdl").read_text())
    first = compose.plan("buf_1", RULES, TEMPLATE, schematic=cdl, most=4, cache=tmp_path / "build")
    stored = (tmp_path / "build" / "buf_1.json").read_text()
    (tmp_path / "buf_1.plan.json").write_text(stored.replace('"sites": 4', '"sites": 5'))
    assert compose.plan("buf_1", RULES, TEMPLATE, schematic=cdl, most=4, cache=tmp_path / "build").sites == 5
    cdl.write_text(cdl.read_text().replace("* two inverters", "* two inverters, changed"))
    assert compose.plan("buf_1", RULES, TEMPLATE, schematic=cdl, most=4, cache=tmp_path / "build").sites == 5
    cdl.write_text(cdl.read_text().replace("nfet_01v8 W=0.42", "nfet_01v8 W=0.45"))
    assert compose.plan("buf_1", RULES, TEMPLATE, schematic=cdl, most=4, cache=tmp_path / "build").sites == 4


def test_plan_infeasible_at_one_width_is_taken_at_the_next(and2):
    assert and2.placement.sites == 4
    assert (and2.sites, and2.tried) == (5, [4, 5])


def test_plan_is_refused_when_no_width_up_to_the_most_routes():
    with pytest.raises(compose.ComposeError, match=r"and2_1: no plan routes at any width from 4 to 4 sites; "
                                                   r"widths tried: 4 sites"):
        case_plan("and2_1", 4)


def test_solver_stopped_at_its_limit_fails_with_the_cell_and_widths():
    with pytest.raises(compose.ComposeError, match=r"and2_1: the plan at 5 sites .* undecided at the limit.*"
                                                   r"widths tried: 4 sites, 5 sites"):
        case_plan("and2_1", 5, limit=0.001)


def test_pins_carry_no_met1_and_have_an_access_point(and2):
    for net in ("A", "B", "Z"):
        assert not [key for key in and2.nets[net] if key[0] in ("m1", "m1h", "m1v", "mcon")]
        assert net in and2.access


def test_met1_near_an_access_point_is_refused(and2):
    plan = and2
    model = compose.Model("and2_1", RULES, TEMPLATE, plan.placement, plan.sites, plan.pins, plan.loop)
    model.build()
    net = "Z"
    s, k = plan.access[net]
    access = ("access", net, s, k)
    near = [(a, b, bound) for a, b, bound, any_net in model.conflicts()
            if access in (a, b) and ({a[0], b[0]} & {"m1", "m1h", "m1v", "mcon"})]
    assert near and any(bound is None for a, b, bound in near)


def study(sites, relax):
    return compose.study("and2_1", RULES, TEMPLATE, sites, relax, schematic=CASES / "and2_1.cdl")


def test_study_names_the_rule_that_fills_a_width():
    routes = ["and2_1 4 sites order A B ZN p strip high: routes", "and2_1 4 sites order A B ZN p strip low: routes"]
    assert study(4, None) == [line.replace("routes", "does not route") for line in routes]
    assert study(4, ("li.3", 0, 100)) == routes
    assert study(4, ("poly.2", 0, 100)) == [line.replace("routes", "does not route") for line in routes]


def test_study_keeps_the_rule_outside_its_window():
    assert study(4, ("li.3", 4, 100)) == ["and2_1 4 sites order A B ZN p strip high: does not route",
                                          "and2_1 4 sites order A B ZN p strip low: routes"]
    assert study(4, ("li.3", 0, 3)) == ["and2_1 4 sites order A B ZN p strip high: does not route",
                                        "and2_1 4 sites order A B ZN p strip low: does not route"]


def test_study_refuses_an_unknown_rule_and_a_garbled_window(capsys):
    with pytest.raises(compose.ComposeError, match="li.9 is not a rule of the composer"):
        study(4, ("li.9", 0, 100))
    assert compose.main(["th22_1", "--relax", "li.3", "--sites", "7", "--slots", "4"]) == 1
    assert compose.main(["th22_1", "--relax", "li.3", "--slots", "0:4"]) == 1
    assert "--relax needs --sites N and --slots FIRST:LAST" in capsys.readouterr().err


def test_narrower_placement_is_taken_in_either_order(monkeypatch):
    n_devices, p_devices, pins = compose.devices(CASES / "buf_1.cdl", "buf_1")
    (narrow,) = compose.placements("buf_1", n_devices, p_devices, pins, RULES)
    wide = dataclasses.replace(narrow, width=narrow.width + 100)
    for offered in ([narrow, wide], [wide, narrow]):
        monkeypatch.setattr(compose, "placements", lambda *args, offered=offered: offered)
        assert compose.plan("buf_1", RULES, TEMPLATE, schematic=CASES / "buf_1.cdl", most=4, cache=None).placement is narrow


def test_placements_rank_by_width_then_crossing():
    n_devices, p_devices, pins = compose.devices(layout.schematic_path("th22n_1"), "th22n_1")
    found = compose.placements("th22n_1", n_devices, p_devices, pins, RULES)
    assert [(p.sites, p.width) for p in found] == sorted((p.sites, p.width) for p in found)
    assert found[0].width == 2 * 135 + 7 * 150 + 2 * 280 + 5 * 270 + 210


def test_fixed_order_must_name_each_gate_once_a_pair():
    n_devices, p_devices, pins = compose.devices(layout.schematic_path("th22_1"), "th22_1")
    with pytest.raises(compose.ComposeError, match="column order ZN Z B A B does not name each gate"):
        compose.placements("th22_1", n_devices, p_devices, pins, RULES, ("ZN", "Z", "B", "A", "B"))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(compose.ComposeError, match="nokit_1: cannot read"):
        compose.plan("nokit_1", RULES, TEMPLATE, schematic=tmp_path / "nokit_1.cdl", most=4, cache=None)


def test_garbled_schematic_fails(tmp_path):
    path = tmp_path / "buf_1.cdl"
    path.write_text((CASES / "buf_1.cdl").read_text().replace("W=0.42 L=0.15\nMN2", "W=0.42\nMN2"))
    with pytest.raises(compose.ComposeError, match="buf_1: "):
        compose.plan("buf_1", RULES, TEMPLATE, schematic=path, most=4, cache=None)


def test_missing_cell_source_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="cell nokit_1 has no layout source"):
        layout.build("nokit_1", cell_dir=tmp_path)


def test_garbled_cell_source_fails(tmp_path):
    folder = tmp_path / "buf_1"
    folder.mkdir()
    (folder / "buf_1.cdl").write_text((CASES / "buf_1.cdl").read_text())
    (folder / "buf_1.py").write_text("from zunal import compose\n\nORDER = (\n")
    with pytest.raises(SyntaxError):
        layout.build("buf_1", cell_dir=tmp_path)


def test_cache_returns_the_plan_it_stored(tmp_path):
    first = compose.plan("buf_1", RULES, TEMPLATE, schematic=CASES / "buf_1.cdl", most=4, cache=tmp_path)
    second = compose.plan("buf_1", RULES, TEMPLATE, schematic=CASES / "buf_1.cdl", most=4, cache=tmp_path)
    assert first.text() == second.text()
    stored = tmp_path / "buf_1.json"
    stored.write_text(stored.read_text().replace('"key": "', '"key": "stale'))
    third = compose.plan("buf_1", RULES, TEMPLATE, schematic=CASES / "buf_1.cdl", most=4, cache=tmp_path)
    assert third.text() == first.text()


# drawn cells

def test_each_net_is_one_piece_of_its_own(composed):
    cell = composed
    pieces = Pieces(cell)
    plan = cell.plan
    found = {}
    for label in cell.labels:
        layer = "metal1" if label.text in ("VGND", "VPWR") else label.layer
        if label.text in ("VPB", "VNB"):
            continue
        x, y = (label.rect.x0 + label.rect.x1) // 2, (label.rect.y0 + label.rect.y1) // 2
        found.setdefault(label.text, set()).add(pieces.piece(layer, x, y))
    for net, keys in plan.nets.items():
        for key in keys:
            if key[0] == "li":
                s, k = key[1:]
                found.setdefault(net, set()).add(pieces.piece("locali", plan.x[s], plan.levels[k]))
    assert all(len(piece) == 1 for piece in found.values()), found
    assert len(set.union(*found.values())) == len(found)


def test_width_is_the_plans_site_count(composed):
    assert composed.width == composed.plan.sites * um(TEMPLATE["site"]["width"])


def test_gates_sit_at_the_kits_pitch(composed):
    x = composed.plan.x
    placement = composed.plan.placement
    for r in range(1, len(placement.columns)):
        contact = placement.n_contact[r] or placement.p_contact[r]
        assert x[2 * r + 1] - x[2 * r - 1] >= (420 if contact else 360)


def test_no_gap_wider_than_its_contents_need(composed):
    plan = composed.plan
    model = compose.Model(plan.cell, RULES, TEMPLATE, plan.placement, plan.sites, plan.pins, plan.loop)
    model.build()
    held = {key: resource.owner for key, resource in model.resources.items() if resource.owner is not None}
    for net, keys in plan.nets.items():
        held.update((key, net) for key in keys)
    for net, node in plan.access.items():
        held[("access", net) + tuple(node)] = net
    assert compose.compact(model, model.conflicts(), held) == plan.x


def stepped_strip():
    return compose.compose("step_1", RULES, TEMPLATE, order=("A", "B", "C"), schematic=CASES / "step_1.cdl",
                           most=6)


def test_stepped_strip_equals_its_fixture():
    assert stepped_strip().plan.text() == (CASES / "step_1.plan").read_text()


def test_stepped_regions_keep_poly7_from_the_wider_gate_and_poly4_from_the_narrower():
    cell = stepped_strip()
    first, narrow, last = sorted(cell.shapes["scpmoshvt"])
    assert [gate.y1 - gate.y0 for gate in (first, narrow, last)] == [640, 420, 640]
    wide_parts = [rect for rect in cell.shapes["pdiff"] if rect.y1 - rect.y0 == 640]
    (right_of_first,) = [rect for rect in wide_parts if rect.x0 == first.x1]
    (left_of_last,) = [rect for rect in wide_parts if rect.x1 == last.x0]
    assert right_of_first.x1 - first.x1 == last.x0 - left_of_last.x0 == RULES["poly.7"]
    assert narrow.x0 - right_of_first.x1 >= RULES["poly.4"]
    assert left_of_last.x0 - narrow.x1 >= RULES["poly.4"]


def test_stepped_region_contact_sits_in_the_narrow_part():
    cell = stepped_strip()
    narrow_top = 2485 - 420
    inner = [cut for cut in cell.shapes["pdiffc"] if 600 < cut.x0 < 1700]
    assert inner and all(cut.y0 - RULES["licon.5a"] >= narrow_top for cut in inner)


def test_poly_contacts_keep_clear_of_the_wide_part_of_a_step():
    cell = stepped_strip()
    clearance = RULES["psd.5a"] + RULES["licon.9"]
    for cut in cell.shapes["polycont"]:
        for diff in cell.shapes["pdiff"]:
            gap_x = max(diff.x0 - cut.x1, cut.x0 - diff.x1, 0)
            gap_y = max(diff.y0 - cut.y1, cut.y0 - diff.y1, 0)
            assert gap_x * gap_x + gap_y * gap_y >= clearance * clearance, (cut, diff)


def test_poly_contact_levels_take_the_widest_diffusion_within_reach():
    n_devices, p_devices, pins = compose.devices(CASES / "buf_1.cdl", "buf_1")
    (uniform,) = compose.placements("buf_1", n_devices, p_devices, pins, RULES)
    p_devices = [dataclasses.replace(device, width=0.64) if device.name == "MP1" else device for device in p_devices]
    (placement,) = compose.placements("buf_1", n_devices, p_devices, pins, RULES)
    wide = [j for j, column in enumerate(placement.columns) if column.p_width == 640]
    narrow = [j for j, column in enumerate(placement.columns) if column.p_width == 420]
    for loop in (True, False):
        section = compose.Section(RULES, TEMPLATE, placement, loop)
        levels = section.pc_levels_of(narrow[0])
        assert levels == section.pc_levels_of(wide[0])
        highest = compose.Section(RULES, TEMPLATE, uniform, loop)
        assert max(section.levels[k] for k in levels) < max(highest.levels[k] for k in highest.pc_levels_of(0))


def test_poly_contacts_keep_clear_of_both_rows():
    n_devices, p_devices, pins = compose.devices(CASES / "buf_1.cdl", "buf_1")
    (placement,) = compose.placements("buf_1", n_devices, p_devices, pins, RULES)
    for loop in (True, False):
        section = compose.Section(RULES, TEMPLATE, placement, loop)
        cut = RULES["licon.1"]
        levels = section.pc_levels_of(0)
        low = section.levels[levels[0]] - cut // 2
        high = section.levels[levels[-1]] + cut // 2
        n_top = section.n_edge + 420
        p_bottom = section.p_top - 420
        assert low - n_top >= RULES["licon.14"]
        assert low - RULES["licon.15"] - n_top >= RULES["npc.4"]
        assert p_bottom - high >= RULES["licon.9"] + RULES["psd.5a"]


def test_stepped_region_is_as_long_as_poly7_and_poly4():
    pitch = compose.Pitch(RULES)
    assert pitch.region(False, True, True) == pitch.region(False, False, True) == 325
    assert pitch.region(False, True) == 270 and pitch.region(False, False) == 210
