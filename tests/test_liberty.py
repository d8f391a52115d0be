import re

import pytest

from zunal import gates, layout, liberty
from zunal.gates import GATES, GateError, next_state, states
from zunal.liberty import LibertyError, build, evaluate_statetable, lef_size, read_statetable

WIDTHS = {"th22_1": 1.84, "th23_1": 2.76, "th34w2_1": 3.22, "th22n_1": 2.3, "th44_1": 2.76,
          "th33_1": 2.3, "th24comp_1": 3.22, "th22_2": 2.3, "th23_2": 3.22, "th22d_1": 2.3}


def lef(cell, size="{width} BY 2.720"):
    return (f"VERSION 5.7 ;\nMACRO {cell}\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n"
            f"  SIZE {size.format(width=WIDTHS[cell])} ;\n  SITE unithd ;\nEND {cell}\nEND LIBRARY\n")


@pytest.fixture
def lef_dir(tmp_path):
    folder = tmp_path / "lef"
    folder.mkdir()
    for cell in WIDTHS:
        (folder / f"{cell}.lef").write_text(lef(cell))
    return folder


@pytest.fixture
def every_cell(lef_dir):
    return build("tt_025C_1v80", lef_dir, sorted(GATES))


@pytest.mark.parametrize("cell", sorted(GATES))
def test_statetable_follows_next_state(every_cell, cell):
    table = read_statetable(every_cell, cell)
    inputs = GATES[cell].inputs
    for values in states(cell):
        for stored in (0, 1):
            assert evaluate_statetable(table, inputs, values, stored) == next_state(cell, values, stored)


def test_reset_row_covers_every_data_state(every_cell):
    assert read_statetable(every_cell, "th22d_1")[0] == (("-", "-", "H"), "-", "H")
    assert read_statetable(every_cell, "th22n_1")[0] == (("-", "-", "H"), "-", "L")


def test_cell_group(every_cell):
    group = every_cell[every_cell.index('cell ("th22_1")'):every_cell.index('cell ("th22_2")')]
    assert "area : 5.0048;" in group
    assert 'state_function : "IQ";' in group
    assert 'internal_node : "IQ";' in group
    assert "capacitance" not in group
    for pin in ("VGND", "VNB", "VPB", "VPWR"):
        assert f'pg_pin ("{pin}")' in group


@pytest.mark.parametrize("corner, voltage, temperature", [
    ("tt_025C_1v80", "1.8", "25"), ("ss_100C_1v60", "1.6", "100"),
])
def test_corner_header(lef_dir, corner, voltage, temperature):
    text = build(corner, lef_dir, ["th22_1"])
    assert text.startswith(f'library ("zunal__{corner}") {{\n')
    assert f"nom_voltage : {voltage};" in text
    assert f"nom_temperature : {temperature};" in text
    assert f'voltage_map ("VPWR", {voltage});' in text


def test_unknown_corner_fails(lef_dir):
    with pytest.raises(LibertyError, match="unknown corner 'ff_nokit'"):
        build("ff_nokit", lef_dir, ["th22_1"])


def test_unknown_cell_fails(lef_dir):
    with pytest.raises(GateError, match="unknown cell"):
        build("tt_025C_1v80", lef_dir, ["th99_1"])


def test_area_is_width_times_row_height(tmp_path):
    path = tmp_path / "th23_1.lef"
    path.write_text(lef("th23_1"))
    assert lef_size(path, "th23_1") == (2.76, 2.72)


@pytest.mark.parametrize("size, passes", [
    ("{width} BY 2.720", True),
    ("{width} BY 2.725", False),
    ("{width} BY 2.715", False),
    ("0 BY 2.72", False),
    ("{width} 2.72", False),
    ("{width} BY two", False),
])
def test_lef_size_limits(tmp_path, size, passes):
    path = tmp_path / "th22_1.lef"
    path.write_text(lef("th22_1", size))
    if passes:
        assert lef_size(path, "th22_1")[0] == 1.84
    else:
        with pytest.raises(LibertyError):
            lef_size(path, "th22_1")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        lef_size(tmp_path / "th22_1.lef", "th22_1")


def test_lef_of_another_macro_fails(tmp_path):
    path = tmp_path / "th22_1.lef"
    path.write_text(lef("th22_2"))
    with pytest.raises(LibertyError, match="no MACRO th22_1"):
        lef_size(path, "th22_1")


def test_lef_with_two_sizes_fails(tmp_path):
    path = tmp_path / "th22_1.lef"
    path.write_text(lef("th22_1").replace("  SITE", "  SIZE 2.3 BY 2.72 ;\n  SITE"))
    with pytest.raises(LibertyError, match="2 SIZE lines"):
        lef_size(path, "th22_1")


def test_cli_writes_the_library(lef_dir, tmp_path):
    out = tmp_path / "lib" / "zunal__ss_100C_1v60.lib"
    char = tmp_path / "char"
    assert liberty.main(["fragment", "--corner", "ss_100C_1v60", "--lef-dir", str(lef_dir), "--char", str(char),
                         "th22_1"]) == 0
    assert liberty.main(["merge", "--corner", "ss_100C_1v60", "--lef-dir", str(lef_dir), "--char", str(char),
                         "--out", str(out), "th22_1", "th23_1"]) == 0
    text = out.read_text()
    assert text.splitlines()[0] == liberty.FIRST_LINE
    assert 'cell ("th22_1")' in text and 'cell ("th23_1")' in text
    assert "area : 7.5072;" in text
    assert (char / "th23_1" / "ss_100C_1v60" / "th23_1.lib").is_file()


def test_cli_with_a_missing_lef_fails(tmp_path, capsys):
    out = tmp_path / "zunal__tt_025C_1v80.lib"
    out.write_text("left by an earlier run\n")
    assert liberty.main(["merge", "--corner", "tt_025C_1v80", "--lef-dir", str(tmp_path),
                         "--char", str(tmp_path / "char"), "--out", str(out), "th22_1"]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not out.exists()


def test_corners_come_from_the_limits_file():
    known = liberty.corners()
    assert known["ss_100C_1v60"] == liberty.Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    assert known["tt_025C_1v80"].process == "tt"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("[[corner]\nname = 1", "cannot read"),
    ('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n', "lacks"),
    ('kind = "cells"\n', "no corner"),
])
def test_garbled_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LibertyError, match=message):
        liberty.corners(path)


def statetable(rows, inputs="A B"):
    return f'cell ("th22_1") {{\n statetable ("{inputs}", "IQ") {{\n table : "{rows}";\n }}\n}}\n'


@pytest.mark.parametrize("text, message", [
    ('cell ("th23_1") { }', "no cell th22_1"),
    ('cell ("th22_1") { }\ncell ("th23_1") { statetable ("A B", "IQ") { table : "L L : - : L"; } }',
     "no statetable"),
    (statetable("L L : - : L", "B A"), "inputs are B A"),
    (statetable("L L : L"), "cannot read row"),
    (statetable("L X : - : L"), "cannot read inputs"),
    (statetable("L L : - : Q"), "cannot read state"),
])
def test_garbled_statetable_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        read_statetable(text, "th22_1")


def test_statetable_with_a_missing_row_fails():
    table = read_statetable(statetable("L L : - : L, H H : - : H, L H : - : N"), "th22_1")
    with pytest.raises(LibertyError, match="0 outcomes at A=1 B=0"):
        evaluate_statetable(table, ("A", "B"), {"A": 1, "B": 0}, 0)


def test_statetable_with_conflicting_rows_fails():
    table = read_statetable(statetable("L L : - : L, H - : - : H, - H : - : L"), "th22_1")
    with pytest.raises(LibertyError, match="2 outcomes at A=1 B=1"):
        evaluate_statetable(table, ("A", "B"), {"A": 1, "B": 1}, 0)


def test_gate_with_overlapping_set_and_reset_fails():
    broken = gates.Gate("broken", ("A", "B"), gates.any_of("A", "B"), gates.none_of("A"),
                        order=1, kit_cell="nokit", drive=1, use="")
    with pytest.raises(GateError, match="both hold"):
        liberty.cell_group(broken, 5.0)


# fragments and their merge

DRAWN = ("th22_1", "th23_1")
CORNER = "tt_025C_1v80"


def write_fragments(lef_dir, char, cells, corner_name=CORNER):
    return [liberty.write_fragment(corner_name, lef_dir, char, cell) for cell in cells]


def test_merge_equals_the_library_built_in_one_pass(lef_dir, tmp_path):
    write_fragments(lef_dir, tmp_path / "char", DRAWN)
    merged = liberty.merge(CORNER, lef_dir, tmp_path / "char", DRAWN, build_missing=False)
    assert merged == liberty.FIRST_LINE + "\n" + build(CORNER, lef_dir, DRAWN)


def test_merge_of_two_fragments_in_both_orders_is_the_same_file(lef_dir, tmp_path):
    forward, backward = tmp_path / "forward", tmp_path / "backward"
    write_fragments(lef_dir, forward, DRAWN)
    write_fragments(lef_dir, backward, DRAWN[::-1])
    first = liberty.merge(CORNER, lef_dir, forward, DRAWN, build_missing=False)
    second = liberty.merge(CORNER, lef_dir, backward, DRAWN[::-1], build_missing=False)
    assert first == second
    assert first.index('cell ("th22_1")') < first.index('cell ("th23_1")')


def test_merge_writes_a_missing_fragment(lef_dir, tmp_path):
    char = tmp_path / "char"
    write_fragments(lef_dir, char, ["th22_1"])
    written = []
    merged = liberty.merge(CORNER, lef_dir, char, DRAWN, report=written.append)
    assert written == [liberty.fragment_path(char, "th23_1", CORNER)]
    assert merged == liberty.FIRST_LINE + "\n" + build(CORNER, lef_dir, DRAWN)


def test_missing_fragment_fails(lef_dir, tmp_path):
    char = tmp_path / "char"
    write_fragments(lef_dir, char, ["th22_1"])
    missing = liberty.fragment_path(char, "th23_1", CORNER)
    with pytest.raises(LibertyError, match=f"missing fragment: cannot read {missing}"):
        liberty.merge(CORNER, lef_dir, char, DRAWN, build_missing=False)


def test_fragment_that_cannot_be_written_fails_the_merge(lef_dir, tmp_path, capsys):
    char = tmp_path / "char"
    write_fragments(lef_dir, char, ["th22_1"])
    (lef_dir / "th23_1.lef").unlink()
    out = tmp_path / "lib" / f"zunal__{CORNER}.lib"
    assert liberty.main(["merge", "--corner", CORNER, "--lef-dir", str(lef_dir), "--char", str(char),
                         "--out", str(out), *DRAWN]) == 1
    assert f"cannot read {lef_dir / 'th23_1.lef'}" in capsys.readouterr().err
    assert not out.exists()
    assert not liberty.fragment_path(char, "th23_1", CORNER).exists()


def test_cell_named_twice_fails(lef_dir, tmp_path):
    with pytest.raises(LibertyError, match="th22_1 named more than once"):
        liberty.merge(CORNER, lef_dir, tmp_path, ["th22_1", "th23_1", "th22_1"])


def test_merge_of_no_cells_fails(lef_dir, tmp_path):
    with pytest.raises(LibertyError, match="no cells"):
        liberty.merge(CORNER, lef_dir, tmp_path, [])


def garble_lines(change):
    def edit(text):
        return "\n".join(change(text.split("\n")[:-1])) + "\n"
    return edit


@pytest.mark.parametrize("edit, line, message", [
    (lambda text: "", 1, "the first line is not"),
    (lambda text: text.replace("tt_025C_1v80", "ss_100C_1v60", 1), 1, "the first line is not"),
    (lambda text: text.replace('cell ("th23_1")', 'cell ("th22_1")'), 2, "the group does not open with"),
    (lambda text: text.replace("area : 7.5072;", "area : 7.5073;"), 3, "reads 'area : 7.5073;'"),
    (lambda text: text.replace("        area : 7.5072;\n", ""), 3, "reads 'pg_pin"),
    (lambda text: text.rstrip("\n"), 60, "the fragment does not end in a newline"),
    (garble_lines(lambda lines: lines[:-1]), 59, "the group of th23_1 is not closed"),
    (garble_lines(lambda lines: lines[:10] + ["timing garbage"] + lines[10:]), 11, "cannot read 'timing garbage'"),
    (garble_lines(lambda lines: lines[:10] + ["        capacitance 0.002;"] + lines[10:]), 11, "cannot read"),
    (garble_lines(lambda lines: lines + ["    cell (\"th22_1\") {", "    }"]), 61, "text after the group of th23_1"),
])
def test_garbled_fragment_fails(lef_dir, tmp_path, edit, line, message):
    char = tmp_path / "char"
    write_fragments(lef_dir, char, DRAWN)
    path = liberty.fragment_path(char, "th23_1", CORNER)
    path.write_text(edit(path.read_text()))
    with pytest.raises(LibertyError, match=re.escape(f"{path}:{line}: ") + re.escape(message)):
        liberty.merge(CORNER, lef_dir, char, DRAWN)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('pin ("B")', 'pin ("D")'), "pins are A D C IQ Z, not A B C IQ Z"),
    (lambda text: text.replace('pg_pin ("VNB")', 'pg_pin ("VSUB")'), "supply pins are VGND VSUB VPB VPWR"),
    (lambda text: text.replace("H L L : - : N", "H L L : - : H"), "disagrees with the gate table at A=1 B=0 C=0"),
    (lambda text: text.replace('"A B C", "IQ"', '"A C B", "IQ"'), "statetable inputs are A C B"),
])
def test_fragment_that_disagrees_with_the_gate_table_fails(lef_dir, tmp_path, edit, message):
    char = tmp_path / "char"
    write_fragments(lef_dir, char, DRAWN)
    path = liberty.fragment_path(char, "th23_1", CORNER)
    text = path.read_text()
    assert edit(text) != text
    path.write_text(edit(text))
    with pytest.raises(LibertyError, match=re.escape(f"{path}: ") + ".*" + re.escape(message)):
        liberty.merge(CORNER, lef_dir, char, DRAWN)


def test_fragment_older_than_its_lef_fails(lef_dir, tmp_path):
    char = tmp_path / "char"
    write_fragments(lef_dir, char, DRAWN)
    (lef_dir / "th23_1.lef").write_text(lef("th23_1", "3.22 BY 2.720"))
    with pytest.raises(LibertyError, match="reads 'area : 7.5072;', where the LEF of th23_1 gives 'area : 8.7584;'"):
        liberty.merge(CORNER, lef_dir, char, DRAWN)


def test_fragment_of_a_cell_without_its_cdl_fails(lef_dir, tmp_path):
    with pytest.raises(layout.LayoutError, match="cannot read"):
        liberty.write_fragment(CORNER, lef_dir, tmp_path / "char", "th44_1")
    assert not liberty.fragment_path(tmp_path / "char", "th44_1", CORNER).exists()
