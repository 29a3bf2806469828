import json
from pathlib import Path

import pytest

from power_keel import plan
from power_keel.layout import mirror
from power_keel.netlist import mirror as mirror_netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
GROUPS = plan.mirror_groups(DESIGN)


@pytest.fixture(scope="module")
def design():
    return mirror.build(GROUPS)


def finger_centres(design):
    """Gate centre of every real finger of the mirror, by group, in nm."""
    slots = design.params["plan"].slots
    centres = {}
    for row, y in enumerate(design.params["row_y"]):
        for column, x in enumerate(design.params["column_x"]):
            group = slots[row][column]
            if group != "D":
                centres.setdefault(group, []).append((x + (mirror.G_X0 + mirror.G_X1) / 2, y + mirror.WIDTH / 2))
    return centres


def test_every_finger_of_every_group_is_placed(design):
    centres = finger_centres(design)
    assert {group: len(points) for group, points in centres.items()} == GROUPS


def test_every_group_is_centred_on_the_array(design):
    centres = finger_centres(design)
    middle_x = sum(design.params["column_x"]) / len(design.params["column_x"]) + (mirror.G_X0 + mirror.G_X1) / 2
    middle_y = sum(design.params["row_y"]) / len(design.params["row_y"]) + mirror.WIDTH / 2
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
    mirror.drawn_sizes(DESIGN)


@pytest.mark.parametrize("key, value", [("finger_w_um", 0.395), ("l_um", 4.005), ("cascode_l_um", 0.995)])
def test_sizes_just_off_the_drawn_ones_are_refused(key, value):
    data = json.loads(json.dumps(DESIGN))
    data["mirror"][key] = value
    with pytest.raises(mirror.MirrorError, match=f"mirror.{key} = {value:g} um"):
        mirror.drawn_sizes(data)
