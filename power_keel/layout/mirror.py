"""keel_mirror: the copies of G into A, B, the fixed output part and the trim units, and their cascodes.

Every finger is one horizontal strip of active with the mirror gate (G) and the
cascode gate (VCP) in series: VDD at the left contact, the group's inner net at
the middle contact and the group's output at the right. The fingers of a column
share a vertical G strip and a VDD line. The fingers of the fixed output part F
keep the same strip, but VCP does not cross them, so their whole right part is
the drain sf. VCP reaches the cascode gates above and below an F finger through
poly in the gaps between strips and a poly spine right of the strips. The inner
nets run on Metal2 tracks over the G strip and leave on Metal3 buses above, the
outputs on Metal2 tracks right of the strips to Metal3 buses below. sf runs
between a VDD track and a G track, and its bus between a VDD bus and a G bus,
to the output cascode XMCF, which sits right of the array in an n-well of its
own with an n+ ring on sf. OUT leaves XMCF on Metal2 to the cell's right edge.
"""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text
from laygo2.object.template import UserDefinedTemplate

from .. import plan as plans
from . import mos, rings, templates
from .gds import write_design
from .tech import CONT_SIZE, HV_PMOS_MIN_L, MANUFACTURING_GRID, NWELL_OVER_TIE, TGO_TO_ACTIV
from .templates import layer, length_nm, rect

CELL = "keel_mirror"
PORTS = ("VDD", "G", "VCP", "A", "B", "OUT", "T0", "T1", "T2", "T3", "T4")
OUTPUT_NET = {"A": "A", "B": "B", **{f"T{bit}": f"T{bit}" for bit in range(5)}}
FIXED = "F"
SOURCE_NET = "sf"
GROUP_LIMIT = 8

# finger, x along the strip (nm), from the left edge of the active
CONT = CONT_SIZE
CONT_ENCLOSURE = 70
CONT_TO_GATE = 110
VDD_CONT = CONT_ENCLOSURE
LEAST_FINGER = CONT + 2 * CONT_ENCLOSURE

# the gap between strips holds a VCP runner of least width, Gat.d from both strips
POLY_TO_ACTIVE = 70
RUNNER = 130
ROW_GAP = 2 * POLY_TO_ACTIVE + RUNNER

# routing tracks
TRACK_WIDTH = 200
TRACK_PITCH = 420
VIA = 190
VIA_M1 = (290, 210)
PAD = 380
BUS_PAD = (TRACK_WIDTH + 10, TRACK_WIDTH + 10)
VDD_TRACK_X = VDD_CONT + CONT // 2
INNER_TRACK_X0 = 600
# the last inner track keeps Metal2 space from the VCP via pad, which sits right of the middle contact
INNER_TRACK_CLEARANCE = 50
OUTPUT_TRACK_OFFSET = 440
COLUMN_MARGIN = 435

# poly ends, contacts on poly and the gaps around the real rows
ENDCAP = 180
# a contact row on poly sits this far from the active, so that its Metal1 clears the finger's
POLY_CONTACT_OFFSET = 285
POLY_ENCLOSURE = 70
GAP = 1400
BUS_PITCH = 420
BUS_GAP = 600
RING_WIDTH = 380
RING_GAP = 700
WELL_ENCLOSURE = 620
TGO_MARGIN = 620
# LU.a: every P+ in the well within 20 um of a well tie
LATCHUP_REACH = 20000

# output cascode block
WELL_SPACE = 1800               # NW.b1, wells on different nets
CASCODE_LINE = 260
CASCODE_PAD = (210, 290)
LINE_END = 150
# Metal3 pads on the G tracks meet M3.d on a track's width
G_STACK_PAD = (TRACK_WIDTH + 10, 700)
CASCODE_LINE_GAP = 500
SF_LINE_GAP = 700
VCP_STACK_GAP = 800


class MirrorError(ValueError):
    pass


def _snap(value):
    return value // MANUFACTURING_GRID * MANUFACTURING_GRID


@dataclass(frozen=True)
class Strip:
    """One finger's active strip, in nm: width, the two gate lengths and extra source diffusion for tracks."""
    width: int = 390
    mirror_l: int = 4000
    cascode_l: int = 1000
    source_extra: int = 0

    @property
    def g_x0(self):
        return VDD_CONT + CONT + CONT_TO_GATE + self.source_extra

    @property
    def g_x1(self):
        return self.g_x0 + self.mirror_l

    @property
    def mid_cont(self):
        return self.g_x1 + CONT_TO_GATE

    @property
    def vcp_x0(self):
        return self.mid_cont + CONT + CONT_TO_GATE

    @property
    def vcp_x1(self):
        return self.vcp_x0 + self.cascode_l

    @property
    def out_cont(self):
        return self.vcp_x1 + CONT_TO_GATE

    @property
    def active_x1(self):
        return self.out_cont + CONT + CONT_ENCLOSURE

    @property
    def row_pitch(self):
        return self.width + ROW_GAP

    @property
    def middle(self):
        return _snap(self.width // 2)

    @property
    def vcp_centre(self):
        return _snap((self.vcp_x0 + self.vcp_x1) // 2)

    @property
    def spine(self):
        return (self.active_x1 + POLY_TO_ACTIVE, self.active_x1 + POLY_TO_ACTIVE + RUNNER)

    @property
    def params(self):
        return {"width": self.width, "mirror_l": self.mirror_l, "cascode_l": self.cascode_l,
                "source_extra": self.source_extra}


DEFAULT = Strip()
# the default strip's places, for the test cases that draw loose fingers
WIDTH, MIRROR_L, CASCODE_L = DEFAULT.width, DEFAULT.mirror_l, DEFAULT.cascode_l
G_X0, G_X1, MID_CONT = DEFAULT.g_x0, DEFAULT.g_x1, DEFAULT.mid_cont
VCP_X0, VCP_X1, OUT_CONT, ACTIVE_X1 = DEFAULT.vcp_x0, DEFAULT.vcp_x1, DEFAULT.out_cont, DEFAULT.active_x1
ROW_PITCH = DEFAULT.row_pitch


# the finger, without its poly

def _strip(params):
    return Strip(**{key: int(value) for key, value in (params or DEFAULT.params).items()})


def _finger_shapes(strip):
    shapes = [rect("Activ", 0, 0, strip.active_x1, strip.width)]
    for x in (VDD_CONT, strip.mid_cont, strip.out_cont):
        for y0 in mos.contact_rows(strip.width):
            shapes.append(rect("Cont", x, y0, x + CONT, y0 + CONT))
        shapes.append(rect("Metal1", x, 0, x + CONT, strip.width))
    return shapes


def _finger_pins(params):
    strip = _strip(params)
    return {name: Pin(xy=np.array([[x, 0], [x + CONT, strip.width]]), layer=layer("Metal1.pin"), netname=name)
            for name, x in (("S", VDD_CONT), ("M", strip.mid_cont), ("D", strip.out_cont))}


def _finger_bbox(params):
    strip = _strip(params)
    return np.array([[0, 0], [strip.active_x1, strip.width]])


def _finger_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    strip = _strip(params)
    cellname = f"hv_stack_finger_w{strip.width}_l{strip.mirror_l}_{strip.cascode_l}_s{strip.source_extra}"
    return templates._virtual(cellname, _finger_shapes(strip), _finger_pins(params),
                              (strip.active_x1, strip.width), name=name, transform=transform, params=strip.params)


stack_finger = UserDefinedTemplate(bbox_func=_finger_bbox, pins_func=_finger_pins,
                                   generate_func=_finger_generate, name="hv_stack_finger")


# sizes from design/sizing.json

def _nm(key, value, least):
    """A length in um from the sizing, in nm on the kit's grid and at least least nm."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MirrorError(f"{key} = {value!r} is not a length in um")
    nm = length_nm(key, f"{value}u")
    if nm != int(nm) or int(nm) % MANUFACTURING_GRID:
        raise MirrorError(f"{key} = {value:g} um is off the kit's {MANUFACTURING_GRID} nm grid")
    if nm < least:
        raise MirrorError(f"{key} = {value:g} um is under the {least / 1000:g} um that the kit draws")
    return int(nm)


def _field(data, table, key):
    try:
        return data[table][key]
    except (KeyError, TypeError):
        raise MirrorError(f"sizing: '{table}.{key}' is missing") from None


def strip_of(data, groups=None):
    """The finger strip that the sizing asks for, with room over its source for the inner tracks."""
    width = _nm("mirror.finger_w_um", _field(data, "mirror", "finger_w_um"), LEAST_FINGER)
    mirror_l = _nm("mirror.l_um", _field(data, "mirror", "l_um"), HV_PMOS_MIN_L)
    cascode_l = _nm("mirror.cascode_l_um", _field(data, "mirror", "cascode_l_um"), HV_PMOS_MIN_L)
    count = len(groups) if groups is not None else GROUP_LIMIT
    return widened(Strip(width, mirror_l, cascode_l), count)


def widened(strip, groups):
    """strip with the source diffusion grown, where a short gate leaves too little room for the inner tracks."""
    last = INNER_TRACK_X0 + groups * TRACK_PITCH
    extra = max(0, last + INNER_TRACK_CLEARANCE - strip.mid_cont)
    return Strip(strip.width, strip.mirror_l, strip.cascode_l, strip.source_extra + _snap(extra + 4))


def cascode_params(data):
    """Template parameters of XMCF from output.cascode."""
    stage = _field(data, "output", "cascode")
    if not isinstance(stage, dict):
        raise MirrorError(f"sizing: output.cascode = {stage!r} is not a table")
    for key in ("finger_w_um", "l_um", "fingers"):
        if key not in stage:
            raise MirrorError(f"sizing: 'output.cascode.{key}' is missing")
    fingers = stage["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MirrorError(f"output.cascode.fingers = {fingers!r} is not a whole number, 1 or more")
    finger = _nm("output.cascode.finger_w_um", stage["finger_w_um"], LEAST_FINGER)
    length = _nm("output.cascode.l_um", stage["l_um"], HV_PMOS_MIN_L)
    return {"w": f"{finger * fingers / 1000:g}u", "l": f"{length / 1000:g}u", "ng": fingers}


def drawn_sizes(data):
    """Refuse, in one line naming the key, a sizing that the kit cannot draw; return the strip and XMCF."""
    groups = plans.mirror_groups(data)
    if len(groups) > GROUP_LIMIT:
        raise MirrorError(f"output.trim_fingers: {len(groups)} groups, the tracks hold {GROUP_LIMIT}")
    strip = strip_of(data, groups)
    _shape(sum(groups.values()), strip)
    return strip, cascode_params(data)


# geometry helpers

def _via1(design, x, y):
    """Via1 centred on (x, y), with its Metal1 pad."""
    design.append(rect("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
    design.append(rect("Metal1", x - VIA_M1[0] // 2, y - VIA_M1[1] // 2, x + VIA_M1[0] // 2, y + VIA_M1[1] // 2))


def _via(design, cut, lower, upper, x, y, size=(PAD, PAD)):
    half = VIA // 2
    design.append(rect(cut, x - half, y - half, x + half, y + half))
    for metal in (lower, upper):
        design.append(rect(metal, x - size[0] // 2, y - size[1] // 2, x + size[0] // 2, y + size[1] // 2))


def _poly_contact(design, x0, x1, y):
    """A row of contacts on poly between x0 and x1 at height y, with its Metal1."""
    design.append(rect("Metal1", x0, y - VIA_M1[1] // 2, x1, y + VIA_M1[1] // 2))
    for cut in templates.cut_row("Cont", x0 + POLY_ENCLOSURE, x1 - POLY_ENCLOSURE, y - CONT // 2, CONT, 180):
        design.append(cut)


def _height(rows, strip):
    """Distance from the ring's inner edge to the middle of the array, which LU.a bounds."""
    reach = POLY_CONTACT_OFFSET + CONT // 2 + POLY_ENCLOSURE
    return rows * strip.row_pitch // 2 + GAP + strip.width + reach + RING_GAP


def _shape(total, strip=DEFAULT):
    """Odd rows and columns for the plan: a few rows, so that every P+ sits close to the ring."""
    for rows in (19, 17, 15, 13, 11, 21, 23, 25, 9, 7, 5, 3, 1):
        if _height(rows, strip) > LATCHUP_REACH:
            continue
        columns = -(-total // rows)
        columns += 1 - columns % 2
        if rows * columns >= total:
            return rows, columns
    raise MirrorError(f"mirror.finger_w_um = {strip.width / 1000:g} um: no array of strips this wide keeps "
                      f"its middle within {LATCHUP_REACH / 1000:g} um of the well ring (LU.a)")


# VCP poly of one column

def _vcp_poly(design, x, strip, column_slots, row_y, top_contact_y):
    """VCP over every finger but those of F, from the contact row above the array.

    Each run of cascode gates that an F finger cuts from the contacts above
    reaches them through a runner in the gap over the run and the spine.
    """
    rows = len(column_slots)
    real_top = row_y[-1] + strip.width
    head_top = top_contact_y + CONT // 2 + POLY_ENCLOSURE
    spine_x0, spine_x1 = strip.spine
    runners = []
    row = 0
    while row < rows:
        if column_slots[row] == FIXED:
            row += 1
            continue
        first = row
        while row < rows and column_slots[row] != FIXED:
            row += 1
        last = row - 1
        bottom = row_y[first] - ENDCAP
        if last == rows - 1:
            top = head_top
        else:
            top = row_y[last] + strip.width + POLY_TO_ACTIVE + RUNNER
            runners.append(row_y[last] + strip.width + POLY_TO_ACTIVE)
        design.append(rect("GatPoly", x + strip.vcp_x0, bottom, x + strip.vcp_x1, top))

    if column_slots[-1] == FIXED:
        design.append(rect("GatPoly", x + strip.vcp_x0, real_top + POLY_TO_ACTIVE, x + strip.vcp_x1, head_top))
    if runners:
        runners.append(real_top + POLY_TO_ACTIVE)
        for y in runners:
            design.append(rect("GatPoly", x + strip.vcp_x0, y, x + spine_x1, y + RUNNER))
        design.append(rect("GatPoly", x + spine_x0, min(runners), x + spine_x1, max(runners) + RUNNER))
    _poly_contact(design, x + strip.vcp_x0, x + strip.vcp_x1, top_contact_y)


# the output cascode in its own well

def _cascode_block(design, params, x0, gate_y):
    """XMCF in an n-well of its own, its ring on sf, its left edge at x0 and its gate bar at gate_y.

    Returns the block's outer box (its well), the sf line's y and its right end, the VCP stack's x and the
    OUT line's y.
    """
    size = mos.size_of("pmosHV", params)
    device_x = x0 + VCP_STACK_GAP + PAD
    _, bar_y0, _, bar_y1 = mos.gate_metal(size)
    device_y = gate_y - (bar_y0 + bar_y1) // 2
    device = mos.pmos_hv.generate(name="XMCF", params=params)
    device.xy = np.array([device_x, device_y])
    design.append(device)
    columns = [device_x + mos.column_x(size, index) + CONT // 2 for index in range(size.fingers + 1)]

    # sf on the even columns, up over the gate bar to a Metal2 line
    sf_y = device_y + size.finger + SF_LINE_GAP + (bar_y1 - size.finger)
    middle = device_y + _snap(size.finger // 2)
    for column in columns[0::2]:
        _via1_pad(design, column, middle, CASCODE_PAD)
        design.append(rect("Metal2", column - CASCODE_LINE // 2, middle - CASCODE_PAD[1] // 2,
                           column + CASCODE_LINE // 2, sf_y))

    # OUT on the odd columns, down to a Metal2 line under the active
    out_y = device_y - CASCODE_LINE_GAP
    for column in columns[1::2]:
        design.append(rect("Metal1", column - CONT // 2, out_y, column + CONT // 2, device_y))
        _via1_pad(design, column, out_y, CASCODE_PAD)

    # VCP: the gate bar stretched left to a stack up to Metal4
    stack_x = x0 + PAD // 2
    design.append(rect("Metal1", stack_x, bar_y0 + device_y, device_x + mos.gate_metal(size)[0],
                       bar_y1 + device_y))
    _via(design, "Via1", "Metal1", "Metal2", stack_x, gate_y)
    _via(design, "Via2", "Metal2", "Metal3", stack_x, gate_y)
    _via(design, "Via3", "Metal3", "Metal4", stack_x, gate_y)

    # the ring, clear of the device's own well and oxide
    outline = mos.bbox_of("pmosHV", size)
    oxide = (device_x + outline[0], device_y + outline[1], device_x + outline[2], device_y + outline[3])
    inner = (min(oxide[0], x0) - TGO_TO_ACTIV, min(oxide[1], out_y - CASCODE_PAD[1]) - TGO_TO_ACTIV,
             oxide[2] + TGO_TO_ACTIV, max(oxide[3], sf_y + CASCODE_LINE) + TGO_TO_ACTIV)
    outer, right_metal = rings.well_ring(design, inner, prefix="SF_TIE")
    left_side = outer[0] + templates.TIE_SIZE // 2
    right_side = (right_metal[0] + right_metal[1]) // 2

    # sf line from ring side to ring side, OUT line from the first drain to past the ring
    design.append(rect("Metal2", left_side - LINE_END, sf_y - CASCODE_LINE // 2, right_side + LINE_END,
                       sf_y + CASCODE_LINE // 2))
    for side in (left_side, right_side):
        _via1_pad(design, side, sf_y, CASCODE_PAD)
    well = (outer[0] - NWELL_OVER_TIE, outer[1] - NWELL_OVER_TIE, outer[2] + NWELL_OVER_TIE,
            outer[3] + NWELL_OVER_TIE)
    design.append(rect("Metal2", columns[1] - LINE_END, out_y - CASCODE_LINE // 2, well[2],
                       out_y + CASCODE_LINE // 2, netname="OUT"))
    design.append(Pin(xy=np.array([[well[2] - 1000, out_y - CASCODE_LINE // 2], [well[2], out_y + CASCODE_LINE // 2]]),
                      layer=layer("Metal2.pin"), netname="OUT", name="OUT"))
    return {"well": well, "ring": outer, "ties": [(side, sf_y) for side in (left_side, right_side)], "sf_y": sf_y,
            "sf_x": columns[-1], "stack_x": stack_x, "out_y": out_y}


def _unit_order(group):
    return int(group[1:]) if group[1:].isdigit() else -1


def _via1_pad(design, x, y, pad):
    design.append(rect("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
    design.append(rect("Metal1", x - pad[0] // 2, y - pad[1] // 2, x + pad[0] // 2, y + pad[1] // 2))


# the array

def build(groups, rows=None, columns=None, strip=None, cascode=None):
    if len(groups) > GROUP_LIMIT:
        raise MirrorError(f"{len(groups)} groups, the tracks hold {GROUP_LIMIT}")
    if FIXED not in groups:
        raise MirrorError(f"no group {FIXED}, the fixed output part that feeds XMCF")
    strip = widened(strip or DEFAULT, len(groups))
    cascode = cascode or {"w": "4u", "l": "0.5u", "ng": 4}
    total = sum(groups.values())
    if rows is None or columns is None:
        rows, columns = _shape(total, strip)
    finger_plan = plans.mirror_plan(groups, rows, columns)
    slots = finger_plan.slots

    # Metal2 tracks of a column: sf between a VDD track over the VDD line and a G track, then the other inner
    # nets; the outputs right of the strip, F having none
    others = [group for group in groups if group != FIXED]
    inner_track = {FIXED: INNER_TRACK_X0, "G": INNER_TRACK_X0 + TRACK_PITCH}
    inner_track.update({group: INNER_TRACK_X0 + (index + 2) * TRACK_PITCH for index, group in enumerate(others)})
    # a VDD track between the strips' ends and the outputs, so that no output track runs beside F's drains
    shield_x = strip.active_x1 + OUTPUT_TRACK_OFFSET
    output_x0 = shield_x + TRACK_PITCH
    # the trim units in falling order, so that the last track beside the next column's VDD is T0's,
    # which runs in one column only, and not the long one of the unit that carries half the trim
    trims = sorted((group for group in others if group not in ("A", "B")), key=_unit_order, reverse=True)
    ordered = [group for group in others if group in ("A", "B")] + trims
    output_track = {group: output_x0 + index * TRACK_PITCH for index, group in enumerate(ordered)}
    last_output = output_x0 + (max(len(others), 1) - 1) * TRACK_PITCH
    column_pitch = last_output + COLUMN_MARGIN

    design = Design(name=CELL, libname=templates.LIBNAME)
    width, pitch = strip.width, strip.row_pitch
    real_y0 = 0
    row_y = [real_y0 + row * pitch for row in range(rows)]
    real_top = row_y[-1] + width
    gate_contact_y = real_y0 - POLY_CONTACT_OFFSET
    cascode_contact_y = real_top + POLY_CONTACT_OFFSET
    bottom_dummy_y = real_y0 - GAP - width
    top_dummy_y = real_top + GAP
    column_x = [(index + 1) * column_pitch for index in range(columns)]
    dummy_columns = [0, (columns + 1) * column_pitch]
    middle = strip.middle

    def finger(x, y, name):
        instance = stack_finger.generate(name=name, params=strip.params)
        instance.xy = np.array([x, y])
        design.append(instance)

    # real columns: fingers, poly, inner and output stubs
    for column, x in enumerate(column_x):
        column_slots = [slots[row][column] for row in range(rows)]
        for row, y in enumerate(row_y):
            group = column_slots[row]
            # an empty slot of the plan stays empty, since the strips would make a finger there a device
            if group == "D":
                continue
            finger(x, y, f"F{column}_{row}")
            stub_y = y + middle
            inner = x + inner_track[group]
            design.append(rect("Metal1", inner - VIA_M1[0] // 2, stub_y - CONT // 2, x + strip.mid_cont + CONT,
                               stub_y + CONT // 2))
            _via1(design, inner, stub_y)
            # F's drain runs on through the strip, so Metal1 joins its two contacts
            if group == FIXED:
                design.append(rect("Metal1", x + strip.mid_cont, stub_y - CONT // 2, x + strip.out_cont + CONT,
                                   stub_y + CONT // 2))
                continue
            output = x + output_track[group]
            design.append(rect("Metal1", x + strip.out_cont, stub_y - CONT // 2, output + VIA_M1[0] // 2,
                               stub_y + CONT // 2))
            _via1(design, output, stub_y)

        # G strip from its contact row to the top real row, VCP from its contact row above
        design.append(rect("GatPoly", x + strip.g_x0, gate_contact_y - CONT // 2 - POLY_ENCLOSURE, x + strip.g_x1,
                           real_top + ENDCAP))
        # the G track's via sits on the row's Metal1, which reaches left past the strip where a short gate
        # has moved it right
        row_x0 = inner_track["G"] - VIA_M1[0] // 2
        _poly_contact(design, x + max(strip.g_x0, row_x0), x + strip.g_x1, gate_contact_y)
        design.append(rect("Metal1", x + row_x0, gate_contact_y - VIA_M1[1] // 2, x + strip.g_x1,
                           gate_contact_y + VIA_M1[1] // 2))
        _vcp_poly(design, x, strip, column_slots, row_y, cascode_contact_y)

        # dummy fingers above and below, on poly of their own tied to VDD
        for y, outward in ((bottom_dummy_y, -1), (top_dummy_y, 1)):
            finger(x, y, f"F{column}_{'bottom' if outward < 0 else 'top'}")
            _dummy_poly(design, strip, x, y, outward)

        # VDD line over the left contacts
        design.append(rect("Metal1", x + VDD_CONT, bottom_dummy_y, x + VDD_CONT + CONT, top_dummy_y + width))

    # dummy columns: every strip and contact on VDD
    for x in dummy_columns:
        for y in [bottom_dummy_y, *row_y, top_dummy_y]:
            finger(x, y, f"D{x}_{y}")
            design.append(rect("Metal1", x + VDD_CONT, y + middle - CONT // 2, x + strip.out_cont + CONT,
                               y + middle + CONT // 2))
        y0, y1 = bottom_dummy_y - ENDCAP, top_dummy_y + width + ENDCAP
        design.append(rect("GatPoly", x + strip.g_x0, y0, x + strip.g_x1, y1))
        design.append(rect("GatPoly", x + strip.vcp_x0, y0, x + strip.vcp_x1, y1))
        design.append(rect("Metal1", x + VDD_CONT, bottom_dummy_y, x + VDD_CONT + CONT, top_dummy_y + width))
        # the strips tie to VDD through the rows' Metal1 over their contacts in the gaps
        for contact_y in (gate_contact_y, cascode_contact_y):
            _poly_contact(design, x + strip.g_x0, x + strip.g_x1, contact_y)
            _poly_contact(design, x + strip.vcp_x0, x + strip.vcp_x1, contact_y)
            design.append(rect("Metal1", x + VDD_CONT, contact_y - VIA_M1[1] // 2, x + strip.vcp_x1,
                               contact_y + VIA_M1[1] // 2))

    # ring, well, implant and thick oxide
    left = -RING_GAP - RING_WIDTH
    right = dummy_columns[1] + strip.active_x1 + RING_GAP + RING_WIDTH
    reach = POLY_CONTACT_OFFSET + CONT // 2 + POLY_ENCLOSURE
    bottom = bottom_dummy_y - reach - RING_GAP - RING_WIDTH
    top = top_dummy_y + width + reach + RING_GAP + RING_WIDTH
    _ring(design, (left, bottom, right, top))
    for x in column_x + dummy_columns:
        for y in (bottom + RING_WIDTH // 2, top - RING_WIDTH // 2):
            lo, hi = sorted((y, bottom_dummy_y if y < 0 else top_dummy_y + width))
            design.append(rect("Metal1", x + VDD_CONT, lo, x + VDD_CONT + CONT, hi))
    inner_box = (left + RING_WIDTH + 300, bottom + RING_WIDTH + 300, right - RING_WIDTH - 300, top - RING_WIDTH - 300)
    design.append(rect("pSD", *inner_box))
    design.append(rect("ThickGateOx", left - TGO_MARGIN, bottom - TGO_MARGIN, right + TGO_MARGIN, top + TGO_MARGIN))
    array_well = (left - WELL_ENCLOSURE, bottom - WELL_ENCLOSURE, right + WELL_ENCLOSURE, top + WELL_ENCLOSURE)
    design.append(rect("NWell", *array_well))
    # the well reaches on under the buses above, so that sf's bus couples to VDD rather than to the substrate
    bus_top = top + BUS_GAP + (len(others) + 2) * BUS_PITCH + TRACK_WIDTH
    design.append(rect("NWell", array_well[0], array_well[3] - WELL_ENCLOSURE, array_well[2], bus_top))

    # the output cascode right of the array, its gate bar level with the VCP strap
    block = _cascode_block(design, cascode, array_well[2] + WELL_SPACE + NWELL_OVER_TIE + templates.TIE_SIZE
                           + TGO_TO_ACTIV + 5, cascode_contact_y)

    # straps of G and VCP on Metal4 across the columns, VCP on to XMCF
    g_x = inner_track["G"]
    for x in column_x:
        _via(design, "Via2", "Metal2", "Metal3", x + g_x, gate_contact_y, size=G_STACK_PAD)
        _via(design, "Via3", "Metal3", "Metal4", x + g_x, gate_contact_y, size=G_STACK_PAD)
        for cut, lower, upper in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"),
                                  ("Via3", "Metal3", "Metal4")):
            _via(design, cut, lower, upper, x + strip.vcp_centre, cascode_contact_y)
    straps = (("G", gate_contact_y, column_x[0] + g_x - PAD // 2, column_x[-1] + g_x + PAD // 2),
              ("VCP", cascode_contact_y, column_x[0] + strip.vcp_centre - PAD // 2, block["stack_x"] + PAD // 2))
    for net, y, x0, x1 in straps:
        design.append(rect("Metal4", x0, y - PAD // 2, x1, y + PAD // 2, netname=net))
        pin_x1 = column_x[-1] + strip.vcp_centre + PAD // 2 if net == "VCP" else x1
        design.append(Pin(xy=np.array([[x0, y - PAD // 2], [pin_x1, y + PAD // 2]]),
                          layer=layer("Metal4.pin"), netname=net, name=net))

    # Metal2 tracks to the Metal3 buses: VDD, sf, G and the other inner nets above the ring, outputs below
    bus_x0, bus_x1 = column_x[0], column_x[-1] + last_output + 300
    above = ["VDD", SOURCE_NET, "G"] + [f"s{group.lower()}" for group in others]
    bus_y = {net: top + BUS_GAP + index * BUS_PITCH for index, net in enumerate(above)}
    output_y = {group: bottom - BUS_GAP - index * BUS_PITCH for index, group in enumerate(others)}
    for column, x in enumerate(column_x):
        rows_of = {group: [row for row in range(rows) if slots[row][column] == group] for group in groups}
        # VDD over the VDD line, joined to it on the ring on both sides
        track = x + VDD_TRACK_X
        for y in (bottom + RING_WIDTH // 2, top - RING_WIDTH // 2):
            _via1(design, track, y)
        _track(design, track, bottom + RING_WIDTH // 2 - VIA // 2 - 55, bus_y["VDD"])
        track = x + shield_x
        for y in (bottom + RING_WIDTH // 2, top - RING_WIDTH // 2):
            _via1(design, track, y)
        design.append(rect("Metal2", track - TRACK_WIDTH // 2, bottom + RING_WIDTH // 2 - VIA // 2 - 55,
                           track + TRACK_WIDTH // 2, top - RING_WIDTH // 2 + VIA // 2 + 55))
        # G from its contact row
        track = x + g_x
        _via1(design, track, gate_contact_y)
        _track(design, track, gate_contact_y - VIA // 2 - 55, bus_y["G"])
        for group, found in rows_of.items():
            if not found:
                continue
            lowest = row_y[min(found)] + middle
            highest = row_y[max(found)] + middle
            net = SOURCE_NET if group == FIXED else f"s{group.lower()}"
            _track(design, x + inner_track[group], lowest - VIA // 2 - 50, bus_y[net])
            if group != FIXED:
                track = x + output_track[group]
                design.append(rect("Metal2", track - TRACK_WIDTH // 2, output_y[group] - VIA // 2 - 55,
                                   track + TRACK_WIDTH // 2, highest + VIA // 2 + 50))
                _via(design, "Via2", "Metal2", "Metal3", track, output_y[group], size=BUS_PAD)

    for net, y in bus_y.items():
        x1 = block["sf_x"] + TRACK_WIDTH // 2 if net == SOURCE_NET else bus_x1
        design.append(rect("Metal3", bus_x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2, netname=net))
        if net not in PORTS:
            design.append(Text(xy=np.array([bus_x1 - 500, y]), layer=layer("Metal3.text"), text=net))
    for group, y in output_y.items():
        net = OUTPUT_NET[group]
        design.append(rect("Metal3", bus_x0, y - TRACK_WIDTH // 2, bus_x1, y + TRACK_WIDTH // 2, netname=net))
        design.append(Pin(xy=np.array([[bus_x1 - 1000, y - TRACK_WIDTH // 2], [bus_x1, y + TRACK_WIDTH // 2]]),
                          layer=layer("Metal3.pin"), netname=net, name=net))

    # sf from its bus down to XMCF's sf line, on Metal3 at the last source column
    sf_x = block["sf_x"]
    design.append(rect("Metal3", sf_x - TRACK_WIDTH // 2, block["sf_y"] - CASCODE_PAD[1] // 2,
                       sf_x + TRACK_WIDTH // 2, bus_y[SOURCE_NET] + TRACK_WIDTH // 2))
    _via(design, "Via2", "Metal2", "Metal3", sf_x, block["sf_y"], size=CASCODE_PAD)

    # VDD from the ring to a Metal2 pin
    pin_x = left + RING_WIDTH // 2
    _via(design, "Via1", "Metal1", "Metal2", pin_x, (bottom + top) // 2)
    design.append(Pin(xy=np.array([[pin_x - PAD // 2, (bottom + top) // 2 - PAD // 2],
                                   [pin_x + PAD // 2, (bottom + top) // 2 + PAD // 2]]),
                      layer=layer("Metal2.pin"), netname="VDD", name="VDD"))

    design.params = {"plan": finger_plan, "rows": rows, "columns": columns, "column_x": column_x, "row_y": row_y,
                     "strip": strip, "cascode_well": block["well"], "cascode_ring": block["ring"],
                     "cascode_ties": block["ties"],
                     "outer": (left - WELL_ENCLOSURE, bottom - len(others) * BUS_PITCH - BUS_GAP,
                               block["well"][2], top + len(above) * BUS_PITCH + BUS_GAP)}
    return design


def _track(design, x, y0, bus):
    """A Metal2 track from y0 up to its Metal3 bus at height bus, with the Via2."""
    design.append(rect("Metal2", x - TRACK_WIDTH // 2, y0, x + TRACK_WIDTH // 2, bus + VIA // 2 + 55))
    _via(design, "Via2", "Metal2", "Metal3", x, bus, size=BUS_PAD)


def _dummy_poly(design, strip, x, y, outward):
    """Poly of a dummy finger, reaching outward to contacts that tie it to VDD over the finger's Metal1."""
    reach = POLY_CONTACT_OFFSET + CONT // 2 + POLY_ENCLOSURE
    near, far = (y + strip.width + ENDCAP, y - reach) if outward < 0 else (y - ENDCAP, y + strip.width + reach)
    y0, y1 = sorted((near, far))
    contact_y = y - POLY_CONTACT_OFFSET if outward < 0 else y + strip.width + POLY_CONTACT_OFFSET
    for x0, x1 in ((strip.g_x0, strip.g_x1), (strip.vcp_x0, strip.vcp_x1)):
        design.append(rect("GatPoly", x + x0, y0, x + x1, y1))
        _poly_contact(design, x + x0, x + x1, contact_y)
    design.append(rect("Metal1", x + VDD_CONT, contact_y - VIA_M1[1] // 2, x + strip.vcp_x1,
                       contact_y + VIA_M1[1] // 2))
    design.append(rect("Metal1", x + VDD_CONT, y + strip.middle - CONT // 2, x + strip.out_cont + CONT,
                       y + strip.middle + CONT // 2))


def _ring(design, box):
    """n+ ring to VDD: active, contacts along its middle and Metal1 over them."""
    left, bottom, right, top = box
    inner = (left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top - RING_WIDTH)
    for shape in templates.frame("Activ", box, inner):
        design.append(shape)
    for shape in templates.frame("Metal1", box, inner):
        design.append(shape)
    middle = RING_WIDTH // 2 - CONT // 2
    for y0 in (bottom + middle, top - RING_WIDTH + middle):
        for cut in templates.cut_row("Cont", left + RING_WIDTH, right - RING_WIDTH, y0, CONT, 180):
            design.append(cut)
    for x0 in (left + middle, right - RING_WIDTH + middle):
        for cut in templates.cut_row("Cont", bottom + RING_WIDTH, top - RING_WIDTH, 0, CONT, 180):
            (y0, _), (y1, _) = cut.xy
            design.append(rect("Cont", x0, y0, x0 + CONT, y1))


def build_from(data):
    """keel_mirror as design/sizing.json gives it."""
    strip, cascode = drawn_sizes(data)
    return build(plans.mirror_groups(data), strip=strip, cascode=cascode)


def write(groups, path, strip=None, cascode=None):
    design = build(groups, strip=strip, cascode=cascode)
    write_design(design, path, CELL)
    return design
