"""keel_trim: the inverter and the two PMOS switches of each trim bit.

The bits stand side by side in bit order, every odd bit drawn as the mirror
image of the bit before it, so that each pair of bits shares the drain column
of its OUT switches and the next pair shares the VDD column of the inverters.
The PMOS sit in one row inside an n-well with an n+ ring to VDD, and the
inverter NMOS in one row above it inside a p+ ring to VSS. OUT runs alone on
Metal4, below the n-well and away from the VDD ring and the TRIMB wiring.
"""

import math
from dataclasses import dataclass, replace

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..netlist.iref import BITS
from . import mos, rings, templates
from .bias import PORT_PAD, Part, Placed, _port_via, _rails
from .gds import write_design
from .tech import ACTIV_SPACE, CONT_SIZE, NWELL_OVER_TIE, TGO_TO_ACTIV, VIA_SIZE
from .templates import TIE_SIZE, layer, rect

CELL = "keel_trim"
PORTS = ("VDD", "VSS", "OUT", *(f"T{bit}" for bit in range(BITS)), *(f"TRIM{bit}" for bit in range(BITS)))

# wiring, in nm
TRACK = 200
PAD = 380
COLUMN_PAD = (210, 290)
ENDCAP = VIA_SIZE // 2 + 55
PIN_LENGTH = 600
# M2.b and M3.b
WIRE_SPACE = 210

# n-well to the p+ ring of the inverter NMOS
RING_GAP = 1000
# OUT's line keeps this far below the n-well, so that its fringe falls on the substrate and not on VDD
OUT_CLEARANCE = 1000


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Slice:
    """One bit's place in the row: local x runs from its VDD column (0) to its OUT column (width)."""
    bit: int
    origin: int
    width: int

    @property
    def mirrored(self):
        return self.bit % 2 == 1

    def x(self, local):
        return self.origin + (self.width - local if self.mirrored else local)

    def box(self, x0, y0, x1, y1):
        left, right = sorted((self.x(x0), self.x(x1)))
        return (left, y0, right, y1)

    def place(self, part, x, y):
        """part with its active's lower left corner at local x, turned round in a mirrored bit."""
        if self.mirrored:
            width = mos.activ(part.size)[2]
            return Placed(replace(part, columns=part.columns[::-1]), self.x(x + width), y)
        return Placed(part, self.x(x), y)


def parts(data, bit):
    """The four devices of one bit, as trim() in power_keel.netlist.iref writes them."""
    switch, inverter = data["switch"], data["inverter"]
    trim, trimb, unit = f"TRIM{bit}", f"TRIMB{bit}", f"T{bit}"
    found = {
        "MIP": Part(f"XMIP{bit}", "pmosHV", ("VDD", trimb), trim, inverter["p_w_um"], inverter["p_l_um"]),
        "MIN": Part(f"XMIN{bit}", "nmosHV", ("VSS", trimb), trim, inverter["n_w_um"], inverter["n_l_um"]),
        "MSD": Part(f"XMSD{bit}", "pmosHV", ("VSS", unit), trim, switch["w_um"], switch["l_um"]),
        "MSO": Part(f"XMSO{bit}", "pmosHV", (unit, "OUT"), trimb, switch["w_um"], switch["l_um"]),
    }
    for part in found.values():
        try:
            mos.size_of(part.device, part.params)
        except ValueError as error:
            raise TrimError(f"{part.name}: {error}") from None
    return found


def _centre(part, index):
    return mos.column_x(part.size, index) + CONT_SIZE // 2


def _gate_centre(part):
    return mos.gate_x(part.size, 0) + part.size.length // 2


def local_places(devices):
    """Lower left corner of each device's active in bit 0, and the bit's width.

    The PMOS actives are aligned at their tops, so that their gate bars lie on one line.
    """
    inverter, switch = devices["MIP"], devices["MSD"]
    top = switch.size.finger
    places = {"MIP": (-_centre(inverter, 0), top - inverter.size.finger)}
    strip = places["MIP"][0] + mos.activ(inverter.size)[2] + ACTIV_SPACE
    places["MSD"] = (strip, 0)
    places["MSO"] = (strip + mos.finger_pitch(switch.size.length), 0)
    places["MIN"] = (-_centre(devices["MIN"], 0), 0)
    width = places["MSO"][0] + _centre(devices["MSO"], 1)
    return places, width


def _outline(placed):
    return templates.outline([(None, item.box(mos.bbox_of(item.part.device, item.part.size))) for item in placed])


def _grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _middle(item):
    return item.y + item.part.size.finger // 2 // 5 * 5


def _bar_y(item):
    _, y0, _, y1 = item.bar()
    return (y0 + y1) // 2


# wiring helpers

def _square(design, name, x, y, size):
    width, height = (size, size) if isinstance(size, int) else size
    design.append(rect(name, x - width // 2, y - height // 2, x + width // 2, y + height // 2))


def _via1(design, x, y, pad=COLUMN_PAD):
    _square(design, "Via1", x, y, VIA_SIZE)
    _square(design, "Metal1", x, y, pad)


def _pin(design, name, net, box):
    design.append(Pin(xy=np.array([box[:2], box[2:]]), layer=layer(f"{name}.pin"), netname=net, name=net))


class Wires:
    """Metal2 and Metal3 of the cell with their nets, so that their spacing can be checked before it is written."""

    def __init__(self, design):
        self.design = design
        self.shapes = []

    def add(self, name, net, box):
        self.design.append(rect(name, *box))
        self.shapes.append((name, net, box))

    def square(self, name, net, x, y, size=PAD):
        self.add(name, net, (x - size // 2, y - size // 2, x + size // 2, y + size // 2))

    def track(self, net, x, y0, y1):
        """A vertical Metal2 track, reaching ENDCAP past the vias at its ends."""
        self.add("Metal2", net, (x - TRACK // 2, min(y0, y1) - ENDCAP, x + TRACK // 2, max(y0, y1) + ENDCAP))

    def check(self):
        for index, (name, net, box) in enumerate(self.shapes):
            for other_name, other, other_box in self.shapes[index + 1:]:
                if name != other_name or net == other:
                    continue
                gap_x = max(box[0] - other_box[2], other_box[0] - box[2], 0)
                gap_y = max(box[1] - other_box[3], other_box[1] - box[3], 0)
                if math.hypot(gap_x, gap_y) < WIRE_SPACE:
                    raise TrimError(f"{name} of {net} and {other} near ({box[0] / 1000:g}, {box[1] / 1000:g}) um "
                                    f"are closer than {WIRE_SPACE / 1000:g} um")


# the cell

def build(data):
    devices = [parts(data, bit) for bit in range(BITS)]
    places, width = local_places(devices[0])
    slices = [Slice(bit, bit * width, width) for bit in range(BITS)]
    design = Design(name=CELL, libname=templates.LIBNAME)

    # PMOS row and its n-well ring
    placed = [{name: piece.place(devices[piece.bit][name], *places[name]) for name in ("MIP", "MSD", "MSO")}
              for piece in slices]
    pmos = [item for bit in placed for item in bit.values()]
    well, _ = rings.well_ring(design, _grow(_outline(pmos), TGO_TO_ACTIV))

    # NMOS row above, its p+ ring RING_GAP clear of the n-well
    low = _outline([piece.place(devices[piece.bit]["MIN"], *places["MIN"]) for piece in slices])[1]
    rise = well[3] + NWELL_OVER_TIE + RING_GAP + TIE_SIZE + TGO_TO_ACTIV - low
    for piece, bit in zip(slices, placed):
        x, y = places["MIN"]
        bit["MIN"] = piece.place(devices[piece.bit]["MIN"], x, y + rise)
    nmos = [bit["MIN"] for bit in placed]
    guard, _ = rings.guard_ring(design, _grow(_outline(nmos), TGO_TO_ACTIV))

    for item in pmos + nmos:
        instance = mos.TEMPLATES[item.part.device].generate(name=item.part.name, params=item.part.params)
        instance.xy = np.array([item.x, item.y])
        design.append(instance)
    _rails(design, pmos, well)
    _rails(design, nmos, guard)

    line_top = well[1] - NWELL_OVER_TIE - OUT_CLEARANCE
    line_bottom = line_top - TRACK
    wires = Wires(design)
    for piece, bit in zip(slices, placed):
        _bit(design, wires, piece, bit, devices[piece.bit], places, guard, line_bottom)

    # OUT: a via stack on each shared drain column and a Metal4 riser down to the line
    outputs = sorted({piece.x(width) for piece in slices})
    stack_y = placed[0]["MSO"].y + COLUMN_PAD[1] // 2
    for x in outputs:
        _via1(design, x, stack_y)
        for cut, metal in (("Via2", "Metal2"), ("Via3", "Metal3")):
            wires.square(metal, "OUT", x, stack_y)
            _square(design, cut, x, stack_y, VIA_SIZE)
        design.append(rect("Metal4", x - TRACK // 2, line_bottom, x + TRACK // 2, stack_y + ENDCAP))
    design.append(rect("Metal4", outputs[0] - TRACK // 2, line_bottom, outputs[-1] + TRACK // 2, line_top))
    end = outputs[-1] + TRACK // 2
    _pin(design, "Metal4", "OUT", (end - PIN_LENGTH, line_bottom, end, line_top))

    # supplies on the rings' left sides
    for net, ring in (("VDD", well), ("VSS", guard)):
        x, y = ring[0] + TIE_SIZE // 2, (ring[1] + ring[3]) // 10 * 5
        _port_via(design, x, y, net)
        wires.shapes.append(("Metal2", net, (x - PORT_PAD // 2, y - PORT_PAD // 2, x + PORT_PAD // 2,
                                             y + PORT_PAD // 2)))

    wires.check()
    design.params = {"bits": placed, "slices": slices, "well": well, "guard": guard, "outputs": outputs,
                     "out_line": (line_bottom, line_top)}
    return design


def _bit(design, wires, piece, bit, devices, places, guard, line_bottom):
    """Wiring of one bit: TRIM and TRIMB to the inverter and the switches, VSS of its switch, T to its port."""
    inverter, switch, sink = bit["MIP"], bit["MSD"], bit["MIN"]
    number = piece.bit
    trim, trimb, unit = f"TRIM{number}", f"TRIMB{number}", f"T{number}"
    bar_y = _bar_y(inverter)

    def local(name, offset):
        return places[name][0] + offset

    trim_x = local("MIP", _gate_centre(devices["MIP"]))
    trimb_x = local("MIP", _centre(devices["MIP"], 1))
    vss_x = local("MSD", _centre(devices["MSD"], 0))
    unit_x = local("MSD", _centre(devices["MSD"], 1))
    gate_x = local("MSO", _gate_centre(devices["MSO"]))
    drain_x = local("MIN", _centre(devices["MIN"], 1))

    # TRIM: the bars of the inverter PMOS and the VSS switch, up past the inverter NMOS to the port
    _, y0, _, y1 = inverter.bar()
    left = local("MIP", mos.gate_metal(devices["MIP"].size)[2])
    right = local("MSD", mos.gate_metal(devices["MSD"].size)[0])
    design.append(rect("Metal1", *piece.box(left, y0, right, y1)))
    # the NMOS bar is stretched under the track where the track passes beside its gate
    x0, y0, x1, y1 = mos.gate_metal(devices["MIN"].size)
    reach = VIA_SIZE // 2 + 50
    x0, x1 = min(local("MIN", x0), trim_x - reach), max(local("MIN", x1), trim_x + reach)
    design.append(rect("Metal1", *piece.box(x0, sink.y + y0, x1, sink.y + y1)))
    top = guard[3] + PIN_LENGTH
    x = piece.x(trim_x)
    _via1(design, x, bar_y, VIA_SIZE)
    _via1(design, x, _bar_y(sink), VIA_SIZE)
    wires.add("Metal2", trim, (x - TRACK // 2, bar_y - ENDCAP, x + TRACK // 2, top))
    _pin(design, "Metal2", trim, (x - TRACK // 2, guard[3], x + TRACK // 2, top))

    # TRIMB: inverter drains up on Metal2, across to the OUT switch's bar on Metal3
    low, high = _middle(inverter), _middle(sink)
    _via1(design, piece.x(trimb_x), low)
    _via1(design, piece.x(drain_x), high)
    wires.track(trimb, piece.x(trimb_x), low, high)
    side = 1 if drain_x >= trimb_x else -1
    stub = sorted((trimb_x - side * TRACK // 2, drain_x + side * ENDCAP))
    wires.add("Metal2", trimb, piece.box(stub[0], high - ENDCAP, stub[1], high + ENDCAP))
    _square(design, "Via2", piece.x(trimb_x), bar_y, VIA_SIZE)
    _via1(design, piece.x(gate_x), bar_y, VIA_SIZE)
    wires.square("Metal2", trimb, piece.x(gate_x), bar_y)
    _square(design, "Via2", piece.x(gate_x), bar_y, VIA_SIZE)
    wires.add("Metal3", trimb, piece.box(trimb_x - ENDCAP, bar_y - TRACK // 2, gate_x + ENDCAP, bar_y + TRACK // 2))

    # VSS side of the switch, up to the p+ ring
    ring_y = guard[1] + TIE_SIZE // 2
    _via1(design, piece.x(vss_x), _middle(switch))
    _via1(design, piece.x(vss_x), ring_y, VIA_SIZE)
    wires.track("VSS", piece.x(vss_x), _middle(switch), ring_y)

    # T down past the OUT line to its port
    bottom = line_bottom - TRACK - PIN_LENGTH
    x = piece.x(unit_x)
    _via1(design, x, _middle(switch))
    wires.add("Metal2", unit, (x - TRACK // 2, bottom, x + TRACK // 2, _middle(switch) + ENDCAP))
    _pin(design, "Metal2", unit, (x - TRACK // 2, bottom, x + TRACK // 2, bottom + PIN_LENGTH))


def write(data, path):
    design = build(data)
    write_design(design, path, CELL)
    return design
