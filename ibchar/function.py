import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ibchar import CharacterisationError
from tools.absence import ExpressionError, expression_names, parse_toml_function

SUPPLIES = ("VDD", "VSS")


@dataclass
class Cell:
    name: str
    inputs: tuple
    output: str
    function: str
    node: tuple


def read_cell(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CharacterisationError(f"cell description not found: {path}")
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: cannot read TOML: {error}")

    pins = data.get("pins")
    functions = data.get("function")
    if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
        raise CharacterisationError(f"{path}: 'pins' must be a list of pin names")
    if not isinstance(functions, dict) or len(functions) != 1:
        raise CharacterisationError(f"{path}: the characteriser takes cells with one output in [function]")

    (output, text), = functions.items()
    if output not in pins:
        raise CharacterisationError(f"{path}: function output {output} is not in 'pins'")
    inputs = tuple(pin for pin in pins if pin != output and pin not in SUPPLIES)
    try:
        node = parse_toml_function(text)
    except ExpressionError as error:
        raise CharacterisationError(f"{path}: cannot parse function {output} = {text!r}: {error}")
    unknown = expression_names(node) - set(inputs)
    if unknown:
        raise CharacterisationError(f"{path}: function {output} names {', '.join(sorted(unknown))}, not an input pin")
    return Cell(path.stem, inputs, output, text, node)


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
