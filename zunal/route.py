import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "zunal.toml"
OPENROAD = "openroad"
DESIGN = "zunal_route"
REPORT = "violations.rpt"
MARK = "zunal-"

# Detailed routing stops after this many iterations, and a run that still has
# violations then fails. The rows here route in one to three.
END_ITERATION = 20

# a guard against a hung process only, since END_ITERATION bounds the run
HANG_GUARD = 1800

KIT = {
    "tap": "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "inv": "sky130_fd_sc_hd__inv_1",
    "nand": "sky130_fd_sc_hd__nand2_1",
}

# Each copy of the cell stands between two groups of kit cells. The two copies
# order inv_1 and nand2_1 differently, so that each of them abuts the cell on
# both sides, and a tap stands at the outer end of every group.
COPIES = (
    ("R0", 2, ("tap", "inv", "nand"), ("inv", "nand", "tap")),
    ("MX", 1, ("tap", "nand", "inv"), ("nand", "inv", "tap")),
)

# floorplan in sites and rows
ROWS = 4
MARGIN_SITES = 12
MARGIN_ROWS = 2

PLATFORM_VARIABLES = (
    "TECH_LEF", "SC_LEF", "PLACE_SITE", "MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER",
    "MIN_CLK_ROUTING_LAYER", "IO_PLACER_H", "IO_PLACER_V", "FASTROUTE_TCL",
)

NUMBER = r"-?\d+(?:\.\d+)?"


class RouteError(RuntimeError):
    pass


class ReportError(ValueError):
    pass


# platform

def read_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise RouteError("FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts")
    folder = Path(home) / "platforms" / "sky130hd"
    config = folder / "config.mk"
    try:
        text = config.read_text()
    except OSError as error:
        raise RouteError(f"cannot read the platform's {config}: {error.strerror}") from None

    platform = {"TRACKS": str(folder / "make_tracks.tcl")}
    for name, value in re.findall(r"^[ \t]*export[ \t]+(\w+)[ \t]*\??=[ \t]*(.*?)[ \t]*$", text, re.MULTILINE):
        platform.setdefault(name, value.replace("$(PLATFORM_DIR)", str(folder)))
    missing = [name for name in PLATFORM_VARIABLES if not platform.get(name)]
    if missing:
        raise RouteError(f"{config} does not set {', '.join(missing)}")
    for name in ("TECH_LEF", "SC_LEF", "FASTROUTE_TCL", "TRACKS"):
        if not Path(platform[name]).is_file():
            raise RouteError(f"the platform has no {platform[name]}")
    return platform


# LEF

@dataclass(frozen=True)
class Macro:
    width: int
    height: int
    pins: dict


@dataclass(frozen=True)
class Cell:
    name: str
    lef: Path = None


def read_lef(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise RouteError(f"LEF file {path} does not exist") from None
    except OSError as error:
        raise RouteError(f"cannot read LEF file {path}: {error.strerror}") from None


def section(text, keyword, name):
    name = re.escape(name)
    pattern = rf"^[ \t]*{keyword}[ \t]+{name}[ \t]*$(.*?)^[ \t]*END[ \t]+{name}[ \t]*$"
    match = re.search(pattern, text, re.MULTILINE | re.DOTALL)
    return match[1] if match else None


def size(body):
    match = re.search(rf"^[ \t]*SIZE[ \t]+({NUMBER})[ \t]+BY[ \t]+({NUMBER})[ \t]*;", body, re.MULTILINE)
    return tuple(round(Decimal(value) * 1000) for value in match.groups()) if match else None


def read_macro(text, name, path):
    body = section(text, "MACRO", name)
    if body is None:
        raise RouteError(f"LEF file {path} defines no macro {name}")
    dimensions = size(body)
    if dimensions is None:
        raise RouteError(f"LEF file {path} gives macro {name} no SIZE")

    # signal pins and their Verilog directions
    pins = {}
    pattern = r"^[ \t]*PIN[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$"
    for pin, text in sorted(re.findall(pattern, body, re.MULTILINE | re.DOTALL)):
        use = re.search(r"^\s*USE\s+(\w+)", text, re.MULTILINE)
        if use and use[1].upper() in ("POWER", "GROUND"):
            continue
        direction = re.search(r"^\s*DIRECTION\s+(\w+)", text, re.MULTILINE)
        direction = direction[1].lower() if direction else "inout"
        pins[pin] = direction if direction in ("input", "output") else "inout"
    return Macro(*dimensions, pins)


def read_site(platform):
    tech_lef, site = platform["TECH_LEF"], platform["PLACE_SITE"]
    body = section(read_lef(tech_lef), "SITE", site)
    dimensions = size(body) if body else None
    if dimensions is None:
        raise RouteError(f"{tech_lef} gives no size of site {site}")
    return dimensions


def read_macros(cell, platform):
    kit_lef = platform["SC_LEF"]
    kit = read_lef(kit_lef)
    macros = {name: read_macro(kit, name, kit_lef) for name in KIT.values()}
    if cell.lef is None:
        macros[cell.name] = read_macro(kit, cell.name, kit_lef)
    elif section(kit, "MACRO", cell.name) is not None:
        raise RouteError(f"the kit has a cell named {cell.name}, so {cell.lef} would redefine it")
    else:
        macros[cell.name] = read_macro(read_lef(cell.lef), cell.name, cell.lef)
    return macros


# design

@dataclass
class Instance:
    name: str
    master: str
    orient: str
    row: int
    connections: dict
    x: int = 0


@dataclass
class Design:
    cell: str
    instances: list
    ports: dict
    site: tuple
    die: tuple
    core: tuple

    def nets(self):
        return {net for instance in self.instances for net in instance.connections.values()}


def microns(nm):
    return f"{Decimal(nm) / 1000:.3f}"


def build_design(cell, platform):
    macros = read_macros(cell, platform)
    macro = macros[cell.name]
    width, height = read_site(platform)
    if macro.height != height or macro.width % width:
        raise RouteError(
            f"size {microns(macro.width)} by {microns(macro.height)} um is not a whole number of "
            f"{platform['PLACE_SITE']} sites ({microns(width)} by {microns(height)} um)"
        )
    if not macro.pins:
        raise RouteError(f"the LEF gives {cell.name} no signal pin")

    instances, ports = [], {}
    for orient, row, left, right in COPIES:
        copy = f"{cell.name}_{orient.lower()}"
        under_test = Instance(copy, cell.name, orient, row, {pin: f"{copy}_{pin}" for pin in macro.pins})
        ports.update({f"{copy}_{pin}": direction for pin, direction in macro.pins.items()})

        placed = []
        for side, kinds in (("left", left), ("right", right)):
            prefix = f"{copy}_{side}"

            # inv_1 drives nand2_1, and their other pins are ports
            connections = {
                "tap": {},
                "inv": {"A": f"{prefix}_inv_A", "Y": f"{prefix}_inv_Y"},
                "nand": {"A": f"{prefix}_inv_Y", "B": f"{prefix}_nand_B", "Y": f"{prefix}_nand_Y"},
            }
            ports.update({f"{prefix}_inv_A": "input", f"{prefix}_nand_B": "input", f"{prefix}_nand_Y": "output"})
            placed += [Instance(f"{prefix}_{kind}", KIT[kind], orient, row, connections[kind]) for kind in kinds]
            if side == "left":
                placed.append(under_test)

        x = 0
        for instance in placed:
            instance.x = x
            x += macros[instance.master].width
        instances += placed

    # The core is as wide as the row, or as one site for each IO pin where that
    # is wider, with a spare site on each side.
    row_sites = x // width
    sites = max(row_sites, len(ports)) + 2
    for instance in instances:
        instance.x += (sites - row_sites) // 2 * width
    core = (MARGIN_SITES * width, MARGIN_ROWS * height,
            (MARGIN_SITES + sites) * width, (MARGIN_ROWS + ROWS) * height)
    die = (0, 0, core[2] + MARGIN_SITES * width, core[3] + MARGIN_ROWS * height)
    return Design(cell.name, instances, ports, (width, height), die, core)


def verilog(design):
    lines = [f"// routing test of {design.cell}, written by zunal/route.py", f"module {DESIGN} ("]
    lines.append(",\n".join(f"  {direction} {port}" for port, direction in design.ports.items()))
    lines.append(");")
    lines += [f"  wire {wire};" for wire in sorted(design.nets() - set(design.ports))]
    for instance in design.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.connections.items())
        lines.append(f"  {instance.master} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# script

SCRIPT = """\
# routing test of %(cell)s, written by zunal/route.py
set_thread_count %(threads)d
proc zunal_step {name} { puts "zunal-step $name" }
proc zunal_fail {message} { puts "zunal-error $message"; exit 1 }

zunal_step read_lef
read_lef %(tech_lef)s
read_lef %(kit_lef)s
%(cell_lef)s
zunal_step link
read_verilog %(verilog)s
link_design %(design)s
set block [ord::get_db_block]

zunal_step floorplan
initialize_floorplan -die_area {%(die)s} -core_area {%(core)s} -site %(site)s
source %(tracks)s
set rows {}
foreach row [$block getRows] {
  lassign [$row getOrigin] x y
  lappend rows [list $y $x [$row getOrient]]
}
set rows [lsort -integer -index 0 $rows]
if {[llength $rows] != %(rows)d} { zunal_fail "the floorplan has [llength $rows] rows, not %(rows)d" }

zunal_step place
proc zunal_place {name row x orient} {
  global block rows
  lassign [lindex $rows $row] row_y row_x row_orient
  if {$row_orient ne $orient} { zunal_fail "row $row has orientation $row_orient, not $orient for $name" }
  set inst [$block findInst $name]
  if {$inst eq "NULL"} { zunal_fail "no instance $name" }
  $inst setOrient $orient
  $inst setLocation [expr {$row_x + $x}] $row_y
  $inst setPlacementStatus FIRM
  set box [$inst getBBox]
  puts "zunal-placed $name [[$inst getMaster] getName] $orient [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
}
%(place)s

zunal_step power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name rails -voltage_domains CORE
add_pdn_stripe -grid rails -layer met1 -width 0.48 -pitch %(rail_pitch)s -offset 0 -followpins
pdngen

zunal_step place_pins
place_pins -hor_layers %(io_horizontal)s -ver_layers %(io_vertical)s

zunal_step check_placement
check_placement -verbose

# The platform's fastroute.tcl reads the routing layers from the environment,
# which the flow's make sets, so they are set here before it is sourced.
zunal_step global_route
set ::env(MIN_ROUTING_LAYER) %(min_layer)s
set ::env(MAX_ROUTING_LAYER) %(max_layer)s
set ::env(MIN_CLK_ROUTING_LAYER) %(min_clock_layer)s
source %(fastroute)s
global_route -verbose

zunal_step detailed_route
detailed_route -output_drc %(report)s -droute_end_iter %(end_iteration)d -verbose 1

zunal_step check
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} { continue }
  set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  set state [expr {[$net getWire] eq "NULL" ? "unrouted" : "routed"}]
  puts "zunal-net [$net getName] $terms $state"
}
puts "zunal-routed [design_is_routed -verbose]"
write_def %(def)s
puts "zunal-done"
"""


def tcl_path(path):
    text = str(Path(path).resolve())
    if re.search(r"[{}\\]", text):
        raise RouteError(f"the Tcl script cannot quote the path {text}")
    return "{" + text + "}"


def script(design, platform, folder, lef=None, threads=1):
    place = [f"zunal_place {i.name} {i.row} {i.x} {i.orient}" for i in design.instances]
    return SCRIPT % {
        "cell": design.cell,
        "threads": threads,
        "tech_lef": tcl_path(platform["TECH_LEF"]),
        "kit_lef": tcl_path(platform["SC_LEF"]),
        "cell_lef": f"zunal_step read_cell_lef\nread_lef {tcl_path(lef)}\n" if lef else "",
        "verilog": tcl_path(folder / "design.v"),
        "design": DESIGN,
        "die": " ".join(map(microns, design.die)),
        "core": " ".join(map(microns, design.core)),
        "site": platform["PLACE_SITE"],
        "tracks": tcl_path(platform["TRACKS"]),
        "rows": ROWS,
        "place": "\n".join(place),
        "rail_pitch": microns(2 * design.site[1]),
        "io_horizontal": platform["IO_PLACER_H"],
        "io_vertical": platform["IO_PLACER_V"],
        "min_layer": platform["MIN_ROUTING_LAYER"],
        "max_layer": platform["MAX_ROUTING_LAYER"],
        "min_clock_layer": platform["MIN_CLK_ROUTING_LAYER"],
        "fastroute": tcl_path(platform["FASTROUTE_TCL"]),
        "report": tcl_path(folder / REPORT),
        "end_iteration": END_ITERATION,
        "def": tcl_path(folder / "routed.def"),
    }


# violation report

@dataclass(frozen=True)
class Violation:
    kind: str
    sources: tuple
    box: tuple
    layer: str


REPORT_TYPE = re.compile(r"\s*violation type: (.*)")
REPORT_SOURCES = re.compile(r"\s*srcs:(.*)")
REPORT_COMMENT = re.compile(r"\s*(comment|congestion information): .*")
REPORT_BOX = re.compile(rf"\s*bbox = \(\s*({NUMBER})\s*,\s*({NUMBER})\s*\) - "
                        rf"\(\s*({NUMBER})\s*,\s*({NUMBER})\s*\) on Layer (\S+)\s*")


def parse_report(text, source="report"):
    lines = text.splitlines()
    violations = []
    i = 0

    def expect(pattern, what):
        nonlocal i
        line = lines[i] if i < len(lines) else None
        match = pattern.fullmatch(line) if line is not None else None
        if not match:
            found = "the end of the report" if line is None else repr(line)
            raise ReportError(f"{source}, line {i + 1}: expected {what}, found {found}")
        i += 1
        return match

    # type, sources, optional comment, box
    while i < len(lines):
        if not lines[i].strip():
            i += 1
            continue
        kind = expect(REPORT_TYPE, "'violation type:'")
        sources = expect(REPORT_SOURCES, "'srcs:'")
        if i < len(lines) and REPORT_COMMENT.fullmatch(lines[i]):
            i += 1
        box = expect(REPORT_BOX, "'bbox = (x, y) - (x, y) on Layer L'")
        corners = tuple(round(Decimal(value) * 1000) for value in box.groups()[:4])
        violations.append(Violation(kind[1].strip(), tuple(sources[1].split()), corners, box[5]))
    return violations


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"the detailed router wrote no violation report {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read violation report {path}: {error}") from None
    return parse_report(text, str(path))


# log

@dataclass
class Log:
    steps: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    iterations: int = 0
    count: int = None
    placed: dict = field(default_factory=dict)
    nets: dict = field(default_factory=dict)
    routed: str = None
    done: bool = False


PLACED = re.compile(rf"{MARK}placed (\S+) (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)")
NET = re.compile(rf"{MARK}net (\S+) (\d+) (routed|unrouted)")
NO_PATTERN = re.compile(r"\[WARNING DRT-0087\] No valid pattern for unique instance (\S+), master is (\S+?)\.?")
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+?)/(\S+) \((\S+)\)\.?")


def parse_log(text):
    log = Log()
    codes = set()
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i].strip()
        i += 1
        step = log.steps[-1] if log.steps else "start-up"
        if code := re.search(r"\[ERROR (\w+-\d+)\]", line):
            codes.add(code[1])

        # lines of the script
        if line.startswith(MARK):
            word, _, rest = line[len(MARK):].partition(" ")
            if word == "step":
                log.steps.append(rest)
            elif word == "error":
                log.errors.append(f"OpenROAD failed during {step}: {rest}")
            elif match := PLACED.fullmatch(line):
                log.placed[match[1]] = (match[2], match[3], tuple(int(v) for v in match.groups()[3:]))
            elif match := NET.fullmatch(line):
                log.nets[match[1]] = (int(match[2]), match[3])
            elif word == "routed":
                log.routed = rest
            elif line == f"{MARK}done":
                log.done = True
            else:
                log.errors.append(f"cannot read the script's line {line!r}")

        # pin access
        elif match := NO_PATTERN.fullmatch(line):
            log.errors.append(f"pin access found no valid access pattern for {match[1]} ({match[2]}) (DRT-0087)")
        elif match := NO_ACCESS.fullmatch(line):
            log.errors.append(f"pin access found no access point for pin {match[2]} of {match[1]} ({match[3]}) "
                              "(DRT-0073)")
        elif "[ERROR DRT-0085]" in line:
            instances = []
            while i < len(lines) and re.fullmatch(r"\S+", lines[i].strip()) and not lines[i].startswith(MARK):
                instances.append(lines[i].strip())
                i += 1
            log.errors.append(f"pin access found no valid access pattern combination for instances {' '.join(instances)} "
                              "(DRT-0085)")

        # detailed routing
        elif re.search(r"\[INFO DRT-0195\] Start \d+\w* optimization iteration", line):
            log.iterations += 1
        elif match := re.search(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", line):
            log.count = int(match[1])

        # other warnings and errors
        elif "[WARNING" in line and step == "read_cell_lef":
            log.errors.append(f"OpenROAD warned while reading the cell's LEF: {line}")
        elif code:
            log.errors.append(f"OpenROAD failed during {step}: {line}")
        elif line.startswith("Error: "):
            # the Tcl error that ends the script repeats a logged error by its code
            repeated = re.search(r", \d+ (\w+-\d+)$", line)
            if not (repeated and repeated[1] in codes):
                log.errors.append(f"OpenROAD failed during {step}: {line}")
    return log


# judgement

def placement_problems(design, placed):
    problems, rows = [], {}
    for instance in design.instances:
        if instance.name not in placed:
            problems.append(f"OpenROAD did not place {instance.name}")
            continue
        master, orient, box = placed[instance.name]
        if (master, orient) != (instance.master, instance.orient):
            problems.append(f"OpenROAD placed {instance.name} as {master} {orient}, "
                            f"not {instance.master} {instance.orient}")
        rows.setdefault(instance.row, []).append((instance.name, box))
    for row in rows.values():
        for (left, a), (right, b) in zip(row, row[1:]):
            if a[2] != b[0] or a[1] != b[1]:
                problems.append(f"{left} and {right} do not abut")
    return problems


def judge(design, log, report, returncode):
    problems = list(log.errors)
    step = log.steps[-1] if log.steps else "start-up"
    if returncode and not problems:
        how = f"was killed by signal {-returncode}" if returncode < 0 else f"exited with status {returncode}"
        problems.append(f"OpenROAD {how} during {step}")
    if not log.done and not problems:
        problems.append("OpenROAD stopped before the end of the script")
    if "place" in log.steps[:-1]:
        problems += placement_problems(design, log.placed)

    # A run that failed before the router wrote its report has no count, and its
    # failure says why; any other run without a readable report fails for that.
    violations = None
    if "detailed_route" not in log.steps:
        if not problems:
            problems.append("OpenROAD did not reach detailed routing")
    elif Path(report).exists() or not problems:
        try:
            violations = read_report(report)
        except ReportError as error:
            problems.append(str(error))

    # violation count
    if violations is not None:
        if log.count is None:
            problems.append("the router's log gives no count of violations")
        elif log.count != len(violations):
            problems.append(f"the violation report lists {len(violations)} violations, "
                            f"the router's last iteration counted {log.count}")
        if violations:
            problems.append(f"detailed routing ended with {len(violations)} violations after "
                            f"{log.iterations} of at most {END_ITERATION} iterations")
        for violation in violations:
            box = " ".join(map(microns, violation.box))
            problems.append(f"{violation.kind} on {violation.layer} at {box} ({' '.join(violation.sources)})")

    # routed nets
    if log.done:
        if log.routed != "1":
            problems.append(f"OpenROAD's design_is_routed gives {log.routed!r}, not 1")
        for net in sorted(design.nets() - set(log.nets)):
            problems.append(f"signal net {net} is missing from the routed design")
        for net, (terms, state) in sorted(log.nets.items()):
            if state != "routed":
                problems.append(f"signal net {net} is not routed")
            elif terms < 2:
                problems.append(f"signal net {net} has {terms} terminal")
    return violations, problems


# run

@dataclass
class Result:
    cell: str
    folder: Path
    seconds: float
    violations: list
    problems: list
    placed: dict

    @property
    def passed(self):
        return not self.problems

    def line(self):
        count = "no violation count" if self.violations is None else f"{len(self.violations)} violations"
        verdict = "PASS" if self.passed else "FAIL"
        return f"route: {verdict} {self.cell}: {count}, {self.seconds:.1f} s ({self.folder})"

    def message(self):
        return "\n".join([self.line()] + [f"route:   {problem}" for problem in self.problems])


def cpus():
    return len(os.sched_getaffinity(0))


def route(cell, out, platform=None, threads=1, openroad=OPENROAD):
    platform = platform or read_platform()
    design = build_design(cell, platform)
    program = shutil.which(openroad)
    if program is None:
        raise RouteError(f"cannot run {openroad}: it is not on PATH")

    Path(out).mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{cell.name}-", dir=out)).resolve()
    tcl = folder / "route.tcl"
    (folder / "design.v").write_text(verilog(design))
    tcl.write_text(script(design, platform, folder, cell.lef, threads))

    start = time.monotonic()
    try:
        completed = subprocess.run(
            [os.path.abspath(program), "-no_init", "-no_splash", "-exit", str(tcl)],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, errors="replace", timeout=HANG_GUARD,
        )
        output, returncode = completed.stdout, completed.returncode
    except subprocess.TimeoutExpired as error:
        # the output so far comes as bytes, whatever text=True asks for
        output = (error.stdout or b"").decode(errors="replace")
        output += f"\n{MARK}error OpenROAD hung and was stopped after {HANG_GUARD} s\n"
        returncode = -9
    seconds = time.monotonic() - start
    (folder / "openroad.log").write_text(output)

    log = parse_log(output)
    violations, problems = judge(design, log, folder / REPORT, returncode)
    return Result(cell.name, folder, seconds, violations, problems, log.placed)


def library_lefs(config=CONFIG, root=ROOT):
    try:
        library = tomllib.loads(Path(config).read_text()).get("library", {})
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RouteError(f"cannot read {config}: {error}") from None
    cells, patterns = library.get("cells"), library.get("lef")
    if not cells or not isinstance(cells, list) or not isinstance(patterns, list) or len(patterns) != 1:
        raise RouteError(f"{config} lists no [library] cells with one lef pattern")
    return {cell: Path(root) / patterns[0].format(cell=cell) for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m zunal.route",
        description="Place each cell beside kit cells in sky130hd rows and route every pin in OpenROAD.",
    )
    parser.add_argument("cells", nargs="*", help="cells to route (default: the library cells of signoff/zunal.toml)")
    parser.add_argument("--lef-dir", type=Path, default=ROOT / "build" / "lef", help="folder of CELL.lef")
    parser.add_argument("--kit", action="append", default=[], metavar="CELL",
                        help="also route this kit cell from the kit's own LEF")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "route", help="folder for the run folders")
    parser.add_argument("--jobs", type=int, default=cpus(), help="runs at once")
    arguments = parser.parse_args(argv)

    try:
        names = arguments.cells or ([] if arguments.kit else list(library_lefs()))
        platform = read_platform()
    except RouteError as error:
        print(f"route: {error}", file=sys.stderr)
        return 1
    cells = [Cell(name, arguments.lef_dir / f"{name}.lef") for name in names]
    cells += [Cell(name) for name in arguments.kit]
    jobs = max(1, min(arguments.jobs, len(cells)))
    threads = max(1, cpus() // jobs)

    def run(cell):
        try:
            return route(cell, arguments.out, platform, threads)
        except RouteError as error:
            return error

    failed = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for cell, result in zip(cells, pool.map(run, cells)):
            if isinstance(result, RouteError):
                print(f"route: FAIL {cell.name}: {result}", file=sys.stderr)
                failed += 1
            else:
                print(result.line() if result.passed else result.message(), flush=True)
                failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
