import pytest
from conftest import Pieces

from zunal import grid, layout, wiring
from zunal import rules as rule_table
from zunal.geometry import GeometryError, boolean, um

RULES = rule_table.load()
TEMPLATE = layout.load_template()
TH22N = layout.source("th22n_1")
PINS = {"A": "input", "B": "input", "RST": "input", "Z": "output"}


def th22n(sites=9, n_row=None, p_row=None):
    n_row = TH22N.row(TH22N.N_NETS) if n_row is None else n_row
    p_row = TH22N.row(TH22N.P_NETS) if p_row is None else p_row
    return grid.compose("th22n_1", sites, RULES, TEMPLATE, TH22N.GATES, n_row, p_row, PINS)


# cells drawn by this composer, whose routing holds the wiring grid
@pytest.fixture(scope="module", params=["th22n_1"])
def composed(request):
    return layout.build(request.param)


def test_each_net_is_one_piece_of_its_own(composed):
    cell = composed
    pieces = Pieces(cell)
    grid = cell.routing["grid"]
    found = {}
    for (kind, i), (net, rect) in grid.contacts.items():
        found.setdefault(net, set()).add(pieces.piece("locali", (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2))
    for j, (x, net) in grid.columns.items():
        found.setdefault(net, set()).add(pieces.piece("poly", x, grid.levels[0]))
    for rail in ("VGND", "VPWR"):
        label = next(label for label in cell.labels if label.text == rail)
        found[rail] = {pieces.piece("metal1", label.rect.x0, label.rect.y0)}
    assert all(len(piece) == 1 for piece in found.values()), found
    assert len(set.union(*found.values())) == len(found)


def test_every_pin_has_a_spot_for_an_mcon_clear_of_other_met1(composed):
    cell = composed
    grid = cell.routing["grid"]
    held = {key: net.name for net in cell.routing["nets"] for key in net.resources}
    for net in cell.routing["nets"]:
        if not net.pin:
            continue
        spots = [key for key in net.resources if key[0] == wiring.LI and len(key) == 3]
        clear = [key for key in spots if ("via",) + key[1:] in grid.resources
                 and not any(held.get(other, net.name) != net.name for other in grid.conflicts[("via",) + key[1:]]
                             if any(layer in (wiring.M1, wiring.MCON) for layer, _ in grid.resources[other].shapes))]
        assert clear, net.name


@pytest.mark.parametrize("short", ["n", "p"])
def test_rows_of_different_length_fail(short):
    n_row, p_row = TH22N.row(TH22N.N_NETS), TH22N.row(TH22N.P_NETS)
    with pytest.raises(GeometryError, match="each row needs one region more"):
        th22n(n_row=n_row[:-1] if short == "n" else n_row, p_row=p_row[:-1] if short == "p" else p_row)


def test_diffusion_past_the_cell_fails():
    with pytest.raises(GeometryError, match="th22n_1: diffusion ends at .* past 3545"):
        th22n(sites=8)


def test_levels_clear_both_ties_and_hold_poly_contacts_between():
    found, contacts = grid.levels(RULES, 235, 2485, 420, 420)
    assert found == [660, 1000, 1340, 1680, 2020]
    assert contacts == (1, 2, 3)
    cut = RULES["licon.1"]
    assert found[-1] + wiring.HALF + RULES["li.3"] == 2485 - RULES["licon.5a"] - cut
    assert found[contacts[0]] - cut // 2 >= 235 + 420 + RULES["licon.14"]
    assert found[contacts[-1]] + cut // 2 <= 2485 - 420 - RULES["licon.9"] - RULES["psd.5a"]


def test_wider_devices_leave_fewer_poly_contact_levels():
    _, contacts = grid.levels(RULES, 235, 2485, 420, 650)
    assert contacts == (1, 2)


def test_contacts_of_one_region_out_of_line_fail():
    p_row = TH22N.row(TH22N.P_NETS)
    p_row[5] = p_row[5].__class__(p_row[5].net, True, p_row[5].length, "left")
    with pytest.raises(GeometryError, match="the n and p contacts of region 5 are not in one column"):
        th22n(p_row=p_row)
