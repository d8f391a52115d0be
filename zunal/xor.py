import argparse
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from zunal.gds import ReadError, read_layout
from zunal.geometry import GeometryError, Rect, merged
from zunal.mag import UNIT

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
PDK = "sky130A"
MAGIC = "magic"

# a hung Magic fails the comparison instead of stalling the build
TIMEOUT = 300

# Magic 8.3.629 prints this once per rectangle of every mask-hint property it reads,
# even when the count is a multiple of four, so the hints are read back and compared.
HINT_NOTICE = "Mask-hint property number of values is not divisible by four.  Truncated."

HINT_LINE = "zunal-hint"
DONE_LINE = "zunal-written"


class XorError(RuntimeError):
    pass


class MagicError(XorError):
    def __init__(self, problems, log):
        super().__init__("\n".join(problems) + "\n--- Magic log ---\n" + log)
        self.problems = problems
        self.log = log


def magicrc(pdk_root=None, pdk=PDK):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise XorError("PDK_ROOT is not set")
    path = Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"
    if not path.is_file():
        raise XorError(f"the kit {pdk} has no Magic startup file {path}")
    return path


def hints(mag_text):
    found = {}
    in_properties = False
    for line in mag_text.splitlines():
        if line.startswith("<< "):
            in_properties = line == "<< properties >>"
            continue
        words = line.split()
        if in_properties and len(words) >= 2 and words[0] == "string" and words[1].startswith("MASKHINTS_"):
            found[words[1]] = " ".join(words[2:])
    return found


def hint_rects(value, source):
    words = value.split()
    if not words or len(words) % 4:
        raise XorError(f"{source}: mask hint {value!r} is not a list of rectangles")
    try:
        numbers = [int(word) * UNIT for word in words]
        return merged(Rect(*numbers[i:i + 4]) for i in range(0, len(numbers), 4))
    except (ValueError, GeometryError) as error:
        raise XorError(f"{source}: mask hint {value!r}: {error}") from None


def script(mag, gds, names):
    lines = ["random seed 1", f"load {{{mag}}}"]
    for name in names:
        lines.append(f'puts "{HINT_LINE} {name} [property {name}]"')
    lines += [f"gds write {{{gds}}}", f'puts "{DONE_LINE}"', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def check_log(name, directory, stdout, stderr, returncode, expected_hints):
    problems = []
    if returncode != 0:
        problems.append(f"Magic exited with status {returncode}")

    lines = stdout.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith('Loading "') and line.endswith('" from command line.')]
    if not starts:
        problems.append("Magic did not run the script")
        lines = []
    else:
        lines = lines[starts[0] + 1:]

    expected = {
        f"Cell {name} read from path {directory}",
        f"   Generating output for cell {name}",
        DONE_LINE,
    }
    seen = set()
    read_back = {}
    for line in lines:
        if not line.strip():
            continue
        if line in expected:
            seen.add(line)
        elif line.startswith(HINT_LINE + " "):
            words = line.split(maxsplit=2)
            read_back[words[1]] = words[2] if len(words) > 2 else ""
        else:
            problems.append(f"unexpected Magic output: {line}")
    for line in sorted(expected - seen):
        problems.append(f"Magic did not print {line.strip()!r}")

    for line in stderr.splitlines():
        if line.strip() and line != HINT_NOTICE:
            problems.append(f"Magic reported: {line}")

    for key, value in expected_hints.items():
        if key not in read_back:
            problems.append(f"Magic gave no value for {key}")
            continue
        try:
            if hint_rects(read_back[key], "Magic") != hint_rects(value, f"{name}.mag"):
                problems.append(f"Magic read {key} as {read_back[key]!r}, the file holds {value!r}")
        except XorError as error:
            problems.append(f"{key}: {error}")
    return problems


def magic_gds(mag, work, home, magic=MAGIC, pdk_root=None, pdk=PDK, timeout=TIMEOUT):
    mag = Path(mag).resolve()
    name = mag.stem
    rcfile = magicrc(pdk_root, pdk)
    try:
        mag_text = mag.read_text()
    except OSError as error:
        raise XorError(f"cannot read {mag}: {error.strerror}") from None
    expected_hints = hints(mag_text)

    work = Path(work).resolve()
    home = Path(home).resolve()
    work.mkdir(parents=True, exist_ok=True)
    home.mkdir(parents=True, exist_ok=True)
    gds = work / f"{name}.gds"
    gds.unlink(missing_ok=True)
    tcl = work / "write_gds.tcl"
    tcl.write_text(script(mag, gds, sorted(expected_hints)))

    environment = dict(os.environ, HOME=str(home), PDK_ROOT=str(rcfile.parents[3]))
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)]
    try:
        result = subprocess.run(
            command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=timeout,
        )
    except FileNotFoundError:
        raise XorError(f"cannot run {magic}: no such program") from None
    except subprocess.TimeoutExpired as error:
        log = "".join(part.decode(errors="replace") if isinstance(part, bytes) else part
                      for part in (error.stdout or "", error.stderr or ""))
        raise MagicError([f"Magic did not finish within {timeout} s"], log) from None

    log = result.stdout + result.stderr
    (work / "magic.log").write_text(log)
    problems = check_log(name, mag.parent, result.stdout, result.stderr, result.returncode, expected_hints)
    if not problems and not (gds.is_file() and gds.stat().st_size):
        problems.append(f"Magic wrote no GDS to {gds}")
    if problems:
        raise MagicError(problems, log)
    return gds


def read_gds(path, name):
    try:
        return read_layout(path, name)
    except ReadError as error:
        raise XorError(str(error)) from None


def contents(layout, name):
    top = layout.cell(name)
    regions = {}
    texts = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = regions.setdefault(key, db.Region())
        labels = texts.setdefault(key, Counter())
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            transform = shapes.trans()
            if shape.is_text():
                text = shape.text.transformed(transform)
                labels[(text.string, text.x, text.y)] += 1
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                region.insert(shape.polygon.transformed(transform))
            else:
                raise XorError(f"{name}: unexpected shape {shape} on {key[0]}/{key[1]}")
            shapes.next()
    return regions, texts


def compare(reference, magic, name):
    first = read_gds(reference, name)
    second = read_gds(magic, name)
    if abs(first.dbu - second.dbu) > 1e-12:
        return [f"database units differ: {first.dbu} um in {reference}, {second.dbu} um in {magic}"]
    dbu = first.dbu
    first_regions, first_texts = contents(first, name)
    second_regions, second_texts = contents(second, name)

    differences = []
    for key in sorted(set(first_regions) | set(second_regions)):
        left = first_regions.get(key, db.Region())
        right = second_regions.get(key, db.Region())
        difference = left ^ right
        if not difference.is_empty():
            area = difference.area() * dbu * dbu
            differences.append(f"{key[0]}/{key[1]} differs over {area:.6f} um2")

    for key in sorted(set(first_texts) | set(second_texts)):
        left = first_texts.get(key, Counter())
        right = second_texts.get(key, Counter())
        for (text, x, y), count in sorted((left - right).items()):
            differences.append(f"{key[0]}/{key[1]} text {text} at {x} {y} only in {reference.name} ({count})")
        for (text, x, y), count in sorted((right - left).items()):
            differences.append(f"{key[0]}/{key[1]} text {text} at {x} {y} only in Magic's GDS ({count})")
    return differences


def check(name, gds_dir, mag_dir, work_dir, home, magic=MAGIC, pdk_root=None, pdk=PDK):
    reference = Path(gds_dir) / f"{name}.gds"
    if not reference.is_file():
        raise XorError(f"{reference} does not exist")
    written = magic_gds(Path(mag_dir) / f"{name}.mag", Path(work_dir) / name, home, magic, pdk_root, pdk)
    return compare(reference, written, name)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m zunal.xor")
    parser.add_argument("--gds", type=Path, default=BUILD / "gds")
    parser.add_argument("--mag", type=Path, default=BUILD / "mag")
    parser.add_argument("--work", type=Path, default=BUILD / "xor")
    parser.add_argument("--home", type=Path, default=BUILD / "home")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)

    failed = 0
    for name in options.cells:
        try:
            differences = check(name, options.gds, options.mag, options.work, options.home)
        except XorError as error:
            print(f"xor: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        for difference in differences:
            print(f"xor: {name}: {difference}")
        if differences:
            failed += 1
        else:
            print(f"xor: {name}: equal")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
