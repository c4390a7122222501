import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from ibgen import cdl, cell, fold, generate, greedy, halves, layout, place, route, rules, template
from ibgen.fold import Finger

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generator"
RULES = ROOT / "rules" / "sg13g2_rules.json"
PLACEMENT_LIMIT = 20.0


@pytest.fixture(scope="module")
def table():
    return rules.load(RULES)


@pytest.fixture(scope="module")
def frame(table):
    return template.build(table)


def device(name, kind, width):
    return cdl.Device(name, kind, "Y", "A", "VSS" if kind == "nmos" else "VDD", "VSS", width, 130)


def oriented(finger, flipped):
    return (finger.right, finger.left) if flipped else (finger.left, finger.right)


def assert_abutting_fingers_share_nets(placement):
    placed = placement.fingers.items()
    for first, (first_slot, first_flip) in placed:
        for second, (second_slot, second_flip) in placed:
            if first.kind == second.kind and second_slot == first_slot + 1:
                assert oriented(first, first_flip)[1] == oriented(second, second_flip)[0], (first.name, second.name)


def assert_columns_share_gates(placement):
    for slot, kinds in placement.gates().items():
        if len(kinds) == 2:
            assert kinds["nmos"].gate == kinds["pmos"].gate, slot


# INPUTS FOR PLACEMENT

INVERTER = [
    Finger("MN0", "nmos", "A", "VSS", "Y", 500, 130),
    Finger("MP0", "pmos", "A", "VDD", "Y", 800, 130),
]

NAND2 = [
    Finger("MN0", "nmos", "A", "n1", "Y", 740, 130),
    Finger("MN1", "nmos", "B", "VSS", "n1", 740, 130),
    Finger("MP0", "pmos", "A", "VDD", "Y", 420, 130),
    Finger("MP1", "pmos", "B", "VDD", "Y", 420, 130),
]

# A chain n0-n1-n2-n3 listed out of order, so that the first two listed fingers share no net
CHAIN = [
    Finger("MN0", "nmos", "A", "n0", "n1", 500, 130),
    Finger("MN2", "nmos", "C", "n2", "n3", 500, 130),
    Finger("MN1", "nmos", "B", "n1", "n2", 500, 130),
]


# CDL

def test_cdl_missing_file(tmp_path):
    with pytest.raises(cdl.CdlError, match="schematic not found"):
        cdl.read(tmp_path / "absent.cdl")


@pytest.mark.parametrize("case, message", [
    ("unknown_device.cdl", r"unknown device 'R1'"),
    ("unknown_model.cdl", r"unknown device model 'sg13_hv_nmos'"),
    ("no_width.cdl", r"device MN0 has no w"),
    ("no_ends.cdl", r"ib_test_bad_1 has no \.ENDS"),
    ("multiplier.cdl", r"must have m=1 and ng=1"),
])
def test_cdl_refuses(case, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.read(CASES / case)


def test_cdl_garbled_multiplier():
    with pytest.raises(cdl.CdlError, match=r"garbled_multiplier\.cdl:2"):
        cdl.read(CASES / "garbled_multiplier.cdl")


def test_cdl_sizes_in_nm():
    schematic = cdl.read(CASES / "units.cdl")
    assert schematic.name == "ib_test_units_1"
    assert [(one.width, one.length) for one in schematic.devices] == [(740, 130)]
    assert isinstance(schematic.devices[0].width, int)


def test_cdl_reads_ports_and_directions():
    schematic = cdl.read(CASES / "ib_test_inv_1.cdl", "ib_test_inv_1")
    assert schematic.ports == ["A", "Y", "VDD", "VSS"]
    assert schematic.directions["Y"] == "O"
    assert [(one.name, one.kind, one.width) for one in schematic.devices] == [("MN0", "nmos", 500), ("MP0", "pmos", 800)]


# CELL DESCRIPTION

def test_cell_missing_description():
    with pytest.raises(cell.CellError, match="cell description not found"):
        cell.load("ib_test_absent_1", CASES)


def test_cell_pins_differ_from_ports():
    with pytest.raises(cell.CellError, match="differ from the schematic's ports"):
        cell.load("ib_test_pins_1", CASES)


def test_cell_garbled_description():
    with pytest.raises(cell.CellError, match=r"ib_test_garbled_1\.toml"):
        cell.load("ib_test_garbled_1", CASES)


def test_cell_loads():
    loaded = cell.load("ib_test_inv_1", CASES)
    assert loaded.pins == ["A", "Y", "VDD", "VSS"]
    assert loaded.function == {"Y": "!A"}
    assert len(loaded.devices) == 2


# FOLDING

def test_band_limits(frame):
    assert frame.nmos_top_limit - frame.nmos_bottom == 740
    assert frame.pmos_top_limit - frame.pmos_bottom == 1160


@pytest.mark.parametrize("kind, limit", [("nmos", 740), ("pmos", 1160)])
def test_fold_at_the_limit_stays_one_finger(frame, kind, limit):
    fingers = fold.fold([device("M0", kind, limit)], frame)
    assert [(finger.name, finger.width) for finger in fingers] == [("M0", limit)]


@pytest.mark.parametrize("kind, limit", [("nmos", 740), ("pmos", 1160)])
def test_fold_twice_the_limit_gives_two_equal_fingers(frame, kind, limit):
    fingers = fold.fold([device("M0", kind, 2 * limit)], frame)
    assert [(finger.name, finger.width) for finger in fingers] == [("M0.0", limit), ("M0.1", limit)]
    assert all(finger.gate == "A" and finger.kind == kind for finger in fingers)


def test_fold_just_past_the_limit_on_grid(frame):
    fingers = fold.fold([device("M0", "nmos", 750)], frame)
    assert [finger.width for finger in fingers] == [375, 375]


@pytest.mark.parametrize("kind, width", [("nmos", 745), ("pmos", 1245)])
def test_fold_off_grid_split(frame, kind, width):
    with pytest.raises(fold.FoldError, match=f"{width} nm does not split into 2 equal fingers"):
        fold.fold([device("M0", kind, width)], frame)


# PLACEMENT

def least_sites(frame, slots):
    return math.ceil(frame.column_pitch * (2 * slots + 2) / frame.site_width)


def test_least_sites_by_hand(frame):
    # 0.255 um * 4 = 1.02 um needs 3 sites of 0.48 um, 0.255 um * 6 = 1.53 um needs 4
    assert frame.column_pitch == 255 and frame.site_width == 480
    assert least_sites(frame, 1) == 3
    assert least_sites(frame, 2) == 4
    assert least_sites(frame, 3) == 5


def test_place_inverter(frame):
    placement = place.solve(INVERTER, frame, PLACEMENT_LIMIT)
    assert (placement.slots, placement.sites) == (1, 3)
    assert placement.fingers[INVERTER[0]][0] == placement.fingers[INVERTER[1]][0]
    assert set(placement.diffusion("nmos").values()) == {"VSS", "Y"}
    assert set(placement.diffusion("pmos").values()) == {"VDD", "Y"}
    assert_columns_share_gates(placement)


def test_place_nand2(frame):
    placement = place.solve(NAND2, frame, PLACEMENT_LIMIT)
    assert (placement.slots, placement.sites) == (2, 4)
    assert_abutting_fingers_share_nets(placement)
    assert_columns_share_gates(placement)
    assert placement.diffusion("nmos")[1] == "n1"


@pytest.mark.parametrize("fingers, slots, sites", [(NAND2, 2, 4), (CHAIN, 3, 5)])
def test_place_same_width_in_both_orders(frame, fingers, slots, sites):
    forward = place.solve(fingers, frame, PLACEMENT_LIMIT)
    backward = place.solve(list(reversed(fingers)), frame, PLACEMENT_LIMIT)
    assert (forward.slots, forward.sites) == (slots, sites)
    assert (backward.slots, backward.sites) == (slots, sites)
    assert_abutting_fingers_share_nets(forward)
    assert_abutting_fingers_share_nets(backward)


def test_place_fixed_width_at_the_least(frame):
    placement = place.solve(INVERTER, frame, PLACEMENT_LIMIT, sites_fixed=3)
    assert placement.sites == 3


@pytest.mark.parametrize("fingers, sites", [(INVERTER, 2), (NAND2, 3)])
def test_place_fixed_width_too_small(frame, fingers, sites):
    with pytest.raises(place.PlacementError, match="infeasible"):
        place.solve(fingers, frame, PLACEMENT_LIMIT, sites_fixed=sites)


def test_place_forbid_gives_another_placement(frame):
    first = place.solve(NAND2, frame, PLACEMENT_LIMIT, sites_fixed=4)
    second = place.solve(NAND2, frame, PLACEMENT_LIMIT, sites_fixed=4, forbid=[first])
    assert second.fingers != first.fingers
    assert_abutting_fingers_share_nets(second)


# DISTANCE

BOX = (0, 0, 100, 100)


@pytest.mark.parametrize("other, expected", [
    ((100, 0, 200, 100), 0.0),
    ((100, 100, 200, 200), 0.0),
    ((50, 50, 150, 150), 0.0),
    ((20, 20, 40, 40), 0.0),
    ((130, 10, 200, 90), 30.0),
    ((10, -80, 90, -40), 40.0),
    ((130, 140, 200, 200), 50.0),
    ((-60, -120, -3, -4), 5.0),
])
def test_distance_in_both_orders(other, expected):
    assert route.distance(BOX, other) == pytest.approx(expected)
    assert route.distance(other, BOX) == pytest.approx(expected)


# ROUTING GROUPS

def constraint_count(problem, group):
    before = len(problem.model.Proto().constraints)
    group(problem)
    return len(problem.model.Proto().constraints) - before


@pytest.mark.parametrize("space", [0.18, 0.0, 0.5])
def test_touching_nets_are_kept_apart_whatever_m1_b_is(frame, table, space):
    description = cell.load("ib_test_inv_1", CASES)
    placement = place.solve(fold.fold(description.devices, frame), frame, PLACEMENT_LIMIT)
    changed = rules.Rules({**table.table, "M1.b": {**table.table["M1.b"], "value": space}}, "changed")
    baseline = constraint_count(route.set_up(description, placement, frame, table), route.no_touching_nets)
    assert baseline > 0
    assert constraint_count(route.set_up(description, placement, frame, changed), route.no_touching_nets) == baseline


def test_metal1_spacing_follows_m1_b(frame, table):
    description = cell.load("ib_test_inv_1", CASES)
    placement = place.solve(fold.fold(description.devices, frame), frame, PLACEMENT_LIMIT)
    wider = rules.Rules({**table.table, "M1.b": {**table.table["M1.b"], "value": 0.5}}, "wider")
    assert constraint_count(route.set_up(description, placement, frame, wider), route.metal1_spacing) > \
        constraint_count(route.set_up(description, placement, frame, table), route.metal1_spacing)


# GENERATION

def test_generate_inverter_is_clean(tmp_path, frame, table):
    description = cell.load("ib_test_inv_1", CASES)
    placement, routing = generate.generate(description, frame, table, generate.Limits(), log=lambda line: None)
    gds = tmp_path / "ib_test_inv_1.gds"
    layout.write_gds(layout.draw(description, placement, routing, frame, table), gds)
    result = subprocess.run([sys.executable, "-m", "ibcheck", "--rules", str(RULES.relative_to(ROOT)),
                             "--cdl", str(CASES / "ib_test_inv_1.cdl"), str(gds)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.stdout.splitlines()[-1:] == ["ibcheck ib_test_inv_1: clean"], result.stdout + result.stderr
    assert result.returncode == 0


# WIDTH STEPS AND GATE LENGTHS

def check(tmp_path, description, frame, table, limits=None):
    placement, routing = generate.generate(description, frame, table, limits or generate.Limits(), log=lambda line: None)
    gds = tmp_path / f"{description.name}.gds"
    layout.write_gds(layout.draw(description, placement, routing, frame, table), gds)
    result = subprocess.run([sys.executable, "-m", "ibcheck", "--rules", str(RULES.relative_to(ROOT)),
                             "--cdl", str(CASES / f"{description.name}.cdl"), str(gds)],
                            cwd=ROOT, capture_output=True, text=True)
    return placement, result.stdout.splitlines()


@pytest.mark.parametrize("name", ["ib_test_step_1", "ib_test_step_2", "ib_test_length_1"])
def test_unequal_widths_and_longer_gates_generate_clean(tmp_path, table, name):
    description = cell.load(name, CASES)
    frame = template.build(table, template.check_lengths(description.devices, table))
    _, lines = check(tmp_path, description, frame, table)
    assert lines[-1:] == [f"ibcheck {name}: clean"], "\n".join(lines)


@pytest.mark.parametrize("clearance, clean", [(60, False), (70, True)])
def test_activ_step_beside_a_gate_at_and_just_inside_gat_d(tmp_path, monkeypatch, frame, table, clearance, clean):
    # Steps are drawn at the given distance from the narrower neighbour's gate in place of Gat.d
    def step_reach(template, rules, finger, neighbour, reach):
        if neighbour is None or neighbour.width >= finger.width:
            return reach
        return min(reach, template.column_pitch - neighbour.length // 2 - clearance)

    monkeypatch.setattr(route, "step_reach", step_reach)
    _, lines = check(tmp_path, cell.load("ib_test_step_1", CASES), frame, table)
    if clean:
        assert lines[-1:] == ["ibcheck ib_test_step_1: clean"], "\n".join(lines)
    else:
        assert any(line.startswith("ib_test_step_1: Gat.d: measured 0.06 um, needs 0.07 um") for line in lines), \
            "\n".join(lines)


def test_least_width_with_a_width_step_in_both_orders(frame, table):
    # Two inverters of unequal widths share their supply columns in 2 slots: 2 * 0.26 + 2 * 0.51 um
    # = 1.54 um, which takes 4 sites of 0.48 um
    fingers = load_fingers(frame, "ib_test_step_1")
    for order in (fingers, list(reversed(fingers))):
        placement = place.solve(order, frame, PLACEMENT_LIMIT)
        assert (placement.slots, placement.sites) == (2, 4)
        widths = {kind: {finger.width for finger in placement.fingers if finger.kind == kind} for kind in ("nmos", "pmos")}
        assert widths == {"nmos": {420, 740}, "pmos": {640, 1120}}
        assert_abutting_fingers_share_nets(placement)


def test_contacts_between_unequal_widths_stay_within_the_narrower(frame, table):
    description = cell.load("ib_test_step_1", CASES)
    placement = place.solve(fold.fold(description.devices, frame), frame, PLACEMENT_LIMIT)
    grid = route.build_grid(description, placement, frame, table)
    shared = [d for d, net in placement.diffusion("pmos").items() if net == "VDD"]
    assert len(shared) == 1
    _, options = grid.contacts[("pmos", shared[0])]
    # 0.64 um of PMOS from y = 2.14 um holds a contact at 2.40 um and not at 2.88 um
    assert options == [2400]


def test_pitch_follows_the_longest_gate(table):
    assert template.build(table).column_pitch == 80 + 110 + 65
    assert template.build(table, 150).column_pitch == 80 + 110 + 75


@pytest.mark.parametrize("length, message", [
    (120, "device MN0: gate length 120 nm is below Gat.a, 130 nm"),
    (135, "device MN0: gate length 135 nm is not a multiple of 10 nm"),
])
def test_gate_length_that_cannot_be_drawn_is_refused(table, length, message):
    devices = [cdl.Device("MN0", "nmos", "Y", "A", "VSS", "VSS", 500, length)]
    with pytest.raises(template.LengthError, match=message):
        template.check_lengths(devices, table)


def test_short_gate_fails_before_any_solve(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ibgen", "ib_test_short_1", "--cells", str(CASES),
                             "--gds", str(tmp_path), "--lef", str(tmp_path), "--jobs", "1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    output = result.stdout + result.stderr
    assert "ib_test_short_1: device MN0: gate length 120 nm is below Gat.a, 130 nm" in output
    assert "placement" not in output
    assert not (tmp_path / "ib_test_short_1.gds").exists()


# BOUNDS AND SECTIONS

def load_fingers(frame, name, folder=CASES):
    return fold.fold(cell.load(name, folder).devices, frame)


@pytest.mark.parametrize("fingers, slots", [
    (NAND2, 2),
    (CHAIN, 3),
    # two strips, one slot apart
    ([Finger("MN0", "nmos", "A", "a", "b", 500, 130), Finger("MN1", "nmos", "B", "c", "d", 500, 130)], 3),
    # three gates of one nmos each beside one pmos gate
    ([Finger("MN0", "nmos", "A", "VSS", "Y", 500, 130), Finger("MN1", "nmos", "A", "VSS", "Y", 500, 130),
      Finger("MN2", "nmos", "A", "VSS", "Y", 500, 130), Finger("MP0", "pmos", "B", "VDD", "Y", 500, 130)], 4),
])
def test_least_slots_by_hand(fingers, slots):
    assert place.least_slots(fingers) == slots


def test_sections_split_at_the_supplies(frame):
    stages = place.sections(load_fingers(frame, "ib_test_ao2222_2"))
    assert sorted(len(stage) for stage in stages) == [8, 8, 8]
    outputs = sorted({net for stage in stages for f in stage for net in (f.left, f.right)} - {"VDD", "VSS"})
    assert outputs == ["X", "ab", "cd", "na", "nb", "nc", "nd", "nx", "pab", "pcd"]


def test_one_stage_is_one_section(frame):
    assert len(place.sections(load_fingers(frame, "ib_oai222_1", ROOT / "cells"))) == 1


# By hand: ib_nand6_1 is a chain of six NMOS under six PMOS in parallel, one gate a column, so
# six slots and 8 sites. Each AOI22 of ib_test_ao2222_2 fills four slots on one strip a row, and so
# does its NAND2 of folded fingers; no two sections end on the same nets, so two free slots
# join them, 14 slots and 16 sites.
@pytest.mark.parametrize("name, folder, sites", [("ib_nand6_1", ROOT / "cells", 8),
                                                  ("ib_test_ao2222_2", CASES, 16)])
def test_place_same_width_in_two_orders(frame, name, folder, sites):
    fingers = load_fingers(frame, name, folder)
    shuffled = fingers[1::2] + fingers[0::2]
    forward = place.solve(fingers, frame, PLACEMENT_LIMIT)
    other = place.solve(shuffled, frame, PLACEMENT_LIMIT)
    assert forward.sites == other.sites == sites
    assert_abutting_fingers_share_nets(forward)
    assert_abutting_fingers_share_nets(other)
    assert_columns_share_gates(other)


def test_sections_too_narrow_are_infeasible(frame):
    with pytest.raises(place.PlacementInfeasible, match="do not fit side by side"):
        place.solve(load_fingers(frame, "ib_test_ao2222_2"), frame, PLACEMENT_LIMIT, sites_fixed=15)


@pytest.mark.parametrize("name", ["ib_test_inv_1", "ib_test_ao2222_2"])
def test_placement_limit_too_low_fails(frame, name):
    with pytest.raises(place.PlacementError, match="reached its limit of 1e-09 deterministic seconds"):
        place.solve(load_fingers(frame, name), frame, 1e-9)


@pytest.mark.parametrize("option, message", [("--placement-limit", "placement reached its limit"),
                                             ("--routing-limit", "routing reached its limit")])
def test_limit_too_low_writes_no_layout(tmp_path, option, message):
    result = subprocess.run([sys.executable, "-m", "ibgen", "ib_test_inv_1", "--cells", str(CASES),
                             "--gds", str(tmp_path), "--lef", str(tmp_path), "--jobs", "1", option, "1e-9"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stdout
    assert list(tmp_path.iterdir()) == []


# TRIMMING

def routed_inverter(frame, table):
    description = cell.load("ib_test_inv_1", CASES)
    placement, routing = generate.generate(description, frame, table, generate.Limits(), log=lambda line: None)
    return description, placement, routing


def test_trimmed_routing_leaves_no_dead_end_to_trim(frame, table):
    description, placement, routing = routed_inverter(frame, table)
    used = {(name, net) for name, net in routing.used.items()}
    problem = route.build(description, placement, frame, table)
    assert route.holds(problem, used, 100.0, 1) is not None
    ends = list(route.dead_ends(problem.grid, used))
    assert ends
    assert all(route.holds(problem, used - end, 100.0, 1) is None for end in ends)


def test_dead_end_trimming_from_an_untrimmed_routing(frame, table):
    description, placement, _ = routed_inverter(frame, table)
    problem = route.build(description, placement, frame, table)
    solver = route.deterministic(1, 100.0)
    assert solver.Solve(problem.model) == route.cp_model.OPTIMAL
    first = route.snapshot(problem, solver)
    trimmed = route.trim_dead_ends(problem, first, 100.0, 1)
    assert trimmed["used"] <= first["used"]
    assert route.holds(problem, trimmed["used"], 100.0, 1) is not None
    assert all(route.holds(problem, trimmed["used"] - end, 100.0, 1) is None
               for end in route.dead_ends(problem.grid, trimmed["used"]))


# METAL2

def test_metal2_only_where_the_description_allows(frame, table):
    description, placement, _ = routed_inverter(frame, table)
    assert {r.layer for r in route.build_grid(description, placement, frame, table).resources} == {"Metal1"}
    description.metal2 = True
    layers = {r.layer for r in route.build_grid(description, placement, frame, table).resources}
    assert layers == {"Metal1", "Via1", "Metal2"}


def test_metal2_flag_must_be_a_boolean():
    with pytest.raises(cell.CellError, match="metal2 must be true or false"):
        cell.load("ib_test_metal2_1", CASES)


# METAL PIECES

# By hand: a 100 x 100 square and a 100 x 40 bar over its top half-way along make 10000 + 50 x 40.
@pytest.mark.parametrize("rects, expected", [
    ([(0, 0, 100, 100), (50, 80, 150, 120)], 10000 + 50 * 40 + 50 * 20),
    ([(50, 80, 150, 120), (0, 0, 100, 100)], 10000 + 50 * 40 + 50 * 20),
    ([(0, 0, 100, 100), (20, 20, 40, 40)], 10000),
    ([(0, 0, 10, 10), (20, 0, 30, 10)], 200),
])
def test_union_area_by_hand(rects, expected):
    assert route.union_area(rects) == expected


def metal2_inverter(frame, table):
    description, placement, _ = routed_inverter(frame, table)
    description.metal2 = True
    return route.build(description, placement, frame, table)


def via_piece(problem, net):
    via = next(name for name in problem.grid.landings if (name, net) in problem.usage)
    node = problem.grid.by_name[via].ends[0]
    landing = problem.grid.landings[via][0]
    return {(via, net), (node, net), (landing.name, net)}, [problem.grid.by_name[node].rect, landing.rect]


def with_area(table, rule, value):
    return rules.Rules({**table.table, rule: {**table.table[rule], "value": value / 1e6}}, "changed")


@pytest.mark.parametrize("change, small", [(0, False), (1, True)])
def test_metal1_piece_just_past_the_least_area(frame, table, change, small):
    problem = metal2_inverter(frame, table)
    used, rects = via_piece(problem, "A")
    problem.rules = with_area(table, "M1.d", route.union_area(rects) + change)
    pieces = route.small_islands(problem, used)
    assert bool(pieces) == small


def test_small_pieces_on_both_metals_each_need_a_wire_more(frame, table):
    problem = metal2_inverter(frame, table)
    used, _ = via_piece(problem, "A")
    via = next(name for name, _ in used if name.startswith("via"))
    used |= {(problem.grid.landings[via][1].name, "A"), (problem.grid.by_name[via].ends[1], "A")}
    cuts = route.small_islands(problem, used)
    assert len(cuts) == 2
    assert all(len(cut) > 2 for cut in cuts)


def test_lone_via_piece_does_not_route(frame, table):
    problem = metal2_inverter(frame, table)
    used, _ = via_piece(problem, "A")
    via = next(name for name, _ in used if name.startswith("via"))
    node = problem.grid.by_name[via].ends[0]
    touching = [key for key in problem.usage if key[1] == "A" and key[0] not in {name for name, _ in used}
                and problem.grid.by_name[key[0]].layer == "Metal1"
                and route.touches(problem.grid.by_name[key[0]].rect, problem.grid.by_name[node].rect)]
    assert touching
    for key in touching:
        problem.model.Add(problem.usage[key] == 0)
    problem.model.Add(problem.usage[(via, "A")] == 1)
    assert route.deterministic(1, 100.0).Solve(problem.model) == route.cp_model.INFEASIBLE


# LARGER CASES

# Listed misses: the flip-flop and the latch do not route. On Metal1 alone CP-SAT proves each
# placement infeasible, since a transmission gate pair on shared gate columns crosses two
# diffusion nets. With Metal2 on the grid it reaches its limit without a routing. The tests run at
# low routing limits so that the misses cost CI minutes, not ten.
FLIP_FLOP_MISS = pytest.mark.xfail(strict=True, reason="listed miss: ib_test_dff_1 does not route")
LATCH_MISS = pytest.mark.xfail(strict=True, reason="listed miss: ib_test_latch_1 does not route")


@pytest.mark.parametrize("name, limit", [("ib_test_ao2222_2", "300"),
                                         pytest.param("ib_test_dff_1", "60", marks=FLIP_FLOP_MISS),
                                         pytest.param("ib_test_latch_1", "10", marks=LATCH_MISS)])
def test_larger_case_generates_clean(tmp_path, name, limit):
    result = subprocess.run([sys.executable, "-m", "ibgen", name, "--cells", str(CASES), "--gds", str(tmp_path),
                             "--lef", str(tmp_path), "--jobs", "1", "--routing-limit", limit],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([sys.executable, "-m", "ibcheck", "--rules", str(RULES.relative_to(ROOT)),
                             "--cdl", str(CASES / f"{name}.cdl"), str(tmp_path / f"{name}.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.stdout.splitlines()[-1:] == [f"ibcheck {name}: clean"], result.stdout + result.stderr


# DOUBLE HEIGHT

def generate_case(tmp_path, name):
    result = subprocess.run([sys.executable, "-m", "ibgen", name, "--cells", str(CASES), "--gds", str(tmp_path),
                             "--lef", str(tmp_path), "--jobs", "1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run([sys.executable, "-m", "ibcheck", "--rules", str(RULES.relative_to(ROOT)),
                             "--cdl", str(CASES / f"{name}.cdl"), str(tmp_path / f"{name}.gds")],
                            cwd=ROOT, capture_output=True, text=True)
    return result.stdout.splitlines()


def test_double_height_case_generates_clean(tmp_path):
    assert generate_case(tmp_path, "ib_test_double_1")[-1:] == ["ibcheck ib_test_double_1: clean"]
    text = (tmp_path / "ib_test_double_1.lef").read_text()
    assert "SITE ib_DoubleHeightSite ;" in text
    assert re.search(r"SIZE [0-9.]+ BY 7\.560 ;", text)
    heights = {}
    for net in ("VSS", "VDD"):
        port = text.split(f"PIN {net}\n")[1].split("    END\n")[0]
        numbers = [float(value) for line in port.splitlines() if line.strip().startswith(("RECT", "POLYGON"))
                   for value in line.split()[1:-1]]
        heights[net] = sorted(set(numbers[1::2]))
    assert heights["VSS"][0] == -0.22 and heights["VSS"][-1] == 7.78
    assert 3.56 in heights["VDD"] and 4.0 in heights["VDD"]
    assert all(-0.22 < y < 7.78 for y in heights["VDD"])


@pytest.mark.parametrize("name, message", [
    ("ib_test_double_2", "height must be 1 or 2 rows, not 3"),
    ("ib_test_double_3", "a double-height cell has the rails VSS, VDD, VSS from the bottom"),
    ("ib_test_double_4", "upper is not read, since the placer chooses the halves"),
])
def test_garbled_double_height_description(tmp_path, name, message):
    (tmp_path / f"{name}.toml").write_text((CASES / f"{name}.toml").read_text())
    (tmp_path / f"{name}.cdl").write_text((CASES / "ib_test_double_1.cdl").read_text().replace("ib_test_double_1", name))
    with pytest.raises(cell.CellError, match=re.escape(message)):
        cell.load(name, tmp_path)


def inverter_fingers(count):
    return ([Finger(f"MN{index}", "nmos", "A", "VSS", "Y", 500, 130) for index in range(count)]
            + [Finger(f"MP{index}", "pmos", "A", "VDD", "Y", 800, 130) for index in range(count)])


# By hand: one half takes eight fingers of a kind only on 8 slots, so the least splits them. Y has
# no gate, so it crosses at a slot that is empty in both halves with no PMOS beside it. Four PMOS
# a half on slots 2 to 5 leave slot 0 for Y and a slot of A for A, and 5 slots leave no such slot.
@pytest.mark.parametrize("reverse", [False, True])
def test_halves_least_width_by_hand_in_both_orders(frame, reverse):
    fingers = inverter_fingers(8)
    placed = halves.solve(fingers[::-1] if reverse else fingers, frame, PLACEMENT_LIMIT)
    assert (placed.slots, placed.sites) == (6, 8)
    assert sorted(placed.crossings.values()) == ["A", "Y"]


def test_halves_keep_a_small_row_whole(frame):
    placed = halves.solve(inverter_fingers(4), frame, PLACEMENT_LIMIT)
    assert (placed.slots, placed.crossings) == (4, {})
    assert len({half for half, _, _ in placed.assignment.values()}) == 1


def test_crossings_that_need_more_slots_than_the_row_has(frame):
    fingers = inverter_fingers(8)
    assert halves.least_slots(fingers) == 4
    with pytest.raises(place.PlacementInfeasible, match="no split into halves on 7 sites"):
        halves.solve(fingers, frame, PLACEMENT_LIMIT, sites_fixed=7)


def test_halves_place_each_net_crossing_once(frame):
    placed = halves.solve(inverter_fingers(8), frame, PLACEMENT_LIMIT)
    rows = [placed.half(index) for index in halves.HALVES]
    for row in rows:
        assert_abutting_fingers_share_nets(row)
        assert_columns_share_gates(row)
    both = halves.terminals(rows[0].fingers) & halves.terminals(rows[1].fingers)
    assert sorted(placed.crossings.values()) == sorted(both)


def finger(name, kind, gate, width=800):
    return Finger(name, kind, gate, "a", "b", width, 130)


@pytest.mark.parametrize("half, slot, passes", [
    ({0: {"pmos": finger("P", "pmos", "n"), "nmos": finger("N", "nmos", "n")}}, 0, True),
    ({0: {"pmos": finger("P", "pmos", "m"), "nmos": finger("N", "nmos", "m")}}, 0, False),
    ({1: {"pmos": finger("P", "pmos", "m")}}, 0, False),
    ({2: {"pmos": finger("P", "pmos", "m")}}, 0, True),
    ({0: {"nmos": finger("N", "nmos", "n")}, 1: {"pmos": finger("P", "pmos", "m")}}, 0, False),
    ({0: {"pmos": finger("P", "pmos", "n", 640)}, 1: {"pmos": finger("Q", "pmos", "m", 800)}}, 0, False),
    ({0: {"pmos": finger("P", "pmos", "n", 800)}, 1: {"pmos": finger("Q", "pmos", "m", 640)}}, 0, True),
])
def test_crossing_poly_passes_only_where_gat_d_holds(half, slot, passes):
    assert halves.can_cross(half, slot, "n") == passes


# MIDDLE TIE

def middle_tie(shapes, frame):
    return sorted(rect for rect in shapes.rects["Activ"] if rect[1] < frame.row_height < rect[3])


# By hand: breaks 270 nm wide at slots 0, 1 and 4 of an 8-site cell leave pieces 300 nm high of
# 380, 240, 1260 and 1150 nm, and the first two are under Act.d's 0.122 um2.
def test_tie_pieces_under_act_d_are_left_out(frame, table):
    shapes = layout.Shapes("tie", 8 * frame.site_width, 2 * frame.row_height)
    layout.frame(shapes, frame, table, 2, [route.gate_x(frame, slot) for slot in (0, 1, 4)])
    pieces = middle_tie(shapes, frame)
    assert [right - left for left, _, right, _ in pieces] == [1260, 1150]
    contacts = [rect for rect in shapes.rects["Cont"] if rect[1] < frame.row_height < rect[3]]
    assert contacts and all(any(left <= rect[0] and rect[2] <= right for left, _, right, _ in pieces)
                            for rect in contacts)


# The break at slot 1 ends at 1160 nm, so the piece up to the cell side is 405 nm (0.1215 um2) or
# 410 nm (0.123 um2).
@pytest.mark.parametrize("length, kept", [(405, False), (410, True)])
def test_tie_piece_at_act_d(frame, table, length, kept):
    shapes = layout.Shapes("tie", 1160 + length, 2 * frame.row_height)
    layout.frame(shapes, frame, table, 2, [route.gate_x(frame, 1)])
    assert ([right - left for left, _, right, _ in middle_tie(shapes, frame)][-1] == length) == kept


# GREEDY BASELINE

# By hand: the chain listed as n0-n1, n2-n3, n1-n2 shares no diffusion between the first two
# fingers nor between the second and third, so each takes a free slot before it.
def test_greedy_row_by_hand():
    class Frame:
        first_column, column_pitch, site_width = 260, 255, 480
    placement = greedy.row(CHAIN, Frame)
    assert placement.slots == 5
    assert {finger.name: slot for finger, (slot, _) in placement.fingers.items()} == {"MN0": 0, "MN2": 2, "MN1": 4}


# By hand: MN1 as listed cannot share a column with MN0, whose right end is Y, so it stands past a
# free slot, while MP1 turns to share Y with MP0.
def test_greedy_row_shares_diffusion_in_netlist_order(frame):
    placement = greedy.row(NAND2, frame)
    assert {finger.name: place for finger, place in placement.fingers.items()} == {
        "MN0": (0, False), "MN1": (2, False), "MP0": (0, False), "MP1": (1, True)}
    assert_abutting_fingers_share_nets(placement)
    assert_columns_share_gates(placement)


# By hand: the fingers alternate between the halves, four a half on slots 0 to 3. A crosses at
# slot 0 and Y at slot 5, the first slot with no PMOS beside it.
def test_greedy_double_by_hand(frame):
    placed = greedy.double(inverter_fingers(8), frame)
    assert (placed.slots, placed.crossings) == (6, {0: "A", 5: "Y"})


# JOINS BETWEEN SECTIONS

def one_slot(nmos=None, pmos=None):
    fingers = {}
    if nmos:
        fingers[Finger("MN", "nmos", "A", *nmos, 500, 130)] = (0, False)
    if pmos:
        fingers[Finger("MP", "pmos", "A", *pmos, 500, 130)] = (0, False)
    return place.Placement(None, 1, fingers, 0)


@pytest.mark.parametrize("first, second, free", [
    (one_slot(("a", "VSS"), ("b", "VDD")), one_slot(("VSS", "c"), ("VDD", "d")), 0),
    (one_slot(("a", "VSS"), ("b", "VDD")), one_slot(("VSS", "c"), ("Y", "d")), 1),
    (one_slot(("a", "X")), one_slot(pmos=("Y", "d")), 0),
])
def test_sections_join_where_facing_nets_agree(first, second, free):
    assert place.gap(first, False, second, False) == free


def test_mirrored_section_faces_its_other_end():
    first = one_slot(("a", "VSS"))
    second = one_slot(("c", "VSS"))
    assert place.gap(first, False, second, False) == 1
    assert place.gap(first, False, second, True) == 0


def inverter_stage(output):
    return [Finger(f"MN{output}", "nmos", f"A{output}", "VSS", output, 500, 130),
            Finger(f"MP{output}", "pmos", f"A{output}", "VDD", output, 800, 130)]


def test_stages_that_can_face_each_other_abut(frame):
    placement = place.arrange([inverter_stage("Y"), inverter_stage("Z")], frame, PLACEMENT_LIMIT)
    assert placement.slots == 2
    assert_abutting_fingers_share_nets(placement)


def test_stages_that_cannot_face_each_other_keep_a_free_slot(frame):
    stages = [[Finger("MN0", "nmos", "A", "a", "b", 500, 130)], [Finger("MN1", "nmos", "B", "c", "d", 500, 130)]]
    assert place.arrange(stages, frame, PLACEMENT_LIMIT).slots == 3


# LEAST SPAN OF THE STAGES

def chained_inverters():
    first = [Finger("MN0", "nmos", "A", "VSS", "X", 500, 130), Finger("MP0", "pmos", "A", "VDD", "X", 800, 130)]
    second = [Finger("MN1", "nmos", "X", "VSS", "Y", 500, 130), Finger("MP1", "pmos", "X", "VDD", "Y", 800, 130)]
    return first, second


# By hand: either inverter turned so that its supplies face the other's abuts it, and X, VDD and
# VSS each span one slot.
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_span_by_hand_in_both_orders(order):
    stages = chained_inverters()
    placed = [place.section(stages[index], PLACEMENT_LIMIT, 1) for index in order]
    assert place.least_span(placed) == 3


def test_least_span_meets_the_arranged_span(frame):
    stages = place.sections(load_fingers(frame, "ib_test_ao2222_2"))
    placed = [place.section(stage, PLACEMENT_LIMIT, 1) for stage in stages]
    assert place.least_span(placed) == place.arrange(stages, frame, PLACEMENT_LIMIT).span == 48


def test_forty_eight_fingers_a_row_place_with_a_proof(frame):
    # Four copies of the two-stage case with their nets renamed apart, twelve stages in all
    base = load_fingers(frame, "ib_test_ao2222_2")
    fingers = []
    for copy in range(4):
        def renamed(net):
            return net if net in ("VDD", "VSS") else f"{net}_{copy}"
        fingers += [Finger(f"{f.name}_{copy}", f.kind, renamed(f.gate), renamed(f.left), renamed(f.right),
                           f.width, f.length) for f in base]
    placement = place.solve(fingers, frame, PLACEMENT_LIMIT)
    assert sum(1 for finger in fingers if finger.kind == "nmos") == 48
    assert (placement.sites, placement.span) == (64, 222)
    assert_abutting_fingers_share_nets(placement)
    assert_columns_share_gates(placement)
