from collections import Counter
from pathlib import Path

import pytest

from benches import sizing
from benches.common import RAILS, BenchError, Timeline, control
from benches.sizing import Measurement, SizingError
from zunal.gates import GATES, INTERNAL_NODE, OUTPUT_PIN, read_cdl
from zunal.liberty import corner

ROOT = Path(__file__).resolve().parents[1]
TH22_CDL = ROOT / "cells" / "th22_1" / "th22_1.cdl"
VDD = 1.8
LOAD_FF = 20
INPUT_CAP_FF = 20

INVERTER = """* inverter
.SUBCKT inv A VGND VNB VPB VPWR Z
MN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
"""


def inverter_measure(folder):
    path = Path(folder) / "inv.cdl"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(INVERTER)
    # B drives only a capacitor outside the cell, so its charge is known exactly
    return sizing.measure(sizing.from_schematic(read_cdl(path)), ("A", "B"), corner("tt_025C_1v80"),
                          Path(folder) / "run", load=LOAD_FF * 1e-15, fixture=[f"cb b 0 {INPUT_CAP_FF}f"])


@pytest.fixture(scope="module")
def inverter_run(tmp_path_factory):
    return inverter_measure(tmp_path_factory.mktemp("inverter"))


def femto(values):
    return [value * 1e15 for value in values]


def of_pattern(run, values, pattern):
    return [value for cycle, value in zip(run.cycles, values) if cycle == pattern]


def test_patterns_in_pin_order():
    assert sizing.patterns(("A", "B")) == [(), ("B",), ("A",), ("A", "B")]


def test_sequence_is_uniform_and_shuffled():
    order = sizing.sequence(("A", "B", "C"))
    assert Counter(order) == dict.fromkeys(sizing.patterns(("A", "B", "C")), sizing.REPEATS)
    assert sizing.REPEATS >= 20
    assert order != sorted(order, key=sizing.patterns(("A", "B", "C")).index)


def test_the_run_follows_the_sequence(inverter_run):
    assert inverter_run.cycles == sizing.sequence(("A", "B"))
    assert len(inverter_run.vpwr_charge) == len(inverter_run.input_charge) == 4 * sizing.REPEATS


def test_input_charge_is_cv_on_rising_ramps(inverter_run):
    for charge in femto(of_pattern(inverter_run, inverter_run.input_charge, ("B",))):
        assert charge == pytest.approx(INPUT_CAP_FF * VDD, rel=0.01, abs=0)
    for charge in femto(of_pattern(inverter_run, inverter_run.vpwr_charge, ("B",))):
        assert charge == pytest.approx(0, abs=0.05)


def test_vpwr_charge_of_an_inverter_is_cv(inverter_run):
    for charge in femto(of_pattern(inverter_run, inverter_run.vpwr_charge, ("A",))):
        assert charge == pytest.approx(LOAD_FF * VDD, rel=0.05, abs=0)
    for charge in femto(of_pattern(inverter_run, inverter_run.vpwr_charge, ())):
        assert charge == pytest.approx(0, abs=0.05)


def test_energy_is_the_mean_over_every_cycle(inverter_run):
    charges = femto(of_pattern(inverter_run, inverter_run.input_charge, ("A",)))
    input_a = sum(charges) / len(charges)
    assert 0.5 < input_a < 5
    hand = (2 * LOAD_FF * VDD + 2 * INPUT_CAP_FF * VDD + 2 * input_a) * VDD / 4
    assert inverter_run.mean_energy() * 1e15 == pytest.approx(hand, rel=0.03, abs=0)
    first_b = inverter_run.cycles.index(("B",))
    assert inverter_run.energy(first_b) * 1e15 == pytest.approx(INPUT_CAP_FF * VDD * VDD, rel=0.01, abs=0)


# the seed

def test_the_seed_repeats_the_figure_exactly(inverter_run, tmp_path):
    again = inverter_measure(tmp_path)
    assert again.cycles == inverter_run.cycles
    assert (again.mean_energy(), again.energy_error()) == (inverter_run.mean_energy(), inverter_run.energy_error())


def test_another_seed_gives_another_sequence():
    inputs = ("A", "B")
    assert sizing.sequence(inputs, sizing.SEED) == sizing.sequence(inputs)
    other = sizing.sequence(inputs, sizing.SEED + 1)
    assert other != sizing.sequence(inputs)
    assert Counter(other) == Counter(sizing.sequence(inputs))


# the standard error over cycles

def charged(energies_fj):
    return Measurement(1.0, [("A",)] * len(energies_fj), [value * 0.25e-15 for value in energies_fj],
                       [value * 0.75e-15 for value in energies_fj])


@pytest.mark.parametrize("order", [1, -1])
def test_standard_error_by_hand(order):
    # mean 4, squared deviations 9 4 0 25, sample variance 38/3 over 4 cycles
    result = charged([1, 2, 4, 9][::order])
    assert result.mean_energy() * 1e15 == pytest.approx(4, rel=1e-12)
    assert result.energy_error() * 1e15 == pytest.approx((38 / 3 / 4) ** 0.5, rel=1e-12)


def test_standard_error_of_equal_cycles_is_zero():
    assert charged([3, 3]).energy_error() == 0


@pytest.mark.parametrize("energies", [[], [5]])
def test_standard_error_needs_two_cycles(energies):
    with pytest.raises(SizingError, match="two cycles"):
        charged(energies).energy_error()


# missing or garbled measurements of the sequence

SHORT = [("A",), ("B",), ("A", "B"), ()] * 3


def canned(replace=None, drop=None):
    _, plan = sizing.deck(sizing.from_schematic(read_cdl(TH22_CDL)), ("A", "B"), corner("tt_025C_1v80"), order=SHORT)
    lines = []
    for name in sizing.measure_names(plan):
        if name != drop:
            lines.append(replace if replace and replace.split()[0] == name else f"{name} = 1.000000e-15")
    return "\n".join(lines) + "\n"


def measure_canned(monkeypatch, folder, output):
    monkeypatch.setattr(sizing, "run_ngspice", lambda run_folder, text: output)
    return sizing.measure(sizing.from_schematic(read_cdl(TH22_CDL)), ("A", "B"), corner("tt_025C_1v80"), folder,
                          order=SHORT)


def test_canned_sequence_measurements_are_read(tmp_path, monkeypatch):
    result = measure_canned(monkeypatch, tmp_path, canned())
    assert result.cycles == SHORT
    assert result.input_charge[2] == pytest.approx(-2e-15)


@pytest.mark.parametrize("replace, drop, message", [
    (None, "qvpwr7", "qvpwr7"), (None, "zdata9", "zdata9"), (None, "qb10", "qb10"),
    ("qvpwr7 = failed", None, "qvpwr7"), ("znull3 = nan", None, "znull3"), ("zdata2 = 1.7e-1x", None, "zdata2"),
    ("qa4 = 1.2.3e-15", None, "qa4"),
])
def test_missing_or_garbled_sequence_measurement_fails(tmp_path, monkeypatch, replace, drop, message):
    with pytest.raises(BenchError, match=message):
        measure_canned(monkeypatch, tmp_path, canned(replace, drop))


def test_missing_hold_device_is_caught(tmp_path):
    path = tmp_path / "th22_1.cdl"
    # drop both nfets gated by Z, which leaves A B as the only pull-down
    path.write_text("".join(line for line in TH22_CDL.read_text().splitlines(keepends=True)
                            if not line.startswith(("MN2 ", "MN6 "))))
    target = GATES["th22_1"]
    holds = [(values, stored) for stored in (0, 1) for values in sizing.hold_states(target)]
    # one cycle a pattern keeps the run short, since the holds are what this test judges
    result = sizing.measure(sizing.from_schematic(read_cdl(path)), target.inputs, corner("ss_100C_1v60"),
                            tmp_path / "run", holds, order=sizing.patterns(target.inputs))
    problems = sizing.hold_problems(result)
    assert len(problems) == 2
    assert all("from 1" in problem for problem in problems)
    assert sizing.switching_problems(target, result) == []


def test_hold_states_are_the_partial_assertions():
    assert sizing.hold_states("th22_1") == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert len(sizing.hold_states("th23_1")) == 3


def fabricated(z_data, z_null=0.0, move=0.0):
    result = Measurement(VDD, [(), ("A", "B")], [0.0, 0.0], [0.0, 0.0])
    result.switching = [(0.0, 0.0), (z_data, z_null)]
    result.holds = [{"values": {"A": 1, "B": 0}, "stored": 1, "z": VDD, "move": move}]
    return result


@pytest.mark.parametrize("z_data, passes", [(0.9 * VDD + 0.001, True), (0.9 * VDD - 0.001, False)])
def test_switching_limit_after_data(z_data, passes):
    assert (sizing.switching_problems("th22_1", fabricated(z_data)) == []) == passes


@pytest.mark.parametrize("z_null, passes", [(0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)])
def test_switching_limit_after_null(z_null, passes):
    assert (sizing.switching_problems("th22_1", fabricated(VDD, z_null)) == []) == passes


@pytest.mark.parametrize("move, passes", [(0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)])
def test_hold_limit(move, passes):
    assert (sizing.hold_problems(fabricated(VDD, move=move)) == []) == passes


@pytest.mark.parametrize("z, passes", [(0.9 * VDD + 0.001, True), (0.9 * VDD - 0.001, False)])
def test_hold_needs_the_stored_value_first(z, passes):
    result = fabricated(VDD)
    result.holds[0]["z"] = z
    assert (sizing.hold_problems(result) == []) == passes


def verdict(name, energy, problems=()):
    return {"candidate": {"name": name}, "energy": energy, "problems": list(problems)}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_least_energy(order):
    verdicts = [verdict("small", 10e-15), verdict("large", 12e-15)][::order]
    assert sizing.choose(verdicts)["candidate"]["name"] == "small"


@pytest.mark.parametrize("order", [1, -1])
def test_choose_skips_a_failing_candidate(order):
    verdicts = [verdict("small", 10e-15, ["hold"]), verdict("large", 12e-15)][::order]
    assert sizing.choose(verdicts)["candidate"]["name"] == "large"


def test_choose_without_a_passing_candidate_fails():
    with pytest.raises(SizingError, match="no candidate"):
        sizing.choose([verdict("small", 10e-15, ["switching"])])


def test_parse_measures():
    text = "qvpwr0              =  -1.234000e-14 from=  1.0e-09 to=  5.0e-09\nzdata0 = 1.79\n"
    assert sizing.parse_measures(text, ["qvpwr0", "zdata0"]) == {"qvpwr0": -1.234e-14, "zdata0": 1.79}


@pytest.mark.parametrize("text", ["", "qvpwr0 = failed\n", "Error: measure  qvpwr0  :no such vector\n",
                                  "qvpwr0 = 1.2.3e-15\n", "qvpwr0 = 1.7e-1x\n"])
def test_missing_measurement_fails(text):
    with pytest.raises(BenchError, match="no value for qvpwr0"):
        sizing.parse_measures(text, ["qvpwr0"])


def test_broken_deck_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice"):
        sizing.run_ngspice(tmp_path, "* broken\nv1 a 0 1\nr1 a\n.end\n")


def test_missing_pdk_fails(tmp_path, monkeypatch):
    path = tmp_path / "inv.cdl"
    path.write_text(INVERTER)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT"):
        sizing.deck(sizing.from_schematic(read_cdl(path)), ("A",), corner("tt_025C_1v80"))


# candidates on the extracted netlist

EXTRACTED = """* trial, extracted by Magic
.subckt trial A B VGND VNB VPB VPWR Z
X0 pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0735 pd=0.77 as=0.126 ps=1.02 w=0.42 l=0.15
X1 zn Z pa VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0735 pd=0.77 as=0.0735 ps=0.77 w=0.42 l=0.15
X2 Z zn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1344 pd=1.48 as=0.0735 ps=0.77 w=0.42 l=0.15
X3 zn A s VNB sky130_fd_pr__nfet_01v8 ad=0.0735 pd=0.77 as=0.0735 ps=0.77 w=0.42 l=0.15
X4 Z zn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1344 pd=1.48 as=0.0735 ps=0.77 w=0.42 l=0.15
Cw0 A zn 1e-16
.ends
"""


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_widened_changes_the_input_pfets_and_the_inverter_nfet():
    lines = device_lines(sizing.widened(EXTRACTED, sizing.Candidate("trial", 0.84, 0.65)))
    assert lines["X0"].endswith("ad=0.147 pd=1.19 as=0.252 ps=1.44 w=0.84 l=0.15")
    assert lines["X2"].endswith("ad=0.208 pd=1.71 as=0.11375 ps=1 w=0.65 l=0.15")
    original = device_lines(EXTRACTED)
    assert all(lines[name] == original[name] for name in ("X1", "X3", "X4"))


def test_widened_keeps_the_wiring():
    text = sizing.widened(EXTRACTED, sizing.Candidate("trial", 0.64, 0.42))
    assert "Cw0 A zn 1e-16" in text.splitlines()


def test_widened_at_the_drawn_widths_is_unchanged():
    assert sizing.widened(EXTRACTED, sizing.Candidate("trial", 0.42, 0.42)) == EXTRACTED


@pytest.mark.parametrize("text", [EXTRACTED.replace("X0 pa A", "X0 pa Z"), EXTRACTED.replace("X2 Z zn", "X2 Z A")])
def test_widened_without_a_role_fails(text):
    with pytest.raises(SizingError, match="lacks"):
        sizing.widened(text, sizing.Candidate("trial", 0.64, 0.42))


@pytest.mark.parametrize("width, message", [("", "cannot read the width of X0"),
                                            ("w=wide ", "cannot read 'w=wide' of X0"),
                                            ("w=0.42x ", "cannot read 'w=0.42x' of X0")])
def test_widened_with_a_garbled_width_fails(width, message):
    text = EXTRACTED.replace("ps=1.02 w=0.42 ", f"ps=1.02 {width}")
    with pytest.raises(SizingError, match=f"line 3: {message}"):
        sizing.widened(text, sizing.Candidate("trial", 0.64, 0.42))


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot read"):
        sizing.from_extracted(tmp_path / "none.spice", "th22_1", sizing.Candidate("trial", 0.42, 0.42),
                              tmp_path / "run")


def test_candidates_cover_the_grid():
    names = [candidate.name for candidate in sizing.candidates()]
    assert len(names) == len(set(names)) == len(sizing.STACK_P) * len(sizing.INVERTER_N) + len(sizing.ROW_P)
    assert names[0] == "p0.42_n0.42" and names[-1] == "row_p0.585"


# the delay limit

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("value, passes", [(0.999, True), (1.0, True), (1.001, False)])
def test_delay_limit_on_either_edge(edge, value, passes):
    figures = {"rise_ns": 0.5, "fall_ns": 0.5} | {f"{edge}_ns": value}
    assert (sizing.delay_problems(figures) == []) == passes


def timed(name, energy, slow_ns, problems=()):
    return {"candidate": {"name": name}, "energy": energy, "problems": list(problems),
            "delay": {sizing.SLOW: {"delay_ns": slow_ns}}}


@pytest.mark.parametrize("order", [1, -1])
def test_choose_takes_the_least_energy_that_meets_the_limit(order):
    verdicts = [timed("small", 10e-15, 1.2, ["ss_100C_1v60 slowest fall 1.2 ns is over 1 ns"]),
                timed("middle", 11e-15, 0.98), timed("large", 12e-15, 0.8)][::order]
    assert sizing.choose(verdicts)["candidate"]["name"] == "middle"


@pytest.mark.parametrize("order", [1, -1])
def test_fastest_is_the_least_slow_corner_delay(order):
    verdicts = [timed("small", 10e-15, 1.2), timed("large", 12e-15, 1.1)][::order]
    assert sizing.fastest(verdicts)["candidate"]["name"] == "large"


def test_fastest_without_a_candidate_fails():
    with pytest.raises(SizingError, match="no candidate"):
        sizing.fastest([])


def test_table_gives_both_corners():
    row = timed("p0.42_n0.42", 14e-15, 1.2)
    row.update(energy_error=0.5e-15, vpwr_energy=8e-15, input_energy=6e-15, hold_move={sizing.SLOW: 0.7e-3},
               delay={sizing.TYPICAL: {"rise_ns": 0.18, "fall_ns": 0.22},
                      sizing.SLOW: {"rise_ns": 0.35, "fall_ns": 1.2, "delay_ns": 1.2}})
    line = sizing.table([row])[1]
    assert line.split()[:10] == ["p0.42_n0.42", "14.00", "0.50", "8.00", "6.00", "0.180", "0.220", "0.350",
                                 "1.200", "0.70"]


def test_row_candidate_widens_every_pfet():
    lines = device_lines(sizing.widened(EXTRACTED, sizing.Candidate("trial", 0.585, 0.42, row=True)))
    assert all(lines[name].endswith("w=0.585 l=0.15") for name in ("X0", "X1", "X4"))
    assert lines["X2"] == device_lines(EXTRACTED)["X2"]


def drawn(name, energy, slow_ns, problems=(), row=True):
    verdict = timed(name, energy, slow_ns, problems)
    verdict["candidate"]["row"] = row
    return verdict


@pytest.mark.parametrize("order", [1, -1])
def test_drawable_takes_the_chosen_row_candidate(order):
    verdicts = [drawn("row_p0.55", 12e-15, 0.98), drawn("row_p0.585", 13e-15, 0.95),
                drawn("p0.55_n0.42", 11e-15, 0.97, row=False)][::order]
    chosen, meets = sizing.drawable(verdicts)
    assert (chosen["candidate"]["name"], meets) == ("row_p0.55", True)


@pytest.mark.parametrize("order", [1, -1])
def test_drawable_falls_back_to_the_fastest_row_candidate(order):
    late = ["ss_100C_1v60 slowest fall 1.1 ns is over 1 ns"]
    verdicts = [drawn("row_p0.55", 12e-15, 1.1, late), drawn("row_p0.585", 13e-15, 1.03, late),
                drawn("p0.64_n0.42", 14e-15, 0.9, row=False)][::order]
    chosen, meets = sizing.drawable(verdicts)
    assert (chosen["candidate"]["name"], meets) == ("row_p0.585", False)


def test_row_candidate_without_input_gated_pfets_fails():
    text = EXTRACTED.replace("X0 pa A", "X0 pa Z")
    with pytest.raises(SizingError, match="lacks"):
        sizing.widened(text, sizing.Candidate("trial", 0.585, 0.42, row=True))


# cycles of the sequence again on their own, from the node voltages that the
# sequence left at their start, in one deck with one copy of the cell a cycle

def state_nodes(schematic, instance, suffix=""):
    inside = sorted(schematic.nets() - set(schematic.ports) - {INTERNAL_NODE})
    return [f"{OUTPUT_PIN.lower()}{suffix}", f"{INTERNAL_NODE.lower()}{suffix}"] + \
        [f"{instance}.{net.lower()}" for net in inside]


@pytest.fixture(scope="module")
def th22_sequence(tmp_path_factory):
    folder = tmp_path_factory.mktemp("th22_sequence")
    schematic = read_cdl(TH22_CDL)
    netlist = sizing.from_schematic(schematic)
    inputs = GATES["th22_1"].data_inputs
    tt = corner("tt_025C_1v80")
    text, plan = sizing.deck(netlist, inputs, tt)
    nodes = state_nodes(schematic, "xcell")
    snapshots = [f"meas tran s{index}_{number} find v({node}) at={window['start']:.4f}n"
                 for index, window in enumerate(plan["cycles"]) for number, node in enumerate(nodes)]
    text = text.replace("\nquit\n", "\n" + "\n".join(snapshots) + "\nquit\n")
    values = sizing.parse_measures(sizing.run_ngspice(folder / "sequence", text),
                                   sizing.measure_names(plan) + [line.split()[2] for line in snapshots])
    starts = [[values[f"s{index}_{number}"] for number in range(len(nodes))] for index in range(len(plan["cycles"]))]
    return schematic, netlist, plan, sizing.reading(plan, values, tt.vdd), starts, folder


def alone(schematic, netlist, plan, starts, chosen, folder):
    tt = corner("tt_025C_1v80")
    inputs = GATES["th22_1"].data_inputs
    text = ["* th22_1 cycles alone", *sizing.models(tt), netlist.text, "vgnd vgnd 0 0"]
    measures = []
    for index in chosen:
        pattern = plan["cycles"][index]["pattern"]
        line = Timeline(inputs)
        own = sizing.cycle(line, inputs, pattern)
        rails = dict(RAILS, VPWR=f"vpwr{index}", VPB=f"vpwr{index}")
        nodes = " ".join(rails.get(port.upper(), f"{port.lower()}{index}") for port in netlist.ports)
        text += [f"xcell{index} {nodes} {netlist.name}",
                 f"vpwr{index} vpwr{index} 0 {tt.vdd:g}",
                 f"cload{index} z{index} 0 {sizing.LOAD_F:g}",
                 *(f"v{pin.lower()}{index} {pin.lower()}{index} 0 pwl({line.pwl(pin, tt.vdd)})" for pin in inputs)]
        names = state_nodes(schematic, f"xcell{index}", str(index))
        text.append(".ic " + " ".join(f"v({name})={value:.6g}" for name, value in zip(names, starts[index])))
        measures.append(f"meas tran qvpwr{index} integ i(vpwr{index}) from={own['start']:.4f}n to={own['end']:.4f}n")
        measures += [f"meas tran q{pin.lower()}{index} integ i(v{pin.lower()}{index}) "
                     f"from={own['rises'][pin]:.4f}n to={own['falls'][pin]:.4f}n" for pin in pattern]
    text += control(line, measures)
    names = [entry.split()[2] for entry in measures]
    values = sizing.parse_measures(sizing.run_ngspice(folder / "alone", "\n".join(text) + "\n"), names)
    energies = []
    for index in chosen:
        input_charge = sum(values[f"q{pin.lower()}{index}"] for pin in plan["cycles"][index]["pattern"])
        energies.append(-(values[f"qvpwr{index}"] + input_charge) * tt.vdd)
    return energies


# the second and third cycle of each pattern, which start from charge that earlier cycles left
def test_th22_sequence_matches_its_cycles_run_alone(th22_sequence):
    schematic, netlist, plan, result, starts, folder = th22_sequence
    chosen = [index for pattern in sizing.patterns(GATES["th22_1"].data_inputs)
              for index in [number for number, cycle in enumerate(result.cycles) if cycle == pattern][1:3]]
    assert len(chosen) == 8
    inside = list(zip(*(starts[index][2:] for index in chosen)))
    assert max(max(node) - min(node) for node in inside) > 0.5

    energies = alone(schematic, netlist, plan, starts, chosen, folder)
    in_sequence = [result.energy(index) for index in chosen]
    assert sum(energies) / len(energies) == pytest.approx(sum(in_sequence) / len(in_sequence), rel=0.01, abs=0)
