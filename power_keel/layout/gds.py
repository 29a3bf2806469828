"""GDS output of a laygo2 design through klayout.db."""

# laygo2's own exporter (laygo2.interface.gds) writes database units as
# micrometres, drops paths and texts, ignores instance transforms and puts pin
# labels on layer 0, so the GDS is written here from laygo2's database instead.

import klayout.db as kdb
from laygo2.object.physical import Text

from ..output import write_whole
from .tech import DBU_UM, LAYERS

TRANSFORMS = {
    "R0": kdb.Trans.R0,
    "R90": kdb.Trans.R90,
    "R180": kdb.Trans.R180,
    "R270": kdb.Trans.R270,
    "MX": kdb.Trans.M0,
    "MY": kdb.Trans.M90,
}


def _layer_name(pair):
    base, purpose = pair[0], pair[1]
    return base if purpose == "drawing" else f"{base}.{purpose}"


class GdsWriter:
    def __init__(self):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU_UM
        self._layers = {}
        self._cells = {}

    def layer(self, name):
        if name not in LAYERS:
            raise KeyError(f"layer {name} is not in the SG13G2 map")
        if name not in self._layers:
            number, datatype = LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def _box(self, cell, name, xy):
        (x0, y0), (x1, y1) = xy
        cell.shapes(self.layer(name)).insert(kdb.Box(int(min(x0, x1)), int(min(y0, y1)),
                                                     int(max(x0, x1)), int(max(y0, y1))))

    def _virtual_cell(self, vinst):
        key = (vinst.cellname, repr(sorted((k, v) for k, v in vinst.params.items() if k != "polygons")))
        if key in self._cells:
            return self._cells[key]
        name = vinst.cellname if not any(k[0] == vinst.cellname for k in self._cells) \
            else f"{vinst.cellname}_{len(self._cells)}"
        cell = self.layout.create_cell(name)
        for element in vinst.native_elements.values():
            if isinstance(element, Text):
                x, y = (int(v) for v in element.xy)
                cell.shapes(self.layer(_layer_name(element.layer))).insert(kdb.Text(element.text, kdb.Trans(x, y)))
            else:
                self._box(cell, _layer_name(element.layer), element.xy)
        for layer_name, points in vinst.params.get("polygons", []):
            cell.shapes(self.layer(layer_name)).insert(
                kdb.Polygon([kdb.Point(int(x), int(y)) for x, y in points]))
        self._cells[key] = cell
        return cell

    def add_design(self, design, cellname=None):
        top = self.layout.create_cell(cellname or design.name)
        for element in design.rects.values():
            self._box(top, _layer_name(element.layer), element.xy)
        for vinst in design.virtual_instances.values():
            cell = self._virtual_cell(vinst)
            rotation = TRANSFORMS[vinst.transform]
            x, y = (int(v) for v in vinst.xy)
            top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(rotation, x, y)))
        for pin in design.pins.values():
            base = pin.layer[0]
            self._box(top, f"{base}.pin", pin.xy)
            (x0, y0), (x1, y1) = pin.xy
            label = kdb.Text(pin.netname, kdb.Trans(int((x0 + x1) // 2), int((y0 + y1) // 2)))
            top.shapes(self.layer(f"{base}.text")).insert(label)
        for text in design.texts.values():
            x, y = (int(v) for v in text.xy)
            top.shapes(self.layer(_layer_name(text.layer))).insert(kdb.Text(text.text, kdb.Trans(x, y)))
        return top

    def write(self, path):
        write_whole(path, lambda name: self.layout.write(str(name)))


def render(design, cellname=None):
    writer = GdsWriter()
    writer.add_design(design, cellname)
    return writer


def write_design(design, path, cellname=None):
    writer = render(design, cellname)
    writer.write(path)
    return writer
