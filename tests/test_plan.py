import copy
import json
import subprocess
import sys
from collections import Counter
from dataclasses import replace
from itertools import groupby
from pathlib import Path

import pytest

from power_keel import plan
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
SIZING = json.loads((ROOT / "design" / "sizing.json").read_text())
DESIGN = {"A": 42, "B": 39, "F": 59, "T0": 1, "T1": 2, "T2": 4, "T3": 8, "T4": 16}
ROW_PITCH, COLUMN_PITCH = 0.8, 11.0


def loaded_modules(module):
    """Every module a fresh interpreter holds after importing one module."""
    probe = f"import sys, {module}\nprint(' '.join(sys.modules))"
    return subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True).stdout.split()


def layout_modules(names):
    return [name for name in names
            if name.split(".")[0] in ("laygo2", "klayout") or name.startswith("power_keel.layout")]


# the netlists need no layout

@pytest.mark.parametrize("module", ["power_keel.plan", "power_keel.netlist.bjt", "power_keel.netlist.core",
                                    "power_keel.netlist.iref", "power_keel.netlist.amp"])
def test_netlist_imports_no_layout(module):
    assert layout_modules(loaded_modules(module)) == []


def test_probe_sees_the_layout_when_it_is_loaded():
    found = layout_modules(loaded_modules("power_keel.layout.resblock"))
    assert "laygo2" in found and "power_keel.layout" in found


# finger counts from the sizing

def test_groups_of_the_design_in_their_order():
    groups = plan.mirror_groups(SIZING)
    assert list(groups.items()) == list(DESIGN.items())


@pytest.mark.parametrize("table, key", [("mirror", "a_fingers"), ("mirror", "b_fingers"),
                                        ("output", "fixed_fingers"), ("output", "trim_fingers")])
def test_missing_count_is_refused(table, key):
    data = copy.deepcopy(SIZING)
    del data[table][key]
    with pytest.raises(plan.PlanError, match=f"{table}.{key} is missing"):
        plan.mirror_groups(data)


def test_missing_table_is_refused():
    data = copy.deepcopy(SIZING)
    data["output"] = None
    with pytest.raises(plan.PlanError, match="output.fixed_fingers is missing"):
        plan.mirror_groups(data)
    with pytest.raises(plan.PlanError, match="mirror.a_fingers is missing"):
        plan.mirror_groups(None)


@pytest.mark.parametrize("value", [0, -39, 38.5, "39", True, None])
def test_garbled_count_is_refused(value):
    data = copy.deepcopy(SIZING)
    data["mirror"]["b_fingers"] = value
    with pytest.raises(plan.PlanError, match="mirror.b_fingers = .*whole number, 1 or more"):
        plan.mirror_groups(data)


@pytest.mark.parametrize("value", [0, 2.0])
def test_garbled_trim_unit_is_refused(value):
    data = copy.deepcopy(SIZING)
    data["output"]["trim_fingers"][3] = value
    with pytest.raises(plan.PlanError, match=r"trim_fingers\[3\] = "):
        plan.mirror_groups(data)


@pytest.mark.parametrize("value", [[], 16, "1, 2, 4, 8, 16"])
def test_trim_units_not_a_list_are_refused(value):
    data = copy.deepcopy(SIZING)
    data["output"]["trim_fingers"] = value
    with pytest.raises(plan.PlanError, match="every trim unit"):
        plan.mirror_groups(data)


def test_one_finger_is_a_count():
    data = copy.deepcopy(SIZING)
    data["mirror"]["a_fingers"] = 1
    assert plan.mirror_groups(data)["A"] == 1


def test_mirror_netlist_takes_its_counts_from_the_plan():
    data = copy.deepcopy(SIZING)
    data["output"]["fixed_fingers"] = 0
    with pytest.raises(plan.PlanError, match="fixed_fingers"):
        iref.mirror(data)
    data["output"]["fixed_fingers"] = 7
    assert "XMF sf G VDD VDD sg13_hv_pmos w=2.73u l=4u ng=7" in iref.mirror(data)


# mirror plan

def spots(mirror, name):
    return [(column, row) for row, names in enumerate(mirror.slots) for column, name_here in enumerate(names)
            if name_here == name]


def normalized_distance(mirror, column, row):
    """Distance from the centre in units of the array's half sizes, as an exact integer."""
    return ((row - mirror.rows // 2) * mirror.columns) ** 2 + ((column - mirror.columns // 2) * mirror.rows) ** 2


CASES = [
    (DESIGN, 57, 3),
    (DESIGN, 9, 19),
    ({"A": 1, "B": 2, "C": 3}, 5, 3),
    ({"P": 3, "Q": 4}, 5, 3),
    ({"X": 101, "Y": 1, "Z": 2, "W": 3}, 11, 11),
    ({"A": 3, "B": 5, "C": 7, "E": 9}, 9, 5),
    ({"A": 3, "B": 5, "C": 7}, 9, 3),
    ({"S": 1}, 1, 1),
    ({"S": 6, "U": 10}, 1, 17),
]


@pytest.mark.parametrize("groups, rows, columns", CASES)
def test_every_centroid_sits_on_the_centre(groups, rows, columns):
    mirror = plan.mirror_plan(groups, rows, columns)
    found = plan.centroids(mirror, COLUMN_PITCH, ROW_PITCH)
    assert found == {name: (0.0, 0.0) for name in groups}


@pytest.mark.parametrize("groups, rows, columns", CASES)
def test_every_finger_has_one_slot(groups, rows, columns):
    mirror = plan.mirror_plan(groups, rows, columns)
    assert (mirror.rows, mirror.columns) == (rows, columns)
    assert len(mirror.slots) == rows and all(len(names) == columns for names in mirror.slots)
    dummies = rows * columns - sum(groups.values())
    assert Counter(name for names in mirror.slots for name in names) == Counter(groups) + Counter(D=dummies)


@pytest.mark.parametrize("groups, rows, columns", CASES)
def test_plan_does_not_depend_on_dict_order(groups, rows, columns):
    turned = dict(reversed(list(groups.items())))
    assert plan.mirror_plan(turned, rows, columns) == plan.mirror_plan(groups, rows, columns)


def test_centre_takes_the_one_finger_group_or_a_dummy():
    assert plan.mirror_plan(DESIGN, 57, 3).slots[28][1] == "T0"
    assert plan.mirror_plan({"P": 3, "Q": 4}, 5, 3).slots[2][1] == "D"


def test_odd_groups_take_mirrored_triplets():
    mirror = plan.mirror_plan({"A": 1, "B": 3, "C": 3}, 5, 3)
    assert sorted(spots(mirror, "B")) == [(0, 1), (1, 4), (2, 1)]
    assert sorted(spots(mirror, "C")) == [(0, 3), (1, 0), (2, 3)]


def test_even_groups_are_point_symmetric():
    mirror = plan.mirror_plan(DESIGN, 57, 3)
    for name in ("A", "T1", "T2", "T3", "T4"):
        found = set(spots(mirror, name))
        assert found == {(2 - column, 56 - row) for column, row in found}, name


def test_dummies_stay_outside_the_fingers():
    mirror = plan.mirror_plan({"A": 6, "B": 4, "C": 2}, 5, 5)
    fingers = [normalized_distance(mirror, *spot) for name in "ABC" for spot in spots(mirror, name)]
    dummies = [normalized_distance(mirror, *spot) for spot in spots(mirror, "D") if spot != (2, 2)]
    assert max(fingers) <= min(dummies)


def test_large_groups_reach_every_column_and_both_ends():
    mirror = plan.mirror_plan(DESIGN, 57, 3)
    for name in ("A", "B", "F", "T4"):
        found = spots(mirror, name)
        assert {column for column, _ in found} == {0, 1, 2}, name
        assert min(row for _, row in found) < 10 and max(row for _, row in found) > 46, name


def test_moved_finger_is_seen_by_the_centroids():
    mirror = plan.mirror_plan(DESIGN, 57, 3)
    slots = [list(names) for names in mirror.slots]
    row = next(row for row, names in enumerate(slots) if names[0] == "B" and names[1] not in ("B", "D"))
    other = slots[row][1]
    slots[row][0], slots[row][1] = other, "B"
    moved = plan.centroids(replace(mirror, slots=tuple(map(tuple, slots))), COLUMN_PITCH, ROW_PITCH)
    assert moved["B"][0] == pytest.approx(plan.finger_shift(mirror, "B", COLUMN_PITCH))
    assert moved[other][0] == pytest.approx(-plan.finger_shift(mirror, other, COLUMN_PITCH))
    assert moved["B"][1] == moved[other][1] == 0.0


def test_finger_moved_into_a_dummy_slot_is_seen():
    mirror = plan.mirror_plan({"C": 4}, 3, 3)
    assert plan.picture(mirror) == ".C.\nC.C\n.C.\n"
    # the finger at the right goes up one row into the dummy corner
    moved = replace(mirror, slots=(("D", "C", "D"), ("C", "D", "D"), ("D", "C", "C")))
    assert plan.centroids(moved, COLUMN_PITCH, ROW_PITCH)["C"] == (0.0, plan.finger_shift(mirror, "C", ROW_PITCH))


@pytest.mark.parametrize("rows, columns", [(56, 3), (57, 2), (57, 0), (-57, 3), (57.0, 3), (True, 171), ("57", 3)])
def test_even_or_garbled_shape_is_refused(rows, columns):
    with pytest.raises(plan.PlanError, match="odd whole count"):
        plan.mirror_plan(DESIGN, rows, columns)


def test_one_slot_short_is_refused():
    assert plan.mirror_slots(DESIGN) == 171
    with pytest.raises(plan.PlanError, match="169 slots, but the groups need 171"):
        plan.mirror_plan(DESIGN, 13, 13)
    assert plan.mirror_plan(DESIGN, 19, 9).rows == 19


def test_dummy_centre_and_lone_triplet_image_count_as_slots():
    groups = {"P": 3, "Q": 8}
    assert plan.mirror_slots(groups) == 11 + 1 + 3
    with pytest.raises(plan.PlanError, match="13 slots, but the groups need 15"):
        plan.mirror_plan(groups, 13, 1)
    assert plan.mirror_plan(groups, 5, 3).slots[2][1] == "D"


@pytest.mark.parametrize("count", [0, -2, 2.5, "4", True, None])
def test_garbled_group_count_is_refused(count):
    with pytest.raises(plan.PlanError, match="group B = .*whole number, 1 or more"):
        plan.mirror_plan({**DESIGN, "B": count}, 57, 3)


@pytest.mark.parametrize("groups", [{}, {"D": 4}, {"": 4}, {3: 4}, [("A", 4)]])
def test_garbled_groups_are_refused(groups):
    with pytest.raises(plan.PlanError):
        plan.mirror_plan(groups, 5, 5)
    with pytest.raises(plan.PlanError):
        plan.mirror_slots(groups)


def test_two_one_finger_groups_are_refused():
    with pytest.raises(plan.PlanError, match="T0, T5 have one finger each"):
        plan.mirror_plan({**DESIGN, "T5": 1}, 57, 3)


@pytest.mark.parametrize("groups, rows, columns", [
    ({"A": 1, "B": 3}, 3, 5),
    ({"A": 1, "B": 3}, 9, 1),
    ({"A": 3, "B": 5, "C": 7}, 7, 7),
])
def test_odd_groups_without_room_for_triplets_are_refused(groups, rows, columns):
    with pytest.raises(plan.PlanError, match="zero-sum triplet"):
        plan.mirror_plan(groups, rows, columns)


@pytest.mark.parametrize("groups, rows, columns", [({"A": 1, "B": 3}, 5, 3), ({"A": 3, "B": 5, "C": 7}, 9, 3)])
def test_triplets_fit_at_the_least_room(groups, rows, columns):
    assert plan.mirror_plan(groups, rows, columns).rows == rows


# centroids and limits

@pytest.mark.parametrize("pitch", [0, -11.0, "11", None, float("nan"), float("inf")])
def test_garbled_pitch_is_refused(pitch):
    mirror = plan.mirror_plan(DESIGN, 57, 3)
    with pytest.raises(plan.PlanError, match="positive number"):
        plan.centroids(mirror, pitch, ROW_PITCH)
    with pytest.raises(plan.PlanError, match="positive number"):
        plan.centroids(mirror, COLUMN_PITCH, pitch)
    with pytest.raises(plan.PlanError, match="positive number"):
        plan.finger_shift(mirror, "B", pitch)


def test_finger_shift_is_the_pitch_over_the_fingers():
    mirror = plan.mirror_plan(DESIGN, 57, 3)
    assert plan.finger_shift(mirror, "B", COLUMN_PITCH) == COLUMN_PITCH / 39
    assert plan.finger_shift(mirror, "T0", COLUMN_PITCH) == COLUMN_PITCH


def test_finger_shift_of_an_unknown_group_is_refused():
    with pytest.raises(plan.PlanError, match="no group 'G'"):
        plan.finger_shift(plan.mirror_plan(DESIGN, 57, 3), "G", COLUMN_PITCH)


@pytest.mark.parametrize("groups", [{"A": 9, "B": 3}, {"A": 3, "B": 9}])
def test_limit_follows_the_largest_group_in_either_order(groups):
    mirror = plan.mirror_plan(groups, 5, 3)
    assert plan.centroid_limit(mirror, COLUMN_PITCH) == COLUMN_PITCH / 9 / 2


def test_limit_of_the_design_is_half_a_finger_of_f():
    mirror = plan.mirror_plan(DESIGN, 57, 3)
    assert plan.centroid_limit(mirror, COLUMN_PITCH) == pytest.approx(COLUMN_PITCH / 59 / 2)


# shape

def test_shape_of_the_design():
    assert plan.mirror_shape(171, ROW_PITCH, COLUMN_PITCH) == (57, 3)


def test_shape_follows_the_pitches_in_either_order():
    assert plan.mirror_shape(171, COLUMN_PITCH, ROW_PITCH) == (3, 57)


def test_fewest_empty_slots_come_before_a_square():
    # 13 x 15 is squarer, but 9 x 19 and 19 x 9 leave no slot empty; the tie goes to fewer rows
    assert plan.mirror_shape(171, 1.0, 1.0) == (9, 19)


@pytest.mark.parametrize("total, shape", [(1, (1, 1)), (2, (1, 3)), (8, (3, 3)), (9, (3, 3)), (10, (1, 11))])
def test_shape_at_small_totals(total, shape):
    assert plan.mirror_shape(total, 1.0, 1.0) == shape


@pytest.mark.parametrize("total", [0, -171, 171.0, "171", True])
def test_garbled_total_is_refused(total):
    with pytest.raises(plan.PlanError, match="whole number, 1 or more"):
        plan.mirror_shape(total, ROW_PITCH, COLUMN_PITCH)


@pytest.mark.parametrize("pitches", [(0, COLUMN_PITCH), (ROW_PITCH, -1), (ROW_PITCH, "11")])
def test_shape_with_a_garbled_pitch_is_refused(pitches):
    with pytest.raises(plan.PlanError, match="positive number"):
        plan.mirror_shape(171, *pitches)


# picture

def test_picture_of_the_design():
    lines = plan.picture(plan.mirror_plan(DESIGN, 57, 3)).splitlines()
    assert len(lines) == 57 and all(len(line) == 3 for line in lines)
    assert lines[28][1] == "0"
    assert Counter("".join(lines)) == Counter({"A": 42, "B": 39, "F": 59, "0": 1, "1": 2, "2": 4, "3": 8, "4": 16})


def test_picture_puts_row_zero_at_the_bottom():
    mirror = plan.MirrorPlan(3, 1, (("A",), ("D",), ("B",)))
    assert plan.picture(mirror) == "B\n.\nA\n"


def test_picture_refuses_groups_it_cannot_tell_apart():
    with pytest.raises(plan.PlanError, match="ends in '1'"):
        plan.picture(plan.mirror_plan({"X1": 2, "Y1": 2}, 1, 5))


# input pair of keel_amp

def test_pair_plan_of_the_amplifier():
    assert plan.pair_plan(8, 2) == (tuple("DAABBBBAAD"), tuple("DBBAAAABBD"))


@pytest.mark.parametrize("fingers, rows", [(8, 2), (8, 1), (8, 4), (4, 1), (4, 2), (12, 2), (16, 2)])
def test_pair_halves_share_one_centroid(fingers, rows):
    pairs = plan.pair_plan(fingers, rows)
    assert [Counter(row)["D"] for row in pairs] == [2] * rows
    assert all(row[0] == row[-1] == "D" for row in pairs)
    assert Counter(half for row in pairs for half in row) == Counter({"A": fingers, "B": fingers, "D": 2 * rows})
    centres = plan.pair_centroids(pairs)
    assert centres["A"] == centres["B"]


def test_pair_fingers_of_a_half_come_in_pairs():
    for row in plan.pair_plan(12, 2):
        assert all(len(list(run)) % 2 == 0 for _, run in groupby(row[1:-1]))


@pytest.mark.parametrize("fingers, rows, message", [
    (6, 2, "3 fingers a half in each row: the count must be even"),
    (7, 1, "7 fingers a half in each row: the count must be even"),
    (8, 3, "8 fingers a half do not split evenly into 3 rows"),
    (6, 1, "centroids 0.666667 fingers apart; take an even number of rows"),
    (0, 2, "fingers per half = 0"),
])
def test_pair_plan_refusals(fingers, rows, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.pair_plan(fingers, rows)


# devices that must be saturated

def test_saturated_devices_of_the_design():
    found = plan.saturated_devices(SIZING)
    names = {(entry.cell, entry.name): entry.members for entry in found}
    assert len(names) == len(found) == 30
    assert names[("keel_mirror", "MCF")] == ("MCF",)
    assert names[("keel_amp", "MN1")] == ("MN1_1", "MN1_2")
    assert names[("keel_bias", "MNCP")] == ("MNCP_1", "MNCP_2")
    assert ("keel_bias", "MPCP") not in names and not any(entry.cell == "keel_startup" for entry in found)


def test_saturated_devices_follow_the_sizing():
    data = copy.deepcopy(SIZING)
    data["amplifier"]["sink"]["stack"] = 3
    data["amplifier"]["load"]["stack"] = 2
    data["output"]["trim_fingers"] = [1, 2, 4]
    found = {(entry.cell, entry.name): entry.members for entry in plan.saturated_devices(data)}
    assert found[("keel_amp", "MN2")] == ("MN2_1", "MN2_2", "MN2_3")
    assert found[("keel_amp", "ML1")] == ("ML1_1", "ML1_2")
    assert ("keel_mirror", "MCT2") in found and ("keel_mirror", "MT3") not in found


def test_saturated_stacks_match_the_netlist_names():
    netlist = "\n".join(iref.amplifier(SIZING) + iref.bias(SIZING) + iref.mirror(SIZING))
    instances = {line.split()[0] for line in netlist.splitlines() if line.startswith("X")}
    for entry in plan.saturated_devices(SIZING):
        assert {f"X{member}" for member in entry.members} <= instances, entry


@pytest.mark.parametrize("change, message", [
    (lambda data: data["amplifier"].pop("sink"), "amplifier.sink is missing"),
    (lambda data: data["amplifier"].update(load=None), "must be tables"),
    (lambda data: data["amplifier"]["sink"].update(stack=0), "stack of MN1 = 0"),
    (lambda data: data["amplifier"]["load"].update(stack="2"), "stack of ML1 = '2'"),
])
def test_a_garbled_sizing_of_the_saturated_devices_is_refused(change, message):
    data = copy.deepcopy(SIZING)
    change(data)
    with pytest.raises(plan.PlanError, match=message):
        plan.saturated_devices(data)
