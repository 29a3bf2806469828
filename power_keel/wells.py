"""N-wells of a cell off the supply, with the net of each well's n+ tie, its area and its perimeter, read from the GDS."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import stab
from .layout import check

SUPPLY = "VDD"
NEEDED = ("Activ", "Cont", "Metal1")
PMOS = {"sg13_hv_pmos", "sg13_lv_pmos"}

# The kit's NWell to p-substrate junction (diodes.lib, in every section of
# cornerDIO.lib alike), with ports NWell and bn. Of its four diodes only these
# two carry capacitance: bottom and sidewall, and a fixed corner term.
KIT_DIODE = "ddnwpsub"
CAPACITIVE = ("doutcaparea", "doutcapcorner")


class WellError(RuntimeError):
    """A well that can't be read: no file, no tie, no contact on the tie or a tie on no labelled net."""


@dataclass(frozen=True)
class Well:
    cell: str
    net: str
    area_um2: float
    perimeter_um: float
    box_um: tuple

    def where(self):
        x0, y0, x1, y1 = self.box_um
        return f"({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) um"


def _layers(layout, top, path):
    found = {}
    for name in check.NEEDED + check.OPTIONAL + check.METALS + check.TEXTS:
        number, datatype = check.LAYERS[name]
        index = layout.find_layer(number, datatype)
        if index is not None and not top.begin_shapes_rec(index).at_end():
            found[name] = index
    if "NWell" in found:
        missing = [name for name in NEEDED if name not in found]
        if missing:
            raise WellError(f"{path}: cell {top.name} has n-wells but no shapes on {', '.join(missing)}")
    return found


def _tie_net(shapes, well, taps, where):
    tie = taps & well
    if tie.is_empty():
        raise WellError(f"{where}: no n+ tie in the well")
    contacts = shapes.contacts().interacting(tie)
    nets = {shapes.net_at(contact.bbox().center()) for contact in contacts.each()}
    nets.discard(None)
    if not nets:
        raise WellError(f"{where}: no contact from its n+ tie to Metal1")
    unlabelled = sorted(net for net in nets if net.startswith("$"))
    if unlabelled:
        raise WellError(f"{where}: its n+ tie is on a net without a label")
    if len(nets) != 1:
        raise WellError(f"{where}: its n+ tie is on {len(nets)} nets ({', '.join(sorted(nets))})")
    net = nets.pop()
    # a net that carries two labels comes back as their names joined by a comma
    if "," in net:
        raise WellError(f"{where}: its n+ tie carries the labels {net}")
    return net


def read(path, cellname=None):
    """Every n-well of the cell, merged, with the net of its tie, in the order of their lower left corners."""
    try:
        layout, top = check._open(path, cellname)
    except check.LayoutCheckError as error:
        raise WellError(str(error)) from None
    layers = _layers(layout, top, path)
    if "NWell" not in layers:
        return []
    shapes = check.Shapes(layout, top, layers)
    taps = check.n_tap(shapes)
    dbu = layout.dbu

    wells = []
    for polygon in shapes["NWell"].each():
        box = polygon.bbox()
        box_um = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        where = f"{path}: n-well at ({box_um[0]:.3f}, {box_um[1]:.3f}) to ({box_um[2]:.3f}, {box_um[3]:.3f}) um"
        net = _tie_net(shapes, check.kdb.Region(polygon), taps, where)
        wells.append(Well(top.name, net, polygon.area() * dbu * dbu, polygon.perimeter() * dbu, box_um))
    return sorted(wells, key=lambda well: (well.box_um[1], well.box_um[0]))


def off_supply(path, supply=SUPPLY, cellname=None):
    """The wells of the cell whose tie is not on supply."""
    return [well for well in read(path, cellname) if well.net.upper() != supply.upper()]


def format_wells(path, wells, supply=SUPPLY):
    lines = [f"n-wells of {path} off {supply}: {len(wells)}"]
    if wells:
        lines.append(f"{'cell':<14}{'net':<10}{'area um2':>12}{'perimeter um':>14}   where")
        lines += [f"{well.cell:<14}{well.net:<10}{well.area_um2:>12.3f}{well.perimeter_um:>14.3f}   {well.where()}"
                  for well in wells]
    return "\n".join(lines)


# the junctions in a copy of the netlist

@dataclass(frozen=True)
class Junction:
    """The NWell diode of a well, written into the subcircuit host on its node there.

    In a hierarchical netlist host is the well's cell and paths are the instances of
    it in top; in a flat extracted netlist host is top, node the extraction's name of
    the net (x1.n becomes x1_n) and paths holds one empty path.
    """
    well: Well
    name: str
    paths: tuple
    host: str = ""
    node: str = ""

    def line(self, substrate):
        return (f"{self.name} {self.node or self.well.net} {substrate} {KIT_DIODE} ab={self.well.area_um2:.7g}p "
                f"pb={self.well.perimeter_um:.7g}u")


def _nets(subckt):
    return {node.lower() for item in subckt.body for node in item.nodes} | {port.lower() for port in subckt.ports}


def _parse(text):
    """Subcircuits by lower-case name, their bodies read into elements."""
    try:
        subckts, _ = stab.read(text)
        return {name: stab.Subckt(subckt.name, subckt.ports, [stab.element(line) for line in subckt.body])
                for name, subckt in subckts.items()}
    except stab.LoopError as error:
        raise WellError(f"netlist: {error}") from None


def check_bulks(subckts, wells, supply=SUPPLY):
    """Every PMOS bulk off supply must sit in a well found on its net in the layout of its cell."""
    found = {(well.cell.lower(), well.net.lower()) for well in wells}
    for name, subckt in sorted(subckts.items()):
        bulks = {item.nodes[3] for item in subckt.body
                 if item.model.lower() in PMOS and len(item.nodes) == 4 and item.nodes[3].upper() != supply.upper()}
        for bulk in sorted(bulks):
            if (name, bulk.lower()) not in found:
                raise WellError(f"{subckt.name} has PMOS bulks on {bulk}, and no layout given has a well "
                                f"of {subckt.name} on {bulk}")


def _flat_junctions(subckts, wells, top, supply, schematic):
    """The junctions of a flat extracted top, the instance of each well's cell taken from the schematic."""
    if schematic is None:
        raise WellError(f"{top} is flat, and no schematic names the instances of its cells")
    named = _parse(schematic)
    if top.lower() not in named:
        raise WellError(f"the schematic has no subcircuit {top}")
    body = subckts[top.lower()]
    nets = _nets(body)
    made, count, placed = [], {}, set()
    for well in wells:
        instances = [item.name for item in named[top.lower()].body
                     if item.kind == "X" and item.model.lower() == well.cell.lower()]
        if len(instances) != 1:
            raise WellError(f"the schematic's {top} holds {len(instances)} instances of {well.cell}, not one")
        node = stab.extracted_name(f"{instances[0]}.{well.net}")
        if node not in nets:
            raise WellError(f"the flat {top} has no net {node}, the net {well.net} of {well.cell} that ties its "
                            f"well at {well.where()}")
        key = (well.cell.lower(), well.net.lower())
        count[key] = count.get(key, 0) + 1
        made.append(Junction(well, f"XNWELL{count[key]}_{instances[0]}_{well.net}", ("",), body.name, node))
        placed.add(node)
    bulks = {item.nodes[3].lower() for item in body.body
             if item.model.lower() in PMOS and len(item.nodes) == 4 and item.nodes[3].upper() != supply.upper()}
    for bulk in sorted(bulks - placed):
        raise WellError(f"the flat {top} has PMOS bulks on {bulk}, and no layout given has a well on it")
    return made


def junctions(text, wells, top=stab.TOP, supply=SUPPLY, schematic=None):
    """The junction of each well, named, with the paths of its cell's instances in top.

    A flat extracted netlist holds no instance of the cells; there the text of the
    hierarchical netlist, schematic, gives the instance of each well's cell.
    """
    subckts = _parse(text)
    if top.lower() not in subckts:
        raise WellError(f"netlist has no subcircuit {top}")
    if not stab.holds_cells(stab.read(text)[0], top):
        return _flat_junctions(subckts, wells, top, supply, schematic)
    check_bulks(subckts, wells, supply)
    made, count = [], {}
    for well in wells:
        cell = well.cell.lower()
        if cell not in subckts:
            raise WellError(f"netlist has no subcircuit {well.cell}, whose well on {well.net} the layout holds")
        if well.net.lower() not in _nets(subckts[cell]):
            raise WellError(f"{well.cell} has no net {well.net}, which ties its well at {well.where()}")
        paths = tuple(item.name.lower() for item in subckts[top.lower()].body
                      if item.kind == "X" and item.model.lower() == cell)
        if not paths:
            raise WellError(f"{top} holds no instance of {well.cell}")
        key = (cell, well.net.lower())
        count[key] = count.get(key, 0) + 1
        made.append(Junction(well, f"XNWELL{count[key]}_{well.net}", paths, well.cell))
    return made


def with_junctions(text, made, substrate="0"):
    """text with each junction put in its host subcircuit, between substrate and the well's net."""
    lines = text.splitlines()
    for junction in made:
        host = junction.host or junction.well.cell
        start = re.compile(rf"^\s*\.subckt\s+{re.escape(host)}\s", re.IGNORECASE)
        head = next((index for index, line in enumerate(lines) if start.match(line)), None)
        end = next((index for index in range(head + 1, len(lines)) if lines[index].strip().lower().startswith(".ends")),
                   None) if head is not None else None
        if end is None:
            raise WellError(f"netlist has no whole subcircuit {host}")
        lines.insert(end, junction.line(substrate))
    return "\n".join(lines) + "\n"


def write_copy(netlist, layouts, copy, schematic=None):
    """netlist with the junction of every well off the supply in layouts, written to copy; the junctions.

    schematic is the text of the hierarchical netlist, which a flat extracted netlist needs.
    """
    found = [well for path in layouts for well in off_supply(path)]
    text = Path(netlist).read_text()
    made = junctions(text, found, schematic=schematic)
    copy = Path(copy)
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(with_junctions(text, made))
    return made


def probes(made, instance="xdut"):
    """Control lines that print the reverse voltage and the capacitance of each junction at the operating point.

    Returns the lines and, for each junction and instance path, the names of the voltage and the capacitance.
    """
    lines, names = [], []
    for number, junction in enumerate(made):
        for path in junction.paths:
            where = f"{instance}.{path}" if path else instance
            tag = path or "top"
            volts, farads = f"nwell{number}_{tag}_v", f"nwell{number}_{tag}_c"
            parts = " + ".join(f"@d.{where}.{junction.name.lower()}.{part}[cd]" for part in CAPACITIVE)
            # the diode's own voltage, since v() of a node reads the AC solution after an ac analysis
            reverse = f"-@d.{where}.{junction.name.lower()}.{CAPACITIVE[0]}[vd]"
            lines += [f"let {volts} = {reverse}", f"print {volts}", f"let {farads} = {parts}", f"print {farads}"]
            names.append((junction, path, volts, farads))
    return lines, names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m power_keel.wells",
                                     description="n-wells not on the supply, with their areas and perimeters")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--supply", default=SUPPLY, help="net of the wells to leave out")
    parser.add_argument("--cell", help="cell to read, if a file has more than one top cell")
    args = parser.parse_args(argv)
    try:
        reports = [format_wells(path, off_supply(path, args.supply, args.cell), args.supply) for path in args.gds]
    except WellError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 1
    print("\n".join(reports))
    return 0


if __name__ == "__main__":
    sys.exit(main())
