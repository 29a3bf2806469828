"""keel_mirror: the copies of G into A, B, the fixed output part and the trim units, each with its cascode.

Every finger is one horizontal strip of active with the mirror gate (L = 4 um)
and the cascode gate (L = 1 um) in series: VDD at the left contact, the group's
inner net at the middle contact and the group's output at the right. The
fingers of a column share two vertical poly strips, G and VCP, and a VDD line.
The inner nets run on Metal2 tracks over the G strip, the outputs on Metal2
tracks right of the strip, and both leave the array on Metal3 buses, the inner
ones above and the outputs below. The columns and rows follow the common-centroid
plan of power_keel.plan, with a dummy finger at both ends of every column and a
dummy column at both sides, all inside one n-well with an n+ ring to VDD.
"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text
from laygo2.object.template import UserDefinedTemplate

from .. import plan as plans
from . import templates
from .gds import write_design
from .templates import layer, rect

CELL = "keel_mirror"
PORTS = ("VDD", "G", "VCP", "A", "B", "OUT", "T0", "T1", "T2", "T3", "T4")
OUTPUT_NET = {"A": "A", "B": "B", "F": "OUT", **{f"T{bit}": f"T{bit}" for bit in range(5)}}

# finger, x along the strip (nm), from the left edge of the active
CONT = 160
CONT_ENCLOSURE = 70
CONT_TO_GATE = 110
WIDTH = 390
MIRROR_L = 4000
CASCODE_L = 1000
VDD_CONT = CONT_ENCLOSURE
G_X0 = VDD_CONT + CONT + CONT_TO_GATE
G_X1 = G_X0 + MIRROR_L
MID_CONT = G_X1 + CONT_TO_GATE
VCP_X0 = MID_CONT + CONT + CONT_TO_GATE
VCP_X1 = VCP_X0 + CASCODE_L
OUT_CONT = VCP_X1 + CONT_TO_GATE
ACTIVE_X1 = OUT_CONT + CONT + CONT_ENCLOSURE

# rows of fingers and the routing tracks
ROW_PITCH = 640
TRACK_WIDTH = 200
TRACK_PITCH = 420
VIA = 190
VIA_M1 = (290, 210)
PAD = 380
INNER_TRACK_X0 = 600
OUTPUT_TRACK_X0 = ACTIVE_X1 + 440
COLUMN_PITCH = OUTPUT_TRACK_X0 + 7 * TRACK_PITCH + 100 + 145 + 180 + 10
GATE_VIA_X = 4050

# poly ends, contacts on poly and the gaps around the real rows
ENDCAP = 180
CONT_ON_POLY_TO_ACTIVE = 140
# a contact row on poly sits this far from the active, so that its Metal1 clears the finger's
POLY_CONTACT_OFFSET = 285
POLY_ENCLOSURE = 70
POLY_SPACE = 180
GAP = 1400
BUS_PITCH = 420
RING_WIDTH = 380
RING_GAP = 700
WELL_ENCLOSURE = 620
IMPLANT_MARGIN = 400
TGO_MARGIN = 620


class MirrorError(ValueError):
    pass


# the finger, without its poly

def _finger_shapes():
    shapes = [rect("Activ", 0, 0, ACTIVE_X1, WIDTH)]
    for x in (VDD_CONT, MID_CONT, OUT_CONT):
        y0 = (WIDTH - CONT) // 2
        shapes.append(rect("Cont", x, y0, x + CONT, y0 + CONT))
        shapes.append(rect("Metal1", x, 0, x + CONT, WIDTH))
    return shapes


def _finger_pins(params):
    return {name: Pin(xy=np.array([[x, 0], [x + CONT, WIDTH]]), layer=layer("Metal1.pin"), netname=name)
            for name, x in (("S", VDD_CONT), ("M", MID_CONT), ("D", OUT_CONT))}


def _finger_bbox(params):
    return np.array([[0, 0], [ACTIVE_X1, WIDTH]])


def _finger_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    return templates._virtual("hv_stack_finger", _finger_shapes(), _finger_pins(params), (ACTIVE_X1, WIDTH),
                              name=name, transform=transform, params=dict(params or {}))


stack_finger = UserDefinedTemplate(bbox_func=_finger_bbox, pins_func=_finger_pins,
                                   generate_func=_finger_generate, name="hv_stack_finger")


# geometry helpers

def _via1(design, x, y, net=None):
    """Via1 centred on (x, y), with its Metal1 and Metal2 pads."""
    design.append(rect("Via1", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
    design.append(rect("Metal1", x - VIA_M1[0] // 2, y - VIA_M1[1] // 2, x + VIA_M1[0] // 2, y + VIA_M1[1] // 2))


def _via(design, cut, lower, upper, x, y, size=PAD):
    half = VIA // 2
    design.append(rect(cut, x - half, y - half, x + half, y + half))
    for metal in (lower, upper):
        design.append(rect(metal, x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def _poly_contact(design, x0, x1, y):
    """A row of contacts on poly between x0 and x1 at height y, with its Metal1."""
    design.append(rect("Metal1", x0, y - VIA_M1[1] // 2, x1, y + VIA_M1[1] // 2))
    for cut in templates.cut_row("Cont", x0 + POLY_ENCLOSURE, x1 - POLY_ENCLOSURE, y - CONT // 2, CONT, 180):
        design.append(cut)


def _shape(total):
    """Odd rows and columns for the plan: a few rows, so that every P+ sits close to the ring."""
    for rows in (19, 17, 15, 13, 11, 21, 23, 25):
        columns = -(-total // rows)
        columns += 1 - columns % 2
        if rows * columns >= total:
            return rows, columns
    raise MirrorError(f"no array shape holds {total} fingers")


# the array

def drawn_sizes(data):
    """Refuse a sizing whose mirror finger or lengths differ from the ones this generator draws.

    The strips, gates and pitches are drawn for one finger width and two lengths, so any other
    sizing would come out of LVS, not out of the generator.
    """
    wanted = {"mirror.finger_w_um": (data["mirror"]["finger_w_um"], WIDTH),
              "mirror.l_um": (data["mirror"]["l_um"], MIRROR_L),
              "mirror.cascode_l_um": (data["mirror"]["cascode_l_um"], CASCODE_L)}
    for name, (value, drawn_nm) in wanted.items():
        if abs(value * 1000 - drawn_nm) > 0.5:
            raise MirrorError(f"{name} = {value:g} um, but keel_mirror is drawn for {drawn_nm / 1000:g} um")


def build(groups, rows=None, columns=None):
    if len(groups) > 8:
        raise MirrorError(f"{len(groups)} groups, the tracks hold 8")
    total = sum(groups.values())
    if rows is None or columns is None:
        rows, columns = _shape(total)
    finger_plan = plans.mirror_plan(groups, rows, columns)
    slots = finger_plan.slots
    # the fixed part's output track first, beside its own column's contacts, which left OUT with the
    # least capacitance to VDD, VCP and G of the orders tried
    order = sorted(groups, key=lambda group: group != "F")
    inner_track = {group: INNER_TRACK_X0 + index * TRACK_PITCH for index, group in enumerate(order)}
    output_track = {group: OUTPUT_TRACK_X0 + index * TRACK_PITCH for index, group in enumerate(order)}

    design = Design(name=CELL, libname=templates.LIBNAME)
    real_y0 = 0
    row_y = [real_y0 + row * ROW_PITCH for row in range(rows)]
    real_top = row_y[-1] + WIDTH
    gate_contact_y = real_y0 - POLY_CONTACT_OFFSET
    cascode_contact_y = real_top + POLY_CONTACT_OFFSET
    bottom_dummy_y = real_y0 - GAP - WIDTH
    top_dummy_y = real_top + GAP
    column_x = [(index + 1) * COLUMN_PITCH for index in range(columns)]
    dummy_columns = [0, (columns + 1) * COLUMN_PITCH]

    def finger(x, y, name):
        instance = stack_finger.generate(name=name)
        instance.xy = np.array([x, y])
        design.append(instance)

    # real columns: fingers, poly strips, inner and output stubs
    for column, x in enumerate(column_x):
        for row, y in enumerate(row_y):
            group = slots[row][column]
            # an empty slot of the plan stays empty, since the strips would make a finger there a device
            if group == "D":
                continue
            finger(x, y, f"F{column}_{row}")
            stub_y = y + WIDTH // 2
            inner = x + inner_track[group]
            design.append(rect("Metal1", inner - VIA_M1[0] // 2, stub_y - CONT // 2, x + MID_CONT + CONT,
                               stub_y + CONT // 2))
            _via1(design, inner, stub_y)
            output = x + output_track[group]
            design.append(rect("Metal1", x + OUT_CONT, stub_y - CONT // 2, output + VIA_M1[0] // 2,
                               stub_y + CONT // 2))
            _via1(design, output, stub_y)

        # G strip from its contact row to the top real row, VCP strip from the bottom real row to its contacts
        design.append(rect("GatPoly", x + G_X0, gate_contact_y - CONT // 2 - POLY_ENCLOSURE, x + G_X1,
                           real_top + ENDCAP))
        design.append(rect("GatPoly", x + VCP_X0, real_y0 - ENDCAP, x + VCP_X1,
                           cascode_contact_y + CONT // 2 + POLY_ENCLOSURE))
        _poly_contact(design, x + GATE_VIA_X - 200, x + GATE_VIA_X + 150, gate_contact_y)
        _poly_contact(design, x + VCP_X0, x + VCP_X1, cascode_contact_y)

        # dummy fingers above and below, on poly of their own tied to VDD
        for y, outward in ((bottom_dummy_y, -1), (top_dummy_y, 1)):
            finger(x, y, f"F{column}_{'bottom' if outward < 0 else 'top'}")
            _dummy_poly(design, x, y, outward)

        # VDD line over the left contacts
        design.append(rect("Metal1", x + VDD_CONT, bottom_dummy_y, x + VDD_CONT + CONT, top_dummy_y + WIDTH))

    # dummy columns: every strip and contact on VDD
    for x in dummy_columns:
        for y in [bottom_dummy_y, *row_y, top_dummy_y]:
            finger(x, y, f"D{x}_{y}")
            design.append(rect("Metal1", x + VDD_CONT, y + WIDTH // 2 - CONT // 2, x + OUT_CONT + CONT,
                               y + WIDTH // 2 + CONT // 2))
        y0, y1 = bottom_dummy_y - ENDCAP, top_dummy_y + WIDTH + ENDCAP
        design.append(rect("GatPoly", x + G_X0, y0, x + G_X1, y1))
        design.append(rect("GatPoly", x + VCP_X0, y0, x + VCP_X1, y1))
        design.append(rect("Metal1", x + VDD_CONT, bottom_dummy_y, x + VDD_CONT + CONT, top_dummy_y + WIDTH))
        # the strips tie to VDD through the rows' Metal1 over their contacts in the gaps
        for contact_y in (gate_contact_y, cascode_contact_y):
            _poly_contact(design, x + G_X0, x + G_X1, contact_y)
            _poly_contact(design, x + VCP_X0, x + VCP_X1, contact_y)
            design.append(rect("Metal1", x + VDD_CONT, contact_y - VIA_M1[1] // 2, x + VCP_X1,
                               contact_y + VIA_M1[1] // 2))

    # ring, well, implant and thick oxide
    left = -RING_GAP - RING_WIDTH
    right = dummy_columns[1] + ACTIVE_X1 + RING_GAP + RING_WIDTH
    reach = POLY_CONTACT_OFFSET + CONT // 2 + POLY_ENCLOSURE
    bottom = bottom_dummy_y - reach - RING_GAP - RING_WIDTH
    top = top_dummy_y + WIDTH + reach + RING_GAP + RING_WIDTH
    _ring(design, (left, bottom, right, top))
    for x in column_x + dummy_columns:
        for y in (bottom + RING_WIDTH // 2, top - RING_WIDTH // 2):
            lo, hi = sorted((y, bottom_dummy_y if y < 0 else top_dummy_y + WIDTH))
            design.append(rect("Metal1", x + VDD_CONT, lo, x + VDD_CONT + CONT, hi))
    inner_box = (left + RING_WIDTH + 300, bottom + RING_WIDTH + 300, right - RING_WIDTH - 300, top - RING_WIDTH - 300)
    design.append(rect("pSD", *inner_box))
    design.append(rect("ThickGateOx", left - TGO_MARGIN, bottom - TGO_MARGIN, right + TGO_MARGIN, top + TGO_MARGIN))
    design.append(rect("NWell", left - WELL_ENCLOSURE, bottom - WELL_ENCLOSURE, right + WELL_ENCLOSURE,
                       top + WELL_ENCLOSURE))

    # straps of G and VCP on Metal4 across the columns
    strap_x0, strap_x1 = column_x[0] + GATE_VIA_X - PAD // 2, column_x[-1] + VCP_X1
    for net, y, via_x in (("G", gate_contact_y, GATE_VIA_X), ("VCP", cascode_contact_y, (VCP_X0 + VCP_X1) // 2)):
        for x in column_x:
            _via(design, "Via1", "Metal1", "Metal2", x + via_x, y)
            _via(design, "Via2", "Metal2", "Metal3", x + via_x, y)
            _via(design, "Via3", "Metal3", "Metal4", x + via_x, y)
        design.append(rect("Metal4", strap_x0, y - PAD // 2, strap_x1, y + PAD // 2, netname=net))
        design.append(Pin(xy=np.array([[strap_x0, y - PAD // 2], [strap_x1, y + PAD // 2]]),
                          layer=layer("Metal4.pin"), netname=net, name=net))

    # Metal2 tracks to the Metal3 buses, inner nets above the ring and outputs below
    bus_x0, bus_x1 = column_x[0], column_x[-1] + OUTPUT_TRACK_X0 + 7 * TRACK_PITCH + 300
    for index, group in enumerate(groups):
        inner_y = top + 600 + index * BUS_PITCH
        output_y = bottom - 600 - index * BUS_PITCH
        for column, x in enumerate(column_x):
            rows_of = [row for row in range(rows) if slots[row][column] == group]
            if not rows_of:
                continue
            lowest = row_y[min(rows_of)] + WIDTH // 2
            highest = row_y[max(rows_of)] + WIDTH // 2
            track = x + inner_track[group]
            design.append(rect("Metal2", track - TRACK_WIDTH // 2, lowest - 145, track + TRACK_WIDTH // 2,
                               inner_y + VIA // 2 + 55))
            _via(design, "Via2", "Metal2", "Metal3", track, inner_y, size=TRACK_WIDTH + 10)
            track = x + output_track[group]
            design.append(rect("Metal2", track - TRACK_WIDTH // 2, output_y - VIA // 2 - 55,
                               track + TRACK_WIDTH // 2, highest + 145))
            _via(design, "Via2", "Metal2", "Metal3", track, output_y, size=TRACK_WIDTH + 10)
        for net, y in ((f"s{group.lower()}", inner_y), (OUTPUT_NET[group], output_y)):
            design.append(rect("Metal3", bus_x0, y - TRACK_WIDTH // 2, bus_x1, y + TRACK_WIDTH // 2, netname=net))
            if net in PORTS:
                design.append(Pin(xy=np.array([[bus_x1 - 1000, y - TRACK_WIDTH // 2], [bus_x1, y + TRACK_WIDTH // 2]]),
                                  layer=layer("Metal3.pin"), netname=net, name=net))
            else:
                design.append(Text(xy=np.array([bus_x1 - 500, y]), layer=layer("Metal3.text"), text=net))

    # VDD from the ring to a Metal2 pin
    pin_x = left + RING_WIDTH // 2
    _via(design, "Via1", "Metal1", "Metal2", pin_x, (bottom + top) // 2)
    design.append(Pin(xy=np.array([[pin_x - PAD // 2, (bottom + top) // 2 - PAD // 2],
                                   [pin_x + PAD // 2, (bottom + top) // 2 + PAD // 2]]),
                      layer=layer("Metal2.pin"), netname="VDD", name="VDD"))

    design.params = {"plan": finger_plan, "rows": rows, "columns": columns, "column_x": column_x, "row_y": row_y,
                     "outer": (left - WELL_ENCLOSURE, bottom - len(groups) * BUS_PITCH - 600,
                               right + WELL_ENCLOSURE, top + len(groups) * BUS_PITCH + 600)}
    return design


def _dummy_poly(design, x, y, outward):
    """Poly of a dummy finger, reaching outward to contacts that tie it to VDD over the finger's Metal1."""
    reach = POLY_CONTACT_OFFSET + CONT // 2 + POLY_ENCLOSURE
    near, far = (y + WIDTH + ENDCAP, y - reach) if outward < 0 else (y - ENDCAP, y + WIDTH + reach)
    y0, y1 = sorted((near, far))
    contact_y = y - POLY_CONTACT_OFFSET if outward < 0 else y + WIDTH + POLY_CONTACT_OFFSET
    for x0, x1 in ((G_X0, G_X1), (VCP_X0, VCP_X1)):
        design.append(rect("GatPoly", x + x0, y0, x + x1, y1))
        _poly_contact(design, x + x0, x + x1, contact_y)
    design.append(rect("Metal1", x + VDD_CONT, contact_y - VIA_M1[1] // 2, x + VCP_X1, contact_y + VIA_M1[1] // 2))
    design.append(rect("Metal1", x + VDD_CONT, y + WIDTH // 2 - CONT // 2, x + OUT_CONT + CONT,
                       y + WIDTH // 2 + CONT // 2))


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


def write(groups, path):
    design = build(groups)
    write_design(design, path, CELL)
    return design
