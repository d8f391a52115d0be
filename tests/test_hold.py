import math
import os
import re
from pathlib import Path

import pytest

from benches import common, hold
from benches.common import BenchError
from zunal.gates import Gate, Not, Pin, all_of, conjunction, disjunction, none_of

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = "tt_025C_1v80"
VDD = 1.8
SLOW = "ss_100C_1v60"
SLOW_VDD = 1.6
SECTIONS = {TYPICAL: ("tt", 25, VDD), SLOW: ("ss", 100, SLOW_VDD)}

NETLIST = """* trial, extracted by Magic
.subckt trial A B VGND VNB VPB VPWR
+ Z
X0 zn A s VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 s B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 Z zn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 A zn 1e-16
.ends trial
"""

TRIAL = Gate("trial", ("A", "B"), all_of("A", "B"), none_of("A", "B"), order=0, kit_cell="", drive=1,
             use="test")


def header(folder, corner=TYPICAL):
    section, temperature, vdd = SECTIONS[corner]
    path = Path(folder) / "header.spice"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    path.write_text(f'* {corner}\n.lib "{models}" {section}\n.temp {temperature}\n.param vdd={vdd}\n')
    return path


# partial-assertion states

@pytest.mark.parametrize("cell, count", [("th22_1", 2), ("th23_1", 3), ("th34w2_1", 7), ("th22n_1", 2)])
def test_partial_assertions_from_the_gate_table(cell, count):
    holds = hold.sequence(cell)
    assert len(holds) == 2 * count
    assert sorted(stored for _, stored in holds) == [0] * count + [1] * count
    assert len({tuple(values.items()) for values, _ in holds}) == count


def test_th23_holds_exactly_one_input():
    assert sorted(sum(values.values()) for values, _ in hold.sequence("th23_1")) == [1] * 6


def test_th22n_holds_with_rst_low():
    states = [values for values, _ in hold.sequence("th22n_1")]
    assert all(values["RST"] == 0 for values in states)
    assert {(values["A"], values["B"]) for values in states} == {(0, 1), (1, 0)}


def test_entry_that_does_not_reset_fails():
    odd = Gate("odd", ("A", "B", "C"), all_of("A", "B", "C"),
               conjunction(Pin("A"), Not(Pin("B")), Pin("C")), order=0, kit_cell="", drive=1, use="test")
    with pytest.raises(BenchError, match="does not force Z to 0"):
        hold.sequence(odd)


def test_way_through_a_reset_fails():
    odd = Gate("odd", ("A", "B", "C"), all_of("A", "B", "C"),
               disjunction(none_of("A", "B", "C"), conjunction(Pin("A"), Not(Pin("B")), Pin("C"))),
               order=0, kit_cell="", drive=1, use="test")
    with pytest.raises(BenchError, match="leaves Z at 0, not 1"):
        hold.sequence(odd)


# the netlist copy with ZN as a port

def trial_copy(tmp_path, text):
    source = tmp_path / "trial.spice"
    source.write_text(text)
    return hold.with_internal_port(source, TRIAL, tmp_path / "copy.spice")


def test_copy_adds_zn_to_the_ports(tmp_path):
    name, ports = trial_copy(tmp_path, NETLIST)
    assert (name, ports) == ("trial", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z", "zn"])
    lines = (tmp_path / "copy.spice").read_text().splitlines()
    assert lines[1] == ".subckt trial A B VGND VNB VPB VPWR Z zn"
    assert lines[2:] == NETLIST.splitlines()[3:]


def test_copy_keeps_zn_that_is_already_a_port(tmp_path):
    text = NETLIST.replace("+ Z\n", "+ Z zn\n")
    assert trial_copy(tmp_path, text)[1] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z", "zn"]


def test_copy_of_the_extracted_cell(tmp_path):
    name, ports = hold.with_internal_port(EXTRACTED / "th23_1.spice", "th23_1", tmp_path / "copy.spice")
    assert (name, ports) == ("th23_1", ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Z", "zn"])


def test_missing_zn_fails(tmp_path):
    text = NETLIST.replace("zn", "n1")
    with pytest.raises(BenchError, match="no internal node ZN"):
        trial_copy(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        hold.with_internal_port(tmp_path / "none.spice", TRIAL, tmp_path / "copy.spice")


def test_binary_netlist_fails(tmp_path):
    source = tmp_path / "trial.spice"
    source.write_bytes(b"\xff\xfe\x00\x81garbage")
    with pytest.raises(BenchError, match="cannot read"):
        hold.with_internal_port(source, TRIAL, tmp_path / "copy.spice")


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends trial\n", ""), "has no .ends"),
    (NETLIST.replace("Cw0 A zn 1e-16", "Cw0 A zn"), "cannot read 'Cw0 A zn'"),
    (NETLIST.replace("X1 s B VGND VNB sky130_fd_pr__nfet_01v8", "X1 s"), "cannot read 'X1 s ad=0.1"),
    (NETLIST.replace("+ Z\n", ""), "ports of trial are"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        trial_copy(tmp_path, text)


@pytest.mark.parametrize("text", ["", "* nothing here\n", NETLIST.replace("trial", "other")])
def test_netlist_without_the_subckt_fails(tmp_path, text):
    with pytest.raises(BenchError, match="no .subckt trial"):
        trial_copy(tmp_path, text)


# the figure

def held(move, stored=1, z=None):
    return {"values": {"A": 1, "B": 0}, "stored": stored, "z": VDD * stored if z is None else z,
            "move": move}


@pytest.mark.parametrize("order", [1, -1])
def test_figure_is_the_largest_movement(order):
    holds = [held(0.018), held(0.054, stored=0), held(0.036)][::order]
    assert hold.figure(holds, VDD) == pytest.approx(3.0)


def test_figure_without_holds_fails():
    with pytest.raises(BenchError, match="no hold"):
        hold.figure([], VDD)


@pytest.mark.parametrize("z, passes", [(0.9 * VDD + 0.001, True), (0.9 * VDD - 0.001, False)])
def test_z_must_hold_the_stored_high_first(z, passes):
    holds = [held(0.0, stored=1, z=z)]
    if passes:
        hold.check_stored(TRIAL, holds, VDD)
    else:
        with pytest.raises(BenchError, match="before the disturbance"):
            hold.check_stored(TRIAL, holds, VDD)


@pytest.mark.parametrize("z, passes", [(0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)])
def test_z_must_hold_the_stored_low_first(z, passes):
    holds = [held(0.0, stored=0, z=z)]
    if passes:
        hold.check_stored(TRIAL, holds, VDD)
    else:
        with pytest.raises(BenchError, match="before the disturbance"):
            hold.check_stored(TRIAL, holds, VDD)


def test_state_names():
    assert hold.state_name(held(0.0)) == "dz_pct_a1b0_from1"


# the command

@pytest.mark.parametrize("form", [[], ["--static"]])
def test_command_without_signoff_fails(monkeypatch, capsys, form):
    for key in common.ENVIRONMENT:
        monkeypatch.delenv(key, raising=False)
    assert hold.main([*form, "th22_1"]) == 1
    assert "not set" in capsys.readouterr().err


def test_command_with_a_garbled_vdd_fails(monkeypatch, tmp_path, capsys):
    settings = {"SIGNOFF_NETLIST": str(EXTRACTED / "th22_1.spice"), "SIGNOFF_HEADER": str(header(tmp_path)),
                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1v8", "SIGNOFF_CORNER": TYPICAL}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    assert hold.main(["th22_1"]) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("form", [[], ["--static"]])
def test_command_fails_on_an_ngspice_error(monkeypatch, tmp_path, capsys, form):
    settings = {"SIGNOFF_NETLIST": str(EXTRACTED / "th22_1.spice"),
                "SIGNOFF_HEADER": str(tmp_path / "no_header.spice"),
                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": TYPICAL}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    assert hold.main([*form, "th22_1"]) == 1
    assert "ngspice" in capsys.readouterr().err


def test_command_prints_every_state_and_the_figure(monkeypatch, tmp_path, capsys):
    settings = {"SIGNOFF_NETLIST": str(EXTRACTED / "th22_1.spice"), "SIGNOFF_HEADER": str(header(tmp_path)),
                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": TYPICAL}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    assert hold.main(["th22_1"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert sorted(printed) == ["dz_pct", "dz_pct_a0b1_from0", "dz_pct_a0b1_from1",
                               "dz_pct_a1b0_from0", "dz_pct_a1b0_from1"]
    states = [float(value) for name, value in printed.items() if name != "dz_pct"]
    assert float(printed["dz_pct"]) == pytest.approx(max(states), rel=1e-5)
    assert 0 < float(printed["dz_pct"]) < 1


# th23_1 without its hold devices

def without_hold(source, destination):
    kept, dropped = [], []
    for line in Path(source).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("X") and fields[2].upper() == "Z":
            dropped.append(fields[0])
        else:
            kept.append(line)
    Path(destination).write_text("\n".join(kept) + "\n")
    return dropped


def test_slew_measurement_without_a_crossing_fails(tmp_path):
    with pytest.raises(BenchError, match="znfirst0"):
        hold.measure("th23_1", EXTRACTED / "th23_1.spice", header(tmp_path), tmp_path / "run", VDD, TYPICAL,
                     holds=[({"A": 0, "B": 1, "C": 0}, 1)], slew=(0.1, 0.3))


def test_removed_hold_devices_move_z(tmp_path):
    assert len(without_hold(EXTRACTED / "th23_1.spice", tmp_path / "th23_1.spice")) == 4
    holds = hold.measure("th23_1", tmp_path / "th23_1.spice", header(tmp_path), tmp_path / "run", VDD,
                         TYPICAL)
    assert hold.figure(holds, VDD) > 10


# The hand calculation of ZN's capacitance in th23_1 at A=0 B=1 C=0, where every
# device on ZN is off once the hold devices are gone.
STATE = {"A": 0, "B": 1, "C": 0}
WINDOW = (0.1, 0.3)
EPSILON_0 = 8.854e-12
EPSILON_SI = 11.7 * EPSILON_0
CHARGE = 1.602e-19
THERMAL_V = 0.02569
INTRINSIC_PER_M3 = 1e16
PARAMETERS = ("cjs", "cjsws", "cjswgs", "mjs", "mjsws", "mjswgs", "pbs", "pbsws", "pbswgs",
              "cgdo", "cf", "toxe", "epsrox", "dlc", "dwc", "ndep")
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8_hvt"}


def model_parameters(folder, header_path):
    # ngspice prints the parameters of the bin that it picks for W 0.42 um and L 0.15 um
    lines = ["* model parameters", f'.include "{header_path}"',
             "xn nd ng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
             "xp pd ng vp vp sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
             "vp vp 0 1.8", "vg ng 0 0.9", "vn nd 0 0.9", "vq pd 0 0.9",
             ".control", "op"]
    for kind, model in MODELS.items():
        lines.append(f"showmod m.x{kind}.m{model} : {' '.join(PARAMETERS)}")
    lines += ["quit", ".endc", ".end"]
    output = hold.run_ngspice(folder, "\n".join(lines) + "\n")
    blocks = re.split(r"^\s*model\s+x([np]):\S+\s*$", output, flags=re.M)
    found = {}
    for kind, block in zip(blocks[1::2], blocks[2::2]):
        values = dict(re.findall(r"^\s*(\w+)\s+([-+0-9.eE]+)\s*$", block, re.M))
        found[kind] = {name: float(values[name]) for name in PARAMETERS}
    assert sorted(found) == ["n", "p"]
    return found


def devices(text):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        settings = {key: float(value) for key, _, value in (field.partition("=") for field in fields[6:])}
        kind = "n" if fields[5] == MODELS["n"] else "p"
        found.append({"nets": fields[1:5], "kind": kind, **settings})
    return found


def junction(area, perimeter, width, reverse, p):
    # BSIM4 with permod = 1: the perimeter includes the gate edge, which has its own sidewall
    def scale(built_in, grading):
        return (1 + reverse / built_in) ** -grading
    return (area * p["cjs"] * scale(p["pbs"], p["mjs"])
            + (perimeter - width) * p["cjsws"] * scale(p["pbsws"], p["mjsws"])
            + width * p["cjswgs"] * scale(p["pbswgs"], p["mjswgs"]))


def zn_capacitance(text, parameters, zn_volts, vdd):
    um = 1e-6
    terms = {"wiring": 0.0, "junction": 0.0, "overlap": 0.0, "inverter": 0.0}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and "zn" in fields[1:3]:
            terms["wiring"] += float(fields[3])

    for device in devices(text):
        drain, gate_net, source, _ = device["nets"]
        p = parameters[device["kind"]]
        width, length = device["w"] * um, device["l"] * um
        reverse = zn_volts if device["kind"] == "n" else vdd - zn_volts
        for net, area, perimeter in ((drain, device["ad"], device["pd"]), (source, device["as"], device["ps"])):
            if net == "zn":
                terms["junction"] += junction(area * um * um, perimeter * um, width, reverse, p)
                terms["overlap"] += (p["cgdo"] + p["cf"]) * width
        if gate_net == "zn":
            oxide = p["epsrox"] * EPSILON_0 / p["toxe"]
            area = (width - 2 * p["dwc"]) * (length - 2 * p["dlc"])
            terms["inverter"] += 2 * (p["cgdo"] + p["cf"]) * width
            if device["kind"] == "p":
                # inverted, with its channel tied to VPWR
                terms["inverter"] += oxide * area
            else:
                # depleted, at a surface potential of twice the Fermi potential, with the oxide in series
                surface = 2 * THERMAL_V * math.log(p["ndep"] * 1e6 / INTRINSIC_PER_M3)
                depletion = math.sqrt(CHARGE * EPSILON_SI * p["ndep"] * 1e6 / (2 * surface))
                terms["inverter"] += area * oxide * depletion / (oxide + depletion)
    return terms


def test_zn_slew_matches_the_hand_calculation(tmp_path):
    netlist = tmp_path / "th23_1.spice"
    assert len(without_hold(EXTRACTED / "th23_1.spice", netlist)) == 4
    text = netlist.read_text()
    header_path = header(tmp_path)

    # every device with a diffusion on ZN is off in this state
    for device in devices(text):
        drain, gate_net, source, _ = device["nets"]
        if "zn" in (drain, source):
            assert STATE[gate_net] == (0 if device["kind"] == "n" else 1)

    parameters = model_parameters(tmp_path / "models", header_path)
    middle = VDD * sum(WINDOW) / 2
    terms = zn_capacitance(text, parameters, middle, VDD)
    capacitance = sum(terms.values())
    predicted = 1e-6 / capacitance

    holds = hold.measure("th23_1", netlist, header_path, tmp_path / "run", VDD, TYPICAL,
                         holds=[(STATE, 1)], slew=WINDOW)
    measured = holds[0]["slew"]
    ratio = measured / predicted
    print(" ".join(f"{name} {value * 1e15:.3f} fF" for name, value in terms.items()),
          f"total {capacitance * 1e15:.3f} fF, predicted {predicted * 1e-9:.4f} V/ns,",
          f"measured {measured * 1e-9:.4f} V/ns, ratio {ratio:.3f}")
    assert 0.7 <= ratio <= 1.4


# the static form

def static_holds(stored_values):
    plan = [{"values": {"A": 1, "B": 0}, "stored": stored} for stored in stored_values]
    names = [f"{kind}{index}" for index in range(len(plan)) for kind in ("z", "zn")]
    return plan, names


def op_output(pairs):
    lines = ["No. of Data Rows : 1"]
    for index, (z, zn) in enumerate(pairs):
        lines += [f"z{index} = {z:.6e}", f"zn{index} = {zn:.6e}"]
    return "\n".join(lines + ["ngspice-45 done"]) + "\n"


def into_zn(line, zn):
    _, plus, minus, kind, amps = line.split()
    assert kind == "dc" and zn in (plus, minus)
    return float(amps) if minus == zn else -float(amps)


def test_static_deck_has_an_instance_a_source_and_node_sets_for_every_hold(tmp_path):
    holds = hold.sequence("th23_1")
    text, plan, names = hold.static_text("th23_1", EXTRACTED / "th23_1.spice", header(tmp_path), tmp_path, VDD,
                                         TYPICAL)
    lines = text.splitlines()
    assert len(plan) == len(holds) == 6
    assert lines.count("op") == 1
    assert len([line for line in lines if line.startswith("x")]) == len(holds)
    assert len([line for line in lines if line.startswith("i")]) == len(holds)
    assert len([line for line in lines if line.startswith(".nodeset")]) == len(holds)
    shunts = [line for line in lines if line.startswith(".options rshunt=")]
    assert len(shunts) == 1 and VDD / float(shunts[0].partition("=")[2]) < 1e-3 * 1e-8

    for index, (values, stored) in enumerate(holds):
        z, zn = f"h{index}_z", f"h{index}_zn"
        instance = [line.split() for line in lines if line.startswith(f"xh{index} ")]
        assert instance == [[f"xh{index}", f"h{index}_a", f"h{index}_b", f"h{index}_c", "vgnd", "vgnd", "vpwr",
                             "vpwr", z, zn, "th23_1"]]
        sources = [line for line in lines if line.startswith(f"ih{index} ")]
        assert len(sources) == 1
        assert into_zn(sources[0], zn) == pytest.approx(1e-8 if stored else -1e-8)
        assert f".nodeset v({zn})={VDD * (1 - stored):g} v({z})={VDD * stored:g}" in lines
        for pin, value in values.items():
            assert f"vh{index}{pin.lower()} h{index}_{pin.lower()} 0 dc {VDD * value:g}" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_static_figure_is_the_largest_distance(order):
    pairs = [(VDD - 0.018, 0.0), (0.054, VDD), (VDD - 0.036, 0.0)]
    stored = [1, 0, 1]
    plan, names = static_holds(stored[::order])
    holds = hold.settled(plan, names, op_output(pairs[::order]), VDD)
    assert hold.figure(holds, VDD) == pytest.approx(3.0)


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("distance, passes", [(0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)])
def test_static_z_within_a_tenth_of_the_rail(stored, distance, passes):
    z = VDD - distance if stored else distance
    plan, names = static_holds([stored])
    holds = hold.settled(plan, names, op_output([(z, VDD * (1 - stored))]), VDD)
    assert (hold.figure(holds, VDD) <= 100 * hold.RAIL_SHARE) == passes


@pytest.mark.parametrize("output, message", [
    (op_output([(VDD, 0.0)]), "no value for z1, zn1"),
    (op_output([(VDD, 0.0), (0.0, VDD)]).replace("zn1 = 1.800000e+00", "zn1 = nan"), "no value for zn1"),
    (op_output([(VDD, 0.0), (0.0, VDD)]).replace("z0 = 1.800000e+00", "z0 = 1.8O0000e+00"), "no value for z0"),
    ("", "no value for z0"),
    ("Note: Transient op started\n" + op_output([(VDD, 0.0), (0.0, VDD)]), "no operating point"),
    ("Warning: source stepping failed\n" + op_output([(VDD, 0.0), (0.0, VDD)]), "no operating point"),
])
def test_static_output_that_is_missing_or_garbled_fails(output, message):
    plan, names = static_holds([1, 0])
    with pytest.raises(BenchError, match=message):
        hold.settled(plan, names, output, VDD)


def test_static_run_that_does_not_converge_fails(tmp_path):
    text, plan, names = hold.static_text("th22_1", EXTRACTED / "th22_1.spice", header(tmp_path), tmp_path, VDD,
                                         TYPICAL)
    text = text.replace("vgnd vgnd 0 0\n", "vgnd vgnd 0 0\n.options noopiter gminsteps=0 srcsteps=0\n")
    with pytest.raises(BenchError, match="no operating point"):
        hold.solve(tmp_path, text, plan, names, VDD)


def test_static_command_prints_every_state_and_the_figure(monkeypatch, tmp_path, capsys):
    settings = {"SIGNOFF_NETLIST": str(EXTRACTED / "th22_1.spice"), "SIGNOFF_HEADER": str(header(tmp_path)),
                "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": str(VDD), "SIGNOFF_CORNER": TYPICAL}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    assert hold.main(["--static", "th22_1"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    states = ["a0b1_from0", "a0b1_from1", "a1b0_from0", "a1b0_from1"]
    assert sorted(printed) == ["dz_pct", *(f"dz_pct_{state}" for state in states),
                               *(f"dzn_mv_{state}" for state in states)]
    figures = [float(value) for name, value in printed.items() if name.startswith("dz_pct_")]
    assert float(printed["dz_pct"]) == pytest.approx(max(figures), rel=1e-5)
    assert float(printed["dz_pct"]) < 0.01
    assert all(float(value) < 10 for name, value in printed.items() if name.startswith("dzn_mv_"))


def test_static_th34w2_settles_from_the_node_set_at_the_typical_corner(tmp_path):
    holds = hold.measure_static("th34w2_1", EXTRACTED / "th34w2_1.spice", header(tmp_path), tmp_path, VDD, TYPICAL)
    assert len(holds) == 14
    assert hold.figure(holds, VDD) < 100 * hold.RAIL_SHARE


# th23_1 at the slow corner: the good cell holds only from its node-set, and the
# cell without its hold devices loses every hold.

def test_static_good_th23_holds_from_the_node_set(tmp_path):
    holds = hold.measure_static("th23_1", EXTRACTED / "th23_1.spice", header(tmp_path, SLOW), tmp_path, SLOW_VDD,
                                SLOW)
    assert len(holds) == 6
    assert hold.figure(holds, SLOW_VDD) < 100 * hold.RAIL_SHARE


def test_static_good_th23_without_the_node_set_settles_wrong(tmp_path):
    text, plan, names = hold.static_text("th23_1", EXTRACTED / "th23_1.spice", header(tmp_path, SLOW), tmp_path,
                                         SLOW_VDD, SLOW)
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith(".nodeset"))
    assert ".nodeset" not in text
    holds = hold.solve(tmp_path, text, plan, names, SLOW_VDD)
    lost = [hold.state_name(one) for one in holds if one["move"] > hold.RAIL_SHARE * SLOW_VDD]
    print(f"{len(lost)} of {len(holds)} holds settle in the wrong state without the node-set: {' '.join(lost)}")
    assert lost


def test_static_th23_without_hold_devices_loses_every_hold(tmp_path):
    assert len(without_hold(EXTRACTED / "th23_1.spice", tmp_path / "th23_1.spice")) == 4
    holds = hold.measure_static("th23_1", tmp_path / "th23_1.spice", header(tmp_path, SLOW), tmp_path / "run",
                                SLOW_VDD, SLOW)
    assert len(holds) == 6
    assert all(one["move"] > hold.RAIL_SHARE * SLOW_VDD for one in holds)
