import argparse
import os
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import ExceptionWithLineNum, LibertyParserError, parse_liberty
from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString

KITS = {"ihp-sg13g2": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"}
SUPPLIES = {"VDD", "VSS"}

# The search visits at most MAX_INPUTS! pin bijections per output pair.
MAX_INPUTS = 8


class CheckError(Exception):
    pass


class ExpressionError(Exception):
    pass


# BOOLEAN EXPRESSIONS

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([01])(?![A-Za-z0-9_])|(\S))")
LIBERTY_OPERATORS = {"!": "not", "'": "prime", "&": "and", "*": "and", "|": "or", "+": "or", "^": "xor", "(": "(", ")": ")"}
TOML_OPERATORS = {"!": "not", "&": "and", "|": "or", "^": "xor", "(": "(", ")": ")"}


def tokenize_expression(text, operators):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol in operators:
            tokens.append((operators[symbol], symbol))
        else:
            raise ExpressionError(f"unexpected {symbol!r} at column {match.start(3) + 1}")
        position = match.end()
    if not tokens:
        raise ExpressionError("empty expression")
    return tokens


class ExpressionParser:
    # Liberty precedence: inversion, then XOR, then AND, then OR.
    def __init__(self, tokens, implicit_and):
        self.tokens = tokens
        self.position = 0
        self.implicit_and = implicit_and

    def peek(self):
        return self.tokens[self.position][0] if self.position < len(self.tokens) else "end"

    def take(self):
        token = self.tokens[self.position]
        self.position += 1
        return token

    def parse(self):
        node = self.parse_or()
        if self.peek() != "end":
            raise ExpressionError(f"unexpected {self.tokens[self.position][1]!r} after a complete expression")
        return node

    def parse_or(self):
        node = self.parse_and()
        while self.peek() == "or":
            self.take()
            node = ("or", node, self.parse_and())
        return node

    def parse_and(self):
        node = self.parse_xor()
        while True:
            if self.peek() == "and":
                self.take()
            elif not (self.implicit_and and self.peek() in ("name", "const", "(", "not")):
                return node
            node = ("and", node, self.parse_xor())

    def parse_xor(self):
        node = self.parse_unary()
        while self.peek() == "xor":
            self.take()
            node = ("xor", node, self.parse_unary())
        return node

    def parse_unary(self):
        if self.peek() == "not":
            self.take()
            return ("not", self.parse_unary())
        node = self.parse_primary()
        while self.peek() == "prime":
            self.take()
            node = ("not", node)
        return node

    def parse_primary(self):
        kind = self.peek()
        if kind == "end":
            raise ExpressionError("expression ends where an operand is expected")
        kind, text = self.take()
        if kind == "name":
            return ("name", text)
        if kind == "const":
            return ("const", text)
        if kind == "(":
            node = self.parse_or()
            if self.peek() != ")":
                raise ExpressionError("missing ')'")
            self.take()
            return node
        raise ExpressionError(f"unexpected {text!r} where an operand is expected")


def check_toml_grouping(tokens):
    # C binds & before ^ and Liberty binds ^ before &, so a mix without parentheses is refused.
    levels = [set()]
    for kind, _ in tokens:
        if kind == "(":
            levels.append(set())
        elif kind == ")" and len(levels) > 1:
            levels.pop()
        elif kind in ("and", "or", "xor"):
            levels[-1].add(kind)
            if "xor" in levels[-1] and len(levels[-1]) > 1:
                raise ExpressionError("'^' beside '&' or '|' needs parentheses")


def parse_liberty_function(text):
    return ExpressionParser(tokenize_expression(text, LIBERTY_OPERATORS), implicit_and=True).parse()


def parse_toml_function(text):
    tokens = tokenize_expression(text, TOML_OPERATORS)
    check_toml_grouping(tokens)
    return ExpressionParser(tokens, implicit_and=False).parse()


def expression_names(node, names=None):
    names = set() if names is None else names
    if node[0] == "name":
        names.add(node[1])
    elif node[0] != "const":
        for child in node[1:]:
            expression_names(child, names)
    return names


# TRUTH TABLES

# Bit r of a truth table is the output for the inputs of row r, input k being bit k of r.
def variable_masks(count):
    rows = 1 << count
    masks = []
    for variable in range(count):
        period = 2 << variable
        mask = ((1 << (1 << variable)) - 1) << (1 << variable)
        while period < rows:
            mask |= mask << period
            period *= 2
        masks.append(mask)
    return masks


def truth_table(node, variables):
    full = (1 << (1 << len(variables))) - 1
    masks = dict(zip(variables, variable_masks(len(variables))))

    def evaluate(node):
        kind = node[0]
        if kind == "name":
            return masks[node[1]]
        if kind == "const":
            return full if node[1] else 0
        if kind == "not":
            return full & ~evaluate(node[1])
        left, right = evaluate(node[1]), evaluate(node[2])
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right

    return evaluate(node)


def signatures(table, count):
    # Per input: ones with the input high, and rows where toggling the input flips the output.
    signature = []
    for variable, mask in enumerate(variable_masks(count)):
        low_rows = ((1 << (1 << count)) - 1) & ~mask
        flips = (table ^ (table >> (1 << variable))) & low_rows
        signature.append(((table & mask).bit_count(), flips.bit_count()))
    return signature


def swap_variables(table, first, second, masks, full):
    if first == second:
        return table
    low, high = min(first, second), max(first, second)
    upper = masks[low] & ~masks[high]
    distance = (1 << high) - (1 << low)
    lower = upper << distance
    keep = full & ~(upper | lower)
    return (table & keep) | ((table & upper) << distance) | ((table & lower) >> distance)


@dataclass
class SearchCount:
    nodes: int = 0
    leaves: int = 0


def find_bijection(ours, theirs, count, counter=None):
    # Returns mapping[k] = their input matched to our input k, or None.
    counter = SearchCount() if counter is None else counter
    if ours.bit_count() != theirs.bit_count():
        return None
    our_signature = signatures(ours, count)
    their_signature = signatures(theirs, count)
    if sorted(our_signature) != sorted(their_signature):
        return None

    masks = variable_masks(count)
    full = (1 << (1 << count)) - 1
    order = list(range(count))

    def visit(table, position):
        counter.nodes += 1
        if position == count:
            counter.leaves += 1
            return table == ours
        # Their inputs are tried in name order, so the first bijection found is the least.
        for candidate in sorted(range(position, count), key=order.__getitem__):
            if their_signature[order[candidate]] != our_signature[position]:
                continue
            order[position], order[candidate] = order[candidate], order[position]
            if visit(swap_variables(table, position, candidate, masks, full), position + 1):
                return True
            order[position], order[candidate] = order[candidate], order[position]
        return False

    return list(order) if visit(theirs, 0) else None


# LIBERTY FILES

CONTINUATION = re.compile(r"\\\r?\n")


def liberty_text(value):
    # liberty-parser keeps the line continuations of a quoted string, and the quotes of one inside an unquoted expression.
    if isinstance(value, list):
        return tuple(liberty_text(item) for item in value)
    if isinstance(value, ArithExpression):
        text = value.value.replace('"', "")
    elif isinstance(value, EscapedString):
        text = value.value
    else:
        text = str(value)
    if len(text) > 1 and text[0] == text[-1] == '"':
        text = text[1:-1]
    return CONTINUATION.sub("", text)


def liberty_error(path, error):
    reason = error.e
    if isinstance(reason, UnexpectedEndOfFile) or (isinstance(reason, UnexpectedToken) and not reason.actual):
        message = "file ends early; a '}' or a closing quote may be missing"
    elif isinstance(reason, UnexpectedToken):
        expected = reason.expected
        expected = expected.replace(" | ", " or ") if isinstance(expected, str) else repr("".join(expected))
        message = f"expected {expected}, found {''.join(reason.actual)!r}"
    else:
        message = f"cannot read: {type(reason).__name__}: {reason}"
    return CheckError(f"{path}:{error.line_num + 1}: {message}")


@dataclass
class KitCell:
    name: str
    pins: dict


def kit_cell(path, cell):
    names = [liberty_text(name) for name in cell.args]
    if len(names) != 1:
        raise CheckError(f"{path}: a cell group needs one name, found {len(names)}")
    pins = {}
    for group in cell.get_groups("pin"):
        attributes = {attribute.name: liberty_text(attribute.value) for attribute in group.attributes}
        for pin in group.args:
            pins[liberty_text(pin)] = attributes
    return KitCell(names[0], pins)


def parse_liberty_file(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CheckError(f"cannot read Liberty file {path}: {error.strerror}")
    try:
        library = parse_liberty(text)
    except ExceptionWithLineNum as error:
        raise liberty_error(path, error)
    except LibertyParserError:
        raise CheckError(f"{path}: more than one top-level group; a Liberty file holds one library")
    if library.group_name != "library":
        raise CheckError(f"{path}: no library group")
    cells = library.get_groups("cell")
    if not cells:
        raise CheckError(f"{path}: the library holds no cell")
    return [kit_cell(path, cell) for cell in cells]


# Per-process cache of parsed files
PARSED = {}


def parse_liberty_files(files):
    missing = [file for file in dict.fromkeys(files) if file not in PARSED]
    paths = [path for path, _ in missing]
    # liberty-parser reads one character at a time, so a kit's files are parsed side by side.
    if len(missing) > 1:
        with ProcessPoolExecutor(min(len(missing), os.cpu_count() or 1)) as pool:
            parsed = list(pool.map(parse_liberty_file, paths))
    else:
        parsed = [parse_liberty_file(path) for path in paths]
    PARSED.update(zip(missing, parsed))
    return [PARSED[file] for file in files]


# KIT CONTENTS

@dataclass
class KitOutput:
    cell: str
    pin: str
    inputs: tuple
    table: int


@dataclass
class Kit:
    files: int = 0
    cells: set = field(default_factory=set)
    outputs: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)


NOTE_TEXT = {
    "state": "function names {nodes}, {which}; not combinational, not compared",
    "state_function": "state function only; not compared",
    "no_function": "no function; not compared",
    "three_state": "three-state; not compared",
}


def add_note(notes, cell, kind, pin, nodes=()):
    pins, named = notes.setdefault((cell, kind), (set(), set()))
    pins.add(pin)
    named.update(nodes)


def read_cell_group(path, cell, kit):
    name, pins = cell.name, cell.pins
    inputs = tuple(sorted(pin for pin, attributes in pins.items() if attributes.get("direction") == "input"))

    for pin in sorted(pins):
        attributes = pins[pin]
        if attributes.get("direction") != "output":
            continue
        function = attributes.get("function")
        if function is None:
            add_note(kit.notes, name, "state_function" if "state_function" in attributes else "no_function", pin)
            continue
        if not isinstance(function, str):
            raise CheckError(f"{path}: cell {name} pin {pin}: function is not a simple attribute")
        try:
            node = parse_liberty_function(function)
        except ExpressionError as error:
            raise CheckError(f"{path}: cell {name} pin {pin}: cannot parse function {function!r}: {error}")
        unknown = expression_names(node) - set(inputs)
        if unknown:
            add_note(kit.notes, name, "state", pin, unknown)
        elif "three_state" in attributes:
            add_note(kit.notes, name, "three_state", pin)
        else:
            output = KitOutput(name, pin, inputs, truth_table(node, inputs))
            kit.outputs[(name, pin, inputs, output.table)] = output
    kit.cells.add(name)


def read_kit(paths):
    kit = Kit()
    files = []
    for path in paths:
        try:
            stat = Path(path).stat()
        except OSError:
            raise CheckError(f"Liberty file not found: {path}")
        if not Path(path).is_file():
            raise CheckError(f"Liberty path is not a file: {path}")
        files.append((str(path), (stat.st_mtime_ns, stat.st_size)))
    for path, cells in zip(paths, parse_liberty_files(files)):
        for cell in cells:
            read_cell_group(path, cell, kit)
        kit.files += 1
    return kit


def note_lines(kit):
    lines = []
    for (cell, kind), (pins, nodes) in sorted(kit.notes.items()):
        which = "which are not input pins" if len(nodes) > 1 else "which is not an input pin"
        text = NOTE_TEXT[kind].format(nodes=", ".join(sorted(nodes)), which=which)
        lines.append(f"note: {cell} {', '.join(sorted(pins))}: {text}")
    return lines


def summary_line(kit):
    cells = len({cell for cell, _ in kit.notes})
    have = "kit cell has an output" if cells == 1 else "kit cells have outputs"
    return f"note: {cells} {have} that are not compared (sequential, three-state or without a function); --notes lists them"


def liberty_paths(kit, liberty):
    if kit not in KITS:
        raise CheckError(f"unknown kit {kit!r}; known kits: {', '.join(sorted(KITS))}")
    if liberty:
        return liberty
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set; set it or name the Liberty files with --liberty")
    paths = sorted(str(path) for path in (Path(root) / KITS[kit]).glob("*.lib"))
    if not paths:
        raise CheckError(f"no Liberty files in $PDK_ROOT/{KITS[kit]}")
    return paths


# OUR CELLS

@dataclass
class Cell:
    name: str
    inputs: tuple
    functions: dict
    pins: tuple = ()
    texts: dict = field(default_factory=dict)


def read_cell(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"cell file not found: {path}")
    except OSError as error:
        raise CheckError(f"cannot read cell file {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: cannot read TOML: {error}")

    pins = data.get("pins")
    if not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins):
        raise CheckError(f"{path}: 'pins' must be a list of pin names")
    if len(set(pins)) != len(pins):
        raise CheckError(f"{path}: 'pins' names a pin twice")
    functions = data.get("function")
    if not isinstance(functions, dict) or not functions:
        raise CheckError(f"{path}: a [function] table with one entry per output is required")

    inputs = tuple(sorted(pin for pin in pins if pin not in SUPPLIES and pin not in functions))
    nodes = {}
    for output, text in functions.items():
        if output not in pins:
            raise CheckError(f"{path}: function output {output} is not in 'pins'")
        if not isinstance(text, str):
            raise CheckError(f"{path}: function {output} must be a string")
        try:
            nodes[output] = parse_toml_function(text)
        except ExpressionError as error:
            raise CheckError(f"{path}: cannot parse function {output} = {text!r}: {error}")
        unknown = expression_names(nodes[output]) - set(inputs)
        if unknown:
            raise CheckError(f"{path}: function {output} names {', '.join(sorted(unknown))}, not an input pin")
    return Cell(path.stem, inputs, nodes, tuple(pins), dict(functions))


# COMPARISON

def compare(cell, kit):
    for name in sorted(kit.cells):
        if name.lower() == cell.name.lower():
            return f"{cell.name}: same name as kit cell {name}"

    count = len(cell.inputs)
    candidates = sorted(
        (output for output in kit.outputs.values() if len(output.inputs) == count),
        key=lambda output: (output.cell, output.pin, output.inputs),
    )
    if candidates and count > MAX_INPUTS:
        raise CheckError(
            f"{cell.name} and kit cell {candidates[0].cell} have {count} inputs; "
            f"the permutation search handles at most {MAX_INPUTS}"
        )

    tables = {output: truth_table(node, cell.inputs) for output, node in cell.functions.items()} if candidates else {}
    for candidate in candidates:
        for output in sorted(tables):
            mapping = find_bijection(tables[output], candidate.table, count)
            if mapping is None:
                continue
            pairs = sorted((candidate.inputs[mapping[position]], cell.inputs[position]) for position in range(count))
            subject = f"{cell.name}: {output}" if len(tables) > 1 else f"{cell.name}:"
            line = f"{subject} equals {candidate.cell} {candidate.pin}"
            if pairs:
                line += " with " + " ".join(f"{theirs}={ours}" for theirs, ours in pairs)
            return line
    return None


def absent_line(cell, kit):
    files = "file" if kit.files == 1 else "files"
    cells = "cell" if len(kit.cells) == 1 else "cells"
    return f"{cell.name}: absent from {kit.files} kit Liberty {files} ({len(kit.cells)} {cells})"


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="absence.py",
        description="Check that each cell is absent from the kit's Liberty files, by name and by function.",
    )
    parser.add_argument("--kit", default="ihp-sg13g2", help="kit whose Liberty files are read (default ihp-sg13g2)")
    parser.add_argument("--liberty", nargs="+", action="extend", metavar="FILE", help="Liberty files to read instead of the kit's; .toml files after them are taken as cells")
    parser.add_argument("--notes", action="store_true", help="list each kit output that is not compared")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cell description cells/NAME.toml")
    args = parser.parse_args(argv)

    # Cell files written after --liberty are taken back from its list.
    liberty = [path for path in args.liberty or [] if not path.endswith(".toml")]
    cell_paths = args.cells + [path for path in args.liberty or [] if path.endswith(".toml")]
    if not cell_paths:
        parser.error("no cell files given")

    try:
        paths = liberty_paths(args.kit, liberty)
        cells = [read_cell(path) for path in cell_paths]
        kit = read_kit(paths)
        results = [(cell, compare(cell, kit)) for cell in cells]
    except CheckError as error:
        print(f"absence: error: {error}", file=sys.stderr)
        return 2

    notes = note_lines(kit)
    if args.notes:
        for line in notes:
            print(line, file=sys.stderr)
    elif notes:
        print(summary_line(kit), file=sys.stderr)
    for cell, found in results:
        print(found or absent_line(cell, kit))
    return 1 if any(found for _, found in results) else 0


if __name__ == "__main__":
    sys.exit(main())
