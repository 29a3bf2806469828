"""keel_res: R0, R1 of A and R1 of B as one interdigitated row of unit segments.

Each resistor is a series chain of segments. The row is filled from both ends
towards the middle with mirrored pairs of one resistor, so every resistor has
its centroid at the middle of the row, and a dummy segment closes each end.
Neighbours in a chain are joined alternately at the top and the bottom heads
through Metal2 risers onto a Metal3 track of their own resistor; the two free
ends drop to the port tracks, which end on Metal4 straps at the right.
"""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from ..plan import ENDS, RES_CELL, RES_PORTS, BlockError, row_plan
from . import resistors, templates
from .gds import write_design
from .rings import guard_ring
from .tech import VIA_SIZE
from .templates import layer, rect

CELL = RES_CELL
PORTS = RES_PORTS

# a row of one kind abuts its implants; kinds with other implants need room
SAME_KIND_PITCH = resistors.SEGMENT_PITCH_NM
MIXED_PITCH = 1600

TRACK_WIDTH = 300
TRACK_PITCH = 700
RISER_WIDTH = 300
RING_GAP = 1000
STRAP_WIDTH = 1000
STRAP_SPACE = 1000
DUMMY_BAR_GAP = 300
DUMMY_BAR_WIDTH = 500


def _via(design, name, cx, cy):
    half = VIA_SIZE // 2
    design.append(rect(name, cx - half, cy - half, cx + half, cy + half))


def _chains(plan):
    """For each resistor, its slots from left to right."""
    chains = {}
    for index, (name, _) in enumerate(plan):
        if name != "D":
            chains.setdefault(name, []).append(index)
    return chains


def build(groups, strap_x=None, cell=CELL):
    """The laygo2 design of the block; strap_x may fix the x span of each port's Metal4 strap."""
    plan = row_plan(groups)
    kinds = {kind for _, kind in plan}
    pitch = SAME_KIND_PITCH if len(kinds) == 1 else MIXED_PITCH
    design = Design(name=cell, libname=templates.LIBNAME)

    xs = []
    for index, (name, kind) in enumerate(plan):
        segment = resistors.segment(kind).generate(name=f"S{index}", params={"role": name})
        segment.xy = np.array([index * pitch, 0])
        design.append(segment)
        xs.append(index * pitch)

    head_top = max(box[3] for box in resistors.PLUS_M1.values())
    head_bottom = min(box[1] for box in resistors.MINUS_M1.values())
    chains = _chains(plan)
    names = sorted(chains)

    # track heights: link tracks next to the heads, port tracks beyond them
    top_link = {name: head_top + 700 + index * TRACK_PITCH for index, name in enumerate(names)}
    bottom_link = {name: head_bottom - 700 - index * TRACK_PITCH for index, name in enumerate(names)}
    port_base = head_bottom - 700 - len(names) * TRACK_PITCH
    bottom_port = {net: port_base - index * TRACK_PITCH for index, net in enumerate(PORTS)}
    top_base = head_top + 700 + len(names) * TRACK_PITCH
    top_port = {net: top_base + index * TRACK_PITCH for index, net in enumerate(PORTS)}

    # ring around the row and its tracks
    half_w = max(box[2] for box in resistors.BBOX.values())
    ring_bottom = min(bottom_port.values()) - TRACK_WIDTH // 2 - RING_GAP
    ends_on_top = any(len(slots) % 2 for slots in chains.values())
    ring_top = (max(top_port.values()) if ends_on_top else max(top_link.values())) + TRACK_WIDTH // 2 + RING_GAP
    inner = (xs[0] - half_w - 2 * RING_GAP, ring_bottom, xs[-1] + half_w + 2 * RING_GAP, ring_top)
    outer, ring_m1 = guard_ring(design, inner)

    if strap_x is None:
        strap_x, x = {}, outer[2] + STRAP_SPACE
        for net in PORTS:
            strap_x[net] = (x, x + STRAP_WIDTH)
            x += STRAP_WIDTH + STRAP_SPACE

    def head_y(kind, top):
        box = resistors.PLUS_M1[kind] if top else resistors.MINUS_M1[kind]
        return (box[1] + box[3]) // 2

    def riser(index, top, track_y, net=None):
        kind = plan[index][1]
        x, y = xs[index], head_y(kind, top)
        _via(design, "Via1", x, y)
        low, high = sorted((y, track_y))
        half = RISER_WIDTH // 2
        design.append(rect("Metal2", x - half, low - half, x + half, high + half, netname=net))
        _via(design, "Via2", x, track_y)

    def track(y, x0, x1, net=None):
        half = TRACK_WIDTH // 2
        design.append(rect("Metal3", x0 - half, y - half, x1 + half, y + half, netname=net))

    # links along each chain, then its two free ends onto the port tracks
    port_spans = {}
    for name, slots in chains.items():
        for step, (left, right) in enumerate(zip(slots, slots[1:])):
            top = step % 2 == 0
            y = top_link[name] if top else bottom_link[name]
            riser(left, top, y)
            riser(right, top, y)
            track(y, xs[left], xs[right])
        first_net, last_net = ENDS[name]
        if len(slots) == 1:
            ends = [(slots[0], False, first_net), (slots[0], True, last_net)]
        else:
            ends = [(slots[0], False, first_net), (slots[-1], len(slots) % 2 == 1, last_net)]
        for index, top, net in ends:
            y = (top_port if top else bottom_port)[net]
            riser(index, top, y, net)
            port_spans.setdefault((net, top), []).append(xs[index])

    # dummies: both heads joined on Metal1 beside the row, the lower one to VSS
    for index in (0, len(plan) - 1):
        kind = plan[index][1]
        plus, minus = resistors.PLUS_M1[kind], resistors.MINUS_M1[kind]
        side = -1 if index == 0 else 1
        x = xs[index]
        bar_near = x + side * (resistors.BBOX[kind][2] + DUMMY_BAR_GAP)
        bar_far = bar_near + side * DUMMY_BAR_WIDTH
        bar_x0, bar_x1 = sorted((bar_near, bar_far))
        design.append(rect("Metal1", bar_x0, minus[1], bar_x1, plus[3], netname="VSS"))
        for box in (plus, minus):
            stub_x0, stub_x1 = sorted((x, bar_far))
            design.append(rect("Metal1", stub_x0, box[1], stub_x1, box[3], netname="VSS"))
        riser(index, False, bottom_port["VSS"], "VSS")
        port_spans.setdefault(("VSS", False), []).append(x)

    # port tracks to the straps, VSS also onto the ring
    for (net, top), spots in port_spans.items():
        y = (top_port if top else bottom_port)[net]
        track(y, min(spots), strap_x[net][1] - TRACK_WIDTH // 2, net)
        _via(design, "Via3", sum(strap_x[net]) // 2, y)
    ring_cx = sum(ring_m1) // 2
    for top in (False, True):
        if ("VSS", top) in port_spans:
            y = (top_port if top else bottom_port)["VSS"]
            half = TRACK_WIDTH // 2
            design.append(rect("Metal2", ring_m1[0], y - half - 100, ring_m1[1], y + half + 100, netname="VSS"))
            _via(design, "Via1", ring_cx, y)
            _via(design, "Via2", ring_cx, y)

    # Metal4 straps with the ports
    strap_y = {}
    for net in PORTS:
        spots = [(top_port if top else bottom_port)[net] for (name, top) in port_spans if name == net]
        if not spots:
            raise BlockError(f"no resistor ends on {net}")
        x0, x1 = strap_x[net]
        y0, y1 = min(spots) - 500, max(spots) + 500
        strap_y[net] = (y0, y1)
        design.append(rect("Metal4", x0, y0, x1, y1, netname=net))
        design.append(Pin(xy=np.array([[x0, y0], [x1, y1]]), layer=layer("Metal4.pin"), netname=net, name=net))

    design.params = {"plan": plan, "pitch": pitch, "xs": xs, "outer": outer, "strap_x": strap_x,
                     "strap_y": strap_y}
    return design


def write(groups, path, cell=CELL):
    design = build(groups, cell=cell)
    write_design(design, path, cell)
    return design


def centroids(plan, pitch):
    """Centroid x of each resistor in nm, from a row plan."""
    found = {}
    for index, (name, _) in enumerate(plan):
        found.setdefault(name, []).append(index * pitch)
    return {name: sum(spots) / len(spots) for name, spots in found.items()}

