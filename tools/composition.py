import argparse
import decimal
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from tools import absence, stage_study  # noqa: E402
from tools.liberty_file import LibertyFileError, check_units, numbers, plain, read_liberty, read_templates  # noqa: E402

KIT = "ihp-sg13g2"
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
COMPARISON = REPOSITORY / "benches" / "comparison.toml"
DESCRIPTIONS = REPOSITORY / "cells"
MAPPING_CORNER = "typ_1p20V_27C"
GENERATOR = "tools/composition.py"

SUPPLIES = ("VDD", "VSS")
EDGES = ("rise", "fall")
EDGE_MARKS = {"^": "rise", "v": "fall"}
NANOSECOND = 1e-9
PICOFARAD = 1e-12
NANOSECOND_EXPONENT = -9
PICOFARAD_EXPONENT = -12
DIGITS = 6

SLEW_VARIABLES = {"input_net_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

AREA_LINE = re.compile(r"^\s*Chip area for module '\\?(\S+)':\s*([0-9.eE+-]+)\s*$", re.MULTILINE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
MARKER = "@arc"
NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
PATH_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([\^v])\s+(\S.*?)\s*$")
ARRIVAL_LINE = re.compile(rf"^\s*({NUMBER})\s+data arrival time\s*$")
HEADER_LINE = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
RULE_LINE = re.compile(r"^\s*-{10,}\s*$")
START_LINE = re.compile(r"^Startpoint: (\S+) \(input port\)$")
END_LINE = re.compile(r"^Endpoint: (\S+) \(output port\)$")
PORT_PIN = re.compile(r"^(\S+) \((in|out)\)$")
CELL_PIN = re.compile(r"^(\S+)/([^/\s]+) \((\S+)\)$")
KNOWN_LINES = re.compile(r"^(Path Group: \S+|Path Type: max|\(Path is unconstrained\))$")


class CompositionError(Exception):
    pass


@dataclass
class Point:
    slew: float
    load: float


@dataclass
class Corner:
    name: str
    liberty: Path
    shown: str


@dataclass
class Description:
    name: str
    pins: tuple
    inputs: tuple
    output: str
    text: str
    node: tuple
    drive: int = 1


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


def shown_path(path):
    try:
        return Path(path).resolve().relative_to(REPOSITORY).as_posix()
    except ValueError:
        return str(path)


def scaled(value, exponent):
    # Through the decimal text, so that 0.1 ns reads 1e-10 s and not 1.0000000000000002e-10 s
    return float(decimal.Decimal(repr(value)).scaleb(exponent))


# COMPARISON POINT AND CORNERS

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompositionError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise CompositionError(f"PDK_ROOT {root} holds no {KIT}")
    return kit


def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise CompositionError(f"{what} is not a positive number: {value!r}")
    return float(value)


def read_comparison(path, kit):
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CompositionError(f"comparison file {path} not found")
    except tomllib.TOMLDecodeError as error:
        raise CompositionError(f"{path}: cannot read TOML: {error}")
    point = data.get("point")
    if not isinstance(point, dict):
        raise CompositionError(f"{path}: no [point] table")
    point = Point(positive(point.get("slew"), f"{path}: point slew"), positive(point.get("load"), f"{path}: point load"))

    corners = []
    for name, entry in (data.get("corners") or {}).items():
        if not isinstance(entry, dict) or not isinstance(entry.get("kit"), str):
            raise CompositionError(f"{path}: corner {name} has no kit Liberty")
        liberty = kit / entry["kit"]
        if not liberty.is_file():
            raise CompositionError(f"{path}: kit Liberty of corner {name} not found: {liberty}")
        corners.append(Corner(name, liberty, f"{KIT}/{entry['kit']}"))
    if not corners:
        raise CompositionError(f"{path}: no [corners] tables")
    if MAPPING_CORNER not in [corner.name for corner in corners]:
        raise CompositionError(f"{path}: no corner {MAPPING_CORNER}, whose kit Liberty Yosys maps with")
    return point, corners


def read_match_drive(path):
    rule = tomllib.loads(Path(path).read_text()).get("composition", {}).get("match_drive")
    if not isinstance(rule, bool):
        raise CompositionError(f"{path}: [composition] match_drive must be true or false")
    return rule


# CELL DESCRIPTION

def read_description(path):
    try:
        cell = absence.read_cell(path)
    except absence.CheckError as error:
        raise CompositionError(str(error))
    if len(cell.functions) != 1:
        raise CompositionError(f"{path}: [function] has {len(cell.functions)} outputs, a composition takes one")
    missing = [supply for supply in SUPPLIES if supply not in cell.pins]
    if missing:
        raise CompositionError(f"{path}: pins lack {' '.join(missing)}")
    (output, node), = cell.functions.items()
    inputs = tuple(pin for pin in cell.pins if pin in cell.inputs)
    drive = tomllib.loads(Path(path).read_text()).get("drive", 1)
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise CompositionError(f"{path}: drive is not a whole number of at least 1: {drive!r}")
    return Description(cell.name, cell.pins, inputs, output, cell.texts[output], node, drive)


def verilog_expression(node):
    kind = node[0]
    if kind == "name":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        return f"~({verilog_expression(node[1])})"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    return f"({verilog_expression(node[1])} {operator} {verilog_expression(node[2])})"


def function_verilog(description):
    ports = [*description.inputs, description.output]
    lines = [f"module {description.name} ({', '.join(ports)});"]
    lines += [f"  input {pin};" for pin in description.inputs]
    lines += [f"  output {description.output};",
              f"  assign {description.output} = {verilog_expression(description.node)};",
              "endmodule", ""]
    return "\n".join(lines)


# YOSYS MAPPING

def run_tool(command, folder, log, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CompositionError(f"{command[0]} not found on PATH")
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
        detail = f": {errors[0]}" if errors else ""
        raise CompositionError(f"{name}: {command[0]} exited with {result.returncode}{detail} (see {shown_path(log)})")
    return text


def map_function(description, liberty, folder):
    name = description.name
    source = folder / f"{name}_function.v"
    netlist = folder / f"{name}.v"
    structure = folder / f"{name}.yosys.json"
    statistics = folder / f"{name}.stat"
    source.write_text(function_verilog(description))

    # write_verilog renames private names and write_json keeps them, so rename first to share instance names
    script = folder / f"{name}.ys"
    script.write_text("\n".join([
        f'read_verilog "{source}"',
        f"synth -flatten -top {name}",
        f'abc -liberty "{liberty}"',
        "opt_clean",
        "rename -enumerate",
        f'write_verilog -noattr "{netlist}"',
        f'write_json "{structure}"',
        f'tee -q -o "{statistics}" stat -liberty "{liberty}"',
        "",
    ]))
    run_tool(["yosys", "-q", "-s", str(script.resolve())], folder, folder / f"{name}.yosys.log", name)
    for path in (netlist, structure, statistics):
        if not path.is_file():
            raise CompositionError(f"{name}: yosys wrote no {shown_path(path)}")
    return netlist, structure, statistics


def read_area(text, name, source):
    areas = {module: value for module, value in AREA_LINE.findall(text)}
    if name not in areas:
        raise CompositionError(f"{source}: no chip area for module {name}")
    return positive(float(areas[name]), f"{source}: chip area of {name}")


def read_structure(path, name):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CompositionError(f"cannot read {shown_path(path)}: {error}")
    module = data.get("modules", {}).get(name)
    if module is None:
        raise CompositionError(f"{shown_path(path)}: no module {name}")

    # Port names first, so that a net on a port takes the port's name
    names = {}
    for port, entry in module.get("ports", {}).items():
        for bit in entry["bits"]:
            names.setdefault(bit, port)
    for net, entry in sorted(module.get("netnames", {}).items()):
        if not entry.get("hide_name"):
            for bit in entry["bits"]:
                names.setdefault(bit, net)

    instances = []
    for instance, entry in module.get("cells", {}).items():
        pins = {}
        for pin, bits in entry["connections"].items():
            if len(bits) != 1:
                raise CompositionError(f"{shown_path(path)}: {instance} pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if bit in ("0", "1"):
                pins[pin] = {"1": "VDD", "0": "VSS"}[bit]
            else:
                pins[pin] = names.get(bit, f"net{bit}")
        instances.append(Instance(instance, entry["type"], pins))
    if not instances:
        raise CompositionError(f"{shown_path(path)}: module {name} has no cells")
    return instances


def instance_counts(instances):
    counts = {}
    for instance in sorted(instances, key=lambda entry: entry.cell):
        counts[instance.cell] = counts.get(instance.cell, 0) + 1
    return counts


# COMPOSITION AT THE CELL'S DRIVE

def drive_name(cell, drive):
    match = re.fullmatch(r"(\S+)_(\d+)", cell)
    return f"{match.group(1)}_{drive}" if match else None


def output_instance(library, instances, output, where):
    found = [instance for instance in instances for pin, net in instance.pins.items()
             if net == output and direction(library, instance.cell, pin, where) == "output"]
    if len(found) != 1:
        raise CompositionError(f"{where}: {len(found)} instances drive {output}, expected one")
    return found[0]


def at_drive(description, instances, library, kit_cells, where):
    last = output_instance(library, instances, description.output, where)
    wanted = drive_name(last.cell, description.drive)
    if wanted is None or wanted == last.cell or wanted not in kit_cells:
        return None
    swapped = [Instance(instance.name, wanted if instance is last else instance.cell, instance.pins)
               for instance in instances]
    return swapped, {"instance": last.name, "from": last.cell, "to": wanted}


def swapped_netlist(text, swap, source):
    line = re.compile(rf"^(\s*){re.escape(swap['from'])}(\s+{re.escape(swap['instance'])}\s*\()", re.MULTILINE)
    result, count = line.subn(rf"\g<1>{swap['to']}\g<2>", text)
    if count != 1:
        raise CompositionError(f"{source}: instance {swap['instance']} of {swap['from']} found {count} times")
    return result


def liberty_area(library, instances, where):
    total = 0.0
    for instance in instances:
        area = liberty_cell(library, instance.cell).get("area")
        if area is None:
            raise CompositionError(f"{where}: {instance.cell} has no area")
        total += float(plain(area))
    return total


# SPICE

def kit_ports(text, cells, source):
    ports = {match.group(1): match.group(2).split() for match in SUBCKT_LINE.finditer(text)}
    missing = [cell for cell in cells if cell not in ports]
    if missing:
        raise CompositionError(f"{source}: no .subckt {' '.join(missing)}")
    return {cell: ports[cell] for cell in cells}


def spice_subckt(description, instances, ports, name=None, note=""):
    lines = [
        f"* {description.name}: the kit cells that Yosys and ABC map {description.output} = {description.text} to,"
        f"{note} written by {GENERATOR}",
        f".subckt {name or description.name + '_kit'} {' '.join(description.pins)}",
    ]
    for instance in instances:
        nets = []
        for port in ports[instance.cell]:
            if port in instance.pins:
                nets.append(instance.pins[port])
            elif port in SUPPLIES:
                nets.append(port)
            else:
                raise CompositionError(f"{description.name}: port {port} of {instance.cell} {instance.name} is not connected")
        unknown = [pin for pin in instance.pins if pin not in ports[instance.cell]]
        if unknown:
            raise CompositionError(f"{description.name}: {instance.cell} has no port {' '.join(unknown)}")
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


# LIBERTY

def read_library(path, cells):
    library = read_liberty(path, cells)
    check_units(library, path, "the composition reads")
    found = {plain(group.args[0]) for group in library.get_groups("cell")}
    missing = sorted(set(cells) - found)
    if missing:
        raise CompositionError(f"{path}: no cell {' '.join(missing)}")
    return library


def liberty_cell(library, cell):
    return library.get_groups("cell", cell)[0]


def liberty_pin(library, cell, pin, source):
    for group in liberty_cell(library, cell).get_groups("pin"):
        if pin in (plain(argument) for argument in group.args):
            return group
    raise CompositionError(f"{source}: {cell} has no pin {pin}")


def direction(library, cell, pin, source):
    return plain(liberty_pin(library, cell, pin, source).get("direction", ""))


def table_indexes(library, table, where):
    template_name = plain(table.args[0]) if table.args else ""
    template = read_templates(library).get(template_name)
    if template is None:
        raise CompositionError(f"{where}: template {template_name or '(none)'} is not in the library")
    indexes = {}
    for number in ("1", "2", "3"):
        variable = template.get(f"variable_{number}")
        if variable is None:
            continue
        value = table.get(f"index_{number}") or template.get(f"index_{number}")
        if value is None:
            raise CompositionError(f"{where}: no index_{number}")
        indexes[plain(variable)] = numbers(value, f"{where} index_{number}")
    return indexes


def arc_timings(library, cell, pin, related, source):
    timings = [timing for timing in liberty_pin(library, cell, pin, source).get_groups("timing")
               if related in plain(timing.get("related_pin", "")).split()]
    if not timings:
        raise CompositionError(f"{source}: {cell} has no timing arc from {related} to {pin}")
    return timings


def check_tables(library, cell, pin, related, where, slew=None, load=None):
    # OpenSTA extrapolates past a table's index without a word
    checks = []
    if slew is not None:
        checks.append((SLEW_VARIABLES, slew / NANOSECOND, "input slew", "ns"))
    if load is not None:
        checks.append((LOAD_VARIABLES, load / PICOFARAD, "load", "pF"))
    for timing in arc_timings(library, cell, pin, related, where):
        for kind in TIMING_TABLES:
            for table in timing.get_groups(kind):
                indexes = table_indexes(library, table, f"{where}: {cell} {related} to {pin} {kind}")
                for variables, value, quantity, unit in checks:
                    for variable in variables & set(indexes):
                        index = indexes[variable]
                        margin = 1e-9 * (index[-1] - index[0])
                        if not index[0] - margin <= value <= index[-1] + margin:
                            raise CompositionError(
                                f"{where}: {quantity} {value:g} {unit} lies outside the {variable} index "
                                f"{index[0]:g} to {index[-1]:g} {unit} of table {kind} of {cell} {related} to {pin}")


def check_point(library, instances, inputs, output, point, where):
    for instance in instances:
        for pin, net in instance.pins.items():
            if net in inputs and direction(library, instance.cell, pin, where) == "input":
                outputs = [name for name in instance.pins if direction(library, instance.cell, name, where) == "output"]
                for name in outputs:
                    check_tables(library, instance.cell, name, pin, where, slew=point.slew)
            if net == output and direction(library, instance.cell, pin, where) == "output":
                related = [name for name in instance.pins if direction(library, instance.cell, name, where) == "input"]
                for name in related:
                    check_tables(library, instance.cell, pin, name, where, load=point.load)


def check_stages(library, arcs, where):
    for arc in arcs:
        for stage in arc["stages"]:
            check_tables(library, stage["cell"], stage["to"], stage["from"], where,
                         slew=stage["input_slew"], load=stage["load"])


def pin_capacitance(library, cell, pin, where):
    group = liberty_pin(library, cell, pin, where)
    edges = [float(group.get(key)) for key in ("rise_capacitance", "fall_capacitance") if group.get(key) is not None]
    if edges:
        return max(edges)
    if group.get("capacitance") is None:
        raise CompositionError(f"{where}: {cell} pin {pin} has no capacitance")
    return float(group.get("capacitance"))


def input_capacitance(library, instances, inputs, where):
    largest = None
    for input_pin in inputs:
        total = 0.0
        for instance in instances:
            for pin, net in instance.pins.items():
                if net == input_pin:
                    total += pin_capacitance(library, instance.cell, pin, where)
        if total <= 0:
            raise CompositionError(f"{where}: input {input_pin} drives no kit pin")
        if largest is None or total > largest["value"]:
            largest = {"value": total, "pin": input_pin}
    return {"value": scaled(largest["value"], PICOFARAD_EXPONENT), "pin": largest["pin"]}


# TIMING

def timing_script(name, netlist, liberty, inputs, output, point):
    lines = [
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {name}",
        "set_cmd_units -time ns -capacitance pF",
        f"set_input_transition {point.slew / NANOSECOND:.10g} [all_inputs]",
        f"set_load {point.load / PICOFARAD:.10g} [get_ports {{{output}}}]",
    ]
    for pin in inputs:
        # OpenSTA keeps at each pin the worst slew of all arcs into it, so the other inputs' loads are disabled
        # to give each path its own slews
        others = " ".join(name for name in inputs if name != pin)
        if others:
            lines += [f'set others [get_pins -of_objects [get_nets {{{others}}}] -filter "direction == input"]',
                      "if {[llength $others] > 0} { set_disable_timing $others }"]
        for edge in EDGES:
            lines += [
                f'puts "{MARKER} {pin} {edge}"',
                f"report_checks -unconstrained -{edge}_from [get_ports {{{pin}}}] -to [get_ports {{{output}}}]"
                f" -fields {{slew cap input_pins}} -digits {DIGITS}",
            ]
        if others:
            lines.append("if {[llength $others] > 0} { unset_disable_timing $others }")
    lines += ["exit", ""]
    return "\n".join(lines)


def report_sections(text, inputs, source):
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(MARKER + " "):
            fields = line.split()
            if len(fields) != 3 or fields[1] not in inputs or fields[2] not in EDGES:
                raise CompositionError(f"{source}: cannot parse OpenSTA report line {number}: {line.strip()!r}")
            current = (fields[1], fields[2])
            if current in sections:
                raise CompositionError(f"{source}: path from {fields[1]} {fields[2]} reported twice")
            sections[current] = []
        elif current is not None:
            sections[current].append((number, line))
        elif line.strip():
            raise CompositionError(f"{source}: cannot parse OpenSTA report line {number}: {line.strip()!r}")
    return sections


def path_lines(lines, pin, edge, output, source):
    entries = []
    arrival = None
    for number, line in lines:
        stripped = line.strip()
        if stripped == "No paths found.":
            raise CompositionError(f"{source}: no path from {pin} {edge} to {output}")
        start = START_LINE.match(stripped)
        end = END_LINE.match(stripped)
        path = PATH_LINE.match(line)
        final = ARRIVAL_LINE.match(line)
        if start or end:
            found = (start or end).group(1)
            if found != (pin if start else output):
                raise CompositionError(f"{source}: line {number} reports a path of {found}, not of {pin} to {output}")
        elif path:
            values = [float(field) for field in path.group(1).split()]
            entries.append((number, values, EDGE_MARKS[path.group(2)], path.group(3)))
        elif final:
            arrival = float(final.group(1))
        elif not (stripped == "" or KNOWN_LINES.match(stripped) or HEADER_LINE.match(line) or RULE_LINE.match(line)):
            raise CompositionError(f"{source}: cannot parse OpenSTA report line {number}: {stripped!r}")
    if not entries or arrival is None:
        raise CompositionError(f"{source}: no path from {pin} {edge} to {output} in the report")
    return entries, arrival


def row_numbers(entry, count, what, source):
    number, values, _, description = entry
    if len(values) != count:
        raise CompositionError(f"{source}: line {number} ({description}) holds {len(values)} numbers, {what} has {count}")
    return values


def parse_path(lines, pin, edge, output, point, source):
    entries, arrival = path_lines(lines, pin, edge, output, source)
    if len(entries) < 5 or entries[0][3] != "input external delay" or len(entries) % 2 == 0:
        raise CompositionError(f"{source}: path from {pin} {edge} has an unexpected shape at line {entries[0][0]}")

    # Input port
    row_numbers(entries[0], 2, "input external delay", source)
    _, slew, _, start = row_numbers(entries[1], 4, "an input port", source)
    port = PORT_PIN.match(entries[1][3])
    if not port or port.groups() != (pin, "in"):
        raise CompositionError(f"{source}: line {entries[1][0]} is not input port {pin}")
    if entries[1][2] != edge:
        raise CompositionError(f"{source}: path from {pin} {edge} starts on a {entries[1][2]}")
    if abs(slew * NANOSECOND - point.slew) > 10 ** -DIGITS * NANOSECOND:
        raise CompositionError(f"{source}: input slew at {pin} is {slew:g} ns, not the point's {point.slew / NANOSECOND:g} ns")

    # Stages
    stages = []
    for first, second in zip(entries[2:-1:2], entries[3:-1:2]):
        slew_in, _, _ = row_numbers(first, 3, "a cell input pin", source)
        load, slew_out, delay, _ = row_numbers(second, 4, "a cell output pin", source)
        into, out = CELL_PIN.match(first[3]), CELL_PIN.match(second[3])
        if not into or not out or into.group(1) != out.group(1) or into.group(3) != out.group(3):
            raise CompositionError(f"{source}: lines {first[0]} and {second[0]} are not one cell's input and output")
        stages.append({
            "instance": into.group(1), "cell": into.group(3), "from": into.group(2), "to": out.group(2),
            "input_edge": first[2], "output_edge": second[2], "input_slew": scaled(slew_in, NANOSECOND_EXPONENT),
            "load": scaled(load, PICOFARAD_EXPONENT), "delay": scaled(delay, NANOSECOND_EXPONENT),
            "slew": scaled(slew_out, NANOSECOND_EXPONENT),
        })

    # Output port
    slew_out, _, time = row_numbers(entries[-1], 3, "an output port", source)
    port = PORT_PIN.match(entries[-1][3])
    if not port or port.groups() != (output, "out"):
        raise CompositionError(f"{source}: line {entries[-1][0]} is not output port {output}")
    if abs(time - arrival) > 10 ** -DIGITS:
        raise CompositionError(f"{source}: arrival {arrival:g} ns differs from the time {time:g} ns at {output}")
    if abs(stages[-1]["load"] - point.load) > 10 ** -DIGITS * PICOFARAD:
        raise CompositionError(f"{source}: load at {output} is {stages[-1]['load']:g} F, not the point's {point.load:g} F")
    return {
        "input": pin, "input_edge": edge, "output": output, "output_edge": entries[-1][2],
        "delay": scaled(time - start, NANOSECOND_EXPONENT), "slew": scaled(slew_out, NANOSECOND_EXPONENT),
        "stages": stages,
    }


def parse_report(text, inputs, output, point, source):
    sections = report_sections(text, inputs, source)
    arcs = []
    for pin in inputs:
        for edge in EDGES:
            if (pin, edge) not in sections:
                raise CompositionError(f"{source}: no report of the path from {pin} {edge}")
            arcs.append(parse_path(sections[(pin, edge)], pin, edge, output, point, source))
    return arcs


def time_paths(name, netlist, liberty, inputs, output, point, folder, label):
    script = folder / f"{label}.tcl"
    script.write_text(timing_script(name, Path(netlist).resolve(), Path(liberty).resolve(), inputs, output, point))
    log = folder / f"{label}.sta.log"
    text = run_tool(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script.resolve())],
                    folder, log, name)
    return parse_report(text, inputs, output, point, shown_path(log))


# WORST ARCS

def worst(arcs, key, inputs):
    if not arcs:
        raise CompositionError(f"no arcs to pick the worst {key} from")
    for arc in arcs:
        if arc["input"] not in inputs or arc["input_edge"] not in EDGES:
            raise CompositionError(f"arc {arc['input']} {arc['input_edge']} is not an input edge of {' '.join(inputs)}")
        positive(arc[key], f"{key} of arc {arc['input']} {arc['input_edge']}")
    order = sorted(arcs, key=lambda arc: (inputs.index(arc["input"]), EDGES.index(arc["input_edge"])))
    chosen = order[0]
    for arc in order[1:]:
        if arc[key] > chosen[key]:
            chosen = arc
    return {"value": chosen[key], "input": chosen["input"], "input_edge": chosen["input_edge"],
            "output_edge": chosen["output_edge"]}


# INNER NETS

def stage_nets(arcs, instances, where):
    by_name = {instance.name: instance for instance in instances}
    for arc in arcs:
        for stage in arc["stages"]:
            instance = by_name.get(stage["instance"])
            if instance is None or instance.cell != stage["cell"] or stage["to"] not in instance.pins:
                raise CompositionError(f"{where}: stage {stage['instance']} {stage['cell']} {stage['to']} "
                                       "is not in the mapped netlist")
            stage["net"] = instance.pins[stage["to"]]


def inner_nets(library, instances, output, where):
    # Each net that a kit cell drives inside the composition, with the kit pins on it
    driven, sinks = set(), {}
    for instance in instances:
        for pin, net in instance.pins.items():
            kind = direction(library, instance.cell, pin, where)
            if kind == "output":
                driven.add(net)
            elif kind == "input":
                sinks.setdefault(net, []).append([instance.cell, pin])
    return {net: sorted(sinks.get(net, [])) for net in sorted(driven) if net != output}


# COMPOSITION

def compose_corner(description, instances, netlist, corner, library, point, folder, label=None):
    where = f"{description.name} at {corner.name}"
    check_point(library, instances, description.inputs, description.output, point, where)
    arcs = time_paths(description.name, netlist, corner.liberty, description.inputs, description.output,
                      point, folder, f"{label or description.name}_{corner.name}")
    check_stages(library, arcs, where)
    stage_nets(arcs, instances, where)
    return {
        "liberty": corner.shown,
        "capacitance": input_capacitance(library, instances, description.inputs, where),
        "arcs": arcs,
        "delay": worst(arcs, "delay", description.inputs),
        "slew": worst(arcs, "slew", description.inputs),
    }


def picoseconds(value):
    return f"{value * 1e12:.1f}"


def arc_text(arc, output):
    return f"{arc['input']} {arc['input_edge']} > {output} {arc['output_edge']}"


def instances_text(counts):
    return " + ".join(cell if count == 1 else f"{count} {cell}" for cell, count in counts.items())


def summary(results):
    rows = []
    for result in results:
        for corner, figures in result["corners"].items():
            rows.append([
                result["cell"], corner, instances_text(result["instances"]), f"{result['area']:.2f}",
                picoseconds(figures["delay"]["value"]), arc_text(figures["delay"], result["output"]),
                picoseconds(figures["slew"]["value"]), arc_text(figures["slew"], result["output"]),
                f"{figures['capacitance']['value'] * 1e15:.2f} ({figures['capacitance']['pin']})",
            ])
    header = ["cell", "corner", "kit instances", "area um2", "delay ps", "delay arc", "slew ps", "slew arc", "Cin fF"]
    return stage_study.table(header, rows) + "\n"


def compose(description, instances, netlist, spice, area, corners, libraries, point, folder, label):
    mapping = libraries[MAPPING_CORNER]
    result = {
        "cell": description.name,
        "function": f"{description.output} = {description.text}",
        "inputs": list(description.inputs),
        "output": description.output,
        "netlist": shown_path(netlist),
        "spice": shown_path(spice),
        "instances": instance_counts(instances),
        "area": area,
        "nets": inner_nets(mapping, instances, description.output, description.name),
        "corners": {},
    }
    for corner in corners:
        result["corners"][corner.name] = compose_corner(
            description, instances, netlist, corner, libraries[corner.name], point, folder, label)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Map each cell's function to kit cells with Yosys and ABC and time the composition with OpenSTA "
                    "at the comparison point of each corner.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--comparison", type=Path, default=COMPARISON)
    parser.add_argument("--descriptions", type=Path, default=DESCRIPTIONS)
    arguments = parser.parse_args(argv)

    try:
        kit = kit_root()
        point, corners = read_comparison(arguments.comparison, kit)
        match_drive = read_match_drive(arguments.comparison)
        descriptions = [read_description(arguments.descriptions / f"{cell}.toml") for cell in arguments.cells]
        folder = arguments.output.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        mapping = next(corner for corner in corners if corner.name == MAPPING_CORNER)

        # MAPPING
        mapped = {}
        for description in descriptions:
            netlist, structure, statistics = map_function(description, mapping.liberty, folder)
            instances = read_structure(structure, description.name)
            area = read_area(statistics.read_text(), description.name, shown_path(statistics))
            mapped[description.name] = (netlist, instances, area)
        used = {instance.cell for _, instances, _ in mapped.values() for instance in instances}

        # LAST STAGE AT THE CELL'S DRIVE
        driven = {}
        if match_drive:
            wanted = {drive_name(cell, description.drive) for description in descriptions if description.drive > 1
                      for cell in used} - {None}
            kit_cells = {plain(group.args[0]) for group in read_liberty(mapping.liberty, used | wanted).get_groups("cell")}
            library = read_library(mapping.liberty, used)
            for description in descriptions:
                if description.drive > 1:
                    found = at_drive(description, mapped[description.name][1], library, kit_cells, description.name)
                    if found is not None:
                        driven[description.name] = found
                        used.add(found[1]["to"])
        used = sorted(used)

        # SPICE
        spice = kit / STDCELL_SPICE
        try:
            ports = kit_ports(spice.read_text(), used, spice)
        except FileNotFoundError:
            raise CompositionError(f"kit SPICE netlist not found: {spice}")
        for description in descriptions:
            text = spice_subckt(description, mapped[description.name][1], ports)
            (folder / f"{description.name}.sp").write_text(text)
            if description.name in driven:
                instances, swap = driven[description.name]
                label = f"{description.name}_drive{description.drive}"
                note = f" with {swap['to']} for {swap['from']} at drive {description.drive},"
                (folder / f"{label}.sp").write_text(spice_subckt(description, instances, ports, f"{label}_kit", note))
                netlist = mapped[description.name][0]
                (folder / f"{label}.v").write_text(swapped_netlist(netlist.read_text(), swap, shown_path(netlist)))

        # TIMING
        libraries = {corner.name: read_library(corner.liberty, set(used)) for corner in corners}
        results = []
        for description in descriptions:
            netlist, instances, area = mapped[description.name]
            result = compose(description, instances, netlist, folder / f"{description.name}.sp", area, corners,
                             libraries, point, folder, description.name)
            if description.name in driven:
                instances, swap = driven[description.name]
                label = f"{description.name}_drive{description.drive}"
                area = liberty_area(libraries[MAPPING_CORNER], instances, label)
                result["at_drive"] = dict(
                    compose(description, instances, folder / f"{label}.v", folder / f"{label}.sp", area, corners,
                            libraries, point, folder, label),
                    drive=description.drive, swap=swap, subckt=f"{label}_kit")
            (folder / f"{description.name}.json").write_text(json.dumps(result, indent=1) + "\n")
            results.append(result)
            if "at_drive" in result:
                results.append(dict(result["at_drive"], cell=f"{description.name} at drive {description.drive}"))

        # TABLE
        text = summary(results)
        (folder / "compositions.txt").write_text(text)
        print(text, end="")
    except (CompositionError, LibertyFileError) as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
