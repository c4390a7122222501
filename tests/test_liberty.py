import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ibchar.grid import kit_path
from ibchar.run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "ibcells_typ_1p20V_27C.lib"
SLOW = ROOT / "lib" / "ibcells_slow_1p08V_125C.lib"
LIBERTY = [TYPICAL, SLOW]
CELLS = ["ib_nand6_1", "ib_aoi222_1", "ib_oai222_1", "ib_ao2222_2"]
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
SUPPLY = 1.2


@pytest.fixture(scope="module")
def typical():
    return parse_liberty(TYPICAL.read_text())


def cell(library, name):
    return library.get_groups("cell", name)[0]


def numbers(value):
    return [float(word) for word in str(value[0]).strip('"').split(",")]


def table(group, slew, load):
    slews, loads = numbers(group.get("index_1")), numbers(group.get("index_2"))
    return float(group.get_array("values")[slews.index(slew)][loads.index(load)])


def netlist(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; make library extracts it"
    return path


# READING AND WRITING

@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.name)
def test_opensta_reads_with_no_warning(path, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "cells 4" in output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output


@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.name)
def test_round_trip_through_the_writer_keeps_every_attribute(path):
    text = path.read_text()
    assert str(parse_liberty(text)) + "\n" == text


@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.name)
def test_no_wire_load_groups(path):
    library = parse_liberty(path.read_text())
    assert not [group for group in library.groups if group.group_name.startswith("wire_load")]


def test_verilog_delays_come_from_the_typical_liberty():
    models = [str(ROOT / "cells" / f"{name}.v") for name in CELLS]
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "tools/specify.py", "--check",
                             "--liberty", "lib/ibcells_typ_1p20V_27C.lib", *models],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_hold_analysis_sees_the_fastest_side_state(tmp_path):
    (tmp_path / "top.v").write_text(
        "module top (a1, a2, b1, b2, c1, c2, y);\n"
        "  input a1, a2, b1, b2, c1, c2;\n"
        "  output y;\n"
        "  ib_aoi222_1 gate (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .C1(c1), .C2(c2), .Y(y));\n"
        "endmodule\n")
    (tmp_path / "paths.tcl").write_text(
        f"read_liberty {TYPICAL}\nread_verilog top.v\nlink_design top\n"
        "set_input_transition 0.0966 [all_inputs]\nset_load 0.0115 [get_ports y]\n"
        "report_checks -path_delay min_max -from [get_ports a1] -to [get_ports y] -unconstrained -digits 4\nexit\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "paths.tcl"], cwd=tmp_path,
                            capture_output=True, text=True)
    arrivals = re.findall(r"Path Type: (min|max).*?([\d.]+)\s+data arrival time", result.stdout, re.DOTALL)
    times = {kind: float(value) for kind, value in arrivals}
    assert set(times) == {"min", "max"}, result.stdout + result.stderr
    assert times["min"] < 0.95 * times["max"]


# FIGURES THAT SIGNOFF DOES NOT SIMULATE AGAIN

@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.name)
def test_limits_are_the_top_index_points(path):
    library = parse_liberty(path.read_text())
    for name in CELLS:
        group = cell(library, name)
        output = [pin for pin in group.get_groups("pin") if str(pin.get("direction")).strip('"') == "output"][0]
        assert float(output.get("max_capacitance")) == 0.3
        for pin in group.get_groups("pin"):
            if str(pin.get("direction")).strip('"') == "input":
                assert float(pin.get("max_transition")) == 2.5074


@pytest.mark.parametrize("path", LIBERTY, ids=lambda path: path.name)
def test_cell_leakage_is_the_mean_of_its_states(path):
    library = parse_liberty(path.read_text())
    for name in CELLS:
        group = cell(library, name)
        states = [float(leakage.get("value")) for leakage in group.get_groups("leakage_power")]
        assert len(states) == 2 ** (len(group.get_groups("pin")) - 1)
        assert float(group.get("cell_leakage_power")) == pytest.approx(sum(states) / len(states), rel=1e-5)


def second_deck(body, control):
    return "\n".join([
        "* second simulation",
        f'.lib "{kit_path() / MODELS}" mos_tt',
        f'.include "{netlist("ib_nand6_1")}"',
        ".temp 27",
        ".options method=gear reltol=1e-4",
        f"VVDD vdd 0 {SUPPLY}",
        "VVSS vss 0 0",
        *body,
        "XDUT a b c d e f y vdd vss ib_nand6_1",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


def values(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+(?:#branch)?)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_leakage_of_a_state_by_a_second_simulation(typical, tmp_path):
    # State A&B&C&!D&E&F: VDD and the five high inputs, all sources as signoff counts them
    high = ["a", "b", "c", "e", "f"]
    body = [f"V{pin} {pin} 0 {SUPPLY if pin in high else 0}" for pin in "abcdef"]
    control = ["op", "print vvdd#branch " + " ".join(f"v{pin}#branch" for pin in high)]
    log = run_ngspice(tmp_path / "leakage", second_deck(body, control), kit_path())
    currents = values(log)
    watts = -SUPPLY * (currents["vvdd#branch"] + sum(currents[f"v{pin}#branch"] for pin in high))

    states = {str(group.get("when")).strip('"'): float(group.get("value"))
              for group in cell(typical, "ib_nand6_1").get_groups("leakage_power")}
    assert states["A&B&C&!D&E&F"] == pytest.approx(watts * 1e12, rel=0.02)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_and_capacitance_of_pin_c_by_a_second_simulation(typical, tmp_path, edge):
    # Slew 0.0966 ns and load 0.0234 pF, points of every grid, each edge from its operating point
    # in a fixed 12 ns window
    slew, load, start, window = 0.0966, 0.0234, 0.1e-9, 12e-9
    ramp = slew * 1e-9 / 0.6
    low, high = (0, SUPPLY) if edge == "rise" else (SUPPLY, 0)
    body = [f"V{pin} {pin} 0 {SUPPLY}" for pin in "abdef"]
    body += [f"VC c 0 PWL(0 {low} {start} {low} {start + ramp} {high})", f"CLOAD y 0 {load}p"]
    end = start + window
    control = [
        f"tran 5p {end * 1.01}",
        f"meas tran supply integ i(vvdd) from={start} to={end}",
        f"meas tran leak find i(vvdd) at={end}",
        f"meas tran input integ i(vc) from={start} to={end}",
    ]
    log = run_ngspice(tmp_path / edge, second_deck(body, control), kit_path())
    measured = values(log)

    # C rising makes Y fall, so the input's edge names the other edge of the output
    output = "fall" if edge == "rise" else "rise"
    joules = SUPPLY * (-measured["supply"] + measured["leak"] * window)
    if output == "rise":
        joules -= load * 1e-12 * SUPPLY ** 2
    capacitance = abs(measured["input"]) / SUPPLY

    group = cell(typical, "ib_nand6_1")
    power = [group for group in group.get_groups("pin", "Y")[0].get_groups("internal_power")
             if str(group.get("related_pin")).strip('"') == "C"][0]
    assert table(power.get_groups(f"{output}_power")[0], slew, load) == pytest.approx(joules * 1e12, rel=0.10)
    pin = group.get_groups("pin", "C")[0]
    assert float(pin.get(f"{edge}_capacitance")) == pytest.approx(capacitance * 1e12, rel=0.05)
