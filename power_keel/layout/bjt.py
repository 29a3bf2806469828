"""keel_bjt: Q1 in the centre of Q2, a ring of dummies and a ptap guard ring.

Every unit's collector and base are strapped on Metal1 and taken up on Metal2
to one of three Metal3 tracks above its row (VSS, QB, QA). Emitters join on a
Metal3 rail through each row. The tracks end on Metal4 straps at the right,
which carry the ports, and the VSS rails also drop onto the guard ring.
"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin

from ..plan import BJT_CELL, array_plan, net_of
from . import templates
from .gds import write_design
from .rings import guard_ring
from .templates import NPN_BBOX, NPN_BASE_M1, NPN_COLLECTOR_M1, NPN_EMITTER_M2, layer, rect
from .tech import METAL_SPACE, METAL_WIDTH, VIA_SIZE

CELL = BJT_CELL

PITCH_X = 7600
PITCH_Y = 9600

# Metal3 tracks above each unit: centre heights relative to the emitter
TRACK_Y = {"VSS": 1700, "QB": 2700, "QA": 3700}
RAIL_Y = (NPN_EMITTER_M2[1], NPN_EMITTER_M2[3])
STRIP_X = (-300, 300)

RING_GAP = 1000
STRAP_WIDTH = 1000
STRAP_ORDER = ("QA", "QB", "VSS")


def _via(design, name, cx, cy):
    half = VIA_SIZE // 2
    design.append(rect(name, cx - half, cy - half, cx + half, cy + half))


def _track_rect(y, x0, x1, netname):
    half = METAL_WIDTH // 2
    return rect("Metal3", x0, y - half, x1, y + half, netname=netname)


def build(ratio):
    """The laygo2 design of keel_bjt for a ratio N."""
    plan = array_plan(ratio)
    rows, cols = len(plan), len(plan[0])
    design = Design(name=CELL, libname=templates.LIBNAME)
    grid = PlacementGrid(name="npn_grid",
                         vgrid=OneDimGrid(name="npn_x", scope=[0, PITCH_X], elements=[0]),
                         hgrid=OneDimGrid(name="npn_y", scope=[0, PITCH_Y], elements=[0]))

    units = []
    for row in range(rows):
        for col in range(cols):
            role = plan[row][col]
            unit = templates.npn13g2.generate(name=f"U{row}_{col}", params={"role": role})
            unit.xy = grid[col, row]
            design.append(unit)
            units.append((row, col, role, unit))

    array_right = (cols - 1) * PITCH_X + NPN_BBOX[2]
    array_top = (rows - 1) * PITCH_Y + max(NPN_BBOX[3], TRACK_Y["QA"] + METAL_WIDTH // 2)
    inner = (NPN_BBOX[0] - RING_GAP, NPN_BBOX[1] - RING_GAP, array_right + RING_GAP, array_top + RING_GAP)
    outer, ring_m1 = guard_ring(design, inner)

    strap_x = {}
    x = outer[2] + 2 * METAL_SPACE
    for net in STRAP_ORDER:
        strap_x[net] = (x, x + STRAP_WIDTH)
        x += STRAP_WIDTH + 2 * METAL_SPACE

    # unit straps and risers
    first_use = {}
    for row, col, role, unit in units:
        cx, cy = (int(v) for v in unit.xy)
        net = net_of(role)
        collector_left = cx + NPN_BASE_M1[0]
        design.append(rect("Metal1", collector_left, cy + NPN_BASE_M1[1], collector_left + 200,
                           cy + NPN_COLLECTOR_M1[3], netname=net))
        via1_y = cy + (NPN_COLLECTOR_M1[1] + NPN_COLLECTOR_M1[3]) // 2
        _via(design, "Via1", cx, via1_y)
        track_y = cy + TRACK_Y[net]
        design.append(rect("Metal2", cx + STRIP_X[0], cy + NPN_COLLECTOR_M1[1], cx + STRIP_X[1],
                           track_y + METAL_WIDTH // 2, netname=net))
        _via(design, "Via2", cx, track_y)
        for vx in (-205, 205):
            for vy in (-400, 400):
                _via(design, "Via2", cx + vx, cy + vy)
        key = (row, net)
        first_use[key] = min(first_use.get(key, cx), cx)

    # row tracks and emitter rails
    stack_spots = []
    for row in range(rows):
        cy = row * PITCH_Y
        for net in ("VSS", "QB", "QA"):
            if (row, net) not in first_use:
                continue
            y = cy + TRACK_Y[net]
            design.append(_track_rect(y, first_use[(row, net)] + STRIP_X[0], strap_x[net][1], net))
            _via(design, "Via3", sum(strap_x[net]) // 2, y)
            if net == "VSS":
                stack_spots.append(y)
        design.append(rect("Metal3", NPN_BBOX[0], cy + RAIL_Y[0], strap_x["VSS"][1], cy + RAIL_Y[1], netname="VSS"))
        rail_mid = cy + (RAIL_Y[0] + RAIL_Y[1]) // 10 * 5
        for dy in (-450, 0, 450):
            _via(design, "Via3", sum(strap_x["VSS"]) // 2, rail_mid + dy)
        stack_spots.append(rail_mid)

    # VSS drops onto the guard ring where its Metal3 crosses the ring's right side
    ring_cx = sum(ring_m1) // 2
    for y in stack_spots:
        half = METAL_WIDTH // 2
        design.append(rect("Metal2", ring_m1[0], y - half, ring_m1[1], y + half, netname="VSS"))
        _via(design, "Via1", ring_cx, y)
        _via(design, "Via2", ring_cx, y)

    # Metal4 straps with the ports
    strap_y = {}
    for net, (x0, x1) in strap_x.items():
        ys = [row * PITCH_Y + TRACK_Y[net] for row in range(rows) if (row, net) in first_use]
        if net == "VSS":
            ys += [row * PITCH_Y + RAIL_Y[0] for row in range(rows)]
            ys += [row * PITCH_Y + RAIL_Y[1] for row in range(rows)]
        y0, y1 = min(ys) - METAL_WIDTH, max(ys) + METAL_WIDTH
        strap_y[net] = (y0, y1)
        design.append(rect("Metal4", x0, y0, x1, y1, netname=net))
        design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=layer("Metal4.pin"), netname=net, name=net))

    design.params = {"plan": plan, "pitch": (PITCH_X, PITCH_Y), "outer": outer, "strap_x": strap_x,
                     "strap_y": strap_y}
    return design


def unit_positions(design):
    """Centre of each unit by role, in nm."""
    found = {}
    for unit in design.virtual_instances.values():
        if "role" not in unit.params:
            continue
        found.setdefault(unit.params["role"], []).append(tuple(int(v) for v in unit.xy))
    return found


def centroid(points):
    points = np.asarray(points, dtype=float)
    return tuple(points.mean(axis=0))


def write(ratio, path):
    design = build(ratio)
    write_design(design, path, CELL)
    return design
