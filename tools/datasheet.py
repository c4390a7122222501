import argparse
import json
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from klayout import lay

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import liberty_file  # noqa: E402
from tools.liberty_file import LibertyFileError, check_units, plain, read_liberty, read_lookup_table, read_templates  # noqa: E402

GENERATOR = "tools/datasheet.py"
KIT = "ihp-sg13g2"
SUPPLIES = {"VDD", "VSS"}

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V"}
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
EDGES = {"rise": "rise", "rising": "rise", "fall": "fall", "falling": "fall"}
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
HEIGHTS = {1: "single", 2: "double", 3: "triple"}

NANOSECONDS = 1e9
PICOFARADS = 1e12
PICOSECONDS_PER_NANOSECOND = 1e3
FEMTOFARADS_PER_PICOFARAD = 1e3
FEMTOJOULES_PER_PICOJOULE = 1e3


class DatasheetError(Exception):
    pass


def display_path(path, pdk_root=None):
    path = Path(path).resolve()
    for base, prefix in ((pdk_root, "$PDK_ROOT/"), (ROOT, "")):
        if base is None:
            continue
        try:
            return prefix + path.relative_to(Path(base).resolve()).as_posix()
        except ValueError:
            pass
    return str(path)


# LIBERTY

@dataclass
class Table:
    name: str
    slews: list
    loads: list
    values: list


@dataclass
class Arcs:
    related: tuple
    when: str
    tables: dict


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    rise_capacitance: float = None
    fall_capacitance: float = None
    timing: list = field(default_factory=list)
    power: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    source: str
    area: float
    leakage: float
    states: list
    pins: dict


@dataclass
class Library:
    source: str
    voltage: float
    temperature: float
    cells: dict


def number(value, where):
    try:
        return float(plain(value))
    except ValueError:
        raise DatasheetError(f"{where} is {plain(value)!r}, not a number")


def optional_number(group, key, where):
    value = group.get(key)
    return None if value is None else number(value, f"{where} {key}")


def read_table(group, templates, where):
    where = f"{where} table {group.group_name}"
    template = templates.get(plain(group.args[0])) if group.args else None
    variables = [plain(template.get(key, "")) if template is not None else "" for key in ("variable_1", "variable_2")]
    if variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES:
        swapped = False
    elif variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
        swapped = True
    else:
        raise DatasheetError(f"{where}: its template does not index input slew and output load")
    index_1, index_2, rows = read_lookup_table(group, where, template)
    if swapped:
        return Table(group.group_name, index_2, index_1, [list(column) for column in zip(*rows)])
    return Table(group.group_name, index_1, index_2, rows)


def read_arcs(group, kinds, templates, pin_where, source):
    related = group.get("related_pin")
    if related is None:
        raise DatasheetError(f"{pin_where} in {source}: {group.group_name} group without related_pin")
    related = tuple(plain(related).split())
    when = group.get("when")
    where = f"{pin_where} from {' '.join(related)} in {source}"
    tables = {}
    for kind in kinds:
        tables_of_kind = group.get_groups(kind)
        if tables_of_kind:
            tables[kind] = read_table(tables_of_kind[0], templates, where)
    return Arcs(related, None if when is None else plain(when), tables)


def read_cell(group, templates, source):
    name = plain(group.args[0])
    where = f"cell {name} in {source}"
    area = group.get("area")
    leakage = group.get("cell_leakage_power")
    if area is None:
        raise DatasheetError(f"{where} has no area")
    if leakage is None:
        raise DatasheetError(f"{where} has no cell_leakage_power")

    # leakage states
    states = []
    for state in group.get_groups("leakage_power"):
        value = state.get("value")
        if value is not None:
            when = state.get("when")
            states.append((number(value, f"{where} leakage_power"), None if when is None else plain(when)))

    # pins
    pins = {}
    for pin_group in group.get_groups("pin"):
        for pin_name in (plain(argument) for argument in pin_group.args):
            pin_where = f"cell {name} pin {pin_name}"
            pin = Pin(pin_name, plain(pin_group.get("direction", "")),
                      *(optional_number(pin_group, key, f"{pin_where} in {source}")
                        for key in ("capacitance", "rise_capacitance", "fall_capacitance")))
            for timing in pin_group.get_groups("timing"):
                pin.timing.append(read_arcs(timing, TIMING_TABLES, templates, pin_where, source))
            for power in pin_group.get_groups("internal_power"):
                if power.get("related_pin") is not None:
                    pin.power.append(read_arcs(power, POWER_TABLES, templates, pin_where, source))
            pins[pin_name] = pin
    return Cell(name, source, number(area, f"{where} area"), number(leakage, f"{where} cell_leakage_power"), states, pins)


def read_library(path, names, source):
    library = read_liberty(path, names, source)
    check_units(library, source, "the datasheet reads", UNITS)
    templates = read_templates(library, TEMPLATE_GROUPS)
    cells = {}
    for group in library.get_groups("cell"):
        cell = read_cell(group, templates, source)
        cells[cell.name] = cell
    conditions = []
    for key in ("nom_voltage", "nom_temperature"):
        if library.get(key) is None:
            raise DatasheetError(f"{source} has no {key}")
        conditions.append(number(library.get(key), f"{source} {key}"))
    return Library(source, *conditions, cells)


def read_libraries(requests):
    # liberty-parser reads one character at a time, so the files are parsed side by side.
    arguments = [(path, names, source) for path, names, source in requests]
    if len(arguments) > 1:
        with ProcessPoolExecutor(min(len(arguments), os.cpu_count() or 1)) as pool:
            return list(pool.map(read_library, *zip(*arguments)))
    return [read_library(*argument) for argument in arguments]


def library_cell(library, name):
    if name not in library.cells:
        raise DatasheetError(f"cell {name} is not in {library.source}")
    return library.cells[name]


# INTERPOLATION

def inside(index, point):
    margin = 1e-9 * max(abs(index[0]), abs(index[-1]))
    return index[0] - margin <= point <= index[-1] + margin


def interpolate(table, slew, load, where):
    for index, point, name, unit in ((table.slews, slew, "input slew", "ns"), (table.loads, load, "load", "pF")):
        if not inside(index, point):
            raise DatasheetError(f"{where} table {table.name}: {name} {point:g} {unit} lies outside "
                                 f"its range {index[0]:g} to {index[-1]:g} {unit}")
    return liberty_file.interpolate(table.slews, table.loads, table.values, slew, load)


# FIGURES

@dataclass
class Arc:
    pin: str
    output: str
    edge: str
    value: float


@dataclass
class Figures:
    area: float
    delay: Arc
    slew: Arc
    capacitance: tuple
    energy: Arc
    leakage: float
    state: tuple = None


def worst(arcs):
    found = None
    for arc in arcs:
        if found is None or arc.value > found.value:
            found = arc
    return found


def chosen(groups):
    # The unconditional group of an input holds its slowest state; without one, every conditional group is a candidate.
    by_pin = {}
    for group in groups:
        for pin in group.related:
            by_pin.setdefault(pin, []).append(group)
    result = []
    for pin, candidates in by_pin.items():
        unconditional = [group for group in candidates if group.when is None]
        result.extend((pin, group) for group in unconditional or candidates)
    return result


def outputs(cell):
    return [pin for pin in cell.pins.values() if pin.direction == "output"]


def table_arcs(cell, groups_of, kinds, point):
    arcs = []
    for output in outputs(cell):
        for pin, group in chosen(groups_of(output)):
            for output_edge, kind in zip(("rise", "fall"), kinds):
                if kind in group.tables:
                    where = f"cell {cell.name} pin {output.name} from {pin} in {cell.source}"
                    value = interpolate(group.tables[kind], *point, where)
                    arcs.append(Arc(pin, output.name, output_edge, value))
    return arcs


def edge_energies(cell, point):
    # Half of an input's rise and fall internal energy, so that no split of a cycle's energy between the edges counts
    arcs = []
    for output in outputs(cell):
        for pin, group in chosen(output.power):
            if all(kind in group.tables for kind in POWER_TABLES):
                where = f"cell {cell.name} pin {output.name} from {pin} in {cell.source}"
                total = sum(interpolate(group.tables[kind], *point, where) for kind in POWER_TABLES)
                arcs.append(Arc(pin, output.name, None, total / 2))
    return arcs


def cell_figures(cell, point, with_state=False):
    delays = table_arcs(cell, lambda pin: pin.timing, ("cell_rise", "cell_fall"), point)
    slews = table_arcs(cell, lambda pin: pin.timing, ("rise_transition", "fall_transition"), point)
    energies = edge_energies(cell, point)
    if not delays or not slews:
        raise DatasheetError(f"cell {cell.name} has no timing tables in {cell.source}")
    if not energies:
        raise DatasheetError(f"cell {cell.name} has no internal_power group with rise_power and fall_power in {cell.source}")
    inputs = [pin for pin in cell.pins.values() if pin.direction == "input" and pin.capacitance is not None]
    if not inputs:
        raise DatasheetError(f"cell {cell.name} has no input pin with a capacitance in {cell.source}")
    largest = max(inputs, key=lambda pin: pin.capacitance)
    state = None
    if with_state and cell.states:
        state = max(cell.states, key=lambda state: state[0])
    return Figures(cell.area, worst(delays), worst(slews), (largest.capacitance, largest.name), worst(energies),
                   cell.leakage, state)


def stage_energy(kit, stage, where):
    where = f"{where} stage {stage['instance']}"
    cell = library_cell(kit, stage["cell"])
    pin = cell.pins.get(stage["to"])
    if pin is None:
        raise DatasheetError(f"{where}: cell {cell.name} has no pin {stage['to']} in {kit.source}")
    kind = {"rise": "rise_power", "fall": "fall_power"}[edge_name(stage["output_edge"], where)]
    point = (stage["input_slew"] * NANOSECONDS, stage["load"] * PICOFARADS)
    values = []
    for related, group in chosen(pin.power):
        if related == stage["from"] and kind in group.tables:
            values.append(interpolate(group.tables[kind], *point, f"cell {cell.name} pin {pin.name} from {related} in {kit.source}"))
    if not values:
        raise DatasheetError(f"{where}: cell {cell.name} has no {kind} from {stage['from']} to {pin.name} in {kit.source}")
    return max(values)


def edge_name(text, where):
    if text not in EDGES:
        raise DatasheetError(f"{where}: output edge {text!r} is neither rise nor fall")
    return EDGES[text]


def composition_arc(data, key, where):
    summary = data[key]
    for arc in data.get("arcs", []):
        if all(arc.get(name) == summary.get(name) for name in ("input", "input_edge", "output_edge")):
            return arc
    raise DatasheetError(f"{where}: the worst {key} arc from {summary.get('input')} is not among its arcs")


def net_capacitance(kit, sinks, where):
    total = 0.0
    for cell_name, pin_name in sinks:
        pin = library_cell(kit, cell_name).pins.get(pin_name)
        if pin is None or pin.capacitance is None:
            raise DatasheetError(f"{where}: cell {cell_name} has no capacitance on pin {pin_name} in {kit.source}")
        total += pin.capacitance
    return total


def composition_energy(composition, data, kit, output, where):
    # Over a cycle of an input the supply charges every inner net on its paths once, which internal energy leaves out
    nets = composition["nets"]
    energies = []
    for pin in dict.fromkeys(arc["input"] for arc in data["arcs"]):
        arcs = [arc for arc in data["arcs"] if arc["input"] == pin]
        edges = sorted(edge_name(arc["input_edge"], where) for arc in arcs)
        if edges != ["fall", "rise"]:
            raise DatasheetError(f"{where}: input {pin} needs one arc of each input edge, not {' and '.join(edges)}")
        stages = [stage for arc in arcs for stage in arc["stages"]]
        if not all(arc["stages"] for arc in arcs):
            raise DatasheetError(f"{where}: an arc of input {pin} has no stages")
        internal = sum(stage_energy(kit, stage, where) for stage in stages)
        inner = sorted({stage["net"] for stage in stages if stage["net"] in nets})
        charge = sum(net_capacitance(kit, nets[net], f"{where} net {net}") for net in inner) * kit.voltage ** 2
        energies.append(Arc(pin, arcs[0].get("output", output), None, (internal + charge) / 2))
    return worst(energies)


def composition_figures(composition, corner, kit, output):
    name = composition["source"]
    where = f"composition {name} at {corner}"
    data = composition["corners"][corner]
    try:
        delay = composition_arc(data, "delay", where)
        slew = composition_arc(data, "slew", where)
        if not delay["stages"]:
            raise DatasheetError(f"{where}: the worst delay arc has no stages")
        figures = Figures(
            composition["area"],
            Arc(delay["input"], delay.get("output", output), edge_name(delay["output_edge"], where), delay["delay"] * NANOSECONDS),
            Arc(slew["input"], slew.get("output", output), edge_name(slew["output_edge"], where), slew["slew"] * NANOSECONDS),
            (data["capacitance"]["value"] * PICOFARADS, data["capacitance"]["pin"]),
            composition_energy(composition, data, kit, output, where),
            0.0,
        )
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{where}: missing or malformed {error}")
    figures.leakage = sum(count * library_cell(kit, cell).leakage for cell, count in sorted(composition["instances"].items()))
    return figures


def composition_cells(composition):
    cells = set(composition["instances"])
    for data in composition["corners"].values():
        for arc in [*data.get("arcs", []), data.get("delay", {})]:
            cells.update(stage.get("cell") for stage in arc.get("stages", []))
    for sinks in composition.get("nets", {}).values():
        cells.update(sink[0] for sink in sinks)
    cells.discard(None)
    if "at_drive" in composition:
        cells |= composition_cells(composition["at_drive"])
    return cells


# INPUTS

@dataclass
class Description:
    name: str
    source: str
    height: int
    pins: list
    function: dict


@dataclass
class Comparison:
    source: str
    slew: float
    load: float
    corners: dict
    nearest: dict


def read_toml(path, what):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{what} {display_path(path)} does not exist")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {what} {display_path(path)}: {error}")


def read_description(folder, name):
    path = Path(folder) / f"{name}.toml"
    data = read_toml(path, "cell description")
    source = display_path(path)
    function = data.get("function")
    if not isinstance(function, dict) or not function:
        raise DatasheetError(f"{source} has no [function] table")
    pins = data.get("pins")
    if not isinstance(pins, list):
        raise DatasheetError(f"{source} has no pins list")
    return Description(name, source, data.get("height", 1), pins, function)


def read_comparison(path):
    data = read_toml(path, "comparison settings")
    source = display_path(path)
    try:
        point = data["point"]
        slew, load = float(point["slew"]), float(point["load"])
        corners = {corner: settings["kit"] for corner, settings in data["corners"].items()}
        nearest = dict(data["nearest"])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{source}: [point] slew and load, [corners.NAME] kit and [nearest] are needed ({error})")
    return Comparison(source, slew, load, corners, nearest)


COMPOSITION_KEYS = ("cell", "instances", "area", "nets", "corners")
CORNER_KEYS = ("capacitance", "delay", "slew")


def read_composition(folder, name, corners):
    path = Path(folder) / f"{name}.json"
    source = display_path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise DatasheetError(f"composition {source} does not exist; make compositions writes it")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read composition {source}: {error}")
    missing = [key for key in COMPOSITION_KEYS if key not in data]
    if missing:
        raise DatasheetError(f"composition {source} has no {', '.join(missing)}")
    if data["cell"] != name:
        raise DatasheetError(f"composition {source} is of cell {data['cell']}, not {name}")
    check_composition(data, corners, source)
    if "at_drive" in data:
        driven = data["at_drive"]
        missing = [key for key in (*COMPOSITION_KEYS, "drive", "swap") if key not in driven]
        if missing:
            raise DatasheetError(f"composition {source} at its cell's drive has no {', '.join(missing)}")
        check_composition(driven, corners, f"{source} at drive {driven['drive']}")
        driven["source"] = source
    data["source"] = source
    return data


def check_composition(data, corners, source):
    for corner in corners:
        if corner not in data["corners"]:
            raise DatasheetError(f"composition {source} has no corner {corner}")
        missing = [key for key in CORNER_KEYS if key not in data["corners"][corner]]
        if missing:
            raise DatasheetError(f"composition {source} corner {corner} has no {', '.join(missing)}")


def check_pins(description, cell):
    for pin in description.pins:
        if pin not in SUPPLIES and pin not in cell.pins:
            raise DatasheetError(f"pin {pin} of {description.name} named in {description.source} is not in {cell.source}")
    for output in description.function:
        if output not in cell.pins or cell.pins[output].direction != "output":
            raise DatasheetError(f"output {output} of {description.name} named in {description.source} "
                                 f"is not an output pin in {cell.source}")


def layer_properties(kit_root):
    folder = Path(kit_root) / "libs.tech" / "klayout" / "tech"
    found = sorted(folder.glob("*.lyp"))
    if len(found) != 1:
        raise DatasheetError(f"expected one layer properties file in {folder}, found {len(found)}")
    return found[0]


# PAGES

def fixed(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def arc_text(arc, value):
    if arc.edge is None:
        return f"{value} ({arc.pin} to {arc.output})"
    return f"{value} ({arc.pin} to {arc.output} {EDGE_WORDS[arc.edge]})"


def literal(text):
    return f"``{text}``"


def simple_table(header, rows, spans=None):
    columns = len(header)
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(columns)]
    for text, first, count in spans or []:
        needed = len(text) - (sum(widths[first:first + count]) + 2 * (count - 1))
        if needed > 0:
            widths[first + count - 1] += needed

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    if spans:
        texts, underline = [], []
        column = 0
        for text, first, count in spans:
            for gap in range(column, first):
                texts.append(" " * widths[gap])
                underline.append("-" * widths[gap])
            span_width = sum(widths[first:first + count]) + 2 * (count - 1)
            texts.append(text.ljust(span_width))
            underline.append("-" * span_width)
            column = first + count
        for gap in range(column, columns):
            underline.append("-" * widths[gap])
        lines += ["  ".join(texts).rstrip(), "  ".join(underline)]
    lines += [line(header), rule]
    lines += [line(row) for row in rows]
    lines.append(rule)
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


NUMBER_WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}


def count_words(instances):
    parts = [f"{NUMBER_WORDS.get(count, count)} {cell}" for cell, count in sorted(instances.items())]
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def function_sentence(description):
    height = HEIGHTS.get(description.height, f"{description.height}-row")
    equations = [literal(f"{output} = {expression}") for output, expression in description.function.items()]
    if len(equations) == 1:
        return f"{description.name} is a {height}-height cell with the function {equations[0]}."
    return f"{description.name} is a {height}-height cell with the functions {', '.join(equations[:-1])} and {equations[-1]}."


def pin_table(description, cells, corners):
    header = ["Pin", "Direction"]
    spans = [("Corner", 0, 1)]
    for position, corner in enumerate(corners):
        header += ["Capacitance (fF)", "Rise (fF)", "Fall (fF)"]
        spans.append((corner, 2 + 3 * position, 3))
    rows = []
    for name in description.pins:
        if name in SUPPLIES:
            continue
        row = [name, cells[corners[0]].pins[name].direction]
        for corner in corners:
            pin = cells[corner].pins[name]
            for value in (pin.capacitance, pin.rise_capacitance, pin.fall_capacitance):
                row.append("" if value is None else fixed(value * FEMTOFARADS_PER_PICOFARAD, 3))
        rows.append(row)
    return simple_table(header, rows, spans)


def comparison_table(name, nearest, figures, least_area=False):
    header = ["Figure", name, nearest, "Kit composition"] + (["Least-area composition"] if least_area else [])
    rows = [
        ["Area (um2)"] + [fixed(item.area, 2) for item in figures],
        ["Worst delay (ps)"] + [arc_text(item.delay, fixed(item.delay.value * PICOSECONDS_PER_NANOSECOND, 1)) for item in figures],
        ["Worst Liberty output slew (ps)"] + [arc_text(item.slew, fixed(item.slew.value * PICOSECONDS_PER_NANOSECOND, 1)) for item in figures],
        ["Largest input capacitance (fF)"]
        + [f"{fixed(item.capacitance[0] * FEMTOFARADS_PER_PICOFARAD, 3)} ({item.capacitance[1]})" for item in figures],
        ["Switching energy (fJ)"] + [arc_text(item.energy, fixed(item.energy.value * FEMTOJOULES_PER_PICOJOULE, 2)) for item in figures],
        ["Leakage (pW)"] + [fixed(item.leakage, 1) for item in figures],
    ]
    state = figures[0].state
    if state is not None:
        rows.append(["Leakage of the worst state (pW)", f"{fixed(state[0], 1)} ({literal(state[1] or 'any state')})"]
                    + [""] * (len(figures) - 1))
    return simple_table(header, rows)


def composition_text(name, composition):
    main = composition.get("at_drive")
    if main is None:
        return f"The composition holds {count_words(composition['instances'])}, as Yosys and ABC map the function for least area."
    swap = main["swap"]
    return (f"The composition holds {count_words(main['instances'])}. {name} has drive {main['drive']}, "
            f"so its composition ends in {swap['to']}, the kit's cell of the same drive, where the composition "
            f"of least area that Yosys and ABC map ends in {swap['from']}. "
            f"The last column gives that composition of {count_words(composition['instances'])}.")


def page(description, sources, ours, kit, composition, comparison, point):
    name = description.name
    nearest = comparison.nearest[name]
    corners = list(comparison.corners)
    lines = [f".. Generated by {GENERATOR} from {', '.join(sources[:-1])} and {sources[-1]}; do not edit.", ""]
    lines += heading(name, "=")
    lines += [function_sentence(description), ""]
    lines += [f".. image:: {name}.png", f"   :alt: Layout of {name}", ""]

    # pins
    lines += heading("Pins", "-")
    lines += ["The table gives the pin capacitance and its rise and fall values from our Liberty at each corner. "
              "The supply pins VDD and VSS are left out.", ""]
    lines += pin_table(description, {corner: library_cell(ours[corner], name) for corner in corners}, corners) + [""]

    # comparison
    lines += heading("Comparison with the kit", "-")
    lines += [
        f"Each table sets {name} beside the nearest kit cell {nearest} and beside a composition of kit cells with the same function. "
        f"{composition_text(name, composition)} "
        f"Delays, slews and energies are read at an input slew of {fixed(comparison.slew * 1e12, 1)} ps "
        f"and a load of {fixed(comparison.load * 1e15, 1)} fF.",
        "",
        f"Every timing arc of the output is interpolated bilinearly in the Liberty tables of {name} and {nearest}, "
        "and the worst arc is given with its input pin and output edge. "
        "Where an input has an unconditional timing group it is used, since it holds the slowest state. "
        "Its slew is that of the same state, and another side state can give a slower output edge. "
        "Where an input has only conditional groups, the worst of them is used.",
        "",
        "The switching energy is the energy of one output edge, taken as half of what one rise and one fall of an input "
        "draw from the supply, less the energy that charges the load, and given for the input where it is largest. "
        "Characterisers split a cycle's energy between the two edges in their own ways, and the sum over the cycle "
        f"does not depend on the split. For {name} and {nearest} it is half the sum of the input's rise and fall "
        "internal energy. For a composition it is half the sum of the internal energies of its cells along the paths "
        "of both input edges, each read at the input slew, load and output edge of its stage, and of C V\\ :sup:`2` "
        "for every net between two of its cells on those paths. Internal energy leaves out the energy that charges "
        "a cell's load, and the supply charges each such net once in a cycle. C is the sum of the kit Liberty's "
        "capacitance of the pins on the net, and V the supply of the kit's Liberty.",
        "",
        f"Leakage is the cell_leakage_power of {name} and {nearest} "
        "and the sum of cell_leakage_power over the instances of the composition. "
        f"The last row gives the leakiest input state of {name}.",
        "",
    ]
    output = next(iter(description.function))
    main = composition.get("at_drive", composition)
    for corner in corners:
        lines += heading(corner, "~")
        lines += [f"Our Liberty of this corner is at {fixed(ours[corner].voltage, 2)} V and {ours[corner].temperature:g} C, "
                  f"and the kit's at {fixed(kit[corner].voltage, 2)} V and {kit[corner].temperature:g} C.", ""]
        figures = [
            cell_figures(library_cell(ours[corner], name), point, with_state=True),
            cell_figures(library_cell(kit[corner], nearest), point),
            composition_figures(main, corner, kit[corner], output),
        ]
        if main is not composition:
            figures.append(composition_figures(composition, corner, kit[corner], output))
        lines += comparison_table(name, nearest, figures, main is not composition) + [""]

    # sources
    lines += heading("Sources", "-")
    rows = [
        [f"{name} figures", " and ".join(literal(ours[corner].source) for corner in corners)],
        [f"{nearest} and composition energy and leakage", " and ".join(literal(kit[corner].source) for corner in corners)],
        ["Composition area, delay, slew and capacitance", f"OpenSTA on the Yosys and ABC mapping in {literal(composition['source'])}"],
        ["Comparison point and nearest cell", literal(comparison.source)],
        ["Function and height", literal(description.source)],
        ["Layout picture", f"KLayout drawing of {literal(sources[-2])} with {literal(sources[-1])}"],
    ]
    lines += simple_table(["Figure", "Source"], rows)
    return "\n".join(lines) + "\n"


# PICTURES

PICTURE_WIDTH = 800

# Activ, GatPoly, Cont, Metal1, its text and NWell
PICTURE_LAYERS = {(1, 0), (5, 0), (6, 0), (8, 0), (8, 25), (31, 0)}


def render(gds, properties, png, shown=PICTURE_LAYERS):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), str(properties), False)
    view.max_hier()

    # The kit's layer file shows every layer of the cell, and the implants and boundary hide the devices
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if not node.has_children():
            node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()
    box = view.active_cellview().cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise DatasheetError(f"{display_path(gds)} draws nothing")
    margin = 0.03 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, round(PICTURE_WIDTH * box.height() / box.width()))
    view.save_image_with_options(str(png), PICTURE_WIDTH, height, 0, 0, 0, box, False)


# COMMAND LINE

def build(args):
    comparison = read_comparison(args.comparison)
    corners = list(comparison.corners)
    pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DatasheetError("PDK_ROOT is not set and --pdk-root is not given")
    kit_root = Path(pdk_root) / KIT

    # descriptions, compositions and layouts
    descriptions = {name: read_description(args.descriptions, name) for name in args.cells}
    for name in args.cells:
        if name not in comparison.nearest:
            raise DatasheetError(f"{comparison.source} names no nearest kit cell for {name}")
    compositions = {name: read_composition(args.compositions, name, corners) for name in args.cells}
    for composition in compositions.values():
        for corner in corners:
            used = composition["corners"][corner].get("liberty")
            if used is not None and Path(used).name != Path(comparison.corners[corner]).name:
                raise DatasheetError(f"composition {composition['source']} at {corner} was timed with {used}, "
                                     f"not with the kit Liberty {comparison.corners[corner]} of {comparison.source}")
    gds = {name: Path(args.gds) / f"{name}.gds" for name in args.cells}
    for name, path in gds.items():
        if not path.is_file():
            raise DatasheetError(f"layout {display_path(path)} of {name} does not exist")
    properties = layer_properties(kit_root)

    # Liberty files
    kit_names = set(comparison.nearest[name] for name in args.cells)
    for composition in compositions.values():
        kit_names.update(composition_cells(composition))
    requests = []
    for corner in corners:
        path = Path(args.liberty) / f"ibcells_{corner}.lib"
        requests.append((path, set(args.cells), display_path(path)))
    for corner in corners:
        path = kit_root / comparison.corners[corner]
        requests.append((path, kit_names, display_path(path, pdk_root)))
    libraries = read_libraries(requests)
    ours = dict(zip(corners, libraries[:len(corners)]))
    kit = dict(zip(corners, libraries[len(corners):]))

    # pages
    point = (comparison.slew * NANOSECONDS, comparison.load * PICOFARADS)
    pages = {}
    for name in args.cells:
        description = descriptions[name]
        for corner in corners:
            check_pins(description, library_cell(ours[corner], name))
            library_cell(kit[corner], comparison.nearest[name])
        sources = [description.source, comparison.source]
        sources += [ours[corner].source for corner in corners]
        sources += [kit[corner].source for corner in corners]
        sources += [compositions[name]["source"], display_path(gds[name]), display_path(properties, pdk_root)]
        pages[name] = page(description, sources, ours, kit, compositions[name], comparison, point)
    return pages, gds, properties


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Write the datasheet page and layout picture of each cell.")
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell name")
    parser.add_argument("--compositions", required=True, metavar="DIR", help="folder of the kit compositions NAME.json")
    parser.add_argument("--gds", required=True, metavar="DIR", help="folder of the layouts NAME.gds")
    parser.add_argument("--output", required=True, metavar="DIR", help="folder for NAME.rst and NAME.png")
    parser.add_argument("--descriptions", default=ROOT / "cells", metavar="DIR", help="folder of the cell descriptions NAME.toml")
    parser.add_argument("--liberty", default=ROOT / "lib", metavar="DIR", help="folder of our Liberty files ibcells_CORNER.lib")
    parser.add_argument("--comparison", default=ROOT / "benches" / "comparison.toml", metavar="FILE",
                        help="comparison point, kit Liberty and nearest cells")
    parser.add_argument("--pdk-root", metavar="DIR", help="folder holding the ihp-sg13g2 kit; PDK_ROOT by default")
    args = parser.parse_args(argv)

    try:
        pages, gds, properties = build(args)
        output = Path(args.output)
        output.mkdir(parents=True, exist_ok=True)
        for name, text in pages.items():
            render(gds[name], properties, output / f"{name}.png")
            (output / f"{name}.rst").write_text(text, encoding="utf-8")
    except (DatasheetError, LibertyFileError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 2
    for name in pages:
        print(f"{display_path(Path(args.output) / name)}.rst: written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
