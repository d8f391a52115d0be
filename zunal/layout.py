import importlib.util
import tomllib
from pathlib import Path

from zunal import gates
from zunal import rules as rule_table

ROOT = Path(__file__).resolve().parent.parent
CELL_DIR = ROOT / "cells"
TEMPLATE = ROOT / "templates" / "sky130_fd_sc_hd.toml"


class LayoutError(RuntimeError):
    pass


def cell_names(cell_dir=CELL_DIR):
    return sorted(path.parent.name for path in Path(cell_dir).glob("*/*.py") if path.stem == path.parent.name)


def load_template(path=TEMPLATE):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise LayoutError(f"cannot read template {path}: {error.strerror}") from None


def source(name, cell_dir=CELL_DIR):
    path = Path(cell_dir) / name / f"{name}.py"
    if not path.is_file():
        raise LayoutError(f"cell {name} has no layout source {path}")
    spec = importlib.util.spec_from_file_location(f"zunal_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "layout"):
        raise LayoutError(f"{path} defines no layout(rules, template)")
    return module


def schematic_path(name, cell_dir=CELL_DIR):
    return Path(cell_dir) / name / f"{name}.cdl"


def schematic(name, cell_dir=CELL_DIR):
    # A cell of the gate table is held to it. Any other cell, such as a test case,
    # must still have a CDL that reads cleanly under its own name.
    path = schematic_path(name, cell_dir)
    try:
        if name in gates.GATES:
            return gates.check_schematic(name, path)
        return gates.read_cdl(path, name)
    except gates.GateError as error:
        raise LayoutError(str(error)) from None


def build(name, cell_dir=CELL_DIR, rules=None, template=None):
    rules = rules or rule_table.load()
    template = template or load_template()
    module = source(name, cell_dir)
    schematic(name, cell_dir)
    cell = module.layout(rules, template)
    if cell.name != name:
        raise LayoutError(f"layout source of {name} returned cell {cell.name}")
    cell.tiles()
    return cell
