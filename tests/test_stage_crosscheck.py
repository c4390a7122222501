import os
import re
from pathlib import Path

import pytest

from tools import stage_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stage_study"


StudyError = stage_study.StudyError

CELL = "sg13g2_nand4_1"
CORNER = "tt"
LOW = 0.75
HIGH = 1.33

LIBERTY_TOKEN = re.compile(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+')
SEPARATORS = set("{}();:,")
TIME_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
TRANSITION = "input_net_transition"
LOAD = "total_output_net_capacitance"


# LIBERTY READER

def new_group(kind, arguments):
    return {"kind": kind, "arguments": arguments, "attributes": {}, "groups": []}


def parse_liberty(text, source="Liberty"):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\\\r?\n", " ", text)
    tokens = [token.strip('"') if token.startswith('"') else token for token in LIBERTY_TOKEN.findall(text)]
    root = new_group("", [])
    stack = [root]
    position = 0
    while position < len(tokens):
        name = tokens[position]
        if name == "}":
            if len(stack) == 1:
                raise StudyError(f"{source}: closing brace without a group")
            stack.pop()
            position += 1
            continue
        following = tokens[position + 1] if position + 1 < len(tokens) else None

        # simple attribute
        if following == ":":
            try:
                end = tokens.index(";", position + 2)
            except ValueError:
                raise StudyError(f"{source}: attribute {name} has no ';'")
            value = tokens[position + 2:end]
            if len(value) != 1:
                raise StudyError(f"{source}: garbled attribute {name}: {' '.join(value)!r}")
            stack[-1]["attributes"][name] = value[0]
            position = end + 1
            continue

        # group or complex attribute
        if following != "(" or name in SEPARATORS:
            raise StudyError(f"{source}: unexpected {name!r} in {stack[-1]['kind'] or 'the file'}")
        try:
            end = tokens.index(")", position + 2)
        except ValueError:
            raise StudyError(f"{source}: {name} has no ')'")
        arguments = [token for token in tokens[position + 2:end] if token != ","]
        after = tokens[end + 1] if end + 1 < len(tokens) else None
        if after == "{":
            group = new_group(name, arguments)
            stack[-1]["groups"].append(group)
            stack.append(group)
        elif after == ";":
            stack[-1]["attributes"][name] = arguments
        else:
            raise StudyError(f"{source}: {name} (...) is followed by {after!r}")
        position = end + 2

    if len(stack) > 1:
        raise StudyError(f"{source}: file ends inside {stack[-1]['kind']} ({' '.join(stack[-1]['arguments'])})")
    libraries = [group for group in root["groups"] if group["kind"] == "library"]
    if len(libraries) != 1:
        raise StudyError(f"{source}: expected one library group, found {len(libraries)}")
    return libraries[0]


def subgroups(group, kind, argument=None):
    return [
        entry for entry in group["groups"]
        if entry["kind"] == kind and (argument is None or entry["arguments"][:1] == [argument])
    ]


def subgroup(group, kind, argument, source):
    found = subgroups(group, kind, argument)
    if len(found) != 1:
        raise StudyError(f"{source}: {len(found)} groups {kind} ({argument}) in {group['kind']}, expected one")
    return found[0]


def attribute(group, name, source):
    if name not in group["attributes"]:
        raise StudyError(f"{source}: {group['kind']} ({' '.join(group['arguments'])}) has no {name}")
    return group["attributes"][name]


def number(group, name, source):
    value = attribute(group, name, source)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise StudyError(f"{source}: {name} is not a number: {value!r}")


def numbers(text, name, source):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError:
        raise StudyError(f"{source}: {name} is not a list of numbers: {text!r}")


def units(library, source):
    time_unit = attribute(library, "time_unit", source)
    if time_unit not in TIME_UNITS:
        raise StudyError(f"{source}: unknown time_unit {time_unit!r}")
    load_unit = attribute(library, "capacitive_load_unit", source)
    if len(load_unit) != 2 or load_unit[1].lower() not in CAPACITANCE_UNITS:
        raise StudyError(f"{source}: unknown capacitive_load_unit {load_unit!r}")
    return TIME_UNITS[time_unit], float(load_unit[0]) * CAPACITANCE_UNITS[load_unit[1].lower()]


def table(library, timing, kind, source):
    group = subgroup(timing, kind, None, source)
    name = group["arguments"][0] if group["arguments"] else ""
    template = subgroup(library, "lu_table_template", name, source)
    variables = [attribute(template, "variable_1", source), attribute(template, "variable_2", source)]
    if sorted(variables) != sorted([TRANSITION, LOAD]):
        raise StudyError(f"{source}: template {name} indexes {' and '.join(variables)}")

    indexes = []
    for key in ("index_1", "index_2"):
        entry = group["attributes"].get(key) or attribute(template, key, source)
        indexes.append(numbers(entry[0], f"{kind} {key}", source))
    rows = [numbers(row, f"{kind} values", source) for row in attribute(group, "values", source)]
    if len(rows) != len(indexes[0]) or any(len(row) != len(indexes[1]) for row in rows):
        raise StudyError(
            f"{source}: {kind} values are not {len(indexes[0])} rows of {len(indexes[1])} numbers"
        )
    if variables[0] == LOAD:
        rows = [list(column) for column in zip(*rows)]
        indexes.reverse()
    return indexes[0], indexes[1], rows


def segment(index, value, name):
    # Unit conversion leaves rounding errors, so a value within 1e-9 of the span of an end counts as on it
    margin = 1e-9 * (index[-1] - index[0])
    if not index[0] - margin <= value <= index[-1] + margin:
        raise StudyError(f"{name} {value:.4g} is outside the table ({index[0]:.4g} to {index[-1]:.4g})")
    value = min(max(value, index[0]), index[-1])
    for number_below in range(len(index) - 1):
        if value <= index[number_below + 1]:
            below = number_below
            break
    fraction = (value - index[below]) / (index[below + 1] - index[below])
    return below, fraction


def interpolate(transitions, loads, rows, transition, load):
    row, row_fraction = segment(transitions, transition, "input transition")
    column, column_fraction = segment(loads, load, "load")

    def along_load(values):
        return values[column] + column_fraction * (values[column + 1] - values[column])

    lower = along_load(rows[row])
    upper = along_load(rows[row + 1])
    return lower + row_fraction * (upper - lower)


def liberty_figures(library, cell, pin, output, ramp, load, source="Liberty"):
    time_unit, load_unit = units(library, source)

    # The bench measures delays from 50 % of the input to 50 % of the output
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall"):
        if number(library, key, source) != 50:
            raise StudyError(f"{source}: {key} is not 50, so delays do not match the bench")

    # A linear ramp from 0 to 100 % passes between the slew thresholds in their share of its time
    derate = float(library["attributes"].get("slew_derate_from_library", 1))
    transitions = {}
    for edge in ("rise", "fall"):
        lower = number(library, f"slew_lower_threshold_pct_{edge}", source)
        upper = number(library, f"slew_upper_threshold_pct_{edge}", source)
        transitions[edge] = (upper - lower) / 100 * ramp / derate

    cell_group = subgroup(library, "cell", cell, source)
    input_pin = subgroup(cell_group, "pin", pin, source)
    output_pin = subgroup(cell_group, "pin", output, source)
    arcs = [entry for entry in subgroups(output_pin, "timing") if entry["attributes"].get("related_pin") == pin]
    if len(arcs) != 1:
        raise StudyError(f"{source}: {cell} has {len(arcs)} timing arcs from {pin} to {output}, expected one")
    timing = arcs[0]
    sense = attribute(timing, "timing_sense", source)
    if sense not in ("negative_unate", "positive_unate"):
        raise StudyError(f"{source}: arc {pin} to {output} of {cell} is {sense}")

    figures = {"capacitance": number(input_pin, "capacitance", source) * load_unit}
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        input_edge = other if sense == "negative_unate" else edge
        transition = transitions[input_edge]
        delay = interpolate(*table(library, timing, f"cell_{edge}", source), transition / time_unit, load / load_unit)
        figures[edge] = delay * time_unit
        figures[f"transition_{edge}"] = transition
    return figures


# COMPARISON

def compare(name, bench, liberty, low=LOW, high=HIGH):
    if bench <= 0 or liberty <= 0:
        raise StudyError(f"{name}: values must be positive (bench {bench:.4g}, Liberty {liberty:.4g})")
    ratio = bench / liberty
    if not low <= ratio <= high:
        raise StudyError(
            f"{name}: bench {bench:.4g} is {ratio:.3f} times the Liberty's {liberty:.4g}, outside {low} to {high}"
        )
    return ratio


def compare_delays(bench_rise, bench_fall, liberty_rise, liberty_fall):
    compare("rise", bench_rise, liberty_rise)
    compare("fall", bench_fall, liberty_fall)
    if liberty_rise == liberty_fall:
        raise StudyError("the Liberty's rise and fall are equal, so a swapped edge would pass")
    if (bench_rise > bench_fall) != (liberty_rise > liberty_fall):
        raise StudyError(
            f"rise and fall in the wrong order (bench rise {bench_rise:.4g}, fall {bench_fall:.4g}, "
            f"Liberty rise {liberty_rise:.4g}, fall {liberty_fall:.4g})"
        )


# READER TESTS

@pytest.fixture
def case_text():
    return (CASES / "crosscheck.lib").read_text()


def case_figures(text, pin="A", ramp=50e-12, load=6e-15, cell="case_nand2"):
    return liberty_figures(parse_liberty(text), cell, pin, "Y", ramp, load)


def test_reader_takes_the_slew_thresholds_of_the_input_edge(case_text):
    # The input falls for the output rise, so its transition runs from 30 to 70 % of the 50 ps ramp
    figures = case_figures(case_text)
    assert figures["transition_rise"] == pytest.approx(20e-12)
    assert figures["transition_fall"] == pytest.approx(40e-12)
    assert figures["rise"] == pytest.approx(0.225e-9)
    assert figures["fall"] == pytest.approx(0.2875e-9)
    assert figures["capacitance"] == pytest.approx(2e-15)


def test_reader_follows_a_template_with_load_first(case_text):
    figures = case_figures(case_text, "B")
    assert figures["rise"] == pytest.approx(0.225e-9)
    assert figures["capacitance"] == pytest.approx(2.5e-15)


def test_reader_at_table_corners(case_text):
    # The falling input spends 40 % of the ramp between its thresholds and the rising input 80 %
    lowest = case_figures(case_text, ramp=25e-12, load=1e-15)
    assert lowest["rise"] == pytest.approx(0.10e-9)
    assert lowest["fall"] == pytest.approx(0.10e-9)
    highest = case_figures(case_text, ramp=62.5e-12, load=11e-15)
    assert highest["fall"] == pytest.approx(0.45e-9)
    assert highest["rise"] == pytest.approx(0.35e-9)


def test_transition_past_the_table_fails(case_text):
    with pytest.raises(StudyError, match="input transition 0.05001 is outside the table"):
        case_figures(case_text, ramp=62.5125e-12)


def test_load_past_the_table_fails(case_text):
    with pytest.raises(StudyError, match="load 0.0111 is outside the table"):
        case_figures(case_text, load=11.1e-15)


def test_missing_cell_fails(case_text):
    with pytest.raises(StudyError, match=r"0 groups cell \(case_nor2\)"):
        case_figures(case_text, cell="case_nor2")


def test_missing_arc_fails(case_text):
    text = case_text.replace('related_pin : "B"', 'related_pin : "A"')
    with pytest.raises(StudyError, match="0 timing arcs from B to Y"):
        case_figures(text, "B")
    with pytest.raises(StudyError, match="2 timing arcs from A to Y"):
        case_figures(text, "A")


# ONE GARBLED LINE
@pytest.mark.parametrize("good, bad, message", [
    ("  slew_upper_threshold_pct_rise : 90;\n", "", "has no slew_upper_threshold_pct_rise"),
    ("output_threshold_pct_fall : 50", "output_threshold_pct_fall : 40", "output_threshold_pct_fall is not 50"),
    ('"1ns"', '"1fortnight"', "unknown time_unit '1fortnight'"),
    ('"0.30, 0.60"', '"0.30"', "cell_rise values are not 2 rows of 2 numbers"),
    ("capacitance : 0.002;", "capacitance : 0.0o2;", "capacitance is not a number: '0.0o2'"),
])
def test_garbled_line_fails(case_text, good, bad, message):
    assert good in case_text
    with pytest.raises(StudyError, match=message):
        case_figures(case_text.replace(good, bad))


def test_truncated_file_fails(case_text):
    text = case_text[: case_text.index("cell_fall")]
    with pytest.raises(StudyError, match="file ends inside timing"):
        parse_liberty(text)


def test_attribute_without_semicolon_fails(case_text):
    text = case_text.replace("area : 5.4432;", "area : 5.4432")
    with pytest.raises(StudyError, match="garbled attribute area"):
        parse_liberty(text)


# COMPARISON TESTS

def test_band_edges_pass():
    assert compare("rise", 133e-12, 100e-12) == pytest.approx(1.33)
    assert compare("rise", 75e-12, 100e-12) == pytest.approx(0.75)


def test_just_past_band_edges_fails():
    with pytest.raises(StudyError, match="1.340 times"):
        compare("rise", 134e-12, 100e-12)
    with pytest.raises(StudyError, match="0.740 times"):
        compare("rise", 74e-12, 100e-12)


def test_doubled_and_halved_values_fail():
    with pytest.raises(StudyError, match="rise: .* 2.000 times"):
        compare_delays(112e-12, 140e-12, 56e-12, 130e-12)
    with pytest.raises(StudyError, match="fall: .* 2.000 times"):
        compare_delays(56e-12, 260e-12, 56e-12, 130e-12)
    with pytest.raises(StudyError, match="capacitance: .* 0.500 times"):
        compare("capacitance", 1.5e-15, 3e-15)
    with pytest.raises(StudyError, match="capacitance: .* 2.000 times"):
        compare("capacitance", 6e-15, 3e-15)


def test_swapped_edges_fail_in_both_orders():
    with pytest.raises(StudyError, match="rise: "):
        compare_delays(130e-12, 56e-12, 56e-12, 130e-12)
    with pytest.raises(StudyError, match="rise: "):
        compare_delays(56e-12, 130e-12, 130e-12, 56e-12)


def test_swapped_edges_within_band_fail_on_order():
    with pytest.raises(StudyError, match="wrong order"):
        compare_delays(110e-12, 100e-12, 100e-12, 110e-12)
    with pytest.raises(StudyError, match="wrong order"):
        compare_delays(100e-12, 110e-12, 110e-12, 100e-12)
    compare_delays(100e-12, 110e-12, 100e-12, 110e-12)
    compare_delays(110e-12, 100e-12, 110e-12, 100e-12)


def test_equal_liberty_edges_fail():
    with pytest.raises(StudyError, match="rise and fall are equal"):
        compare_delays(100e-12, 110e-12, 100e-12, 100e-12)


def test_non_positive_value_fails():
    with pytest.raises(StudyError, match="values must be positive"):
        compare("capacitance", -3e-15, 3e-15)


# BENCH AGAINST THE KIT'S LIBERTY

@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
def test_bench_matches_the_kit_liberty():
    setup = stage_study.load_setup()
    kit = stage_study.kit_root()
    corner = setup["corners"][CORNER]
    conditions = setup["conditions"]
    arcs = setup["configurations"][CELL]["arcs"]

    # run_deck names its folder relative to the repository, so the deck goes under build/
    folder = stage_study.BUILD / "crosscheck" / CELL
    stage_study.Bench(setup, kit).deck(CELL, CORNER, folder)
    bench = stage_study.run_deck(folder, arcs, corner["supply"])
    pin = bench["capacitance_input"]
    assert bench["rise_input"] == bench["fall_input"] == pin

    # The bench runs at 27 C against the Liberty's 25 C, a difference far inside the band
    source = stage_study.STDCELL_LIBERTY
    library = parse_liberty((kit / source).read_text(), source)
    assert number(library, "nom_voltage", source) == pytest.approx(corner["supply"])
    liberty = liberty_figures(
        library, CELL, pin, setup["configurations"][CELL]["output"], conditions["slew"], conditions["load"], source,
    )

    print(
        f"\n{CELL} pin {pin} at {conditions['load'] * 1e15:.2f} fF, input transition "
        f"{liberty['transition_rise'] * 1e12:.1f} ps for the rise and {liberty['transition_fall'] * 1e12:.1f} ps for the fall"
    )
    for key, scale, unit in (("rise", 1e12, "ps"), ("fall", 1e12, "ps"), ("capacitance", 1e15, "fF")):
        print(f"{key}: Liberty {liberty[key] * scale:.2f} {unit}, bench {bench[key] * scale:.2f} {unit}, "
              f"ratio {bench[key] / liberty[key]:.3f}")

    compare_delays(bench["rise"], bench["fall"], liberty["rise"], liberty["fall"])
    compare("capacitance", bench["capacitance"], liberty["capacitance"])
