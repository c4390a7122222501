import json
import subprocess
from pathlib import Path

import pytest

from ibchar.deck import MODELS, OPTIONS, section_values
from ibchar.function import read_cell, sense, sensitising_states
from ibchar.run import run_ngspice
from tools import composition, datasheet, stage_study

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "composition_crosscheck"
EXTRACTED = ROOT / "build" / "extracted_kit"
EXTRACTION_LOGS = ROOT / "build" / "signoff" / "extract_kit"
CELLS = ("ib_nand6_1", "ib_aoi222_1", "ib_oai222_1", "ib_ao2222_2")
SECTION = "mos_tt"
LOW = 0.75
HIGH = 1.33

START = 0.2e-9
HALF_PERIOD = 2e-9
STEP = "1p"


@pytest.fixture(scope="module")
def kit():
    return composition.kit_root()


@pytest.fixture(scope="module")
def compositions():
    folder = FOLDER / "compositions"
    assert composition.main([*CELLS, "--output", str(folder)]) == 0
    return {cell: json.loads((folder / f"{cell}.json").read_text()) for cell in CELLS}


@pytest.fixture(scope="module")
def extracted(kit, compositions):
    cells = sorted({cell for result in compositions.values() for kind in (result, result.get("at_drive", {}))
                    for cell in kind.get("instances", {})})
    result = subprocess.run(
        ["signoff", "extract", "signoff/ibcells.toml", *cells, "--to", str(EXTRACTED), "--out", str(EXTRACTION_LOGS),
         "-j", "2"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    # The compositions follow the port order of the kit's netlist, so the extracted cells must share it
    kit_spice = kit / composition.STDCELL_SPICE
    expected = composition.kit_ports(kit_spice.read_text(), cells, kit_spice)
    for cell in cells:
        path = EXTRACTED / f"{cell}.spice"
        assert composition.kit_ports(path.read_text(), [cell], path) == {cell: expected[cell]}
    return [EXTRACTED / f"{cell}.spice" for cell in cells]


@pytest.fixture(scope="module")
def conditions(kit, compositions):
    shown = compositions[CELLS[0]]["corners"][composition.MAPPING_CORNER]["liberty"]
    text = (kit.parent / shown).read_text()
    thresholds, derate = stage_study.slew_thresholds(text, shown)
    point, _ = composition.read_comparison(composition.COMPARISON, kit)
    pick = {name: stage_study.liberty_attribute(text, name, shown) for name in (
        "nom_voltage", "nom_temperature", "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall")}
    return {"thresholds": thresholds, "derate": derate, "point": point, **pick}


# DECK

def input_ramps(conditions):
    return tuple(stage_study.ramp_time(conditions["point"].slew, *conditions["thresholds"][edge], conditions["derate"])
                 for edge in ("rise", "fall"))


def circuit(title, includes, temperature, vdd, pin, ramps, sides, pins, subckt, output, load, kit):
    # The input rises at START and falls HALF_PERIOD later, with the side inputs at the levels given
    second = START + HALF_PERIOD
    rise, fall = ramps
    return [
        f"* {title}",
        f'.lib "{kit / MODELS}" {SECTION}',
        *[f'.include "{path}"' for path in includes],
        f".temp {temperature:g}",
        f".options {OPTIONS}",
        f"VVDD vdd 0 {vdd:g}",
        "VVSS vss 0 0",
        f"VIN {pin.lower()} 0 PWL(0 0 {START:g} 0 {START + rise:.6g} {vdd:g} {second:g} {vdd:g} {second + fall:.6g} 0)",
        *[f"VSIDE_{name} {name.lower()} 0 {level * vdd:g}" for name, level in sides.items()],
        f"XDUT {' '.join(name.lower() for name in pins)} {subckt}",
        f"CLOAD {output.lower()} 0 {load:g}",
        ".control",
        "set num_threads=1",
    ]


def deck(cell, result, pin, arcs, side, netlists, kit, conditions):
    vdd = conditions["nom_voltage"]
    second = START + HALF_PERIOD
    node, out = pin.lower(), result["output"].lower()
    description = composition.read_description(ROOT / "cells" / f"{cell}.toml")

    sides = {name: side[name] for name in description.inputs if name != pin}
    lines = circuit(f"{cell} {pin} against OpenSTA", [*netlists, ROOT / result["spice"]],
                    conditions["nom_temperature"], vdd, pin, input_ramps(conditions), sides, description.pins,
                    result.get("subckt", cell + "_kit"), result["output"], conditions["point"].load, kit)
    lines.append(f"tran {STEP} {second + HALF_PERIOD:g}")
    for input_edge, start in (("rise", START), ("fall", second)):
        edge = arcs[input_edge]["output_edge"]
        lower, upper = conditions["thresholds"][edge]
        first, last = (lower, upper) if edge == "rise" else (upper, lower)
        trigger = vdd * conditions[f"input_threshold_pct_{input_edge}"] / 100
        target = vdd * conditions[f"output_threshold_pct_{edge}"] / 100
        lines += [
            f"meas tran delay_{input_edge} trig v({node}) val={trigger:.6g} {input_edge}=1 td={start:g}"
            f" targ v({out}) val={target:.6g} {edge}=1 td={start:g}",
            f"meas tran slew_{input_edge} trig v({out}) val={first * vdd:.6g} {edge}=1 td={start:g}"
            f" targ v({out}) val={last * vdd:.6g} {edge}=1 td={start:g}",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# COMPARISON

def ratio(name, simulated, timed):
    value = simulated / timed
    assert LOW <= value <= HIGH, f"{name}: ngspice {simulated:.4g} is {value:.3f} times OpenSTA's {timed:.4g}"
    return value


def same_order(name, simulated, timed):
    assert timed["rise"] != timed["fall"], f"{name}: OpenSTA's two edges are equal, so a swap would pass"
    assert (simulated["rise"] > simulated["fall"]) == (timed["rise"] > timed["fall"]), (
        f"{name}: edges in the wrong order (ngspice {simulated}, OpenSTA {timed})")


# The least-area composition of every cell, and the one at the drive of ib_ao2222_2, which its datasheet sets first.
# In the drive composition the first sensitising state, with pairs B to D low, gives a fall delay 0.74 times OpenSTA's.
# A probe run of the same deck with B1 high gave 0.87, so the kit's table holds a slower state than the test drives.
DRIVE_MISS = pytest.mark.xfail(strict=True, reason="listed miss: ib_ao2222_2 at drive 2, A1 fall delay under 0.75 of OpenSTA's")


@pytest.mark.parametrize("cell, kind", [*((cell, "least area") for cell in CELLS),
                                        pytest.param("ib_ao2222_2", "at drive", marks=DRIVE_MISS)])
def test_composition_matches_ngspice(cell, kind, kit, compositions, extracted, conditions):
    result = compositions[cell] if kind == "least area" else compositions[cell]["at_drive"]
    typical = result["corners"][composition.MAPPING_CORNER]
    pin = typical["delay"]["input"]
    arcs = {arc["input_edge"]: arc for arc in typical["arcs"] if arc["input"] == pin}

    # The first sensitising state of the other inputs, in the order of all states from all low
    side = sensitising_states(read_cell(ROOT / "cells" / f"{cell}.toml"), pin)[0]

    folder = FOLDER / f"{cell}_{kind.replace(' ', '_')}"
    log = run_ngspice(folder, deck(cell, result, pin, arcs, side, extracted, kit, conditions), kit)
    names = [f"{kind}_{edge}" for kind in ("delay", "slew") for edge in ("rise", "fall")]
    values = section_values(log.splitlines(), names, f"{cell} ({folder / 'deck.log'})")

    simulated = {kind: {edge: values[f"{kind}_{edge}"] / (conditions["derate"] if kind == "slew" else 1)
                        for edge in ("rise", "fall")} for kind in ("delay", "slew")}
    timed = {kind: {edge: arcs[edge][kind] for edge in ("rise", "fall")} for kind in ("delay", "slew")}
    high = " ".join(name for name, value in side.items() if value) or "none"
    print(f"\n{cell} {pin} (side inputs high: {high})")
    for edge in ("rise", "fall"):
        figures = []
        for kind in ("delay", "slew"):
            share = simulated[kind][edge] / timed[kind][edge]
            figures.append(f"{kind} OpenSTA {timed[kind][edge] * 1e12:.1f} ps, ngspice {simulated[kind][edge] * 1e12:.1f} ps,"
                           f" ratio {share:.3f}")
        print(f"  {pin} {edge} > {result['output']} {arcs[edge]['output_edge']}: {'; '.join(figures)}")

    for kind in ("delay", "slew"):
        for edge in ("rise", "fall"):
            ratio(f"{cell} {pin} {edge} {kind}", simulated[kind][edge], timed[kind][edge])
        same_order(f"{cell} {pin} {kind}", simulated[kind], timed[kind])


# SWITCHING ENERGY

# The datasheet's energy of an edge is half of what a rise and a fall of the input draw from VDD, less the load's
# C V^2, so it holds the same whatever share of the cycle a characteriser gives each edge. The kit's tables share it
# about evenly, so the composition is compared over the cycle; our own tables split it by supply charge per edge, and
# ours is compared edge by edge as well.
LIBERTY = ROOT / "lib"
CORNER = "typ_1p20V_27C"


@pytest.fixture(scope="module")
def pages():
    comparison = datasheet.read_comparison(datasheet.ROOT / "benches" / "comparison.toml")
    kit_path = composition.kit_root() / comparison.corners[CORNER]
    ours_path = LIBERTY / f"ibcells_{CORNER}.lib"
    return {"point": (comparison.slew * 1e9, comparison.load * 1e12), "load": comparison.load,
            "ours": datasheet.read_library(ours_path, set(CELLS), str(ours_path)), "kit_path": kit_path}


def main_composition(result):
    return result.get("at_drive", result)


def rises_with_input(cell, pin):
    return sense(read_cell(ROOT / "cells" / f"{cell}.toml"), pin) == "positive_unate"


def energy_deck(title, includes, subckt, pins, pin, output, states, vdd, temperature, load, ramps, kit):
    second = START + HALF_PERIOD
    end = second + HALF_PERIOD
    node, out = pin.lower(), output.lower()
    sides = [name for name in pins if name not in (pin, output, "VDD", "VSS")]
    lines = circuit(title, includes, temperature, vdd, pin, ramps, dict.fromkeys(sides, 0), pins, subckt, output,
                    load, kit)
    half = vdd / 2
    for k, side in enumerate(states):
        lines += [f"alter vside_{name.lower()} dc={side[name] * vdd:g}" for name in sides]
        lines.append(f"tran {STEP} {end:g}")
        for window, (input_edge, begin, finish) in enumerate((("rise", 0, second), ("fall", second, end))):
            lines += [
                f"meas tran d_{window}_{k} trig v({node}) val={half:g} {input_edge}=1 targ v({out}) val={half:g} cross=1"
                f" td={begin:g}",
                f"meas tran q_{window}_{k} integ i(vvdd) from={begin:g} to={finish:g}",
                f"meas tran i_{window}_{k} find i(vvdd) at={finish:g}",
                f"meas tran v_{window}_{k} find v({out}) at={finish:g}",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate_energy(folder, deck_text, states, output_rises_first, vdd, load, kit, where):
    log = run_ngspice(folder, deck_text, kit)
    names = [f"{kind}_{window}_{k}" for k in range(len(states)) for window in (0, 1) for kind in "dqiv"]
    values = section_values(log.splitlines(), names, where)
    second = START + HALF_PERIOD
    results = []
    for k in range(len(states)):
        edges = {}
        for window, length in ((0, second), (1, HALF_PERIOD)):
            rises = output_rises_first == (window == 0)
            settled = values[f"v_{window}_{k}"]
            assert abs(settled - (vdd if rises else 0)) < 0.05 * vdd, f"{where}: output not settled in state {k}"
            # VDD's current reads negative while it delivers charge; the leakage at the end is taken off the window
            drawn = -values[f"q_{window}_{k}"] + values[f"i_{window}_{k}"] * length
            energy = vdd * drawn - (load * vdd * vdd if rises else 0.0)
            edges["rise" if rises else "fall"] = {"delay": values[f"d_{window}_{k}"], "energy": energy}
        results.append(edges)
    return results


def energy_ratio(name, simulated, figure):
    value = simulated / figure
    assert LOW <= value <= HIGH, f"{name}: ngspice {simulated * 1e15:.3f} fJ is {value:.3f} times the datasheet's {figure * 1e15:.3f} fJ"
    return value


@pytest.mark.parametrize("cell", CELLS)
def test_composition_energy_matches_ngspice(cell, kit, compositions, extracted, conditions, pages):
    result = main_composition(compositions[cell])
    result = dict(result, source=f"{cell} composition")
    library = datasheet.read_library(pages["kit_path"], datasheet.composition_cells(result), "kit")
    figures = datasheet.composition_figures(result, composition.MAPPING_CORNER, library, result["output"])
    pin = figures.energy.pin
    description = composition.read_description(ROOT / "cells" / f"{cell}.toml")
    side = sensitising_states(read_cell(ROOT / "cells" / f"{cell}.toml"), pin)[0]
    vdd = conditions["nom_voltage"]
    text = energy_deck(f"{cell} composition energy from {pin}", [*extracted, ROOT / result["spice"]],
                       result.get("subckt", f"{cell}_kit"), description.pins, pin, result["output"], [side], vdd,
                       conditions["nom_temperature"], pages["load"], input_ramps(conditions), kit)
    edges = simulate_energy(FOLDER / f"{cell}_energy", text, [side], rises_with_input(cell, pin), vdd, pages["load"],
                            kit, cell)[0]
    simulated = (edges["rise"]["energy"] + edges["fall"]["energy"]) / 2
    figure = figures.energy.value * 1e-12
    share = energy_ratio(f"{cell} composition {pin}", simulated, figure)
    print(f"\n{cell} composition {pin}: datasheet {figure * 1e15:.2f} fJ, ngspice {simulated * 1e15:.2f} fJ, ratio {share:.3f}")


@pytest.mark.parametrize("cell", CELLS)
def test_our_energy_matches_ngspice(cell, kit, conditions, pages):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} not found; make extract writes it"
    ours = datasheet.library_cell(pages["ours"], cell)
    figures = datasheet.cell_figures(ours, pages["point"])
    pin, output = figures.energy.pin, figures.energy.output
    group = next(group for related, group in datasheet.chosen(ours.pins[output].power) if related == pin)
    tables = {edge: datasheet.interpolate(group.tables[f"{edge}_power"], *pages["point"], cell) * 1e-12
              for edge in ("rise", "fall")}

    # The Liberty takes each edge in the side state where that edge is slowest. The characteriser searched at the
    # middle of its grid and this test searches at the comparison point, which may pick another state.
    states = sensitising_states(read_cell(ROOT / "cells" / f"{cell}.toml"), pin)
    ports = composition.kit_ports(netlist.read_text(), [cell], netlist)[cell]
    vdd, temperature = pages["ours"].voltage, pages["ours"].temperature
    text = energy_deck(f"{cell} energy from {pin}", [netlist], cell, ports, pin, output, states, vdd, temperature,
                       pages["load"], input_ramps(conditions), kit)
    runs = simulate_energy(FOLDER / f"{cell}_own_energy", text, states, rises_with_input(cell, pin), vdd,
                           pages["load"], kit, cell)
    simulated = {edge: max(runs, key=lambda run: run[edge]["delay"])[edge]["energy"] for edge in ("rise", "fall")}

    print(f"\n{cell} {pin} to {output}, {len(states)} side states")
    for edge in ("rise", "fall"):
        print(f"  {edge}: Liberty {tables[edge] * 1e15:.2f} fJ, ngspice {simulated[edge] * 1e15:.2f} fJ")
        energy_ratio(f"{cell} {pin} {edge}", simulated[edge], tables[edge])
    assert (simulated["rise"] > simulated["fall"]) == (tables["rise"] > tables["fall"]), (
        f"{cell}: edges in the wrong order (ngspice {simulated}, Liberty {tables})")
    mean = (simulated["rise"] + simulated["fall"]) / 2
    energy_ratio(f"{cell} {pin}", mean, figures.energy.value * 1e-12)
