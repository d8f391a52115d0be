import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from itertools import product
from pathlib import Path

from benches.common import (LOAD_F, RAMP_NS, SETTLE_NS, SLOT_NS, BenchError, Timeline, control,
                            disturb, disturbance_source, hold_names, hold_states, held,
                            parse_measures, run_ngspice)
from zunal.gates import INTERNAL_NODE, NFET, OUTPUT_PIN, GateError, gate, next_state, read_cdl
from zunal.liberty import corner as find_corner

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("th22_1", "th23_1")
TYPICAL = "tt_025C_1v80"
SLOW = "ss_100C_1v60"

RAIL_SHARE = 0.1


class SizingError(BenchError):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    network_n: float
    network_p: float
    inverter_n: float
    inverter_p: float

    def width(self, device):
        part = "inverter" if device.gate == INTERNAL_NODE else "network"
        polarity = "n" if device.model == NFET else "p"
        return getattr(self, f"{part}_{polarity}")


# 0.42 um is the least width that the combined models bin at L = 0.15 um for either device.
CANDIDATES = (
    Candidate("minimum", 0.42, 0.42, 0.42, 0.42),
    Candidate("inverter_p_0.84", 0.42, 0.42, 0.42, 0.84),
    Candidate("kit_inverter", 0.42, 0.42, 0.65, 1.00),
    Candidate("network_p_0.84", 0.42, 0.84, 0.42, 0.42),
)


@dataclass
class Measurement:
    vdd: float
    patterns: list
    vpwr_charge: list
    input_charge: list
    switching: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    holds: list = field(default_factory=list)

    def energy(self, index):
        return (self.vpwr_charge[index] + self.input_charge[index]) * self.vdd

    def mean_energy(self):
        return sum(self.energy(index) for index in range(len(self.patterns))) / len(self.patterns)

    def mean_vpwr_energy(self):
        return sum(self.vpwr_charge) * self.vdd / len(self.patterns)

    def mean_input_energy(self):
        return sum(self.input_charge) * self.vdd / len(self.patterns)


def patterns(inputs):
    return [tuple(pin for pin, bit in zip(inputs, bits) if bit)
            for bits in product((0, 1), repeat=len(inputs))]


def spice_subckt(schematic, candidate=None):
    ports = list(schematic.ports)
    if INTERNAL_NODE in schematic.nets():
        ports.append(INTERNAL_NODE)
    lines = [f".subckt {schematic.name} {' '.join(ports)}"]
    for device in schematic.devices:
        width = device.width if candidate is None else candidate.width(device)
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{device.model} W={width:g} L={device.length:g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n", ports


def _triggers(target, pattern, rises, falls):
    levels = dict.fromkeys(target.inputs, 0)
    stored = 0
    triggers = {}
    for edge, level, times in (("rise", 1, rises), ("fall", 0, falls)):
        for pin in pattern:
            levels[pin] = level
            following = next_state(target, levels, stored)
            if following != stored:
                triggers[edge] = times[pin] + RAMP_NS / 2
            stored = following
    return triggers


def deck(schematic, inputs, corner_data, holds=(), load=LOAD_F, candidate=None, cell=None,
         fixture=()):
    vdd = corner_data.vdd
    z = OUTPUT_PIN.lower()
    subckt, ports = spice_subckt(schematic, candidate)
    line = Timeline(inputs)
    target = gate(cell) if cell is not None else None
    measures = []
    plan = {"patterns": [], "holds": [], "delays": []}

    # energy patterns
    for pattern in patterns(inputs):
        index = len(plan["patterns"])
        start = line.now
        rises = line.go(dict.fromkeys(inputs, 0) | dict.fromkeys(pattern, 1))
        line.now = start + SLOT_NS * len(inputs) + SETTLE_NS
        data_end = line.now
        falls = line.go(dict.fromkeys(inputs, 0))
        line.now = data_end + SLOT_NS * len(inputs) + SETTLE_NS
        end = line.now

        measures.append(f"meas tran qvpwr{index} integ i(vpwr) from={start:.4f}n to={end:.4f}n")
        for pin in pattern:
            measures.append(f"meas tran q{pin.lower()}{index} integ i(v{pin.lower()}) "
                            f"from={rises[pin]:.4f}n to={falls[pin]:.4f}n")
        measures.append(f"meas tran zdata{index} find v({z}) at={data_end - 0.01:.4f}n")
        measures.append(f"meas tran znull{index} find v({z}) at={end - 0.01:.4f}n")
        plan["patterns"].append(pattern)

        if target is not None:
            for edge, trigger in _triggers(target, pattern, rises, falls).items():
                name = f"t{edge}{index}"
                measures.append(f"meas tran {name} when v({z})={vdd / 2:g} {edge}=1 td={trigger:.4f}n")
                plan["delays"].append({"name": name, "edge": edge, "pattern": pattern,
                                       "trigger": trigger})

    # holds against a disturbance current on ZN
    current, hold_measures, plan["holds"] = disturb(line, holds, z)
    measures += hold_measures

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise SizingError(f"no model library at {models}")
    rails = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    nodes = " ".join(rails.get(port, port.lower()) for port in ports)
    text = [
        f"* sizing {schematic.name} {corner_data.name}",
        f'.lib "{models}" {corner_data.process}',
        f".temp {corner_data.temperature:g}",
        subckt,
        f"xcell {nodes} {schematic.name}",
        f"vpwr vpwr 0 {vdd:g}",
        "vgnd vgnd 0 0",
        f"cload {z} 0 {load:g}",
        *(f"v{pin.lower()} {pin.lower()} 0 pwl({line.pwl(pin, vdd)})" for pin in inputs),
        *fixture,
    ]
    if holds:
        text.append(disturbance_source(current))
    text += control(line, measures)
    return "\n".join(text) + "\n", plan


def measure(schematic, inputs, corner_data, folder, holds=(), load=LOAD_F, candidate=None,
            cell=None, fixture=()):
    text, plan = deck(schematic, inputs, corner_data, holds, load, candidate, cell, fixture)
    names = []
    for index, pattern in enumerate(plan["patterns"]):
        names += [f"qvpwr{index}", f"zdata{index}", f"znull{index}"]
        names += [f"q{pin.lower()}{index}" for pin in pattern]
    names += hold_names(plan["holds"])
    output = run_ngspice(folder, text)
    values = parse_measures(output, names)
    edges = parse_measures(output, [])

    # ngspice gives a source's current into its positive node, so delivered charge is negated
    result = Measurement(corner_data.vdd, plan["patterns"], [], [])
    for index, pattern in enumerate(plan["patterns"]):
        result.vpwr_charge.append(-values[f"qvpwr{index}"])
        result.input_charge.append(-sum(values[f"q{pin.lower()}{index}"] for pin in pattern))
        result.switching.append((values[f"zdata{index}"], values[f"znull{index}"]))
    result.holds = held(plan["holds"], values)
    # a Z edge that never comes leaves its delay at None, and the switching check fails it
    for delay in plan["delays"]:
        crossing = edges.get(delay["name"])
        seconds = None if crossing is None else crossing - delay["trigger"] * 1e-9
        result.delays.append(dict(delay, seconds=seconds))
    return result


def switching_problems(cell, measurement):
    target = gate(cell)
    vdd = measurement.vdd
    problems = []
    for pins, (z_data, z_null) in zip(measurement.patterns, measurement.switching):
        expected = next_state(target, dict.fromkeys(target.inputs, 0) | dict.fromkeys(pins, 1), 0)
        name = "".join(pins) or "none"
        if abs(z_data - vdd * expected) >= RAIL_SHARE * vdd:
            problems.append(f"pattern {name}: Z at {z_data:.3f} V after DATA, expected {expected}")
        if abs(z_null) >= RAIL_SHARE * vdd:
            problems.append(f"pattern {name}: Z at {z_null:.3f} V after NULL")
    return problems


def hold_problems(measurement):
    vdd = measurement.vdd
    problems = []
    for hold in measurement.holds:
        state = " ".join(f"{pin}={value}" for pin, value in hold["values"].items())
        if abs(hold["z"] - vdd * hold["stored"]) >= RAIL_SHARE * vdd:
            problems.append(f"{state} from {hold['stored']}: Z at {hold['z']:.3f} V before the disturbance")
        if hold["move"] >= RAIL_SHARE * vdd:
            problems.append(f"{state} from {hold['stored']}: Z moved {hold['move']:.3f} V")
    return problems


def worst_delay(measurement, edge):
    chosen = [delay["seconds"] for delay in measurement.delays if delay["edge"] == edge]
    if not chosen:
        raise SizingError(f"no {edge} delay was measured")
    if None in chosen:
        return None
    return max(chosen)


def _picoseconds(seconds):
    return f"{'-':>8}" if seconds is None else f"{seconds * 1e12:8.1f}"


def table(verdicts):
    lines = [f"{'candidate':<16} {'E fJ':>7} {'VPWR fJ':>8} {'inputs fJ':>9} {'rise ps':>8} "
             f"{'fall ps':>8} {'ss rise':>8} {'ss fall':>8} {'ss hold mV':>10}  verdict"]
    for verdict in verdicts:
        delays = [_picoseconds(verdict[edge][corner_name]) for corner_name in (TYPICAL, SLOW)
                  for edge in ("rise_delay", "fall_delay")]
        lines.append(f"{verdict['candidate']['name']:<16} {verdict['energy'] * 1e15:7.2f} "
                     f"{verdict['vpwr_energy'] * 1e15:8.2f} {verdict['input_energy'] * 1e15:9.2f} "
                     f"{' '.join(delays)} {verdict['hold_move'][SLOW] * 1e3:10.2f}  "
                     f"{'; '.join(verdict['problems']) or 'pass'}")
    return lines


def choose(verdicts):
    passing = [verdict for verdict in verdicts if not verdict["problems"]]
    if not passing:
        raise SizingError("no candidate switches and holds")
    return min(passing, key=lambda verdict: verdict["energy"])


def study(cell, out_dir, workers):
    target = gate(cell)
    schematic = read_cdl(ROOT / "cells" / target.name / f"{target.name}.cdl", target.name)
    holds = [(values, stored) for stored in (0, 1) for values in hold_states(target)]
    corners = {name: find_corner(name) for name in (TYPICAL, SLOW)}
    jobs = {(candidate.name, name): (candidate, corners[name])
            for candidate in CANDIDATES for name in corners}

    def job(key):
        candidate, corner_data = jobs[key]
        folder = Path(out_dir) / target.name / candidate.name / corner_data.name
        return measure(schematic, target.inputs, corner_data, folder, holds, candidate=candidate,
                       cell=target)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(jobs, pool.map(job, jobs)))

    verdicts = []
    for candidate in CANDIDATES:
        typical = results[(candidate.name, TYPICAL)]
        slow = results[(candidate.name, SLOW)]
        problems = [f"{TYPICAL} {text}" for text in switching_problems(target, typical)]
        problems += [f"{SLOW} {text}" for text in switching_problems(target, slow)]
        problems += [f"{SLOW} hold {text}" for text in hold_problems(slow)]
        verdicts.append({
            "candidate": asdict(candidate),
            "energy": typical.mean_energy(),
            "vpwr_energy": typical.mean_vpwr_energy(),
            "input_energy": typical.mean_input_energy(),
            "rise_delay": {TYPICAL: worst_delay(typical, "rise"), SLOW: worst_delay(slow, "rise")},
            "fall_delay": {TYPICAL: worst_delay(typical, "fall"), SLOW: worst_delay(slow, "fall")},
            "hold_move": {TYPICAL: max(hold["move"] for hold in typical.holds),
                          SLOW: max(hold["move"] for hold in slow.holds)},
            "problems": problems,
        })
    return verdicts, len(results)


def cdl_candidate(cell):
    target = gate(cell)
    schematic = read_cdl(ROOT / "cells" / target.name / f"{target.name}.cdl", target.name)
    for candidate in CANDIDATES:
        if all(abs(device.width - candidate.width(device)) < 1e-9 for device in schematic.devices):
            return candidate.name
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.sizing")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)

    report = {}
    for cell in arguments.cells:
        began = time.monotonic()
        try:
            verdicts, runs = study(cell, arguments.out, arguments.workers)
            chosen = choose(verdicts)
            in_cdl = cdl_candidate(cell)
        except (BenchError, GateError, OSError) as error:
            print(f"benches.sizing: {cell}: {error}", file=sys.stderr)
            return 1
        elapsed = time.monotonic() - began
        print(f"{cell}: {runs} ngspice runs in {elapsed:.0f} s")
        for line in table(verdicts):
            print(f"  {line}")
        print(f"  chosen {chosen['candidate']['name']}, CDL drawn as {in_cdl or 'no candidate'}")
        report[cell] = {"verdicts": verdicts, "chosen": chosen["candidate"]["name"], "cdl": in_cdl}

    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "results.json").write_text(json.dumps(report, indent=2) + "\n")
    mismatched = [cell for cell, entry in report.items() if entry["chosen"] != entry["cdl"]]
    if mismatched:
        print(f"benches.sizing: the CDL of {', '.join(mismatched)} is not drawn at the chosen sizes",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
