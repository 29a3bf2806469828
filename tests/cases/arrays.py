"""Small npn13G2, resistor and PMOS layouts for the layout check, drawn from our templates."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Text

from power_keel.layout import mirror, templates
from power_keel.layout.gds import write_design
from power_keel.layout.templates import NPN_BASE_M1, NPN_COLLECTOR_M1, layer, rect


def _label(design, net, x, y):
    design.append(Text(xy=np.array([x, y]), layer=layer("Metal1.text"), text=net))


def draw(path, units, ring=None, gap=None, ground="VSS"):
    """units: (x, y, net) in nm, emitter centres; ring: (x0, y0, x1, y1) outer box in nm.

    gap cuts the left side of the ring at mid height, gap nm tall.
    """
    design = Design(name="case", libname=templates.LIBNAME)
    for index, (x, y, net) in enumerate(units):
        unit = templates.npn13g2.generate(name=f"U{index}", params={"role": net})
        unit.xy = np.array([x, y])
        design.append(unit)
        for box in (NPN_COLLECTOR_M1, NPN_BASE_M1):
            _label(design, net, x + (box[0] + box[2]) // 2, y + (box[1] + box[3]) // 2)

    if ring is not None:
        _ring(design, ring, gap, ground)

    write_design(design, path, "case")
    return path


def surround(units, margin=6000):
    xs = [x for x, _, _ in units]
    ys = [y for _, y, _ in units]
    return (min(xs) - margin, min(ys) - margin, max(xs) + margin, max(ys) + margin)


# resistor segments: a straight poly body with a contacted head at each end

BODY_W = 500
HEAD_L = 600
IMPLANTS = {
    "rppd": ("pSD", "SalBlock"),
    "rhigh": ("pSD", "nSD", "SalBlock"),
    "rsil": ("RES",),
}


def _segment(design, kind, x, y, length):
    half_w, half_l = BODY_W // 2, length // 2
    design.append(rect("GatPoly", x - half_w, y - half_l - HEAD_L, x + half_w, y + half_l + HEAD_L))
    for name in ("PolyRes", "EXTBlock") + IMPLANTS[kind]:
        design.append(rect(name, x - half_w - 200, y - half_l, x + half_w + 200, y + half_l))
    heads = []
    for sign in (1, -1):
        centre = y + sign * (half_l + HEAD_L // 2)
        design.append(rect("Cont", x - 80, centre - 80, x + 80, centre + 80))
        design.append(rect("Metal1", x - 200, centre - 200, x + 200, centre + 200))
        heads.append((x, centre))
    return heads


def draw_resistors(path, segments, length=4000, ring=None, ground="VSS"):
    """segments: (kind, x, y, top net, bottom net) in nm; a net of None is left unlabelled.

    Segments listed one after another with a shared net name that starts with
    'link' are joined by a Metal1 bar instead of a label.
    """
    design = Design(name="resistors", libname=templates.LIBNAME)
    placed = {}
    for kind, x, y, top, bottom in segments:
        heads = _segment(design, kind, x, y, length)
        for (hx, hy), net in zip(heads, (top, bottom)):
            if net is None:
                continue
            if net.startswith("link"):
                if net in placed:
                    ox, oy = placed[net]
                    design.append(rect("Metal1", min(hx, ox) - 200, hy - 200, max(hx, ox) + 200, hy + 200))
                placed[net] = (hx, hy)
            else:
                _label(design, net, hx, hy)
    if ring is not None:
        _ring(design, ring, None, ground)
    write_design(design, path, "resistors")
    return path


def _ring(design, ring, gap, ground, implant="pSD"):
    x0, y0, x1, y1 = ring
    width = 780
    middle = (y0 + y1) // 2 // 5 * 5
    pieces = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x1 - width, y0, x1, y1)]
    if gap is None:
        pieces.append((x0, y0, x0 + width, y1))
    else:
        pieces += [(x0, y0, x0 + width, middle), (x0, middle + gap, x0 + width, y1)]
    for bx0, by0, bx1, by1 in pieces:
        design.append(rect("Activ", bx0, by0, bx1, by1))
        if implant:
            design.append(rect(implant, bx0 - 30, by0 - 30, bx1 + 30, by1 + 30))
        design.append(rect("Metal1", bx0 + 140, by0 + 140, bx1 - 140, by1 - 140))
    design.append(rect("Cont", x1 - 470, y0 + 310, x1 - 310, y0 + 470))
    _label(design, ground, x1 - 390, y0 + 390)


# PMOS fingers: the mirror and cascode gates of keel_mirror in series on one strip

GATE_X = (mirror.G_X0 + mirror.G_X1) // 2
GATE_Y = mirror.WIDTH // 2


def draw_fingers(path, fingers, ring=None, gap=None, supply="VDD", ring_net=None, well=True, bare=()):
    """fingers: (x, y, drain, output) in nm, centres of the mirror gates, sources on supply; ring as for draw.

    A drain or output of None is left unlabelled. The ring is n+ tap, inside
    an n-well unless well is False, and tied to ring_net (supply by default).
    The strips of the drains in bare have no cascode gate, and Metal1 joins their two right contacts.
    """
    design = Design(name="fingers", libname=templates.LIBNAME)
    for index, (x, y, drain, output) in enumerate(fingers):
        x0, y0 = x - GATE_X, y - GATE_Y
        finger = mirror.stack_finger.generate(name=f"F{index}")
        finger.xy = np.array([x0, y0])
        design.append(finger)
        gates = ((mirror.G_X0, mirror.G_X1), (mirror.VCP_X0, mirror.VCP_X1))
        cascode = drain not in bare
        if not cascode:
            design.append(rect("Metal1", x0 + mirror.MID_CONT, y - 80, x0 + mirror.OUT_CONT + mirror.CONT, y + 80))
        for gate_x0, gate_x1 in gates if cascode else gates[:1]:
            design.append(rect("GatPoly", x0 + gate_x0, y0 - mirror.ENDCAP, x0 + gate_x1,
                               y0 + mirror.WIDTH + mirror.ENDCAP))
        design.append(rect("pSD", x0 - 300, y0 - 300, x0 + mirror.ACTIVE_X1 + 300, y0 + mirror.WIDTH + 300))
        for net, contact_x in ((supply, mirror.VDD_CONT), (drain, mirror.MID_CONT), (output, mirror.OUT_CONT)):
            if net is not None:
                _label(design, net, x0 + contact_x + mirror.CONT // 2, y)

    if ring is not None:
        _ring(design, ring, gap, ring_net or supply, implant=None)
        if well:
            x0, y0, x1, y1 = ring
            design.append(rect("NWell", x0 - 620, y0 - 620, x1 + 620, y1 + 620))

    write_design(design, path, "fingers")
    return path
