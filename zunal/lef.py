import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from zunal import layout
from zunal.geometry import GeometryError, area, boolean, merged
from zunal.rules import RuleError

DEFAULT_OUT = layout.ROOT / "build" / "lef"

# conductors as the GDS sees them, each the union of Magic types
CONDUCTORS = {
    "ndiff": ("ndiff", "ndiffc"),
    "pdiff": ("pdiff", "pdiffc"),
    "poly": ("poly", "polycont", "scnmos", "scpmoshvt"),
    "li1": ("locali", "ndiffc", "pdiffc", "polycont", "viali"),
    "met1": ("metal1", "viali"),
    "nwell": ("nwell",),
    "pwell": ("pwell",),
}
JOINS = {
    "ndiffc": ("ndiff", "li1"),
    "pdiffc": ("pdiff", "li1"),
    "polycont": ("poly", "li1"),
    "viali": ("li1", "met1"),
}
GATES = ("scnmos", "scpmoshvt")
DIFFUSIONS = ("ndiff", "pdiff")

# the label's drawing type decides the LEF layer of its pin
PIN_LAYER = {"locali": "li1", "metal1": "met1", "nwell": "nwell", "pwell": "pwell"}
OBS_LAYERS = ("li1", "met1")

HEADER = (
    "VERSION 5.7 ;",
    '  DIVIDERCHAR "/" ;',
    '  BUSBITCHARS "[]" ;',
    "UNITS",
    "  DATABASE MICRONS 1000 ;",
    "END UNITS",
)


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    abutment: bool = False
    shapes: dict = field(default_factory=dict)
    gate_area: int = 0
    diff_area: int = 0


@dataclass(frozen=True)
class Template:
    site: str
    rails: tuple
    table: dict


def microns(nm):
    return str((Decimal(nm) / 1000).quantize(Decimal("0.001")))


def square_microns(nm2):
    return str((Decimal(nm2) / 1_000_000).quantize(Decimal("0.000001")))


def place(rect):
    return " ".join(microns(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1))


def read_template(path=layout.TEMPLATE):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise LefError(f"cannot read template {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise LefError(f"template {path} is garbled: {error}") from None

    site = table.get("site")
    site = site.get("name") if isinstance(site, dict) else None
    if not isinstance(site, str) or not site:
        raise LefError(f"template {path} gives no site name")
    rails = table.get("rails")
    rails = rails.get("met1") if isinstance(rails, dict) else None
    if not isinstance(rails, dict) or not rails:
        raise LefError(f"template {path} gives no met1 rails")
    return Template(site, tuple(sorted(name.upper() for name in rails)), table)


# connectivity

def touching(a, b):
    if a.overlaps(b):
        return True
    beside = (a.x1 == b.x0 or b.x1 == a.x0) and min(a.y1, b.y1) > max(a.y0, b.y0)
    stacked = (a.y1 == b.y0 or b.y1 == a.y0) and min(a.x1, b.x1) > max(a.x0, b.x0)
    return beside or stacked


class Nets:
    def __init__(self, cell):
        try:
            self.tiles = cell.tiles()
        except GeometryError as error:
            raise LefError(f"{cell.name}: {error}") from None
        self.strips = {
            conductor: merged(rect for kind in kinds for rect in self.tiles.get(kind, []))
            for conductor, kinds in CONDUCTORS.items()
        }
        self.index = {}
        for conductor, strips in self.strips.items():
            for i in range(len(strips)):
                self.index[conductor, i] = len(self.index)
        self.parent = list(range(len(self.index)))

        for conductor, strips in self.strips.items():
            for i, a in enumerate(strips):
                for j in range(i + 1, len(strips)):
                    if touching(a, strips[j]):
                        self.join((conductor, i), (conductor, j))

        for contact, conductors in JOINS.items():
            for cut in self.tiles.get(contact, []):
                nodes = [node for conductor in conductors for node in self.under(conductor, cut)]
                for node in nodes[1:]:
                    self.join(nodes[0], node)

    def find(self, node):
        i = self.index[node]
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def under(self, conductor, rect):
        return [(conductor, i) for i, strip in enumerate(self.strips[conductor]) if strip.overlaps(rect)]

    def members(self, conductor, nets):
        return [strip for i, strip in enumerate(self.strips[conductor]) if self.find((conductor, i)) in nets]


# pins and obstructions

def port_labels(cell):
    ports = {}
    for label in cell.labels:
        if label.is_port:
            ports.setdefault(label.text, []).append(label)
    return dict(sorted(ports.items()))


def collect(cell, template):
    nets = Nets(cell)
    owner = {}
    pins = []

    for name, labels in port_labels(cell).items():
        first = labels[0]
        if any((label.direction, label.use) != (first.direction, first.use) for label in labels):
            raise LefError(f"{cell.name}: labels of port {name} differ in direction or use")
        pin = Pin(name, first.direction, first.use)
        owned, layers = set(), set()

        for label in labels:
            conductor = PIN_LAYER.get(label.layer)
            if conductor is None:
                raise LefError(f"{cell.name}: port {name} is labelled on {label.layer}, which carries no LEF pin")
            strips = nets.strips[conductor]
            if not strips:
                raise LefError(f"{cell.name}: port {name} has no shapes, the cell has no {conductor}")
            if boolean([label.rect], strips, "not"):
                raise LefError(
                    f"{cell.name}: label of port {name} at {place(label.rect)} does not sit on {conductor}"
                )

            for node in nets.under(conductor, label.rect):
                net = nets.find(node)
                if owner.setdefault(net, name) != name:
                    raise LefError(
                        f"{cell.name}: ports {owner[net]} and {name} are on one net "
                        f"({conductor} under the label of {name} at {place(label.rect)})"
                    )
                owned.add(net)
            layers.add(conductor)

        pin.shapes = {conductor: merged(nets.members(conductor, owned)) for conductor in sorted(layers)}
        gates = [rect for kind in GATES for rect in nets.tiles.get(kind, [])]
        pin.gate_area = area(boolean(gates, nets.members("poly", owned), "and"))
        pin.diff_area = sum(rect.area for kind in DIFFUSIONS for rect in nets.members(kind, owned))
        pin.abutment = name in template.rails and "met1" in pin.shapes
        pins.append(pin)

    obstructions = {}
    for conductor in OBS_LAYERS:
        pinned = [rect for pin in pins for rect in pin.shapes.get(conductor, [])]
        left = boolean(nets.strips[conductor], pinned, "not")
        if left:
            obstructions[conductor] = left
    return pins, obstructions


# text

def pin_text(pin):
    lines = [
        f"  PIN {pin.name}",
        f"    DIRECTION {pin.direction.upper()} ;",
        f"    USE {pin.use.upper()} ;",
    ]
    if pin.use == "signal" and pin.direction in ("input", "inout"):
        lines.append(f"    ANTENNAGATEAREA {square_microns(pin.gate_area)} ;")
    if pin.use == "signal" and pin.direction in ("output", "inout"):
        lines.append(f"    ANTENNADIFFAREA {square_microns(pin.diff_area)} ;")
    if pin.abutment:
        lines.append("    SHAPE ABUTMENT ;")
    lines.append("    PORT")
    for conductor, rects in pin.shapes.items():
        lines.append(f"      LAYER {conductor} ;")
        lines.extend(f"        RECT {place(rect)} ;" for rect in rects)
    lines.append("    END")
    lines.append(f"  END {pin.name}")
    return lines


def macro(cell, template):
    pins, obstructions = collect(cell, template)
    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {microns(cell.width)} BY {microns(cell.height)} ;",
        "  SYMMETRY X Y R90 ;",
        f"  SITE {template.site} ;",
    ]
    for pin in pins:
        lines.extend(pin_text(pin))
    if obstructions:
        lines.append("  OBS")
        for conductor in OBS_LAYERS:
            if conductor in obstructions:
                lines.append(f"      LAYER {conductor} ;")
                lines.extend(f"        RECT {place(rect)} ;" for rect in obstructions[conductor])
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return lines


def document(cell, template):
    lines = [f"# Generated by zunal/lef.py from the layout of {cell.name}. Do not edit."]
    lines.extend(HEADER)
    lines.extend(macro(cell, template))
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def write(cell, out_dir, template):
    text = document(cell, template)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell.name}.lef"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zunal.lef", description="Write one LEF file for each cell.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder for CELL.lef")
    parser.add_argument("--template", type=Path, default=layout.TEMPLATE, help="template table")
    parser.add_argument("--source", type=Path, default=layout.CELL_DIR, help="folder of cell sources")
    parser.add_argument("cells", nargs="*", help="cells to write (default: every cell)")
    arguments = parser.parse_args(argv)

    name = None
    try:
        template = read_template(arguments.template)
        names = arguments.cells or layout.cell_names(arguments.source)
        if not names:
            raise LefError(f"no cells in {arguments.source}")
        for name in names:
            cell = layout.build(name, cell_dir=arguments.source, template=template.table)
            path = write(cell, arguments.out, template)
            print(f"wrote {path}")
    except (LefError, layout.LayoutError, GeometryError, RuleError) as error:
        print(f"lef: {error}", file=sys.stderr)
        # a view left by an earlier run would stand in for the one that failed
        if name is not None:
            (arguments.out / f"{name}.lef").unlink(missing_ok=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
