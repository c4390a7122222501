import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from ibchar import CharacterisationError
from ibchar.deck import (Point, Sweep, drive_resistance, leakage_deck, leakage_results, subckt_ports, sweep_deck,
                         sweep_results)
from ibchar.function import all_states, sense, sensitising_states
from ibchar.run import run_all, run_ngspice

# Other side states may drive more weakly than a pin's first one
SEARCH_MARGIN = 2

LEF_SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)
LEF_MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.MULTILINE)


@dataclass
class Arc:
    pin: str
    sense: str
    states: list
    slowest: dict
    fastest: dict
    tables: dict = field(default_factory=dict)


@dataclass
class CellResult:
    cell: object
    area: float
    arcs: list
    capacitance: dict
    leakage: list


@dataclass
class Counter:
    processes: int = 0
    transients: int = 0
    operating_points: int = 0
    seconds: float = 0.0


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharacterisationError(f"LEF not found: {path}")
    macros = LEF_MACRO.findall(text)
    sizes = LEF_SIZE.findall(text)
    if macros != [name] or len(sizes) != 1:
        raise CharacterisationError(f"{path}: expected one MACRO {name} with one SIZE")
    width, height = (float(value) for value in sizes[0])
    return round(width * height, 4)


def read_netlist(path, name):
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharacterisationError(f"extracted netlist not found: {path} (run signoff extract)")
    return subckt_ports(text, name, path)


# SIDE STATES

def extremes(delays):
    # Ties keep the first state in counting order, so the choice follows no run order
    order = range(len(delays))
    pick = {}
    for edge in ("rise", "fall"):
        pick[f"slow_{edge}"] = max(order, key=lambda k: (delays[k][edge], -k))
        pick[f"fast_{edge}"] = min(order, key=lambda k: (delays[k][edge], k))
    return pick


# CHARACTERISATION

class Characteriser:
    def __init__(self, corner, conventions, grid, fast_grid, kit, work, jobs):
        self.corner = corner
        self.conventions = conventions
        self.grid = grid
        self.fast_grid = fast_grid
        self.kit = kit
        self.work = Path(work)
        self.jobs = jobs
        self.counter = Counter()

    def thresholds(self):
        return self.conventions.delay_pct, self.conventions.slew_pct

    def sweep(self, cell, pin, points, resistance=None):
        sweep = Sweep(cell.name, self.corner, pin, cell.output, sense(cell, pin) == "negative_unate",
                      cell.inputs, points, self.thresholds())
        if resistance is not None:
            sweep.resistance = resistance
        return sweep

    def task(self, folder, sweep, netlist, ports):
        deck = sweep_deck(sweep, self.kit, netlist.resolve(), ports)
        self.counter.processes += 1
        self.counter.transients += 2 * len(sweep.points)

        def run():
            return sweep_results(sweep, run_ngspice(folder, deck, self.kit), f"{folder}/deck.log")
        return run

    def characterise(self, cells, netlists, lefs):
        started = time.monotonic()
        ports = {cell.name: read_netlist(netlists[cell.name], cell.name) for cell in cells}
        areas = {cell.name: lef_area(lefs[cell.name], cell.name) for cell in cells}
        for cell in cells:
            for pin in cell.inputs:
                if sense(cell, pin) == "non_unate":
                    raise CharacterisationError(f"{cell.name}: {pin} is not unate; the characteriser takes unate arcs only")
        root = self.work / self.corner.name
        shutil.rmtree(root, ignore_errors=True)

        # Drive of each cell on the first state of each pin
        slew, load = self.conventions.middle()
        states = {(cell.name, pin): sensitising_states(cell, pin) for cell in cells for pin in cell.inputs}
        tasks = {}
        for cell in cells:
            for pin in cell.inputs:
                points = [Point(slew, load, states[(cell.name, pin)][0])]
                tasks[(cell.name, pin)] = self.task(root / cell.name / f"{pin}_probe",
                                                    self.sweep(cell, pin, points), netlists[cell.name], ports[cell.name])
        probed = run_all(tasks, self.jobs)
        drives = {cell.name: max(drive_resistance(probed[(cell.name, pin)], load) for pin in cell.inputs)
                  for cell in cells}

        # Slowest and fastest side states at the middle of the grid
        tasks = {}
        for cell in cells:
            for pin in cell.inputs:
                points = [Point(slew, load, side) for side in states[(cell.name, pin)]]
                sweep = self.sweep(cell, pin, points, SEARCH_MARGIN * drives[cell.name])
                tasks[(cell.name, pin)] = self.task(root / cell.name / f"{pin}_search", sweep,
                                                    netlists[cell.name], ports[cell.name])
        searched = run_all(tasks, self.jobs)

        # Grid sweeps and leakage
        tasks = {}
        picks = {}
        for cell in cells:
            for pin in cell.inputs:
                found = searched[(cell.name, pin)]
                pick = extremes([result.delay for result in found])
                picks[(cell.name, pin)] = pick
                resistance = drive_resistance(found, load)
                wanted = {(pick["slow_rise"], self.grid), (pick["slow_fall"], self.grid)}
                if len(found) > 1:
                    wanted |= {(pick["fast_rise"], self.fast_grid), (pick["fast_fall"], self.fast_grid)}
                for index, grid in sorted(wanted, key=lambda item: (item[0], item[1].size)):
                    side = states[(cell.name, pin)][index]
                    points = [Point(s, l, side) for s, l in grid.points()]
                    tasks[(cell.name, pin, index, grid.size)] = self.task(
                        root / cell.name / f"{pin}_state{index}_{grid.name}",
                        self.sweep(cell, pin, points, resistance), netlists[cell.name], ports[cell.name])
            tasks[(cell.name, "leakage")] = self.leakage_task(root / cell.name / "leakage", cell,
                                                              netlists[cell.name], ports[cell.name])
        swept = run_all(tasks, self.jobs)

        results = []
        for cell in cells:
            arcs = []
            capacitance = {}
            for pin in cell.inputs:
                pick = picks[(cell.name, pin)]
                found = searched[(cell.name, pin)]
                side_states = states[(cell.name, pin)]
                arc = Arc(pin, sense(cell, pin), side_states,
                          {edge: pick[f"slow_{edge}"] for edge in ("rise", "fall")},
                          {edge: pick[f"fast_{edge}"] for edge in ("rise", "fall")} if len(found) > 1 else {})
                for key, value in swept.items():
                    if key[0] == cell.name and key[1] == pin:
                        arc.tables[(key[2], key[3])] = value
                arcs.append(arc)
                capacitance[pin] = {edge: max(result.capacitance[edge] for result in found) for edge in ("rise", "fall")}
            results.append(CellResult(cell, areas[cell.name], arcs, capacitance, swept[(cell.name, "leakage")]))
        self.counter.seconds = time.monotonic() - started
        return results

    def leakage_task(self, folder, cell, netlist, ports):
        states = all_states(cell.inputs)
        deck = leakage_deck(cell.name, self.corner, cell.inputs, cell.output, states, self.kit, netlist.resolve(), ports)
        self.counter.processes += 1
        self.counter.operating_points += len(states)

        def run():
            return leakage_results(cell.name, self.corner, cell.inputs, states, run_ngspice(folder, deck, self.kit), f"{folder}/deck.log")
        return run
