import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from zunal import layout
from zunal.gates import GateError, check_schematic, read_cdl

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = "th22_1"
SOURCE = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text().splitlines()

# line numbers of the .SUBCKT and of the second device, wherever the cell's CDL puts them
SUBCKT_LINE = next(number for number, line in enumerate(SOURCE, 1) if line.upper().startswith(".SUBCKT"))
DEVICE_LINE = [number for number, line in enumerate(SOURCE, 1) if line.upper().startswith("M")][1]
WIDE_MN2 = "MN2 k B ZN VNB sky130_fd_pr__nfet_01v8 W=0.4x L=0.15"


def garble(path, change):
    path.write_text("\n".join(change(list(SOURCE))) + "\n")
    return path


def insert(number, text):
    return lambda lines: lines[:number - 1] + [text] + lines[number - 1:]


def replace(number, text):
    return lambda lines: lines[:number - 1] + [text] + lines[number:]


def message(path, number, reason):
    return re.escape(f"{path}:{number}: ") + reason


# the four faults, each with its line

@pytest.mark.parametrize("change, number, reason", [
    (insert(DEVICE_LINE, "this line is not SPICE"), DEVICE_LINE,
     re.escape("cannot read 'this line is not SPICE'")),
    (replace(DEVICE_LINE + 1, "MN3 ZN A VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15"), DEVICE_LINE + 1,
     re.escape("too few fields: device MN3 has 3 of the 4 terminals")),
    (lambda lines: [line for line in lines if line.upper() != ".ENDS"], SUBCKT_LINE,
     re.escape("no .ENDS closes the .SUBCKT th22_1")),
    (replace(DEVICE_LINE, WIDE_MN2), DEVICE_LINE,
     re.escape("parameter 'W=0.4x' of device MN2: '0.4x' is not a number")),
], ids=["not-spice", "missing-terminal", "missing-ends", "not-a-number"])
def test_fault_names_file_line_and_reason(tmp_path, change, number, reason):
    path = garble(tmp_path / f"{CELL}.cdl", change)
    with pytest.raises(GateError, match=message(path, number, reason)):
        read_cdl(path, CELL)
    with pytest.raises(GateError, match=message(path, number, reason)):
        check_schematic(CELL, path)


def test_missing_ends_after_the_devices_names_the_subckt_line(tmp_path):
    path = garble(tmp_path / f"{CELL}.cdl", lambda lines: ["* leading comment", ""] + lines[:-1])
    with pytest.raises(GateError, match=message(path, SUBCKT_LINE + 2, re.escape("no .ENDS"))):
        read_cdl(path, CELL)


@pytest.mark.parametrize("text, reason", [
    ("MN2 k B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15", None),
    ("MN2 k B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42", "device MN2 lacks W or L"),
    ("MN2 k B ZN sky130_fd_pr__nfet_01v8 W=0.42 L=0.15", "too few fields: device MN2 has 3 of the 4 terminals"),
    ("MN2 k B ZN VNB W=0.42 L=0.15", "too few fields: device MN2 has 4 fields and no model"),
    ("MN2 k B ZN VNB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15", "too many fields: device MN2 has 6"),
    ("MN2 k B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15x", "parameter 'L=0.15x' of device MN2: '0.15x' is not a number"),
    ("MN2 k B ZN VNB sky130_fd_pr__nfet_01v8 W= L=0.15", "parameter 'W=' of device MN2: '' is not a number"),
    ("MN2 k B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 B", "cannot read 'B' after the parameters"),
    ("MN2 k B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 =0.15", "cannot read parameter '=0.15'"),
])
def test_too_few_fields_is_told_apart_from_a_bad_number(tmp_path, text, reason):
    path = garble(tmp_path / f"{CELL}.cdl", replace(DEVICE_LINE, text))
    if reason is None:
        assert read_cdl(path, CELL).devices[1].width == 0.42
    else:
        with pytest.raises(GateError, match=message(path, DEVICE_LINE, re.escape(reason))):
            read_cdl(path, CELL)


def test_continued_device_names_its_first_line(tmp_path):
    path = garble(tmp_path / f"{CELL}.cdl",
                  replace(DEVICE_LINE, "MN2 k B ZN VNB sky130_fd_pr__nfet_01v8\n+ W=0.4x L=0.15"))
    with pytest.raises(GateError, match=message(path, DEVICE_LINE, "parameter 'W=0.4x'")):
        read_cdl(path, CELL)


# the build reads the CDL before it draws

def cell_folder(tmp_path, change=None, cell=CELL, origin=ROOT / "cells"):
    folder = tmp_path / "cells" / cell
    folder.mkdir(parents=True)
    shutil.copy(origin / cell / f"{cell}.py", folder)
    if change is None:
        shutil.copy(origin / cell / f"{cell}.cdl", folder)
    else:
        garble(folder / f"{cell}.cdl", change)
    return folder.parent


def test_build_stops_on_a_garbled_cdl(tmp_path):
    source = cell_folder(tmp_path, replace(DEVICE_LINE, WIDE_MN2))
    with pytest.raises(layout.LayoutError,
                       match=message(source / CELL / f"{CELL}.cdl", DEVICE_LINE, "parameter 'W=0.4x'")):
        layout.build(CELL, cell_dir=source)


def test_build_holds_the_cdl_to_the_gate_table(tmp_path):
    source = cell_folder(tmp_path, lambda lines: [line.replace("th22_1 A B", "th22_1 B A") for line in lines])
    with pytest.raises(layout.LayoutError, match="ports are B A"):
        layout.build(CELL, cell_dir=source)


def test_clean_copy_passes_the_gate_table(tmp_path):
    assert layout.schematic(CELL, cell_folder(tmp_path)).name == CELL


@pytest.mark.parametrize("cell, origin", [(CELL, ROOT / "cells"), ("xor_sample", CASES)])
def test_build_without_a_cdl_fails(tmp_path, cell, origin):
    source = cell_folder(tmp_path, cell=cell, origin=origin)
    (source / cell / f"{cell}.cdl").unlink()
    with pytest.raises(layout.LayoutError, match=re.escape(f"cannot read {source / cell / f'{cell}.cdl'}")):
        layout.build(cell, cell_dir=source)


def test_cell_outside_the_gate_table_needs_its_own_name(tmp_path):
    source = cell_folder(tmp_path, cell="xor_sample", origin=CASES)
    path = source / "xor_sample" / "xor_sample.cdl"
    path.write_text(path.read_text().replace(".SUBCKT xor_sample", ".SUBCKT xor_other"))
    with pytest.raises(layout.LayoutError, match="subcircuit is xor_other, not xor_sample"):
        layout.build("xor_sample", cell_dir=source)


def test_cell_outside_the_gate_table_draws(tmp_path):
    source = cell_folder(tmp_path, cell="xor_sample", origin=CASES)
    assert layout.build("xor_sample", cell_dir=source).name == "xor_sample"


# every stage that writes a view stops on a garbled CDL

OUTPUTS = {
    "zunal.gds": "{cell}.gds",
    "zunal.mag": "{cell}.mag",
    "zunal.lef": "{cell}.lef",
    "zunal.verilog": "{cell}.v",
    "zunal.liberty": "{cell}/tt_025C_1v80/{cell}.lib",
}
LEF = "VERSION 5.7 ;\nMACRO {cell}\n  SIZE 1.840 BY 2.720 ;\nEND {cell}\nEND LIBRARY\n"


def run_stage(module, source, out, cell):
    arguments = ["--out", str(out), "--source", str(source), cell]
    if module == "zunal.liberty":
        lef_dir = out.parent / "lef"
        lef_dir.mkdir(exist_ok=True)
        (lef_dir / f"{cell}.lef").write_text(LEF.format(cell=cell))
        arguments = ["fragment", "--corner", "tt_025C_1v80", "--lef-dir", str(lef_dir), "--char", str(out),
                     "--source", str(source), cell]
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)


@pytest.mark.parametrize("module", sorted(OUTPUTS))
def test_stage_stops_on_a_garbled_cdl(tmp_path, module):
    source = cell_folder(tmp_path, replace(DEVICE_LINE, WIDE_MN2))
    out = tmp_path / "out"
    stale = out / OUTPUTS[module].format(cell=CELL)
    stale.parent.mkdir(parents=True)
    stale.write_text("left by an earlier run\n")

    result = run_stage(module, source, out, CELL)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    path = source / CELL / f"{CELL}.cdl"
    assert f"{path}:{DEVICE_LINE}: parameter 'W=0.4x' of device MN2: '0.4x' is not a number" in lines[0]
    assert not stale.exists()
    assert not [found for found in out.rglob("*") if found.is_file()]


# The layout stages draw the sample cell, whose layout stays fixed while the
# library cells are redrawn.
@pytest.mark.parametrize("module", sorted(OUTPUTS))
def test_stage_writes_a_clean_copy(tmp_path, module):
    cell, origin = (CELL, ROOT / "cells") if module in ("zunal.verilog", "zunal.liberty") else ("xor_sample", CASES)
    source = cell_folder(tmp_path, cell=cell, origin=origin)
    out = tmp_path / "out"
    result = run_stage(module, source, out, cell)
    assert result.returncode == 0, result.stderr
    assert (out / OUTPUTS[module].format(cell=cell)).is_file()
