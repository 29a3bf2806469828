"""Layout of keel_bias, the PMOS copies of G and the diodes that set VBN, VCN and VCP."""

from dataclasses import dataclass, replace

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from . import mos, rings, templates
from .gds import write_design
from .tech import ACTIV_SPACE, NWELL_OVER_TIE, TGO_TO_ACTIV, VIA_SIZE
from .templates import TIE_CONT_INSET, TIE_SIZE, layer, rect

CELL = "keel_bias"
PORTS = ("VDD", "VSS", "G", "VBN", "VCN", "VCP")
BUSES = ("VBN", "VCN", "VCP")
SUPPLY = {"pmosHV": "VDD", "nmosHV": "VSS"}

# wiring, in nm
TRACK_WIDTH = 200
# centre to centre of two tracks of different nets, their 210 nm Via2 pads at Mn.b apart
TRACK_CLEARANCE = 420
VIA_PAD = (210, 290)
VIA2_PAD = 210
VIA_ENDCAP = VIA_SIZE // 2 + 55
STRAP_HEIGHT = 290
BUS_PITCH = 420
PIN_LENGTH = 1000
PORT_PAD = 380

# guard ring to n-well, at least NW.b1 (1.8 um), with the buses in between
RING_SPACE = 2000


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """One device of the schematic, with the nets of its contact columns from the left and of its gate."""
    name: str
    device: str
    columns: tuple
    gate: str
    w_um: float
    l_um: float
    fingers: int = 1

    @property
    def params(self):
        return {"w": f"{self.w_um:.4g}u", "l": f"{self.l_um:g}u", "ng": self.fingers}

    @property
    def size(self):
        return mos.size_of(self.device, self.params)


# the devices, read from design/sizing.json as the schematic reads them

def _copy(name, drain, data):
    fingers, finger = data["bias"]["fingers"], data["mirror"]["finger_w_um"]
    columns = tuple("VDD" if index % 2 == 0 else drain for index in range(fingers + 1))
    return Part(name, "pmosHV", columns, "G", fingers * finger, data["mirror"]["l_um"], fingers)


def _stack(name, device, top, gate, bottom, w_um, l_um, count):
    """count devices in series from top to bottom, with the schematic's names for them and their inner nodes."""
    nodes = [top, *(f"{name.lower()}_{index}" for index in range(1, count)), bottom]
    names = [name] if count == 1 else [f"{name}_{index}" for index in range(1, count + 1)]
    return [Part(f"X{names[index]}", device, (nodes[index], nodes[index + 1]), gate, w_um, l_um)
            for index in range(count)]


def _from_supply(parts):
    """A stack turned round, so that it starts at its supply end."""
    return [replace(part, columns=part.columns[::-1]) for part in reversed(parts)]


def rows(data):
    """The PMOS and the NMOS row, each a list of parts from the left."""
    sink = data["amplifier"]["sink"]
    width, length, count = sink["finger_w_um"], sink["l_um"], sink["stack"]
    vcn, vcp = data["bias"]["vcn_diode"], data["bias"]["vcp_diode"]
    pmos = [_copy("XMBN", "VBN", data), _copy("XMBC", "VCN", data),
            *_from_supply(_stack("MPCP", "pmosHV", "VCP", "VCP", "VDD", vcp["w_um"], vcp["l_um"], vcp["stack"]))]
    # the VSS ends of the two sink copies meet, so both stacks share one strip
    nmos = [*_stack("MNB", "nmosHV", "VBN", "VBN", "VSS", width, length, count),
            *_from_supply(_stack("MNCP", "nmosHV", "VCP", "VBN", "VSS", width, length, count)),
            *_from_supply(_stack("MNCN", "nmosHV", "VCN", "VCN", "VSS", vcn["w_um"], vcn["l_um"], vcn["stack"]))]
    return pmos, nmos


# placement

@dataclass
class Placed:
    part: Part
    x: int
    y: int

    def box(self, shape):
        x0, y0, x1, y1 = shape
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    def column(self, index):
        return self.box(mos.column_metal(self.part.size, index))

    def bar(self):
        return self.box(mos.gate_metal(self.part.size))


def _strips(parts):
    """Parts grouped into strips of active: the next part joins a strip where its first column meets the last."""
    strips = []
    for part in parts:
        last = strips[-1][-1] if strips else None
        if last and last.columns[-1] == part.columns[0] and (last.device, last.size.finger) == \
                (part.device, part.size.finger):
            strips[-1].append(part)
        else:
            strips.append([part])
    return strips


def _place_row(parts, y):
    """Parts from x = 0, sharing columns within a strip and ACTIV_SPACE apart between strips."""
    placed, x = [], 0
    for strip in _strips(parts):
        for part in strip:
            placed.append(Placed(part, x, y))
            x += part.fingers * mos.finger_pitch(part.size.length)
        last = placed[-1]
        x = last.x + mos.activ(last.part.size)[2] + ACTIV_SPACE
    return placed


def _outline(placed):
    boxes = [item.box(mos.bbox_of(item.part.device, item.part.size)) for item in placed]
    return templates.outline([(None, box) for box in boxes])


def _shift(placed, dx):
    for item in placed:
        item.x += dx


def _grow(box, margin):
    x0, y0, x1, y1 = box
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


# wiring helpers

def _cut(design, name, x, y):
    half = VIA_SIZE // 2
    design.append(rect(name, x - half, y - half, x + half, y + half))


def _via1(design, x, y):
    """Via1 on a column with its Metal1 pad, under the end of a Metal2 track."""
    _cut(design, "Via1", x, y)
    design.append(rect("Metal1", x - VIA_PAD[0] // 2, y - VIA_PAD[1] // 2, x + VIA_PAD[0] // 2, y + VIA_PAD[1] // 2))


def _port_via(design, x, y, net):
    """Via1 on a ring's Metal1, with a Metal2 pad that carries the port."""
    pad = PORT_PAD // 2
    _cut(design, "Via1", x, y)
    design.append(rect("Metal2", x - pad, y - pad, x + pad, y + pad))
    design.append(Pin(xy=np.array([[x - pad, y - pad], [x + pad, y + pad]]), layer=layer("Metal2.pin"),
                      netname=net, name=net))


def check_tracks(tracks):
    """Refuse two tracks of different nets that run side by side closer than TRACK_CLEARANCE."""
    for index, (x, y0, y1, net) in enumerate(tracks):
        for other_x, other_y0, other_y1, other in tracks[index + 1:]:
            beside = y0 < other_y1 + TRACK_CLEARANCE and other_y0 < y1 + TRACK_CLEARANCE
            if net != other and beside and abs(x - other_x) < TRACK_CLEARANCE:
                raise BiasError(f"the tracks of {net} and {other} at x = {x / 1000:g} and {other_x / 1000:g} um "
                                f"are closer than {TRACK_CLEARANCE / 1000:g} um")


# the cell

def _devices(design, placed):
    for item in placed:
        instance = mos.TEMPLATES[item.part.device].generate(name=item.part.name, params=item.part.params)
        instance.xy = np.array([item.x, item.y])
        design.append(instance)


def _gates(design, placed):
    """Gate bars of neighbours on one net joined, and each diode's column tied to its bar.

    Returns the groups of bars as (net, parts, box). A group on a bus net must hold its own diode.
    """
    groups = []
    for item in placed:
        bar = item.bar()
        if groups and groups[-1][0] == item.part.gate and groups[-1][2][3] == bar[3]:
            net, members, box = groups[-1]
            groups[-1] = (net, members + [item], (box[0], box[1], bar[2], box[3]))
        else:
            groups.append((item.part.gate, [item], bar))

    joined = []
    for net, members, (x0, y0, x1, y1) in groups:
        diodes = [item.column(index) for item in members for index, column in enumerate(item.part.columns)
                  if column == net]
        for column in diodes:
            design.append(rect("Metal1", column[0], column[3], column[2], y1))
            x0, x1 = min(x0, column[0]), max(x1, column[2])
        design.append(rect("Metal1", x0, y0, x1, y1))
        if net != "G" and not (net in BUSES and diodes):
            raise BiasError(f"the gates of {members[0].part.name} on {net} reach neither a port nor a drain "
                            "of their own")
        joined.append((net, members, (x0, y0, x1, y1)))
    return joined


def _rails(design, placed, ring):
    """Columns on the supply down to the ring's bottom side.

    The tiles' own Metal1 stands 50 nm proud of the ring's loop on its inner
    edge, which leaves notches under M1.b beside a column that lands there, so
    a strip over the tiles' Metal1 evens that edge first.
    """
    left, bottom, right, _ = ring
    edge = bottom + templates.TIE_METAL1[3]
    design.append(rect("Metal1", left + TIE_CONT_INSET, bottom + TIE_CONT_INSET, right - TIE_CONT_INSET, edge))
    for item in placed:
        for index, net in enumerate(item.part.columns):
            if net == SUPPLY[item.part.device]:
                x0, y0, x1, _ = item.column(index)
                design.append(rect("Metal1", x0, edge - TIE_CONT_INSET, x1, y0))


def _track_feet(placed):
    """(x, y) of a Via1 on every column of VBN, VCN or VCP, halfway along it."""
    feet = []
    for item in placed:
        for index, net in enumerate(item.part.columns):
            if net in BUSES:
                x0, y0, x1, y1 = item.column(index)
                feet.append(((x0 + x1) // 2, (y0 + y1) // 10 * 5, net))
    return feet


def build(data):
    pmos_parts, nmos_parts = rows(data)
    design = Design(name=CELL, libname=templates.LIBNAME)

    # NMOS row and its guard ring
    nmos = _place_row(nmos_parts, 0)
    guard, _ = rings.guard_ring(design, _grow(_outline(nmos), TGO_TO_ACTIV))

    # PMOS row centred above, its n-well RING_SPACE clear of the guard ring
    pmos = _place_row(pmos_parts, 0)
    x0, y0, x1, _ = _outline(pmos)
    nx0, _, nx1, _ = _outline(nmos)
    _shift(pmos, ((nx0 + nx1) - (x0 + x1)) // 10 * 5)
    rise = guard[3] + RING_SPACE + NWELL_OVER_TIE + TIE_SIZE + TGO_TO_ACTIV - y0
    for item in pmos:
        item.y = rise
    well, _ = rings.well_ring(design, _grow(_outline(pmos), TGO_TO_ACTIV))

    _devices(design, nmos + pmos)
    _rails(design, nmos, guard)
    _rails(design, pmos, well)
    gates = _gates(design, nmos + pmos)

    # G strap on Metal2 over the copies' gate bars
    for number, (_, members, (x0, y0, x1, y1)) in enumerate(group for group in gates if group[0] == "G"):
        middle = (y0 + y1) // 2
        for item in members:
            for index in range(item.part.fingers):
                _cut(design, "Via1", item.x + mos.gate_x(item.part.size, index) + item.part.size.length // 2,
                     middle)
        box = (x0, middle - STRAP_HEIGHT // 2, x1, middle + STRAP_HEIGHT // 2)
        design.append(rect("Metal2", *box))
        design.append(Pin(xy=np.array([box[:2], box[2:]]), layer=layer("Metal2.pin"), netname="G",
                          name="G" if number == 0 else f"G_{number}"))

    # buses between the rings, VBN on top
    gap_middle = guard[3] + RING_SPACE // 2
    bus_y = {net: gap_middle + (1 - index) * BUS_PITCH for index, net in enumerate(BUSES)}
    right = max(guard[2], well[2])
    tracks = []
    for x, y, net in _track_feet(nmos + pmos):
        bus = bus_y[net]
        bottom, top = (y - VIA_ENDCAP, bus + VIA_ENDCAP) if y < bus else (bus - VIA_ENDCAP, y + VIA_ENDCAP)
        _via1(design, x, y)
        design.append(rect("Metal2", x - TRACK_WIDTH // 2, bottom, x + TRACK_WIDTH // 2, top))
        _cut(design, "Via2", x, bus)
        for metal in ("Metal2", "Metal3"):
            design.append(rect(metal, x - VIA2_PAD // 2, bus - VIA2_PAD // 2, x + VIA2_PAD // 2, bus + VIA2_PAD // 2))
        tracks.append((x, bottom, top, net))
    check_tracks(tracks)
    for net, y in bus_y.items():
        left = min(x for x, _, _, other in tracks if other == net) - VIA2_PAD
        design.append(rect("Metal3", left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2))
        design.append(Pin(xy=np.array([[right - PIN_LENGTH, y - TRACK_WIDTH // 2], [right, y + TRACK_WIDTH // 2]]),
                          layer=layer("Metal3.pin"), netname=net, name=net))

    # supplies on the rings' left sides
    for net, ring in (("VDD", well), ("VSS", guard)):
        _port_via(design, ring[0] + TIE_SIZE // 2, (ring[1] + ring[3]) // 10 * 5, net)

    design.params = {"nmos": nmos, "pmos": pmos}
    return design


def write(data, path):
    design = build(data)
    write_design(design, path, CELL)
    return design
