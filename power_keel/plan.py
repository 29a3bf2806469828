"""Which unit, segment or finger of each array takes which slot and net, read by the netlists and the layouts."""

import math
import warnings
from fractions import Fraction

# keel_bjt

BJT_CELL = "keel_bjt"


class ArrayWarning(UserWarning):
    pass


def array_plan(ratio):
    """Rows of 'Q1', 'Q2' and 'D', the dummies ringing the matched units."""
    if ratio < 1:
        raise ValueError(f"N = {ratio}: the array needs at least one unit of Q2")
    if ratio == 1:
        warnings.warn("N = 1 has no square array with Q1 in the centre; "
                      "laying Q1 and Q2 out as a pair inside the dummy ring", ArrayWarning, stacklevel=2)
        inner = [["Q1", "Q2"]]
    else:
        side = math.isqrt(ratio + 1)
        if side * side != ratio + 1 or side % 2 == 0:
            raise ValueError(f"N = {ratio}: N + 1 must be an odd square (9, 25, ...) so that Q1 sits in the centre")
        inner = [["Q2"] * side for _ in range(side)]
        inner[side // 2][side // 2] = "Q1"
    cols = len(inner[0]) + 2
    plan = [["D"] * cols]
    plan += [["D"] + row + ["D"] for row in inner]
    plan += [["D"] * cols]
    return plan


def net_of(role):
    return {"Q1": "QA", "Q2": "QB", "D": "VSS"}[role]


# keel_res

RES_CELL = "keel_res"
RESISTOR_KINDS = ("rppd", "rsil", "rhigh")

# One segment is w = 0.5 um by l = 14 um with no bend. On res_typ at 27 C an
# rppd segment is 7.249 kohm, so 29 kohm is four segments in series.
SEGMENT_W_NM = 500
SEGMENT_L_NM = 14000

# resistor, its two end nets (first end, last end)
ENDS = {"R0": ("B", "QB"), "R1A": ("A", "VSS"), "R1B": ("B", "VSS")}
RES_PORTS = ("A", "QB", "VSS", "B")


class BlockError(ValueError):
    pass


def _pairs(kinds):
    """Mirrored pairs of one resistor's segments, alike kinds together, and the lone one left."""
    counts = {}
    for kind in kinds:
        counts[kind] = counts.get(kind, 0) + 1
    pairs, singles = [], []
    for kind in sorted(counts):
        pairs += [(kind, kind)] * (counts[kind] // 2)
        if counts[kind] % 2:
            singles.append(kind)
    while len(singles) >= 2:
        pairs.append((singles.pop(0), singles.pop(0)))
    return pairs, singles


def _deal(counts):
    """Names in the order their pairs are dealt, each in proportion to its count, ties to the first name."""
    order = sorted(name for name, count in counts.items() if count)
    used = dict.fromkeys(order, 0)
    dealt = []
    for _ in range(sum(counts.values())):
        name = min((name for name in order if used[name] < counts[name]),
                   key=lambda name: Fraction(used[name], counts[name]))
        used[name] += 1
        dealt.append(name)
    return dealt


def row_plan(groups):
    """Slots of the row as (resistor, kind), dummies 'D' at both ends.

    groups maps a resistor to the list of its segment kinds. Pairs are dealt
    out in proportion to each resistor's count, from the ends inwards, so the
    resistors interleave along the whole row.
    """
    if not groups:
        raise BlockError("no resistor to place")
    for name, kinds in groups.items():
        if not kinds:
            raise BlockError(f"{name} has no segments")
        for kind in kinds:
            if kind not in RESISTOR_KINDS:
                raise BlockError(f"{name}: no resistor segment '{kind}', only {', '.join(RESISTOR_KINDS)}")

    dealt = {name: _pairs(kinds) for name, kinds in groups.items()}
    total = sum(len(kinds) for kinds in groups.values())
    slots = [None] * total
    queues = {name: iter(pairs) for name, (pairs, _) in dealt.items()}
    for step, name in enumerate(_deal({name: len(pairs) for name, (pairs, _) in dealt.items()})):
        left_kind, right_kind = next(queues[name])
        slots[step] = (name, left_kind)
        slots[total - 1 - step] = (name, right_kind)
    singles = [(name, kind) for name in sorted(groups) for kind in dealt[name][1]]
    free = [index for index, slot in enumerate(slots) if slot is None]
    for index, single in zip(free, singles):
        slots[index] = single

    dummy_left, dummy_right = slots[0][1], slots[-1][1]
    return [("D", dummy_left)] + slots + [("D", dummy_right)]


def groups_from_sizing(data):
    """Segment kinds of R0, R1 of A and R1 of B from design/sizing.json."""
    found = {}
    for name, source in (("R0", "R0"), ("R1A", "R1"), ("R1B", "R1")):
        kinds = []
        for part in data["resistors"][source]["mix"]:
            kinds += [part["kind"]] * part["segments"]
        found[name] = kinds
    return found


# keel_mirror

MIRROR_FIELDS = (("A", "mirror", "a_fingers"), ("B", "mirror", "b_fingers"), ("F", "output", "fixed_fingers"))


class PlanError(ValueError):
    pass


def _count(label, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise PlanError(f"{label} = {value!r} is not a whole number, 1 or more")
    return value


def _sizing_field(data, table, key):
    try:
        return data[table][key]
    except (KeyError, TypeError):
        raise PlanError(f"sizing: {table}.{key} is missing") from None


def mirror_groups(data):
    """Fingers of A, B, the fixed output part F and the trim units T0 up, from design/sizing.json."""
    found = {name: _count(f"sizing: {table}.{key}", _sizing_field(data, table, key))
             for name, table, key in MIRROR_FIELDS}
    trims = _sizing_field(data, "output", "trim_fingers")
    if not isinstance(trims, list) or not trims:
        raise PlanError(f"sizing: output.trim_fingers = {trims!r}: it must list the fingers of every trim unit")
    for bit, fingers in enumerate(trims):
        found[f"T{bit}"] = _count(f"sizing: output.trim_fingers[{bit}]", fingers)
    return found
