import os
import re
import shutil
import subprocess
from pathlib import Path

from zunal.gates import INTERNAL_NODE, OUTPUT_PIN, RESET_PIN, gate, next_state, states

SLOT_NS = 0.5
RAMP_NS = 0.1
SETTLE_NS = 1.5
START_NS = 1.0
LOAD_F = 5e-15
HOLD_CURRENT_A = 1e-6
HOLD_NS = 5.0
STATIC_CURRENT_A = 1e-8
STATIC_SHUNT_OHM = 1e12
STEP_PS = 2
RAILS = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")


class BenchError(Exception):
    pass


def environment():
    missing = [key for key in ENVIRONMENT if not os.environ.get(key)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    settings = {key: os.environ[key] for key in ENVIRONMENT}
    try:
        settings["SIGNOFF_VDD"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}, not a number") from None
    return settings


def hold_states(cell):
    target = gate(cell)
    return [values for values in states(target)
            if next_state(target, values, 0) == 0 and next_state(target, values, 1) == 1]


# RST stays low, so that the data inputs alone set or reset the gate
def entry_state(inputs, stored):
    return {pin: 0 if pin == RESET_PIN else stored for pin in inputs}


class Timeline:
    def __init__(self, inputs):
        self.inputs = tuple(inputs)
        self.level = dict.fromkeys(self.inputs, 0)
        self.edges = {pin: [] for pin in self.inputs}
        self.now = START_NS

    def move(self, pin, level):
        if self.level[pin] == level:
            return None
        start = self.now
        self.edges[pin].append((start, level))
        self.level[pin] = level
        self.now += SLOT_NS
        return start

    def go(self, values):
        times = {}
        for pin in self.inputs:
            moved = self.move(pin, values[pin])
            if moved is not None:
                times[pin] = moved
        return times

    def wait(self, duration):
        self.now += duration

    def pwl(self, pin, vdd):
        points = ["0 0"]
        for start, level in self.edges[pin]:
            before = vdd * (1 - level)
            points.append(f"{start:.4f}n {before:g}")
            points.append(f"{start + RAMP_NS:.4f}n {vdd * level:g}")
        return " ".join(points)


def disturb(line, holds, z):
    # Each hold enters its stored value by a set or reset, moves the inputs one at
    # a time to the partial assertion, and then drives ZN against the stored value.
    current = ["0 0"]
    measures = []
    plan = []
    for values, stored in holds:
        index = len(plan)
        line.go(entry_state(line.inputs, stored))
        line.wait(SETTLE_NS)
        line.go(values)
        line.wait(SETTLE_NS)
        on = line.now
        off = on + HOLD_NS
        amps = HOLD_CURRENT_A if stored else -HOLD_CURRENT_A
        current += [f"{on:.4f}n 0", f"{on + RAMP_NS:.4f}n {amps:g}",
                    f"{off:.4f}n {amps:g}", f"{off + RAMP_NS:.4f}n 0"]
        measures += [
            f"meas tran zhold{index} find v({z}) at={on:.4f}n",
            f"meas tran zmax{index} max v({z}) from={on:.4f}n to={off + RAMP_NS:.4f}n",
            f"meas tran zmin{index} min v({z}) from={on:.4f}n to={off + RAMP_NS:.4f}n",
        ]
        plan.append({"values": values, "stored": stored, "on": on, "off": off})
        line.now = off + SETTLE_NS
        line.go(dict.fromkeys(line.inputs, 0))
        line.wait(SETTLE_NS)
    return current, measures, plan


def disturbance_source(current):
    return f"izn 0 {INTERNAL_NODE.lower()} pwl({' '.join(current)})"


# the cell between ideal rails with 5 fF on Z and a PWL source on each input
def testbench(title, header, netlist, name, ports, line, vdd):
    nodes = " ".join(RAILS.get(port.upper(), port.lower()) for port in ports)
    return [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xcell {nodes} {name}",
        f"vpwr vpwr 0 {vdd:g}",
        "vgnd vgnd 0 0",
        f"cload {OUTPUT_PIN.lower()} 0 {LOAD_F:g}",
        *(f"v{pin.lower()} {pin.lower()} 0 pwl({line.pwl(pin, vdd)})" for pin in line.inputs),
    ]


def control(line, measures):
    return [
        ".control",
        "set num_threads=1",
        f"tran {STEP_PS}p {line.now:.4f}n",
        *measures,
        "quit",
        ".endc",
        ".end",
    ]


def hold_names(plan):
    return [f"{kind}{index}" for index in range(len(plan)) for kind in ("zhold", "zmax", "zmin")]


def held(plan, values):
    result = []
    for index, hold in enumerate(plan):
        z = values[f"zhold{index}"]
        move = max(abs(values[f"zmax{index}"] - z), abs(values[f"zmin{index}"] - z))
        result.append(dict(hold, z=z, move=move))
    return result


def parse_measures(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(\s|$)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice gave no value for {', '.join(missing)}")
    return found


def run_ngspice(folder, text):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    output = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(output)
    if run.returncode != 0:
        raise BenchError(f"ngspice failed in {folder} with exit {run.returncode}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise BenchError(f"ngspice in {folder}: {line.strip()}")
    return output
