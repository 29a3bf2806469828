"""Planted antenna cases: an hv NMOS gate on a Metal4 line, each case a cell of its own under one top cell."""

import klayout.db as kdb

from power_keel.layout.tech import LAYERS

# the kit's recognition layer of an antenna diode
DRAWN = {**LAYERS, "Recog.diode": (99, 31)}

TOP = "antenna_cases"

# the kit's limit of Ant.b, cumulative metal area over gate area without a diode
LIMIT = 200.0

# gate of 1 um by 0.45 um, channel along x
GATE_WIDTH = 1000
GATE_LENGTH = 450
GATE_AREA = GATE_WIDTH * GATE_LENGTH * 1e-6

# one metal pad a level from Metal1 to Metal3 above the gate contact, and the Metal4 line of 1 um width
PAD = 500
LINE_WIDTH = 1000

# name: (ratio of metal to gate area, with a diode)
CASES = {
    "antenna_past": (1.02 * LIMIT, False),
    "antenna_inside": (0.98 * LIMIT, False),
    "antenna_diode": (1.02 * LIMIT, True),
}


def line_length(ratio):
    """Length of the Metal4 line in nm, on the 5 nm grid, that gives the ratio with the three pads."""
    metal = ratio * GATE_AREA - 3 * (PAD * PAD * 1e-6)
    return int(round(metal / (LINE_WIDTH * 1e-3) * 1000 / 5)) * 5


def ratio_of(length):
    """Cumulative metal area over gate area for a Metal4 line of this length in nm."""
    return (3 * PAD * PAD + length * LINE_WIDTH) / (GATE_WIDTH * GATE_LENGTH)


def draw(layout, name, ratio, diode):
    cell = layout.create_cell(name)

    def box(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*DRAWN[layer])).insert(kdb.Box(left, bottom, right, top))

    def cut(layer, x, y, size):
        box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    # hv NMOS with its gate poly led out to a contact on field
    box("Activ", 0, 0, 1500, GATE_WIDTH)
    box("ThickGateOx", -270, -450, 1770, 2070)
    box("GatPoly", 525, -180, 975, 1600)
    box("GatPoly", 600, 1300, 900, 1600)
    x, y = 750, 1450
    cut("Cont", x, y, 160)

    # stack up to Metal4
    for metal in ("Metal1", "Metal2", "Metal3"):
        box(metal, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    for via in ("Via1", "Via2", "Via3"):
        cut(via, x, y, 190)
    length = line_length(ratio)
    box("Metal4", x - PAD // 2, y - LINE_WIDTH // 2, x - PAD // 2 + length, y + LINE_WIDTH // 2)

    # n+ antenna diode to the left, tied to the Metal1 pad
    if diode:
        box("Activ", -2000, 1050, -1200, 1850)
        box("Recog.diode", -2000, 1050, -1200, 1850)
        cut("Cont", -1600, y, 160)
        box("Metal1", -1850, y - PAD // 2, x + PAD // 2, y + PAD // 2)
    return cell


def write(path):
    """The cases under TOP, 10 um apart, written to path; returns {case: its ratio}."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    ratios = {}
    for row, (name, (ratio, diode)) in enumerate(CASES.items()):
        cell = draw(layout, name, ratio, diode)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(0, row * 10000)))
        ratios[name] = ratio_of(line_length(ratio))
    layout.write(str(path))
    return ratios
