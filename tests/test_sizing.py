from pathlib import Path

import pytest

from benches import sizing
from benches.common import BenchError
from benches.sizing import Measurement, SizingError
from zunal.gates import GATES, read_cdl
from zunal.liberty import corner

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
LOAD_FF = 20
INPUT_CAP_FF = 20

INVERTER = """* inverter
.SUBCKT inv A VGND VNB VPB VPWR Z
MN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
"""


@pytest.fixture(scope="module")
def inverter_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inverter")
    path = folder / "inv.cdl"
    path.write_text(INVERTER)
    # B drives only a capacitor outside the cell, so its charge is known exactly
    return sizing.measure(read_cdl(path), ("A", "B"), corner("tt_025C_1v80"), folder / "run",
                          load=LOAD_FF * 1e-15, fixture=[f"cb b 0 {INPUT_CAP_FF}f"])


def femto(values):
    return [value * 1e15 for value in values]


def test_patterns_in_pin_order(inverter_run):
    assert inverter_run.patterns == [(), ("B",), ("A",), ("A", "B")]


def test_input_charge_is_cv_on_rising_ramps(inverter_run):
    charge = femto(inverter_run.input_charge)
    assert charge[1] == pytest.approx(INPUT_CAP_FF * VDD, rel=0.01, abs=0)
    assert femto(inverter_run.vpwr_charge)[1] == pytest.approx(0, abs=0.05)


def test_vpwr_charge_of_an_inverter_is_cv(inverter_run):
    charge = femto(inverter_run.vpwr_charge)
    assert charge[2] == pytest.approx(LOAD_FF * VDD, rel=0.05, abs=0)
    assert charge[0] == pytest.approx(0, abs=0.05)


def test_energy_is_the_mean_over_every_pattern(inverter_run):
    input_a = femto(inverter_run.input_charge)[2]
    assert 0.5 < input_a < 5
    hand = (2 * LOAD_FF * VDD + 2 * INPUT_CAP_FF * VDD + 2 * input_a) * VDD / 4
    assert inverter_run.mean_energy() * 1e15 == pytest.approx(hand, rel=0.03, abs=0)
    assert inverter_run.energy(1) * 1e15 == pytest.approx(INPUT_CAP_FF * VDD * VDD, rel=0.01, abs=0)


def test_missing_hold_device_is_caught(tmp_path):
    source = ROOT / "cells" / "th22_1" / "th22_1.cdl"
    path = tmp_path / "th22_1.cdl"
    # drop both nfets gated by Z, which leaves A B as the only pull-down
    path.write_text("".join(line for line in source.read_text().splitlines(keepends=True)
                            if not line.startswith(("MN2 ", "MN6 "))))
    target = GATES["th22_1"]
    holds = [(values, stored) for stored in (0, 1) for values in sizing.hold_states(target)]
    result = sizing.measure(read_cdl(path), target.inputs, corner("ss_100C_1v60"), tmp_path / "run",
                            holds, cell=target)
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


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delay_is_the_largest(order):
    result = fabricated(VDD)
    result.delays = [{"edge": "rise", "seconds": 100e-12}, {"edge": "rise", "seconds": 150e-12},
                     {"edge": "fall", "seconds": 300e-12}][::order]
    assert sizing.worst_delay(result, "rise") == 150e-12


def test_worst_delay_with_a_missing_edge_is_none():
    result = fabricated(VDD)
    result.delays = [{"edge": "fall", "seconds": 300e-12}, {"edge": "fall", "seconds": None}]
    assert sizing.worst_delay(result, "fall") is None


def test_worst_delay_without_a_measurement_fails():
    with pytest.raises(SizingError, match="no fall delay"):
        sizing.worst_delay(fabricated(VDD), "fall")


def test_parse_measures():
    text = "qvpwr0              =  -1.234000e-14 from=  1.0e-09 to=  5.0e-09\nzdata0 = 1.79\n"
    assert sizing.parse_measures(text, ["qvpwr0", "zdata0"]) == {"qvpwr0": -1.234e-14, "zdata0": 1.79}


@pytest.mark.parametrize("text", ["", "qvpwr0 = failed\n", "Error: measure  qvpwr0  :no such vector\n"])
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
        sizing.deck(read_cdl(path), ("A",), corner("tt_025C_1v80"))


def test_candidate_widths_by_role():
    schematic = read_cdl(ROOT / "cells" / "th22_1" / "th22_1.cdl")
    candidate = sizing.Candidate("trial", 0.5, 0.6, 0.7, 0.8)
    widths = {device.name: candidate.width(device) for device in schematic.devices}
    assert (widths["MN6"], widths["MP6"], widths["MN1"], widths["MP1"]) == (0.5, 0.6, 0.7, 0.8)
    text, _ = sizing.spice_subckt(schematic, candidate)
    assert text.splitlines()[0] == ".subckt th22_1 A B VGND VNB VPB VPWR Z ZN"
    assert "XMP1 Z ZN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.8 L=0.15" in text


def test_committed_cdl_is_drawn_at_a_candidate():
    assert sizing.cdl_candidate("th22_1") == "minimum"

    # th23_1's pfets are widened for the delay limit, past the study's candidates
    assert sizing.cdl_candidate("th23_1") is None


def test_table_marks_a_missing_edge():
    row = verdict("minimum", 14e-15)
    row.update(vpwr_energy=8e-15, input_energy=6e-15, hold_move={sizing.SLOW: 0.7e-3},
               rise_delay={sizing.TYPICAL: 180e-12, sizing.SLOW: None},
               fall_delay={sizing.TYPICAL: 220e-12, sizing.SLOW: 350e-12})
    line = sizing.table([row])[1]
    assert line.split()[:9] == ["minimum", "14.00", "8.00", "6.00", "180.0", "220.0", "-", "350.0", "0.70"]
