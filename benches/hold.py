import argparse
import re
import sys
from pathlib import Path

from benches.common import (LOAD_F, RAILS, STATIC_CURRENT_A, STATIC_SHUNT_OHM, BenchError,
                            Timeline, control, disturb, disturbance_source, entry_state, environment,
                            hold_names, hold_states, held, parse_measures, run_ngspice, testbench)
from zunal.gates import INTERNAL_NODE, OUTPUT_PIN, GateError, gate, next_state

RAIL_SHARE = 0.1
# ngspice falls back to gmin stepping, source stepping and then a transient from
# zero, none of which keeps the node-set, and still exits 0, so any of its notes
# on these is an error.
NOT_CONVERGED = re.compile(r"gmin stepping|source stepping|transient op|singular|converge|abort|fail", re.I)


def sequence(cell):
    target = gate(cell)
    holds = [(values, stored) for stored in (0, 1) for values in hold_states(target)]
    if not holds:
        raise BenchError(f"{target.name} has no partial-assertion state")

    # replay the stimulus on the gate table, one input at a time as the timeline moves them
    levels = dict.fromkeys(target.inputs, 0)
    z = 0

    def walk(values):
        nonlocal z
        for pin in target.inputs:
            if levels[pin] != values[pin]:
                levels[pin] = values[pin]
                z = next_state(target, levels, z)

    for values, stored in holds:
        entry = entry_state(target.inputs, stored)
        if next_state(target, entry, 1 - stored) != stored:
            raise BenchError(f"{target.name}: {state_text(entry)} does not force Z to {stored}")
        walk(entry)
        walk(values)
        if z != stored:
            raise BenchError(f"{target.name}: the way to {state_text(values)} leaves Z at {z}, "
                             f"not {stored}")
        walk(dict.fromkeys(target.inputs, 0))
    return holds


def state_text(values):
    return " ".join(f"{pin}={value}" for pin, value in values.items())


def state_name(hold, prefix="dz_pct"):
    bits = "".join(f"{pin.lower()}{value}" for pin, value in hold["values"].items())
    return f"{prefix}_{bits}_from{hold['stored']}"


def _logical(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def _terminals(fields, where):
    kind = fields[0][0].upper()
    positional = [field for field in fields if "=" not in field]
    if kind == "X" and len(positional) >= 4:
        return positional[1:-1]
    if kind == "M" and len(positional) >= 6:
        return positional[1:5]
    if kind in "CR" and len(positional) == 4:
        return positional[1:3]
    raise BenchError(f"{where}: cannot read {' '.join(fields)!r}")


def with_internal_port(source, cell, destination):
    # Magic names the internal node zn and keeps it inside the subcircuit, so the
    # copy lists it as a port for the disturbance source to reach.
    target = gate(cell)
    source = Path(source)
    try:
        text = source.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {source}: {error}") from None

    lines = _logical(text)
    words = [line.lower().split() + ["", ""] for _, line in lines]
    header = next((i for i, word in enumerate(words)
                   if word[0] == ".subckt" and word[1] == target.name.lower()), None)
    if header is None:
        raise BenchError(f"{source}: no .subckt {target.name}")
    end = next((i for i in range(header + 1, len(lines)) if words[i][0] == ".ends"), None)
    if end is None:
        raise BenchError(f"{source}:{lines[header][0]}: .subckt {target.name} has no .ends")

    fields = lines[header][1].split()
    name, ports = fields[1], fields[2:]
    expected = set(target.ports)
    if {port.upper() for port in ports} - {INTERNAL_NODE} != expected:
        raise BenchError(f"{source}: ports of {name} are {' '.join(ports)}, "
                         f"not {' '.join(sorted(expected))}")

    internal = None
    for number, line in lines[header + 1:end]:
        if not line or line.startswith("*"):
            continue
        for node in _terminals(line.split(), f"{source}:{number}"):
            if node.upper() == INTERNAL_NODE and internal is None:
                internal = node
    if internal is None:
        raise BenchError(f"{source}: subcircuit {name} has no internal node {INTERNAL_NODE}")

    if internal.upper() not in {port.upper() for port in ports}:
        ports.append(internal)
    out = [line for _, line in lines]
    out[header] = " ".join([fields[0], name, *ports])
    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text("\n".join(out) + "\n")
    return name, ports


def slew_levels(stored, vdd, window):
    # ZN starts at the rail opposite to Z and the disturbance drives it away
    low, high = window
    if stored:
        return "rise", low * vdd, high * vdd
    return "fall", (1 - low) * vdd, (1 - high) * vdd


def deck(cell, name, ports, header, netlist, vdd, corner, holds, slew=None):
    target = gate(cell)
    z = OUTPUT_PIN.lower()
    zn = INTERNAL_NODE.lower()
    line = Timeline(target.inputs)
    current, measures, plan = disturb(line, holds, z)
    names = hold_names(plan)

    # ZN's slew between two levels, for the hand calculation
    if slew is not None:
        for index, hold in enumerate(plan):
            edge, first, second = slew_levels(hold["stored"], vdd, slew)
            for label, level in (("znfirst", first), ("znsecond", second)):
                measures.append(f"meas tran {label}{index} when v({zn})={level:.6g} {edge}=1 "
                                f"from={hold['on']:.4f}n to={hold['off']:.4f}n")
                names.append(f"{label}{index}")

    text = [
        *testbench(f"* hold {target.name} {corner}", header, netlist, name, ports, line, vdd),
        disturbance_source(current),
        *control(line, measures),
    ]
    return "\n".join(text) + "\n", plan, names


def measure(cell, netlist, header, folder, vdd, corner, holds=None, slew=None):
    target = gate(cell)
    folder = Path(folder)
    holds = sequence(target) if holds is None else holds
    copy = folder / f"{target.name}.zn.spice"
    name, ports = with_internal_port(netlist, target, copy)
    text, plan, names = deck(target, name, ports, Path(header).resolve(), copy.resolve(), vdd, corner,
                             holds, slew)
    output = run_ngspice(folder, text)
    values = parse_measures(output, names)

    result = held(plan, values)
    check_stored(target, result, vdd)
    if slew is not None:
        for index, hold in enumerate(result):
            _, first, second = slew_levels(hold["stored"], vdd, slew)
            hold["slew"] = abs(second - first) / (values[f"znsecond{index}"] - values[f"znfirst{index}"])
    return result


# A hold whose Z was not at its stored value when the current began measured nothing.
def check_stored(cell, holds, vdd):
    for hold in holds:
        if abs(hold["z"] - vdd * hold["stored"]) >= RAIL_SHARE * vdd:
            raise BenchError(f"{gate(cell).name} {state_text(hold['values'])} from {hold['stored']}: "
                             f"Z is at {hold['z']:.3f} V before the disturbance")


def static_deck(cell, name, ports, header, netlist, vdd, corner, holds):
    target = gate(cell)
    text = [
        f"* static hold {target.name} {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"vpwr vpwr 0 {vdd:g}",
        "vgnd vgnd 0 0",
        # Give every node 1 Tohm to ground, at most 1.8 pA against the 10 nA, since
        # Newton from the node-set did not settle th34w2_1 at tt_025C_1v80, where
        # off devices leave internal nodes floating.
        f".options rshunt={STATIC_SHUNT_OHM:g}",
    ]
    plan, names, lets = [], [], []

    # one instance a hold, started from its stored value
    for index, (values, stored) in enumerate(holds):
        prefix = f"h{index}_"
        z = prefix + OUTPUT_PIN.lower()
        zn = prefix + INTERNAL_NODE.lower()
        nodes = " ".join(RAILS.get(port.upper(), prefix + port.lower()) for port in ports)
        amps = STATIC_CURRENT_A if stored else -STATIC_CURRENT_A
        text += [
            f"xh{index} {nodes} {name}",
            *(f"vh{index}{pin.lower()} {prefix}{pin.lower()} 0 dc {vdd * values[pin]:g}"
              for pin in target.inputs),
            f"ch{index} {z} 0 {LOAD_F:g}",
            f"ih{index} 0 {zn} dc {amps:g}",
            f".nodeset v({zn})={vdd * (1 - stored):g} v({z})={vdd * stored:g}",
        ]
        lets += [f"let z{index} = v({z})", f"let zn{index} = v({zn})"]
        names += [f"z{index}", f"zn{index}"]
        plan.append({"values": values, "stored": stored})

    text += [
        ".control",
        "set num_threads=1",
        "op",
        *lets,
        *(f"print {vector}" for vector in names),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(text) + "\n", plan, names


def static_text(cell, netlist, header, folder, vdd, corner, holds=None):
    target = gate(cell)
    holds = sequence(target) if holds is None else holds
    copy = Path(folder) / f"{target.name}.zn.spice"
    name, ports = with_internal_port(netlist, target, copy)
    return static_deck(target, name, ports, Path(header).resolve(), copy.resolve(), vdd, corner, holds)


def settled(plan, names, output, vdd):
    for line in output.splitlines():
        if NOT_CONVERGED.search(line):
            raise BenchError(f"no operating point: {line.strip()}")
    values = parse_measures(output, names)

    result = []
    for index, hold in enumerate(plan):
        z, zn = values[f"z{index}"], values[f"zn{index}"]
        result.append(dict(hold, z=z, zn=zn, move=abs(z - vdd * hold["stored"]),
                           zn_move=abs(zn - vdd * (1 - hold["stored"]))))
    return result


def solve(folder, text, plan, names, vdd):
    return settled(plan, names, run_ngspice(folder, text), vdd)


def measure_static(cell, netlist, header, folder, vdd, corner, holds=None):
    text, plan, names = static_text(cell, netlist, header, folder, vdd, corner, holds)
    return solve(folder, text, plan, names, vdd)


def figure(holds, vdd):
    if not holds:
        raise BenchError("no hold was measured")
    return 100 * max(hold["move"] for hold in holds) / vdd


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.hold")
    parser.add_argument("--static", action="store_true")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)

    try:
        settings = environment()
        vdd = settings["SIGNOFF_VDD"]
        run = measure_static if arguments.static else measure
        holds = run(arguments.cell, settings["SIGNOFF_NETLIST"], settings["SIGNOFF_HEADER"],
                    settings["SIGNOFF_DIR"], vdd, settings["SIGNOFF_CORNER"])
        worst = figure(holds, vdd)
    except (BenchError, GateError) as error:
        print(f"benches.hold: {arguments.cell}: {error}", file=sys.stderr)
        return 1

    for hold in holds:
        print(f"{state_name(hold)} = {100 * hold['move'] / vdd:.6g}")
    if arguments.static:
        for hold in holds:
            print(f"{state_name(hold, 'dzn_mv')} = {1000 * hold['zn_move']:.6g}")
    print(f"dz_pct = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
