import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from ibchar import CharacterisationError
from ibchar import deck as decks
from ibchar.characterise import Characteriser, extremes, lef_area, read_netlist
from ibchar.deck import Corner, Point, Sweep, section_values, sections, sweep_deck, sweep_results
from ibchar.function import read_cell, sense, sensitising_states, when
from ibchar.grid import grid, kit_path, read_conventions
from ibchar.run import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characteriser"
KIT_TYPICAL = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_TYPICAL_CORNER = Corner("kit_typ_1p20V_25C", "mos_tt", 1.20, 25)


@pytest.fixture(scope="module")
def conventions():
    return read_conventions()


def kit_cell(name):
    text = (kit_path() / KIT_TYPICAL).read_text()
    library = parse_liberty(text)
    return library.get_groups("cell", name)[0]


def table_value(group, slew_index, load_index):
    return float(group.get_array("values")[slew_index][load_index])


def extracted(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        subprocess.run(["signoff", "extract", "signoff/ibcells.toml", name], cwd=ROOT, check=True,
                       capture_output=True)
    return path


# CELL FUNCTIONS

def test_sensitising_states_of_the_central_cells():
    assert len(sensitising_states(read_cell(ROOT / "cells" / "ib_nand6_1.toml"), "C")) == 1
    assert len(sensitising_states(read_cell(ROOT / "cells" / "ib_aoi222_1.toml"), "B2")) == 9
    assert len(sensitising_states(read_cell(ROOT / "cells" / "ib_ao2222_2.toml"), "D1")) == 27


def test_senses_and_conditions():
    aoi = read_cell(ROOT / "cells" / "ib_aoi222_1.toml")
    mux = read_cell(ROOT / "cells" / "ib_ao2222_2.toml")
    assert sense(aoi, "A1") == "negative_unate"
    assert sense(mux, "A1") == "positive_unate"
    assert when({"A2": 1, "B1": 0, "B2": 1}) == "A2&!B1&B2"


def test_cell_that_is_not_unate_is_refused(conventions, tmp_path):
    cell = read_cell(CASES / "ib_test_xor2_1.toml")
    assert sense(cell, "A") == "non_unate"
    characteriser = Characteriser(KIT_TYPICAL_CORNER, conventions, grid(conventions, 4), grid(conventions, 4),
                                  kit_path(), tmp_path, 1)
    netlist = tmp_path / "ib_test_xor2_1.spice"
    netlist.write_text(".subckt ib_test_xor2_1 A B Y VDD VSS\n.ends\n")
    lef = tmp_path / "ib_test_xor2_1.lef"
    lef.write_text("MACRO ib_test_xor2_1\n  SIZE 1.92 BY 3.78 ;\nEND ib_test_xor2_1\n")
    with pytest.raises(CharacterisationError, match="A is not unate"):
        characteriser.characterise([cell], {cell.name: netlist}, {cell.name: lef})


def test_cell_description_with_two_outputs_is_refused(tmp_path):
    path = tmp_path / "ib_test_two_1.toml"
    path.write_text('pins = ["A", "Y", "Z", "VDD", "VSS"]\n[function]\nY = "!A"\nZ = "A"\n')
    with pytest.raises(CharacterisationError, match="one output"):
        read_cell(path)


def test_missing_cell_description_is_refused(tmp_path):
    with pytest.raises(CharacterisationError, match="cell file not found"):
        read_cell(tmp_path / "ib_none_1.toml")


# SIDE STATES

def test_slowest_and_fastest_states_in_both_orders():
    delays = [{"rise": 0.10, "fall": 0.30}, {"rise": 0.25, "fall": 0.12}, {"rise": 0.18, "fall": 0.20}]
    assert extremes(delays) == {"slow_rise": 1, "fast_rise": 0, "slow_fall": 0, "fast_fall": 1}
    assert extremes(delays[::-1]) == {"slow_rise": 1, "fast_rise": 2, "slow_fall": 2, "fast_fall": 1}


def test_equal_delays_keep_the_first_state():
    delays = [{"rise": 0.2, "fall": 0.2}, {"rise": 0.2, "fall": 0.2}]
    assert extremes(delays) == {"slow_rise": 0, "fast_rise": 0, "slow_fall": 0, "fast_fall": 0}


# NGSPICE OUTPUT

@pytest.fixture
def inverter_log():
    return (CASES / "inverter_point.txt").read_text()


def inverter_sweep(conventions, points, resistance=decks.DRIVE_RESISTANCE):
    return Sweep("sg13g2_inv_1", KIT_TYPICAL_CORNER, "A", "Y", True, ("A",), points,
                 (conventions.delay_pct, conventions.slew_pct), resistance)


def replace_line(text, name, line):
    return "\n".join(line if entry.startswith(name + " ") else entry for entry in text.splitlines()) + "\n"


def test_reads_a_point(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {})])
    result, = sweep_results(sweep, inverter_log, "inverter_point.txt")
    assert result.delay["fall"] == pytest.approx(0.1025918)
    assert result.slew["rise"] == pytest.approx(0.1028788)
    assert result.capacitance["rise"] == pytest.approx(3.70272e-15 / 1.2 * 1e12)


def test_energy_by_hand(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {})])
    result, = sweep_results(sweep, inverter_log, "inverter_point.txt")
    # Window 4.937 ns; VDD charge, less leakage over the window, times 1.2 V, less C V^2 on the rise
    window = 4.98700e-09 - 5e-11
    rise = 1.2 * (3.12105e-14 - 3.123436e-11 * window) - 0.0234e-12 * 1.2 ** 2
    fall = 1.2 * (-3.12614e-16 - 4.502712e-11 * window)
    assert window == pytest.approx(decks.window(0.0966, 0.0234, 20, 80), rel=1e-4)
    assert result.energy["rise"] == pytest.approx(rise * 1e12, rel=1e-3)
    assert result.energy["fall"] == pytest.approx(fall * 1e12, rel=1e-3)


def test_missing_measure_fails(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {})])
    text = replace_line(inverter_log, "s_rise_0", "")
    with pytest.raises(CharacterisationError, match="sg13g2_inv_1 .*arc A to Y.*slew 0.0966 ns, load 0.0234 pF.*"
                                                    "measure s_rise_0 missing"):
        sweep_results(sweep, text, "inverter_point.txt")


def test_garbled_line_fails(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {})])
    text = replace_line(inverter_log, "d_fall_0", "d_fall_0            =  1.02x5918e-10 targ=  2.330918e-10")
    with pytest.raises(CharacterisationError, match="garbled line for d_fall_0"):
        sweep_results(sweep, text, "inverter_point.txt")


def test_failed_measure_fails(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {})])
    text = replace_line(inverter_log, "d_rise_0", " meas tran d_rise_0 trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1 failed!")
    with pytest.raises(CharacterisationError, match="measure d_rise_0 failed"):
        sweep_results(sweep, text, "inverter_point.txt")


def test_run_that_does_not_converge_fails(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {})])
    text = inverter_log.replace("No. of Data Rows : 332", "doAnalyses: TRAN:  Timestep too small; time = 1e-10", 1)
    with pytest.raises(CharacterisationError, match="did not converge"):
        sweep_results(sweep, text, "inverter_point.txt")


GMIN_FAILED = ["Warning: Dynamic gmin stepping failed", "Note: Starting true gmin stepping",
               "Warning: True gmin stepping failed"]


def test_operating_point_found_by_source_stepping_is_read():
    lines = [*GMIN_FAILED, "Note: Starting source stepping", "Note: Source stepping completed", "vvdd#branch = -1e-12"]
    assert section_values(lines, ["vvdd#branch"], "state") == {"vvdd#branch": -1e-12}


@pytest.mark.parametrize("lines", [
    [*GMIN_FAILED, "vvdd#branch = -1e-12"],
    [*GMIN_FAILED, "Note: Starting source stepping", "Warning: source stepping failed", "vvdd#branch = -1e-12"],
    ["Note: Source stepping completed", *GMIN_FAILED, "vvdd#branch = -1e-12"],
], ids=["no_source_stepping", "source_stepping_failed", "gmin_failed_after_source_stepping"])
def test_gmin_stepping_failure_without_source_stepping_after_it_fails(lines):
    with pytest.raises(CharacterisationError, match="did not converge"):
        section_values(lines, ["vvdd#branch"], "state")


def test_output_that_stops_early_fails(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {}), Point(0.0966, 0.0648, {})])
    with pytest.raises(CharacterisationError, match="no output for point 1"):
        sweep_results(sweep, inverter_log, "inverter_point.txt")


def test_edge_that_has_not_settled_fails(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {})])
    text = replace_line(inverter_log, "v_rise_0", "v_rise_0            =  1.186000e+00")
    with pytest.raises(CharacterisationError, match="the window is too short"):
        sweep_results(sweep, text, "inverter_point.txt")


def test_edge_just_inside_the_settling_band_is_read(conventions, inverter_log):
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.0234, {})])
    text = replace_line(inverter_log, "v_rise_0", "v_rise_0            =  1.189000e+00")
    assert sweep_results(sweep, text, "inverter_point.txt")


def test_duplicate_point_marker_fails():
    with pytest.raises(CharacterisationError, match="appears twice"):
        sections("@point 0\n@point 0\n", "@point", 1, "log")


def test_value_that_is_not_finite_fails():
    with pytest.raises(CharacterisationError, match="not a finite number"):
        section_values(["d_rise_0 = nan"], ["d_rise_0"], "point")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="extracted netlist not found"):
        read_netlist(tmp_path / "ib_nand6_1.spice", "ib_nand6_1")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "ib_nand6_1.spice"
    path.write_text(".subckt ib_other_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(CharacterisationError, match="no .subckt ib_nand6_1"):
        read_netlist(path, "ib_nand6_1")


def test_netlist_without_an_input_port_fails(conventions):
    sweep = Sweep("ib_nand6_1", KIT_TYPICAL_CORNER, "A", "Y", True, ("A", "B"), [Point(0.0966, 0.0234, {"B": 1})],
                  (conventions.delay_pct, conventions.slew_pct))
    with pytest.raises(CharacterisationError, match="lack B"):
        sweep_deck(sweep, kit_path(), Path("ib_nand6_1.spice"), ["A", "Y", "VDD", "VSS"])


def test_area_from_a_lef_of_one_macro(tmp_path):
    path = tmp_path / "ib_test_1.lef"
    path.write_text("MACRO ib_test_1\n  CLASS CORE ;\n  SIZE 2.88 BY 3.78 ;\nEND ib_test_1\n")
    assert lef_area(path, "ib_test_1") == pytest.approx(10.8864)
    with pytest.raises(CharacterisationError, match="one MACRO ib_other_1"):
        lef_area(path, "ib_other_1")


# SIMULATION

def test_kit_inverter_beside_the_kit_liberty(conventions, tmp_path):
    # Slew 0.0966 ns and load 0.18 pF are the kit's index points 1 and 5
    netlist = extracted("sg13g2_inv_1")
    ports = read_netlist(netlist, "sg13g2_inv_1")
    sweep = inverter_sweep(conventions, [Point(0.0966, 0.18, {})])
    log = run_ngspice(tmp_path / "run", sweep_deck(sweep, kit_path(), netlist, ports), kit_path())
    result, = sweep_results(sweep, log, "inverter")

    cell = kit_cell("sg13g2_inv_1")
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    kit = {name: table_value(timing.get_groups(name)[0], 1, 5)
           for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    assert result.delay["rise"] == pytest.approx(kit["cell_rise"], rel=0.10)
    assert result.delay["fall"] == pytest.approx(kit["cell_fall"], rel=0.10)
    assert result.slew["rise"] == pytest.approx(kit["rise_transition"], rel=0.05)
    assert result.slew["fall"] == pytest.approx(kit["fall_transition"], rel=0.05)
    capacitance = float(cell.get_groups("pin", "A")[0].get("capacitance"))
    assert result.capacitance["rise"] == pytest.approx(capacitance, rel=0.15)
    assert result.capacitance["fall"] == pytest.approx(capacitance, rel=0.15)


def test_point_past_the_window_limit_fails(conventions, tmp_path):
    # 300 ohm sizes a window of 0.77 ns at 0.3 pF, where the inverter's edge takes longer
    netlist = extracted("sg13g2_inv_1")
    ports = read_netlist(netlist, "sg13g2_inv_1")
    inside = inverter_sweep(conventions, [Point(0.0966, 0.001, {})], resistance=300)
    log = run_ngspice(tmp_path / "inside", sweep_deck(inside, kit_path(), netlist, ports), kit_path())
    assert sweep_results(inside, log, "inside")

    past = inverter_sweep(conventions, [Point(0.0966, 0.3, {})], resistance=300)
    log = run_ngspice(tmp_path / "past", sweep_deck(past, kit_path(), netlist, ports), kit_path())
    with pytest.raises(CharacterisationError, match="slew 0.0966 ns, load 0.3 pF.*(window is too short|failed|missing)"):
        sweep_results(past, log, "past")
