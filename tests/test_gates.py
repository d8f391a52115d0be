from itertools import product
from pathlib import Path

import pytest

from zunal import gates
from zunal.gates import (GATES, GateError, check_schematic, conducts, next_state, read_cdl, rows, states,
                         supply_path)

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ("th22_1", "th23_1", "th22n_1", "th34w2_1")


def cdl_path(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


def rewrite(tmp_path, cell, change):
    lines = cdl_path(cell).read_text().splitlines()
    path = tmp_path / f"{cell}.cdl"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def test_table_holds_every_cell_of_the_specification():
    assert set(GATES) == {"th22_1", "th23_1", "th34w2_1", "th22n_1", "th44_1", "th33_1",
                          "th24comp_1", "th22_2", "th23_2", "th22d_1"}
    assert [GATES[name].order for name in ("th22_1", "th34w2_1", "th44_1", "th22d_1")] == [1, 2, 6, 7]
    assert GATES["th22_2"].drive == 2 and GATES["th23_1"].drive == 1
    assert GATES["th22n_1"].inputs == ("A", "B", "RST")
    assert GATES["th23_2"].kit_cell == "sky130_fd_sc_hd__maj3_2"


def test_device_counts_only_for_drawn_cells():
    assert (GATES["th22_1"].devices_shared, GATES["th22_1"].devices_unshared) == (12, 12)
    assert (GATES["th23_1"].devices_shared, GATES["th23_1"].devices_unshared) == (18, 22)
    assert (GATES["th22n_1"].devices_shared, GATES["th22n_1"].devices_unshared) == (14, 14)
    assert (GATES["th34w2_1"].devices_shared, GATES["th34w2_1"].devices_unshared) == (22, 30)
    assert all(GATES[name].devices_shared is None for name in GATES if name not in DRAWN)


def threshold(weights, threshold_value, values):
    return sum(weights[pin] * values[pin] for pin in weights) >= threshold_value


@pytest.mark.parametrize("cell, weights, m", [
    ("th22_1", {"A": 1, "B": 1}, 2),
    ("th23_1", {"A": 1, "B": 1, "C": 1}, 2),
    ("th34w2_1", {"A": 2, "B": 1, "C": 1, "D": 1}, 3),
    ("th44_1", {"A": 1, "B": 1, "C": 1, "D": 1}, 4),
    ("th33_1", {"A": 1, "B": 1, "C": 1}, 3),
    ("th22_2", {"A": 1, "B": 1}, 2),
    ("th23_2", {"A": 1, "B": 1, "C": 1}, 2),
])
def test_next_state_is_a_threshold_with_hysteresis(cell, weights, m):
    for values in states(cell):
        for stored in (0, 1):
            if threshold(weights, m, values):
                expected = 1
            elif not any(values.values()):
                expected = 0
            else:
                expected = stored
            assert next_state(cell, values, stored) == expected


def test_th24comp_sets_on_one_rail_of_each_pair():
    assert next_state("th24comp_1", {"A": 1, "B": 0, "C": 0, "D": 1}, 0) == 1
    assert next_state("th24comp_1", {"A": 1, "B": 1, "C": 0, "D": 0}, 0) == 0
    assert next_state("th24comp_1", {"A": 1, "B": 1, "C": 0, "D": 0}, 1) == 1


@pytest.mark.parametrize("cell, forced", [("th22n_1", 0), ("th22d_1", 1)])
def test_reset_has_priority(cell, forced):
    for a, b, stored in product((0, 1), repeat=3):
        assert next_state(cell, {"A": a, "B": b, "RST": 1}, stored) == forced
    assert next_state(cell, {"A": 1, "B": 1, "RST": 0}, 0) == 1
    assert next_state(cell, {"A": 0, "B": 0, "RST": 0}, 1) == 0
    assert next_state(cell, {"A": 1, "B": 0, "RST": 0}, 0) == 0
    assert next_state(cell, {"A": 0, "B": 1, "RST": 0}, 1) == 1


def test_next_state_takes_inputs_in_pin_order():
    assert next_state("th23_1", (1, 0, 1), 0) == 1
    assert next_state("th23_1", (1, 0, 0), 1) == 1


@pytest.mark.parametrize("inputs, stored", [
    ({"A": 1}, 0),
    ({"A": 1, "B": 1, "C": 0}, 0),
    ({"A": 2, "B": 1}, 0),
    ({"A": 0.5, "B": 1}, 0),
    ({"A": 1, "B": 1}, 2),
    ((1,), 0),
])
def test_next_state_rejects_garbled_inputs(inputs, stored):
    with pytest.raises(GateError):
        next_state("th22_1", inputs, stored)


def test_unknown_cell_fails():
    with pytest.raises(GateError, match="unknown cell"):
        next_state("th99_1", {"A": 1}, 0)


@pytest.mark.parametrize("cell", sorted(GATES))
def test_rows_cover_every_state_once(cell):
    target = GATES[cell]
    for values in states(cell):
        matches = [following for pattern, following in rows(cell)
                   if all(bit is None or bit == values[pin] for bit, pin in zip(pattern, target.inputs))]
        assert len(matches) == 1
        for stored in (0, 1):
            assert (stored if matches[0] is None else matches[0]) == next_state(cell, values, stored)


def test_set_and_reset_overlap_is_an_error():
    broken = gates.Gate("broken", ("A", "B"), gates.any_of("A", "B"), gates.none_of("A"),
                        order=1, kit_cell="nokit", drive=1, use="")
    with pytest.raises(GateError, match="both hold"):
        next_state(broken, {"A": 0, "B": 1}, 0)


def test_expressions_print_for_liberty_and_verilog():
    assert GATES["th23_1"].set.text("liberty") == "A&B | A&C | B&C"
    assert GATES["th23_1"].set.text("verilog") == "A & B | A & C | B & C"
    assert GATES["th24comp_1"].set.text("liberty") == "(A | B)&(C | D)"
    assert GATES["th22n_1"].set.text("liberty") == "A&B&!RST"
    assert GATES["th22n_1"].reset.text("verilog") == "~A & ~B | RST"
    assert GATES["th22d_1"].reset.text("liberty") == "!A&!B&!RST"


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cdl_matches_the_table(cell):
    schematic = check_schematic(cell, cdl_path(cell))
    assert len(schematic.devices) == GATES[cell].devices_shared
    assert schematic.ports == GATES[cell].inputs + ("VGND", "VNB", "VPB", "VPWR", "Z")


@pytest.mark.parametrize("cell", DRAWN)
def test_pull_up_is_the_complement_of_the_pull_down(cell):
    schematic = read_cdl(cdl_path(cell), cell)
    target = GATES[cell]
    seen = 0
    for bits in product((0, 1), repeat=len(target.inputs) + 1):
        values = dict(zip(target.inputs + ("Z",), bits))
        down = conducts(schematic, values, "n", "ZN", "VGND")
        up = conducts(schematic, values, "p", "ZN", "VPWR")

        # the networks of th22n_1 do not see RST, which acts in the output stage
        inputs = {pin: values[pin] for pin in target.inputs}
        if target.has_reset:
            inputs["RST"] = 0
        data = [values[pin] for pin in target.data_inputs]
        assert down == (target.set.evaluate(inputs) or (any(data) and values["Z"] == 1))
        assert up == (not down)
        seen += 1
    assert seen == 2 ** (len(target.inputs) + 1)


@pytest.mark.parametrize("cell", DRAWN)
def test_one_device_removed_fails_the_count(tmp_path, cell):
    path = rewrite(tmp_path, cell, lambda lines: [line for line in lines if not line.startswith("MP1 ")])
    with pytest.raises(GateError, match=f"{GATES[cell].devices_shared - 1} devices"):
        check_schematic(cell, path)


def test_one_device_added_fails_the_count(tmp_path):
    extra = "MN7 VGND A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15"
    path = rewrite(tmp_path, "th22_1", lambda lines: lines[:-1] + [extra, lines[-1]])
    with pytest.raises(GateError, match="13 devices"):
        check_schematic("th22_1", path)


def test_removed_hold_device_fails_the_pull_down(tmp_path):
    path = rewrite(tmp_path, "th23_1",
                   lambda lines: [line.replace(" u Z VGND ", " u VGND VGND ") if line.startswith("MN4 ") else line
                                  for line in lines])
    with pytest.raises(GateError, match="pull-down is off at A=1 B=0 C=0 Z=1"):
        check_schematic("th23_1", path)


def test_mirrored_pull_up_of_th23_is_not_its_complement(tmp_path):
    rename = {"VGND": "VPWR", "VNB": "VPB", "x": "u", "m": "w", "y": "v"}

    def mirror(lines):
        devices = [line.split() for line in lines if line.startswith("M")]
        pull_down = [fields for fields in devices if fields[0].startswith("MN") and fields[2] != "ZN"]
        pull_up = {fields[0] for fields in devices if fields[0].startswith("MP") and fields[2] != "ZN"}
        mirrored = [f"MQ{fields[0][2:]} " + " ".join(rename.get(net, net) for net in fields[1:5])
                    + " sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15" for fields in pull_down]
        kept = [line for line in lines if line.split()[:1] and line.split()[0] not in pull_up]
        return kept[:-1] + mirrored + [kept[-1]]

    path = rewrite(tmp_path, "th23_1", mirror)
    assert len(read_cdl(path).devices) == 18
    with pytest.raises(GateError, match="not the complement"):
        check_schematic("th23_1", path)


def test_output_stage_must_invert(tmp_path):
    path = rewrite(tmp_path, "th22_1",
                   lambda lines: [line.replace("MN1 Z ZN VGND", "MN1 ZN Z VGND") for line in lines])
    with pytest.raises(GateError, match="output stage"):
        check_schematic("th22_1", path)


@pytest.mark.parametrize("device, width, passes", [
    ("MN1", "0.42", True), ("MN1", "0.415", False),
    ("MP1", "0.42", True), ("MP1", "0.415", False),
])
def test_width_limits(tmp_path, device, width, passes):
    path = rewrite(tmp_path, "th22_1",
                   lambda lines: [line.replace("W=0.42", f"W={width}") if line.startswith(device + " ")
                                  else line for line in lines])
    if passes:
        check_schematic("th22_1", path)
    else:
        with pytest.raises(GateError, match=f"{device} W={width}"):
            check_schematic("th22_1", path)


def test_length_must_be_minimum(tmp_path):
    path = rewrite(tmp_path, "th22_1",
                   lambda lines: [line.replace("L=0.15", "L=0.155") if line.startswith("MN2 ") else line
                                  for line in lines])
    with pytest.raises(GateError, match="MN2 L=0.155"):
        check_schematic("th22_1", path)


def test_body_must_be_the_well(tmp_path):
    path = rewrite(tmp_path, "th22_1",
                   lambda lines: [line.replace(" VPB ", " VPWR ") if line.startswith("MP3 ") else line
                                  for line in lines])
    with pytest.raises(GateError, match="MP3 body is VPWR"):
        check_schematic("th22_1", path)


def test_ports_in_pin_order(tmp_path):
    path = rewrite(tmp_path, "th22_1",
                   lambda lines: [line.replace("th22_1 A B", "th22_1 B A") for line in lines])
    with pytest.raises(GateError, match="ports are"):
        check_schematic("th22_1", path)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if line != ".ENDS"], "no .ENDS"),
    (lambda lines: [line for line in lines if not line.startswith(".SUBCKT")], "outside"),
    (lambda lines: lines + ["R1 A B 10"], "cannot read"),
    (lambda lines: [line.replace("W=0.42", "W=wide") for line in lines], "parameter"),
    (lambda lines: [line.replace(" W=0.42", "") for line in lines], "W= L="),
    (lambda lines: [line.replace(" L=0.15", " M=1") for line in lines], "lacks W or L"),
    (lambda lines: [line.replace("nfet_01v8 ", "nfet_01v8_lvt ") for line in lines], "model"),
    (lambda lines: [line.replace(".SUBCKT th22_1", ".SUBCKT th22_2") for line in lines], "not th22_1"),
    (lambda lines: [line.replace("MN2 ", "MN1 ") for line in lines], "share a name"),
    (lambda lines: [], "no .SUBCKT"),
])
def test_garbled_cdl_fails(tmp_path, change, message):
    with pytest.raises(GateError, match=message):
        check_schematic("th22_1", rewrite(tmp_path, "th22_1", change))


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(GateError, match="cannot read"):
        check_schematic("th22_1", tmp_path / "absent.cdl")


def test_cell_without_a_count_fails(tmp_path):
    path = rewrite(tmp_path, "th22_1", lambda lines: [line.replace("th22_1", "th22_2") for line in lines])
    with pytest.raises(GateError, match="no device count"):
        check_schematic("th22_2", path)


def test_continuation_lines_are_joined(tmp_path):
    path = rewrite(tmp_path, "th22_1",
                   lambda lines: [line.replace(" L=0.15", "\n+ L=0.15") for line in lines])
    assert len(check_schematic("th22_1", path).devices) == 12


# reset stage

def without(name):
    return lambda lines: [line for line in lines if not line.startswith(name + " ")]


def short_reset_pfet(lines):
    return [line.replace(" x ", " Z ") for line in lines]


def test_reset_devices_are_gated_by_rst():
    schematic = read_cdl(cdl_path("th22n_1"), "th22n_1")
    named = {device.name: device for device in schematic.devices}
    assert GATES["th22n_1"].reset_devices == ("MN1", "MP1")
    assert [named[name].gate for name in GATES["th22n_1"].reset_devices] == ["RST", "RST"]
    assert [named[name].model for name in ("MN1", "MP1")] == [gates.NFET, gates.PFET]
    assert all(GATES[name].reset_devices == () for name in GATES if not GATES[name].has_reset)


def test_dropped_reset_nfet_leaves_z_high(tmp_path):
    with pytest.raises(GateError) as caught:
        check_schematic("th22n_1", rewrite(tmp_path, "th22n_1", without("MN1")))
    message = str(caught.value)
    assert "13 devices" in message
    assert "no reset device MN1" in message
    assert "the output stage does not give Z=0 at ZN=0 RST=1" in message


def test_shorted_reset_pfet_fights_the_reset_nfet(tmp_path):
    with pytest.raises(GateError, match="the output stage does not give Z=0 at ZN=0 RST=1"):
        check_schematic("th22n_1", rewrite(tmp_path, "th22n_1", short_reset_pfet))


def test_reset_device_on_another_gate_fails(tmp_path):
    path = rewrite(tmp_path, "th22n_1",
                   lambda lines: [line.replace("MN1 VGND RST Z", "MN1 VGND A Z") for line in lines])
    with pytest.raises(GateError, match="reset device MN1 has gate A, not RST"):
        check_schematic("th22n_1", path)


def test_rst_device_missing_from_the_table_fails(tmp_path):
    path = rewrite(tmp_path, "th22n_1",
                   lambda lines: [line.replace("MP1 ", "MP8 ") for line in lines])
    with pytest.raises(GateError, match="MP8 has gate RST but is not a reset device"):
        check_schematic("th22n_1", path)


def test_networks_are_free_while_rst_is_high(tmp_path):
    # An RST nfet across the pull-down and an RST pfet in series with the pull-up
    # change ZN only while RST is high, where the output stage holds Z low anyway.
    def clamp(lines):
        changed = [line.replace("MP3 VPWR ", "MP3 w ").replace(" B VPWR ", " B w ").replace("MP7 VPWR ", "MP7 w ")
                   for line in lines]
        return changed[:-1] + ["MN8 ZN RST VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15",
                               "MP8 w RST VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15", ".ENDS"]

    with pytest.raises(GateError) as caught:
        check_schematic("th22n_1", rewrite(tmp_path, "th22n_1", clamp))
    message = str(caught.value)
    assert "16 devices" in message and "MN8 has gate RST" in message and "MP8 has gate RST" in message
    assert "pull-down" not in message and "output stage" not in message


# static conduction

def rst_high_paths(schematic):
    # every value of Z and ZN, a superset of the steady states with RST high
    found = []
    for a, b, z, zn in product((0, 1), repeat=4):
        values = {"A": a, "B": b, "RST": 1, "Z": z, "ZN": zn}
        if supply_path(schematic, values):
            found.append(values)
    return found


def test_no_state_with_rst_high_conducts_from_vpwr_to_vgnd():
    assert rst_high_paths(read_cdl(cdl_path("th22n_1"), "th22n_1")) == []


def test_shorted_reset_pfet_conducts_from_vpwr_to_vgnd(tmp_path):
    schematic = read_cdl(rewrite(tmp_path, "th22n_1", short_reset_pfet), "th22n_1")
    found = rst_high_paths(schematic)
    assert {"A": 1, "B": 1, "RST": 1, "Z": 0, "ZN": 0} in found
    assert all(values["ZN"] == 0 for values in found)


def test_supply_path_crosses_both_kinds_of_device(tmp_path):
    schematic = read_cdl(rewrite(tmp_path, "th22n_1", short_reset_pfet), "th22n_1")
    values = {"A": 1, "B": 1, "RST": 1, "Z": 0, "ZN": 0}
    assert supply_path(schematic, values)
    assert not conducts(schematic, values, "p", "VPWR", "VGND")
    assert not conducts(schematic, values, "n", "VPWR", "VGND")


def test_th22_has_no_supply_path_at_any_value():
    schematic = read_cdl(cdl_path("th22_1"), "th22_1")
    for a, b, z, zn in product((0, 1), repeat=4):
        assert not supply_path(schematic, {"A": a, "B": b, "Z": z, "ZN": zn})


@pytest.mark.parametrize("values, message", [
    ({"A": 1, "B": 1, "RST": 1, "Z": 0}, "no value for net ZN"),
    ({"A": 1, "B": 1, "RST": 2, "Z": 0, "ZN": 0}, "RST is 2"),
    ({"A": 1, "B": 1, "RST": 0.5, "Z": 0, "ZN": 0}, "RST is 0.5"),
])
def test_supply_path_without_every_gate_value_fails(values, message):
    with pytest.raises(GateError, match=message):
        supply_path(read_cdl(cdl_path("th22n_1"), "th22n_1"), values)
