import os
import re
import subprocess
from pathlib import Path

import pytest

from benches import common, delay
from benches.common import BenchError
from zunal.gates import Gate, Not, Pin, all_of, conjunction, disjunction, none_of

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = "tt_025C_1v80"
VDD = 1.8
MODEL_FILES = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global", "models_fet")


# The tt section of the combined library, with its fet models only, which ngspice
# reads in about a second where the whole library takes five.
def header(folder):
    path = Path(folder) / "header.spice"
    continuous = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"
    lines = [f"* {TYPICAL}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f'.include "{continuous / name}.spice"' for name in MODEL_FILES]
    lines += [".temp 25", f".param vdd={VDD}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def named(cell):
    return {arc["name"]: arc for arc in delay.arcs(cell)}


def high(arc):
    return {pin for pin, value in arc["side"].items() if value}


# arcs

@pytest.mark.parametrize("cell, rises, falls", [("th22_1", 2, 2), ("th23_1", 6, 3), ("th22n_1", 3, 5),
                                                ("th34w2_1", 12, 4)])
def test_arcs_from_the_gate_table(cell, rises, falls):
    plan = delay.sequence(cell)
    assert [arc["edge"] for arc in plan].count("rise") == rises
    assert [arc["edge"] for arc in plan].count("fall") == falls
    names = [arc["name"] for arc in plan]
    assert len(set(names)) == len(names)
    assert all(re.fullmatch(r"\w+", name) for name in names)


def test_th22_arcs():
    assert sorted(named("th22_1")) == ["fall_a", "fall_b", "rise_a_b1", "rise_b_a1"]


def test_th23_sets_from_one_side_input():
    arcs = named("th23_1")
    assert {name for name in arcs if name.startswith("rise_a")} == {"rise_a_b1c0", "rise_a_b0c1"}
    assert all(len(high(arc)) == 1 for arc in arcs.values() if arc["edge"] == "rise")
    assert all(not high(arc) and arc["stored"] == 1 for arc in arcs.values() if arc["edge"] == "fall")


def test_th34w2_side_states():
    rises = [arc for arc in delay.arcs("th34w2_1") if arc["edge"] == "rise"]
    sides = {trigger: sorted(sorted(high(arc)) for arc in rises if arc["trigger"] == trigger)
             for trigger in "ABCD"}
    assert sides["B"] == [["A"], ["C", "D"]]
    assert sides["C"] == [["A"], ["B", "D"]]
    assert sides["D"] == [["A"], ["B", "C"]]
    assert len(sides["A"]) == 6 and ["B", "C", "D"] not in sides["A"]


def test_th22n_rst_arcs():
    arcs = delay.arcs("th22n_1")
    falls = [arc for arc in arcs if arc["trigger"] == "RST" and arc["edge"] == "fall"]
    rises = [arc for arc in arcs if arc["trigger"] == "RST" and arc["edge"] == "rise"]
    assert sorted((arc["side"]["A"], arc["side"]["B"]) for arc in falls) == [(0, 1), (1, 0), (1, 1)]
    assert all(arc["level"] == 1 and arc["stored"] == 1 for arc in falls)
    assert [(arc["name"], arc["level"], arc["stored"]) for arc in rises] == [("rise_rst_a1b1", 0, 0)]
    assert all(arc["side"]["RST"] == 0 for arc in arcs if arc["trigger"] != "RST")


@pytest.mark.parametrize("cell", ["th22_1", "th23_1", "th22n_1", "th34w2_1"])
def test_moves_reach_each_side_state_one_input_at_a_time(cell):
    levels = dict.fromkeys(delay.gate(cell).inputs, 0)
    for arc in delay.sequence(cell):
        entry_moves, side_moves, trigger = arc["moves"]
        for pin, level, _ in entry_moves + side_moves:
            assert levels[pin] != level
            levels[pin] = level
        assert levels == arc["before"]
        assert not any(switches for _, _, switches in side_moves)
        assert trigger == [(arc["trigger"], arc["level"], True)]
        levels[arc["trigger"]] = arc["level"]


def test_entry_that_does_not_force_fails():
    odd = Gate("odd", ("A", "B"), conjunction(Pin("A"), Not(Pin("B"))), none_of("A", "B"), order=0,
               kit_cell="", drive=1, use="test")
    with pytest.raises(BenchError, match="does not force Z to 1"):
        delay.sequence(odd)


def test_way_through_a_reset_fails():
    # every order of B and C from A=B=C=1 to A=1 B=C=0 passes a reset
    odd = Gate("odd", ("A", "B", "C"), all_of("A", "B", "C"),
               disjunction(none_of("A", "B", "C"), conjunction(Pin("A"), Not(Pin("B")), Pin("C")),
                           conjunction(Pin("A"), Pin("B"), Not(Pin("C")))),
               order=0, kit_cell="", drive=1, use="test")
    with pytest.raises(BenchError, match="leaves Z at 0, not 1"):
        delay.sequence(odd)


def test_trigger_that_does_not_switch_fails():
    arc = dict(named("th22_1")["rise_a_b1"], before={"A": 0, "B": 0}, side={"B": 0})
    with pytest.raises(BenchError, match="rise_a_b1: A to 1 leaves Z at 0"):
        delay.sequence("th22_1", [arc])


# reading the measurements

# arc i starts at i + 1 ns and takes 0.3 (i + 1) ns
def output(plan, skip=()):
    lines = []
    for index, arc in enumerate(plan):
        stored = arc["stored"]
        found = {"tin": 1e-9 * (index + 1), "tz": 1.3e-9 * (index + 1),
                 "zbefore": VDD * stored, "zafter": VDD * (1 - stored)}
        lines += [f"{kind}{index} = {value:e}" for kind, value in found.items()
                  if f"{kind}{index}" not in skip]
    return "\n".join(lines) + "\n"


def test_delays_are_read_per_arc():
    plan = delay.sequence("th22_1")
    measured = delay.delays(plan, output(plan), VDD)
    assert [arc["delay_ns"] for arc in measured] == pytest.approx([0.3, 0.6, 0.9, 1.2])


def test_z_that_never_crosses_fails():
    plan = delay.sequence("th22_1")
    with pytest.raises(BenchError, match="fall_a: Z does not fall through half rail within 3 ns of A"):
        delay.delays(plan, output(plan, skip={"tz1"}), VDD)


def test_missing_measurement_fails():
    plan = delay.sequence("th22_1")
    with pytest.raises(BenchError, match="rise_b_a1: ngspice gave no value for zbefore2"):
        delay.delays(plan, output(plan, skip={"zbefore2"}), VDD)


def test_garbled_output_fails():
    plan = delay.sequence("th22_1")
    with pytest.raises(BenchError, match="rise_a_b1: ngspice gave no value for tin0"):
        delay.delays(plan, output(plan).replace("tin0 = ", "tin0 = x"), VDD)


@pytest.mark.parametrize("offset, passes", [(1e-12, True), (-1e-12, False)])
def test_z_must_cross_after_the_trigger(offset, passes):
    plan = delay.sequence("th22_1")
    text = output(plan).replace("tz0 = 1.300000e-09", f"tz0 = {1e-9 + offset:e}")
    if passes:
        assert delay.delays(plan, text, VDD)[0]["delay_ns"] == pytest.approx(0.001)
    else:
        with pytest.raises(BenchError, match="rise_a_b1: Z crosses half rail 0.001 ns before A"):
            delay.delays(plan, text, VDD)


def measured(stored, before, after):
    return [{"name": "arc", "stored": stored, "z_before": before, "z_after": after}]


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("share, passes", [(0.1 - 0.001, True), (0.1 + 0.001, False)])
def test_z_must_sit_at_its_rail_before_the_trigger(stored, share, passes):
    before = VDD * stored + (share * VDD if stored == 0 else -share * VDD)
    problems = delay.rail_problems(measured(stored, before, VDD * (1 - stored)), VDD)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1 and "before the trigger" in problems[0]


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("share, passes", [(0.1 - 0.001, True), (0.1 + 0.001, False)])
def test_z_must_reach_the_new_rail_in_the_window(stored, share, passes):
    after = VDD * (1 - stored) + (share * VDD if stored == 1 else -share * VDD)
    problems = delay.rail_problems(measured(stored, VDD * stored, after), VDD)
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1 and "end of the window" in problems[0]


def test_z_off_its_rail_fails_the_arc():
    plan = delay.sequence("th22_1")
    with pytest.raises(BenchError, match=r"fall_a: Z is at 1\.500 V before"):
        delay.delays(plan, output(plan).replace(f"zbefore1 = {VDD:e}", "zbefore1 = 1.5"), VDD)


# the figures

def timed(edge, value):
    return {"edge": edge, "delay_ns": value}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_each_edge(order):
    arcs = [timed("rise", 0.4), timed("fall", 0.9), timed("rise", 0.7), timed("fall", 0.5)][::order]
    assert delay.slowest(arcs) == {"rise_ns": 0.7, "fall_ns": 0.9, "delay_ns": 0.9}


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_rise_beats_fall(order):
    arcs = [timed("rise", 1.2), timed("fall", 0.9)][::order]
    assert delay.slowest(arcs)["delay_ns"] == 1.2


def test_slowest_without_a_fall_fails():
    with pytest.raises(BenchError, match="no fall arc"):
        delay.slowest([timed("rise", 0.4)])


# the netlist

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        delay.measure("th22_1", tmp_path / "none.spice", header(tmp_path), tmp_path / "run", VDD, TYPICAL)


@pytest.mark.parametrize("change, message", [
    (lambda text: b"", "no .subckt th22_1"),
    (lambda text: b"\xff\xfe\x00\x81garbage", "cannot read"),
    (lambda text: text.replace(b".ends", b""), "has no .ends"),
])
def test_garbled_netlist_fails(tmp_path, change, message):
    source = tmp_path / "th22_1.spice"
    source.write_bytes(change((EXTRACTED / "th22_1.spice").read_bytes()))
    with pytest.raises(BenchError, match=message):
        delay.measure("th22_1", source, header(tmp_path), tmp_path / "run", VDD, TYPICAL)


def without_pull_up(source, destination):
    kept = [line for line in Path(source).read_text().splitlines()
            if not (line.startswith("X") and line.split()[2] == "zn" and "pfet" in line)]
    Path(destination).write_text("\n".join(kept) + "\n")


def test_z_that_cannot_rise_fails_in_simulation(tmp_path):
    without_pull_up(EXTRACTED / "th22_1.spice", tmp_path / "th22_1.spice")
    chosen = [named("th22_1")["rise_a_b1"]]
    with pytest.raises(BenchError, match="rise_a_b1: Z does not rise through half rail"):
        delay.measure("th22_1", tmp_path / "th22_1.spice", header(tmp_path), tmp_path / "run", VDD, TYPICAL,
                      chosen)


# the command

def settings(tmp_path, **changes):
    values = {"SIGNOFF_NETLIST": str(EXTRACTED / "th22_1.spice"), "SIGNOFF_HEADER": str(header(tmp_path)),
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": TYPICAL}
    return values | changes


def test_command_without_signoff_fails(monkeypatch, capsys):
    for key in common.ENVIRONMENT:
        monkeypatch.delenv(key, raising=False)
    assert delay.main(["th22_1"]) == 1
    assert "not set" in capsys.readouterr().err


def test_command_with_a_garbled_vdd_fails(monkeypatch, tmp_path, capsys):
    for key, value in settings(tmp_path, SIGNOFF_VDD="1v8").items():
        monkeypatch.setenv(key, value)
    assert delay.main(["th22_1"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_command_fails_on_an_ngspice_error(monkeypatch, tmp_path, capsys):
    for key, value in settings(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice")).items():
        monkeypatch.setenv(key, value)
    assert delay.main(["th22_1"]) == 1
    assert "th22_1: ngspice" in capsys.readouterr().err


def test_command_prints_every_arc_and_the_figures(monkeypatch, tmp_path, capsys):
    for key, value in settings(tmp_path).items():
        monkeypatch.setenv(key, value)
    assert delay.main(["th22_1"]) == 0
    lines = re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M)
    printed = {name: float(value) for name, value in lines}
    arcs = ["rise_a_b1", "fall_a", "rise_b_a1", "fall_b"]
    assert list(printed) == arcs + ["rise_ns", "fall_ns", "delay_ns"]
    assert printed["rise_ns"] == max(printed["rise_a_b1"], printed["rise_b_a1"])
    assert printed["fall_ns"] == max(printed["fall_a"], printed["fall_b"])
    assert printed["delay_ns"] == max(printed[name] for name in arcs)
    assert 0.1 < printed["delay_ns"] < 1.0


# A second simulation of th23_1's fall from A, written apart from the bench: B and C
# are held low, Z starts high from .ic, and ngspice's own trig and targ time A's fall.
def single_arc(folder, header_path):
    folder.mkdir(parents=True)
    half = VDD / 2
    deck = [
        "* th23_1 fall from A",
        f'.include "{header_path}"',
        f'.include "{EXTRACTED / "th23_1.spice"}"',
        "xcell a b c 0 0 vpwr vpwr z th23_1",
        f"vpwr vpwr 0 {VDD}",
        f"va a 0 pwl(0 {VDD} 1n {VDD} 1.1n 0)",
        "vb b 0 0",
        "vc c 0 0",
        "cload z 0 5f",
        f".ic v(z)={VDD} v(xcell.zn)=0",
        ".control",
        "set num_threads=1",
        "tran 1p 4n",
        "meas tran zstart find v(z) at=0.9n",
        f"meas tran tfall trig v(a) val={half} fall=1 targ v(z) val={half} fall=1",
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "single.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "single.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M))
    assert run.returncode == 0 and "tfall" in values, run.stdout + run.stderr
    assert float(values["zstart"]) > 0.9 * VDD
    return float(values["tfall"]) * 1e9


def test_bench_matches_a_second_simulation(tmp_path):
    header_path = header(tmp_path)
    second = single_arc(tmp_path / "single", header_path)
    arcs = {arc["name"]: arc["delay_ns"]
            for arc in delay.measure("th23_1", EXTRACTED / "th23_1.spice", header_path, tmp_path / "run", VDD,
                                     TYPICAL)}
    ratio = arcs["fall_a"] / second
    print(f"bench fall_a {arcs['fall_a']:.4f} ns, second simulation {second:.4f} ns, ratio {ratio:.4f}, "
          f"rise_a_b1c0 {arcs['rise_a_b1c0']:.4f} ns, rise_a_b0c1 {arcs['rise_a_b0c1']:.4f} ns")
    assert arcs["fall_a"] > 1.5 * max(arcs["rise_a_b1c0"], arcs["rise_a_b0c1"])
    assert 0.9 <= ratio <= 1.1
