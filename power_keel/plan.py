"""Which unit, segment or finger of each array takes which slot and net, read by the netlists and the layouts."""

import math
import numbers
import warnings
from dataclasses import dataclass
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


@dataclass(frozen=True)
class MirrorPlan:
    """slots[row][column] holds a group or 'D', row 0 at the bottom and column 0 at the left."""

    rows: int
    columns: int
    slots: tuple


def _count(label, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise PlanError(f"{label} = {value!r} is not a whole number, 1 or more")
    return value


def _pitch(label, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0 < value < math.inf:
        raise PlanError(f"{label} = {value!r}: a pitch must be a positive number")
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


def _mirror_counts(groups):
    """The groups checked, in the order of their names."""
    if not isinstance(groups, dict) or not groups:
        raise PlanError(f"no group of fingers to place in {groups!r}")
    for name in groups:
        if not isinstance(name, str) or not name or name == "D":
            raise PlanError(f"group name {name!r}: it must be a string other than 'D', which marks a dummy")
    return {name: _count(f"group {name}", groups[name]) for name in sorted(groups)}


def _odd_groups(counts):
    """The group taking the centre (a list of at most one) and the odd groups taking a triplet each."""
    single = [name for name, count in counts.items() if count == 1]
    if len(single) > 1:
        raise PlanError(f"groups {', '.join(single)} have one finger each, and only one can take the centre")
    return single, [name for name, count in counts.items() if count % 2 and count > 1]


def mirror_slots(groups):
    """Slots a mirror plan of the groups fills, the dummy centre and a lone triplet's mirror image included."""
    counts = _mirror_counts(groups)
    single, triplets = _odd_groups(counts)
    return sum(counts.values()) + 1 - len(single) + 3 * (len(triplets) % 2)


def mirror_plan(groups, rows, columns):
    """Every group's fingers placed point-symmetric about the centre slot, so its centroid sits on the centre.

    The one-finger group takes the centre. Each other odd group takes a
    triplet (0, 2k), (1, -k), (-1, -k) in (column, row) offsets, whose sum
    is zero, and the next odd group takes its mirror image with the same k.
    The rest is filled in point-symmetric pairs, walked from the centre out,
    with every group dealt pairs in proportion to its count and the dummy
    pairs left at the outside.
    """
    counts = _mirror_counts(groups)
    for label, value in (("rows", rows), ("columns", columns)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1 or value % 2 == 0:
            raise PlanError(f"{label} = {value!r}: the array needs an odd whole count, so that it has a centre slot")
    single, triplets = _odd_groups(counts)
    needed = mirror_slots(counts)
    if rows * columns < needed:
        raise PlanError(f"{rows} x {columns} = {rows * columns} slots, but the groups need {needed}")
    reach = (len(triplets) + 1) // 2
    if triplets and (columns < 3 or 4 * reach > rows - 1):
        raise PlanError(f"odd groups {', '.join(triplets)} need a zero-sum triplet each, which takes 3 columns "
                        f"and {4 * reach + 1} rows, not {rows} x {columns}")

    # centre and triplets
    placed = {(0, 0): single[0] if single else "D"}
    for index, name in enumerate(triplets):
        k = index // 2 + 1
        flip = -1 if index % 2 else 1
        for column, row in ((0, 2 * k), (1, -k), (-1, -k)):
            placed[(column, flip * row)] = name
    for column, row in list(placed):
        placed.setdefault((-column, -row), "D")

    # Point-symmetric pairs, walked outwards in units of the array's half
    # width and half height, so that a long array is dealt along its length.
    half_columns, half_rows = columns // 2, rows // 2
    walk = sorted(((column, row) for row in range(half_rows + 1) for column in range(-half_columns, half_columns + 1)
                   if (row, column) > (0, 0) and (column, row) not in placed),
                  key=lambda spot: (spot[1] ** 2 * columns ** 2 + spot[0] ** 2 * rows ** 2, spot[1], spot[0]))
    left = {name: count - sum(owner == name for owner in placed.values()) for name, count in counts.items()}
    dealt = _deal({name: fingers // 2 for name, fingers in left.items()})
    for (column, row), name in zip(walk, dealt + ["D"] * (len(walk) - len(dealt))):
        placed[(column, row)] = placed[(-column, -row)] = name

    slots = tuple(tuple(placed[(column - half_columns, row - half_rows)] for column in range(columns))
                  for row in range(rows))
    return MirrorPlan(rows, columns, slots)


def _spots(plan):
    """(column, row) offsets from the centre of every group's fingers."""
    found = {}
    for row, names in enumerate(plan.slots):
        for column, name in enumerate(names):
            if name != "D":
                found.setdefault(name, []).append((column - plan.columns // 2, row - plan.rows // 2))
    return found


def centroids(plan, column_pitch, row_pitch):
    """Centroid (x, y) of every group relative to the centre slot, for uniform pitches."""
    column_pitch, row_pitch = _pitch("column pitch", column_pitch), _pitch("row pitch", row_pitch)
    return {name: (column_pitch * sum(column for column, _ in spots) / len(spots),
                   row_pitch * sum(row for _, row in spots) / len(spots))
            for name, spots in _spots(plan).items()}


def finger_shift(plan, group, pitch):
    """How far the group's centroid moves when one of its fingers moves by one pitch."""
    spots = _spots(plan)
    if group not in spots:
        raise PlanError(f"the plan has no group {group!r}, only {', '.join(sorted(spots))}")
    return _pitch("pitch", pitch) / len(spots[group])


def centroid_limit(plan, pitch):
    """Half the shift of one finger of the largest group moved by one pitch, the tightest of any group."""
    return min(finger_shift(plan, group, pitch) for group in _spots(plan)) / 2


def mirror_shape(total, row_pitch, column_pitch):
    """(rows, columns), both odd, holding total slots with the fewest empty ones, then the squarest footprint.

    Ties of both go to the fewer rows.
    """
    _count("total", total)
    row_pitch, column_pitch = _pitch("row pitch", row_pitch), _pitch("column pitch", column_pitch)
    shapes = []
    for rows in range(1, total + 2, 2):
        columns = -(-total // rows)
        columns += 1 - columns % 2
        height, width = rows * Fraction(row_pitch), columns * Fraction(column_pitch)
        shapes.append((rows * columns - total, max(height, width) / min(height, width), rows, columns))
    _, _, rows, columns = min(shapes)
    return rows, columns


def picture(plan):
    """The plan as text, top row first, one character per slot: a group's last character, '.' for a dummy."""
    symbols = {"D": "."}
    for name in sorted({name for names in plan.slots for name in names} - {"D"}):
        if name[-1] in symbols.values():
            raise PlanError(f"group {name} ends in '{name[-1]}' like another group or a dummy, "
                            "so the picture cannot tell them apart")
        symbols[name] = name[-1]
    return "\n".join("".join(symbols[name] for name in names) for names in reversed(plan.slots)) + "\n"


# input pair of keel_amp

PAIR_HALVES = ("A", "B")


def pair_plan(fingers_per_half, rows):
    """Rows of 'A', 'B' and 'D', bottom row first, for the two halves of a differential pair.

    Every finger shares its drain with one neighbour of its own half, so a
    row is dealt in pairs of fingers, ABBA along the row and with the halves
    swapped on every other row, and a dummy closes both ends.
    """
    fingers_per_half, rows = _count("fingers per half", fingers_per_half), _count("rows", rows)
    if fingers_per_half % rows:
        raise PlanError(f"{fingers_per_half} fingers a half do not split evenly into {rows} rows")
    per_row = fingers_per_half // rows
    if per_row % 2:
        raise PlanError(f"{per_row} fingers a half in each row: the count must be even, since the fingers of "
                        "a half pair up about their shared drains")
    plan = []
    for row in range(rows):
        first, second = PAIR_HALVES[::-1] if row % 2 else PAIR_HALVES
        dealt = [(first, second, second, first)[slot % 4] for slot in range(per_row)]
        plan.append(("D", *(half for half in dealt for _ in range(2)), "D"))
    centres = pair_centroids(plan)
    if centres["A"] != centres["B"]:
        apart = float(centres["B"][0] - centres["A"][0])
        raise PlanError(f"{per_row} fingers a half in each of {rows} rows leave the halves' centroids {apart:g} "
                        "fingers apart; take an even number of rows")
    return tuple(plan)


def pair_centroids(plan):
    """Centroid (finger, row) of each half of a pair plan, as exact fractions."""
    found = {}
    for row, fingers in enumerate(plan):
        for finger, half in enumerate(fingers):
            if half != "D":
                found.setdefault(half, []).append((finger, row))
    return {half: (Fraction(sum(spot[0] for spot in spots), len(spots)),
                   Fraction(sum(spot[1] for spot in spots), len(spots)))
            for half, spots in found.items()}


# devices that must be saturated

@dataclass(frozen=True)
class Saturated:
    """A device of a cell, or a series stack of them read as one from its top drain to its bottom source."""

    cell: str
    name: str
    members: tuple


def stack_members(name, count):
    """Names of a stack's devices from its drain down, as the netlists write them, or the name alone for one."""
    count = _count(f"stack of {name}", count)
    return (name,) if count == 1 else tuple(f"{name}_{index}" for index in range(1, count + 1))


def saturated_devices(data):
    """Every device and stack of keel_iref that must stay saturated, from design/sizing.json.

    These are the copies and cascodes of keel_mirror, the tail, pair, sinks,
    NMOS cascodes, loads and load cascodes of keel_amp, and the copies of G
    and VBN in keel_bias. Diodes, switches and the start-up are left out.
    """
    sink = _sizing_field(data, "amplifier", "sink")
    load = _sizing_field(data, "amplifier", "load")
    if not isinstance(sink, dict) or not isinstance(load, dict):
        raise PlanError("sizing: amplifier.sink and amplifier.load must be tables")
    sink_stack, load_stack = sink.get("stack", 1), load.get("stack", 1)

    # mirror copies and their cascodes
    found = []
    for group in mirror_groups(data):
        found += [Saturated("keel_mirror", f"M{group}", (f"M{group}",)),
                  Saturated("keel_mirror", f"MC{group}", (f"MC{group}",))]

    # amplifier
    found += [Saturated("keel_amp", name, (name,)) for name in ("MT", "MP1", "MP2", "MNC1", "MNC2", "MLC1", "MLC2")]
    found += [Saturated("keel_amp", name, stack_members(name, sink_stack)) for name in ("MN1", "MN2")]
    found += [Saturated("keel_amp", name, stack_members(name, load_stack)) for name in ("ML1", "ML2")]

    # bias copies
    found += [Saturated("keel_bias", "MBN", ("MBN",)), Saturated("keel_bias", "MBC", ("MBC",)),
              Saturated("keel_bias", "MNCP", stack_members("MNCP", sink_stack))]
    return found
