"""Small n-well layouts for the well script and the psrr bench; as a script, it writes the sf case."""

import sys

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Text

from power_keel.layout import rings, templates
from power_keel.layout.gds import write_design
from power_keel.layout.tech import NWELL_OVER_TIE
from power_keel.layout.templates import TIE_SIZE, layer, rect

# inner boxes of the sf case in nm: 7 by 6 tiles inside the ring, 9 by 8 with it
SF_CASE = [((0, 0, 20 * TIE_SIZE, 6 * TIE_SIZE), "VDD"),
           ((24 * TIE_SIZE, 0, 31 * TIE_SIZE, 6 * TIE_SIZE), "sf")]


def _label(design, net, x, y):
    design.append(Text(xy=np.array([x, y]), layer=layer("Metal1.text"), text=net))


def _tile(design, name, x, y, net):
    tile = templates.ntap1.generate(name=name)
    tile.xy = np.array([x, y])
    design.append(tile)
    if net is not None:
        _label(design, net, x + TIE_SIZE // 2, y + TIE_SIZE // 2)


def draw(path, wells, cell="case"):
    """wells: (inner box in nm, net), each in an n+ ring of ntap1 tiles in an NWell of its own.

    A net of None leaves the ring without a label. Returns the drawn NWell boxes in nm.
    """
    design = Design(name=cell, libname=templates.LIBNAME)
    boxes = []
    for index, (inner, net) in enumerate(wells):
        outer, _ = rings.well_ring(design, inner, prefix=f"W{index}_")
        if net is not None:
            _label(design, net, outer[0] + TIE_SIZE // 2, outer[1] + TIE_SIZE // 2)
        boxes.append((outer[0] - NWELL_OVER_TIE, outer[1] - NWELL_OVER_TIE, outer[2] + NWELL_OVER_TIE,
                      outer[3] + NWELL_OVER_TIE))
    write_design(design, path, cell)
    return boxes


def draw_shape(path, pieces, ties, cell="case"):
    """NWell drawn as the boxes pieces (nm), which may touch to make one well, and ties: (x, y, net) of ntap1 tiles."""
    design = Design(name=cell, libname=templates.LIBNAME)
    for box in pieces:
        design.append(rect("NWell", *box))
    for index, (x, y, net) in enumerate(ties):
        _tile(design, f"T{index}", x, y, net)
    write_design(design, path, cell)
    return path


def draw_sf_case(path):
    return draw(path, SF_CASE, cell="keel_mirror")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: wells.py GDS")
    draw_sf_case(sys.argv[1])
    print(f"wrote {sys.argv[1]}")
