import argparse
import sys
import tomllib
from collections import deque
from itertools import permutations
from pathlib import Path

from zunal.gates import RESET_PIN, GateError, gate, next_state


class VectorError(Exception):
    pass


def parse(cell, line, where="vector"):
    target = gate(cell)
    changes = {}
    fields = line.split()
    if not fields:
        raise VectorError(f"{where}: empty vector")
    for field in fields:
        pin, equals, value = field.partition("=")
        if not equals:
            raise VectorError(f"{where}: cannot read {field!r}, which is not PIN=0 or PIN=1")
        if pin not in target.inputs:
            raise VectorError(f"{where}: {target.name} has no input {pin}")
        if value not in ("0", "1"):
            raise VectorError(f"{where}: {pin}={value} is neither 0 nor 1")
        if pin in changes:
            raise VectorError(f"{where}: {pin} is given twice")
        changes[pin] = int(value)
    return changes


def _key(target, values):
    return tuple(values[pin] for pin in target.inputs)


def _step(target, values, stored):
    if stored is None:
        low, high = next_state(target, values, 0), next_state(target, values, 1)
        return low if low == high else None
    return next_state(target, values, stored)


def _settle(target, before, after, stored):
    # The pins of one step move together, so the step is judged only where every
    # order of their edges leaves the same stored value.
    moved = [pin for pin in target.inputs if before[pin] != after[pin]]
    outcomes = set()
    for order in permutations(moved):
        values, value = dict(before), stored
        for pin in order:
            values[pin] = after[pin]
            value = _step(target, values, value)
        outcomes.add(_step(target, after, value))
    return outcomes


def walk(cell, vectors):
    # inputs start low and the stored value is unknown until a set or reset state
    target = gate(cell)
    values = {pin: 0 for pin in target.inputs}
    stored = None
    steps = []
    for number, line in enumerate(vectors, 1):
        changes = parse(target, line, f"{target.name} vector {number}")
        after = dict(values, **changes)
        outcomes = _settle(target, values, after, stored)
        if len(outcomes) != 1:
            moved = " ".join(pin for pin in target.inputs if values[pin] != after[pin])
            raise VectorError(f"{target.name} vector {number} ({line}): the order in which "
                              f"{moved} move decides the stored value")
        result = outcomes.pop()
        steps.append((_key(target, values), stored, _key(target, after), result))
        values, stored = after, result
    return steps


def _moves(target, key):
    for index in range(len(target.inputs)):
        flipped = list(key)
        flipped[index] ^= 1
        yield target.inputs[index], flipped[index], tuple(flipped)


def _next(target, key, stored):
    return next_state(target, dict(zip(target.inputs, key)), stored)


def targets(cell):
    # every input state reached with each stored value that one-pin steps can give
    # it, and for a reset cell every release of RST
    target = gate(cell)
    start = (tuple(0 for _ in target.inputs), 0)
    seen = {start}
    queue = deque([start])
    while queue:
        key, stored = queue.popleft()
        for _, _, after in _moves(target, key):
            node = (after, _next(target, after, stored))
            if node not in seen:
                seen.add(node)
                queue.append(node)

    wanted = set()
    for key, stored in seen:
        for _, _, after in _moves(target, key):
            wanted.add(("state", after, stored))
    if target.has_reset:
        index = target.inputs.index(RESET_PIN)
        for key, stored in seen:
            if key[index] == 1:
                released = list(key)
                released[index] = 0
                wanted.add(("release", key, tuple(released)))
    return wanted


def covered(cell, vectors):
    target = gate(cell)
    found = set()
    for before, stored, after, _ in walk(target, vectors):
        if stored is not None:
            found.add(("state", after, stored))
        if target.has_reset:
            index = target.inputs.index(RESET_PIN)
            if before[index] == 1 and after[index] == 0 and stored is not None:
                found.add(("release", before, after))
    return found


def missing(cell, vectors):
    return sorted(targets(cell) - covered(cell, vectors))


def describe(cell, item):
    target = gate(cell)
    kind, first, second = item
    if kind == "state":
        values = " ".join(f"{pin}={bit}" for pin, bit in zip(target.inputs, first))
        return f"{values} entered with Z={second}"
    values = " ".join(f"{pin}={bit}" for pin, bit in zip(target.inputs, second) if pin != RESET_PIN)
    return f"RST released with {values}"


def generate(cell):
    # Each step moves one pin, and the walk goes to the nearest target not yet
    # reached, ties broken by pin order, so the sequence is the same on every run.
    target = gate(cell)
    left = targets(target)
    key = tuple(0 for _ in target.inputs)
    vectors = [" ".join(f"{pin}=0" for pin in target.inputs)]
    stored = 0
    while left:
        came = {(key, stored): None}
        queue = deque([(key, stored)])
        goal = None
        while queue and goal is None:
            node = queue.popleft()
            for pin, bit, after in _moves(target, node[0]):
                hits = {("state", after, node[1])}
                if target.has_reset and pin == RESET_PIN and bit == 0:
                    hits.add(("release", node[0], after))
                if hits & left:
                    goal = (node, pin, bit)
                    break
                reached = (after, _next(target, after, node[1]))
                if reached not in came:
                    came[reached] = (node, pin, bit)
                    queue.append(reached)
        if goal is None:
            raise VectorError(f"{target.name}: no step reaches "
                              + ", ".join(describe(target, item) for item in sorted(left)))

        node, pin, bit = goal
        path = [(pin, bit)]
        while came[node] is not None:
            node, step_pin, step_bit = came[node]
            path.append((step_pin, step_bit))
        for step_pin, step_bit in reversed(path):
            vectors.append(f"{step_pin}={step_bit}")
            before = key
            key = tuple(step_bit if name == step_pin else value for name, value in zip(target.inputs, key))
            left.discard(("state", key, stored))
            if target.has_reset and step_pin == RESET_PIN and step_bit == 0:
                left.discard(("release", before, key))
            stored = _next(target, key, stored)
    return vectors


def check_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VectorError(f"cannot read {path}: {error}") from None
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise VectorError(f"{path}: no [library] cells")
    entries = {entry.get("name"): entry for entry in config.get("cell", [])}
    problems = []
    for cell in cells:
        vectors = entries.get(cell, {}).get("vectors")
        if not vectors:
            problems.append(f"{cell} has no vectors")
            continue
        try:
            gaps = missing(cell, vectors)
        except (VectorError, GateError) as error:
            problems.append(str(error))
            continue
        if gaps:
            problems.append(f"{cell} never visits " + "; ".join(describe(cell, item) for item in gaps))
    if problems:
        raise VectorError(f"{path}: " + "; ".join(problems))
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zunal.vectors")
    parser.add_argument("--check", metavar="CONFIG", help="check the vectors of every library cell")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        if args.check:
            cells = check_config(args.check)
            print(f"vectors: {len(cells)} cells visit every state from both stored values")
        for cell in args.cells:
            vectors = generate(cell)
            print(f"# {len(vectors)} vectors written by python -m zunal.vectors {cell}")
            print("vectors = [")
            for line in vectors:
                print(f'  "{line}",')
            print("]")
    except (VectorError, GateError) as error:
        print(f"vectors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
