import math
import re
from dataclasses import dataclass

from ibchar import CharacterisationError
from ibchar.function import when

MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OPTIONS = "method=gear reltol=1e-4 trtol=1"

# TRANSIENT WINDOW
LEAD = 0.05e-9
SETTLE_FLOOR = 0.1e-9
SETTLE_TAUS = 7
OWN_CAPACITANCE = 10e-15
DRIVE_RESISTANCE = 20e3
RESISTANCE_MARGIN = 1.25
STEPS_PER_WINDOW = 200
SETTLE_TOLERANCE = 0.01

SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE | re.MULTILINE)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w#]*)\s*=\s*(\S+)")
FAILED_LINE = re.compile(r"^\s*meas\s+tran\s+(\w+)\b.*failed!", re.IGNORECASE)
TROUBLE = ("timestep too small", "aborted", "singular matrix", "source stepping failed")
# ngspice falls back from gmin stepping to source stepping, so a failed gmin step stands only where no
# source stepping completes after it
GMIN_FAILED = "gmin stepping failed"
SOURCE_STEPPED = "source stepping completed"


@dataclass
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@dataclass
class Point:
    slew: float
    load: float
    side: dict


@dataclass
class Sweep:
    cell: str
    corner: Corner
    pin: str
    output: str
    inverting: bool
    inputs: tuple
    points: list
    thresholds: tuple
    resistance: float = DRIVE_RESISTANCE


def subckt_ports(text, name, source):
    for match in SUBCKT_LINE.finditer(text):
        if match.group(1) == name:
            return match.group(2).split()
    raise CharacterisationError(f"{source}: no .subckt {name}")


def ramp_time(slew_ns, lower, upper):
    return slew_ns * 1e-9 / ((upper - lower) / 100)


def drive_resistance(results, load_pf):
    # An RC edge takes ln 4 time constants from 20 % to 80 %
    slowest = max(max(result.slew.values()) for result in results) * 1e-9
    return RESISTANCE_MARGIN * slowest / (math.log(4) * (load_pf * 1e-12 + OWN_CAPACITANCE))


def window(slew_ns, load_pf, lower, upper, resistance=DRIVE_RESISTANCE):
    settle = SETTLE_FLOOR + SETTLE_TAUS * resistance * (load_pf * 1e-12 + OWN_CAPACITANCE)
    return ramp_time(slew_ns, lower, upper) + settle


def header(title, kit, corner, netlist):
    return [
        f"* {title}",
        f'.lib "{kit / MODELS}" {corner.section}',
        f'.include "{netlist}"',
        f".temp {corner.temp:g}",
        f".options {OPTIONS}",
    ]


def instance(ports, name, pins):
    missing = [pin for pin in pins if pin not in ports]
    if missing:
        raise CharacterisationError(f"{name}: the netlist's ports {' '.join(ports)} lack {' '.join(missing)}")
    return f"XDUT {' '.join(port.lower() for port in ports)} {name}"


def side_sources(inputs, pin):
    return [f"VSIDE_{name} {name.lower()} 0 0" for name in inputs if name != pin]


def alter_side(side, vdd):
    # alter keeps the loaded circuit, where alterparam would need a reset that parses it again
    return [f"alter vside_{name} dc={value * vdd:g}" for name, value in side.items()]


# SWEEP DECK

def edges(inverting):
    # Each input edge has its own transient from the operating point, as signoff and the kit's tables start
    first, second = ("fall", "rise") if inverting else ("rise", "fall")
    return (("rise", first), ("fall", second))


def edge_measures(sweep, k, input_edge, output_edge, end):
    vdd = sweep.corner.vdd
    lower, upper = sweep.thresholds[1]
    half = vdd * sweep.thresholds[0] / 100
    low, high = vdd * lower / 100, vdd * upper / 100
    begin, finish = (low, high) if output_edge == "rise" else (high, low)
    pin, out = sweep.pin.lower(), sweep.output.lower()
    return [
        f"meas tran d_{output_edge}_{k} trig v({pin}) val={half:.6g} {input_edge}=1"
        f" targ v({out}) val={half:.6g} {output_edge}=1",
        f"meas tran s_{output_edge}_{k} trig v({out}) val={begin:.6g} {output_edge}=1"
        f" targ v({out}) val={finish:.6g} {output_edge}=1",
        f"meas tran q_{output_edge}_{k} integ i(vvdd) from={LEAD:.6g} to={end:.6g}",
        f"meas tran i_{output_edge}_{k} find i(vvdd) at={end:.6g}",
        f"meas tran v_{output_edge}_{k} find v({out}) at={end:.6g}",
        f"meas tran c_{input_edge}_{k} integ i(vin) from={LEAD:.6g} to={end:.6g}",
    ]


MEASURES = ("d", "s", "q", "i", "v")


def point_names(k):
    names = [f"{kind}_{edge}_{k}" for kind in MEASURES for edge in ("rise", "fall")]
    return names + [f"c_rise_{k}", f"c_fall_{k}"]


def pwl(start, finish, ramp):
    return f"0 {start:g} {LEAD:.6g} {start:g} {LEAD + ramp:.6g} {finish:g}"


def timing(sweep, point):
    lower, upper = sweep.thresholds[1]
    ramp = ramp_time(point.slew, lower, upper)
    length = window(point.slew, point.load, lower, upper, sweep.resistance)
    return ramp, length


def sweep_deck(sweep, kit, netlist, ports):
    vdd = sweep.corner.vdd
    pin = sweep.pin.lower()
    lines = header(f"{sweep.cell} {sweep.pin} at {sweep.corner.name}, written by ibchar", kit, sweep.corner, netlist)
    side_names = [name for name in sweep.inputs if name != sweep.pin]
    lines += [
        f"VVDD vdd 0 {vdd:g}",
        "VVSS vss 0 0",
        f"VIN {pin} 0 PWL({pwl(0, vdd, 1e-10)})",
        *side_sources(sweep.inputs, sweep.pin),
        instance(ports, sweep.cell, (*sweep.inputs, sweep.output, "VDD", "VSS")),
        f"CLOAD {sweep.output.lower()} 0 1e-15",
        "",
        ".control",
        "set num_threads=1",
    ]
    for k, point in enumerate(sweep.points):
        if set(point.side) != set(side_names):
            raise CharacterisationError(f"{sweep.cell} {sweep.pin}: point {k} sets side inputs {sorted(point.side)}")
        ramp, length = timing(sweep, point)
        end = LEAD + length
        step = f"{length / STEPS_PER_WINDOW:.4g}"
        lines += [
            f'echo "@point {k}"',
            f"alter cload {point.load * 1e-12:.6g}",
            *alter_side(point.side, vdd),
        ]
        for input_edge, output_edge in edges(sweep.inverting):
            start, finish = (0, vdd) if input_edge == "rise" else (vdd, 0)
            lines += [
                f"alter @vin[pwl] = [ {pwl(start, finish, ramp)} ]",
                f"tran {step} {end * 1.01:.6g} 0 {step}",
                *edge_measures(sweep, k, input_edge, output_edge, end),
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# OUTPUT PARSING

def sections(text, marker, count, source):
    found = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(marker + " "):
            try:
                current = int(stripped.split()[1])
            except ValueError:
                raise CharacterisationError(f"{source}: garbled marker line {stripped!r}")
            if current in found:
                raise CharacterisationError(f"{source}: {marker} {current} appears twice")
            found[current] = []
            continue
        if current is not None:
            found[current].append(line)
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise CharacterisationError(f"{source}: no output for {marker[1:]} {missing[0]}; ngspice stopped early")
    return found


def section_values(lines, names, where):
    wanted = set(names)
    values = {}
    stepping = None
    for line in lines:
        text = line.strip().lower()
        if any(trouble in text for trouble in TROUBLE):
            raise CharacterisationError(f"{where}: did not converge ({line.strip()!r})")
        if GMIN_FAILED in text:
            stepping = line.strip()
        elif SOURCE_STEPPED in text:
            stepping = None
        failed = FAILED_LINE.match(line)
        if failed and failed.group(1) in wanted:
            raise CharacterisationError(f"{where}: measure {failed.group(1)} failed")
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise CharacterisationError(f"{where}: garbled line for {name}: {line.strip()!r}")
        if value != value or value in (float("inf"), float("-inf")):
            raise CharacterisationError(f"{where}: {name} is not a finite number: {line.strip()!r}")
        if name in values:
            raise CharacterisationError(f"{where}: {name} reported twice")
        values[name] = value
    if stepping is not None:
        raise CharacterisationError(f"{where}: did not converge ({stepping!r})")
    missing = [name for name in names if name not in values]
    if missing:
        raise CharacterisationError(f"{where}: measure {missing[0]} missing from ngspice's output")
    return values


def describe(sweep, point):
    side = "".join(f" {name}={value}" for name, value in point.side.items())
    return f"{sweep.cell} {sweep.corner.name}: arc {sweep.pin} to {sweep.output},{side}, slew {point.slew:g} ns, load {point.load:g} pF"


@dataclass
class Result:
    delay: dict
    slew: dict
    energy: dict
    capacitance: dict


def point_result(sweep, point, k, values, where):
    vdd = sweep.corner.vdd
    load = point.load * 1e-12
    length = timing(sweep, point)[1]
    delay, slew, energy = {}, {}, {}
    for _, edge in edges(sweep.inverting):
        target = vdd if edge == "rise" else 0.0
        settled = values[f"v_{edge}_{k}"]
        if abs(settled - target) > SETTLE_TOLERANCE * vdd:
            raise CharacterisationError(
                f"{where}: {sweep.output} at {settled:.4g} V at the end of the {edge} window, "
                f"not within {SETTLE_TOLERANCE:.0%} of {target:g} V; the window is too short")
        delay[edge] = values[f"d_{edge}_{k}"] * 1e9
        slew[edge] = values[f"s_{edge}_{k}"] * 1e9
        if delay[edge] <= 0 or slew[edge] <= 0:
            raise CharacterisationError(f"{where}: {edge} delay or slew is not positive")
        # The source current reads negative while VDD delivers charge
        drawn = -values[f"q_{edge}_{k}"] + values[f"i_{edge}_{k}"] * length
        joules = vdd * drawn - (load * vdd * vdd if edge == "rise" else 0.0)
        energy[edge] = joules * 1e12
    capacitance = {"rise": -values[f"c_rise_{k}"] / vdd * 1e12, "fall": values[f"c_fall_{k}"] / vdd * 1e12}
    for edge, value in capacitance.items():
        if value <= 0:
            raise CharacterisationError(f"{where}: input charge on the {edge} edge has the wrong sign")
    return Result(delay, slew, energy, capacitance)


def sweep_results(sweep, text, source):
    parts = sections(text, "@point", len(sweep.points), source)
    results = []
    for k, point in enumerate(sweep.points):
        where = f"{describe(sweep, point)} ({source})"
        values = section_values(parts[k], point_names(k), where)
        results.append(point_result(sweep, point, k, values, where))
    return results


# LEAKAGE DECK

def leakage_deck(cell, corner, inputs, output, states, kit, netlist, ports):
    lines = header(f"{cell} leakage at {corner.name}, written by ibchar", kit, corner, netlist)
    lines += [
        f"VVDD vdd 0 {corner.vdd:g}",
        "VVSS vss 0 0",
        *side_sources(inputs, None),
        instance(ports, cell, (*inputs, output, "VDD", "VSS")),
        "",
        ".control",
        "set num_threads=1",
    ]
    for k, state in enumerate(states):
        lines += [f'echo "@state {k}"', *alter_side(state, corner.vdd), "op", f"print {' '.join(branches(inputs))}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def branches(inputs):
    return ["vvdd#branch"] + [f"vside_{name.lower()}#branch" for name in inputs]


def leakage_results(cell, corner, inputs, states, text, source):
    # Leakage counts the gate current that the inputs drive, as the power of all sources
    parts = sections(text, "@state", len(states), source)
    powers = []
    for k, state in enumerate(states):
        where = f"{cell} {corner.name}: leakage in state {when(state)} ({source})"
        currents = section_values(parts[k], branches(inputs), where)
        if currents["vvdd#branch"] > 0:
            raise CharacterisationError(f"{where}: VDD takes in current ({currents['vvdd#branch']:.4g} A)")
        power = -currents["vvdd#branch"] * corner.vdd
        power -= sum(currents[f"vside_{name.lower()}#branch"] * corner.vdd for name, value in state.items() if value)
        powers.append(power * 1e12)
    return powers

