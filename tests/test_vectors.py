from pathlib import Path

import pytest

from zunal import vectors
from zunal.gates import GATES, sum_of, threshold_gate
from zunal.vectors import VectorError, check_config, generate, missing, targets, walk

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "zunal.toml"
TH22_FULL = ["A=0 B=0", "A=1", "A=0", "B=1", "A=1", "B=0", "B=1", "A=0", "B=0"]


def outputs(cell, sequence):
    return [stored for *_, stored in walk(cell, sequence)]


def test_library_cells_visit_every_state_from_both_stored_values():
    assert check_config(CONFIG)


@pytest.mark.parametrize("cell", sorted(GATES))
def test_generated_vectors_reach_every_target(cell):
    sequence = generate(cell)
    assert missing(cell, sequence) == []
    assert all(len(line.split()) == 1 for line in sequence[1:])
    assert generate(cell) == sequence


def test_target_counts():
    assert len(targets("th22_1")) == 8
    assert len(targets("th23_1")) == 15
    assert len(targets("th34w2_1")) == 31
    releases = [item for item in targets("th22n_1") if item[0] == "release"]
    assert sorted(item[2] for item in releases) == [(0, 0, 0), (0, 1, 0), (1, 0, 0), (1, 1, 0)]


def test_one_state_short_is_reported():
    assert missing("th22_1", TH22_FULL) == []
    short = TH22_FULL[:5] + TH22_FULL[6:]
    assert [vectors.describe("th22_1", item) for item in missing("th22_1", short)] == [
        "A=1 B=0 entered with Z=1"]


def test_release_with_inputs_high_is_required():
    sequence = generate("th22n_1")
    index = next(i for i in range(1, len(sequence))
                 if sequence[i] == "RST=0" and outputs("th22n_1", sequence[:i + 1])[-1] == 1)
    assert ("release", (1, 1, 1), (1, 1, 0)) not in vectors.covered("th22n_1", sequence[:index])
    assert ("release", (1, 1, 1), (1, 1, 0)) in vectors.covered("th22n_1", sequence[:index + 1])


def test_reset_forces_z_low_from_both_stored_values():
    sequence = ["A=0 B=0 RST=0", "A=1", "B=1", "RST=1", "RST=0", "B=0", "RST=1"]
    assert outputs("th22n_1", sequence) == [0, 0, 1, 0, 1, 1, 0]


@pytest.mark.parametrize("line", ["A=2", "Q=1", "A1", "", "A=1 A=0", "A=1 B"])
def test_garbled_vector_fails(line):
    with pytest.raises(VectorError):
        walk("th22_1", ["A=0 B=0", line])


def test_steps_whose_order_decides_are_refused():
    with pytest.raises(VectorError, match="order"):
        walk("th22_1", ["A=0 B=0", "A=1", "A=0 B=1"])
    assert outputs("th22_1", ["A=0 B=0", "A=1 B=1", "A=0 B=0"]) == [0, 1, 0]


def test_stored_value_is_unknown_until_set_or_reset():
    assert outputs("th22_1", ["A=1", "B=1"]) == [None, 1]
    assert ("state", (1, 1), None) not in vectors.covered("th22_1", ["A=1", "B=1"])


@pytest.mark.parametrize("other", ["B", "C", "D"])
def test_weight_swap_changes_the_output_sequence(other):
    terms = []
    for term in ("A B", "A C", "A D", "B C D"):
        swapped = {"A": other, other: "A"}
        terms.append(" ".join(swapped.get(pin, pin) for pin in term.split()))
    swapped_gate = threshold_gate("th34w2_swapped", "ABCD", sum_of(*terms), order=2, drive=1,
                                  kit_cell="", use="")
    sequence = generate("th34w2_1")
    assert outputs("th34w2_1", sequence) != outputs(swapped_gate, sequence)


def test_config_without_vectors_for_a_cell_fails(tmp_path):
    path = tmp_path / "lib.toml"
    path.write_text('[library]\ncells = ["th22_1", "th23_1"]\n[[cell]]\nname = "th22_1"\n'
                    'vectors = ["A=0 B=0", "A=1", "A=0", "B=1", "A=1", "B=0", "B=1", "A=0", "B=0"]\n')
    with pytest.raises(VectorError, match="th23_1 has no vectors"):
        check_config(path)


def test_config_missing_or_garbled_fails(tmp_path):
    with pytest.raises(VectorError, match="cannot read"):
        check_config(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[library\ncells = 1\n")
    with pytest.raises(VectorError, match="cannot read"):
        check_config(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("[library]\n")
    with pytest.raises(VectorError, match="no \\[library\\] cells"):
        check_config(empty)


def test_command_line(capsys, tmp_path):
    assert vectors.main(["th22_1"]) == 0
    printed = capsys.readouterr().out
    assert printed.splitlines()[0] == "# 9 vectors written by python -m zunal.vectors th22_1"
    assert vectors.main(["--check", str(tmp_path / "absent.toml")]) == 1
