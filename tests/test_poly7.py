from pathlib import Path

import gdstk
import pytest

from zunal import poly7
from zunal.gds import GDS

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "gds"
LIBRARY = ("th22_1", "th22n_1", "th23_1", "th34w2_1")
NAME = "probe"
WIDE = 0.64
NARROW = 0.42
LENGTH = 0.15
ENDCAP = 0.13


def rectangle(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=GDS[layer][0], datatype=GDS[layer][1])


def write(directory, diffusion, columns, hvtp=True, psdm=True, name=NAME):
    library = gdstk.Library("zunal", unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    xs = [x for x0, _, x1, _ in diffusion for x in (x0, x1)]
    ys = [y for _, y0, _, y1 in diffusion for y in (y0, y1)]
    box = (min(xs) - 0.2, min(ys) - 0.3, max(xs) + 0.2, max(ys) + 0.3)
    for x0, y0, x1, y1 in diffusion:
        cell.add(rectangle("diff", x0, y0, x1, y1))
    for x, width in columns:
        cell.add(rectangle("poly", x, -ENDCAP, x + LENGTH, width + ENDCAP))
    if psdm:
        cell.add(rectangle("psdm", *box))
    if hvtp:
        cell.add(rectangle("hvtp", *box))
    path = Path(directory) / f"{name}.gds"
    library.write_gds(path)
    return path


def stepped(directory, step):
    # a wide gate, a step on the channel side and a narrow gate past it
    gate = 0.30
    narrow = round(gate + LENGTH + step + 0.075, 3)
    end = round(narrow + LENGTH + 0.30, 3)
    write(directory, [(0, 0, gate + LENGTH + step, WIDE), (0, 0, end, NARROW)],
          [(gate, WIDE), (narrow, NARROW)])


def run(directory, *cells):
    return poly7.main(["--gds", str(directory), *cells])


def measured(directory, name=NAME):
    lowest, short, dbu = poly7.check(name, directory, 250)
    assert dbu == pytest.approx(0.001)
    return lowest, short


# steps past a wide gate

@pytest.mark.parametrize("step, passes", [(0.245, False), (0.250, True)])
def test_step_from_wide_gate(tmp_path, capsys, step, passes):
    stepped(tmp_path, step)
    lowest, short = measured(tmp_path)
    assert lowest.length == round(step * 1000)
    assert lowest.side == "right"
    assert (lowest.gate.left, lowest.gate.right) == (300, 450)
    assert (lowest.low, lowest.high) == (420, 640)
    assert bool(short) != passes

    assert run(tmp_path, NAME) == (0 if passes else 1)
    output = capsys.readouterr().out
    assert f"poly7: {NAME}: least {step:.3f} um right of the gate at x 0.300 to 0.450" in output
    assert ("meets poly.7 (0.250 um)" if passes else "is below poly.7 (0.250 um)") in output


def test_short_step_missed_by_centre_line(tmp_path, capsys):
    write(tmp_path, [(0, 0, 0.55, WIDE), (0, 0, 1.50, 0.585)], [(0.30, WIDE)])
    lowest, short = measured(tmp_path)
    assert (lowest.length, lowest.side, lowest.low, lowest.high) == (100, "right", 585, 640)
    assert short == [lowest]

    # along the gate's centre line the diffusion runs on to the strip end
    pdiff, _ = poly7.gates(poly7.read(tmp_path / f"{NAME}.gds", NAME))
    assert poly7.intervals(poly7.vertical_edges(pdiff), 640) == [(0, 1500)]

    assert run(tmp_path, NAME) == 1
    assert "least 0.100 um right of the gate at x 0.300 to 0.450, y 0.000 to 0.640 um, " \
           "over y 0.585 to 0.640 um, is below poly.7" in capsys.readouterr().out


# the least of several gates

@pytest.mark.parametrize("margins", [(0.30, 0.27), (0.27, 0.30)], ids=["left-wider", "right-wider"])
def test_two_gates_report_least(tmp_path, margins):
    left, right = margins
    first = left
    second = round(first + LENGTH + 0.50, 3)
    end = round(second + LENGTH + right, 3)
    write(tmp_path, [(0, 0, end, NARROW)], [(first, NARROW), (second, NARROW)])
    lowest, short = measured(tmp_path)
    assert lowest.length == 270
    assert short == []
    if left < right:
        assert (lowest.side, lowest.gate.left) == ("left", round(first * 1000))
    else:
        assert (lowest.side, lowest.gate.left) == ("right", round(second * 1000))


def test_two_cells_one_short_fails(tmp_path, capsys):
    write(tmp_path, [(0, 0, 0.75, NARROW)], [(0.30, NARROW)], name="good")
    write(tmp_path, [(0, 0, 0.69, NARROW)], [(0.30, NARROW)], name="short")
    assert run(tmp_path, "good", "short") == 1
    output = capsys.readouterr().out
    assert "poly7: good: least 0.300 um" in output
    assert "poly7: short: least 0.240 um" in output


def test_second_gate_does_not_end_diffusion(tmp_path):
    # the open region between the gates is shorter than poly.7
    write(tmp_path, [(0, 0, 1.16, NARROW)], [(0.30, NARROW), (0.66, NARROW)])
    lowest, short = measured(tmp_path)
    assert lowest.length == 300
    assert short == []


def test_poly_over_strip_end_fails(tmp_path):
    write(tmp_path, [(0, 0, 0.40, NARROW)], [(0.30, NARROW)])
    lowest, short = measured(tmp_path)
    assert (lowest.length, lowest.side) == (0, "right")
    assert short == [lowest]


# inputs that cannot be measured

def test_missing_gds_fails(tmp_path, capsys):
    write(tmp_path, [(0, 0, 0.75, NARROW)], [(0.30, NARROW)])
    assert run(tmp_path, NAME, "absent") == 1
    assert f"poly7: absent: {tmp_path / 'absent.gds'} does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["noise", "truncated", "empty"])
def test_unreadable_gds_fails(tmp_path, capsys, garble):
    path = write(tmp_path, [(0, 0, 0.75, NARROW)], [(0.30, NARROW)])
    data = path.read_bytes()
    path.write_bytes({"noise": b"not a stream file\n" * 20, "truncated": data[: len(data) // 2], "empty": b""}[garble])
    assert run(tmp_path, NAME) == 1
    assert f"poly7: {NAME}: cannot read" in capsys.readouterr().err


def test_other_top_cell_fails(tmp_path, capsys):
    write(tmp_path, [(0, 0, 0.75, NARROW)], [(0.30, NARROW)], name="other")
    (tmp_path / "other.gds").rename(tmp_path / f"{NAME}.gds")
    assert run(tmp_path, NAME) == 1
    assert "has top cells ['other']" in capsys.readouterr().err


@pytest.mark.parametrize("hvtp, psdm", [(False, True), (True, False)], ids=["no-hvtp", "no-psdm"])
def test_cell_without_hvt_gate_fails(tmp_path, capsys, hvtp, psdm):
    write(tmp_path, [(0, 0, 0.75, NARROW)], [(0.30, NARROW)], hvtp=hvtp, psdm=psdm)
    assert run(tmp_path, NAME) == 1
    assert f"poly7: {NAME}: holds no hvt pfet gate" in capsys.readouterr().err


def test_gate_along_x_fails(tmp_path, capsys):
    library = gdstk.Library("zunal", unit=1e-6, precision=1e-9)
    cell = library.new_cell(NAME)
    cell.add(rectangle("diff", 0, 0, 0.75, NARROW))
    cell.add(rectangle("poly", 0.30, -ENDCAP, 0.45, 0.20))
    cell.add(rectangle("psdm", -0.2, -0.3, 0.95, 0.72))
    cell.add(rectangle("hvtp", -0.2, -0.3, 0.95, 0.72))
    library.write_gds(tmp_path / f"{NAME}.gds")
    assert run(tmp_path, NAME) == 1
    assert "measures vertical gates only" in capsys.readouterr().err


def test_missing_rule_table_fails(tmp_path, capsys):
    write(tmp_path, [(0, 0, 0.75, NARROW)], [(0.30, NARROW)])
    assert poly7.main(["--gds", str(tmp_path), "--rules", str(tmp_path / "absent.toml"), NAME]) == 1
    assert "cannot read rule table" in capsys.readouterr().err


# the library's built cells

def test_built_cells_pass(capsys):
    assert run(BUILT, *LIBRARY) == 0
    output = capsys.readouterr().out
    for name in LIBRARY:
        assert f"poly7: {name}: least " in output
