"""keel_startup: the sense copy of G, its degenerated diode and sink, the leak on PULLG and the pull device.

The PMOS (the sense copy XMS and the leak stack XML) sit in one row inside an
n+ ring to VDD. Below it one p+ ring to VSS holds the rppd segments of XRS in
a row, chained at alternate heads on Metal1, and left of them, level with
their upper heads, the NMOS row (the pull stack XMP, the sink XMN and the
diode XMD). The rows are placed and joined as in keel_bias, with Metal2
tracks from the columns and gate bars to Metal3 buses between the two rings.
"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from . import mos, resistors, rings, templates
from .bias import (BUS_PITCH, PIN_LENGTH, RING_SPACE, STRAP_HEIGHT, TRACK_WIDTH, VIA2_PAD, VIA_ENDCAP, Part,
                   _cut, _devices, _from_supply, _grow, _outline, _place_row, _port_via, _rails, _stack, _via1,
                   check_tracks)
from .gds import write_design
from .tech import NWELL_OVER_TIE, TGO_TO_ACTIV
from .templates import TIE_SIZE, layer, rect

CELL = "keel_startup"
PORTS = ("VDD", "VSS", "G", "PULLG")
BUSES = ("sense", "G", "PULLG")

# resistor row to the NMOS and to the ring, in nm
RESISTOR_GAP = 1000

# places of the PMOS row tried either side of the middle when tracks of two nets meet
SHIFT_STEP = 250
SHIFTS = 8


class StartupError(ValueError):
    pass


def rows(data):
    """The PMOS and the NMOS row, each a list of parts from the left, read as startup() in netlist/iref.py does."""
    part, finger, length = data["startup"], data["mirror"]["finger_w_um"], data["mirror"]["l_um"]
    fingers, diode, sink, leak, pull = (part[key] for key in ("sense_fingers", "diode", "sink", "leak", "pull"))
    columns = tuple("VDD" if index % 2 == 0 else "sense" for index in range(fingers + 1))
    pmos = [Part("XMS", "pmosHV", columns, "G", fingers * finger, length, fingers),
            *_from_supply(_stack("ML", "pmosHV", "PULLG", "VSS", "VDD", leak["w_um"], leak["l_um"], leak["stack"]))]
    nmos = [*_stack("MP", "nmosHV", "G", "PULLG", "VSS", pull["w_um"], pull["l_um"], pull["stack"]),
            Part("XMN", "nmosHV", ("VSS", "PULLG"), "sense", sink["w_um"], sink["l_um"]),
            Part("XMD", "nmosHV", ("sense", "src"), "sense", diode["w_um"], diode["l_um"])]
    return pmos, nmos


# gates and tracks

def _runs(placed):
    """Runs of neighbouring gate bars on one net: (net, whether a column of the run is on it, gate centres, box)."""
    runs = []
    for item in placed:
        size = item.part.size
        x0, y0, x1, y1 = item.bar()
        diode = [item.column(index) for index, net in enumerate(item.part.columns) if net == item.part.gate]
        x0, x1 = min([x0] + [column[0] for column in diode]), max([x1] + [column[2] for column in diode])
        centres = [item.x + mos.gate_x(size, index) + size.length // 2 for index in range(size.fingers)]
        if runs and runs[-1][0] == item.part.gate and runs[-1][3][1] == y0:
            net, tied, before, box = runs[-1]
            runs[-1] = (net, tied or bool(diode), before + centres, (box[0], y0, x1, y1))
        else:
            runs.append((item.part.gate, bool(diode), centres, (x0, y0, x1, y1)))
    return runs


def _clearest(candidates, taken):
    """The candidate farthest from every x taken, the leftmost of equals."""
    if not taken:
        return candidates[0]
    return max(candidates, key=lambda x: (min(abs(x - other) for other in taken), -x))


def _feet(placed, runs, guard):
    """(x, y, net, whether on a column) of the foot of every track.

    Each column on a bus has a track, and so has each run of bars that no
    column joins. The leak's gates are on VSS, so their track must land on the
    guard ring.
    """
    feet = []
    for item in placed:
        for index, net in enumerate(item.part.columns):
            if net in BUSES:
                x0, y0, x1, y1 = item.column(index)
                feet.append(((x0 + x1) // 2, (y0 + y1) // 10 * 5, net, True))
    for net, tied, centres, (_, y0, _, y1) in runs:
        if net == "VSS":
            centres = [x for x in centres if guard[0] + TIE_SIZE <= x <= guard[2] - TIE_SIZE]
            if not centres:
                raise StartupError("no gate of the leak stack lies over the guard ring, so its VSS track has "
                                   "nowhere to land")
        if not tied:
            feet.append((_clearest(centres, [foot[0] for foot in feet]), (y0 + y1) // 10 * 5, net, False))
    return feet


def _tracks(feet, bus_y):
    """(x, bottom, top, net) of the Metal2 track of each foot, refused where two of other nets come too close."""
    tracks = []
    for x, y, net, _ in feet:
        bus = bus_y[net]
        bottom, top = (y - VIA_ENDCAP, bus + VIA_ENDCAP) if y < bus else (bus - VIA_ENDCAP, y + VIA_ENDCAP)
        tracks.append((x, bottom, top, net))
    check_tracks(tracks)
    return tracks


def _shifted(parts, x, y):
    placed = _place_row(parts, y)
    for item in placed:
        item.x += x
    return placed


# resistor row

def _segments(design, kind, count, left):
    """count segments from x = left about y = 0, chained from the upper head of the first.

    Returns the x of each segment and the Metal1 of the free head of the last.
    """
    template = resistors.segment(kind)
    xs = [left + index * resistors.SEGMENT_PITCH_NM for index in range(count)]
    for index, x in enumerate(xs):
        segment = template.generate(name=f"XRS_{index + 1}")
        segment.xy = np.array([x, 0])
        design.append(segment)
    plus, minus = resistors.PLUS_M1[kind], resistors.MINUS_M1[kind]
    for step, (near, far) in enumerate(zip(xs, xs[1:])):
        head = minus if step % 2 == 0 else plus
        design.append(rect("Metal1", near + head[0], head[1], far + head[2], head[3]))
    end = minus if count % 2 else plus
    return xs, (xs[-1] + end[0], end[1], xs[-1] + end[2], end[3])


# the cell

def build(data):
    pmos_parts, nmos_parts = rows(data)
    resistor = data["startup"]["resistor"]
    kind, count = resistor["kind"], resistor["segments"]
    design = Design(name=CELL, libname=templates.LIBNAME)

    # NMOS row, the top of the diode level with the upper heads of the resistor row at its right
    head = resistors.PLUS_M1[kind]
    nmos = _place_row(nmos_parts, head[3] - nmos_parts[-1].size.finger)
    outline = _outline(nmos)
    extent = resistors.BBOX[kind]
    xs, end = _segments(design, kind, count, outline[2] + RESISTOR_GAP - extent[0])
    row = (xs[0] + extent[0], extent[1], xs[-1] + extent[2], extent[3])
    inner = [_grow(outline, TGO_TO_ACTIV), _grow(row, RESISTOR_GAP)]
    guard, guard_metal = rings.guard_ring(design, templates.outline([(None, box) for box in inner]))

    # src from the diode's source column to the first head, VSS from the last head to the ring
    x0, _, _, y1 = nmos[-1].column(1)
    design.append(rect("Metal1", x0, head[1], xs[0] + head[2], max(y1, head[3])))
    design.append(rect("Metal1", end[0], end[1], sum(guard_metal) // 2, end[3]))

    # PMOS row above, its n-well RING_SPACE clear of the guard ring, as near the middle as its tracks allow
    nmos_runs = _runs(nmos)
    x0, y0, x1, _ = _outline(_place_row(pmos_parts, 0))
    middle = ((guard[0] + guard[2]) - (x0 + x1)) // 10 * 5
    rise = guard[3] + RING_SPACE + NWELL_OVER_TIE + TIE_SIZE + TGO_TO_ACTIV - y0
    gap_middle = guard[3] + RING_SPACE // 2
    bus_y = {net: gap_middle + (1 - index) * BUS_PITCH for index, net in enumerate(BUSES)}
    bus_y["VSS"] = guard[3] - TIE_SIZE // 2
    refusals = []
    for offset in sorted(range(-SHIFTS, SHIFTS + 1), key=abs):
        pmos = _shifted(pmos_parts, middle + offset * SHIFT_STEP, rise)
        pmos_runs = _runs(pmos)
        try:
            feet = _feet(nmos + pmos, nmos_runs + pmos_runs, guard)
            tracks = _tracks(feet, bus_y)
            break
        except ValueError as error:
            refusals.append(str(error))
    else:
        raise StartupError(f"no place of the PMOS row within {SHIFTS * SHIFT_STEP / 1000:g} um of the middle "
                           f"fits its tracks: {refusals[0]}")
    well, _ = rings.well_ring(design, _grow(_outline(pmos), TGO_TO_ACTIV))

    _devices(design, nmos + pmos)
    _rails(design, nmos, guard)
    _rails(design, pmos, well)

    # gate bars, each diode's drain column raised into its own
    for item in nmos + pmos:
        for index, net in enumerate(item.part.columns):
            if net == item.part.gate:
                x0, _, x1, top = item.column(index)
                design.append(rect("Metal1", x0, top, x1, item.bar()[3]))
    for _, _, _, box in nmos_runs + pmos_runs:
        design.append(rect("Metal1", *box))

    # G strap on Metal2 over the sense copy's bar, a via on every finger
    _, _, centres, (x0, y0, x1, y1) = pmos_runs[0]
    strap_y = (y0 + y1) // 10 * 5
    for x in centres:
        _cut(design, "Via1", x, strap_y)
    design.append(rect("Metal2", x0, strap_y - STRAP_HEIGHT // 2, x1, strap_y + STRAP_HEIGHT // 2))

    # tracks, from a Via1 on a column or a bar (the strap has its own) to a Via2 on a bus or a Via1 on the ring
    strap_vias = {(x, strap_y) for x in centres}
    for (x, y, net, column), (_, bottom, top, _) in zip(feet, tracks):
        if column:
            _via1(design, x, y)
        elif (x, y) not in strap_vias:
            _cut(design, "Via1", x, y)
        design.append(rect("Metal2", x - TRACK_WIDTH // 2, bottom, x + TRACK_WIDTH // 2, top))
        bus = bus_y[net]
        if net == "VSS":
            _cut(design, "Via1", x, bus)
            continue
        _cut(design, "Via2", x, bus)
        for metal in ("Metal2", "Metal3"):
            design.append(rect(metal, x - VIA2_PAD // 2, bus - VIA2_PAD // 2, x + VIA2_PAD // 2, bus + VIA2_PAD // 2))

    # buses, sense on top, each as long as its tracks need
    for net in BUSES:
        spots = [x for x, _, _, other in tracks if other == net]
        x0, x1 = min(spots) - VIA2_PAD, max(spots) + VIA2_PAD
        y0, y1 = bus_y[net] - TRACK_WIDTH // 2, bus_y[net] + TRACK_WIDTH // 2
        design.append(rect("Metal3", x0, y0, x1, y1))
        if net in PORTS:
            design.append(Pin(xy=np.array([[max(x0, x1 - PIN_LENGTH), y0], [x1, y1]]), layer=layer("Metal3.pin"),
                              netname=net, name=net))

    # supplies on the rings' left sides
    for net, ring in (("VDD", well), ("VSS", guard)):
        _port_via(design, ring[0] + TIE_SIZE // 2, (ring[1] + ring[3]) // 10 * 5, net)

    design.params = {"nmos": nmos, "pmos": pmos, "segments": xs, "tracks": tracks}
    return design


def write(data, path):
    design = build(data)
    write_design(design, path, CELL)
    return design
