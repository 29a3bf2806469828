"""keel_amp: the folded-cascode amplifier of the gate line G.

Three regions are stacked about one vertical axis. At the bottom the NMOS sinks
(two in series) and their cascodes sit inside a p+ ring to VSS, in the middle
the input pair sits in an n-well of its own whose n+ ring is tied to the tail,
and at the top the tail copy, the loads and their cascodes share an n-well in
an n+ ring to VDD. Every row joins its contact columns on Metal2 lines, and the
nets between rows and regions run on Metal3 trunks near the axis.
"""

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Text

from .. import plan as plans
from . import mos, rings, templates
from .gds import write_design
from .tech import CONT_SIZE, NWELL_OVER_TIE, PSD_OVER_HV_GATE, PSD_OVER_PACTIV, TGO_TO_ACTIV, VIA_SIZE
from .templates import TIE_SIZE, layer, rect

CELL = "keel_amp"
PORTS = ("VDD", "VSS", "G", "INP", "INN", "VBN", "VCN", "VCP")
PAIR_ROWS = 2
HALF_NETS = {"A": ("INP", "f1"), "B": ("INN", "f2")}

# wires (nm)
LINE = 260
PAD = 380
COLUMN_PAD = (210, 290)
BAR_PAD = (290, 210)
STUB = 290
LINE_END = 150
LINE_SPACE = 210               # Mn.b
GATE_LINE_STEP = 600

# rows and regions (nm)
NARROW_LINES = (-500, -1100)
NARROW_GAP = 2000
TALL_GAP = 1000
PAIR_ROW_GAP = 1400
AXIS_GAP = 1000
# the NMOS cascodes this far apart put d1 and G 1.62 um off the axis, clear of the tail trunk on it
CASCODE_GAP = 2940
RING_MARGIN = TGO_TO_ACTIV
TIE_TO_WELL = 1500
WELL_SPACE = 2000


class AmpError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    device: str
    size: mos.Size
    x: int
    y: int

    def column(self, index):
        return self.x + mos.column_x(self.size, index) + CONT_SIZE // 2

    @property
    def columns(self):
        return range(self.size.fingers + 1)

    @property
    def top(self):
        return self.y + self.size.finger

    @property
    def width(self):
        return mos.activ(self.size)[2]

    def bar(self):
        x0, y0, x1, y1 = mos.gate_metal(self.size)
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)

    @property
    def bar_y(self):
        _, y0, _, y1 = self.bar()
        return (y0 + y1) // 2

    @property
    def bar_x(self):
        x0, _, x1, _ = self.bar()
        return _snap((x0 + x1) // 2)

    def outline(self):
        x0, y0, x1, y1 = mos.bbox_of(self.device, self.size)
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)


def _snap(value):
    return value // 5 * 5


def _bbox(boxes):
    boxes = list(boxes)
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def _grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


# sizes as amplifier() in power_keel.netlist.iref reads them

def _params(total_um, length_um, fingers):
    return {"w": f"{total_um:.4g}u", "l": f"{length_um:g}u", "ng": fingers}


def sizes(data):
    """Template parameters of every device kind of keel_amp, from the sizing."""
    amp, width = data["amplifier"], data["mirror"]["finger_w_um"]
    pair, sink, load, ncascode = amp["pair"], amp["sink"], amp["load"], amp["ncascode"]
    if sink.get("stack", 1) != 2:
        raise AmpError(f"amplifier.sink.stack = {sink.get('stack', 1)}: the layout draws the sinks as two in series")
    if load.get("stack", 1) != 1:
        raise AmpError(f"amplifier.load.stack = {load['stack']}: the layout draws each load as one device")
    found = {
        "MT": ("pmosHV", _params(amp["tail_fingers"] * width, data["mirror"]["l_um"], amp["tail_fingers"])),
        "MP": ("pmosHV", _params(pair["w_um"], pair["l_um"], pair["ng"])),
        "MN": ("nmosHV", _params(sink["fingers"] * sink["finger_w_um"], sink["l_um"], sink["fingers"])),
        "MNC": ("nmosHV", _params(ncascode["w_um"], ncascode["l_um"], 1)),
        "ML": ("pmosHV", _params(load["w_um"], load["l_um"], amp["load_fingers"])),
        "MLC": ("pmosHV", _params(amp["load_fingers"] * width, data["mirror"]["cascode_l_um"], amp["load_fingers"])),
    }
    for name, (device, params) in found.items():
        try:
            mos.size_of(device, params)
        except ValueError as error:
            raise AmpError(f"{name}: {error}") from None
    return found


# wiring helpers

def _place(design, device, params, name, x, y):
    instance = mos.TEMPLATES[device].generate(name=name, params=params)
    instance.xy = np.array([x, y])
    design.append(instance)
    return Placed(device, mos.size_of(device, params), x, y)


def _box(design, name, x, y, size):
    width, height = size
    design.append(rect(name, x - width // 2, y - height // 2, x + width // 2, y + height // 2))


def _via1(design, x, y, pad):
    _box(design, "Via1", x, y, (VIA_SIZE, VIA_SIZE))
    _box(design, "Metal1", x, y, pad)


def _via2(design, x, y):
    _box(design, "Via2", x, y, (VIA_SIZE, VIA_SIZE))


def _stack(design, x, y, pad):
    """Via1 and Via2 on one spot, with their Metal2 pad."""
    _via1(design, x, y, pad)
    _box(design, "Metal2", x, y, (PAD, PAD))
    _via2(design, x, y)


def _column_via(design, placed, index, y):
    """Via1 on a contact column, its Metal1 stretched to y when y lies off the active."""
    x = placed.column(index)
    half = COLUMN_PAD[1] // 2
    design.append(rect("Metal1", x - CONT_SIZE // 2, min(y - half, placed.y), x + CONT_SIZE // 2,
                       max(y + half, placed.y)))
    _via1(design, x, y, COLUMN_PAD)


def _line(design, xs, y, name="Metal2"):
    design.append(rect(name, min(xs) - LINE_END, y - LINE // 2, max(xs) + LINE_END, y + LINE // 2))


def _trunk(design, x, ys):
    design.append(rect("Metal3", x - LINE // 2, min(ys) - LINE_END, x + LINE // 2, max(ys) + LINE_END))


def _join_bars(design, left, right):
    """Metal1 across the gap between the gate bars of two devices side by side."""
    _, y0, x0, y1 = left.bar()
    design.append(rect("Metal1", x0, y0, right.bar()[0], y1))


def _fills(design, placed):
    """One ThickGateOx over the devices and one pSD over the PMOS actives."""
    oxide = _bbox(item.outline() for item in placed)
    design.append(rect("ThickGateOx", *oxide))
    pmos = [item for item in placed if item.device == "pmosHV"]
    if pmos:
        actives = _bbox((item.x, item.y, item.x + item.width, item.top) for item in pmos)
        design.append(rect("pSD", actives[0] - PSD_OVER_PACTIV, actives[1] - PSD_OVER_HV_GATE,
                           actives[2] + PSD_OVER_PACTIV, actives[3] + PSD_OVER_HV_GATE))


def _centred(inner):
    """inner widened to whole ring tiles about the axis, so that the ring is symmetric."""
    half = TIE_SIZE // 2
    reach = -(-max(-inner[0], inner[2]) // half) * half
    return (-reach, inner[1], reach, inner[3])


def _ring_sides(outer, right_metal):
    """x of the middle of the Metal1 on the left and the right side of a tile ring."""
    return outer[0] + TIE_SIZE // 2, (right_metal[0] + right_metal[1]) // 2


def _pin(design, metal, net, box):
    design.append(Pin(xy=np.array([box[:2], box[2:]]), layer=layer(f"{metal}.pin"), netname=net, name=net))


def _bar_port(design, net, x, y):
    """A port on a gate bar: Via1 and a Metal2 pad that carries the pin."""
    _via1(design, x, y, BAR_PAD)
    _box(design, "Metal2", x, y, (PAD, PAD))
    _pin(design, "Metal2", net, (x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2))


def _tall_lines(finger, count):
    """Heights of count Metal2 lines spread over a finger of the given width."""
    if finger // count < LINE + 2 * LINE_SPACE:
        raise AmpError(f"fingers of {finger} nm hold no {count} Metal2 lines")
    return [_snap(finger * (2 * index + 1) // (2 * count)) for index in range(count)]


# NMOS sinks and cascodes

def _nmos(design, kinds, base):
    sink = mos.size_of(*kinds["MN"])
    pitch = mos.finger_pitch(sink.length)
    shared_x = -(mos.column_x(sink, sink.fingers) + CONT_SIZE // 2)
    lower = [_place(design, *kinds["MN"], "XMN1_2", shared_x, base),
             _place(design, *kinds["MN"], "XMN2_2", shared_x + sink.fingers * pitch, base)]
    upper_y = lower[0].top + TALL_GAP
    width = mos.activ(sink)[2]
    upper = [_place(design, *kinds["MN"], "XMN1_1", -AXIS_GAP // 2 - width, upper_y),
             _place(design, *kinds["MN"], "XMN2_1", AXIS_GAP // 2, upper_y)]
    cascode = mos.size_of(*kinds["MNC"])
    cascode_y = upper[0].top + TALL_GAP
    cascodes = [_place(design, *kinds["MNC"], "XMNC1", -CASCODE_GAP // 2 - mos.activ(cascode)[2], cascode_y),
                _place(design, *kinds["MNC"], "XMNC2", CASCODE_GAP // 2, cascode_y)]
    placed = lower + upper + cascodes
    _fills(design, placed)
    inner = _grow(_bbox(item.outline() for item in placed), RING_MARGIN)
    outer, right_metal = rings.guard_ring(design, _centred(inner), prefix="VSS_TIE")
    sides = _ring_sides(outer, right_metal)

    # lower row: VSS and the inner node of each stack; upper row: the inner node and f1 or f2
    low, high = _tall_lines(sink.finger, 2)
    _line(design, sides, base + low)
    links = (upper[0].column(0), upper[1].column(sink.fingers))
    trunks = (cascodes[0].column(0), cascodes[1].column(1))
    for bottom, top, link, trunk in zip(lower, upper, links, trunks):
        for index in bottom.columns:
            _column_via(design, bottom, index, base + (high if index % 2 else low))
        for index in top.columns:
            _column_via(design, top, index, upper_y + (high if index % 2 else low))
        _line(design, [bottom.column(index) for index in bottom.columns if index % 2] + [link], base + high)
        _line(design, [top.column(index) for index in top.columns if index % 2 == 0], upper_y + low)
        _line(design, [top.column(index) for index in top.columns if index % 2] + [trunk], upper_y + high)
        design.append(rect("Metal2", link - LINE // 2, base + high, link + LINE // 2, upper_y + low))
    for side in sides:
        _via1(design, side, base + low, COLUMN_PAD)

    # VBN: the bars of both rows and a Metal1 riser on the axis
    _join_bars(design, *lower)
    _join_bars(design, *upper)
    design.append(rect("Metal1", -LINE // 2, lower[0].bar_y, LINE // 2, upper[0].bar_y))
    _join_bars(design, *cascodes)

    # cascode columns go straight up to their trunks
    middle = cascode_y + _snap(cascode.finger // 2)
    for item in cascodes:
        for index in item.columns:
            _stack(design, item.column(index), middle, COLUMN_PAD)

    # ports
    _bar_port(design, "VBN", lower[0].bar_x, lower[0].bar_y)
    _bar_port(design, "VCN", 0, cascodes[0].bar_y)
    _pin(design, "Metal2", "VSS", (sides[0] - LINE_END, base + low - LINE // 2, sides[0] + LINE_END,
                                   base + low + LINE // 2))

    return {"outer": outer, "stack_y": middle, "lines": {"f1": upper_y + high, "f2": upper_y + high},
            "trunks": {"f1": trunks[0], "f2": trunks[1], "d1": cascodes[0].column(1), "G": cascodes[1].column(0)}}


# input pair

def _runs(fingers):
    """(start, length, half) of each dummy and each run of one half's fingers along a row."""
    runs, start = [], 0
    for index in range(1, len(fingers) + 1):
        if index == len(fingers) or fingers[index] != fingers[start] or fingers[start] == "D":
            runs.append((start, index - start, fingers[start]))
            start = index
    return runs


def _pair(design, kinds, base, finger_plan):
    device, params = kinds["MP"]
    size = mos.size_of(device, params)
    pitch = mos.finger_pitch(size.length)
    gates = len(finger_plan[0])
    x0 = -(gates * pitch + 2 * mos.column_x(size, 0) + CONT_SIZE) // 2
    tail_y, *drain_lines = _tall_lines(size.finger, 3)

    placed, fingers, rows, stubs = [], [], [], []
    y = base
    for row, row_plan in enumerate(finger_plan):
        items = []
        for start, count, half in _runs(row_plan):
            run_params = dict(params, w=f"{size.finger * count / 1000:g}u", ng=count)
            item = _place(design, device, run_params, f"XP{row}_{start}", x0 + start * pitch, y)
            items.append((item, half))
            fingers += [(half, item.x + mos.gate_x(item.size, index) + size.length / 2, y + size.finger / 2)
                        for index in range(count)]
        placed += [item for item, _ in items]
        rows.append((y, items))
        y += size.finger + PAIR_ROW_GAP

    # The halves trade their drain lines and their gate lines from row to row, so that each gate line
    # couples as much to its own drain as to the other half's.
    def order(row):
        return dict(zip(plans.PAIR_HALVES[::-1] if row % 2 else plans.PAIR_HALVES, (0, 1)))

    inner_boxes = [item.outline() for item in placed]
    for row, (y, items) in enumerate(rows):
        gate_y, step = items[0][0].bar_y, order(row)
        for item, half in items:
            for index in item.columns:
                drain = half != "D" and index % 2
                _column_via(design, item, index, y + (drain_lines[step[half]] if drain else tail_y))
            if half != "D" and not step[half]:
                _via1(design, item.bar_x, gate_y, BAR_PAD)
            elif half != "D":
                top = gate_y + GATE_LINE_STEP
                stub = (item.bar_x - STUB // 2, gate_y, item.bar_x + STUB // 2, top + STUB // 2)
                design.append(rect("Metal1", *stub))
                _via1(design, item.bar_x, top, (STUB, STUB))
                stubs.append(stub)
            else:
                _tie_dummy(design, item, outward=item is items[0][0])
    inner = _grow(_bbox(inner_boxes + stubs), RING_MARGIN)
    _fills(design, placed)
    outer, right_metal = rings.well_ring(design, _centred(inner), prefix="TAIL_TIE")
    sides = _ring_sides(outer, right_metal)

    span = (x0, x0 + gates * pitch + 2 * mos.column_x(size, 0) + CONT_SIZE)
    lines = {"tail": [], "f1": [], "f2": [], "INP": [], "INN": []}
    for row, (y, items) in enumerate(rows):
        gate_y, step = items[0][0].bar_y, order(row)
        _line(design, sides, y + tail_y)
        for side in sides:
            _via1(design, side, y + tail_y, COLUMN_PAD)
        for half, (gate, drain) in HALF_NETS.items():
            for net, line_y in ((drain, y + drain_lines[step[half]]), (gate, gate_y + step[half] * GATE_LINE_STEP)):
                _line(design, span, line_y)
                lines[net].append(line_y)
        lines["tail"].append(y + tail_y)

    # labels of the pair's drains and tail, which the layout check groups the fingers by
    for net in ("tail", "f1", "f2"):
        design.append(Text(xy=np.array([span[0], lines[net][0]]), layer=layer("Metal2.text"), text=net))
    well = _grow(outer, NWELL_OVER_TIE)
    return {"outer": well, "lines": lines, "fingers": fingers, "span": span}


def _tie_dummy(design, item, outward):
    """Metal1 from a dummy's gate bar to its outer contact column, which is on the tail."""
    index = 0 if outward else item.size.fingers
    x = item.column(index)
    x0, y0, x1, y1 = item.bar()
    design.append(rect("Metal1", x - CONT_SIZE // 2, item.top - CONT_SIZE, x + CONT_SIZE // 2, y1))
    design.append(rect("Metal1", min(x - CONT_SIZE // 2, x0), y0, max(x + CONT_SIZE // 2, x1), y1))


# tail copy, loads and their cascodes

def _vdd(design, kinds, base, trunks):
    cascode = mos.size_of(*kinds["MLC"])
    cascode_width = mos.activ(cascode)[2]
    cascodes = [_place(design, *kinds["MLC"], "XMLC1", -AXIS_GAP // 2 - cascode_width, base),
                _place(design, *kinds["MLC"], "XMLC2", AXIS_GAP // 2, base)]
    load = mos.size_of(*kinds["ML"])
    load_y = cascodes[0].top + NARROW_GAP
    shared_x = -(mos.column_x(load, load.fingers) + CONT_SIZE // 2)
    loads = [_place(design, *kinds["ML"], "XML1", shared_x, load_y),
             _place(design, *kinds["ML"], "XML2", shared_x + load.fingers * mos.finger_pitch(load.length), load_y)]
    tail = mos.size_of(*kinds["MT"])
    tail_y = loads[0].top + NARROW_GAP
    copy = _place(design, *kinds["MT"], "XMT", -mos.activ(tail)[2] // 2, tail_y)

    placed = cascodes + loads + [copy]
    upper, lower = NARROW_LINES
    reach = lower - COLUMN_PAD[1] // 2
    extents = [item.outline() for item in placed] + [(item.x, item.y + reach, item.x + item.width, item.y)
                                                     for item in placed]
    _fills(design, placed)
    inner = _grow(_bbox(extents), RING_MARGIN)
    outer, right_metal = rings.well_ring(design, _centred(inner), prefix="VDD_TIE")
    sides = _ring_sides(outer, right_metal)

    # cascodes: l1 or l2 on the even columns, d1 or G on the odd ones, VCP on the bars
    links = (cascodes[0].column(0), cascodes[1].column(cascode.fingers))
    for item, trunk in zip(cascodes, (trunks["d1"], trunks["G"])):
        for index in item.columns:
            _column_via(design, item, index, base + (lower if index % 2 else upper))
        _line(design, [item.column(index) for index in item.columns if index % 2 == 0], base + upper)
        _line(design, [item.column(index) for index in item.columns if index % 2] + [trunk], base + lower)
    for link in links:
        design.append(rect("Metal2", link - LINE // 2, base + upper, link + LINE // 2, load_y + lower))
    _join_bars(design, *cascodes)
    _bar_port(design, "VCP", cascodes[0].bar_x, cascodes[0].bar_y)

    # loads: VDD on the even columns, l1 or l2 on the odd ones, d1 on the bars
    for item, link in zip(loads, links):
        for index in item.columns:
            _column_via(design, item, index, load_y + (lower if index % 2 else upper))
        _line(design, [item.column(index) for index in item.columns if index % 2] + [link], load_y + lower)
    _line(design, sides, load_y + upper)
    _join_bars(design, *loads)

    # tail copy: VDD on the even columns, tail on the odd ones, G on the bar
    for index in copy.columns:
        _column_via(design, copy, index, tail_y + (upper if index % 2 else lower))
    _line(design, [copy.column(index) for index in copy.columns if index % 2], tail_y + upper)
    _line(design, sides, tail_y + lower)
    for side in sides:
        for y in (load_y + upper, tail_y + lower):
            _via1(design, side, y, COLUMN_PAD)
    _pin(design, "Metal2", "VDD", (sides[0] - LINE_END, tail_y + lower - LINE // 2, sides[0] + LINE_END,
                                   tail_y + lower + LINE // 2))

    return {"outer": _grow(outer, NWELL_OVER_TIE), "lines": {"d1": base + lower, "G": base + lower,
                                                             "tail": tail_y + upper},
            "bars": {"d1": loads[0].bar_y, "G": copy.bar_y}}


# the cell

def build(data):
    kinds = sizes(data)
    device, params = kinds["MP"]
    size = mos.size_of(device, params)
    finger_plan = plans.pair_plan(size.fingers, PAIR_ROWS)

    # each region is drawn once in a scratch design to learn how far it reaches below its first row
    def depth(region, *args):
        return region(Design(name="scratch", libname=templates.LIBNAME), kinds, 0, *args)["outer"][1]

    design = Design(name=CELL, libname=templates.LIBNAME)
    nmos = _nmos(design, kinds, 0)
    pair_base = nmos["outer"][3] + TIE_TO_WELL - depth(_pair, finger_plan)
    pair = _pair(design, kinds, pair_base, finger_plan)
    trunk_x = nmos["trunks"]
    vdd_base = pair["outer"][3] + WELL_SPACE - depth(_vdd, trunk_x)
    vdd = _vdd(design, kinds, vdd_base, trunk_x)

    # trunks
    lines = pair["lines"]
    for net in ("f1", "f2"):
        for y in [nmos["lines"][net]] + lines[net]:
            _via2(design, trunk_x[net], y)
        _trunk(design, trunk_x[net], [nmos["lines"][net], nmos["stack_y"]] + lines[net])
    for net in ("d1", "G"):
        _via2(design, trunk_x[net], vdd["lines"][net])
        _stack(design, trunk_x[net], vdd["bars"][net], BAR_PAD)
        _trunk(design, trunk_x[net], [nmos["stack_y"], vdd["bars"][net]])
    tail = lines["tail"] + [vdd["lines"]["tail"]]
    for y in tail:
        _via2(design, 0, y)
    _trunk(design, 0, tail)
    quarter = _snap((pair["span"][1] - pair["span"][0]) // 4)
    for net, x in (("INP", -quarter), ("INN", quarter)):
        for y in lines[net]:
            _via2(design, x, y)
        _trunk(design, x, lines[net])
        _pin(design, "Metal3", net, (x - LINE // 2, min(lines[net]), x + LINE // 2, max(lines[net])))
    x = trunk_x["G"]
    _pin(design, "Metal3", "G", (x - LINE // 2, vdd["lines"]["G"], x + LINE // 2, vdd["bars"]["G"]))

    design.params = {"plan": finger_plan, "fingers": pair["fingers"]}
    return design


def write(data, path):
    design = build(data)
    write_design(design, path, CELL)
    return design
