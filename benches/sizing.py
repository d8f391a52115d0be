import argparse
import json
import math
import os
import random
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from itertools import product
from pathlib import Path

from benches import delay
from benches.common import (LOAD_F, RAILS, SETTLE_NS, SLOT_NS, BenchError, Timeline, control, disturb,
                            disturbance_source, hold_names, hold_states, held, parse_measures,
                            run_ngspice)
from benches.hold import with_internal_port
from zunal.gates import INTERNAL_NODE, NFET, OUTPUT_PIN, PFET, RESET_PIN, GateError, gate, next_state
from zunal.liberty import corner as find_corner

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("th22_1", "th22n_1", "th23_1", "th34w2_1")
TYPICAL = "tt_025C_1v80"
SLOW = "ss_100C_1v60"

RAIL_SHARE = 0.1
DELAY_LIMIT_NS = 1.0
DATA_PINS = ("A", "B", "C", "D")

# The energy deck runs every pattern REPEATS times in an order shuffled with this seed.
SEED = 1
REPEATS = 20

# 0.42 um is the least width that the combined models bin at L = 0.15 um for either device.
STACK_P = (0.42, 0.46, 0.55, 0.64, 0.74, 0.84)
INVERTER_N = (0.42, 0.65)

# Both composers draw one width across a row, and from 0.59 um a rail contact of
# the channel composer takes a second cut that its li levels cannot clear.
ROW_P = (0.42, 0.46, 0.485, 0.55, 0.585)


class SizingError(BenchError):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    stack_p: float
    inverter_n: float
    row: bool = False

    def width(self, model, gate_net, drawn):
        if model == PFET and (self.row or gate_net.upper() in DATA_PINS):
            return self.stack_p
        if model == NFET and gate_net.upper() == INTERNAL_NODE:
            return self.inverter_n
        return drawn


def candidates():
    found = [Candidate(f"p{stack_p:.2f}_n{inverter_n:.2f}", stack_p, inverter_n)
             for stack_p, inverter_n in product(STACK_P, INVERTER_N)]
    found += [Candidate(f"row_p{width:g}", width, 0.42, row=True) for width in ROW_P]
    return found


@dataclass
class Measurement:
    vdd: float
    cycles: list
    vpwr_charge: list
    input_charge: list
    switching: list = field(default_factory=list)
    holds: list = field(default_factory=list)

    def energy(self, index):
        return (self.vpwr_charge[index] + self.input_charge[index]) * self.vdd

    def mean_energy(self):
        return sum(self.energy(index) for index in range(len(self.cycles))) / len(self.cycles)

    def energy_error(self):
        count = len(self.cycles)
        if count < 2:
            raise SizingError(f"a standard error needs two cycles or more, not {count}")
        mean = self.mean_energy()
        variance = sum((self.energy(index) - mean) ** 2 for index in range(count)) / (count - 1)
        return math.sqrt(variance / count)

    def mean_vpwr_energy(self):
        return sum(self.vpwr_charge) * self.vdd / len(self.cycles)

    def mean_input_energy(self):
        return sum(self.input_charge) * self.vdd / len(self.cycles)


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    text: str


def patterns(inputs):
    return [tuple(pin for pin, bit in zip(inputs, bits) if bit)
            for bits in product((0, 1), repeat=len(inputs))]


def sequence(inputs, seed=SEED):
    order = patterns(inputs) * REPEATS
    random.Random(seed).shuffle(order)
    return order


# a DATA wavefront that raises the pattern's inputs in pin order, then a NULL
# wavefront that lowers them, each in a window of fixed length
def cycle(line, inputs, pattern):
    start = line.now
    rises = line.go(dict.fromkeys(inputs, 0) | dict.fromkeys(pattern, 1))
    line.now = start + SLOT_NS * len(inputs) + SETTLE_NS
    data_end = line.now
    falls = line.go(dict.fromkeys(inputs, 0))
    line.now = data_end + SLOT_NS * len(inputs) + SETTLE_NS
    return {"pattern": pattern, "start": start, "data_end": data_end, "end": line.now,
            "rises": rises, "falls": falls}


def from_schematic(schematic):
    ports = list(schematic.ports)
    if INTERNAL_NODE in schematic.nets():
        ports.append(INTERNAL_NODE)
    lines = [f".subckt {schematic.name} {' '.join(ports)}"]
    for device in schematic.devices:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{device.model} W={device.width:g} L={device.length:g}")
    lines.append(".ends")
    return Netlist(schematic.name, tuple(ports), "\n".join(lines) + "\n")


NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


# A widened device keeps the length of its diffusions, so its areas scale with W
# and its perimeters, which Magic gives without the gate edge, grow by the change
# in W. The wiring capacitors of the drawn cell stay as they are.
def widened(text, candidate):
    out = []
    roles = set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or \
                fields[5] not in (NFET, PFET):
            out.append(line)
            continue
        model, gate_net = fields[5], fields[2].upper()
        parameters = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            if not NUMBER.fullmatch(value):
                raise SizingError(f"line {number}: cannot read {field!r} of {fields[0]}")
            parameters[key] = float(value)
        drawn = next((value for key, value in parameters.items() if key.lower() == "w"), None)
        if drawn is None:
            raise SizingError(f"line {number}: cannot read the width of {fields[0]}")
        if model == PFET and gate_net in DATA_PINS:
            roles.add("input-gated pfets")
        if model == NFET and gate_net == INTERNAL_NODE:
            roles.add("the inverter's nfet")

        width = candidate.width(model, gate_net, drawn)
        if abs(width - drawn) < 1e-9:
            out.append(line)
            continue
        scaled = []
        for key, value in parameters.items():
            if key.lower() in ("ad", "as"):
                value *= width / drawn
            elif key.lower() in ("pd", "ps"):
                value += width - drawn
            elif key.lower() == "w":
                value = width
            scaled.append(f"{key}={value:.6g}")
        out.append(" ".join(fields[:6] + scaled))

    if len(roles) < 2:
        raise SizingError("the netlist lacks input-gated pfets or the inverter's nfet")
    return "\n".join(out) + "\n"


def from_extracted(path, cell, candidate, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    wide = folder / f"{gate(cell).name}.spice"
    wide.write_text(widened(text, candidate))
    copy = folder / f"{gate(cell).name}.zn.spice"
    name, ports = with_internal_port(wide, cell, copy)
    return wide, Netlist(name, tuple(ports), f'.include "{copy.resolve()}"\n')


def models(corner_data):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SizingError(f"no model library at {path}")
    return [f'.lib "{path}" {corner_data.process}', f".temp {corner_data.temperature:g}"]


def header(corner_data, folder):
    path = Path(folder) / f"header_{corner_data.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {corner_data.name}", *models(corner_data),
                               f".param vdd={corner_data.vdd:g}"]) + "\n")
    return path


def deck(netlist, inputs, corner_data, holds=(), load=LOAD_F, fixture=(), order=None):
    vdd = corner_data.vdd
    z = OUTPUT_PIN.lower()
    line = Timeline(inputs)
    measures = []
    plan = {"cycles": [], "holds": []}

    # energy cycles
    for index, pattern in enumerate(sequence(inputs) if order is None else order):
        window = cycle(line, inputs, pattern)
        measures.append(f"meas tran qvpwr{index} integ i(vpwr) "
                        f"from={window['start']:.4f}n to={window['end']:.4f}n")
        for pin in pattern:
            measures.append(f"meas tran q{pin.lower()}{index} integ i(v{pin.lower()}) "
                            f"from={window['rises'][pin]:.4f}n to={window['falls'][pin]:.4f}n")
        measures.append(f"meas tran zdata{index} find v({z}) at={window['data_end'] - 0.01:.4f}n")
        measures.append(f"meas tran znull{index} find v({z}) at={window['end'] - 0.01:.4f}n")
        plan["cycles"].append(window)

    # holds against a disturbance current on ZN
    current, hold_measures, plan["holds"] = disturb(line, holds, z)
    measures += hold_measures

    nodes = " ".join(RAILS.get(port.upper(), port.lower()) for port in netlist.ports)
    text = [
        f"* sizing {netlist.name} {corner_data.name}",
        *models(corner_data),
        netlist.text,
        f"xcell {nodes} {netlist.name}",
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


def measure_names(plan):
    names = []
    for index, window in enumerate(plan["cycles"]):
        names += [f"qvpwr{index}", f"zdata{index}", f"znull{index}"]
        names += [f"q{pin.lower()}{index}" for pin in window["pattern"]]
    return names + hold_names(plan["holds"])


# ngspice gives a source's current into its positive node, so delivered charge is negated
def reading(plan, values, vdd):
    result = Measurement(vdd, [window["pattern"] for window in plan["cycles"]], [], [])
    for index, pattern in enumerate(result.cycles):
        result.vpwr_charge.append(-values[f"qvpwr{index}"])
        result.input_charge.append(-sum(values[f"q{pin.lower()}{index}"] for pin in pattern))
        result.switching.append((values[f"zdata{index}"], values[f"znull{index}"]))
    result.holds = held(plan["holds"], values)
    return result


def measure(netlist, inputs, corner_data, folder, holds=(), load=LOAD_F, fixture=(), order=None):
    text, plan = deck(netlist, inputs, corner_data, holds, load, fixture, order)
    output = run_ngspice(folder, text)
    values = parse_measures(output, measure_names(plan))
    return reading(plan, values, corner_data.vdd)


def switching_problems(cell, measurement):
    target = gate(cell)
    vdd = measurement.vdd
    problems = []
    for index, (pins, (z_data, z_null)) in enumerate(zip(measurement.cycles, measurement.switching)):
        expected = next_state(target, dict.fromkeys(target.inputs, 0) | dict.fromkeys(pins, 1), 0)
        name = f"cycle {index} pattern {''.join(pins) or 'none'}"
        if abs(z_data - vdd * expected) >= RAIL_SHARE * vdd:
            problems.append(f"{name}: Z at {z_data:.3f} V after DATA, expected {expected}")
        if abs(z_null) >= RAIL_SHARE * vdd:
            problems.append(f"{name}: Z at {z_null:.3f} V after NULL")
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


def delay_problems(figures, limit=DELAY_LIMIT_NS):
    problems = []
    for edge in ("rise", "fall"):
        value = figures[f"{edge}_ns"]
        if value > limit:
            problems.append(f"slowest {edge} {value:.3f} ns is over {limit:g} ns")
    return problems


def _nanoseconds(value):
    return f"{value:8.3f}"


def table(verdicts):
    lines = [f"{'candidate':<13} {'E fJ':>7} {'SE fJ':>6} {'VPWR fJ':>8} {'inputs fJ':>9} {'rise ns':>8} "
             f"{'fall ns':>8} {'ss rise':>8} {'ss fall':>8} {'ss hold mV':>10}  verdict"]
    for verdict in verdicts:
        delays = [_nanoseconds(verdict["delay"][corner_name][f"{edge}_ns"])
                  for corner_name in (TYPICAL, SLOW) for edge in ("rise", "fall")]
        lines.append(f"{verdict['candidate']['name']:<13} {verdict['energy'] * 1e15:7.2f} "
                     f"{verdict['energy_error'] * 1e15:6.2f} {verdict['vpwr_energy'] * 1e15:8.2f} "
                     f"{verdict['input_energy'] * 1e15:9.2f} "
                     f"{' '.join(delays)} {verdict['hold_move'][SLOW] * 1e3:10.2f}  "
                     f"{'; '.join(verdict['problems']) or 'pass'}")
    return lines


def choose(verdicts):
    passing = [verdict for verdict in verdicts if not verdict["problems"]]
    if not passing:
        raise SizingError("no candidate switches, holds and meets the delay limit")
    return min(passing, key=lambda verdict: (verdict["energy"], verdict["candidate"]["name"]))


def fastest(verdicts):
    if not verdicts:
        raise SizingError("no candidate was measured")
    return min(verdicts, key=lambda verdict: (verdict["delay"][SLOW]["delay_ns"], verdict["candidate"]["name"]))


# the candidate to draw: the chosen one among those the composers can draw, or
# else the fastest of them
def drawable(verdicts):
    rows = [verdict for verdict in verdicts if verdict["candidate"]["row"]]
    try:
        return choose(rows), True
    except SizingError:
        return fastest(rows), False


def study(cell, netlist_path, out_dir, workers, chosen=None):
    target = gate(cell)
    data = target.data_inputs
    fixture = [f"v{RESET_PIN.lower()} {RESET_PIN.lower()} 0 0"] if target.has_reset else []
    holds = [(values, stored) for stored in (0, 1) for values in hold_states(target)]
    corners = {name: find_corner(name) for name in (TYPICAL, SLOW)}
    trials = chosen or candidates()
    jobs = [(candidate, corners[name]) for candidate in trials for name in corners]

    def job(entry):
        candidate, corner_data = entry
        folder = Path(out_dir) / target.name / candidate.name / corner_data.name
        wide, netlist = from_extracted(netlist_path, target, candidate, folder / "netlist")
        energy = measure(netlist, data, corner_data, folder / "energy", holds, fixture=fixture)
        arcs = delay.measure(target, wide, header(corner_data, folder), folder / "delay",
                             corner_data.vdd, corner_data.name)
        return energy, delay.slowest(arcs)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip([(candidate.name, corner_data.name) for candidate, corner_data in jobs],
                           pool.map(job, jobs)))

    verdicts = []
    for candidate in trials:
        typical, typical_delay = results[(candidate.name, TYPICAL)]
        slow, slow_delay = results[(candidate.name, SLOW)]
        problems = [f"{TYPICAL} {text}" for text in switching_problems(target, typical)]
        problems += [f"{SLOW} {text}" for text in switching_problems(target, slow)]
        problems += [f"{SLOW} hold {text}" for text in hold_problems(slow)]
        problems += [f"{SLOW} {text}" for text in delay_problems(slow_delay)]
        verdicts.append({
            "candidate": asdict(candidate),
            "energy": typical.mean_energy(),
            "energy_error": typical.energy_error(),
            "vpwr_energy": typical.mean_vpwr_energy(),
            "input_energy": typical.mean_input_energy(),
            "delay": {TYPICAL: typical_delay, SLOW: slow_delay},
            "hold_move": {TYPICAL: max(hold["move"] for hold in typical.holds),
                          SLOW: max(hold["move"] for hold in slow.holds)},
            "problems": problems,
        })
    return verdicts, 2 * len(jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.sizing")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted",
                        help="folder of the drawn cells' netlists from signoff extract")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args(argv)

    report = {}
    for cell in arguments.cells:
        began = time.monotonic()
        netlist = arguments.extracted / f"{cell}.spice"
        try:
            verdicts, runs = study(cell, netlist, arguments.out, arguments.workers)
            try:
                chosen = choose(verdicts)["candidate"]["name"]
            except SizingError:
                chosen = None
            drawn, meets = drawable(verdicts)
            drawn = drawn["candidate"]["name"]
        except (BenchError, GateError, OSError) as error:
            print(f"benches.sizing: {cell}: {error}", file=sys.stderr)
            return 1
        elapsed = time.monotonic() - began
        print(f"{cell}: {runs} ngspice runs in {elapsed:.0f} s on {netlist}, "
              f"{len(sequence(gate(cell).data_inputs))} energy cycles from seed {SEED}")
        for line in table(verdicts):
            print(f"  {line}")
        print(f"  chosen {chosen or 'none, no candidate meets every limit'}; drawn {drawn}, "
              f"{'chosen' if meets else 'the fastest'} of the row widths that the composers draw")
        report[cell] = {"netlist": str(netlist), "seed": SEED, "cycles": len(sequence(gate(cell).data_inputs)),
                        "verdicts": verdicts, "chosen": chosen, "drawn": drawn, "drawn_meets": meets}

    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "results.json").write_text(json.dumps(report, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
