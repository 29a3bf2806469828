"""Guard rings and common centroids of matched devices, read from a GDS.

An RC extraction shows neither a missing guard ring nor a moved unit, so this
reads the drawn shapes. npn13G2 units are found from their emitter windows
inside TRANS and grouped by the nets of their collector and base contacts, as
the kit's LVS sees them. Resistor segments of rppd, rsil and rhigh are found
from their bodies and grouped into series chains named by the labelled nets
at their ends. MOS fingers are the gates of one length, the mirror's, grouped
by the net on their drain side. The npn units and the resistors must each sit
inside a closed loop of p+ tap (Activ with pSD) on the ground net, the MOS
fingers inside a closed loop of n+ tap in the n-well on the supply net, and
the matched groups of each family must share one centroid.
"""

import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .tech import LAYERS

# A correctly drawn array lands its centroids on the 5 nm grid, so rounding
# leaves under 5 nm. One unit of Q2 moved by one pitch of keel_bjt (7.6 um)
# moves the centroid of its eight units by 0.95 um, and a swap of Q1 with a
# unit of Q2 by about 10 um. A limit of 0.5 um catches any moved unit of a
# 1:8 array. Its effect is small: a 1 mV/mm gradient of Vbe over 0.5 um
# (0.5 uV) is under 0.001 % of the 55 mV delta-Vbe, and a 1 %/mm gradient of
# sheet resistance over 0.5 um is 5 ppm between the resistors.
CENTROID_TOLERANCE_UM = 0.5

# The MOS limit comes from the drawn fingers instead: half the shift that one
# finger of the largest matched group moved by the least finger pitch would
# cause. In keel_mirror that is 0.64 um over 59 fingers, halved, or 5.4 nm.
# Its centroids coincide by construction, while 0.5 um would pass a finger of
# B moved by a whole column (9.875 um over 39 fingers is 0.25 um).
MIRROR_L_UM = 4.0
# drain nets of the mirror's copies into A, B and OUT
MIRROR_MATCHED = ("sa", "sb", "sf")
# nets of the n-wells of their own in keel_mirror: the output cascode's, on its source
MIRROR_WELLS = ("sf",)

NEEDED = ("Cont", "Metal1")
OPTIONAL = ("Activ", "pSD", "EmWind", "TRANS", "Activ.mask", "nSD.block", "GatPoly", "PolyRes", "EXTBlock", "SalBlock",
            "nSD", "RES", "NWell")
METALS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
TEXTS = ("Metal1.text", "Metal2.text", "Metal3.text", "Metal4.text")

NPN = "npn13G2"
RESISTORS = "resistors"
MOS = "MOS fingers"
# what each family's ring is called and made of
RINGS = {NPN: ("guard ring", "p+ tap"), RESISTORS: ("guard ring", "p+ tap"),
         MOS: ("n-well ring", "n+ tap in the n-well")}
# groups whose centroids must meet, where none are named
PAIRS = (("QA", "QB"), ("A", "QB"))


class LayoutCheckError(RuntimeError):
    """The input can't be checked: no file, no cell, no shapes or a missing layer."""


@dataclass
class Unit:
    x: float
    y: float
    collector: str
    base: str


@dataclass
class Finger:
    x: float
    y: float
    drain: str
    output: str = ""


@dataclass
class Segment:
    kind: str
    x: float
    y: float
    ends: tuple


@dataclass
class Group:
    name: str
    units: list = field(default_factory=list)

    @property
    def centroid(self):
        count = len(self.units)
        return (sum(unit.x for unit in self.units) / count, sum(unit.y for unit in self.units) / count)

    @property
    def kinds(self):
        found = {}
        for unit in self.units:
            kind = getattr(unit, "kind", NPN)
            found[kind] = found.get(kind, 0) + 1
        return found


@dataclass
class Ring:
    closed: bool
    enclosed: int = 0
    net: str = ""
    gaps: list = field(default_factory=list)
    missing: bool = False


@dataclass
class Report:
    cell: str
    units: list
    groups: dict
    segments: list = field(default_factory=list)
    chains: dict = field(default_factory=dict)
    rings: dict = field(default_factory=dict)
    pair: tuple = ("QA", "QB")
    offset_um: float = None
    resistor_offset_um: float = None
    fingers: list = field(default_factory=list)
    mos_groups: dict = field(default_factory=dict)
    length_um: float = MIRROR_L_UM
    matched: tuple = MIRROR_MATCHED
    pitch_um: float = None
    mos_limit_um: float = None
    mos_offset_um: float = None
    well_devices: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    @property
    def ring(self):
        return self.rings.get(NPN)


def _um(value):
    return value * 0.001


def _open(path, cellname=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutCheckError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if cellname:
        if not layout.has_cell(cellname):
            raise LayoutCheckError(f"{path}: no cell named {cellname}")
        top = layout.cell(cellname)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutCheckError(f"{path}: {len(tops)} top cells, name the one to check")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutCheckError(f"{path}: cell {top.name} is empty")
    return layout, top


def _layer_indexes(layout, top, path):
    found = {}
    for name in NEEDED + OPTIONAL + METALS + TEXTS:
        number, datatype = LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            found[name] = index
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise LayoutCheckError(f"{path}: cell {top.name} has no shapes on {', '.join(missing)}")
    npn = "EmWind" in found and "TRANS" in found
    resistors = "GatPoly" in found and "PolyRes" in found
    mos = "GatPoly" in found and "Activ" in found
    if not npn and not resistors and not mos:
        raise LayoutCheckError(f"{path}: cell {top.name} has no npn13G2 (EmWind in TRANS), "
                               f"no resistor (PolyRes over GatPoly) and no MOS gate (GatPoly over Activ)")
    return found


class Shapes:
    """Flat, merged regions of one cell and the nets of its metal stack."""

    def __init__(self, layout, top, layers, within=None):
        self.layout, self.top, self.layers = layout, top, layers
        self.within = within
        self._cache = {}
        self._extract()

    def _clipped(self, region):
        return region if self.within is None else region & self.within

    def __getitem__(self, name):
        if name not in self._cache:
            if name in self.layers:
                self._cache[name] = self._clipped(kdb.Region(self.top.begin_shapes_rec(self.layers[name])).merged())
            else:
                self._cache[name] = kdb.Region()
        return self._cache[name]

    def contacts(self):
        if "contacts" not in self._cache:
            self._cache["contacts"] = self._clipped(kdb.Region(self.top.begin_shapes_rec(self.layers["Cont"])))
        return self._cache["contacts"]

    def _extract(self):
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        regions = {}
        for name in METALS:
            if name in self.layers:
                regions[name] = l2n.make_layer(self.layers[name], name)
        for name in regions.values():
            l2n.connect(name)
        for below, cut, above in zip(METALS[0::2], METALS[1::2], METALS[2::2]):
            if cut in regions and below in regions:
                l2n.connect(regions[below], regions[cut])
            if cut in regions and above in regions:
                l2n.connect(regions[cut], regions[above])
        for name in TEXTS:
            metal = name.split(".")[0]
            if name in self.layers and metal in regions:
                l2n.connect(regions[metal], l2n.make_text_layer(self.layers[name], name))
        l2n.extract_netlist()
        self.l2n, self.metal1 = l2n, regions["Metal1"]

    def net_at(self, point):
        """Name of the Metal1 net at point: its label, or '$' and a number when it has none."""
        net = self.l2n.probe_net(self.metal1, point)
        if net is None:
            return None
        return net.name or f"${net.cluster_id}"

    def terminal_net(self, terminal, where):
        """The one Metal1 net on the contacts over a terminal region."""
        nets = {self.net_at(polygon.bbox().center()) for polygon in self.contacts().interacting(terminal).each()}
        nets.discard(None)
        if len(nets) != 1:
            state = "no contact to Metal1" if not nets else f"contacts on {len(nets)} nets ({', '.join(sorted(nets))})"
            raise LayoutCheckError(f"{where}: {state}")
        return nets.pop()


def _where(kind, point):
    return f"{kind} at ({_um(point.x):.3f}, {_um(point.y):.3f}) um"


# npn13G2 units

def find_units(shapes):
    emitters, trans = shapes["EmWind"], shapes["TRANS"]
    masks = shapes["Activ.mask"]
    not_collector = (emitters + masks + shapes["nSD.block"]).merged()
    collector_pins = (shapes["Activ"] & trans).not_overlapping(not_collector)
    base_pins = (shapes["nSD.block"] & trans) - emitters - masks

    units, bodies = [], kdb.Region()
    for device in trans.each():
        device_region = kdb.Region(device)
        inside = emitters.inside(device_region)
        if inside.is_empty():
            continue
        centre = inside.bbox().center()
        where = _where(NPN, centre)
        if inside.count() != 1:
            raise LayoutCheckError(f"{where}: {inside.count()} emitter windows in one TRANS shape")
        collector = shapes.terminal_net(collector_pins & device_region, f"{where}, collector")
        base = shapes.terminal_net(base_pins & device_region, f"{where}, base")
        units.append(Unit(_um(centre.x), _um(centre.y), collector, base))
        bodies.insert(device)
    return units, bodies


def group_units(units):
    groups = {}
    for unit in units:
        name = unit.collector if unit.collector == unit.base else f"{unit.collector}/{unit.base}"
        groups.setdefault(name, Group(name)).units.append(unit)
    return groups


# resistor segments

def resistor_bodies(shapes):
    """Bodies of each kind, told apart by their implants and blocks as the kit's LVS does."""
    marked = ((shapes["PolyRes"] & shapes["EXTBlock"]).interacting(shapes["GatPoly"])
              - shapes["Activ"] - shapes["nSD.block"])
    with_p = marked & shapes["pSD"] & shapes["SalBlock"]
    rhigh = with_p & shapes["nSD"]
    rppd = with_p - shapes["nSD"]
    rsil = (marked & shapes["RES"]) - shapes["pSD"] - shapes["SalBlock"] - shapes["nSD"]
    return {"rppd": rppd.merged(), "rsil": rsil.merged(), "rhigh": rhigh.merged()}


def find_segments(shapes):
    segments, everything = [], kdb.Region()
    poly = shapes["GatPoly"]
    for kind, bodies in resistor_bodies(shapes).items():
        for body in bodies.each():
            body_region = kdb.Region(body)
            centre = body.bbox().center()
            where = _where(kind, centre)
            heads = (poly.interacting(body_region) - body_region).merged()
            heads = [kdb.Region(head) for head in heads.each() if not (kdb.Region(head) & body_region.sized(5)).is_empty()]
            if len(heads) != 2:
                raise LayoutCheckError(f"{where}: {len(heads)} heads of GatPoly touch the body, not 2")
            ends = tuple(shapes.terminal_net(head, f"{where}, head {index + 1}") for index, head in enumerate(heads))
            segments.append(Segment(kind, _um(centre.x), _um(centre.y), ends))
            everything.insert(body)
    return segments, everything


def chain_segments(segments):
    """Series chains joined through unlabelled nets, each named by its two end nets."""
    touching = {}
    for index, segment in enumerate(segments):
        for net in segment.ends:
            touching.setdefault(net, []).append(index)

    def inner(net):
        return net.startswith("$") and len(touching[net]) == 2

    groups, seen = {}, set()
    for start in range(len(segments)):
        if start in seen:
            continue
        members, ends, stack = [], [], [(start, None)]
        while stack:
            index, came_from = stack.pop()
            if index in seen:
                continue
            seen.add(index)
            members.append(segments[index])
            for net in segments[index].ends:
                if net == came_from:
                    continue
                if inner(net):
                    stack += [(other, net) for other in touching[net] if other not in seen]
                else:
                    ends.append(net)
        name = "-".join(sorted(ends)) if ends else "loop"
        groups.setdefault(name, Group(name)).units.extend(members)
    return groups


def matched_chains(chains, ground):
    return {name: group for name, group in chains.items() if name != f"{ground}-{ground}"}


# MOS fingers

def _gate_length(gate, sides, diffusion_edges):
    """Extent of a gate along its current, its area over its width, which is the edge it shares with each side."""
    shared = (kdb.Region(gate).edges() & diffusion_edges).length()
    if not shared:
        return None
    return _um(gate.area() * min(sides, 2) / shared)


def find_fingers(shapes, length_um=MIRROR_L_UM, supply="VDD"):
    """Gates of the given length, each with the net on its drain side, and the region of those gates.

    The side on the supply is the source, so a finger with the supply on both
    sides is a dummy and takes the supply as its drain. The output is the net
    beyond the next gate on the drain side (the cascode), for the report.
    """
    active, poly = shapes["Activ"], shapes["GatPoly"]
    gates = (active & poly).merged()
    diffusion = (active - poly).merged()
    diffusion_edges = diffusion.edges()
    nets = {}

    def net(piece, where):
        if piece not in nets:
            nets[piece] = shapes.terminal_net(kdb.Region(piece), where)
        return nets[piece]

    fingers, bodies = [], kdb.Region()
    for gate in gates.each():
        sides = list(diffusion.interacting(kdb.Region(gate)).each())
        length = _gate_length(gate, len(sides), diffusion_edges)
        if length is None or round(length, 3) != round(length_um, 3):
            continue
        box = gate.bbox()
        where = _where("MOS gate", box.center())
        if len(sides) != 2:
            raise LayoutCheckError(f"{where}: diffusion on {len(sides)} sides, not 2")
        ends = [net(piece, f"{where}, side {index + 1}") for index, piece in enumerate(sides)]

        output = ""
        if ends.count(supply) == 1:
            index = 1 - ends.index(supply)
            drain, drain_side = ends[index], sides[index]
            beyond = set()
            for other in gates.interacting(kdb.Region(drain_side)).each():
                if other != gate:
                    far = diffusion.interacting(kdb.Region(other)).each()
                    beyond |= {net(piece, where) for piece in far if piece != drain_side}
            output = ", ".join(sorted(beyond))
        elif ends.count(supply) == 2:
            drain = supply
        else:
            drain = "/".join(sorted(ends))
        fingers.append(Finger(_um((box.left + box.right) / 2), _um((box.bottom + box.top) / 2), drain, output))
        bodies.insert(gate)
    return fingers, bodies


def group_fingers(fingers):
    groups = {}
    for finger in fingers:
        groups.setdefault(finger.drain, Group(finger.drain)).units.append(finger)
    return groups


def finger_pitch(fingers):
    """Least distance in um between the centres of two fingers, to the nm, or None for fewer than two."""
    points = sorted({(finger.x, finger.y) for finger in fingers})
    distances = [round(math.dist(first, second), 3)
                 for index, first in enumerate(points) for second in points[index + 1:]]
    return min(distances, default=None)


# judging

def centroid_offset(first, second):
    (x1, y1), (x2, y2) = first.centroid, second.centroid
    return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5


def judge_centroid(groups, pair, tolerance=CENTROID_TOLERANCE_UM):
    """Offset in um between the centroids of the two named groups, and the failures."""
    absent = [name for name in pair if name not in groups]
    if absent:
        return None, [f"centroid: no units on {', '.join(absent)} (groups found: {', '.join(sorted(groups))})"]
    offset = centroid_offset(groups[pair[0]], groups[pair[1]])
    if offset > tolerance:
        return offset, [f"centroid: {pair[0]} and {pair[1]} are {offset:.3f} um apart, more than {tolerance} um"]
    return offset, []


def _worst_pair(groups):
    """Greatest offset between any two groups and those two, taken in the order of their names."""
    names = sorted(groups)
    worst, worst_pair = -1.0, None
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            offset = centroid_offset(groups[first], groups[second])
            if offset > worst:
                worst, worst_pair = offset, (first, second)
    return worst, worst_pair


def judge_shared_centroid(groups, tolerance=CENTROID_TOLERANCE_UM):
    """Greatest offset between any two groups, and the failures, for groups that must share one centroid."""
    if len(groups) < 2:
        return None, [f"resistor centroid: {len(groups)} matched chain found, at least 2 are needed"]
    worst, worst_pair = _worst_pair(groups)
    if worst > tolerance:
        return worst, [f"resistor centroid: {worst_pair[0]} and {worst_pair[1]} are {worst:.3f} um apart, "
                       f"more than {tolerance} um"]
    return worst, []


def largest_group(groups, names):
    """The group of names with the most fingers, ties to the first name in order."""
    return min(names, key=lambda name: (-len(groups[name].units), name))


def judge_matched(groups, matched, pitch):
    """Greatest offset between the matched groups, its limit, and the failures.

    The limit is half the shift of the largest group's centroid when one of its fingers moves by pitch.
    """
    matched = sorted(set(matched))
    if len(matched) < 2:
        return None, None, [f"MOS centroid: {len(matched)} matched group named, at least 2 are needed"]
    absent = [name for name in matched if name not in groups]
    if absent:
        return None, None, [f"MOS centroid: no fingers on {', '.join(absent)} "
                            f"(groups found: {', '.join(sorted(groups))})"]
    if pitch is None:
        return None, None, ["MOS centroid: one finger only, so no pitch sets the limit"]
    largest = largest_group(groups, matched)
    limit = pitch / len(groups[largest].units) / 2
    worst, pair = _worst_pair({name: groups[name] for name in matched})
    if worst > limit:
        return worst, limit, [f"MOS centroid: {pair[0]} and {pair[1]} are {worst:.4f} um apart, "
                              f"more than {limit:.4f} um"]
    return worst, limit, []


def _enclosed(devices, polygon):
    """Devices inside the hull of polygon that do not touch it, so sit in one of its holes."""
    hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
    return devices.inside(hull).not_interacting(kdb.Region(polygon)).count()


def p_tap(shapes):
    return (shapes["Activ"] & shapes["pSD"]).merged()


def n_tap(shapes):
    """n+ active in the n-well, poly cutting it apart as a gate would."""
    return ((shapes["Activ"] - shapes["pSD"] - shapes["GatPoly"]) & shapes["NWell"]).merged()


def find_ring(shapes, devices, tap):
    total = devices.count()

    enclosing = []
    array_box = devices.bbox()
    for polygon in tap.each():
        count = _enclosed(devices, polygon)
        if count == total:
            enclosing.append(polygon)
        elif count:
            array_box += polygon.bbox()

    # the innermost loop that holds them all is the family's own ring
    enclosing.sort(key=lambda polygon: polygon.bbox().area())
    for polygon in enclosing[:1]:
        ring_contacts = shapes.contacts().inside(kdb.Region(polygon))
        nets = {shapes.net_at(contact.bbox().center()) for contact in ring_contacts.each()}
        nets.discard(None)
        return Ring(closed=True, enclosed=total, net=", ".join(sorted(nets)) or "none")

    around = tap.not_interacting(kdb.Region(array_box))
    if around.is_empty():
        return Ring(closed=False, missing=True)
    outer = around.bbox()
    if not outer.contains(array_box.p1) or not outer.contains(array_box.p2):
        return Ring(closed=False, gaps=[outer])
    free = (kdb.Region(outer) - kdb.Region(array_box) - around).merged()
    inner_band = kdb.Region(array_box.enlarged(1, 1)) - kdb.Region(array_box)
    outer_band = kdb.Region(outer) - kdb.Region(outer.enlarged(-1, -1))
    gaps = []
    for piece in free.each():
        piece_region = kdb.Region(piece)
        if piece_region.overlapping(inner_band).is_empty():
            continue
        mouth = piece_region & outer_band
        if not mouth.is_empty():
            gaps.append(mouth.bbox())
    return Ring(closed=False, gaps=gaps)


def _ring_kind(family):
    return RINGS.get(family, RINGS[MOS])


def well_family(net):
    return f"MOS on {net}"


def find_well_devices(shapes, net, matched_gates):
    """Gates outside the matched fingers with net on one side, as a region.

    A side whose net cannot be read (no contact) counts as no net here, since the matched array's
    own reading of its sides reports that.
    """
    active, poly = shapes["Activ"], shapes["GatPoly"]
    diffusion = (active - poly).merged()
    devices = kdb.Region()
    for gate in (active & poly).merged().each():
        gate_region = kdb.Region(gate)
        if not (gate_region & matched_gates).is_empty():
            continue
        for index, side in enumerate(diffusion.interacting(gate_region).each()):
            try:
                found = shapes.terminal_net(kdb.Region(side), _where("MOS gate", gate.bbox().center()))
            except LayoutCheckError:
                continue
            if found == net:
                devices.insert(gate)
                break
    return devices


def judge_well(shapes, net, matched_gates):
    """The ring of the n-well of its own on net, the devices it holds and the failures."""
    devices = find_well_devices(shapes, net, matched_gates)
    if devices.is_empty():
        return None, 0, [f"n-well ring of the {well_family(net)}: no MOS gate outside the matched fingers "
                         f"has {net} on a side"]
    wells = shapes["NWell"].interacting(devices)
    ring = find_ring(shapes, devices, n_tap(shapes) & wells)
    return ring, devices.count(), _ring_failures(well_family(net), ring, net)


def _ring_failures(family, ring, net):
    title, tap = _ring_kind(family)
    if ring.missing:
        return [f"{title} of the {family}: missing, no {tap} surrounds them"]
    if not ring.closed:
        places = "; ".join(f"({_um(box.left):.3f}, {_um(box.bottom):.3f}) to ({_um(box.right):.3f}, "
                           f"{_um(box.top):.3f}) um" for box in ring.gaps) or "not located"
        return [f"{title} of the {family}: open, gap at {places}"]
    if ring.net != net:
        return [f"{title} of the {family}: closed but tied to {ring.net}, not {net}"]
    return []


def default_pair(groups):
    """QA and QB as in keel_bjt, or A and QB as in keel_core, whose Q1 sits on A."""
    for pair in PAIRS:
        if all(name in groups for name in pair):
            return pair
    return PAIRS[0]


def instance_outline(layout, top, name, path):
    """The outline of the one placement of cell name under top, in top's coordinates."""
    if not layout.has_cell(name):
        raise LayoutCheckError(f"{path}: no cell named {name}")
    index = layout.cell(name).cell_index()
    found = []
    walker = kdb.RecursiveInstanceIterator(layout, top)
    while not walker.at_end():
        if walker.inst_cell().cell_index() == index:
            found.append(walker.inst_cell().bbox().transformed(walker.trans() * walker.inst_trans()))
        walker.next()
    if len(found) != 1:
        raise LayoutCheckError(f"{path}: cell {top.name} places {name} {len(found)} times, not once")
    return found[0]


def check(path, pair=None, ground="VSS", cellname=None, tolerance=CENTROID_TOLERANCE_UM, supply="VDD",
          length_um=MIRROR_L_UM, matched=MIRROR_MATCHED, wells=(), within=None):
    """within names a subcell: only the devices inside its placement are judged, on the top cell's nets."""
    layout, top = _open(path, cellname)
    area = None
    if within:
        area = kdb.Region(instance_outline(layout, top, within, path))
    shapes = Shapes(layout, top, _layer_indexes(layout, top, path), area)
    units, npn_bodies = find_units(shapes)
    segments, resistor_region = find_segments(shapes)
    fingers, gates = find_fingers(shapes, length_um, supply)
    if not units and not segments and not fingers:
        raise LayoutCheckError(f"{path}: cell {top.name} has no npn13G2, no resistor segment "
                               f"and no MOS finger of L = {length_um:g} um")

    groups = group_units(units)
    pair = tuple(pair) if pair else default_pair(groups)
    report = Report(cell=f"{within} in {top.name}" if within else top.name, units=units, groups=groups, segments=segments,
                    chains=chain_segments(segments), pair=pair, fingers=fingers, mos_groups=group_fingers(fingers),
                    length_um=length_um, matched=tuple(matched))
    if units:
        report.rings[NPN] = find_ring(shapes, npn_bodies, p_tap(shapes))
        report.failures += _ring_failures(NPN, report.rings[NPN], ground)
        report.offset_um, failures = judge_centroid(report.groups, pair, tolerance)
        report.failures += failures
    if segments:
        report.rings[RESISTORS] = find_ring(shapes, resistor_region, p_tap(shapes))
        report.failures += _ring_failures(RESISTORS, report.rings[RESISTORS], ground)
        report.resistor_offset_um, failures = judge_shared_centroid(matched_chains(report.chains, ground), tolerance)
        report.failures += failures
    if fingers:
        report.rings[MOS] = find_ring(shapes, gates, n_tap(shapes) & shapes["NWell"].interacting(gates))
        report.failures += _ring_failures(MOS, report.rings[MOS], supply)
        for net in wells:
            ring, count, failures = judge_well(shapes, net, gates)
            if ring is not None:
                report.rings[well_family(net)] = ring
                report.well_devices[well_family(net)] = count
            report.failures += failures
        report.pitch_um = finger_pitch(fingers)
        report.mos_offset_um, report.mos_limit_um, failures = judge_matched(report.mos_groups, matched,
                                                                            report.pitch_um)
        report.failures += failures
    return report


def _table(title, groups):
    lines = [f"{title:<14}{'units':>6}{'x um':>12}{'y um':>12}"]
    for name in sorted(groups):
        group = groups[name]
        x, y = group.centroid
        kinds = ", ".join(f"{count} {kind}" for kind, count in sorted(group.kinds.items()))
        lines.append(f"{name:<14}{len(group.units):>6}{x:>12.3f}{y:>12.3f}   {kinds}")
    return lines


def _finger_table(report):
    """Groups of fingers, each with its offset from the largest matched group when that one is found."""
    groups = report.mos_groups
    present = [name for name in report.matched if name in groups]
    reference = largest_group(groups, present) if present else None
    lines = [f"{'MOS group':<14}{'output':<10}{'fingers':>8}{'x um':>12}{'y um':>12}"
             + (f"{'to ' + reference + ' um':>14}" if reference else "")]
    for name in sorted(groups):
        group = groups[name]
        x, y = group.centroid
        outputs = ", ".join(sorted({finger.output for finger in group.units} - {""})) or "-"
        line = f"{name:<14}{outputs:<10}{len(group.units):>8}{x:>12.3f}{y:>12.3f}"
        if reference:
            line += f"{centroid_offset(group, groups[reference]):>14.4f}"
        lines.append(line)
    return lines


def format_report(report, tolerance=CENTROID_TOLERANCE_UM):
    header = (f"layout check of {report.cell}: {len(report.units)} npn13G2 units, "
              f"{len(report.segments)} resistor segments")
    if report.fingers:
        header += f", {len(report.fingers)} MOS fingers of L = {report.length_um:g} um"
    lines = [header]
    counts = {NPN: len(report.units), RESISTORS: len(report.segments), MOS: len(report.fingers),
              **report.well_devices}
    for family, ring in report.rings.items():
        title = f"{_ring_kind(family)[0]} of the {family}"
        if ring.missing:
            lines.append(f"{title}: missing")
        elif ring.closed:
            lines.append(f"{title}: closed, encloses {ring.enclosed} of {counts[family]}, on {ring.net}")
        else:
            lines.append(f"{title}: open")
    if report.units:
        lines += _table("npn group", report.groups)
    if report.offset_um is not None:
        lines.append(f"centroid offset {report.pair[0]} to {report.pair[1]}: {report.offset_um:.3f} um "
                     f"(limit {tolerance} um)")
    if report.segments:
        lines += _table("chain", report.chains)
    if report.resistor_offset_um is not None:
        lines.append(f"greatest centroid offset between resistor chains: {report.resistor_offset_um:.3f} um "
                     f"(limit {tolerance} um)")
    if report.fingers:
        lines += _finger_table(report)
    if report.mos_offset_um is not None:
        largest = len(report.mos_groups[largest_group(report.mos_groups, report.matched)].units)
        *others, last = sorted(set(report.matched))
        lines.append(f"greatest centroid offset between {', '.join(others)} and {last}: "
                     f"{report.mos_offset_um:.4f} um (limit {report.mos_limit_um:.4f} um, half the shift of "
                     f"one of {largest} fingers moved by {report.pitch_um:.3f} um)")
    lines += report.failures
    lines.append("LAYOUT CHECK PASS" if report.passed else "LAYOUT CHECK FAIL")
    return "\n".join(lines)
