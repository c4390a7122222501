import itertools
from dataclasses import dataclass
from pathlib import Path

from ibchar import CharacterisationError
from tools import absence


@dataclass
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    node: tuple


def read_cell(path):
    try:
        description = absence.read_cell(path)
    except absence.CheckError as error:
        raise CharacterisationError(str(error))
    if len(description.functions) != 1:
        raise CharacterisationError(f"{path}: the characteriser takes cells with one output in [function]")

    # Inputs keep the order of the description's pins, which the Liberty follows
    (output, node), = description.functions.items()
    inputs = tuple(pin for pin in description.pins if pin in description.inputs)
    return Cell(Path(path).stem, inputs, output, description.texts[output], node)


# EVALUATION

def evaluate(node, values):
    kind = node[0]
    if kind == "name":
        return values[node[1]]
    if kind == "const":
        return bool(node[1])
    if kind == "not":
        return not evaluate(node[1], values)
    left, right = evaluate(node[1], values), evaluate(node[2], values)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def all_states(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def sensitising_states(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    states = []
    for side in all_states(others):
        if evaluate(cell.node, {**side, pin: 0}) != evaluate(cell.node, {**side, pin: 1}):
            states.append(side)
    if not states:
        raise CharacterisationError(f"{cell.name}: input {pin} never changes {cell.output}")
    return states


def sense(cell, pin):
    highs = {evaluate(cell.node, {**side, pin: 1}) for side in sensitising_states(cell, pin)}
    if highs == {True}:
        return "positive_unate"
    if highs == {False}:
        return "negative_unate"
    return "non_unate"


def when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())
