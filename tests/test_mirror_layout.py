import json
from pathlib import Path

import pytest

from power_keel import plan
from power_keel.layout import check, mirror
from power_keel.layout.gds import write_design
from power_keel.netlist import mirror as mirror_netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
GROUPS = plan.mirror_groups(DESIGN)


@pytest.fixture(scope="module")
def design():
    return mirror.build(GROUPS)


def finger_centres(design):
    """Gate centre of every real finger of the mirror, by group, in nm."""
    slots, strip = design.params["plan"].slots, design.params["strip"]
    centres = {}
    for row, y in enumerate(design.params["row_y"]):
        for column, x in enumerate(design.params["column_x"]):
            group = slots[row][column]
            if group != "D":
                centres.setdefault(group, []).append((x + (strip.g_x0 + strip.g_x1) / 2, y + strip.width / 2))
    return centres


def test_every_finger_of_every_group_is_placed(design):
    centres = finger_centres(design)
    assert {group: len(points) for group, points in centres.items()} == GROUPS


def test_every_group_is_centred_on_the_array(design):
    centres = finger_centres(design)
    strip = design.params["strip"]
    middle_x = sum(design.params["column_x"]) / len(design.params["column_x"]) + (strip.g_x0 + strip.g_x1) / 2
    middle_y = sum(design.params["row_y"]) / len(design.params["row_y"]) + strip.width / 2
    for group, points in centres.items():
        x = sum(point[0] for point in points) / len(points)
        y = sum(point[1] for point in points) / len(points)
        assert (x - middle_x, y - middle_y) == pytest.approx((0, 0), abs=1e-6), group


def test_ports_are_labelled_on_metal2_or_above(design):
    pins = {pin.netname: pin.layer[0] for pin in design.pins.values()}
    assert set(pins) == set(mirror.PORTS)
    assert all(layer_name in ("Metal2", "Metal3", "Metal4") for layer_name in pins.values())


def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "netlist" / "keel_mirror.spice").read_text() == mirror_netlist.schematic(DESIGN)


def test_more_groups_than_tracks_are_refused():
    groups = {**GROUPS, "T5": 32}
    with pytest.raises(mirror.MirrorError, match="the tracks hold 8"):
        mirror.build(groups, rows=21, columns=11)


def test_committed_sizes_are_the_drawn_ones():
    strip, cascode = mirror.drawn_sizes(DESIGN)
    assert (strip.width, strip.mirror_l, strip.cascode_l) == (390, 4000, 1000)
    stage = DESIGN["output"]["cascode"]
    assert cascode == {"w": f"{stage['fingers'] * stage['finger_w_um']:g}u", "l": f"{stage['l_um']:g}u",
                       "ng": stage["fingers"]}
    assert cascode == {"w": "4u", "l": "0.6u", "ng": 1}


def _changed(table, key, value):
    data = json.loads(json.dumps(DESIGN))
    if table == "output.cascode":
        data["output"]["cascode"][key] = value
    else:
        data[table][key] = value
    return data


# each length on the kit's 5 nm grid and at its least drawable value, then just past it
@pytest.mark.parametrize("table, key, least", [
    ("mirror", "finger_w_um", 0.3), ("mirror", "l_um", 0.4), ("mirror", "cascode_l_um", 0.4),
    ("output.cascode", "finger_w_um", 0.3), ("output.cascode", "l_um", 0.4)])
def test_lengths_at_and_past_their_limits(table, key, least):
    mirror.drawn_sizes(_changed(table, key, least))
    with pytest.raises(mirror.MirrorError, match=rf"^{table}.{key} = {least - 0.005:g} um is under"):
        mirror.drawn_sizes(_changed(table, key, round(least - 0.005, 3)))
    with pytest.raises(mirror.MirrorError, match=rf"^{table}.{key} = {least + 0.0025:g} um is off the kit's 5 nm"):
        mirror.drawn_sizes(_changed(table, key, least + 0.0025))


def test_shortest_gates_are_drawn(tmp_path):
    data = _changed("mirror", "l_um", 0.4)
    data["mirror"]["cascode_l_um"] = 0.4
    design = mirror.build_from(data)
    strip = design.params["strip"]
    # the inner tracks need more room than a 0.4 um gate leaves, so the strip's source grows
    assert strip.mirror_l == 400 and strip.source_extra > 0
    assert strip.mid_cont >= mirror.INNER_TRACK_X0 + len(GROUPS) * mirror.TRACK_PITCH + mirror.INNER_TRACK_CLEARANCE


@pytest.mark.parametrize("fingers, message", [(0, "is not a whole number"), (2.5, "is not a whole number"),
                                              (True, "is not a whole number")])
def test_cascode_finger_count_is_checked(fingers, message):
    with pytest.raises(mirror.MirrorError, match=f"^output.cascode.fingers = {fingers!r} {message}"):
        mirror.drawn_sizes(_changed("output.cascode", "fingers", fingers))


def test_missing_or_garbled_sizes_are_refused():
    data = json.loads(json.dumps(DESIGN))
    del data["output"]["cascode"]
    with pytest.raises(mirror.MirrorError, match="'output.cascode' is missing"):
        mirror.drawn_sizes(data)
    with pytest.raises(mirror.MirrorError, match="mirror.l_um = '4' is not a length in um"):
        mirror.drawn_sizes(_changed("mirror", "l_um", "4"))


def test_finger_too_wide_for_the_well_ties_is_refused():
    # one row of strips keeps its middle within 20 um of the ring up to about 11.48 um
    mirror.drawn_sizes(_changed("mirror", "finger_w_um", 11.4))
    with pytest.raises(mirror.MirrorError, match=r"^mirror.finger_w_um = 11.6 um: .*\(LU.a\)"):
        mirror.drawn_sizes(_changed("mirror", "finger_w_um", 11.6))


def test_fixed_part_has_no_cascode_gate(design, tmp_path):
    # gates of the cascode's length: every one of them is beside an inner net other than sf
    path = tmp_path / "keel_mirror.gds"
    write_design(design, path, mirror.CELL)
    report = check.check(path, length_um=mirror.CASCODE_L / 1000, matched=("A/sa", "B/sb"))
    assert report.fingers and not any("sf" in finger.drain for finger in report.fingers)
    assert {finger.drain for finger in report.fingers} >= {"A/sa", "B/sb", "T0/st0", "VDD"}


def test_output_cascode_is_drawn_from_the_sizing():
    data = _changed("output.cascode", "l_um", 0.75)
    data["output"]["cascode"].update(finger_w_um=1.5, fingers=3)
    design = mirror.build_from(data)
    [device] = [item for item in design.virtual_instances.values() if item.cellname.startswith("pmosHV")]
    assert device.params == {"w": "4.5u", "l": "0.75u", "ng": 3, "polygons": []}
