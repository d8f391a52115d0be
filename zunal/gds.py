import argparse
import datetime
import sys
from pathlib import Path

import gdstk
import klayout.db as kdb

from zunal import layout
from zunal.geometry import GeometryError, boolean, merged
from zunal.rules import RuleError

# fixed so that the same source always gives the same bytes
TIMESTAMP = datetime.datetime(1970, 1, 1)
NM_PER_UM = 1000
CUT_SIZE = 170

GDS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "hvtp": (78, 44),
    "areaid.standardc": (81, 4),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "prboundary": (235, 4),
}

# Magic types that each mask layer is written from
MASK = {
    "diff": ("ndiff", "pdiff", "scnmos", "scpmoshvt", "ndiffc", "pdiffc"),
    "poly": ("poly", "polycont", "scnmos", "scpmoshvt"),
    "licon": ("ndiffc", "pdiffc", "polycont"),
    "li1": ("locali", "ndiffc", "pdiffc", "polycont", "viali"),
    "mcon": ("viali",),
    "met1": ("metal1", "viali"),
    "hvtp": ("hvtp",),
    "nsdm": ("nsdm",),
    "psdm": ("psdm",),
    "npc": ("npc",),
}

TRANSISTORS = ("scnmos", "scpmoshvt")

# contact types that Magic cuts on one cut layer
CUTS = {
    "licon": ("ndiffc", "pdiffc", "polycont"),
    "mcon": ("viali",),
}

# text layer and pin layer of a label on each type
LABEL = {
    "locali": ((67, 5), (67, 16)),
    "metal1": ((68, 5), (68, 16)),
    "nwell": ((64, 5), (64, 16)),
    "pwell": ((64, 59), (122, 16)),
}


class WriterError(ValueError):
    pass


def _touch(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def tiles(cell):
    result = cell.tiles()

    # Magic cuts a larger or merged contact region into a grid of its own, which
    # would no longer match the cuts written here, so only single cuts are allowed.
    for cut, types in CUTS.items():
        contacts = []
        for kind in types:
            for rect in result.get(kind, []):
                if rect.width != CUT_SIZE or rect.height != CUT_SIZE:
                    raise WriterError(
                        f"{cell.name}: {kind} tile at {rect.x0} {rect.y0} is {rect.width} x {rect.height} nm, "
                        f"and a contact tile must be one {cut} cut of {CUT_SIZE} x {CUT_SIZE} nm"
                    )
                contacts.append((kind, rect))
        for i, (kind, rect) in enumerate(contacts):
            for other_kind, other in contacts[i + 1:]:
                if _touch(rect, other):
                    raise WriterError(
                        f"{cell.name}: {kind} at {rect.x0} {rect.y0} touches {other_kind} at {other.x0} {other.y0}, "
                        f"and Magic would cut them as one {cut} region"
                    )

    for label in cell.labels:
        if label.layer not in LABEL:
            raise WriterError(f"{cell.name}: label {label.text} is on {label.layer}, and labels go on "
                              f"{', '.join(LABEL)}")
        if not label.text or any(character.isspace() or not character.isprintable() for character in label.text):
            raise WriterError(f"{cell.name}: label text {label.text!r} is not one printable word")
    return result


def centre(low, high):
    # Magic halves the sum with C integer division, which truncates toward zero
    total = low + high
    return total // 2 if total >= 0 else -(-total // 2)


def shapes(cell):
    found = tiles(cell)

    def union(types):
        return merged([rect for kind in types for rect in found.get(kind, [])])

    layers = {"nwell": boolean(found.get("nwell", []), found.get("pwell", []), "not")}
    for name, types in MASK.items():
        layers[name] = union(types)
    if any(found.get(kind) for kind in TRANSISTORS):
        layers["areaid.standardc"] = [cell.boundary]
    layers["prboundary"] = [cell.boundary]
    result = {GDS[name]: rects for name, rects in layers.items() if rects}

    # Magic writes a port's rectangle on the pin layer and any other label's rectangle on the text layer
    for label in cell.labels:
        text_layer, pin_layer = LABEL[label.layer]
        target = pin_layer if label.is_port else text_layer
        result[target] = merged(result.get(target, []) + [label.rect])
    return result


def texts(cell):
    tiles(cell)
    result = []
    for label in cell.labels:
        text_layer, _ = LABEL[label.layer]
        x = centre(label.rect.x0, label.rect.x1)
        y = centre(label.rect.y0, label.rect.y1)
        result.append((text_layer, label.text, x, y))
    return sorted(result)


def library(cell):
    result = gdstk.Library("zunal", unit=1e-6, precision=1e-9)
    top = result.new_cell(cell.name)
    for (layer, datatype), rects in sorted(shapes(cell).items()):
        for rect in rects:
            top.add(gdstk.rectangle(
                (rect.x0 / NM_PER_UM, rect.y0 / NM_PER_UM),
                (rect.x1 / NM_PER_UM, rect.y1 / NM_PER_UM),
                layer=layer, datatype=datatype,
            ))
    for (layer, texttype), text, x, y in texts(cell):
        top.add(gdstk.Label(text, (x / NM_PER_UM, y / NM_PER_UM), layer=layer, texttype=texttype))
    return result


class ReadError(RuntimeError):
    pass


# a GDS file read back with KLayout, which must hold the one top cell named
def read_layout(path, name):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ReadError(f"cannot read {path}: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise ReadError(f"{path} has top cells {tops}, not {name}")
    return layout


def write(cell, directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    path = directory / f"{cell.name}.gds"
    library(cell).write_gds(path, timestamp=TIMESTAMP)
    return path


def main(arguments=None, writer=write, program="gds"):
    parser = argparse.ArgumentParser(prog=f"python -m zunal.{program}")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--source", type=Path, default=layout.CELL_DIR, help="folder of cell layout sources")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)

    failed = 0
    for name in options.cells:
        try:
            path = writer(layout.build(name, cell_dir=options.source), options.out)
        except (layout.LayoutError, GeometryError, RuleError, WriterError) as error:
            print(f"{program}: {name}: {error}", file=sys.stderr)
            # a view left by an earlier run would stand in for the one that failed
            (options.out / f"{name}.{program}").unlink(missing_ok=True)
            failed += 1
            continue
        print(path)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
