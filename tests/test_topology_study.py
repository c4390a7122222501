import itertools
import json
import re
import tomllib
from pathlib import Path

import pytest

from tools import stage_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stage_study"
CELL = ROOT / "cells" / "ib_ao2222_2.cdl"
AO2222 = stage_study.read_function(ROOT / "cells" / "ib_ao2222_2.toml")
AO22 = stage_study.read_function(CASES / "ao22_test.toml")

StudyError = stage_study.StudyError
PAIRS = [["A1", "A2"], ["B1", "B2"], ["C1", "C2"], ["D1", "D2"]]
PINS = ["A1", "A2", "B1", "B2", "C1", "C2", "D1", "D2", "X", "VDD", "VSS"]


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


# WALK IN ORDER OF AREA

SITE_AREA = 0.48 * 7.56


def sized(name, sites, delay):
    return {"name": name, "sites": sites, "area": sites * SITE_AREA, "delay": delay}


def test_walk_replaces_only_at_the_margin_in_both_orders():
    points = [sized("ten", 10, 100e-12), sized("eleven", 11, 96e-12), sized("twelve", 12, 94.5e-12)]
    for order in (points, points[::-1]):
        choice, chain = stage_study.walk(order, 0.05)
        assert choice["name"] == "twelve"
        assert [point["name"] for point in chain] == ["ten", "twelve"]


def test_walk_replaces_just_past_the_margin():
    first = sized("first", 10, 100e-12)
    past = sized("past", 11, 94.9e-12)
    assert stage_study.walk([past, first], 0.05)[0] is past


def test_walk_keeps_the_choice_just_inside_the_margin():
    first = sized("first", 10, 100e-12)
    inside = sized("inside", 11, 95.1e-12)
    assert stage_study.walk([inside, first], 0.05)[0] is first


def test_walk_orders_equal_areas_by_delay():
    slow = sized("a slow", 10, 100e-12)
    fast = sized("b fast", 10, 97e-12)
    larger = sized("c larger", 11, 93e-12)
    for order in itertools.permutations([slow, fast, larger]):
        choice, chain = stage_study.walk(list(order), 0.05)
        assert choice is fast
        assert chain == [fast]


def test_walk_orders_equal_area_and_delay_by_name():
    one = sized("one", 10, 100e-12)
    two = sized("two", 10, 100e-12)
    assert stage_study.walk([two, one], 0.05)[0] is one
    assert stage_study.walk([one, two], 0.05)[0] is one


@pytest.mark.parametrize("value, message", [
    (None, "figure area is not a number: None"),
    ("43.5", "figure area is not a number: '43.5'"),
    (True, "figure area is not a number: True"),
    (float("nan"), "figure area is not a positive finite number: nan"),
    (float("inf"), "figure area is not a positive finite number: inf"),
    (0.0, "figure area is not a positive finite number: 0.0"),
    (-43.5, "figure area is not a positive finite number"),
])
def test_walk_fails_on_a_garbled_area(value, message):
    garbled = dict(sized("garbled", 10, 100e-12), area=value)
    with pytest.raises(StudyError, match=f"garbled: {message}"):
        stage_study.walk([sized("good", 11, 90e-12), garbled], 0.05)


def test_walk_fails_on_a_missing_area():
    point = {"name": "unplaced", "delay": 100e-12}
    with pytest.raises(StudyError, match="unplaced: figure area missing"):
        stage_study.walk([sized("good", 11, 90e-12), point], 0.05)


def test_walk_fails_on_a_missing_delay():
    point = {"name": "unsimulated", "area": 10 * SITE_AREA}
    with pytest.raises(StudyError, match="unsimulated: figure delay missing"):
        stage_study.walk([point], 0.05)


def test_walk_of_nothing_fails():
    with pytest.raises(StudyError, match="no points"):
        stage_study.walk([], 0.05)


def test_walk_margin_not_a_fraction_fails():
    with pytest.raises(StudyError, match="not a fraction"):
        stage_study.walk([sized("one", 10, 100e-12)], 5)


def test_area_margin_is_set_beside_the_tolerance():
    with open(ROOT / "benches" / "topology" / "topology.toml", "rb") as handle:
        conditions = tomllib.load(handle)["conditions"]
    assert conditions["area_margin"] == 0.05
    assert conditions["tolerance"] == 0.02


# SWEEP POINT LAYOUTS

LIMITS = {"nmos": 0.74e-6, "pmos": 1.16e-6}

BENCH = """\
* Output stage on B and an inner stack driven through a nested inverter
.subckt outer A B Y VDD VSS
XFIRST mid A VDD VSS stacked
XN0 Y B n VSS sg13_lv_nmos w={wide} l=0.13u ng={wide_fingers}
XN1 n mid VSS VSS sg13_lv_nmos w={wide} l=0.13u ng={wide_fingers}
XP0 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XP1 Y mid VDD VDD sg13_lv_pmos w=1.12u
+ l=0.13u
.ends

.subckt stacked Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XP0 p A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XP1 Y A p VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends
"""

BENCH_PARAMETERS = {"wide": "1.48u", "wide_fingers": "2"}


def test_flattened_bench_gives_one_line_per_finger():
    devices = stage_study.flatten(BENCH, "outer", BENCH_PARAMETERS, LIMITS, "bench")
    netlist = stage_study.layout_netlist("flat", ["A", "B", "Y", "VDD", "VSS"], "Y", devices)
    assert netlist.splitlines() == [
        ".SUBCKT flat A B Y VDD VSS",
        "*.PININFO A:I B:I Y:O VDD:B VSS:B",
        "MP0 first_p A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1",
        "MP1 first_p A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1",
        "MP2 mid A first_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1",
        "MP3 mid A first_p VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1",
        "MP4 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1",
        "MP5 Y mid VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1",
        "MN0 mid A VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1",
        "MN1 Y B n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1",
        "MN2 Y B n VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1",
        "MN3 n mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1",
        "MN4 n mid VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1",
        ".ENDS",
    ]


def test_cell_is_one_flattened_two_stage_point():
    with open(ROOT / "benches" / "topology" / "topology.toml", "rb") as handle:
        configuration = tomllib.load(handle)["configurations"]["ao2222_two_stage"]
    bench = configuration["netlist"]
    text = (ROOT / bench).read_text()

    def fingers(lines):
        return sorted((fields[5], fields[6:]) for fields in (line.split() for line in lines) if fields[0][0] == "M")

    cell = fingers(CELL.read_text().splitlines())
    matches = []
    for sizes in stage_study.size_points(configuration["sizes"]):
        parameters = {}
        for key, width in sizes.items():
            parameters[key] = f"{width}u"
            parameters[f"{key}_fingers"] = str(stage_study.fingers(width * 1e-6, LIMITS[key.rsplit("_", 1)[-1]]))
        devices = stage_study.flatten(text, "ao2222_two_stage", parameters, LIMITS, bench)
        if fingers(stage_study.layout_netlist("ib_ao2222_2", PINS, "X", devices).splitlines()) == cell:
            matches.append(sizes)
    assert len(matches) == 1, matches


@pytest.mark.parametrize("line, message", [
    ("XN0 Y B n VSS sg13_lv_nmos w={wide l=0.13u", "XN0 in outer: cannot read '{wide'"),
    ("XN0 Y B n VSS sg13_lv_nmos w=1.4x8u l=0.13u", "XN0 in outer: not a length: '1.4x8u'"),
    ("XN0 Y B n VSS sg13_lv_nmos l=0.13u", "XN0 in outer: no w"),
    ("XN0 Y B n VSS sg13_lv_nmos w=0.74u l=0.13u ng=two", "XN0 in outer: ng is not a whole number: 'two'"),
    ("XN0 Y B n VSS sg13_lv_nmos w={narrow} l=0.13u", "XN0 in outer: parameter narrow is not set"),
    ("XN0 Y B n VSS sg13_lv_nmos w=1.48u l=0.13u ng=3", "XN0 in outer: 1.48 um folds into 2 fingers, not ng=3"),
    ("XN0 Y B n sg13_lv_nmos w=0.74u l=0.13u", "unexpected line in outer: 'XN0 Y B n sg13_lv_nmos"),
    ("XFIRST mid A VDD stacked", "XFIRST in outer: 3 nets for the 4 ports of stacked"),
    ("R0 Y VSS 1k", "unexpected line in outer: 'R0 Y VSS 1k'"),
])
def test_garbled_bench_line_fails(line, message):
    text = BENCH.replace("XN0 Y B n VSS sg13_lv_nmos w={wide} l=0.13u ng={wide_fingers}", line)
    with pytest.raises(StudyError, match=re.escape(f"bench: {message}")):
        stage_study.flatten(text, "outer", BENCH_PARAMETERS, LIMITS, "bench")


def test_layout_description_is_a_double_height_cell():
    expression = "A1 & A2 | B1 & B2 | C1 & C2 | D1 & D2"
    text = stage_study.layout_description(PINS, "X", expression, {"height": 2, "drive": 2, "rails": ["VSS", "VDD", "VSS"]})
    assert tomllib.loads(text) == {
        "height": 2, "drive": 2, "rails": ["VSS", "VDD", "VSS"], "pins": PINS,
        "function": {"X": expression},
    }


def test_layout_description_of_a_single_height_cell_has_no_rails():
    pins = ["A", "B", "Y", "VDD", "VSS"]
    text = stage_study.layout_description(pins, "Y", "!(A & B)", {"height": 1, "drive": 1})
    assert tomllib.loads(text) == {"height": 1, "drive": 1, "pins": pins, "function": {"Y": "!(A & B)"}}


def test_sites_read_from_the_generator():
    text = ("point_one: 12 sites, the least width proven and not routed, 27 s\n"
            "point_two: 13 sites, the least width proven and not routed, 31 s\n")
    assert stage_study.generated_sites(text, ["point_one", "point_two"]) == {"point_one": 12, "point_two": 13}


def test_layout_that_fails_to_generate_fails_with_its_name():
    text = ("point_one: 12 sites, the least width proven and not routed, 27 s\n"
            "point_two: placement reached its limit of 60.0 deterministic seconds\n")
    with pytest.raises(StudyError, match=re.escape("layout of point_two failed to generate (placement reached its limit of 60.0 deterministic seconds)")):
        stage_study.generated_sites(text, ["point_one", "point_two"])
    with pytest.raises(StudyError, match="layout of point_three failed to generate \\(no report"):
        stage_study.generated_sites(text, ["point_one", "point_three"])


# REUSED FIGURES

class Pins:
    pins = ["A1", "A2"]


def reuse_case(tmp_path, stored):
    folder = tmp_path / "tt" / "point"
    jobs = {}
    for pin in Pins.pins:
        (folder / pin).mkdir(parents=True)
        (folder / pin / "deck.sp").write_text(f"deck of {pin}\n")
        jobs[("point", "first_nmos0p42", "tt", pin)] = {"run": (folder / pin,)}
    decks = {pin: stage_study.deck_digest(folder / pin) for pin in Pins.pins}
    path = tmp_path / "results.json"
    if stored is not None:
        path.write_text(json.dumps(stored(decks)))
    return path, jobs, [("point", {"first_nmos": 0.42}, "tt")]


def test_reused_figures_are_read_back(tmp_path):
    path, jobs, runs = reuse_case(tmp_path, lambda decks: {"sweep": {
        "point first_nmos0p42": {"corner": "tt", "delay": 2e-10, "decks": decks}}})
    summaries = stage_study.reused_sweep(path, Pins, jobs, runs)
    assert summaries[("point", "first_nmos0p42", "tt")]["delay"] == 2e-10


def test_reuse_without_results_fails(tmp_path):
    path, jobs, runs = reuse_case(tmp_path, None)
    with pytest.raises(StudyError, match="results.json not found"):
        stage_study.reused_sweep(path, Pins, jobs, runs)


def test_reuse_of_results_without_the_point_fails(tmp_path):
    path, jobs, runs = reuse_case(tmp_path, lambda decks: {"sweep": {}})
    with pytest.raises(StudyError, match="lacks the sweep point point first_nmos0p42 at tt"):
        stage_study.reused_sweep(path, Pins, jobs, runs)


def test_reuse_after_a_deck_changed_fails(tmp_path):
    path, jobs, runs = reuse_case(tmp_path, lambda decks: {"sweep": {
        "point first_nmos0p42": {"corner": "tt", "delay": 2e-10, "decks": dict(decks, A2="0" * 64)}}})
    with pytest.raises(StudyError, match="decks of point first_nmos0p42 changed"):
        stage_study.reused_sweep(path, Pins, jobs, runs)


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
    states = stage_study.side_states(AO2222, "B2")
    assert len(states) == 27
    assert len({tuple(state) for state in states}) == 27
    for state in states:
        assert "B1" in state
        for pair in PAIRS:
            assert not set(pair) <= set(state)
    assert ["B1"] in states
    assert ["A2", "B1", "C1", "D1"] in states


def test_side_states_of_an_inverting_function_hold_the_partner_low():
    oai222 = stage_study.read_function(ROOT / "cells" / "ib_oai222_1.toml")
    states = stage_study.side_states(oai222, "A1")
    assert len(states) == 9
    for state in states:
        assert "A2" not in state
        assert {"B1", "B2"} & set(state) and {"C1", "C2"} & set(state)
    assert stage_study.positive(oai222) is False
    assert stage_study.positive(AO2222) is True


def test_function_of_mixed_sense_fails():
    with pytest.raises(StudyError, match="positive or negative in every input"):
        stage_study.positive(stage_study.read_function(CASES / "xor_test.toml"))


def test_input_not_in_the_function_fails():
    with pytest.raises(StudyError, match="E1 is not an input"):
        stage_study.side_states(AO2222, "E1")


def test_waveforms_use_the_ramp_of_each_edge():
    arcs = stage_study.pin_arcs(AO22, "A1")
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
    arcs = stage_study.pin_arcs(AO2222, "A1")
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

@pytest.mark.parametrize("study", ["topology", "ib_nand6_1", "ib_aoi222_1", "ib_oai222_1"])
def test_every_committed_configuration_has_the_ports_of_the_cell(study):
    path = None if study == "topology" else ROOT / "benches" / "topology" / f"{study}.toml"
    setup = stage_study.load_topology(path)
    cell = stage_study.read_function(ROOT / "cells" / f"{setup['study']['cell']}.toml")
    expected = list(cell.inputs) + [cell.output, "VDD", "VSS"]
    names = setup["study"]["candidates"] + [setup["study"]["reference"], setup["study"]["cell"]]
    committed = [name for name in names if not setup["configurations"][name]["netlist"].startswith("build/")]
    assert len(committed) >= 2
    for name in committed:
        netlist = setup["configurations"][name]["netlist"]
        ports = stage_study.subckt_ports((ROOT / netlist).read_text(), name, netlist)
        assert ports == expected, name


def test_comparison_point_is_read_into_every_study():
    setup = stage_study.load_topology(ROOT / "benches" / "topology" / "ib_nand6_1.toml")
    with open(ROOT / "benches" / "comparison.toml", "rb") as handle:
        point = tomllib.load(handle)["point"]
    assert (setup["conditions"]["slew"], setup["conditions"]["load"]) == (point["slew"], point["load"])
    assert setup["corners"] == stage_study.load_topology()["corners"]


def test_study_that_sets_the_shared_conditions_again_fails(tmp_path):
    path = tmp_path / "study.toml"
    path.write_text("[conditions]\nsegment = 1e-9\n\n[study]\ncell = \"ib_nand6_1\"\n")
    with pytest.raises(StudyError, match="conditions are set once"):
        stage_study.load_topology(path)


def test_missing_study_file_fails(tmp_path):
    with pytest.raises(StudyError, match="not found"):
        stage_study.load_topology(tmp_path / "absent.toml")
