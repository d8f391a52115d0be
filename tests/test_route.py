import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from zunal import route
from zunal.route import Cell, ReportError, RouteError

ROOT = Path(__file__).resolve().parents[1]
BLOCKED = ROOT / "tests" / "cases" / "route" / "th23_1_blocked.lef"
BLOCK_MARK = "# blocks pin A"
CONTROL = "sky130_fd_sc_hd__maj3_1"
TAP, INV, NAND = route.KIT["tap"], route.KIT["inv"], route.KIT["nand"]

try:
    LIBRARY = route.library_lefs()
    LIBRARY_ERROR = None
except RouteError as error:
    LIBRARY = {}
    LIBRARY_ERROR = str(error)


def blocks(line):
    return line.rstrip().endswith(BLOCK_MARK)


# Every OpenROAD run of this file starts at once in its own thread, and each test
# waits for the run it reads, so the file takes about as long as its slowest run.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    out = tmp_path_factory.mktemp("route")
    unblocked = out / "th23_1_unblocked.lef"
    unblocked.write_text("".join(line for line in BLOCKED.read_text().splitlines(True) if not blocks(line)))

    cells = {"blocked": Cell("th23_1_blocked", BLOCKED), "unblocked": Cell("th23_1_blocked", unblocked)}
    platform = route.read_platform()
    threads = max(1, route.cpus() // (len(cells) + 1))
    control = [sys.executable, "-m", "zunal.route", "--kit", CONTROL, "--out", str(out), "--jobs", "1"]

    with ThreadPoolExecutor(max_workers=len(cells) + 1) as pool:
        futures = {key: pool.submit(route.route, cell, out, platform, threads) for key, cell in cells.items()}
        futures["control"] = pool.submit(subprocess.run, control, cwd=ROOT, capture_output=True, text=True,
                                         timeout=route.HANG_GUARD)
        yield futures


# library cells, which `make route` routes from the built LEF views

def test_library_lists_cells():
    assert LIBRARY, LIBRARY_ERROR


def test_library_holds_every_cell_of_the_makefile():
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("LIBRARY_CELLS "))
    assert sorted(LIBRARY) == sorted(line.partition(":=")[2].split())


def test_control_cell_routes_from_the_command_line(runs):
    completed = runs["control"].result()
    assert completed.returncode == 0, completed.stdout + completed.stderr
    lines = completed.stdout.splitlines()
    assert len(lines) == 1, completed.stdout
    assert re.fullmatch(rf"route: PASS {CONTROL}: 0 violations, \d+\.\d s \(.*\)", lines[0]), lines[0]


# blocked pin

def test_blocked_case_says_that_it_is_deliberate():
    lines = BLOCKED.read_text().splitlines()
    assert lines[0].startswith("# Deliberate test case")
    assert sum(map(blocks, lines)) == 2


def test_blocked_pin_fails(runs):
    result = runs["blocked"].result()
    assert not result.passed
    message = result.message()
    assert message.startswith("route: FAIL th23_1_blocked: "), message
    assert any(problem.startswith(("pin access", "detailed routing ended with")) for problem in result.problems), \
        message


def test_blocked_case_routes_without_its_obstructions(runs):
    result = runs["unblocked"].result()
    if not result.passed:
        pytest.fail(result.message(), pytrace=False)
    assert result.violations == []


def test_copies_stand_between_abutting_kit_cells(runs):
    placed = runs["unblocked"].result().placed
    beside = set()
    for orient in ("R0", "MX"):
        row = sorted((box, master) for master, o, box in placed.values() if o == orient)
        masters = [master for _, master in row]
        i = masters.index("th23_1_blocked")
        assert set(masters[:i]) == set(masters[i + 1:]) == {TAP, INV, NAND}
        assert all(a[2] == b[0] and a[1] == b[1] for (a, _), (b, _) in zip(row, row[1:]))
        beside |= {("left", masters[i - 1]), ("right", masters[i + 1])}

    # over the two copies, inv_1 and nand2_1 each abut the cell on both sides
    assert beside == {("left", INV), ("left", NAND), ("right", INV), ("right", NAND)}


# set-up failures

def test_missing_lef_fails(tmp_path):
    with pytest.raises(RouteError, match=r"^LEF file .*nothere\.lef does not exist$"):
        route.route(Cell("th22_1", tmp_path / "nothere.lef"), tmp_path)
    assert not list(tmp_path.iterdir())


def test_missing_lef_fails_on_the_command_line(tmp_path, capsys):
    assert route.main(["--lef-dir", str(tmp_path), "--out", str(tmp_path), "th22_1"]) == 1
    error = capsys.readouterr().err
    assert f"route: FAIL th22_1: LEF file {tmp_path / 'th22_1.lef'} does not exist" in error


def test_lef_without_the_cell_fails(tmp_path):
    lef = tmp_path / "other.lef"
    lef.write_text(BLOCKED.read_text())
    with pytest.raises(RouteError, match=r"^LEF file .*other\.lef defines no macro th22_1$"):
        route.route(Cell("th22_1", lef), tmp_path)


def test_cell_off_the_site_grid_fails(tmp_path):
    lef = tmp_path / "wide.lef"
    lef.write_text(BLOCKED.read_text().replace("SIZE 5.980 BY 2.720", "SIZE 6.000 BY 2.720"))
    with pytest.raises(RouteError, match=r"^size 6\.000 by 2\.720 um is not a whole number of unithd"):
        route.route(Cell("th23_1_blocked", lef), tmp_path)


def test_kit_name_fails(tmp_path):
    with pytest.raises(RouteError, match=f"the kit has a cell named {CONTROL}"):
        route.route(Cell(CONTROL, BLOCKED), tmp_path)


def test_library_list_is_read_from_the_config(tmp_path):
    config = tmp_path / "zunal.toml"
    config.write_text('[library]\ncells = ["a_1", "b_1"]\nlef = ["lef/{cell}.lef"]\n')
    assert route.library_lefs(config, tmp_path) == {"a_1": tmp_path / "lef/a_1.lef", "b_1": tmp_path / "lef/b_1.lef"}
    config.write_text('[library]\ncells = []\nlef = ["lef/{cell}.lef"]\n')
    with pytest.raises(RouteError, match=r"lists no \[library\] cells"):
        route.library_lefs(config, tmp_path)


def test_design_ties_every_pin_to_its_own_port():
    design = route.build_design(Cell(CONTROL), route.read_platform())
    copies = [i for i in design.instances if i.master == CONTROL]
    assert [(i.orient, i.row) for i in copies] == [("R0", 2), ("MX", 1)]
    nets = [net for i in copies for net in i.connections.values()]
    assert sorted(nets) == sorted(f"{CONTROL}_{o}_{p}" for o in ("r0", "mx") for p in "ABCX")
    assert all(net in design.ports for net in nets)
    assert design.ports[f"{CONTROL}_r0_X"] == "output"
    text = route.verilog(design)
    assert f"{CONTROL} {CONTROL}_mx (.A({CONTROL}_mx_A), .B({CONTROL}_mx_B)" in text


# violation report

REPORT = """\
violation type: Metal Spacing
\tsrcs: net:th22_1_r0_A obstruction
\tbbox = (7.9650, 11.6600) - (7.9800, 11.8450) on Layer met1
violation type: Short
\tsrcs: net:th22_1_r0_B inst:th22_1_r0
\tcomment: same-net shape
\tbbox = ( 1.5, 2 ) - ( 1.6, 2.1 ) on Layer li1

"""


def test_report_parses():
    first, second = route.parse_report(REPORT)
    assert (first.kind, first.sources, first.box, first.layer) == (
        "Metal Spacing", ("net:th22_1_r0_A", "obstruction"), (7965, 11660, 7980, 11845), "met1")
    assert (second.kind, second.box, second.layer) == ("Short", (1500, 2000, 1600, 2100), "li1")


def test_empty_report_has_no_violations():
    assert route.parse_report("") == []
    assert route.parse_report("\n\n") == []


@pytest.mark.parametrize("text, where", [
    ("Number of violations = 0\n", "line 1: expected 'violation type:'"),
    ("violation type: Short\n", "line 2: expected 'srcs:'"),
    ("violation type: Short\n\tsrcs: net:a\n", "line 3: expected 'bbox"),
    ("violation type: Short\n\tsrcs: net:a\n\tbbox = (1, 2) - (3, x) on Layer met1\n", "line 3: expected 'bbox"),
    ("violation type: Short\n\tsrcs: net:a\n\tbbox = (1, 2) - (3, 4) on Layer met1\ngarbage\n",
     "line 4: expected 'violation type:'"),
    ("violation type: Short\n\tbbox = (1, 2) - (3, 4) on Layer met1\n", "line 2: expected 'srcs:'"),
], ids=["log-line", "cut-after-type", "cut-after-sources", "bad-number", "trailing-junk", "no-sources"])
def test_garbled_report_fails(text, where):
    with pytest.raises(ReportError, match=re.escape(where)):
        route.parse_report(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="the detailed router wrote no violation report"):
        route.read_report(tmp_path / "violations.rpt")


# OpenROAD logs

PIN_ACCESS_LOG = f"""\
zunal-step detailed_route
[INFO DRT-0165] Start pin access.
[INFO DRT-0078]   Complete 22 pins.
[WARNING DRT-0087] No valid pattern for unique instance {CONTROL}_r0, master is {CONTROL}.
[INFO DRT-0081]   Complete 4 unique inst patterns.
[ERROR DRT-0085] Valid access pattern combination not found for 
{CONTROL}_r0_left_nand
{CONTROL}_r0
{CONTROL}_r0_right_inv
Error: route.tcl, 90 DRT-0085
"""


def judge(log_text, tmp_path, returncode):
    design = route.build_design(Cell(CONTROL), route.read_platform())
    return route.judge(design, route.parse_log(log_text), tmp_path / "violations.rpt", returncode)


def test_pin_access_failure_names_the_cell(tmp_path):
    violations, problems = judge(PIN_ACCESS_LOG, tmp_path, returncode=1)
    assert violations is None
    assert problems == [
        f"pin access found no valid access pattern for {CONTROL}_r0 ({CONTROL}) (DRT-0087)",
        f"pin access found no valid access pattern combination for instances "
        f"{CONTROL}_r0_left_nand {CONTROL}_r0 {CONTROL}_r0_right_inv (DRT-0085)",
    ]


def test_no_access_point_names_the_pin(tmp_path):
    log = f"zunal-step detailed_route\n[ERROR DRT-0073] No access point for {CONTROL}_mx/B ({CONTROL}).\n"
    _, problems = judge(log, tmp_path, returncode=1)
    assert problems == [f"pin access found no access point for pin B of {CONTROL}_mx ({CONTROL}) (DRT-0073)"]


def test_error_before_routing_fails(tmp_path):
    log = "zunal-step global_route\n[ERROR GRT-0229] Vertical edge usage exceeds the maximum allowed.\n" \
          "Error: route.tcl, 70 GRT-0229\n"
    violations, problems = judge(log, tmp_path, returncode=1)
    assert violations is None
    assert problems == ["OpenROAD failed during global_route: [ERROR GRT-0229] Vertical edge usage exceeds "
                        "the maximum allowed."]


def test_crash_fails(tmp_path):
    _, problems = judge("zunal-step detailed_route\n", tmp_path, returncode=-11)
    assert problems == ["OpenROAD was killed by signal 11 during detailed_route"]


def test_garbled_script_line_fails(tmp_path):
    _, problems = judge("zunal-step place\nzunal-placed x\nzunal-step detailed_route\n", tmp_path, returncode=0)
    assert "cannot read the script's line 'zunal-placed x'" in problems


# stand-in for OpenROAD

# It prints the log of a finished run without the placing step, and writes the
# violation report that a test asks for.
FAKE = """\
#!{python}
import os, re, sys, time
from pathlib import Path
design = Path("design.v").read_text()
report = os.environ["FAKE_REPORT"]
print("zunal-step read_lef")
print("zunal-step detailed_route", flush=True)
time.sleep(int(os.environ["FAKE_SLEEP"]))
for i in range(int(os.environ["FAKE_ITERATIONS"])):
    print(f"[INFO DRT-0195] Start {{i}}th optimization iteration.")
    print(f"[INFO DRT-0199]   Number of violations = {{os.environ['FAKE_COUNT']}}.")
if report != "none":
    Path("violations.rpt").write_text(report)
print("zunal-step check")
nets = set(re.findall(r"\\.\\w+\\((\\w+)\\)", design))
for net in sorted(nets):
    print(f"zunal-net {{net}} 2 routed")
print("zunal-routed 1")
print("zunal-done")
"""


@pytest.fixture
def fake_openroad(tmp_path, monkeypatch):
    path = tmp_path / "openroad"
    path.write_text(FAKE.format(python=sys.executable))
    path.chmod(0o755)

    def run(report, count=0, iterations=1, sleep=0):
        monkeypatch.setenv("FAKE_REPORT", report)
        monkeypatch.setenv("FAKE_SLEEP", str(sleep))
        monkeypatch.setenv("FAKE_COUNT", str(count))
        monkeypatch.setenv("FAKE_ITERATIONS", str(iterations))
        return route.route(Cell(CONTROL), tmp_path / "out", openroad=str(path))

    return run


def test_stand_in_run_with_an_empty_report_passes(fake_openroad):
    result = fake_openroad("")
    assert result.passed, result.message()
    assert result.violations == []


def test_run_without_a_report_fails(fake_openroad):
    result = fake_openroad("none")
    assert not result.passed
    assert result.violations is None
    assert any("the detailed router wrote no violation report" in problem for problem in result.problems)
    assert "no violation count" in result.line()


def test_run_with_a_garbled_report_fails(fake_openroad):
    result = fake_openroad("violation type: Short\nnot a source line\n")
    assert not result.passed
    assert any("line 2: expected 'srcs:'" in problem for problem in result.problems)


def test_run_with_violations_at_the_iteration_limit_fails(fake_openroad):
    report = REPORT.replace("th22_1", CONTROL)
    result = fake_openroad(report, count=2, iterations=route.END_ITERATION)
    assert not result.passed
    assert len(result.violations) == 2
    assert f"detailed routing ended with 2 violations after {route.END_ITERATION} of at most " \
           f"{route.END_ITERATION} iterations" in result.problems
    assert f"route: FAIL {CONTROL}: 2 violations" in result.line()


def test_report_and_log_that_disagree_fail(fake_openroad):
    result = fake_openroad("", count=3)
    assert "the violation report lists 0 violations, the router's last iteration counted 3" in result.problems


def test_hung_run_fails(fake_openroad, monkeypatch):
    monkeypatch.setattr(route, "HANG_GUARD", 1)
    result = fake_openroad("", sleep=60)
    assert not result.passed
    assert result.problems == ["OpenROAD failed during detailed_route: OpenROAD hung and was stopped after 1 s"]


def test_module_runs(tmp_path):
    completed = subprocess.run(
        [sys.executable, "-m", "zunal.route", "--lef-dir", str(tmp_path), "--out", str(tmp_path), "nocell_1"],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )
    assert completed.returncode == 1
    assert "route: FAIL nocell_1: LEF file" in completed.stderr
