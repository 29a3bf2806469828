import warnings

import klayout.db as kdb
import pytest

from power_keel.layout import bjt
from power_keel.layout.tech import LAYERS
from power_keel.layout.templates import NPN_COLLECTOR_M1
from power_keel.netlist.bjt import schematic
from power_keel.plan import ArrayWarning, array_plan


def test_plan_puts_q1_in_the_centre():
    plan = array_plan(8)
    assert len(plan) == 5 and all(len(row) == 5 for row in plan)
    assert plan[2][2] == "Q1"
    flat = [role for row in plan for role in row]
    assert (flat.count("Q1"), flat.count("Q2"), flat.count("D")) == (1, 8, 16)
    assert all(role == "D" for role in plan[0] + plan[-1] + [row[0] for row in plan] + [row[-1] for row in plan])


def test_placement_centroids_meet():
    found = bjt.unit_positions(bjt.build(8))
    assert len(found["Q1"]) == 1 and len(found["Q2"]) == 8
    assert bjt.centroid(found["Q2"]) == pytest.approx(found["Q1"][0], abs=0.5)
    assert bjt.centroid(found["D"]) == pytest.approx(found["Q1"][0], abs=0.5)


def _emitters_by_net(path):
    """Emitter window centres read back from a GDS, sorted by the track their riser climbs to."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    windows = []
    walker = top.begin_shapes_rec(layout.layer(*LAYERS["EmWind"]))
    while not walker.at_end():
        windows.append(walker.shape().bbox().transformed(walker.trans()).center())
        walker.next()
    risers = [shape.bbox() for shape in top.shapes(layout.layer(*LAYERS["Metal2"])).each()]
    offset_to_net = {value: net for net, value in bjt.TRACK_Y.items()}
    groups = {}
    for centre in windows:
        riser = [box for box in risers
                 if box.left < centre.x < box.right and box.bottom == centre.y + NPN_COLLECTOR_M1[1]]
        assert len(riser) == 1, f"emitter at {centre} has {len(riser)} risers"
        net = offset_to_net[riser[0].top - 250 - centre.y]
        groups.setdefault(net, []).append((centre.x, centre.y))
    return groups


def test_written_gds_centroids_meet(tmp_path):
    path = tmp_path / "keel_bjt.gds"
    bjt.write(8, path)
    groups = _emitters_by_net(path)
    assert {net: len(points) for net, points in groups.items()} == {"QA": 1, "QB": 8, "VSS": 16}
    assert bjt.centroid(groups["QB"]) == pytest.approx(groups["QA"][0], abs=0.5)


def test_ratio_one_is_a_pair_with_a_warning():
    with pytest.warns(ArrayWarning, match="pair"):
        plan = array_plan(1)
    assert plan[1][1:3] == ["Q1", "Q2"]
    assert [role for row in plan for role in row].count("D") == 10
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ArrayWarning)
        found = bjt.unit_positions(bjt.build(1))
    assert len(found["Q1"]) == 1 and len(found["Q2"]) == 1


@pytest.mark.parametrize("ratio", [2, 3, 15])
def test_ratio_without_an_odd_square_is_refused(ratio):
    with pytest.raises(ValueError, match="odd square"):
        array_plan(ratio)


def test_schematic_repeats_instances():
    text = schematic(8)
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == 25
    assert sum(line.startswith("XQQ1_") for line in instances) == 1
    assert sum(" QB QB VSS VSS " in line for line in instances) == 8
    assert " m=" not in text.lower()


def test_ratio_below_one_is_refused():
    with pytest.raises(ValueError, match="at least one unit"):
        array_plan(0)
