import argparse
import re
import sys
from itertools import permutations
from pathlib import Path

from benches.common import (BenchError, Timeline, control, entry_state, environment, parse_measures,
                            run_ngspice, testbench)
from benches.hold import with_internal_port
from zunal.gates import OUTPUT_PIN, GateError, gate, next_state, states

# A 2 ns delay still crosses inside the window, with time left for Z to reach its rail.
WINDOW_NS = 3.0
SETTLE_NS = 3.0
RAIL_SHARE = 0.1
EDGES = {0: "rise", 1: "fall"}
MEASURES = ("tin", "tz", "zbefore", "zafter")
FAILED_MEASURE = re.compile(r"^\s*error:\s*measure\s+(\w+)", re.I)


def arc_name(edge, trigger, side):
    name = f"{edge}_{trigger.lower()}"
    if any(side.values()):
        name += "_" + "".join(f"{pin.lower()}{value}" for pin, value in side.items())
    return name


def arcs(cell):
    # An arc is a state that holds the stored value and a move of one input that
    # switches Z, so it covers sets, the last input of a reset and both edges of RST.
    target = gate(cell)
    found = []
    for trigger in target.inputs:
        for stored in (0, 1):
            for before in states(target):
                after = dict(before, **{trigger: 1 - before[trigger]})
                held = next_state(target, before, stored) == stored
                if not held or next_state(target, after, stored) == stored:
                    continue
                side = {pin: value for pin, value in before.items() if pin != trigger}
                found.append({"name": arc_name(EDGES[stored], trigger, side), "edge": EDGES[stored],
                              "trigger": trigger, "level": after[trigger], "side": side,
                              "stored": stored, "before": before})
    return found


def replay(target, levels, z, moves):
    marked = []
    for pin, level in moves:
        levels[pin] = level
        following = next_state(target, levels, z)
        marked.append((pin, level, following != z))
        z = following
    return z, marked


# the order of moves that keeps Z at its stored value, or else pin order
def way(target, levels, goal, z):
    pins = [pin for pin in target.inputs if levels[pin] != goal[pin]]
    for order in permutations(pins):
        moves = [(pin, goal[pin]) for pin in order]
        _, marked = replay(target, dict(levels), z, moves)
        if not any(switches for _, _, switches in marked):
            return moves
    return [(pin, goal[pin]) for pin in pins]


def state_text(values):
    return " ".join(f"{pin}={value}" for pin, value in values.items())


def sequence(cell, chosen=None):
    target = gate(cell)
    plan = arcs(target) if chosen is None else chosen
    if not plan:
        raise BenchError(f"{target.name} has no arc")

    # replay the stimulus on the gate table, one input at a time as the timeline moves them
    levels = dict.fromkeys(target.inputs, 0)
    z = 0
    result = []
    for arc in plan:
        stored = arc["stored"]
        entry = entry_state(target.inputs, stored)
        if next_state(target, entry, 1 - stored) != stored:
            raise BenchError(f"{arc['name']}: {state_text(entry)} does not force Z to {stored}")
        entry_moves = [(pin, entry[pin]) for pin in target.inputs if levels[pin] != entry[pin]]
        z, entry_moves = replay(target, levels, z, entry_moves)

        z, side_moves = replay(target, levels, z, way(target, levels, arc["before"], z))
        if z != stored:
            raise BenchError(f"{arc['name']}: the way to {state_text(arc['before'])} "
                             f"leaves Z at {z}, not {stored}")

        z, trigger = replay(target, levels, z, [(arc["trigger"], arc["level"])])
        if z == stored:
            raise BenchError(f"{arc['name']}: {arc['trigger']} to {arc['level']} "
                             f"leaves Z at {stored}")
        result.append(dict(arc, moves=[entry_moves, side_moves, trigger]))
    return result


def stimulus(line, plan, vdd):
    z = OUTPUT_PIN.lower()
    half = vdd / 2
    measures = []
    for index, arc in enumerate(plan):
        # Z settles after every move that switches it and before the trigger
        for group in arc["moves"][:2]:
            for position, (pin, level, switches) in enumerate(group):
                line.move(pin, level)
                if switches or position == len(group) - 1:
                    line.wait(SETTLE_NS)

        start = line.move(arc["trigger"], arc["level"])
        end = start + WINDOW_NS
        line.now = end
        pin = arc["trigger"].lower()
        trigger_edge = "rise" if arc["level"] else "fall"
        measures += [
            f"meas tran tin{index} when v({pin})={half:g} {trigger_edge}=1 from={start:.4f}n to={end:.4f}n",
            f"meas tran tz{index} when v({z})={half:g} {arc['edge']}=1 from={start:.4f}n to={end:.4f}n",
            f"meas tran zbefore{index} find v({z}) at={start:.4f}n",
            f"meas tran zafter{index} find v({z}) at={end:.4f}n",
        ]

    # ngspice may stop a hair short of its end time, so the run goes past the last window
    line.wait(SETTLE_NS)
    return measures


def deck(cell, name, ports, header, netlist, vdd, corner, plan):
    target = gate(cell)
    line = Timeline(target.inputs)
    measures = stimulus(line, plan, vdd)
    text = [
        *testbench(f"* delay {target.name} {corner}", header, netlist, name, ports, line, vdd),
        *control(line, measures),
    ]
    return "\n".join(text) + "\n"


def simulate(folder, text, plan):
    # ngspice prints a measurement that finds no crossing as an error, so a run whose
    # every error is such a measurement is reported arc by arc
    folder = Path(folder)
    try:
        return run_ngspice(folder, text)
    except BenchError:
        log = folder / "ngspice.log"
        lines = log.read_text().splitlines() if log.is_file() else []
        errors = [line for line in lines if re.search(r"\berror\b", line, re.I)]
        failed = [FAILED_MEASURE.match(line) for line in errors]
        if not errors or not all(failed):
            raise
        missing = {match.group(1).lower() for match in failed}
        raise BenchError("; ".join(missing_problems(plan, missing))) from None


def missing_problems(plan, missing):
    problems = []
    for index, arc in enumerate(plan):
        if f"tz{index}" in missing:
            problems.append(f"{arc['name']}: Z does not {arc['edge']} through half rail within "
                            f"{WINDOW_NS:g} ns of {arc['trigger']}")
        lost = [f"{kind}{index}" for kind in MEASURES if kind != "tz" and f"{kind}{index}" in missing]
        if lost:
            problems.append(f"{arc['name']}: ngspice gave no value for {', '.join(lost)}")
    return problems


def delays(plan, output, vdd):
    values = parse_measures(output, [])
    names = {f"{kind}{index}" for index in range(len(plan)) for kind in MEASURES}
    problems = missing_problems(plan, names - set(values))
    result = []
    for index, arc in enumerate(plan):
        if any(f"{kind}{index}" not in values for kind in MEASURES):
            continue
        result.append(dict(arc, delay_ns=(values[f"tz{index}"] - values[f"tin{index}"]) * 1e9,
                           z_before=values[f"zbefore{index}"], z_after=values[f"zafter{index}"]))
    problems += rail_problems(result, vdd)
    problems += [f"{arc['name']}: Z crosses half rail {-arc['delay_ns']:.4g} ns before {arc['trigger']}"
                 for arc in result if arc["delay_ns"] <= 0]
    if problems:
        raise BenchError("; ".join(problems))
    return result


# An arc whose Z was not at its rail before the trigger, or is not at the new one
# at the end of the window, measured a glitch or a partial swing.
def rail_problems(measured, vdd):
    problems = []
    for arc in measured:
        new = 1 - arc["stored"]
        if abs(arc["z_before"] - vdd * arc["stored"]) >= RAIL_SHARE * vdd:
            problems.append(f"{arc['name']}: Z is at {arc['z_before']:.3f} V before the trigger, "
                            f"not within {RAIL_SHARE:.0%} of {vdd * arc['stored']:g} V")
        if abs(arc["z_after"] - vdd * new) >= RAIL_SHARE * vdd:
            problems.append(f"{arc['name']}: Z is at {arc['z_after']:.3f} V at the end of the window, "
                            f"not within {RAIL_SHARE:.0%} of {vdd * new:g} V")
    return problems


def measure(cell, netlist, header, folder, vdd, corner, chosen=None):
    target = gate(cell)
    folder = Path(folder)
    plan = sequence(target, chosen)
    copy = folder / f"{target.name}.zn.spice"
    name, ports = with_internal_port(netlist, target, copy)
    text = deck(target, name, ports, Path(header).resolve(), copy.resolve(), vdd, corner, plan)
    output = simulate(folder, text, plan)
    return delays(plan, output, vdd)


def slowest(measured):
    figures = {}
    for edge in ("rise", "fall"):
        chosen = [arc["delay_ns"] for arc in measured if arc["edge"] == edge]
        if not chosen:
            raise BenchError(f"no {edge} arc was measured")
        figures[f"{edge}_ns"] = max(chosen)
    figures["delay_ns"] = max(figures["rise_ns"], figures["fall_ns"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.delay")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)

    try:
        settings = environment()
        measured = measure(arguments.cell, settings["SIGNOFF_NETLIST"], settings["SIGNOFF_HEADER"],
                           settings["SIGNOFF_DIR"], settings["SIGNOFF_VDD"], settings["SIGNOFF_CORNER"])
        figures = slowest(measured)
    except (BenchError, GateError) as error:
        print(f"benches.delay: {arguments.cell}: {error}", file=sys.stderr)
        return 1

    for arc in measured:
        print(f"{arc['name']} = {arc['delay_ns']:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
