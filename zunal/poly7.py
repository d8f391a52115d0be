import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from zunal import gds, rules
from zunal.gds import GDS
from zunal.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
RULE = "poly.7"
SIDES = ("left", "right")


class Poly7Error(ValueError):
    pass


@dataclass(frozen=True)
class Extension:
    length: int
    side: str
    gate: db.Box
    low: int
    high: int


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise Poly7Error(f"{path} does not exist")
    try:
        return gds.read_layout(path, name)
    except gds.ReadError as error:
        raise Poly7Error(str(error)) from None


def region(layout, name):
    index = layout.find_layer(*GDS[name])
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def vertical_edges(shapes):
    return [(edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y))
            for edge in shapes.edges().each() if edge.p1.x == edge.p2.x and edge.p1.y != edge.p2.y]


def intervals(edges, twice_y):
    # a merged region crossed at a y between its vertices alternates outside and inside
    crossings = sorted(x for x, low, high in edges if 2 * low < twice_y < 2 * high)
    return list(zip(crossings[0::2], crossings[1::2]))


def describe(box, dbu):
    return f"x {um(box.left * dbu)} to {um(box.right * dbu)}, y {um(box.bottom * dbu)} to {um(box.top * dbu)}"


def um(value):
    text = f"{value:.6f}".rstrip("0")
    whole, fraction = text.split(".")
    return f"{whole}.{fraction.ljust(3, '0')}"


def gates(layout):
    pdiff = (region(layout, "diff") & region(layout, "psdm")).merged()
    found = (region(layout, "poly") & pdiff).merged().overlapping(region(layout, "hvtp"))
    for polygon in list(pdiff.each()) + list(found.each()):
        if not polygon.is_rectilinear():
            raise Poly7Error(f"shape at {describe(polygon.bbox(), layout.dbu)} um is not rectilinear")

    # poly that ends inside the diffusion leaves a source or drain edge along x
    inner = found.edges().with_angle(0, False).inside_part(pdiff)
    if not inner.is_empty():
        edge = next(iter(inner.each()))
        raise Poly7Error(f"the gate edge at x {um(edge.p1.x * layout.dbu)}, y {um(edge.p1.y * layout.dbu)} um "
                         f"lies inside the p diffusion, and the check measures vertical gates only")
    return pdiff, sorted(found.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


# The extension of a gate is the distance in x from the gate's edge to the edge of the p
# diffusion polygon (diff under psdm, the gates included), taken at every y of the gate's width,
# so a step or a strip end counts and another gate of the same strip does not end the diffusion.
def extensions(layout):
    pdiff, found = gates(layout)
    if not found:
        raise Poly7Error("holds no hvt pfet gate")
    diffusion = vertical_edges(pdiff)
    levels = sorted({y for _, low, high in diffusion for y in (low, high)})

    result = []
    for polygon in found:
        box = polygon.bbox()
        own = vertical_edges(db.Region(polygon))
        cuts = sorted({box.bottom, box.top} | {y for y in levels if box.bottom < y < box.top}
                      | {y for _, low, high in own for y in (low, high)})
        runs = {side: [] for side in SIDES}
        for low, high in zip(cuts, cuts[1:]):
            spans = intervals(diffusion, low + high)
            for left, right in intervals(own, low + high):
                outer = [span for span in spans if span[0] <= left and right <= span[1]]
                if len(outer) != 1:
                    raise Poly7Error(f"the gate at {describe(box, layout.dbu)} um is not inside the p diffusion")
                for side, length in zip(SIDES, (left - outer[0][0], outer[0][1] - right)):
                    previous = runs[side][-1] if runs[side] else None
                    if previous and previous[0] == length and previous[2] == low:
                        runs[side][-1] = (length, previous[1], high)
                    else:
                        runs[side].append((length, low, high))
        for side in SIDES:
            length, low, high = min(runs[side])
            result.append(Extension(length, side, box, low, high))
    return result


def least(found):
    return min(found, key=lambda extension: (extension.length, extension.gate.left, extension.gate.bottom,
                                            SIDES.index(extension.side), extension.low))


def nm(length, dbu):
    return round(length * dbu * 1000, 6)


def report(extension, dbu, limit):
    verdict = "meets" if nm(extension.length, dbu) >= limit else "is below"
    return (f"{um(extension.length * dbu)} um {extension.side} of the gate at {describe(extension.gate, dbu)} um, "
            f"over y {um(extension.low * dbu)} to {um(extension.high * dbu)} um, "
            f"{verdict} {RULE} ({um(limit / 1000)} um)")


def check(name, gds_dir, limit):
    layout = read(Path(gds_dir) / f"{name}.gds", name)
    found = extensions(layout)
    short = [extension for extension in found if nm(extension.length, layout.dbu) < limit]
    return least(found), short, layout.dbu


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m zunal.poly7")
    parser.add_argument("--gds", type=Path, default=BUILD / "gds")
    parser.add_argument("--rules", type=Path, default=rules.DEFAULT)
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)

    try:
        limit = rules.load(options.rules)[RULE]
    except RuleError as error:
        print(f"poly7: {error}", file=sys.stderr)
        return 1

    failed = 0
    for name in options.cells:
        try:
            lowest, short, dbu = check(name, options.gds, limit)
        except Poly7Error as error:
            print(f"poly7: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"poly7: {name}: least {report(lowest, dbu, limit)}")
        for extension in short:
            if extension != lowest:
                print(f"poly7: {name}: also {report(extension, dbu, limit)}")
        if short:
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
