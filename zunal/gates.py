import re
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from zunal import rules as rule_table

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
OUTPUT_PIN = "Z"
INTERNAL_NODE = "ZN"
RESET_PIN = "RST"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
BODY = {NFET: "VNB", PFET: "VPB"}

# least widths and the length come from the rule table, in um
_DEVICES = {model: rule_table.load().device(model) for model in (NFET, PFET)}
MIN_WIDTH = {model: device.w_min / 1000 for model, device in _DEVICES.items()}
LENGTH = _DEVICES[NFET].l / 1000


class GateError(Exception):
    pass


class Expr:
    pass


@dataclass(frozen=True)
class Pin(Expr):
    name: str

    def evaluate(self, values):
        try:
            return bool(values[self.name])
        except KeyError:
            raise GateError(f"no value for pin {self.name}") from None

    def text(self, style):
        return self.name


@dataclass(frozen=True)
class Not(Expr):
    term: Expr

    def evaluate(self, values):
        return not self.term.evaluate(values)

    def text(self, style):
        inner = self.term.text(style)
        if not isinstance(self.term, Pin):
            inner = f"({inner})"
        return ("!" if style == "liberty" else "~") + inner


@dataclass(frozen=True)
class And(Expr):
    terms: tuple

    def evaluate(self, values):
        return all(term.evaluate(values) for term in self.terms)

    def text(self, style):
        parts = []
        for term in self.terms:
            inner = term.text(style)
            parts.append(f"({inner})" if isinstance(term, Or) else inner)
        return "&".join(parts) if style == "liberty" else " & ".join(parts)


@dataclass(frozen=True)
class Or(Expr):
    terms: tuple

    def evaluate(self, values):
        return any(term.evaluate(values) for term in self.terms)

    def text(self, style):
        return " | ".join(term.text(style) for term in self.terms)


def conjunction(*terms):
    flat = []
    for term in terms:
        flat.extend(term.terms if isinstance(term, And) else (term,))
    return flat[0] if len(flat) == 1 else And(tuple(flat))


def disjunction(*terms):
    flat = []
    for term in terms:
        flat.extend(term.terms if isinstance(term, Or) else (term,))
    return flat[0] if len(flat) == 1 else Or(tuple(flat))


def all_of(*names):
    return conjunction(*(Pin(name) for name in names))


def any_of(*names):
    return disjunction(*(Pin(name) for name in names))


def none_of(*names):
    return conjunction(*(Not(Pin(name)) for name in names))


def sum_of(*products):
    return disjunction(*(all_of(*term.split()) for term in products))


@dataclass(frozen=True)
class Gate:
    name: str
    inputs: tuple
    set: Expr
    reset: Expr
    order: int
    kit_cell: str
    drive: int
    use: str
    devices_shared: int | None = None
    devices_unshared: int | None = None
    reset_forces: int | None = None
    reset_devices: tuple = ()

    @property
    def data_inputs(self):
        return tuple(pin for pin in self.inputs if pin != RESET_PIN)

    @property
    def has_reset(self):
        return self.reset_forces is not None

    @property
    def hold1(self):
        return any_of(*self.data_inputs)

    @property
    def ports(self):
        return self.inputs + SUPPLY_PINS + (OUTPUT_PIN,)


def threshold_gate(name, inputs, set_condition, **fields):
    return Gate(name, tuple(inputs), set_condition, none_of(*inputs), **fields)


def reset_gate(name, set_condition, reset_forces, **fields):
    data = ("A", "B")
    data_reset = none_of(*data)
    rst = Pin(RESET_PIN)
    if reset_forces == 0:
        set_condition = conjunction(set_condition, Not(rst))
        reset_condition = disjunction(data_reset, rst)
    else:
        set_condition = disjunction(set_condition, rst)
        reset_condition = conjunction(data_reset, Not(rst))
    return Gate(name, data + (RESET_PIN,), set_condition, reset_condition,
                reset_forces=reset_forces, **fields)


GATES = {
    entry.name: entry
    for entry in (
        threshold_gate("th22_1", "AB", sum_of("A B"), order=1, drive=1,
                       kit_cell="sky130_fd_sc_hd__and2_1",
                       use="C-element, registers and completion",
                       devices_shared=12, devices_unshared=12),
        threshold_gate("th23_1", "ABC", sum_of("A B", "A C", "B C"), order=1, drive=1,
                       kit_cell="sky130_fd_sc_hd__maj3_1",
                       use="carry gate of the NCL full adder",
                       devices_shared=18, devices_unshared=22),
        threshold_gate("th34w2_1", "ABCD", sum_of("A B", "A C", "A D", "B C D"), order=2, drive=1,
                       kit_cell="sky130_fd_sc_hd__maj3_1",
                       use="sum gate of the NCL full adder",
                       devices_shared=22, devices_unshared=30),
        reset_gate("th22n_1", sum_of("A B"), 0, order=2, drive=1,
                   kit_cell="sky130_fd_sc_hd__and3b_1",
                   use="register bit that resets to NULL",
                   devices_shared=14, devices_unshared=14, reset_devices=("MN1", "MP1")),
        threshold_gate("th44_1", "ABCD", sum_of("A B C D"), order=6, drive=1,
                       kit_cell="sky130_fd_sc_hd__and4_1", use="completion"),
        threshold_gate("th33_1", "ABC", sum_of("A B C"), order=6, drive=1,
                       kit_cell="sky130_fd_sc_hd__and3_1", use="completion"),
        threshold_gate("th24comp_1", "ABCD", conjunction(any_of("A", "B"), any_of("C", "D")),
                       order=6, drive=1,
                       kit_cell="sky130_fd_sc_hd__o22a_1",
                       use="completion of two dual-rail signals"),
        threshold_gate("th22_2", "AB", sum_of("A B"), order=7, drive=2,
                       kit_cell="sky130_fd_sc_hd__and2_2", use="twice the output drive"),
        threshold_gate("th23_2", "ABC", sum_of("A B", "A C", "B C"), order=7, drive=2,
                       kit_cell="sky130_fd_sc_hd__maj3_2", use="twice the output drive"),
        reset_gate("th22d_1", sum_of("A B"), 1, order=7, drive=1,
                   kit_cell="sky130_fd_sc_hd__a21o_1",
                   use="register bit that resets to DATA"),
    )
}


def gate(cell):
    if isinstance(cell, Gate):
        return cell
    try:
        return GATES[cell]
    except KeyError:
        raise GateError(f"unknown cell {cell!r}") from None


def _values(target, inputs):
    if isinstance(inputs, dict):
        if set(inputs) != set(target.inputs):
            raise GateError(f"{target.name} takes inputs {' '.join(target.inputs)}, "
                            f"not {' '.join(sorted(inputs))}")
        values = dict(inputs)
    else:
        values = tuple(inputs)
        if len(values) != len(target.inputs):
            raise GateError(f"{target.name} takes {len(target.inputs)} inputs, not {len(values)}")
        values = dict(zip(target.inputs, values))
    for pin, value in values.items():
        if value not in (0, 1) or isinstance(value, float):
            raise GateError(f"{target.name}: input {pin} is {value!r}, not 0 or 1")
    return values


def next_state(cell, inputs, stored):
    target = gate(cell)
    values = _values(target, inputs)
    if stored not in (0, 1) or isinstance(stored, float):
        raise GateError(f"{target.name}: stored value {stored!r} is not 0 or 1")

    set_now = target.set.evaluate(values)
    reset_now = target.reset.evaluate(values)
    if set_now and reset_now:
        raise GateError(f"{target.name}: set and reset both hold at {values}")
    if set_now:
        return 1
    if reset_now:
        return 0
    return stored


def states(cell):
    target = gate(cell)
    return [dict(zip(target.inputs, bits)) for bits in product((0, 1), repeat=len(target.inputs))]


def rows(cell):
    # One row covers RST asserted with every data input free, so the models force Z
    # even while a data input is unknown. None stands for any input or no change.
    target = gate(cell)
    result = []
    if target.has_reset:
        forced = tuple(None if pin != RESET_PIN else 1 for pin in target.inputs)
        result.append((forced, target.reset_forces))
    for values in states(target):
        if target.has_reset and values[RESET_PIN]:
            continue
        bits = tuple(values[pin] for pin in target.inputs)
        after_low, after_high = next_state(target, values, 0), next_state(target, values, 1)
        result.append((bits, None if after_low != after_high else after_low))
    return result


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    devices: tuple

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.body))
        return names


NUMBER = r"[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
DEVICE_FIELDS = 5


def _device(fields, where):
    name = fields[0]
    count = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    positional, settings = fields[1:count], fields[count:]
    if len(positional) < DEVICE_FIELDS:
        if positional and positional[-1] in MIN_WIDTH:
            found = f"{len(positional) - 1} of the 4 terminals"
        else:
            found = f"{len(positional)} fields and no model"
        raise GateError(f"{where}: too few fields: device {name} has {found} before its parameters, "
                        f"and a device needs d g s b model W= L=")
    if len(positional) > DEVICE_FIELDS:
        raise GateError(f"{where}: too many fields: device {name} has {len(positional)} before its "
                        f"parameters, and a device needs d g s b model W= L=")

    parameters = {}
    for field in settings:
        key, equals, value = field.partition("=")
        if not equals:
            raise GateError(f"{where}: cannot read {field!r} after the parameters of device {name}")
        if not re.fullmatch(r"\w+", key):
            raise GateError(f"{where}: cannot read parameter {field!r} of device {name}")
        if not re.fullmatch(NUMBER, value):
            raise GateError(f"{where}: parameter {field!r} of device {name}: {value!r} is not a number")
        parameters[key.upper()] = float(value)

    model = positional[4]
    if model not in MIN_WIDTH:
        raise GateError(f"{where}: model {model} is neither {NFET} nor {PFET}")
    if "W" not in parameters or "L" not in parameters:
        raise GateError(f"{where}: device {name} lacks W or L; a device needs d g s b model W= L=")
    return Device(name, *positional[:4], model, parameters["W"], parameters["L"])


def read_cdl(path, cell=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error.strerror}") from None

    # join continuation lines
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise GateError(f"{path}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    name = None
    ports = None
    opened = None
    devices = []
    ended = False
    for number, line in lines:
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].upper()
        where = f"{path}:{number}"
        if keyword == ".SUBCKT":
            if name is not None:
                raise GateError(f"{where}: a second .SUBCKT in one cell file")
            if len(fields) < 3:
                raise GateError(f"{where}: .SUBCKT without ports")
            name, ports, opened = fields[1], tuple(fields[2:]), number
        elif keyword == ".ENDS":
            if name is None:
                raise GateError(f"{where}: .ENDS before .SUBCKT")
            ended = True
        elif keyword.startswith("M"):
            if name is None or ended:
                raise GateError(f"{where}: device outside the subcircuit")
            devices.append(_device(fields, where))
        else:
            raise GateError(f"{where}: cannot read {line!r}, which is no .SUBCKT, .ENDS, "
                            f"comment or M device line")

    if name is None:
        raise GateError(f"{path}: no .SUBCKT")
    if not ended:
        raise GateError(f"{path}:{opened}: no .ENDS closes the .SUBCKT {name} of this line")
    if cell is not None and name != cell:
        raise GateError(f"{path}: subcircuit is {name}, not {cell}")
    if len({device.name.upper() for device in devices}) != len(devices):
        raise GateError(f"{path}: two devices share a name")
    return Schematic(name, ports, tuple(devices))


def _edges(schematic, values, models):
    edges = {}
    for device in schematic.devices:
        if device.model not in models or device.gate not in values:
            continue
        if values[device.gate] != (1 if device.model == NFET else 0):
            continue
        edges.setdefault(device.drain, set()).add(device.source)
        edges.setdefault(device.source, set()).add(device.drain)
    return edges


def _reaches(edges, start, end, blocked):
    seen = {start}
    frontier = [start]
    while frontier:
        node = frontier.pop()
        for neighbour in edges.get(node, ()):
            if neighbour == end:
                return True
            if neighbour in seen or neighbour in blocked:
                continue
            seen.add(neighbour)
            frontier.append(neighbour)
    return False


def conducts(schematic, values, polarity, start, end):
    # Devices whose gate has no value are left out, and a path never passes through a
    # rail or a net that has a value, so the output stage does not join the networks.
    model = NFET if polarity == "n" else PFET
    edges = _edges(schematic, values, (model,))
    return _reaches(edges, start, end, set(SUPPLY_PINS) | set(values))


def supply_path(schematic, values):
    # Whether devices of both kinds that are on join VPWR to VGND. Current through a
    # driven net is still current, so only the rails stop a path, and every gate
    # needs a value.
    for device in schematic.devices:
        if device.gate not in values:
            raise GateError(f"{schematic.name}: no value for net {device.gate} at the gate of {device.name}")
    for net, value in values.items():
        if value not in (0, 1) or isinstance(value, float):
            raise GateError(f"{schematic.name}: net {net} is {value!r}, not 0 or 1")
    edges = _edges(schematic, values, (NFET, PFET))
    return _reaches(edges, "VPWR", "VGND", set(SUPPLY_PINS))


def check_schematic(cell, path):
    target = gate(cell)
    schematic = read_cdl(path, target.name)
    problems = []

    if schematic.ports != target.ports:
        problems.append(f"ports are {' '.join(schematic.ports)}, not {' '.join(target.ports)}")
    if INTERNAL_NODE not in schematic.nets():
        problems.append(f"no internal node {INTERNAL_NODE}")

    if target.devices_shared is None:
        problems.append("the gate table has no device count")
    elif len(schematic.devices) != target.devices_shared:
        problems.append(f"{len(schematic.devices)} devices, the shared form has {target.devices_shared}")

    for device in schematic.devices:
        if device.width < MIN_WIDTH[device.model] - 1e-9:
            problems.append(f"{device.name} W={device.width:g} is below {MIN_WIDTH[device.model]:g}")
        if abs(device.length - LENGTH) > 1e-9:
            problems.append(f"{device.name} L={device.length:g} is not {LENGTH:g}")
        if device.body != BODY[device.model]:
            problems.append(f"{device.name} body is {device.body}, not {BODY[device.model]}")

    problems += _reset_device_problems(target, schematic)
    problems += _network_problems(target, schematic)
    if problems:
        raise GateError(f"{path}: " + "; ".join(problems))
    return schematic


def _reset_device_problems(target, schematic):
    problems = []
    named = {device.name: device for device in schematic.devices}
    for name in target.reset_devices:
        if name not in named:
            problems.append(f"no reset device {name}")
        elif named[name].gate != RESET_PIN:
            problems.append(f"reset device {name} has gate {named[name].gate}, not {RESET_PIN}")
    for device in schematic.devices:
        if device.gate == RESET_PIN and device.name not in target.reset_devices:
            problems.append(f"{device.name} has gate {RESET_PIN} but is not a reset device of the gate table")
    return problems


def _network_problems(target, schematic):
    # The networks on ZN see the data inputs and Z. A reset gate forces Z in its
    # output stage, so the networks are held to the table only while RST is low.
    problems = []
    for values in states(target):
        asserted = target.has_reset and values[RESET_PIN] == 1
        for z in (0, 1):
            gate_values = dict(values, Z=z)
            down = conducts(schematic, gate_values, "n", INTERNAL_NODE, "VGND")
            up = conducts(schematic, gate_values, "p", INTERNAL_NODE, "VPWR")
            set_now = target.set.evaluate(values)
            hold1 = target.hold1.evaluate(values)
            reset_now = target.reset.evaluate(values)
            expected_down = set_now or (hold1 and z == 1 and not reset_now)
            state = " ".join(f"{pin}={value}" for pin, value in gate_values.items())
            if not asserted and down != expected_down:
                problems.append(f"pull-down {'conducts' if down else 'is off'} at {state}")
            if up == down:
                problems.append(f"pull-up is not the complement of the pull-down at {state}")

    for high in (0, 1):
        for reset in ((0, 1) if target.has_reset else (None,)):
            gate_values = {INTERNAL_NODE: high}
            if reset is not None:
                gate_values[RESET_PIN] = reset
            expected = target.reset_forces if reset else 1 - high
            output_low = conducts(schematic, gate_values, "n", OUTPUT_PIN, "VGND")
            output_high = conducts(schematic, gate_values, "p", OUTPUT_PIN, "VPWR")
            if output_low == bool(expected) or output_high != bool(expected):
                if reset is None:
                    problems.append(f"the output stage does not invert {INTERNAL_NODE}={high}")
                else:
                    problems.append(f"the output stage does not give Z={expected} at "
                                    f"{INTERNAL_NODE}={high} {RESET_PIN}={reset}")
    return problems
