import argparse
import concurrent.futures
import hashlib
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY))

from ibchar import CharacterisationError, function  # noqa: E402

BENCHES = REPOSITORY / "benches" / "sizing"
TOPOLOGY = REPOSITORY / "benches" / "topology"
COMPARISON = REPOSITORY / "benches" / "comparison.toml"
CELLS = REPOSITORY / "cells"
BUILD = REPOSITORY / "build"

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
STDCELL_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STDCELL_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

JOBS = 2
TIME_STEP = "2p"
SETTLE = 0.5e-9
DEVICE_KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
LENGTH_UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED_LINE = re.compile(r"^\s*\.meas\w*\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE)
PLACEHOLDER = re.compile(r"@[A-Z_]+@")
FIGURES = ("delay", "slew", "fingers")
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
GENERATED_LINE = re.compile(r"(\d+) sites, .*")


class StudyError(Exception):
    pass


# MEASURE RESULTS

def parse_measures(text, names, source="ngspice output"):
    wanted = [name.lower() for name in names]
    values = {}
    for line in text.splitlines():
        failed = FAILED_LINE.match(line)
        if failed and failed.group(1).lower() in wanted:
            raise StudyError(f"{source}: measure {failed.group(1).lower()} failed")
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise StudyError(f"{source}: garbled line for measure {name}: {line.strip()!r}")
        if not math.isfinite(value):
            raise StudyError(f"{source}: measure {name} is not a finite number: {line.strip()!r}")
        if name in values:
            raise StudyError(f"{source}: measure {name} reported twice")
        values[name] = value
    missing = [name for name in wanted if name not in values]
    if missing:
        raise StudyError(f"{source}: measure {', '.join(missing)} missing")
    return values


def worst_delay(delays):
    if not delays:
        raise StudyError("no delays to compare")
    pin = max(delays, key=lambda name: delays[name])
    return pin, delays[pin]


def delay_ratio(rise, fall):
    if rise <= 0 or fall <= 0:
        raise StudyError(f"delays must be positive (rise {rise:.4g} s, fall {fall:.4g} s)")
    return max(rise, fall) / min(rise, fall)


def input_capacitance(charge_rise, charge_fall, supply, pin):
    # The input source delivers charge on the rising edge, so its current reads negative
    if charge_rise >= 0 or charge_fall <= 0:
        raise StudyError(
            f"input {pin}: input charge has the wrong sign "
            f"(rise {charge_rise:.4g} C, fall {charge_fall:.4g} C)"
        )
    return (charge_fall - charge_rise) / (2 * supply)


def measure_names(pin):
    key = pin.lower()
    return {
        "rise": f"rise_{key}",
        "fall": f"fall_{key}",
        "charge_rise": f"qrise_{key}",
        "charge_fall": f"qfall_{key}",
    }


def evaluate(text, arcs, supply, source="ngspice output"):
    wanted = [name for arc in arcs for name in measure_names(arc["input"]).values()]
    values = parse_measures(text, wanted, source)

    rises = {}
    falls = {}
    for arc in arcs:
        names = measure_names(arc["input"])
        rises[arc["input"]] = values[names["rise"]]
        falls[arc["input"]] = values[names["fall"]]
    rise_input, rise = worst_delay(rises)
    fall_input, fall = worst_delay(falls)

    first = arcs[0]["input"]
    names = measure_names(first)
    capacitance = input_capacitance(
        values[names["charge_rise"]], values[names["charge_fall"]], supply, first
    )
    return {
        "rise": rise,
        "rise_input": rise_input,
        "fall": fall,
        "fall_input": fall_input,
        "ratio": delay_ratio(rise, fall),
        "capacitance": capacitance,
        "capacitance_input": first,
        "rises": rises,
        "falls": falls,
    }


def choose(points, ratio_limit):
    balanced = [point for point in points if delay_ratio(point["rise"], point["fall"]) <= ratio_limit]
    if not balanced:
        raise StudyError(f"no sweep point keeps rise and fall delays within {ratio_limit}x")
    return min(balanced, key=lambda point: (point["fingers"], max(point["rise"], point["fall"])))


# CHOICE OF CIRCUIT

def figure(candidate, key):
    name = candidate.get("name", "unnamed circuit")
    if key not in candidate:
        raise StudyError(f"{name}: figure {key} missing")
    value = candidate[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"{name}: figure {key} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{name}: figure {key} is not a positive finite number: {value!r}")
    return value


def pick(candidates, tolerance, figures=FIGURES):
    if not candidates:
        raise StudyError("no circuits to pick from")
    if not 0 <= tolerance < 1:
        raise StudyError(f"tolerance {tolerance!r} is not a fraction below 1")
    for candidate in candidates:
        for key in figures:
            figure(candidate, key)

    # Figures within the tolerance of the best count as equal and pass the choice to the next figure
    remaining = list(candidates)
    for key in figures:
        best = min(candidate[key] for candidate in remaining)
        remaining = [candidate for candidate in remaining if candidate[key] <= best * (1 + tolerance)]
        if len(remaining) == 1:
            return remaining[0], key

    first = figures[0]
    best = min(candidate[first] for candidate in remaining)
    winners = [candidate for candidate in remaining if candidate[first] == best]
    if len(winners) > 1:
        names = " and ".join(str(candidate.get("name", "unnamed circuit")) for candidate in winners)
        raise StudyError(f"{names} cannot be told apart on {', '.join(figures)}")
    return winners[0], f"{first} within {tolerance:.0%}"


def admitted(points, limit, tolerance):
    kept = [point for point in points if figure(point, "capacitance") <= limit * (1 + tolerance)]
    if not kept:
        raise StudyError(
            f"no sweep point keeps its input capacitance within {limit * 1e15:.2f} fF and {tolerance:.0%}"
        )
    return kept


def walk(points, margin):
    if not points:
        raise StudyError("no points to walk")
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not 0 <= margin < 1:
        raise StudyError(f"margin {margin!r} is not a fraction below 1")
    for point in points:
        figure(point, "area")
        figure(point, "delay")

    # Area first, then delay and name, so that the order does not depend on the order of the points
    order = sorted(points, key=lambda point: (point["area"], point["delay"], str(point.get("name", ""))))
    chain = [order[0]]
    for point in order[1:]:
        if point["delay"] <= (1 - margin) * chain[-1]["delay"]:
            chain.append(point)
    return chain[-1], chain


# NETLISTS

def parse_length(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not match or match.group(2).lower() not in LENGTH_UNITS:
        raise StudyError(f"not a length: {text!r}")
    return float(match.group(1)) * LENGTH_UNITS[match.group(2).lower()]


def fingers(width, limit):
    # Tolerance keeps a width equal to the limit in one finger despite rounding
    return max(1, math.ceil(width / limit - 1e-9))


def subckt_ports(text, name, source):
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return fields[2:]
    raise StudyError(f"{source}: no subcircuit {name}")


def cell_to_spice(text, name, limits, widths=None, source="netlist"):
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            start = number
            break
    if start is None:
        raise StudyError(f"{source}: no subcircuit {name}")

    output = [lines[start]]
    devices = []
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.lower().startswith(".ends"):
            output.append(".ends")
            return "\n".join(output) + "\n", devices
        if not stripped or stripped.startswith("*"):
            continue
        fields = stripped.split()
        if len(fields) < 6 or fields[0][0].upper() != "M" or fields[5] not in DEVICE_KINDS:
            raise StudyError(f"{source}: unexpected line in {name}: {stripped!r}")
        kind = DEVICE_KINDS[fields[5]]
        parameters = {}
        for field in fields[6:]:
            key, separator, value = field.partition("=")
            if not separator:
                raise StudyError(f"{source}: unexpected field {field!r} in {stripped!r}")
            parameters[key.lower()] = value
        if "w" not in parameters:
            raise StudyError(f"{source}: device {fields[0]} has no width")

        width = widths[kind] if widths else parse_length(parameters["w"])
        count = fingers(width, limits[kind])
        # The kit model derives the shared diffusions of a folded device from ng
        parameters["w"] = f"{width * 1e6:.4g}u"
        parameters["ng"] = str(count)
        text_parameters = " ".join(f"{key}={value}" for key, value in parameters.items())
        output.append(f"X{fields[0]} {' '.join(fields[1:5])} {fields[5]} {text_parameters}")
        devices.append({"name": fields[0], "kind": kind, "width": width, "fingers": count})
    raise StudyError(f"{source}: subcircuit {name} has no .ends")


def liberty_area(text, cell, source="Liberty"):
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)', text)
    if not match:
        raise StudyError(f"{source}: no cell {cell}")
    following = re.search(r"\bcell\s*\(", text[match.end():])
    body = text[match.end(): match.end() + following.start()] if following else text[match.end():]
    area = re.search(r"\barea\s*:\s*([0-9.eE+-]+)\s*;", body)
    if not area:
        raise StudyError(f"{source}: cell {cell} has no area")
    return float(area.group(1))


# DECKS

def waveforms(arcs, inputs, slew, segment):
    points, timing, stop = edge_waveforms(arcs, inputs, {"rise": slew, "fall": slew}, segment)
    return points, [(arc["input"],) + times for arc, times in zip(arcs, timing)], stop


def pwl_sources(points, inputs, supply):
    lines = []
    for pin in inputs:
        pairs = " ".join(f"{time:.6g} {level * supply:.6g}" for time, level in points[pin])
        lines.append(f"VIN_{pin} {pin.lower()} 0 pwl({pairs})")
    return lines


def stimulus(arcs, inputs, output, supply, slew, segment):
    points, timing, stop = waveforms(arcs, inputs, slew, segment)

    half = f"{supply / 2:.6g}"
    out = output.lower()
    measures = []
    for pin, rise, fall, end in timing:
        names = measure_names(pin)
        node = pin.lower()
        measures += [
            f".meas tran {names['fall']} trig v({node}) val={half} rise=1 td={rise:.6g}"
            f" targ v({out}) val={half} fall=1 td={rise:.6g}",
            f".meas tran {names['rise']} trig v({node}) val={half} fall=1 td={fall:.6g}"
            f" targ v({out}) val={half} rise=1 td={fall:.6g}",
            f".meas tran {names['charge_rise']} integ i(vin_{node}) from={rise:.6g} to={fall:.6g}",
            f".meas tran {names['charge_fall']} integ i(vin_{node}) from={fall:.6g} to={end:.6g}",
        ]
    return "\n".join(pwl_sources(points, inputs, supply)), "\n".join(measures), stop


def write_deck(folder, template, kit, corner, fields):
    deck = fill(template, {"MODELS": kit / MODELS, "CORNER": corner["library"], "TEMPERATURE": corner["temperature"],
                           "SUPPLY": corner["supply"], "STEP": TIME_STEP, **fields})
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(kit / SPICEINIT, folder / ".spiceinit")


def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = PLACEHOLDER.findall(text)
    if left:
        raise StudyError(f"deck template keeps unfilled fields {' '.join(sorted(set(left)))}")
    return text


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not (path / SPICEINIT).is_file():
        raise StudyError(f"PDK_ROOT does not hold {KIT} ({SPICEINIT} not found)")
    return path


class Bench:
    def __init__(self, setup, kit):
        self.setup = setup
        self.kit = kit
        self.template = (BENCHES / "delay.sp.in").read_text()
        self.conditions = setup["conditions"]
        self.limits = {
            "nmos": self.conditions["finger_limit_nmos"],
            "pmos": self.conditions["finger_limit_pmos"],
        }
        self.kit_spice = kit / STDCELL_SPICE

    def deck(self, name, corner_name, folder, widths=None):
        configuration = self.setup["configurations"][name]
        corner = self.setup["corners"][corner_name]
        folder.mkdir(parents=True, exist_ok=True)
        includes = []
        devices = []

        source = configuration["source"]
        if source == "cell":
            path = REPOSITORY / configuration["netlist"]
            text = path.read_text()
            netlist, devices = cell_to_spice(text, name, self.limits, widths, configuration["netlist"])
            (folder / "cell.sp").write_text(netlist)
            includes.append('.include "cell.sp"')
            ports = subckt_ports(text, name, configuration["netlist"])
        elif source == "kit":
            includes.append(f'.include "{self.kit_spice}"')
            ports = subckt_ports(self.kit_spice.read_text(), name, STDCELL_SPICE)
        elif source == "bench":
            path = REPOSITORY / configuration["netlist"]
            shutil.copyfile(path, folder / "bench.sp")
            includes += [f'.include "{self.kit_spice}"', '.include "bench.sp"']
            ports = subckt_ports(path.read_text(), name, configuration["netlist"])
        else:
            raise StudyError(f"configuration {name}: unknown source {source!r}")

        output = configuration["output"]
        supplies = {"VDD", "VSS"}
        inputs = [port for port in ports if port != output and port.upper() not in supplies]
        sources, measures, stop = stimulus(
            configuration["arcs"], inputs, output, corner["supply"],
            self.conditions["slew"], self.conditions["segment"],
        )
        write_deck(folder, self.template, self.kit, corner, {
            "TITLE": f"{name} at {corner_name}",
            "INCLUDES": "\n".join(includes),
            "SOURCES": sources,
            "PORTS": " ".join(port.lower() for port in ports),
            "SUBCKT": name,
            "OUTPUT": output.lower(),
            "LOAD": f"{self.conditions['load']:.6g}",
            "STOP": f"{stop:.6g}",
            "MEASURES": measures,
        })
        return devices


# TOPOLOGY RAMPS

def liberty_attribute(text, name, source="Liberty"):
    match = re.search(r"\b" + re.escape(name) + r"\s*:\s*([^;]*);", text)
    if not match:
        raise StudyError(f"{source}: no {name}")
    value = match.group(1).strip().strip('"')
    try:
        return float(value)
    except ValueError:
        raise StudyError(f"{source}: {name} is not a number: {value!r}")


def slew_thresholds(text, source="Liberty"):
    derate = liberty_attribute(text, "slew_derate_from_library", source)
    thresholds = {}
    for edge in ("rise", "fall"):
        lower = liberty_attribute(text, f"slew_lower_threshold_pct_{edge}", source) / 100
        upper = liberty_attribute(text, f"slew_upper_threshold_pct_{edge}", source) / 100
        thresholds[edge] = (lower, upper)
    return thresholds, derate


def ramp_time(slew, lower, upper, derate):
    # A Liberty transition times the derate is the time between the thresholds
    if not 0 <= lower < upper <= 1:
        raise StudyError(f"slew thresholds {lower:.0%} and {upper:.0%} are not in order within the supply")
    if derate <= 0:
        raise StudyError(f"slew derate {derate!r} is not positive")
    return slew * derate / (upper - lower)


# TOPOLOGY ARCS

def read_function(path):
    try:
        return function.read_cell(path)
    except CharacterisationError as error:
        raise StudyError(str(error))


def side_states(cell, pin):
    if pin not in cell.inputs:
        raise StudyError(f"{cell.name}: {pin} is not an input ({' '.join(cell.inputs)})")
    try:
        states = function.sensitising_states(cell, pin)
    except CharacterisationError as error:
        raise StudyError(str(error))
    return [[name for name, value in state.items() if value] for state in states]


def positive(cell):
    senses = {function.sense(cell, pin) for pin in cell.inputs}
    if senses == {"positive_unate"}:
        return True
    if senses == {"negative_unate"}:
        return False
    raise StudyError(f"{cell.name}: the bench takes a function that is positive or negative in every input")


def pin_arcs(cell, pin):
    return [{"input": pin, "high": high} for high in side_states(cell, pin)]


def position(pairs, pin):
    for pair in pairs:
        if pin in pair:
            return pair.index(pin) + 1
    raise StudyError(f"input {pin} is in no input pair")


def arc_names(number):
    return {
        "rise": f"rise{number}",
        "fall": f"fall{number}",
        "rise_slew": f"rslew{number}",
        "fall_slew": f"fslew{number}",
        "charge_rise": f"qrise{number}",
        "charge_fall": f"qfall{number}",
    }


def edge_waveforms(arcs, inputs, ramps, segment):
    for arc in arcs:
        if arc["input"] not in inputs:
            raise StudyError(f"arc input {arc['input']} is not an input ({' '.join(inputs)})")
        unknown = [pin for pin in arc.get("high", []) if pin not in inputs or pin == arc["input"]]
        if unknown:
            raise StudyError(f"arc {arc['input']}: cannot hold {' '.join(unknown)} high")
    if SETTLE + max(ramps.values()) >= segment / 2:
        raise StudyError(f"segment {segment:.3g} s is too short for ramps of {max(ramps.values()):.3g} s")

    def levels(arc):
        return {pin: 1 if pin in arc.get("high", []) else 0 for pin in inputs}

    current = levels(arcs[0])
    points = {pin: [(0.0, current[pin])] for pin in inputs}
    timing = []
    for number, arc in enumerate(arcs):
        start = number * segment
        wanted = levels(arc)
        for pin in inputs:
            if wanted[pin] != current[pin]:
                ramp = ramps["rise"] if wanted[pin] else ramps["fall"]
                points[pin] += [(start, current[pin]), (start + ramp, wanted[pin])]
        current = wanted

        rise = start + SETTLE
        fall = rise + segment / 2
        points[arc["input"]] += [(rise, 0), (rise + ramps["rise"], 1), (fall, 1), (fall + ramps["fall"], 0)]
        timing.append((rise, fall, start + segment))
    return points, timing, len(arcs) * segment


def edge_stimulus(arcs, inputs, output, supply, ramps, thresholds, segment, positive):
    points, timing, stop = edge_waveforms(arcs, inputs, ramps, segment)

    half = f"{supply / 2:.6g}"
    out = output.lower()
    measures = []
    for number, (arc, (rise, fall, end)) in enumerate(zip(arcs, timing)):
        names = arc_names(number)
        node = arc["input"].lower()
        for start, input_edge in ((rise, "rise"), (fall, "fall")):
            output_edge = input_edge if positive else ("fall" if input_edge == "rise" else "rise")
            lower, upper = thresholds[output_edge]
            first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
            measures += [
                f".meas tran {names[output_edge]} trig v({node}) val={half} {input_edge}=1 td={start:.6g}"
                f" targ v({out}) val={half} {output_edge}=1 td={start:.6g}",
                f".meas tran {names[output_edge + '_slew']} trig v({out}) val={first * supply:.6g} {output_edge}=1"
                f" td={start:.6g} targ v({out}) val={second * supply:.6g} {output_edge}=1 td={start:.6g}",
            ]
        measures += [
            f".meas tran {names['charge_rise']} integ i(vin_{node}) from={rise:.6g} to={fall:.6g}",
            f".meas tran {names['charge_fall']} integ i(vin_{node}) from={fall:.6g} to={end:.6g}",
        ]
    return "\n".join(pwl_sources(points, inputs, supply)), "\n".join(measures), stop


# TOPOLOGY RESULTS

def evaluate_arcs(text, arcs, supply, derate, source="ngspice output"):
    names = [arc_names(number) for number in range(len(arcs))]
    values = parse_measures(text, [name for entry in names for name in entry.values()], source)
    results = []
    for arc, entry in zip(arcs, names):
        results.append({
            "input": arc["input"],
            "high": list(arc["high"]),
            "rise": values[entry["rise"]],
            "fall": values[entry["fall"]],
            "rise_slew": values[entry["rise_slew"]] / derate,
            "fall_slew": values[entry["fall_slew"]] / derate,
            "capacitance": input_capacitance(
                values[entry["charge_rise"]], values[entry["charge_fall"]], supply, arc["input"]
            ),
        })
    return results


def summarise(results, pairs=None):
    if not results:
        raise StudyError("no arcs to summarise")

    def worst(key):
        arc = max(results, key=lambda entry: entry[key])
        return {"value": arc[key], "input": arc["input"], "high": arc["high"]}

    summary = {"rise": worst("rise"), "fall": worst("fall")}
    slews = [dict(worst("rise_slew"), edge="rise"), dict(worst("fall_slew"), edge="fall")]
    summary["slew_arc"] = max(slews, key=lambda entry: entry["value"])
    summary["slew"] = summary["slew_arc"]["value"]
    summary["delay"] = max(summary["rise"]["value"], summary["fall"]["value"])
    summary["capacitance"] = max(entry["capacitance"] for entry in results)

    positions = {}
    for entry in results if pairs else []:
        place = position(pairs, entry["input"])
        figures = positions.setdefault(place, {"name": place, "delay": 0.0, "slew": 0.0, "capacitance": 0.0})
        figures["delay"] = max(figures["delay"], entry["rise"], entry["fall"])
        figures["slew"] = max(figures["slew"], entry["rise_slew"], entry["fall_slew"])
        figures["capacitance"] = max(figures["capacitance"], entry["capacitance"])
    summary["positions"] = positions
    return summary


# TOPOLOGY NETLISTS

def subcircuits(text, source):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    blocks = {}
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            blocks[current] = {"ports": fields[2:], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            blocks[current]["lines"].append(fields)
    if current is not None:
        raise StudyError(f"{source}: subcircuit {current} has no .ends")
    return blocks


def count_devices(blocks, name, parameters, source):
    if name.lower() not in blocks:
        raise StudyError(f"{source}: no subcircuit {name}")
    transistors = 0
    fingers = 0
    for fields in blocks[name.lower()]["lines"]:
        if fields[0][0].upper() not in "XM":
            raise StudyError(f"{source}: unexpected line in {name}: {' '.join(fields)!r}")
        settings = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        nets = [field for field in fields[1:] if "=" not in field]
        if len(nets) == 5 and nets[4] in DEVICE_KINDS:
            count = settings.get("ng", "1")
            if count.startswith("{"):
                key = count.strip("{}")
                if key not in parameters:
                    raise StudyError(f"{source}: parameter {key} of {fields[0]} is not set")
                count = parameters[key]
            multiple = int(settings.get("m", "1"))
            transistors += multiple
            fingers += multiple * int(count)
        else:
            inner = count_devices(blocks, nets[-1], parameters, source)
            transistors += inner[0]
            fingers += inner[1]
    return transistors, fingers


def cell_devices(devices, text, name, source):
    # Parallel fingers of one transistor share all four nets
    blocks = subcircuits(text, source)
    groups = set()
    for fields in blocks[name.lower()]["lines"]:
        drain, gate, source_net, bulk, model = fields[1:6]
        groups.add((frozenset((drain, source_net)), gate, bulk, model))
    return len(groups), sum(device["fingers"] for device in devices)


def merge_fingers(netlist):
    # The layout shares the diffusions of fingers on the same nets, which the kit model counts only through ng
    groups = {}
    entries = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() != "X":
            entries.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        settings = dict(field.split("=", 1) for field in fields[6:])
        key = (frozenset((drain, source)), gate, bulk, model, settings.get("l"), settings.get("w"))
        if key not in groups:
            groups[key] = {"fields": fields[:6], "settings": settings, "count": 0}
            entries.append(groups[key])
        groups[key]["count"] += int(settings.get("ng", "1"))

    lines = []
    for entry in entries:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        settings = dict(entry["settings"])
        settings["w"] = f"{parse_length(settings['w']) * entry['count'] * 1e6:.4g}u"
        settings["ng"] = str(entry["count"])
        text = " ".join(f"{key}={value}" for key, value in settings.items())
        lines.append(f"{' '.join(entry['fields'])} {text}")
    return "\n".join(lines) + "\n"


def size_points(sizes):
    keys = list(sizes)
    return [dict(zip(keys, values)) for values in itertools.product(*(sizes[key] for key in keys))]


def size_label(sizes):
    return "_".join(f"{key}{label(value)}" for key, value in sizes.items()) or "fixed"


# SWEEP POINT LAYOUTS

def substitute(value, parameters, where):
    match = re.fullmatch(r"\{(\w+)\}", value)
    if match:
        key = match.group(1).lower()
        if key not in parameters:
            raise StudyError(f"{where}: parameter {key} is not set")
        return parameters[key]
    if "{" in value or "}" in value:
        raise StudyError(f"{where}: cannot read {value!r}")
    return value


def whole_number(value, key, where):
    try:
        number = int(value)
    except ValueError:
        raise StudyError(f"{where}: {key} is not a whole number: {value!r}")
    if number < 1:
        raise StudyError(f"{where}: {key} is not positive: {value!r}")
    return number


def flatten(text, name, parameters, limits, source):
    blocks = subcircuits(text, source)
    if name.lower() not in blocks:
        raise StudyError(f"{source}: no subcircuit {name}")
    devices = []
    origins = {}

    def expand(block, nets, path):
        def flat_net(local):
            key = local.lower()
            if key in nets:
                return nets[key]
            flat = "_".join(path + (key,))
            if origins.setdefault(flat, (path, key)) != (path, key):
                raise StudyError(f"{source}: two nets are both {flat} once flattened")
            return flat

        for fields in blocks[block]["lines"]:
            line = " ".join(fields)
            where = f"{source}: {fields[0]} in {block}"
            terminals = [field for field in fields[1:] if "=" not in field]
            settings = {}
            for field in fields[1:]:
                key, separator, value = field.partition("=")
                if not separator:
                    continue
                if not key or not value:
                    raise StudyError(f"{where}: cannot read {field!r}")
                settings[key.lower()] = substitute(value, parameters, where)

            letter = fields[0][0].upper()
            if letter in "XM" and len(terminals) == 5 and terminals[4].lower() in DEVICE_KINDS:
                model = terminals[4].lower()
                kind = DEVICE_KINDS[model]
                for key in ("w", "l"):
                    if key not in settings:
                        raise StudyError(f"{where}: no {key}")
                try:
                    width = parse_length(settings["w"])
                    length = parse_length(settings["l"])
                except StudyError as error:
                    raise StudyError(f"{where}: {error}")
                multiple = whole_number(settings.get("m", "1"), "m", where)
                count = fingers(width, limits[kind])
                if "ng" in settings and whole_number(settings["ng"], "ng", where) != count:
                    raise StudyError(f"{where}: {width * 1e6:.4g} um folds into {count} fingers, not ng={settings['ng']}")
                connections = [flat_net(terminal) for terminal in terminals[:4]]
                for _ in range(multiple * count):
                    devices.append({"kind": kind, "model": model, "nets": connections, "width": width / count,
                                    "length": length})
            elif letter == "X" and terminals and terminals[-1].lower() in blocks:
                inner = terminals[-1].lower()
                if inner == block or inner in path:
                    raise StudyError(f"{where}: {terminals[-1]} instantiates itself")
                if settings:
                    raise StudyError(f"{where}: parameters of a subcircuit instance are not read")
                ports = blocks[inner]["ports"]
                if len(terminals) - 1 != len(ports):
                    raise StudyError(f"{where}: {len(terminals) - 1} nets for the {len(ports)} ports of {terminals[-1]}")
                mapping = {port.lower(): flat_net(terminal) for port, terminal in zip(ports, terminals[:-1])}
                expand(inner, mapping, path + (fields[0][1:].lower(),))
            else:
                raise StudyError(f"{source}: unexpected line in {block}: {line!r}")

    expand(name.lower(), {port.lower(): port for port in blocks[name.lower()]["ports"]}, ())
    return devices


def layout_name(name, sizes):
    return "_".join([name] + [label(value) for value in sizes.values()])


def layout_netlist(cell, ports, output, devices):
    def direction(port):
        if port == output:
            return "O"
        return "B" if port.upper() in ("VDD", "VSS") else "I"

    lines = [f".SUBCKT {cell} {' '.join(ports)}", "*.PININFO " + " ".join(f"{port}:{direction(port)}" for port in ports)]
    for kind, prefix in (("pmos", "MP"), ("nmos", "MN")):
        chosen = [device for device in devices if device["kind"] == kind]
        for number, device in enumerate(chosen):
            lines.append(
                f"{prefix}{number} {' '.join(device['nets'])} {device['model']} m=1 w={device['width'] * 1e6:.4g}u"
                f" l={device['length'] * 1e6:.4g}u ng=1"
            )
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def layout_description(ports, output, expression, layout):
    def strings(values):
        return "[" + ", ".join(f'"{value}"' for value in values) + "]"

    rails = f"rails = {strings(layout['rails'])}\n" if "rails" in layout else ""
    return (
        f"height = {layout['height']}\ndrive = {layout['drive']}\n{rails}"
        f"pins = {strings(ports)}\n\n[function]\n{output} = \"{expression}\"\n"
    )


def generated_sites(text, names):
    sites = {}
    reports = {}
    for line in text.splitlines():
        name, separator, rest = line.partition(": ")
        if not separator or name not in names:
            continue
        match = GENERATED_LINE.fullmatch(rest.strip())
        if match:
            sites[name] = int(match.group(1))
        else:
            reports[name] = rest.strip()
    failed = [name for name in names if name not in sites]
    if failed:
        raise StudyError("\n".join(
            f"layout of {name} failed to generate ({reports.get(name, 'no report from the generator')})"
            for name in failed
        ))
    return sites


def generate_layouts(names, folder, height, limit):
    # The placer's proven least width of each point, without routing, since the span that routing
    # starts from is not proven within the placement limit for every point of the sweep
    def relative(path):
        return str(path.relative_to(REPOSITORY))

    command = [sys.executable, "-m", "ibgen", *names, "--cells", relative(folder), "--width-only",
               "--placement-limit", str(limit), "--jobs", str(JOBS)]
    log = folder / "ibgen.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=REPOSITORY, stdout=subprocess.PIPE, stderr=handle, text=True)
    with open(log, "a") as handle:
        handle.write(result.stdout)
    sites = generated_sites(result.stdout, names)
    if result.returncode != 0:
        raise StudyError(f"the generator exited with {result.returncode} (see {relative(log)})")
    return {name: {"layout": name, "sites": sites[name], "area": sites[name] * SITE_WIDTH * ROW_HEIGHT * height}
            for name in names}


# TOPOLOGY BENCH

class TopologyBench:
    def __init__(self, setup, limits, kit):
        self.setup = setup
        self.kit = kit
        self.limits = limits
        self.template = (TOPOLOGY / "delay.sp.in").read_text()
        self.conditions = setup["conditions"]
        self.study = setup["study"]
        self.kit_spice = kit / STDCELL_SPICE
        self.kit_blocks = subcircuits(self.kit_spice.read_text(), STDCELL_SPICE)
        liberty = (kit / STDCELL_LIBERTY).read_text()
        self.thresholds, self.derate = slew_thresholds(liberty, STDCELL_LIBERTY)
        self.ramps = {
            edge: ramp_time(self.conditions["slew"], *self.thresholds[edge], self.derate)
            for edge in ("rise", "fall")
        }
        self.cell = read_function(CELLS / f"{self.study['cell']}.toml")
        self.pins = list(self.cell.inputs)
        self.output = self.cell.output
        self.positive = positive(self.cell)
        pairs = self.study.get("pairs")
        if pairs and sorted(pin for pair in pairs for pin in pair) != sorted(self.pins):
            raise StudyError(f"the pairs of the study are not the inputs of {self.cell.name}")

    def parameters(self, sizes):
        values = {}
        for key, width in sizes.items():
            kind = key.rsplit("_", 1)[-1]
            if kind not in self.limits:
                raise StudyError(f"size {key} names no device kind (nmos or pmos)")
            values[key] = f"{width:.4g}u"
            values[f"{key}_fingers"] = str(fingers(width * 1e-6, self.limits[kind]))
        return values

    def circuit(self, name, sizes, folder):
        configuration = self.setup["configurations"][name]
        path = REPOSITORY / configuration["netlist"]
        if not path.is_file():
            raise StudyError(f"configuration {name}: {configuration['netlist']} not found")
        text = path.read_text()
        parameters = self.parameters(sizes)
        folder.mkdir(parents=True, exist_ok=True)
        source = configuration["source"]
        if source == "cell":
            if sizes:
                raise StudyError(f"configuration {name}: a cell netlist takes no sizes")
            netlist, devices = cell_to_spice(text, name, self.limits, source=configuration["netlist"])
            (folder / "cell.sp").write_text(merge_fingers(netlist))
            includes = ['.include "cell.sp"']
            transistors, count = cell_devices(devices, text, name, configuration["netlist"])
        elif source == "bench":
            shutil.copyfile(path, folder / "bench.sp")
            includes = [f'.include "{self.kit_spice}"', '.include "bench.sp"']
            blocks = dict(self.kit_blocks, **subcircuits(text, configuration["netlist"]))
            transistors, count = count_devices(blocks, name, parameters, configuration["netlist"])
        else:
            raise StudyError(f"configuration {name}: unknown source {source!r}")
        ports = subckt_ports(text, name, configuration["netlist"])
        expected = self.pins + [self.output, "VDD", "VSS"]
        if sorted(port.upper() for port in ports) != sorted(port.upper() for port in expected):
            raise StudyError(f"configuration {name}: ports {' '.join(ports)} are not {' '.join(expected)}")
        lines = [f".param {key}={value}" for key, value in parameters.items()]
        return {"includes": includes, "parameters": lines, "ports": ports,
                "transistors": transistors, "fingers": count}

    def layout(self, name, sizes, folder):
        configuration = self.setup["configurations"][name]
        if configuration["source"] != "bench":
            raise StudyError(f"configuration {name}: only a bench netlist is laid out per sweep point")
        text = (REPOSITORY / configuration["netlist"]).read_text()
        devices = flatten(text, name, self.parameters(sizes), self.limits, configuration["netlist"])
        ports = subckt_ports(text, name, configuration["netlist"])
        cell = layout_name(name, sizes)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{cell}.cdl").write_text(layout_netlist(cell, ports, self.output, devices))
        (folder / f"{cell}.toml").write_text(layout_description(ports, self.output, self.cell.function,
                                                                self.setup["layout"]))
        return cell

    def deck(self, name, sizes, corner_name, pin, folder):
        corner = self.setup["corners"][corner_name]
        circuit = self.circuit(name, sizes, folder)
        arcs = pin_arcs(self.cell, pin)
        output = self.output
        inputs = [port for port in circuit["ports"] if port in self.pins]
        sources, measures, stop = edge_stimulus(
            arcs, inputs, output, corner["supply"], self.ramps, self.thresholds,
            self.conditions["segment"], positive=self.positive,
        )
        write_deck(folder, self.template, self.kit, corner, {
            "TITLE": f"{name} {size_label(sizes)} at {corner_name}, input {pin}",
            "PARAMETERS": "\n".join(circuit["parameters"]),
            "INCLUDES": "\n".join(circuit["includes"]),
            "SOURCES": sources,
            "PORTS": " ".join(port.lower() for port in circuit["ports"]),
            "SUBCKT": name,
            "OUTPUT": output.lower(),
            "LOAD": f"{self.conditions['load']:.6g}",
            "STOP": f"{stop:.6g}",
            "MEASURES": measures,
        })
        return arcs, circuit


# RUNS

def run_deck(folder, arcs, supply):
    place = folder.relative_to(REPOSITORY)
    return evaluate(run_ngspice(folder), arcs, supply, f"{place}/deck.log")


def run_arcs(folder, arcs, supply, derate):
    place = folder.relative_to(REPOSITORY)
    return evaluate_arcs(run_ngspice(folder), arcs, supply, derate, f"{place}/deck.log")


def run_ngspice(folder):
    # The kit's .spiceinit loads the OSDI models from $PDK_ROOT/$PDK, and $PDK may name another kit here
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    place = folder.relative_to(REPOSITORY)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
            capture_output=True, text=True,
        )
    except FileNotFoundError:
        raise StudyError("ngspice not found on PATH")
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{place}: ngspice exited with {result.returncode} (see deck.log)")
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith("error") and not text.startswith("error: measure"):
            raise StudyError(f"{place}: ngspice reported {line.strip()!r}")
    return log


def run_all(jobs, runner=run_deck):
    results = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(runner, *job["run"]): key for key, job in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            try:
                results[key] = future.result()
            except StudyError as error:
                errors.append(str(error))
    if errors:
        for error in sorted(errors):
            print(f"error: {error}", file=sys.stderr)
        raise StudyError(f"{len(errors)} of {len(jobs)} runs failed")
    return results


# REPORTS

def picoseconds(value):
    return f"{value * 1e12:.1f}"


def femtofarads(value):
    return f"{value * 1e15:.2f}"


def label(width):
    return f"{width:.2f}".replace(".", "p")


def table(header, rows):
    columns = list(zip(header, *rows))
    sizes = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * size for size in sizes)
    lines = [rule, "  ".join(str(cell).ljust(size) for cell, size in zip(header, sizes)), rule]
    lines += ["  ".join(str(cell).ljust(size) for cell, size in zip(row, sizes)) for row in rows]
    lines.append(rule)
    return "\n".join(line.rstrip() for line in lines)


def load_setup():
    with open(BENCHES / "benches.toml", "rb") as handle:
        return tomllib.load(handle)


# COMMANDS

def command_sizing(setup, kit):
    bench = Bench(setup, kit)
    sweep = setup["sweep"]
    corner_name = sweep["corner"]
    supply = setup["corners"][corner_name]["supply"]
    conditions = setup["conditions"]
    configurations = setup["configurations"]
    folder = BUILD / "sizing"

    # DECKS
    jobs = {}
    for cell in sweep["cells"]:
        arcs = configurations[cell]["arcs"]
        for nmos in sweep["nmos"]:
            for pmos in sweep["pmos"]:
                place = folder / cell / f"n{label(nmos)}_p{label(pmos)}"
                devices = bench.deck(cell, corner_name, place, {"nmos": nmos * 1e-6, "pmos": pmos * 1e-6})
                jobs[(cell, nmos, pmos)] = {"run": (place, arcs, supply), "devices": devices}
        kit_cell = configurations[cell]["kit"]
        place = folder / kit_cell
        bench.deck(kit_cell, corner_name, place)
        jobs[(kit_cell,)] = {"run": (place, configurations[kit_cell]["arcs"], supply)}

    results = run_all(jobs)

    # CHOICE PER CELL
    report = {}
    summary = []
    for cell in sweep["cells"]:
        points = []
        for nmos in sweep["nmos"]:
            for pmos in sweep["pmos"]:
                job = jobs[(cell, nmos, pmos)]
                rows = {}
                for device in job["devices"]:
                    rows[device["kind"]] = rows.get(device["kind"], 0) + device["fingers"]
                point = dict(results[(cell, nmos, pmos)])
                point.update({
                    "nmos": nmos,
                    "pmos": pmos,
                    "nmos_fingers": fingers(nmos * 1e-6, conditions["finger_limit_nmos"]),
                    "pmos_fingers": fingers(pmos * 1e-6, conditions["finger_limit_pmos"]),
                    "fingers": max(rows.values()),
                })
                points.append(point)
        chosen = choose(points, conditions["ratio_limit"])
        kit_cell = configurations[cell]["kit"]
        kit_result = results[(kit_cell,)]
        report[cell] = {"chosen": chosen, "points": points, "kit": kit_cell, "kit_result": kit_result}

        sweep_rows = [
            [
                f"{point['nmos']:.2f}", point["nmos_fingers"], f"{point['pmos']:.2f}", point["pmos_fingers"],
                picoseconds(point["rise"]), picoseconds(point["fall"]), f"{point['ratio']:.2f}",
                femtofarads(point["capacitance"]), point["fingers"],
            ]
            for point in points
        ]
        header = ["Wn um", "nf n", "Wp um", "nf p", "rise ps", "fall ps", "ratio", "Cin fF", "fingers"]
        (folder / f"{cell}.txt").write_text(table(header, sweep_rows) + "\n")

        summary.append([
            cell, f"{chosen['nmos']:.2f} x{chosen['nmos_fingers']}", f"{chosen['pmos']:.2f} x{chosen['pmos_fingers']}",
            picoseconds(chosen["rise"]), picoseconds(chosen["fall"]), f"{chosen['ratio']:.2f}",
            f"{femtofarads(chosen['capacitance'])} ({chosen['capacitance_input']})",
            f"{chosen['fingers'] * conditions['finger_pitch'] * 1e6:.2f}",
        ])
        summary.append([
            kit_cell, "kit", "kit", picoseconds(kit_result["rise"]), picoseconds(kit_result["fall"]),
            f"{kit_result['ratio']:.2f}",
            f"{femtofarads(kit_result['capacitance'])} ({kit_result['capacitance_input']})", "",
        ])

    (folder / "results.json").write_text(json.dumps(report, indent=1, default=str) + "\n")
    header = ["cell", "NMOS um", "PMOS um", "rise ps", "fall ps", "ratio", "Cin fF", "width um"]
    print(table(header, summary))


def command_study(setup, kit):
    bench = Bench(setup, kit)
    study = setup["study"]
    configurations = setup["configurations"]
    liberty = (kit / STDCELL_LIBERTY).read_text()
    folder = BUILD / "study"

    # DECKS
    jobs = {}
    for corner_name in study["corners"]:
        supply = setup["corners"][corner_name]["supply"]
        for name in study["configurations"]:
            place = folder / corner_name / name
            bench.deck(name, corner_name, place)
            jobs[(corner_name, name)] = {"run": (place, configurations[name]["arcs"], supply)}

    results = run_all(jobs)

    # AREAS
    areas = {}
    for name in study["configurations"]:
        cells = configurations[name].get("kit_cells")
        if cells:
            areas[name] = f"{sum(liberty_area(liberty, cell, STDCELL_LIBERTY) for cell in cells):.4f}"
        else:
            areas[name] = "see the layout's LEF"

    # TABLE
    rows = []
    for corner_name in study["corners"]:
        corner = setup["corners"][corner_name]
        for name in study["configurations"]:
            result = results[(corner_name, name)]
            rows.append([
                name, f"{corner_name} {corner['supply']:.2f} V {corner['temperature']} C",
                f"{picoseconds(result['rise'])} ({result['rise_input']})",
                f"{picoseconds(result['fall'])} ({result['fall_input']})",
                f"{femtofarads(result['capacitance'])} ({result['capacitance_input']})",
                areas[name],
            ])
    report = {f"{corner} {name}": result for (corner, name), result in results.items()}
    (folder / "results.json").write_text(json.dumps(report, indent=1) + "\n")
    header = ["configuration", "corner", "rise ps", "fall ps", "Cin fF", "area um2"]
    print(table(header, rows))


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise StudyError(f"{shown_path(path)} not found")
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{shown_path(path)}: {error}")


def load_topology(path=None):
    # Every study takes the conditions and corners of the AO2222 study and the comparison point
    common = read_toml(TOPOLOGY / "topology.toml")
    setup = common
    if path is not None:
        own = read_toml(path)
        shared = [key for key in ("conditions", "corners") if key in own]
        if shared:
            raise StudyError(f"{shown_path(path)}: {', '.join(shared)} are set once, in benches/topology/topology.toml")
        setup = dict(own, conditions=common["conditions"], corners=common["corners"])
    point = read_toml(COMPARISON)["point"]
    setup["conditions"] = dict(setup["conditions"], slew=point["slew"], load=point["load"])
    return setup


def arc_text(entry):
    return f"{entry['input']}, {' '.join(entry['high'])} high"


def topology_jobs(bench, runs, folder):
    jobs = {}
    for name, sizes, corner_name in runs:
        supply = bench.setup["corners"][corner_name]["supply"]
        for pin in bench.pins:
            place = folder / corner_name / name / size_label(sizes) / pin
            arcs, circuit = bench.deck(name, sizes, corner_name, pin, place)
            key = (name, size_label(sizes), corner_name, pin)
            jobs[key] = {"run": (place, arcs, supply, bench.derate), "circuit": circuit}
    return jobs


def collect(bench, jobs, results, run):
    name, sizes, corner_name = run
    arcs = []
    for pin in bench.pins:
        arcs += results[(name, size_label(sizes), corner_name, pin)]
    circuit = jobs[(name, size_label(sizes), corner_name, bench.pins[0])]["circuit"]
    summary = summarise(arcs, bench.study.get("pairs"))
    summary.update({
        "name": name, "sizes": sizes, "corner": corner_name, "arcs": arcs,
        "transistors": circuit["transistors"], "fingers": circuit["fingers"],
        "decks": {pin: deck_digest(jobs[(name, size_label(sizes), corner_name, pin)]["run"][0]) for pin in bench.pins},
    })
    return summary


def deck_digest(folder):
    digest = hashlib.sha256()
    for name in ("deck.sp", "bench.sp", "cell.sp"):
        path = folder / name
        if path.is_file():
            digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def point_name(name, sizes):
    return f"{name} {size_label(sizes)}"


def shown_path(path):
    try:
        return path.relative_to(REPOSITORY)
    except ValueError:
        return path


def reused_sweep(path, bench, jobs, runs):
    place = shown_path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{place} not found; run the study without --reuse")
    except json.JSONDecodeError as error:
        raise StudyError(f"{place} is not JSON ({error})")
    stored = report.get("sweep") if isinstance(report, dict) else None
    if not isinstance(stored, dict):
        raise StudyError(f"{place} holds no sweep figures; run the study without --reuse")
    summaries = {}
    for name, sizes, corner_name in runs:
        point = point_name(name, sizes)
        summary = stored.get(point)
        if not isinstance(summary, dict) or summary.get("corner") != corner_name:
            raise StudyError(f"{place} lacks the sweep point {point} at {corner_name}; run the study without --reuse")
        decks = {pin: deck_digest(jobs[(name, size_label(sizes), corner_name, pin)]["run"][0]) for pin in bench.pins}
        if summary.get("decks") != decks:
            raise StudyError(f"{place}: the decks of {point} changed since its figures were written; "
                             "run the study without --reuse")
        summaries[(name, size_label(sizes), corner_name)] = summary
    return summaries


def differences(first, second, tolerance, figures=FIGURES):
    return [
        key for key in figures
        if abs(figure(first, key) - figure(second, key)) > tolerance * min(first[key], second[key])
    ]


def walk_text(point):
    return f"{point['name']} ({point['sites']} sites, {point['area']:.2f} um2, {picoseconds(point['delay'])} ps)"


def minutes(started):
    return f"{(time.monotonic() - started) / 60:.1f} min"


def command_topology(setup, kit, reuse=False, path=None):
    topology = load_topology(path)
    limits = {
        "nmos": setup["conditions"]["finger_limit_nmos"],
        "pmos": setup["conditions"]["finger_limit_pmos"],
    }
    bench = TopologyBench(topology, limits, kit)
    study = topology["study"]
    configurations = topology["configurations"]
    tolerance = topology["conditions"]["tolerance"]
    margin = topology["conditions"]["area_margin"]
    sizing_corner = study["sizing_corner"]
    candidates = study["candidates"]
    fixed = [study["reference"], study["cell"]]
    folder = BUILD / "topology" / (path.stem if path else "")
    results_path = folder / "results.json"
    sweep = [(name, sizes, sizing_corner) for name in candidates
             for sizes in size_points(configurations[name].get("sizes", {}))]

    # FIGURES OF AN EARLIER RUN
    summaries = {}
    if reuse:
        jobs = topology_jobs(bench, sweep, folder)
        summaries.update(reused_sweep(results_path, bench, jobs, sweep))

    # SIMULATION AT THE SIZING CORNER
    started = time.monotonic()
    runs = [(name, {}, sizing_corner) for name in fixed] + ([] if reuse else sweep)
    jobs = topology_jobs(bench, runs, folder)
    results = run_all(jobs, run_arcs)
    summaries.update({(run[0], size_label(run[1]), run[2]): collect(bench, jobs, results, run) for run in runs})
    print(f"{len(jobs)} runs at {sizing_corner} in {minutes(started)}")

    # POINTS WITHIN THE CAPACITANCE LIMIT
    limit = summaries[(study["reference"], size_label({}), sizing_corner)]["capacitance"]
    points = []
    for name, sizes, corner_name in sweep:
        point = summaries[(name, size_label(sizes), corner_name)]
        point.update({"name": point_name(name, sizes), "configuration": name})
        points.append(point)
    kept = admitted(points, limit, tolerance)

    # LAYOUT OF THE KEPT POINTS
    # A point over the limit takes no part in the walk, so its width is not proven
    started = time.monotonic()
    cells = {point["name"]: bench.layout(point["configuration"], point["sizes"], folder / "layout") for point in kept}
    layouts = generate_layouts(list(cells.values()), folder / "layout", topology["layout"]["height"],
                               topology["layout"]["placement_limit"])
    for point in kept:
        point.update(layouts[cells[point["name"]]])
    print(f"{len(cells)} least widths proven in {minutes(started)}")

    # WALK IN ORDER OF AREA
    winner, chain = walk(kept, margin)
    shown = {winner["configuration"]: winner}
    for name in candidates:
        own = [point for point in kept if point["configuration"] == name]
        if name not in shown and own:
            shown[name] = walk(own, margin)[0]

    keys = list(dict.fromkeys(key for name in candidates for key in configurations[name].get("sizes", {})))
    sweep_rows = []
    for point in points:
        if point is winner:
            mark = "chosen"
        elif any(point is entry for entry in chain):
            mark = "replaced in the walk"
        elif point is shown.get(point["configuration"]):
            mark = "own walk"
        else:
            mark = "" if point in kept else "over the limit"
        sweep_rows.append(
            [point["configuration"]] + [f"{point['sizes'][key]:.2f}" if key in point["sizes"] else "" for key in keys] + [
                picoseconds(point["rise"]["value"]), picoseconds(point["fall"]["value"]), picoseconds(point["delay"]),
                picoseconds(point["slew"]), femtofarads(point["capacitance"]), point["fingers"],
                point.get("sites", ""), f"{point['area']:.2f}" if "area" in point else "", mark,
            ]
        )
    notes = [f"{sizing_corner} walk within {femtofarads(limit)} fF and {tolerance:.0%}, margin {margin:.0%}: "
             f"{walk_text(chain[0])} first"]
    for previous, point in zip(chain, chain[1:]):
        below = 1 - point["delay"] / previous["delay"]
        notes.append(f"  {walk_text(point)} replaces it, {below:.1%} below")
    notes.append(f"{sizing_corner}: {winner['name']} chosen")
    for name, point in shown.items():
        if point is not winner:
            notes.append(f"{sizing_corner}: {point['name']} chosen by the walk of {name} alone")

    # OTHER CORNERS
    started = time.monotonic()
    others = [corner for corner in study["corners"] if corner != sizing_corner]
    runs = [(name, {}, corner) for corner in others for name in fixed]
    runs += [(name, point["sizes"], corner) for corner in others for name, point in shown.items()]
    jobs = topology_jobs(bench, runs, folder)
    results = run_all(jobs, run_arcs)
    for run in runs:
        summaries[(run[0], size_label(run[1]), run[2])] = collect(bench, jobs, results, run)
    print(f"{len(jobs)} runs at {', '.join(others)} in {minutes(started)}")

    # PIN ASSIGNMENT AND AGREEMENT PER CORNER
    rows = []
    apart = {}
    report = {"ramps": bench.ramps, "capacitance_limit": limit, "area_margin": margin, "choice": winner["name"],
              "walk": [point["name"] for point in chain],
              "sizes": {name: point["sizes"] for name, point in shown.items()},
              "sweep": {point["name"]: point for point in points}, "runs": {}}
    for corner in study["corners"]:
        corner_setup = topology["corners"][corner]
        compared = {}
        for name in [name for name in candidates if name in shown] + fixed:
            sizes = shown[name]["sizes"] if name in shown else {}
            summary = dict(summaries[(name, size_label(sizes), corner)], name=name)
            row = [
                name, f"{corner} {corner_setup['supply']:.2f} V {corner_setup['temperature']} C",
                f"{picoseconds(summary['rise']['value'])} ({arc_text(summary['rise'])})",
                f"{picoseconds(summary['fall']['value'])} ({arc_text(summary['fall'])})",
                f"{picoseconds(summary['slew'])} ({summary['slew_arc']['edge']}, {summary['slew_arc']['input']})",
                femtofarads(summary["capacitance"]),
            ]

            # Data and select pins
            if study.get("pairs"):
                positions = list(summary["positions"].values())
                data, data_reason = pick(positions, tolerance, ("delay", "slew"))
                select = [entry for entry in positions if entry is not data]
                if len(select) != 1:
                    raise StudyError(f"{name}: pairs of {len(positions)} inputs, expected two")
                select = select[0]
                summary["data_position"] = data["name"]
                notes.append(f"{corner} {name}: data on pin {data['name']} of each pair, chosen on {data_reason}")
                row += [
                    f"pin {data['name']}",
                    f"{picoseconds(data['delay'])} / {picoseconds(select['delay'])}",
                    f"{femtofarads(data['capacitance'])} / {femtofarads(select['capacitance'])}",
                ]
            compared[name] = summary
            report["runs"][f"{corner} {name}"] = summary
            rows.append(row + [summary["transistors"], summary["fingers"]])
        differing = differences(compared[study["cell"]], compared[winner["configuration"]], tolerance)
        if differing:
            apart[corner] = differing

    folder.mkdir(parents=True, exist_ok=True)
    results_path.write_text(json.dumps(report, indent=1, default=str) + "\n")
    header = ["configuration"] + [f"{key} um" for key in keys] + [
        "rise ps", "fall ps", "delay ps", "slew ps", "Cin fF", "fingers", "sites", "area um2", "choice"]
    sweep_table = table(header, sweep_rows)
    header = ["configuration", "corner", "worst rise ps", "worst fall ps", "worst slew ps", "Cin fF"]
    if study.get("pairs"):
        header += ["data", "delay data / select ps", "Cin data / select fF"]
    header += ["transistors", "fingers"]
    comparison = table(header, rows)
    text = f"{sweep_table}\n\n{comparison}\n\n" + "\n".join(notes) + "\n"
    (folder / "topology.txt").write_text(text)
    print(text, end="")
    if apart:
        where = "; ".join(f"at {corner} in {', '.join(keys)}" for corner, keys in apart.items())
        raise StudyError(
            f"the walk chooses {winner['name']}, and {configurations[study['cell']]['netlist']} differs from it "
            f"by more than {tolerance:.0%} {where}"
        )


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Delay benches for the sizing sweep, the NAND6 stage study and the AO2222 topology study."
    )
    parser.add_argument("command", choices=["sizing", "study", "topology"])
    parser.add_argument("--reuse", action="store_true",
                        help="topology only: read the sweep figures back from the study's results.json")
    parser.add_argument("--study", type=Path,
                        help="topology only: a study file of benches/topology other than topology.toml")
    arguments = parser.parse_args(argv)
    if (arguments.reuse or arguments.study) and arguments.command != "topology":
        parser.error("--reuse and --study apply to the topology command only")
    try:
        setup = load_setup()
        kit = kit_root()
        if arguments.command == "sizing":
            command_sizing(setup, kit)
        elif arguments.command == "study":
            command_study(setup, kit)
        else:
            command_topology(setup, kit, arguments.reuse, arguments.study)
    except StudyError as error:
        for line in str(error).splitlines():
            print(f"error: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
