import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
BENCHES = REPOSITORY / "benches" / "sizing"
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
    for arc in arcs:
        if arc["input"] not in inputs:
            raise StudyError(f"arc input {arc['input']} is not an input ({' '.join(inputs)})")
        unknown = [pin for pin in arc.get("high", []) if pin not in inputs or pin == arc["input"]]
        if unknown:
            raise StudyError(f"arc {arc['input']}: cannot hold {' '.join(unknown)} high")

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
                points[pin] += [(start, current[pin]), (start + slew, wanted[pin])]
        current = wanted

        rise = start + SETTLE
        fall = rise + segment / 2
        points[arc["input"]] += [(rise, 0), (rise + slew, 1), (fall, 1), (fall + slew, 0)]
        timing.append((arc["input"], rise, fall, start + segment))
    return points, timing, len(arcs) * segment


def stimulus(arcs, inputs, output, supply, slew, segment):
    points, timing, stop = waveforms(arcs, inputs, slew, segment)
    sources = []
    for pin in inputs:
        pairs = " ".join(f"{time:.6g} {level * supply:.6g}" for time, level in points[pin])
        sources.append(f"VIN_{pin} {pin.lower()} 0 pwl({pairs})")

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
    return "\n".join(sources), "\n".join(measures), stop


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
        deck = fill(self.template, {
            "TITLE": f"{name} at {corner_name}",
            "MODELS": self.kit / MODELS,
            "CORNER": corner["library"],
            "INCLUDES": "\n".join(includes),
            "TEMPERATURE": corner["temperature"],
            "SUPPLY": corner["supply"],
            "SOURCES": sources,
            "PORTS": " ".join(port.lower() for port in ports),
            "SUBCKT": name,
            "OUTPUT": output.lower(),
            "LOAD": f"{self.conditions['load']:.6g}",
            "STEP": TIME_STEP,
            "STOP": f"{stop:.6g}",
            "MEASURES": measures,
        })
        (folder / "deck.sp").write_text(deck)
        shutil.copyfile(self.kit / SPICEINIT, folder / ".spiceinit")
        return devices


# RUNS

def run_deck(folder, arcs, supply):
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
    return evaluate(log, arcs, supply, f"{place}/deck.log")


def run_all(jobs):
    results = {}
    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(run_deck, *job["run"]): key for key, job in jobs.items()}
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay benches for the sizing sweep and the NAND6 stage study.")
    parser.add_argument("command", choices=["sizing", "study"])
    arguments = parser.parse_args(argv)
    try:
        setup = load_setup()
        kit = kit_root()
        if arguments.command == "sizing":
            command_sizing(setup, kit)
        else:
            command_study(setup, kit)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
