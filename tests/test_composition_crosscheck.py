import json
import subprocess
from pathlib import Path

import pytest

from ibchar.deck import MODELS, OPTIONS, section_values
from ibchar.function import read_cell, sensitising_states
from ibchar.run import run_ngspice
from tools import composition, stage_study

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
    cells = sorted({cell for result in compositions.values() for cell in result["instances"]})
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

def deck(cell, result, pin, arcs, side, netlists, kit, conditions):
    vdd = conditions["nom_voltage"]
    slew = conditions["point"].slew
    rise = stage_study.ramp_time(slew, *conditions["thresholds"]["rise"], conditions["derate"])
    fall = stage_study.ramp_time(slew, *conditions["thresholds"]["fall"], conditions["derate"])
    second = START + HALF_PERIOD
    node, out = pin.lower(), result["output"].lower()
    description = composition.read_description(ROOT / "cells" / f"{cell}.toml")

    lines = [
        f"* {cell} {pin} against OpenSTA",
        f'.lib "{kit / MODELS}" {SECTION}',
        *[f'.include "{path}"' for path in netlists],
        f'.include "{ROOT / result["spice"]}"',
        f".temp {conditions['nom_temperature']:g}",
        f".options {OPTIONS}",
        f"VVDD vdd 0 {vdd:g}",
        "VVSS vss 0 0",
        f"VIN {node} 0 PWL(0 0 {START:g} 0 {START + rise:.6g} {vdd:g} {second:g} {vdd:g} {second + fall:.6g} 0)",
        *[f"VSIDE_{name} {name.lower()} 0 {side[name] * vdd:g}" for name in description.inputs if name != pin],
        f"XDUT {' '.join(name.lower() for name in description.pins)} {cell}_kit",
        f"CLOAD {out} 0 {conditions['point'].load:g}",
        ".control",
        "set num_threads=1",
        f"tran {STEP} {second + HALF_PERIOD:g}",
    ]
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


@pytest.mark.parametrize("cell", CELLS)
def test_composition_matches_ngspice(cell, kit, compositions, extracted, conditions):
    result = compositions[cell]
    typical = result["corners"][composition.MAPPING_CORNER]
    pin = typical["delay"]["input"]
    arcs = {arc["input_edge"]: arc for arc in typical["arcs"] if arc["input"] == pin}

    # The first sensitising state of the other inputs, in the order of all states from all low
    side = sensitising_states(read_cell(ROOT / "cells" / f"{cell}.toml"), pin)[0]

    folder = FOLDER / cell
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
