from pathlib import Path

import pytest

from zunal import verilog
from zunal import gates
from zunal.gates import GATES, GateError
from zunal.verilog import VerilogError, compare, parse_testbench, simulate

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", sorted(GATES))
@pytest.mark.parametrize("defines", [(), ("USE_POWER_PINS",)])
def test_udp_follows_the_gate_table(tmp_path, cell, defines):
    path = verilog.write(cell, tmp_path / "out")
    results = simulate(cell, path, tmp_path / "sim", defines)
    assert len(results) == 2 * 2 ** len(GATES[cell].inputs)
    assert compare(cell, results) == []


@pytest.mark.parametrize("cell", ["th22_1", "th22n_1", "th23_1", "th34w2_1"])
def test_committed_model_follows_the_gate_table(tmp_path, cell):
    results = simulate(cell, ROOT / "verilog" / f"{cell}.v", tmp_path)
    assert compare(cell, results) == []


def test_wrong_udp_row_is_caught(tmp_path):
    path = verilog.write("th23_1", tmp_path / "out")
    text = path.read_text()
    assert "1 0 0 : ? : - ;" in text
    path.write_text(text.replace("1 0 0 : ? : - ;", "1 0 0 : ? : 0 ;"))
    wrong = compare("th23_1", simulate("th23_1", path, tmp_path / "sim"))
    assert wrong == ["100 from 1: Z 0, table 1"]


def test_missing_udp_row_gives_x_and_is_caught(tmp_path):
    path = verilog.write("th22_1", tmp_path / "out")
    text = path.read_text()
    path.write_text(text.replace("       0 1 : ? : - ;\n", ""))
    wrong = compare("th22_1", simulate("th22_1", path, tmp_path / "sim"))
    assert wrong == ["01 from 0: Z x, table 0", "01 from 1: Z x, table 1"]


def test_generated_view_layout():
    text = verilog.view("th22n_1")
    assert text.splitlines()[0] == verilog.FIRST_LINE
    assert "primitive th22n_1_udp (Z, A, B, RST);" in text
    assert "       ? ? 1 : ? : 0 ;" in text
    assert "    inout VPWR;" in text and "    supply0 VGND;" in text
    assert "specify" not in text


def test_specify_block_has_a_place():
    text = verilog.module("th22_1", specify="(A => Z) = (0.1, 0.1);")
    assert "    specify\n        (A => Z) = (0.1, 0.1);\n    endspecify\n" in text


def test_cli_writes_one_file_per_cell(tmp_path):
    assert verilog.main(["--out", str(tmp_path), "th22_1", "th23_1"]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == ["th22_1.v", "th23_1.v"]


def test_cli_unknown_cell_fails(tmp_path, capsys):
    assert verilog.main(["--out", str(tmp_path), "th22_1", "th99_1"]) == 1
    assert "unknown cell 'th99_1'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_cli_without_cells_fails(tmp_path):
    with pytest.raises(SystemExit):
        verilog.main(["--out", str(tmp_path)])


def test_missing_model_fails(tmp_path):
    with pytest.raises(VerilogError, match="no Verilog model"):
        simulate("th22_1", tmp_path / "absent.v", tmp_path)


def test_garbled_model_fails(tmp_path):
    path = tmp_path / "th22_1.v"
    path.write_text(verilog.view("th22_1").replace("endprimitive", ""))
    with pytest.raises(VerilogError, match="iverilog failed"):
        simulate("th22_1", path, tmp_path / "sim")


def full_output(cell="th22_1"):
    lines = []
    for stored in (0, 1):
        for bits in ("00", "01", "10", "11"):
            lines += [f"PRESET {stored} Z {stored}", f"STATE {bits} STORED {stored} Z {stored}"]
    return lines + ["DONE"]


def test_parse_reads_every_state():
    assert len(parse_testbench("th22_1", "\n".join(full_output()))) == 8


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:3] + lines[4:], "1 states missing: 01 from 0"),
    (lambda lines: lines[:1] + ["VCD info: dumpfile"] + lines[1:], "cannot read"),
    (lambda lines: lines[:-1], "did not reach DONE"),
    (lambda lines: lines + ["STATE 00 STORED 0 Z 0"], "after DONE"),
    (lambda lines: lines[:2] + lines[1:], "printed twice"),
    (lambda lines: ["PRESET 1 Z 0"] + lines, "left Z at 0"),
    (lambda lines: [line.replace("STATE 10 ", "STATE 100 ") for line in lines], "cannot read"),
])
def test_parse_fails_on_garbled_output(change, message):
    with pytest.raises(VerilogError, match=message):
        parse_testbench("th22_1", "\n".join(change(full_output())))


def test_gate_with_overlapping_set_and_reset_fails():
    broken = gates.Gate("broken", ("A", "B"), gates.any_of("A", "B"), gates.none_of("A"),
                        order=1, kit_cell="nokit", drive=1, use="")
    with pytest.raises(GateError, match="both hold"):
        verilog.view(broken)


def test_gate_naming_an_unknown_pin_fails():
    broken = gates.Gate("broken", ("A", "B"), gates.all_of("A", "C"), gates.none_of("A", "B"),
                        order=1, kit_cell="nokit", drive=1, use="")
    with pytest.raises(GateError, match="no value for pin C"):
        verilog.view(broken)
