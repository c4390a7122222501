from liberty.types import Attribute, EscapedString, Group

from ibchar.function import all_states, when

UNITS = [
    ("delay_model", "table_lookup"),
    ("capacitive_load_unit", [1, "pf"]),
    ("current_unit", EscapedString("1uA")),
    ("leakage_power_unit", EscapedString("1pW")),
    ("pulling_resistance_unit", EscapedString("1kohm")),
    ("time_unit", EscapedString("1ns")),
    ("voltage_unit", EscapedString("1V")),
]


def number(value):
    return float(f"{value:.6g}")


def row(values):
    return EscapedString(", ".join(f"{value:.6g}" for value in values))


def template_name(kind, grid):
    return f"{kind}_{grid.name}"


def templates(grids):
    groups = []
    for grid in sorted(grids, key=lambda grid: -grid.size):
        for kind, group in (("TIMING_DELAY", "lu_table_template"), ("POWER", "power_lut_template")):
            variable = "input_net_transition" if kind == "TIMING_DELAY" else "input_transition_time"
            groups.append(Group(group, [template_name(kind, grid)], [
                Attribute("variable_1", variable),
                Attribute("variable_2", "total_output_net_capacitance"),
                Attribute("index_1", [row(grid.slews)]),
                Attribute("index_2", [row(grid.loads)]),
            ]))
    return groups


def table(kind, table_kind, grid, values):
    size = len(grid.loads)
    rows = [row(values[start:start + size]) for start in range(0, len(values), size)]
    return Group(kind, [template_name(table_kind, grid)], [
        Attribute("index_1", [row(grid.slews)]),
        Attribute("index_2", [row(grid.loads)]),
        Attribute("values", rows),
    ])


def timing_group(arc, state_of, grid, condition=None):
    rise, fall = state_of["rise"], state_of["fall"]
    attributes = [
        Attribute("related_pin", EscapedString(arc.pin)),
        Attribute("timing_sense", arc.sense),
        Attribute("timing_type", "combinational"),
    ]
    if condition:
        attributes.append(Attribute("when", EscapedString(condition)))
    results_rise = arc.tables[(rise, grid.size)]
    results_fall = arc.tables[(fall, grid.size)]
    return Group("timing", [], attributes, [
        table("cell_rise", "TIMING_DELAY", grid, [result.delay["rise"] for result in results_rise]),
        table("rise_transition", "TIMING_DELAY", grid, [result.slew["rise"] for result in results_rise]),
        table("cell_fall", "TIMING_DELAY", grid, [result.delay["fall"] for result in results_fall]),
        table("fall_transition", "TIMING_DELAY", grid, [result.slew["fall"] for result in results_fall]),
    ])


def power_group(arc, grid):
    results_rise = arc.tables[(arc.slowest["rise"], grid.size)]
    results_fall = arc.tables[(arc.slowest["fall"], grid.size)]
    return Group("internal_power", [], [Attribute("related_pin", EscapedString(arc.pin))], [
        table("rise_power", "POWER", grid, [result.energy["rise"] for result in results_rise]),
        table("fall_power", "POWER", grid, [result.energy["fall"] for result in results_fall]),
    ])


def cell_group(result, grid, fast_grid):
    cell = result.cell
    states = all_states(cell.inputs)
    leakage = [Group("leakage_power", [], [Attribute("value", number(power)), Attribute("when", EscapedString(when(state)))])
               for state, power in zip(states, result.leakage)]

    timings = []
    powers = []
    for arc in result.arcs:
        timings.append(timing_group(arc, arc.slowest, grid))
        for index in sorted(set(arc.fastest.values())):
            side = arc.states[index]
            timings.append(timing_group(arc, {"rise": index, "fall": index}, fast_grid, when(side)))
        powers.append(power_group(arc, grid))

    output = Group("pin", [cell.output], [
        Attribute("direction", EscapedString("output")),
        Attribute("function", EscapedString(cell.function)),
        Attribute("max_capacitance", number(grid.loads[-1])),
    ], timings + powers)

    inputs = []
    for pin in cell.inputs:
        capacitance = result.capacitance[pin]
        inputs.append(Group("pin", [pin], [
            Attribute("direction", EscapedString("input")),
            Attribute("max_transition", number(grid.slews[-1])),
            Attribute("capacitance", number((capacitance["rise"] + capacitance["fall"]) / 2)),
            Attribute("rise_capacitance", number(capacitance["rise"])),
            Attribute("fall_capacitance", number(capacitance["fall"])),
        ]))

    return Group("cell", [cell.name], [
        Attribute("area", number(result.area)),
        Attribute("cell_leakage_power", number(sum(result.leakage) / len(result.leakage))),
    ], leakage + [output] + inputs)


def library(name, corner, conventions, grid, fast_grid, results, comment):
    attributes = [Attribute("comment", EscapedString(comment))] + [Attribute(key, value) for key, value in UNITS]
    attributes += [
        Attribute("default_cell_leakage_power", 0),
        Attribute("default_max_transition", number(grid.slews[-1])),
    ]
    attributes += [Attribute(key, number(value)) for key, value in conventions.thresholds.items()]
    attributes += [
        Attribute("nom_process", 1),
        Attribute("nom_temperature", number(corner.temp)),
        Attribute("nom_voltage", number(corner.vdd)),
        Attribute("default_operating_conditions", name),
    ]
    conditions = Group("operating_conditions", [name], [
        Attribute("process", 1),
        Attribute("temperature", number(corner.temp)),
        Attribute("voltage", number(corner.vdd)),
    ])
    grids = {grid.size: grid, fast_grid.size: fast_grid}.values()
    cells = [cell_group(result, grid, fast_grid) for result in results]
    return Group("library", [name], attributes, [conditions] + templates(grids) + cells)


def write(path, group):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(str(group) + "\n")
