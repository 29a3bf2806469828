"""keel_iref: the subcells placed from their outlines and pins, the gate-line capacitor and the top-level wiring."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from ..output import write_whole
from . import cap as cap_template
from .tech import DBU_UM, LAYERS

CELL = "keel_iref"
PORTS = ("VDD", "VSS", "OUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4")
SUBCELLS = ("keel_core", "keel_mirror", "keel_amp", "keel_bias", "keel_trim", "keel_startup")
PROBED = ("A", "B", "QB", "G", "PULLG", "sf")
BITS = 5

# wiring, in nm
WIRE = 300
PAD = 400
CUT = 190
STRAP = 3000
MARGIN = 5000
GAP = 3000
SPACE = 210
# every top-level shape keeps this far from the subcells' shapes of its layer, except where it joins its net
CLEARANCE = 300
# Metal5 of VDD around the capacitor's bottom plate, so that the top plate's fringe ends on VDD and not on
# the substrate: with the PCell's 0.6 um of plate alone, 6 pF added 8.9 fF from G to VSS
APRON = 8000
# under the plate the VSS strap along the macro's edge leaves room for less
BOTTOM_APRON = 2500

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}
LAYER_OF_GDS = {pair: name for name, pair in LAYERS.items()}


class MacroError(ValueError):
    pass


def _um(nm):
    return nm * DBU_UM


@dataclass
class Placed:
    name: str
    trans: kdb.Trans
    box: kdb.Box
    labels: dict = field(default_factory=dict)


def _snap(value):
    return int(round(value / 5.0)) * 5


# The subcells come in as GDS cells, which laygo2's database can only copy
# flat, so the top cell, its references and its wiring are drawn with
# klayout.db, and every wire is checked against the subcells' own metal.
class Macro:
    def __init__(self, folder):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self.top = self.layout.create_cell(CELL)
        self.folder = Path(folder)
        self.sources = {}
        self.placed = {}
        self.shapes = []        # (layer, box, net) drawn in the top cell
        self.joins = []         # (layer, box) of subcell shapes that a top-level shape may touch
        self.spots = {}         # (cell, text, layer): where a subcell's label sits, placed

    # subcells

    def load(self, name):
        path = self.folder / f"{name}.gds"
        if not path.is_file():
            raise MacroError(f"{path} is missing; build {name} first")
        source = kdb.Layout()
        try:
            source.read(str(path))
        except RuntimeError as error:
            raise MacroError(f"{path} is not a readable layout ({str(error).splitlines()[0]})") from None
        tops = [cell for cell in source.top_cells()]
        if len(tops) != 1 or tops[0].name != name:
            raise MacroError(f"{path} must hold one top cell {name}, not {[cell.name for cell in tops]}")
        if abs(source.dbu - DBU_UM) > 1e-9:
            raise MacroError(f"{path} has a database unit of {source.dbu} um")
        cell = self.layout.create_cell(name)
        cell.copy_tree(tops[0])
        # children are renamed after their cell, so that no two files share a name
        for index in list(cell.each_child_cell()):
            self._rename(index, name)
        self.sources[name] = cell
        return cell

    def _rename(self, index, owner):
        child = self.layout.cell(index)
        if not child.name.startswith(f"{owner}__"):
            child.name = f"{owner}__{child.name.replace('$', '_')}"
        for grandchild in list(child.each_child_cell()):
            self._rename(grandchild, owner)

    def size(self, name):
        box = self.sources[name].bbox()
        return box.width(), box.height()

    def transform(self, name, left, bottom, mirrored=False):
        """The placement that puts the outline of cell name at (left, bottom)."""
        box = self.sources[name].bbox()
        if mirrored:
            return kdb.Trans(kdb.Trans.M90, _snap(left + box.right), _snap(bottom - box.bottom))
        return kdb.Trans(kdb.Trans.R0, _snap(left - box.left), _snap(bottom - box.bottom))

    def labels(self, name, trans=kdb.Trans()):
        """For each label text of a cell, the (layer, box) of the metal it sits on, placed by trans."""
        cell = self.sources[name]
        found = {}
        for layer_name in ("Metal2", "Metal3", "Metal4"):
            number, _ = LAYERS[layer_name]
            index = self.layout.find_layer(number, 25)
            if index is None:
                continue
            region = self._region(cell, layer_name)
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                point = shape.text.trans.disp
                spot = kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
                hits = [polygon for polygon in region.each() if polygon.bbox().overlaps(spot)]
                if not hits:
                    raise MacroError(f"{name}: label {shape.text_string} on {layer_name} lies on no metal")
                found.setdefault(shape.text_string, []).append((layer_name, hits[0].bbox().transformed(trans)))
                self.spots[(name, shape.text_string, layer_name)] = trans * point.to_p()
        return found

    def local(self, name, net, layer_name=None):
        found = [box for layer, box in self.labels(name).get(net, []) if layer_name in (None, layer)]
        if not found:
            raise MacroError(f"{name} has no label {net}")
        return found[0]

    def place(self, name, trans):
        cell = self.sources[name]
        self.top.insert(kdb.CellInstArray(cell.cell_index(), trans))
        placed = Placed(name, trans, cell.bbox().transformed(trans), self.labels(name, trans))
        self.placed[name] = placed
        return placed

    def _region(self, cell, layer_name):
        number, datatype = LAYERS[layer_name]
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    def track_end(self, cell, box, layer_name="Metal3"):
        """The tip of a placed cell's line at its right end, where a wire may run on; pads nearby are left out."""
        placed = self.placed[cell]
        region = self._region(self.sources[cell], layer_name).transformed(placed.trans)
        end = region & kdb.Region(kdb.Box(box.right - 50, box.bottom, box.right, box.top))
        return end.bbox()

    def pin(self, cell, net, layer_name=None):
        """The metal under a label of a placed cell, as (layer, box) in the macro."""
        found = [item for item in self.placed[cell].labels.get(net, []) if layer_name in (None, item[0])]
        if not found:
            raise MacroError(f"{cell} has no label {net}" + (f" on {layer_name}" if layer_name else ""))
        layer_name, box = found[0]
        self.joins.append((layer_name, box))
        return layer_name, box

    # drawing

    def rect(self, layer_name, x0, y0, x1, y1, net):
        box = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        number, datatype = LAYERS[layer_name]
        self.top.shapes(self.layout.layer(number, datatype)).insert(box)
        self.shapes.append((layer_name, box, net))
        return box

    def wire(self, layer_name, points, net, width=WIRE):
        """Straight segments between (x, y) points, each widened to width and run on past its ends by half of it."""
        half = width // 2
        points = [(_snap(x), _snap(y)) for x, y in points]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise MacroError(f"{net}: segment {x0, y0} to {x1, y1} is not straight")
            self.rect(layer_name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half,
                      net)

    def via(self, lower, upper, x, y, net, bare=()):
        """Cuts from lower to upper metal at (x, y) with a pad on every metal but those in bare."""
        x, y = _snap(x), _snap(y)
        start, stop = METALS.index(lower), METALS.index(upper)
        if start >= stop:
            raise MacroError(f"{net}: no via from {lower} up to {upper}")
        half, cut = PAD // 2, CUT // 2
        for level in range(start, stop):
            name = CUTS[(METALS[level], METALS[level + 1])]
            self.rect(name, x - cut, y - cut, x + cut, y + cut, net)
        for level in range(start, stop + 1):
            if METALS[level] not in bare:
                self.rect(METALS[level], x - half, y - half, x + half, y + half, net)
        return x, y

    def text(self, layer_name, text, x, y):
        number, _ = LAYERS[layer_name]
        self.top.shapes(self.layout.layer(number, 25)).insert(kdb.Text(text, kdb.Trans(_snap(x), _snap(y))))

    def port(self, layer_name, net, box):
        number, _ = LAYERS[layer_name]
        self.top.shapes(self.layout.layer(number, 2)).insert(box)
        centre = box.center()
        self.top.shapes(self.layout.layer(number, 25)).insert(kdb.Text(net, kdb.Trans(centre.x, centre.y)))

    def free(self, layer_name, box, net):
        """Whether a shape of net at box keeps clear of the subcells' shapes and of other nets drawn so far."""
        grown = kdb.Region(box.enlarged(CLEARANCE, CLEARANCE))
        for name, placed in self.placed.items():
            if not placed.box.overlaps(grown.bbox()):
                continue
            region = self._region(self.sources[name], layer_name).transformed(placed.trans)
            if not (region & grown).is_empty():
                return False
        spaced = box.enlarged(SPACE, SPACE)
        return not any(layer == layer_name and other != net and spaced.overlaps(shape)
                       for layer, shape, other in self.shapes)

    def clear(self, layer_name, points, net, pads=(), width=WIRE):
        """Whether a wire through points, with via pads at pads, would be free on layer_name."""
        half = width // 2
        boxes = [kdb.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
                 for (x0, y0), (x1, y1) in zip(points, points[1:])]
        boxes += [kdb.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2) for x, y in pads]
        return all(self.free(layer_name, box, net) for box in boxes)

    # guard

    def clashes(self):
        """Top-level shapes that come within CLEARANCE of a subcell's shape of their layer, other than a pin they join."""
        found = []
        for layer_name in ("Metal2", "Metal3", "Metal4"):
            cells = kdb.Region()
            for name, placed in self.placed.items():
                cells += self._region(self.sources[name], layer_name).transformed(placed.trans)
            cells.merge()
            joined = kdb.Region([box for name, box in self.joins if name == layer_name])
            near = cells.interacting(joined)
            free = cells - near
            for shape_layer, box, net in self.shapes:
                if shape_layer != layer_name:
                    continue
                hit = free & kdb.Region(box.enlarged(CLEARANCE, CLEARANCE))
                if not hit.is_empty():
                    found.append(f"{net} on {layer_name} at {_box_um(box)} meets a subcell shape at "
                                 f"{_box_um(hit.bbox())}")
        return found

    def shorts(self):
        """Top-level shapes of different nets that touch or come closer than the metal space."""
        found = []
        by_layer = {}
        for layer_name, box, net in self.shapes:
            if layer_name in METALS:
                by_layer.setdefault(layer_name, []).append((box, net))
        for layer_name, items in by_layer.items():
            for index, (box, net) in enumerate(items):
                grown = box.enlarged(SPACE - 1, SPACE - 1)
                for other, other_net in items[index + 1:]:
                    if other_net != net and grown.overlaps(other):
                        found.append(f"{net} and {other_net} on {layer_name} at {_box_um(box)} and {_box_um(other)}")
        return found

    def write(self, path):
        write_whole(path, lambda name: self.layout.write(str(name)))


def _box_um(box):
    return f"({_um(box.left):.3f}, {_um(box.bottom):.3f}; {_um(box.right):.3f}, {_um(box.top):.3f})"


def _middle(box):
    centre = box.center()
    return centre.x, centre.y


def has_capacitor(data):
    part = data.get("decoupling")
    return bool(part) and part.get("kind") == "cap_cmim" and part.get("w_um", 0) > 0 and part.get("l_um", 0) > 0


def build(data, folder="build/gds"):
    macro = Macro(folder)
    for name in SUBCELLS:
        macro.load(name)
    plan = floorplan(macro, data)
    route(macro, plan, data)
    problems = macro.clashes() + macro.shorts()
    if problems:
        raise MacroError("keel_iref wiring:\n  " + "\n  ".join(problems))
    macro.plan = plan
    return macro


# floorplan

def _centre_y(box):
    return (box.bottom + box.top) // 2


def _centre_x(box):
    return (box.left + box.right) // 2


def floorplan(macro, data):
    plan = {}
    base = STRAP + GAP

    # core at the bottom left, the mirror on it
    core = macro.place("keel_core", macro.transform("keel_core", MARGIN, base))
    mirror = macro.place("keel_mirror", macro.transform("keel_mirror", MARGIN, core.box.top + GAP))
    core_metal3 = macro._region(macro.sources["keel_core"], "Metal3").bbox().transformed(core.trans)

    # bias on the start-up, right of the core and under the amplifier and the capacitor
    amp_left = core.box.right + GAP
    stack_left = amp_left + 4500
    startup = macro.place("keel_startup", macro.transform("keel_startup", stack_left, base))
    bias = macro.place("keel_bias", macro.transform("keel_bias", stack_left, startup.box.top + GAP))

    # A and B leave the core's straps on Metal3 just above its own Metal3 and
    # meet the input pair level, so the amplifier's height follows the core,
    # unless the bias cell and the start-up need the room under it
    inn = macro.local("keel_amp", "INN", "Metal3")
    amp_box = macro.sources["keel_amp"].bbox()
    rows = core_metal3.top + 1500
    rows = max(rows, bias.box.top + GAP + (_centre_y(inn) - amp_box.bottom))
    plan["row_b"] = rows - 500
    plan["row_a"] = rows + 500
    amp_bottom = rows - (_centre_y(inn) - amp_box.bottom)
    amp = macro.place("keel_amp", macro.transform("keel_amp", amp_left, amp_bottom))

    # trim drawn mirrored, its T4 input just right of the core's straps and its
    # OUT line above the mirror's OUT, so that OUT only rises from the mirror
    trim_box = macro.sources["keel_trim"].bbox()
    t4 = macro.local("keel_trim", "T4", "Metal2")
    trim_left = core.box.right + 1500 - (trim_box.right - _centre_x(t4))
    mirror_out = mirror.labels["OUT"][0][1]
    trim_bottom = max(_centre_y(mirror_out) + 1000, amp.box.top + GAP)
    trim = macro.place("keel_trim", macro.transform("keel_trim", trim_left, trim_bottom, mirrored=True))

    if bias.box.top + GAP > amp.box.bottom:
        raise MacroError(f"keel_bias and keel_startup ({_um(bias.box.top - base):.1f} um) do not fit under "
                         f"keel_amp ({_um(amp.box.bottom - base):.1f} um)")

    if has_capacitor(data):
        part = data["decoupling"]
        w, l = _snap(part["w_um"] * 1000), _snap(part["l_um"] * 1000)
        left = amp_left + 5000 + cap_template.BOTTOM_OVER_MIM
        bottom = STRAP // 2 + cap_template.BOTTOM_OVER_MIM + BOTTOM_APRON
        plan["cap"] = (left, bottom, w, l)
        margin = cap_template.BOTTOM_OVER_MIM + APRON
        plan["cap_outline"] = kdb.Box(left - margin, bottom - cap_template.BOTTOM_OVER_MIM - BOTTOM_APRON,
                                      left + w + margin, bottom + l + margin)
        for name in ("keel_core", "keel_mirror", "keel_trim"):
            if plan["cap_outline"].overlaps(macro.placed[name].box):
                raise MacroError(f"the capacitor of {w * DBU_UM:g} um by {l * DBU_UM:g} um would cover {name}")

    right = max(placed.box.right for placed in macro.placed.values())
    if "cap_outline" in plan:
        right = max(right, plan["cap_outline"].right)
    top = max(placed.box.top for placed in macro.placed.values())
    plan["outline"] = kdb.Box(0, 0, right + MARGIN, top + MARGIN)
    return plan


# wiring

def _capacitor(macro, plan, strap, gate_x):
    """The cap_cmim plates, its Metal5 tab on the VDD strap and its top plate taken through a Metal5 island to Metal4."""
    left, bottom, w, l = plan["cap"]
    drawn = cap_template.plates(w, l)
    for name, net in (("MIM", "G"), ("Metal5", "VDD"), ("TopMetal1", "G")):
        x0, y0, x1, y1 = drawn[name]
        macro.rect(name, x0 + left, y0 + bottom, x1 + left, y1 + bottom, net)
    for x0, y0 in drawn["Vmim"]:
        macro.rect("Vmim", x0 + left, y0 + bottom, x0 + left + cap_template.VMIM_SIZE,
                   y0 + bottom + cap_template.VMIM_SIZE, "G")

    # bottom plate: a Metal5 tab over the VDD strap on the left
    plate = kdb.Box(*drawn["Metal5"]).moved(kdb.Vector(left, bottom))
    macro.rect("Metal5", strap.left, plate.bottom, plate.left + 100, plate.top, "VDD")
    inner = strap & kdb.Box(strap.left, plate.bottom, strap.right, plate.top)
    for box in cap_template.cut_array(inner.left + 200, inner.bottom + 200, inner.right - 200, inner.top - 200,
                                      cap_template.VIA4_SIZE, cap_template.VIA4_SPACE):
        macro.rect("Via4", *box, "VDD")

    # top plate: a TopMetal1 tab up over the plate's edge to a Metal5 island
    top_plate = kdb.Box(*drawn["TopMetal1"]).moved(kdb.Vector(left, bottom))
    island = kdb.Box(gate_x - 1500, plate.top + 1500, gate_x + 1500, plate.top + 4500)

    # the apron, with a notch for the island
    outer = kdb.Box(plate.left - APRON, plate.bottom - BOTTOM_APRON, plate.right + APRON, plate.top + APRON)
    notch = island.enlarged(1000, 1000)
    for x0, y0, x1, y1 in ((outer.left, outer.bottom, plate.left, outer.top),
                           (plate.right, outer.bottom, outer.right, outer.top),
                           (plate.left, outer.bottom, plate.right, plate.bottom),
                           (plate.left, plate.top, notch.left, outer.top),
                           (notch.right, plate.top, plate.right, outer.top)):
        macro.rect("Metal5", x0, y0, x1, y1, "VDD")
    macro.rect("Metal5", island.left, island.bottom, island.right, island.top, "G")
    macro.rect("TopMetal1", island.left, top_plate.top - 1000, island.right, island.top, "G")
    inset = cap_template.TOPMETAL_OVER_TOPVIA
    for box in cap_template.cut_array(island.left + inset, island.bottom + inset, island.right - inset,
                                      island.top - inset, cap_template.TOPVIA_SIZE, cap_template.TOPVIA_SPACE):
        macro.rect("TopVia1", *box, "G")
    landing = kdb.Box(gate_x - 500, island.bottom, gate_x + 1500, island.top)
    macro.rect("Metal4", landing.left, landing.bottom, landing.right, landing.top, "G")
    for box in cap_template.cut_array(landing.left + 100, landing.bottom + 100, landing.right - 100,
                                      landing.top - 100, cap_template.VIA4_SIZE, cap_template.VIA4_SPACE):
        macro.rect("Via4", *box, "G")
    return island


def route(macro, plan, data):
    core, mirror, amp = (macro.placed[name] for name in ("keel_core", "keel_mirror", "keel_amp"))
    bias, trim, startup = (macro.placed[name] for name in ("keel_bias", "keel_trim", "keel_startup"))
    outline = plan["outline"]
    pin = macro.pin

    # VSS: a strap along the bottom edge, the core's strap, and drops from every other cell
    _, core_vss = pin("keel_core", "VSS", "Metal4")
    strap_vss = macro.rect("Metal4", core_vss.left, 0, outline.right, STRAP, "VSS")
    macro.rect("Metal4", core_vss.left, STRAP - 100, core_vss.right, core_vss.bottom + 100, "VSS")
    for cell in ("keel_startup", "keel_bias"):
        _, box = pin(cell, "VSS", "Metal2")
        x, y = macro.via("Metal2", "Metal4", *_middle(box), "VSS")
        macro.wire("Metal4", [(x, y), (x, STRAP // 2)], "VSS")

    _, trim_vss = pin("keel_trim", "VSS", "Metal2")
    _, amp_vss = pin("keel_amp", "VSS", "Metal2")
    x, y = macro.via("Metal2", "Metal3", *_middle(trim_vss), "VSS")
    vss_x = _snap(trim.box.right + 2500)
    macro.wire("Metal3", [(x, y), (vss_x, y)], "VSS")
    macro.via("Metal3", "Metal4", vss_x, y, "VSS")
    macro.via("Metal2", "Metal4", vss_x, _centre_y(amp_vss), "VSS", bare=("Metal2",))
    macro.wire("Metal4", [(vss_x, y), (vss_x, STRAP // 2)], "VSS")

    # VDD: a spine from the trim cell's VDD through the amplifier's VDD bar to
    # the top edge, the mirror's ring on Metal3, and a strap on the left of the
    # cells under the capacitor, which carries the bottom plate
    _, trim_vdd = pin("keel_trim", "VDD", "Metal2")
    _, amp_vdd = pin("keel_amp", "VDD", "Metal2")
    spine_x = _snap(_centre_x(trim_vdd))
    low = amp.box.bottom - 1500
    spine = macro.rect("Metal4", spine_x - 1000, low - 200, spine_x + 1000, outline.top, "VDD")
    macro.via("Metal2", "Metal3", *_middle(trim_vdd), "VDD", bare=("Metal4",))
    macro.via("Metal3", "Metal4", *_middle(trim_vdd), "VDD", bare=("Metal4",))
    for dx in (-500, 500):
        macro.via("Metal2", "Metal4", spine_x + dx, _centre_y(amp_vdd), "VDD", bare=("Metal2", "Metal4"))

    strap_left = amp.box.left + 500
    _, startup_vdd = pin("keel_startup", "VDD", "Metal2")
    _, bias_vdd = pin("keel_bias", "VDD", "Metal2")
    strap_bottom = min(_centre_y(startup_vdd), _centre_y(bias_vdd)) - 1500
    if "cap" in plan:
        strap_bottom = min(strap_bottom, plan["cap_outline"].bottom)
    strap_vdd = macro.rect("Metal4", strap_left, max(strap_bottom, STRAP + 500), strap_left + STRAP, low + 700,
                           "VDD")
    strap_x = _centre_x(strap_vdd)
    macro.via("Metal3", "Metal4", spine_x, low, "VDD", bare=("Metal4",))
    macro.wire("Metal3", [(spine_x, low), (strap_x, low)], "VDD")
    macro.via("Metal3", "Metal4", strap_x, low, "VDD", bare=("Metal4",))
    for box in (startup_vdd, bias_vdd):
        x, y = macro.via("Metal2", "Metal3", *_middle(box), "VDD")
        macro.wire("Metal3", [(x, y), (strap_x, y)], "VDD")
        macro.via("Metal3", "Metal4", strap_x, y, "VDD", bare=("Metal4",))

    # A and B: the core's straps up to the mirror's tracks, and side by side on
    # Metal3 into the input pair; A steps over INP and G on Metal4 to INN
    tracks = {net: pin("keel_mirror", net, "Metal3")[1] for net in ("A", "B", *(f"T{bit}" for bit in range(BITS)))}
    for net in ("A", "B"):
        _, strap = pin("keel_core", net, "Metal4")
        x = _centre_x(strap)
        track = macro.track_end("keel_mirror", tracks[net])
        row = plan[f"row_{net.lower()}"]
        macro.rect("Metal4", strap.left, strap.top - 100, strap.right, max(track.top, row + PAD // 2) + 100, net)
        macro.rect("Metal3", track.right - 100, track.bottom, x + 200, track.top, net)
        macro.via("Metal3", "Metal4", x, _centre_y(track), net, bare=("Metal3", "Metal4"))
        macro.via("Metal3", "Metal4", x, row, net, bare=("Metal4",))
    _, inp = pin("keel_amp", "INP", "Metal3")
    _, inn = pin("keel_amp", "INN", "Metal3")
    _, core_b = pin("keel_core", "B", "Metal4")
    _, core_a = pin("keel_core", "A", "Metal4")
    macro.wire("Metal3", [(_centre_x(core_b), plan["row_b"]), (_centre_x(inp), plan["row_b"])], "B")
    hop = _snap(inp.left - 2000)
    macro.wire("Metal3", [(_centre_x(core_a), plan["row_a"]), (hop, plan["row_a"])], "A")
    macro.via("Metal3", "Metal4", hop, plan["row_a"], "A")
    macro.wire("Metal4", [(hop, plan["row_a"]), (_centre_x(inn), plan["row_a"])], "A")
    macro.via("Metal3", "Metal4", _centre_x(inn), plan["row_a"], "A", bare=("Metal3",))

    # T0 to T4: the mirror's tracks on to Metal4 risers under the trim cell's inputs
    for bit in range(BITS):
        net = f"T{bit}"
        _, bar = pin("keel_trim", net, "Metal2")
        track = macro.track_end("keel_mirror", tracks[net])
        x, y = _snap(_centre_x(bar)), _snap(bar.bottom + 300)
        macro.rect("Metal3", track.right - 100, track.bottom, x + 200, track.top, net)
        macro.via("Metal3", "Metal4", x, _centre_y(track), net, bare=("Metal3",))
        macro.wire("Metal4", [(x, _centre_y(track)), (x, y)], net)
        macro.via("Metal2", "Metal4", x, y, net)

    # G: the mirror's strap, the amplifier's line, and below the amplifier the
    # bias, the start-up and the capacitor
    _, mirror_g = pin("keel_mirror", "G", "Metal4")
    _, amp_g = pin("keel_amp", "G", "Metal3")
    _, amp_vcp = pin("keel_amp", "VCP", "Metal2")
    macro.joins += [("Metal3", box) for box in _under(macro, mirror, "Metal3", mirror_g)]
    gx, gy = macro.via("Metal3", "Metal4", mirror_g.right - 1000, _centre_y(mirror_g), "G", bare=("Metal4",))
    jog = _snap(mirror.box.right + 1000)
    # the highest row along the amplifier's G line that the amplifier's other Metal3 leaves free
    reach = amp_g.left - CLEARANCE - WIRE
    row_g = _first(range(_snap(amp_g.top - WIRE // 2), amp_g.bottom + WIRE, -10),
                   lambda y: macro.clear("Metal3", [(jog, gy), (jog, y), (reach, y)], "G"),
                   "G: no free Metal3 row from the mirror into the amplifier's G line")
    macro.wire("Metal3", [(gx, gy), (jog, gy), (jog, row_g), (_centre_x(amp_g), row_g)], "G")
    plan["g_label"] = (jog, row_g)

    # G runs down from the amplifier's G line to the bias cell's and from there to the
    # start-up's, on short Metal4 risers and no long row, because each um of G beside
    # a net that does not follow VDD costs supply rejection at 1 MHz
    gate_x = _snap(_centre_x(amp_g))
    _, startup_g = pin("keel_startup", "G", "Metal3")
    _, bias_g = pin("keel_bias", "G", "Metal2")
    bias_y = _snap(_centre_y(bias_g))
    amp_y = _snap(amp_g.bottom + 850)
    inset = PAD // 2

    # bias to amplifier: straight up where the bias cell's G line lies under the amplifier's
    if not bias_g.left + inset <= gate_x <= bias_g.right - inset:
        raise MacroError(f"G: the amplifier's G line at {_um(gate_x):.2f} um is off the bias cell's G line")
    if not macro.clear("Metal4", [(gate_x, bias_y), (gate_x, amp_y)], "G", pads=[(gate_x, bias_y), (gate_x, amp_y)]):
        raise MacroError(f"G: no free Metal4 from the bias cell's G line up to the amplifier's at {_um(gate_x):.2f} um")
    macro.via("Metal2", "Metal4", gate_x, bias_y, "G")
    macro.via("Metal3", "Metal4", gate_x, amp_y, "G", bare=("Metal3",))

    # start-up to bias: the first place where the two G lines overlap and Metal4 runs free
    low, high = max(startup_g.left, bias_g.left) + inset, min(startup_g.right, bias_g.right) - inset
    start_y = _snap(_centre_y(startup_g))
    start_x = _first(range(_snap(low), high, 10),
                     lambda x: macro.clear("Metal4", [(x, start_y), (x, bias_y)], "G",
                                           pads=[(x, start_y), (x, bias_y)]),
                     f"G: no free Metal4 from the start-up's G line at {_box_um(startup_g)} to the bias cell's")
    macro.via("Metal3", "Metal4", start_x, start_y, "G", bare=("Metal3",))
    macro.via("Metal2", "Metal4", start_x, bias_y, "G")
    macro.wire("Metal4", [(start_x, start_y), (start_x, bias_y)], "G")

    bottom, top = bias_y, amp_y
    if "cap" in plan:
        island = _capacitor(macro, plan, strap_vdd, gate_x)
        bottom, top = min(bottom, island.bottom), max(top, island.top - WIRE)
    macro.wire("Metal4", [(gate_x, bottom), (gate_x, top)], "G")

    # VBN and VCN straight up from the bias cell's tracks into the amplifier
    for net in ("VBN", "VCN"):
        _, track = pin("keel_bias", net, "Metal3")
        _, target = pin("keel_amp", net, "Metal2")
        x = _snap(_centre_x(target))
        if not track.left + 200 <= x <= track.right - 200:
            raise MacroError(f"{net}: the amplifier's input at {_um(x):.2f} um is off the bias cell's track")
        macro.via("Metal3", "Metal4", x, _centre_y(track), net, bare=("Metal3",))
        macro.via("Metal2", "Metal4", x, _centre_y(target), net)
        macro.wire("Metal4", [(x, _centre_y(track)), (x, _centre_y(target))], net)

    # VCP: a Metal3 line under OUT's level from the mirror's strap to the
    # amplifier and on to a riser from the bias cell
    _, mirror_vcp = pin("keel_mirror", "VCP", "Metal4")
    _, bias_vcp = pin("keel_bias", "VCP", "Metal3")
    mirror_out_box = pin("keel_mirror", "OUT", "Metal2")[1]
    vx, vy = _snap(mirror_vcp.right - 1200), _snap(_centre_y(mirror_vcp))
    riser = _snap(bias.box.right + 2800)
    ax, ay = _middle(amp_vcp)
    # the lowest free row above the amplifier's VCP, which keeps VCP far from OUT; where the
    # mirror's buses block the way down from its strap, VCP first leaves the mirror on Metal4
    def row_from(x, y, layer_name):
        return next((_snap(row) for row in range(_snap(ay), max(y, ay) + 30000, 10)
                     if macro.clear(layer_name, [(x, y), (x, _snap(row))], "VCP", pads=[(x, _snap(row))])
                     and macro.clear("Metal3", [(x, _snap(row)), (riser, _snap(row))], "VCP",
                                     pads=[(ax, _snap(row)), (riser, _snap(row))])), None)

    row_vcp = row_from(vx, vy, "Metal3")
    if row_vcp is not None:
        macro.via("Metal3", "Metal4", vx, vy, "VCP", bare=("Metal4",))
        macro.wire("Metal3", [(vx, vy), (vx, row_vcp), (riser, row_vcp)], "VCP")
    else:
        jog = _snap(mirror.box.right + 1000)
        start = _snap(mirror_vcp.right - WIRE)
        if not macro.clear("Metal4", [(_snap(mirror_vcp.right + CLEARANCE + WIRE), vy), (jog, vy)], "VCP"):
            raise MacroError("VCP: no free Metal4 from the mirror's strap out of the mirror")
        row_vcp = row_from(jog, vy, "Metal4")
        if row_vcp is None:
            raise MacroError("VCP: no free Metal3 row from the mirror to the bias cell's riser")
        macro.wire("Metal4", [(start, vy), (jog, vy), (jog, row_vcp)], "VCP")
        macro.via("Metal3", "Metal4", jog, row_vcp, "VCP")
        macro.wire("Metal3", [(jog, row_vcp), (riser, row_vcp)], "VCP")
    ax, ay = macro.via("Metal2", "Metal4", ax, ay, "VCP", bare=("Metal2",))
    macro.wire("Metal4", [(ax, ay), (ax, row_vcp)], "VCP")
    macro.via("Metal3", "Metal4", ax, row_vcp, "VCP")
    bias_end = macro.track_end("keel_bias", bias_vcp)
    macro.rect("Metal3", bias_end.right - 100, bias_end.bottom, riser + 200, bias_end.top, "VCP")
    macro.via("Metal3", "Metal4", riser, _centre_y(bias_end), "VCP", bare=("Metal3",))
    macro.wire("Metal4", [(riser, _centre_y(bias_end)), (riser, row_vcp)], "VCP")
    macro.via("Metal3", "Metal4", riser, row_vcp, "VCP")

    # the mirror's ring to the spine, on a row that the lines above leave free
    ring_x, ring_y = _mirror_ring_tap(macro, mirror, spine_x)
    macro.via("Metal1", "Metal3", ring_x, ring_y, "VDD", bare=("Metal1",))
    macro.wire("Metal3", [(ring_x, ring_y), (spine_x, ring_y)], "VDD")
    macro.via("Metal3", "Metal4", spine_x, ring_y, "VDD", bare=("Metal4",))

    # OUT: from the mirror's edge up a Metal4 line of its own to the top edge,
    # with the trim cell's OUT joined on the way
    _, trim_out = pin("keel_trim", "OUT", "Metal4")
    out_x = _snap((mirror.box.right + trim.box.left) // 2)
    out_y = _centre_y(mirror_out_box)
    macro.wire("Metal2", [(mirror_out_box.right - 100, out_y), (out_x, out_y)], "OUT")
    macro.via("Metal2", "Metal4", out_x, out_y, "OUT")
    macro.wire("Metal4", [(out_x, out_y), (out_x, outline.top - 150)], "OUT")
    macro.wire("Metal4", [(out_x, _centre_y(trim_out)), (trim_out.left + 300, _centre_y(trim_out))], "OUT")

    # TRIM0 to TRIM4 straight up to the top edge
    pins = {"OUT": out_x}
    for bit in range(BITS):
        net = f"TRIM{bit}"
        _, bar = pin("keel_trim", net, "Metal2")
        x, y = macro.via("Metal2", "Metal4", _centre_x(bar), bar.top - 300, net)
        macro.wire("Metal4", [(x, y), (x, outline.top - 150)], net)
        pins[net] = x

    # pins on the edges and the probed nets again in the top cell
    for net, x in pins.items():
        macro.port("Metal4", net, kdb.Box(x - 150, outline.top - 1000, x + 150, outline.top))
    macro.port("Metal4", "VDD", kdb.Box(spine.left, outline.top - 1000, spine.right, outline.top))
    macro.port("Metal4", "VSS", kdb.Box(strap_vss.right - 3000, 0, strap_vss.right, STRAP))
    # each probe goes where the subcell's own label sits, which is on its metal
    probes = {"A": ("keel_core", "Metal4"), "B": ("keel_core", "Metal4"), "QB": ("keel_core", "Metal4"),
              "PULLG": ("keel_startup", "Metal3"), "sf": ("keel_mirror", "Metal3")}
    for net, (cell, layer_name) in probes.items():
        spot = macro.spots[(cell, net, layer_name)]
        macro.text(layer_name, net, spot.x, spot.y)
    macro.text("Metal3", "G", *plan["g_label"])
    macro.rect("prBoundary", outline.left, outline.bottom, outline.right, outline.top, "")


def _first(candidates, fits, failure):
    for value in candidates:
        if fits(_snap(value)):
            return _snap(value)
    raise MacroError(failure)


def _under(macro, placed, layer_name, box):
    """Boxes of a placed cell's shapes on layer_name that overlap box."""
    region = macro._region(macro.sources[placed.name], layer_name).transformed(placed.trans)
    return [polygon.bbox() for polygon in region.each() if polygon.bbox().overlaps(box)]


def _mirror_ring_tap(macro, mirror, spine_x):
    """A point on the right side of the mirror's n+ ring (VDD) from which a Metal3 row runs free to spine_x."""
    metal1 = macro._region(macro.sources["keel_mirror"], "Metal1").transformed(mirror.trans)
    _, vdd = macro.pin("keel_mirror", "VDD", "Metal2")
    rings = [polygon for polygon in metal1.each() if polygon.bbox().overlaps(vdd)]
    if not rings:
        raise MacroError("keel_mirror: no Metal1 ring under its VDD pin")
    ring = rings[0].bbox()
    x = _snap(ring.right - 180)
    middle = _centre_y(ring)
    for step in range(0, ring.height() // 2, 10):
        for y in (middle + step, middle - step):
            y = _snap(y)
            spot = kdb.Region(kdb.Box(x - 150, y - 150, x + 150, y + 150))
            if not (spot - metal1).is_empty():
                continue
            pad = kdb.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
            row = kdb.Box(x - WIRE // 2, y - WIRE // 2, spine_x + WIRE // 2, y + WIRE // 2)
            if macro.free("Metal2", pad, "VDD") and macro.free("Metal3", row + pad, "VDD"):
                return x, y
    raise MacroError("keel_mirror: no free Metal3 row from its ring to the VDD spine")


def write(data, path, folder="build/gds"):
    macro = build(data, folder)
    macro.write(path)
    return macro
