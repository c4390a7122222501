from pathlib import Path

import pytest

from tools import stage_study

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stage_study"


StudyError = stage_study.StudyError
ARCS = [{"input": "F"}, {"input": "A"}]
NAMES = ["fall_f", "rise_f", "qrise_f", "qfall_f", "fall_a", "rise_a", "qrise_a", "qfall_a"]


@pytest.fixture
def log():
    return (CASES / "measures.txt").read_text()


def replace_line(text, name, line):
    lines = [line if entry.split("=")[0].strip() == name else entry for entry in text.splitlines()]
    return "\n".join(lines) + "\n"


# PARSER

def test_reads_every_measure(log):
    values = stage_study.parse_measures(log, NAMES)
    assert values["fall_f"] == pytest.approx(183.6e-12)
    assert values["qrise_a"] == pytest.approx(-3.1e-15)


def test_missing_measure_fails(log):
    text = replace_line(log, "rise_a", "")
    with pytest.raises(StudyError, match="measure rise_a missing"):
        stage_study.parse_measures(text, NAMES)


def test_garbled_value_fails(log):
    text = replace_line(log, "fall_f", "fall_f              =  1.83x6e-10 targ=  7.086000e-10")
    with pytest.raises(StudyError, match="garbled line for measure fall_f"):
        stage_study.parse_measures(text, NAMES)


def test_empty_value_fails(log):
    text = replace_line(log, "qfall_f", "qfall_f =")
    with pytest.raises(StudyError, match="garbled line for measure qfall_f"):
        stage_study.parse_measures(text, NAMES)


def test_line_without_equals_counts_as_missing(log):
    text = replace_line(log, "fall_a", "fall_a  1.2e-10")
    with pytest.raises(StudyError, match="measure fall_a missing"):
        stage_study.parse_measures(text, NAMES)


def test_failed_measure_fails(log):
    failure = " .meas tran fall_a trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1 failed!"
    text = replace_line(log, "fall_a", failure)
    with pytest.raises(StudyError, match="measure fall_a failed"):
        stage_study.parse_measures(text, NAMES)


def test_measure_reported_twice_fails(log):
    with pytest.raises(StudyError, match="reported twice"):
        stage_study.parse_measures(log + log, NAMES)


def test_not_a_number_fails(log):
    text = replace_line(log, "rise_f", "rise_f = nan")
    with pytest.raises(StudyError, match="not a finite number"):
        stage_study.parse_measures(text, NAMES)


# WORST DELAY

def test_worst_delay_first_larger():
    assert stage_study.worst_delay({"F": 2e-10, "A": 1e-10}) == ("F", 2e-10)


def test_worst_delay_second_larger():
    assert stage_study.worst_delay({"F": 1e-10, "A": 2e-10}) == ("A", 2e-10)


def test_worst_delay_of_nothing_fails():
    with pytest.raises(StudyError, match="no delays"):
        stage_study.worst_delay({})


def test_evaluate_picks_worst_in_log_order(log):
    result = stage_study.evaluate(log, ARCS, 1.2)
    assert (result["fall_input"], result["rise_input"]) == ("F", "F")
    assert result["fall"] == pytest.approx(183.6e-12)
    assert result["capacitance"] == pytest.approx(5.9e-15 / 2.4)


def test_evaluate_picks_worst_in_swapped_order(log):
    text = replace_line(log, "fall_a", "fall_a = 2.5e-10")
    text = replace_line(text, "rise_a", "rise_a = 1.5e-10")
    result = stage_study.evaluate(text, ARCS, 1.2)
    assert (result["fall_input"], result["fall"]) == ("A", 2.5e-10)
    assert (result["rise_input"], result["rise"]) == ("A", 1.5e-10)


def test_input_charge_with_wrong_sign_fails(log):
    text = replace_line(log, "qrise_f", "qrise_f = 3.0e-15")
    with pytest.raises(StudyError, match="input F: input charge has the wrong sign"):
        stage_study.evaluate(text, ARCS, 1.2)


# CHOICE

def point(fingers, rise, fall):
    return {"fingers": fingers, "rise": rise, "fall": fall}


def test_ratio_at_limit_is_kept():
    chosen = stage_study.choose([point(6, 150e-12, 100e-12)], 1.5)
    assert chosen["rise"] == 150e-12


def test_ratio_just_past_limit_is_dropped():
    with pytest.raises(StudyError, match="within 1.5x"):
        stage_study.choose([point(6, 151e-12, 100e-12), point(6, 100e-12, 151e-12)], 1.5)


def test_fewer_fingers_wins_over_speed():
    slow = point(6, 200e-12, 180e-12)
    fast = point(12, 100e-12, 90e-12)
    assert stage_study.choose([fast, slow], 1.5) is slow
    assert stage_study.choose([slow, fast], 1.5) is slow


def test_faster_worst_delay_wins_in_both_orders():
    first = point(6, 120e-12, 160e-12)
    second = point(6, 150e-12, 140e-12)
    assert stage_study.choose([first, second], 1.5) is second
    assert stage_study.choose([second, first], 1.5) is second


def test_non_positive_delay_fails():
    with pytest.raises(StudyError, match="delays must be positive"):
        stage_study.delay_ratio(0.0, 1e-10)


# NETLISTS AND DECKS

def test_fingers_at_and_past_limit():
    assert stage_study.fingers(0.82e-6, 0.82e-6) == 1
    assert stage_study.fingers(0.83e-6, 0.82e-6) == 2
    assert stage_study.fingers(1.64e-6, 0.82e-6) == 2
    assert stage_study.fingers(1.65e-6, 0.82e-6) == 3


def test_cell_to_spice_folds_with_total_width():
    text = (CASES / "inverter.cdl").read_text()
    limits = {"nmos": 0.82e-6, "pmos": 1.24e-6}
    netlist, devices = stage_study.cell_to_spice(text, "inverter", limits, {"nmos": 1.64e-6, "pmos": 1.24e-6})
    assert "XMN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.64u l=0.13u ng=2" in netlist
    assert "XMP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1" in netlist
    assert [device["fingers"] for device in devices] == [1, 2]


def test_cell_to_spice_rejects_unknown_device():
    text = (CASES / "inverter.cdl").read_text().replace("sg13_lv_nmos", "nokit_nmos")
    with pytest.raises(StudyError, match="unexpected line in inverter"):
        stage_study.cell_to_spice(text, "inverter", {"nmos": 0.82e-6, "pmos": 1.24e-6})


def test_unfilled_template_field_fails():
    with pytest.raises(StudyError, match="@LOAD@"):
        stage_study.fill("CLOAD y 0 @LOAD@", {"OUTPUT": "y"})


def test_liberty_area_of_missing_cell_fails():
    text = 'cell ("one") {\n  area : 5.4432;\n}\n'
    assert stage_study.liberty_area(text, "one") == pytest.approx(5.4432)
    with pytest.raises(StudyError, match="no cell two"):
        stage_study.liberty_area(text, "two")


def test_wrong_kit_root_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert stage_study.main(["study"]) == 1
    assert "PDK_ROOT does not hold ihp-sg13g2" in capsys.readouterr().err


# BENCH SETUP

def test_sweep_holds_the_widths_in_the_cells():
    # The sizing note takes the rows for the cells from the sweep, so each cell's widths must be grid points
    setup = stage_study.load_setup()
    limits = {
        "nmos": setup["conditions"]["finger_limit_nmos"],
        "pmos": setup["conditions"]["finger_limit_pmos"],
    }
    for cell in setup["sweep"]["cells"]:
        netlist = setup["configurations"][cell]["netlist"]
        text = (ROOT / netlist).read_text()
        _, devices = stage_study.cell_to_spice(text, cell, limits, source=netlist)
        for kind in ("nmos", "pmos"):
            widths = {round(device["width"] * 1e6, 4) for device in devices if device["kind"] == kind}
            assert len(widths) == 1, f"{cell}: {kind} widths {sorted(widths)}"
            assert widths.pop() in setup["sweep"][kind], f"{cell}: {kind} width not in the sweep"
        assert all(device["fingers"] == 1 for device in devices), f"{cell}: a device needs more than one finger"
