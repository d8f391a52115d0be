import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zunal import lef
from zunal.geometry import Cell, Rect
from zunal.lef import LefError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "templates" / "sky130_fd_sc_hd.toml"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

WIDTH = 1380
HEIGHT = 2720

A_LEFT = Rect(300, 1000, 620, 1500)
A_RIGHT = Rect(1150, 1000, 1320, 1500)
Z_WIRE = Rect(860, 300, 1030, 2300)
ZN_WIRE = Rect(1150, 600, 1320, 900)
STRAP = Rect(380, 1280, 1320, 1490)


def template_table(tmp_path, text):
    path = tmp_path / "template.toml"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def template():
    return lef.read_template(TEMPLATE)


def inverter(name="lef_inv", b_label=None, a_label=A_LEFT.grown(-50), pwell=True):
    cell = Cell(name, WIDTH, HEIGHT)

    # rails
    cell.rect("metal1", 0, -240, WIDTH, 240)
    cell.rect("metal1", 0, 2480, WIDTH, 2960)
    cell.rect("locali", 0, -85, WIDTH, 85)
    cell.rect("locali", 0, 2635, WIDTH, 2805)
    cell.rect("viali", 200, -85, 370, 85)
    cell.rect("viali", 200, 2635, 370, 2805)

    # wells
    cell.rect("nwell", -190, 1305, WIDTH + 190, 2910)
    if pwell:
        cell.rect("pwell", 0, 0, WIDTH, 1015)

    # transistors
    cell.rect("ndiff", 300, 300, 1100, 720)
    cell.rect("pdiff", 300, 1600, 1100, 2230)
    cell.rect("poly", 640, 170, 790, 2360)
    cell.rect("scnmos", 640, 300, 790, 720)
    cell.rect("scpmoshvt", 640, 1600, 790, 2230)

    # sources to the rails
    cell.rect("ndiffc", 400, 420, 570, 590)
    cell.rect("locali", 400, 0, 570, 600)
    cell.rect("pdiffc", 400, 1830, 570, 2000)
    cell.rect("locali", 400, 1800, 570, 2720)

    # output
    cell.rect("ndiffc", 860, 420, 1030, 590)
    cell.rect("pdiffc", 860, 1830, 1030, 2000)
    cell.add("locali", Z_WIRE)

    # input in two li1 pieces joined by a met1 strap
    cell.rect("poly", 400, 1000, 790, 1250)
    cell.rect("polycont", 450, 1040, 620, 1210)
    cell.add("locali", A_LEFT)
    cell.add("locali", A_RIGHT)
    cell.rect("viali", 400, 1300, 570, 1470)
    cell.rect("viali", 1150, 1300, 1320, 1470)
    cell.add("metal1", STRAP)

    # inner net
    cell.add("locali", ZN_WIRE)
    cell.label("ZN", "locali", ZN_WIRE.grown(-50))

    cell.label("A", "locali", a_label, 0, "input", "signal")
    cell.label("Z", "locali", Rect(880, 1100, 1010, 1200), 1, "output", "signal")
    cell.label("VGND", "metal1", Rect(600, -100, 700, 100), 2, "inout", "ground")
    cell.label("VNB", "pwell", Rect(100, 100, 200, 200), 3, "inout", "ground")
    cell.label("VPB", "nwell", Rect(100, 2000, 200, 2100), 4, "inout", "power")
    cell.label("VPWR", "metal1", Rect(600, 2620, 700, 2820), 5, "inout", "power")
    if b_label is not None:
        cell.label("B", "locali", b_label, 6, "input", "signal")
    return cell


def by_name(pins):
    return {pin.name: pin for pin in pins}


# pins and obstructions

def test_pins_collect_their_whole_net(template):
    pins, _ = lef.collect(inverter(), template)
    pins = by_name(pins)

    assert list(pins) == ["A", "VGND", "VNB", "VPB", "VPWR", "Z"]
    assert pins["A"].shapes == {"li1": [A_LEFT, A_RIGHT]}
    assert pins["Z"].shapes == {"li1": [Z_WIRE]}
    assert pins["VGND"].shapes == {"met1": [Rect(0, -240, WIDTH, 240)]}
    assert pins["VPWR"].shapes == {"met1": [Rect(0, 2480, WIDTH, 2960)]}
    assert pins["VPB"].shapes == {"nwell": [Rect(-190, 1305, WIDTH + 190, 2910)]}
    assert pins["VNB"].shapes == {"pwell": [Rect(0, 0, WIDTH, 1015)]}
    assert [pin.name for pin in pins.values() if pin.abutment] == ["VGND", "VPWR"]


def test_obstructions_hold_the_rest(template):
    _, obstructions = lef.collect(inverter(), template)

    assert obstructions == {
        "li1": [
            Rect(0, -85, WIDTH, 85),
            Rect(400, 85, 570, 600),
            ZN_WIRE,
            Rect(400, 1800, 570, 2635),
            Rect(0, 2635, WIDTH, 2805),
        ],
        "met1": [STRAP],
    }


def test_edge_contact_joins_and_corner_contact_does_not(template):
    cell = inverter()
    edge = Rect(1320, 1400, 1380, 1500)
    corner = Rect(1030, 2300, 1100, 2400)
    cell.add("locali", edge)
    cell.add("locali", corner)
    pins, obstructions = lef.collect(cell, template)
    pins = by_name(pins)

    assert pins["A"].shapes["li1"] == [A_LEFT, Rect(1150, 1000, 1320, 1400), Rect(1150, 1400, 1380, 1500)]
    assert pins["Z"].shapes["li1"] == [Z_WIRE]
    assert corner in obstructions["li1"]


def test_net_joined_through_poly(template):
    cell = inverter()
    second = Rect(100, 400, 270, 930)
    cell.rect("poly", 90, 760, 640, 930)
    cell.rect("polycont", 100, 760, 270, 930)
    cell.add("locali", second)
    pins, obstructions = lef.collect(cell, template)

    assert by_name(pins)["A"].shapes["li1"] == [second, A_LEFT, A_RIGHT]
    assert second not in obstructions["li1"]


# antenna areas

def test_antenna_areas_against_hand_count(template):
    pins = by_name(lef.collect(inverter(), template)[0])

    # gates 150 x 420 and 150 x 630, drains 310 x 420 and 310 x 630
    assert pins["A"].gate_area == 150 * 420 + 150 * 630
    assert pins["Z"].diff_area == 310 * 420 + 310 * 630
    assert pins["A"].diff_area == 0
    assert pins["Z"].gate_area == 0

    text = lef.document(inverter(), template)
    assert "ANTENNAGATEAREA 0.157500 ;" in text
    assert "ANTENNADIFFAREA 0.325500 ;" in text
    assert text.count("ANTENNA") == 2


# text

def test_document_form(template):
    text = lef.document(inverter(), template)
    lines = text.splitlines()

    assert lines[0] == "# Generated by zunal/lef.py from the layout of lef_inv. Do not edit."
    assert lines[1] == "VERSION 5.7 ;"
    assert "  DATABASE MICRONS 1000 ;" in lines
    assert lines[-1] == "END LIBRARY"
    for statement in ("CLASS CORE ;", "FOREIGN lef_inv ;", "ORIGIN 0.000 0.000 ;", "SIZE 1.380 BY 2.720 ;",
                      "SYMMETRY X Y R90 ;", "SITE unithd ;"):
        assert f"  {statement}" in lines

    vgnd = text[text.index("  PIN VGND"):text.index("  END VGND")]
    assert "DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;" in vgnd
    assert "RECT 0.000 -0.240 1.380 0.240 ;" in vgnd
    vpb = text[text.index("  PIN VPB"):text.index("  END VPB")]
    assert "SHAPE" not in vpb
    assert "LAYER nwell ;\n        RECT -0.190 1.305 1.570 2.910 ;" in vpb

    obs = text[text.index("  OBS"):]
    assert "LAYER li1 ;" in obs and "LAYER met1 ;\n        RECT 0.380 1.280 1.320 1.490 ;" in obs
    for number in re.findall(r"RECT (.*) ;", text):
        assert all(re.fullmatch(r"-?\d+\.\d{3}", value) for value in number.split())


def test_document_is_deterministic(template):
    reordered = inverter()
    reordered.labels.reverse()
    for kind in reordered.shapes:
        reordered.shapes[kind].reverse()
    assert lef.document(reordered, template) == lef.document(inverter(), template)


def test_one_net_message_does_not_follow_label_order(template):
    cell = inverter(b_label=Rect(880, 1500, 1010, 1600))
    cell.labels.reverse()
    with pytest.raises(LefError, match=r"ports B and Z are on one net"):
        lef.collect(cell, template)


# failures

def test_label_off_its_shape_fails(template):
    with pytest.raises(LefError, match=r"label of port A at 0\.700 1\.100 0\.800 1\.200 does not sit on li1"):
        lef.collect(inverter(a_label=Rect(700, 1100, 800, 1200)), template)


def test_label_just_past_its_shape_fails(template):
    inside = Rect(300, 1000, 620, 1500)
    lef.collect(inverter(a_label=inside), template)
    with pytest.raises(LefError, match="label of port A at 0.295 1.000 0.620 1.500 does not sit on li1"):
        lef.collect(inverter(a_label=inside.grown(5, 0, 0, 0)), template)


def test_two_ports_on_one_net_fail(template):
    with pytest.raises(LefError, match=r"ports B and Z are on one net"):
        lef.collect(inverter(b_label=Rect(880, 1500, 1010, 1600)), template)


def test_two_ports_on_one_net_fail_through_met1(template):
    with pytest.raises(LefError, match=r"ports A and B are on one net"):
        lef.collect(inverter(b_label=A_RIGHT.grown(-20)), template)


def test_separate_port_passes(template):
    cell = inverter(b_label=Rect(120, 1600, 220, 1700))
    cell.rect("locali", 100, 1550, 240, 1750)
    assert by_name(lef.collect(cell, template)[0])["B"].shapes == {"li1": [Rect(100, 1550, 240, 1750)]}


def test_port_with_no_shapes_fails(template):
    with pytest.raises(LefError, match="port VNB has no shapes, the cell has no pwell"):
        lef.collect(inverter(pwell=False), template)


def test_port_on_a_layer_without_pin_fails(template):
    cell = inverter()
    cell.label("C", "poly", Rect(650, 1300, 780, 1400), 7, "input", "signal")
    with pytest.raises(LefError, match="port C is labelled on poly, which carries no LEF pin"):
        lef.collect(cell, template)


def test_labels_of_one_port_that_disagree_fail(template):
    cell = inverter()
    cell.label("A", "locali", A_RIGHT.grown(-20), 0, "output", "signal")
    with pytest.raises(LefError, match="labels of port A differ in direction or use"):
        lef.collect(cell, template)


def test_overlapping_types_fail(template):
    cell = inverter()
    cell.rect("pwell", 0, 1200, 200, 1400)
    with pytest.raises(LefError, match="nwell and pwell overlap"):
        lef.collect(cell, template)


def test_missing_template_fails(tmp_path):
    with pytest.raises(LefError, match="cannot read template .*nokit.toml"):
        lef.read_template(tmp_path / "nokit.toml")


def test_garbled_template_fails(tmp_path):
    with pytest.raises(LefError, match="is garbled"):
        lef.read_template(template_table(tmp_path, "[site\nname = 'unithd'\n"))


def test_template_without_site_fails(tmp_path):
    with pytest.raises(LefError, match="gives no site name"):
        lef.read_template(template_table(tmp_path, "[rails.met1.vgnd]\nbottom = -0.24\n"))


def test_template_without_rails_fails(tmp_path):
    with pytest.raises(LefError, match="gives no met1 rails"):
        lef.read_template(template_table(tmp_path, "[site]\nname = 'unithd'\n"))


def test_template_gives_site_and_rails(template):
    assert template.site == "unithd"
    assert template.rails == ("VGND", "VPWR")


# command line

def test_command_line_writes_one_file_per_cell(tmp_path, monkeypatch):
    monkeypatch.setattr(lef.layout, "build", lambda name, cell_dir=None, template=None: inverter(name))
    out = tmp_path / "lef"
    assert lef.main(["--out", str(out), "--template", str(TEMPLATE), "first_inv", "second_inv"]) == 0

    assert sorted(path.name for path in out.iterdir()) == ["first_inv.lef", "second_inv.lef"]
    first = (out / "first_inv.lef").read_text()
    assert first.startswith("# Generated by zunal/lef.py")
    assert "MACRO first_inv\n" in first and "END first_inv\n" in first


def test_command_line_fails_on_missing_template(tmp_path, capsys):
    assert lef.main(["--out", str(tmp_path), "--template", str(tmp_path / "nokit.toml"), "lef_inv"]) == 1
    assert "cannot read template" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.lef"))


def test_command_line_fails_on_unknown_cell(tmp_path, capsys):
    assert lef.main(["--out", str(tmp_path), "--template", str(TEMPLATE), "nocell"]) == 1
    assert "cell nocell has no layout source" in capsys.readouterr().err


def test_command_line_fails_with_no_cells(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lef.layout, "cell_names", lambda cell_dir=None: [])
    assert lef.main(["--out", str(tmp_path), "--template", str(TEMPLATE)]) == 1
    assert "no cells in" in capsys.readouterr().err


def test_module_runs(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "zunal.lef", "--out", str(tmp_path), "--template", str(tmp_path / "nokit.toml")],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 1
    assert "cannot read template" in result.stderr


# openroad

def read_in_openroad(tmp_path, lef_path, macro):
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert TECH_LEF.is_file(), f"{TECH_LEF} is missing"
    script = tmp_path / "read.tcl"
    script.write_text(
        f"read_lef {TECH_LEF}\n"
        f"read_lef {lef_path}\n"
        f"set master [[ord::get_db] findMaster {macro}]\n"
        'puts "master [$master getName] [$master getWidth] [$master getHeight] [llength [$master getMTerms]]"\n'
    )
    return subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(script)],
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
    )


def test_openroad_reads_the_lef(tmp_path, template):
    path = lef.write(inverter(), tmp_path, template)
    result = read_in_openroad(tmp_path, path, "lef_inv")
    output = result.stdout + result.stderr

    assert result.returncode == 0, output
    assert "master lef_inv 1380 2720 6" in output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output


def test_openroad_check_sees_a_broken_lef(tmp_path, template):
    path = lef.write(inverter(), tmp_path, template)
    path.write_text(path.read_text().replace("LAYER li1 ;", "LAYER nolayer ;", 1))
    result = read_in_openroad(tmp_path, path, "lef_inv")

    assert re.search(r"error", result.stdout + result.stderr, re.IGNORECASE)
