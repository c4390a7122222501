import itertools
import tomllib
from pathlib import Path

import pytest

from tools import stage_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stage_study"
CELL = ROOT / "cells" / "ib_ao2222_2.cdl"

StudyError = stage_study.StudyError
PAIRS = [["A1", "A2"], ["B1", "B2"], ["C1", "C2"], ["D1", "D2"]]


def circuit(name, delay, slew, fingers=20):
    return {"name": name, "delay": delay, "slew": slew, "fingers": fingers}


# PICK

def test_smaller_delay_wins_in_both_orders():
    fast = circuit("fast", 250e-12, 90e-12)
    slow = circuit("slow", 300e-12, 80e-12)
    assert stage_study.pick([fast, slow], 0.02) == (fast, "delay")
    assert stage_study.pick([slow, fast], 0.02) == (fast, "delay")


def test_delays_within_tolerance_leave_the_choice_to_the_slew():
    sharp = circuit("sharp", 201e-12, 70e-12)
    soft = circuit("soft", 200e-12, 90e-12)
    assert stage_study.pick([sharp, soft], 0.02) == (sharp, "slew")
    assert stage_study.pick([soft, sharp], 0.02) == (sharp, "slew")


def test_delay_at_the_tolerance_counts_as_equal():
    edge = circuit("edge", 204e-12, 70e-12)
    best = circuit("best", 200e-12, 90e-12)
    assert stage_study.pick([edge, best], 0.02) == (edge, "slew")


def test_delay_just_past_the_tolerance_decides():
    past = circuit("past", 204.1e-12, 70e-12)
    best = circuit("best", 200e-12, 90e-12)
    assert stage_study.pick([past, best], 0.02) == (best, "delay")
    assert stage_study.pick([best, past], 0.02) == (best, "delay")


def test_fewer_fingers_decide_when_delay_and_slew_are_equal():
    small = circuit("small", 201e-12, 81e-12, fingers=20)
    large = circuit("large", 200e-12, 80e-12, fingers=24)
    assert stage_study.pick([large, small], 0.02) == (small, "fingers")
    assert stage_study.pick([small, large], 0.02) == (small, "fingers")


def test_equal_within_tolerance_on_every_figure_takes_the_smaller_delay():
    first = circuit("first", 201e-12, 80e-12)
    second = circuit("second", 200e-12, 81e-12)
    assert stage_study.pick([first, second], 0.02) == (second, "delay within 2%")
    assert stage_study.pick([second, first], 0.02) == (second, "delay within 2%")


def test_identical_circuits_fail():
    with pytest.raises(StudyError, match="one and two cannot be told apart"):
        stage_study.pick([circuit("one", 2e-10, 8e-11), circuit("two", 2e-10, 8e-11)], 0.02)


@pytest.mark.parametrize("value, message", [
    (None, "figure slew is not a number: None"),
    ("9.0e-11", "figure slew is not a number: '9.0e-11'"),
    (True, "figure slew is not a number: True"),
    (float("nan"), "figure slew is not a positive finite number: nan"),
    (0.0, "figure slew is not a positive finite number: 0.0"),
    (-9e-11, "figure slew is not a positive finite number"),
])
def test_garbled_figure_fails(value, message):
    garbled = circuit("garbled", 2e-10, value)
    with pytest.raises(StudyError, match=f"garbled: {message}"):
        stage_study.pick([circuit("good", 3e-10, 9e-11), garbled], 0.02)


def test_missing_figure_fails():
    incomplete = {"name": "incomplete", "delay": 2e-10, "fingers": 20}
    with pytest.raises(StudyError, match="incomplete: figure slew missing"):
        stage_study.pick([incomplete, circuit("good", 3e-10, 9e-11)], 0.02)


def test_nothing_to_pick_fails():
    with pytest.raises(StudyError, match="no circuits"):
        stage_study.pick([], 0.02)


def test_tolerance_not_a_fraction_fails():
    with pytest.raises(StudyError, match="not a fraction"):
        stage_study.pick([circuit("one", 2e-10, 8e-11)], 2)


def test_pins_compared_on_delay_and_slew_only():
    near = {"name": 1, "delay": 180e-12, "slew": 80e-12}
    far = {"name": 2, "delay": 230e-12, "slew": 80e-12}
    assert stage_study.pick([far, near], 0.02, ("delay", "slew")) == (near, "delay")


def test_cell_agrees_with_its_candidate_within_tolerance():
    cell = circuit("cell", 203e-12, 53.3e-12, fingers=26)
    candidate = circuit("candidate", 203.0e-12, 54.3e-12, fingers=26)
    assert stage_study.differences(cell, candidate, 0.02) == []
    slower = circuit("slower", 216.5e-12, 58.6e-12, fingers=26)
    assert stage_study.differences(slower, candidate, 0.02) == ["delay", "slew"]


def test_cell_without_a_figure_fails_the_agreement():
    with pytest.raises(StudyError, match="cell: figure fingers missing"):
        stage_study.differences({"name": "cell", "delay": 2e-10, "slew": 5e-11}, circuit("candidate", 2e-10, 5e-11), 0.02)


# CAPACITANCE LIMIT

def test_capacitance_at_the_limit_with_tolerance_is_admitted():
    inside = {"name": "inside", "capacitance": 3.57e-15}
    past = {"name": "past", "capacitance": 3.571e-15}
    assert stage_study.admitted([inside, past], 3.5e-15, 0.02) == [inside]


def test_no_point_within_the_limit_fails():
    with pytest.raises(StudyError, match="within 3.50 fF"):
        stage_study.admitted([{"name": "heavy", "capacitance": 4e-15}], 3.5e-15, 0.02)


def test_point_without_capacitance_fails():
    with pytest.raises(StudyError, match="light: figure capacitance missing"):
        stage_study.admitted([{"name": "light"}], 3.5e-15, 0.02)


# RAMP

def test_ramp_of_the_kit_comparison_point():
    assert stage_study.ramp_time(96.6e-12, 0.2, 0.8, 1.0) == pytest.approx(161e-12)


def test_ramp_follows_the_derate():
    assert stage_study.ramp_time(96.6e-12, 0.2, 0.8, 0.5) == pytest.approx(80.5e-12)


def test_thresholds_read_per_edge():
    thresholds, derate = stage_study.slew_thresholds((CASES / "crosscheck.lib").read_text())
    assert thresholds == {"rise": (0.1, 0.9), "fall": (0.3, 0.7)}
    assert derate == 1


def test_missing_threshold_fails():
    text = (CASES / "crosscheck.lib").read_text().replace("slew_upper_threshold_pct_fall : 70;", "")
    with pytest.raises(StudyError, match="no slew_upper_threshold_pct_fall"):
        stage_study.slew_thresholds(text)


def test_garbled_threshold_fails():
    text = (CASES / "crosscheck.lib").read_text().replace("slew_lower_threshold_pct_rise : 10;",
                                                          "slew_lower_threshold_pct_rise : ten;")
    with pytest.raises(StudyError, match="slew_lower_threshold_pct_rise is not a number: 'ten'"):
        stage_study.slew_thresholds(text)


def test_thresholds_out_of_order_fail():
    with pytest.raises(StudyError, match="not in order"):
        stage_study.ramp_time(96.6e-12, 0.8, 0.2, 1.0)


# ARCS AND STIMULUS

def test_side_states_leave_the_output_to_the_switching_input():
    states = stage_study.side_states(PAIRS, "B2")
    assert len(states) == 27
    assert len({tuple(state) for state in states}) == 27
    for state in states:
        assert state[0] == "B1"
        for pair in PAIRS:
            assert not set(pair) <= set(state)
    assert ["B1"] in states
    assert ["B1", "A2", "C1", "D1"] in states


def test_input_in_no_pair_fails():
    with pytest.raises(StudyError, match="input E1 is in 0 input pairs"):
        stage_study.side_states(PAIRS, "E1")


def test_waveforms_use_the_ramp_of_each_edge():
    arcs = stage_study.pin_arcs([["A1", "A2"], ["B1", "B2"]], "A1")
    ramps = {"rise": 161e-12, "fall": 120e-12}
    points, timing, stop = stage_study.edge_waveforms(arcs, ["A1", "A2", "B1", "B2"], ramps, 2.5e-9)
    rise, fall, end = timing[0]
    assert (rise + ramps["rise"], 1) in points["A1"]
    assert (fall + ramps["fall"], 0) in points["A1"]
    assert stop == pytest.approx(3 * 2.5e-9)
    for pin, entries in points.items():
        times = [time for time, _ in entries]
        assert times == sorted(times) and len(set(times)) == len(times), pin


def test_segment_too_short_for_the_ramp_fails():
    arcs = stage_study.pin_arcs(PAIRS, "A1")
    with pytest.raises(StudyError, match="too short"):
        stage_study.edge_waveforms(arcs, [pin for pair in PAIRS for pin in pair], {"rise": 161e-12, "fall": 161e-12}, 1.2e-9)


def test_stimulus_measures_the_output_edge_of_a_non_inverting_circuit():
    arcs = [{"input": "A1", "high": ["A2"]}]
    thresholds = {"rise": (0.2, 0.8), "fall": (0.2, 0.8)}
    _, measures, _ = stage_study.edge_stimulus(
        arcs, ["A1", "A2"], "X", 1.2, {"rise": 161e-12, "fall": 161e-12}, thresholds, 2.5e-9, positive=True,
    )
    lines = measures.splitlines()
    rise = next(line for line in lines if line.startswith(".meas tran rise0 "))
    assert "trig v(a1) val=0.6 rise=1" in rise and "targ v(x) val=0.6 rise=1" in rise
    slew = next(line for line in lines if line.startswith(".meas tran fslew0 "))
    assert "trig v(x) val=0.96 fall=1" in slew and "targ v(x) val=0.24 fall=1" in slew


# MEASURES

def arc_log(arcs, values=None):
    lines = ["Measurements for Transient Analysis", ""]
    for number, _ in enumerate(arcs):
        entry = {
            f"rise{number}": 2.0e-10 + number * 1e-11,
            f"fall{number}": 3.0e-10 - number * 1e-11,
            f"rslew{number}": 8.0e-11,
            f"fslew{number}": 9.0e-11 + number * 1e-12,
            f"qrise{number}": -3.6e-15,
            f"qfall{number}": 3.6e-15,
        }
        entry.update((values or {}).get(number, {}))
        lines += [f"{name:<20}=  {value}" for name, value in entry.items()]
    return "\n".join(lines) + "\n"


ARCS = [{"input": "A1", "high": ["A2"]}, {"input": "A2", "high": ["A1", "B1"]}]


def test_arcs_evaluated_and_summarised():
    results = stage_study.evaluate_arcs(arc_log(ARCS), ARCS, 1.2, 1.0)
    assert results[0]["capacitance"] == pytest.approx(3e-15)
    summary = stage_study.summarise(results, PAIRS)
    assert (summary["rise"]["input"], summary["rise"]["high"]) == ("A2", ["A1", "B1"])
    assert (summary["fall"]["input"], summary["fall"]["value"]) == ("A1", pytest.approx(3.0e-10))
    assert summary["delay"] == pytest.approx(3.0e-10)
    assert (summary["slew_arc"]["edge"], summary["slew_arc"]["input"]) == ("fall", "A2")
    assert summary["slew"] == pytest.approx(9.1e-11)
    assert summary["positions"][1]["delay"] == pytest.approx(3.0e-10)
    assert summary["positions"][2]["delay"] == pytest.approx(2.9e-10)


def test_output_slew_follows_the_derate():
    results = stage_study.evaluate_arcs(arc_log(ARCS), ARCS, 1.2, 0.5)
    assert results[0]["rise_slew"] == pytest.approx(1.6e-10)


def test_missing_slew_measure_fails():
    text = "\n".join(line for line in arc_log(ARCS).splitlines() if not line.startswith("fslew1 "))
    with pytest.raises(StudyError, match="measure fslew1 missing"):
        stage_study.evaluate_arcs(text, ARCS, 1.2, 1.0)


def test_garbled_delay_measure_fails():
    text = arc_log(ARCS, {0: {"rise0": "2.0e-1o"}})
    with pytest.raises(StudyError, match="garbled line for measure rise0"):
        stage_study.evaluate_arcs(text, ARCS, 1.2, 1.0)


def test_delay_measure_not_a_number_fails():
    text = arc_log(ARCS, {1: {"fall1": "nan"}})
    with pytest.raises(StudyError, match="measure fall1 is not a finite number"):
        stage_study.evaluate_arcs(text, ARCS, 1.2, 1.0)


def test_summary_of_nothing_fails():
    with pytest.raises(StudyError, match="no arcs"):
        stage_study.summarise([], PAIRS)


# DEVICE COUNTS

NESTED = """\
.subckt outer A B Y VDD VSS
XFIRST inner_y A VDD VSS inverter
XN0 Y B VSS VSS sg13_lv_nmos w={wide} l=0.13u ng={wide_fingers}
.ends
.subckt inverter Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
"""


def test_devices_counted_through_subcircuits_and_parameters():
    blocks = stage_study.subcircuits(NESTED, "nested")
    assert stage_study.count_devices(blocks, "outer", {"wide_fingers": "3"}, "nested") == (3, 5)


def test_unset_finger_parameter_fails():
    blocks = stage_study.subcircuits(NESTED, "nested")
    with pytest.raises(StudyError, match="parameter wide_fingers of XN0 is not set"):
        stage_study.count_devices(blocks, "outer", {}, "nested")


def test_fingers_on_the_same_nets_count_as_one_transistor():
    text = (
        ".SUBCKT folded A Y VDD VSS\n"
        "MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n"
        "MN1 VSS A Y VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n"
        "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1\n"
        ".ENDS\n"
    )
    limits = {"nmos": 0.74e-6, "pmos": 1.16e-6}
    _, devices = stage_study.cell_to_spice(text, "folded", limits)
    assert stage_study.cell_devices(devices, text, "folded", "folded") == (2, 3)


def test_fingers_on_the_same_nets_are_simulated_as_one_folded_device():
    netlist = (
        ".SUBCKT folded A Y VDD VSS\n"
        "XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n"
        "XMP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1\n"
        "XMN1 VSS A Y VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n"
        "XMN2 Y A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1\n"
        ".ends\n"
    )
    assert stage_study.merge_fingers(netlist).splitlines() == [
        ".SUBCKT folded A Y VDD VSS",
        "XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2",
        "XMP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1",
        "XMN2 Y A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1",
        ".ends",
    ]


# THE CELL

def cell_devices():
    devices = []
    for line in CELL.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] == "M":
            settings = dict(field.split("=", 1) for field in fields[6:])
            devices.append({"name": fields[0], "nets": fields[1:5], "model": fields[5], "settings": settings})
    return devices


def test_cell_ports_and_fingers():
    lines = CELL.read_text().splitlines()
    assert lines[0].split() == [".SUBCKT", "ib_ao2222_2", "A1", "A2", "B1", "B2", "C1", "C2", "D1", "D2",
                                "X", "VDD", "VSS"]
    assert lines[1].startswith("*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I D1:I D2:I X:O VDD:B VSS:B")
    sizing = stage_study.load_setup()["conditions"]
    limits = {"sg13_lv_nmos": sizing["finger_limit_nmos"], "sg13_lv_pmos": sizing["finger_limit_pmos"]}
    devices = cell_devices()
    assert devices
    for device in devices:
        assert device["settings"]["ng"] == "1" and device["settings"]["m"] == "1", device["name"]
        assert device["settings"]["l"] == "0.13u", device["name"]
        width = stage_study.parse_length(device["settings"]["w"])
        assert width <= limits[device["model"]] + 1e-12, device["name"]
        bulk = "VSS" if device["model"] == "sg13_lv_nmos" else "VDD"
        assert device["nets"][3] == bulk, device["name"]


def settle(devices, levels):
    # Switch-level evaluation: a node is driven where an on device joins it to a driven node
    values = dict(levels, VDD=1, VSS=0)
    for _ in range(len(devices) + 1):
        changed = False
        for device in devices:
            drain, gate, source, _ = device["nets"]
            if gate not in values:
                continue
            on = values[gate] == (1 if device["model"] == "sg13_lv_nmos" else 0)
            if not on:
                continue
            for near, far in ((drain, source), (source, drain)):
                if near in values and far not in values:
                    values[far] = values[near]
                    changed = True
                elif near in values and far in values and values[near] != values[far] and far not in levels:
                    raise AssertionError(f"{device['name']} joins {near} and {far} at different levels")
        if not changed:
            return values
    raise AssertionError("the switch-level evaluation did not settle")


def test_cell_function():
    devices = cell_devices()
    pins = [pin for pair in PAIRS for pin in pair]
    for values in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, values))
        expected = int(any(levels[first] and levels[second] for first, second in PAIRS))
        assert settle(devices, levels).get("X") == expected, levels


def test_cell_widths_are_sweep_points_of_the_chosen_topology():
    with open(ROOT / "benches" / "topology" / "topology.toml", "rb") as handle:
        setup = tomllib.load(handle)
    sizes = setup["configurations"]["ao2222_two_stage"]["sizes"]
    widths = {round(stage_study.parse_length(device["settings"]["w"]) * 1e6, 4) for device in cell_devices()}
    allowed = set()
    for key, values in sizes.items():
        limit = 0.74 if key.endswith("nmos") else 1.16
        for value in values:
            allowed.add(round(value / stage_study.fingers(value * 1e-6, limit * 1e-6), 4))
    assert widths <= allowed



# BENCH SETUP

def test_every_configuration_has_the_ports_of_the_cell():
    with open(ROOT / "benches" / "topology" / "topology.toml", "rb") as handle:
        setup = tomllib.load(handle)
    study = setup["study"]
    expected = [pin for pair in study["pairs"] for pin in pair] + [study["output"], "VDD", "VSS"]
    names = study["candidates"] + [study["reference"], study["cell"]]
    for name in names:
        netlist = setup["configurations"][name]["netlist"]
        ports = stage_study.subckt_ports((ROOT / netlist).read_text(), name, netlist)
        assert ports == expected, name
