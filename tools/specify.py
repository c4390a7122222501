import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools.liberty_file import (LibertyFileError, check_units, comparison_point, interpolate, plain,  # noqa: E402
                                read_liberty, read_lookup_table, read_templates)

GENERATOR = "tools/specify.py"

# COMPARISON POINT IN NS AND PF
INPUT_SLEW, OUTPUT_LOAD = comparison_point()

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
DELAY_TABLES = ("cell_rise", "cell_fall")

START_COMMENT = re.compile(r"^[ \t]*// SPECIFY\b.*\n", re.M)
END_COMMENT = re.compile(r"^[ \t]*// END SPECIFY\b.*(?:\n|\Z)", re.M)
ENDMODULE = re.compile(r"^[ \t]*endmodule\b", re.M)
TIMESCALE = re.compile(r"^[ \t]*`timescale[ \t]+(1|10|100)[ \t]*([munpf]?s)[ \t]*/[ \t]*((1|10|100)[ \t]*([munpf]?s))", re.M)
FEMTOSECONDS = {"s": 10**15, "ms": 10**12, "us": 10**9, "ns": 10**6, "ps": 10**3, "fs": 1}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class SpecifyError(Exception):
    pass


@dataclass
class Arc:
    related: str
    output: str
    rise: float
    fall: float


def display_path(path):
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return str(path)


# TABLES

def axis_roles(table, templates, where):
    template = plain(table.args[0]) if table.args else ""
    if template not in templates:
        raise SpecifyError(f"{where}: template {template or '(none)'} is not an lu_table_template of the library")
    variables = [plain(templates[template].get(key, "")) for key in ("variable_1", "variable_2")]
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        return "slew", "load"
    if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        return "load", "slew"
    raise SpecifyError(f"{where}: template {template} has variables {variables[0] or '(none)'} and {variables[1] or '(none)'}, not an input slew and an output load")


def read_table(timing, kind, templates, where):
    tables = timing.get_groups(kind)
    if not tables:
        raise SpecifyError(f"{where}: no {kind} table")
    table = tables[0]
    where = f"{where}: {kind}"
    roles = axis_roles(table, templates, where)
    index_1, index_2, rows = read_lookup_table(table, where)
    points = {"slew": (INPUT_SLEW, "input slew", "ns"), "load": (OUTPUT_LOAD, "load", "pF")}
    for key, role, index in zip(("index_1", "index_2"), roles, (index_1, index_2)):
        point, name, unit = points[role]
        if not index[0] <= point <= index[-1]:
            raise SpecifyError(f"{where} {name} {point:g} {unit} lies outside its {key} range {index[0]:g} to {index[-1]:g} {unit}")
    return interpolate(index_1, index_2, rows, points[roles[0]][0], points[roles[1]][0])


# ARCS

def cell_arcs(library, templates, cell_name, liberty_path):
    cells = library.get_groups("cell", cell_name)
    if not cells:
        raise SpecifyError(f"cell {cell_name} is not in {liberty_path}")
    arcs = []
    conditional = set()
    for pin in cells[0].get_groups("pin"):
        for output in (plain(name) for name in pin.args):
            for timing in pin.get_groups("timing"):
                related_pin = timing.get("related_pin")
                if related_pin is None:
                    raise SpecifyError(f"{cell_name} pin {output}: timing group without related_pin")
                related_pins = plain(related_pin).split()
                if timing.get("when") is not None:
                    conditional.update((related, output) for related in related_pins)
                    continue
                where = f"{cell_name} pin {output} from {' '.join(related_pins)}"
                rise, fall = (read_table(timing, kind, templates, where) for kind in DELAY_TABLES)
                arcs.extend(Arc(related, output, rise, fall) for related in related_pins)
    pairs = set()
    for arc in arcs:
        if (arc.related, arc.output) in pairs:
            raise SpecifyError(f"{cell_name} pin {arc.output} has more than one unconditional timing group from {arc.related}")
        pairs.add((arc.related, arc.output))
    missing = sorted(conditional - pairs)
    if missing:
        related, output = missing[0]
        raise SpecifyError(f"{cell_name} pin {output} has only conditional timing groups from {related}")
    if not arcs:
        raise SpecifyError(f"cell {cell_name} has no timing groups in {liberty_path}")
    return arcs


# VERILOG

def delay(value):
    text = f"{value:.3f}"
    return "0.000" if text == "-0.000" else text


def specify_block(arcs, liberty_name):
    lines = [f"  // SPECIFY, written by {GENERATOR} from {liberty_name} at input slew {INPUT_SLEW:g} ns and load {OUTPUT_LOAD * 1000:g} fF",
             "  specify"]
    lines += [f"    ({arc.related} => {arc.output}) = ({delay(arc.rise)}, {delay(arc.fall)});" for arc in arcs]
    lines += ["  endspecify", "  // END SPECIFY"]
    return "\n".join(lines) + "\n"


def port_names(text):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    ports = []
    for piece in text.split(","):
        names = IDENTIFIER.findall(piece)
        if names:
            ports.append(names[-1])
    return ports


def rewrite_model(text, name, arcs, liberty_name, path):
    module = re.search(rf"^[ \t]*module[ \t]+{re.escape(name)}\b\s*\((.*?)\)\s*;", text, re.M | re.S)
    if not module:
        raise SpecifyError(f"{path} has no module {name}")
    endmodule = ENDMODULE.search(text, module.end())
    if not endmodule:
        raise SpecifyError(f"{path}: module {name} has no endmodule")
    ports = port_names(module.group(1))
    for arc in arcs:
        for pin in (arc.related, arc.output):
            if pin not in ports:
                raise SpecifyError(f"{path}: pin {pin} of cell {name} is not a port of module {name}")
    arcs = sorted(arcs, key=lambda arc: (ports.index(arc.output), ports.index(arc.related)))
    block = specify_block(arcs, liberty_name)

    # specify block
    starts = list(START_COMMENT.finditer(text, module.end(), endmodule.start()))
    if len(starts) > 1:
        raise SpecifyError(f"{path}: module {name} has {len(starts)} // SPECIFY comments")
    if starts:
        end = END_COMMENT.search(text, starts[0].end(), endmodule.start())
        if not end:
            raise SpecifyError(f"{path}: the // SPECIFY comment of module {name} has no // END SPECIFY after it")
        text = text[:starts[0].start()] + block + text[end.end():]
    else:
        if END_COMMENT.search(text, module.end(), endmodule.start()):
            raise SpecifyError(f"{path}: module {name} has an // END SPECIFY comment without a // SPECIFY comment")
        separator = "" if text[:endmodule.start()].endswith("\n\n") else "\n"
        text = text[:endmodule.start()] + separator + block + text[endmodule.start():]

    # timescale
    timescales = list(TIMESCALE.finditer(text, 0, module.start()))
    if not timescales:
        raise SpecifyError(f"{path} has no `timescale before module {name}")
    timescale = timescales[-1]
    if timescale.group(1) != "1" or timescale.group(2) != "ns":
        raise SpecifyError(f"{path}: `timescale unit is {timescale.group(1)}{timescale.group(2)}, the delays are written in 1ns")
    if int(timescale.group(4)) * FEMTOSECONDS[timescale.group(5)] > FEMTOSECONDS["ps"]:
        text = text[:timescale.start(3)] + "1ps" + text[timescale.end(3):]
    return text


def read_model(path):
    try:
        with open(path, encoding="utf-8", newline="") as stream:
            return stream.read()
    except FileNotFoundError:
        raise SpecifyError(f"Verilog model {path} does not exist")
    except (OSError, UnicodeDecodeError) as error:
        raise SpecifyError(f"cannot read Verilog model {path}: {error}")


def plan(liberty_path, model_paths):
    cell_names = {Path(path).stem for path in model_paths}
    library = read_liberty(liberty_path, cell_names)
    check_units(library, liberty_path, "the comparison point is in")
    templates = read_templates(library)
    liberty_name = display_path(liberty_path)
    updates = []
    for path in model_paths:
        name = Path(path).stem
        text = read_model(path)
        arcs = cell_arcs(library, templates, name, liberty_path)
        updates.append((path, text, rewrite_model(text, name, arcs, liberty_name, path)))
    return updates


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="specify.py",
        description="Write the specify block of each cell's Verilog model from the delays of the typical Liberty "
                    f"at input slew {INPUT_SLEW:g} ns and load {OUTPUT_LOAD * 1000:g} fF.",
    )
    parser.add_argument("--liberty", required=True, metavar="FILE", help="typical Liberty file of the cells")
    parser.add_argument("--check", action="store_true", help="write nothing; exit 1 naming each model that differs")
    parser.add_argument("models", nargs="+", metavar="MODEL", help="Verilog model cells/NAME.v of cell NAME")
    args = parser.parse_args(argv)

    try:
        updates = plan(args.liberty, args.models)
    except (SpecifyError, LibertyFileError) as error:
        print(f"specify: error: {error}", file=sys.stderr)
        return 2

    stale = [(path, text) for path, old, text in updates if text != old]
    if args.check:
        for path, _ in stale:
            print(f"{path}: differs from what {GENERATOR} writes from {args.liberty}; run make specify")
        return 1 if stale else 0
    for path, text in stale:
        with open(path, "w", encoding="utf-8", newline="") as stream:
            stream.write(text)
        print(f"{path}: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
