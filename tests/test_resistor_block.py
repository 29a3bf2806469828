import re
from collections import Counter

import pytest

from power_keel.netlist.core import resistor_block
from power_keel.plan import ENDS, RES_PORTS, BlockError, row_plan

DESIGN = {"R0": ["rppd"] * 4, "R1A": ["rppd"] * 30, "R1B": ["rppd"] * 30}
MIX = {"R0": ["rppd"] * 3 + ["rhigh"],
       "R1A": ["rppd"] * 28 + ["rsil"] * 2,
       "R1B": ["rppd"] * 28 + ["rsil"] * 2}

# Every resistor is laid out in mirrored pairs of slots, so its mean slot
# index is a half-integer and exact in floating point. The small tolerance
# only covers the rounding of the division.
TOLERANCE = 1e-9


def slot_centroids(plan):
    slots = {}
    for index, (name, _) in enumerate(plan):
        slots.setdefault(name, []).append(index)
    return {name: sum(found) / len(found) for name, found in slots.items() if name != "D"}


# row plan

@pytest.mark.parametrize("groups", [DESIGN, MIX], ids=["design", "mix"])
def test_plan_has_end_dummies_and_shared_centroid(groups):
    plan = row_plan(groups)
    middle = (len(plan) - 1) / 2
    assert plan[0][0] == plan[-1][0] == "D"
    assert sum(name == "D" for name, _ in plan) == 2
    centroids = slot_centroids(plan)
    assert set(centroids) == set(groups)
    for name, centroid in centroids.items():
        assert centroid == pytest.approx(middle, abs=TOLERANCE), name


@pytest.mark.parametrize("groups", [DESIGN, MIX], ids=["design", "mix"])
def test_plan_keeps_every_segment_and_kind(groups):
    plan = row_plan(groups)
    for name, kinds in groups.items():
        assert Counter(kind for owner, kind in plan if owner == name) == Counter(kinds), name


def test_plan_does_not_depend_on_dict_order():
    # row_plan sorts the names, so the whole plan must match, not only the centroids
    reversed_mix = dict(reversed(list(MIX.items())))
    assert list(reversed_mix) != list(MIX)
    assert row_plan(reversed_mix) == row_plan(MIX)


def test_empty_groups_are_refused():
    with pytest.raises(BlockError, match="no resistor to place"):
        row_plan({})


def test_resistor_without_segments_is_refused():
    with pytest.raises(BlockError, match="R1A has no segments"):
        row_plan({**DESIGN, "R1A": []})


def test_unknown_kind_is_refused():
    with pytest.raises(BlockError, match="nokind"):
        row_plan({**DESIGN, "R0": ["rppd", "nokind"]})


# schematic

def instances(text):
    """Resistor instances as (name, first node, second node, kind)."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            name, first, second, _body, kind, *_ = line.split()
            found.append((name, first, second, kind))
    return found


@pytest.mark.parametrize("groups", [DESIGN, MIX], ids=["design", "mix"])
def test_schematic_has_one_instance_per_segment(groups):
    text = resistor_block(groups)
    found = instances(text)
    assert len(found) == sum(len(kinds) for kinds in groups.values()) + 2
    assert sum(name.startswith("XRD_") for name, *_ in found) == 2
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)


@pytest.mark.parametrize("groups", [DESIGN, MIX], ids=["design", "mix"])
def test_schematic_chains_join_their_end_nets(groups):
    found = instances(resistor_block(groups))
    for name, (first_net, last_net) in ENDS.items():
        chain = [item for item in found if item[0].startswith(f"X{name}_")]
        assert Counter(kind for *_, kind in chain) == Counter(groups[name])

        # walk from the first end, one unused segment at each node
        node, left = first_net, list(chain)
        while left:
            touching = [item for item in left if node in item[1:3]]
            assert len(touching) == 1, f"{name} at {node}: {touching}"
            item = touching[0]
            left.remove(item)
            node = item[2] if item[1] == node else item[1]
            if left:
                assert node not in RES_PORTS, f"{name} touches port {node} inside its chain"
        assert node == last_net, name

    # inner nodes belong to a single chain
    inner = Counter(node for _, first, second, _ in found for node in (first, second)
                    if node not in RES_PORTS)
    assert all(count == 2 for count in inner.values())
