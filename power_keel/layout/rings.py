"""Guard rings of ptap1 tiles and n-well rings of ntap1 tiles."""

import math

import numpy as np

from . import templates
from .tech import NWELL_OVER_TIE
from .templates import TIE_CONT_INSET, TIE_SIZE


def _tile_ring(design, inner, template, prefix):
    """Tiles of template around the box inner, joined by a closed Metal1 loop.

    Returns the ring's outer box and the x span of the Metal1 of its right side.
    """
    x0, y0, x1, y1 = inner
    count_x = math.ceil((x1 - x0) / TIE_SIZE)
    count_y = math.ceil((y1 - y0) / TIE_SIZE)
    left, bottom = x0 - TIE_SIZE, y0 - TIE_SIZE
    right, top = x0 + count_x * TIE_SIZE, y0 + count_y * TIE_SIZE
    spots = [(left + i * TIE_SIZE, bottom) for i in range(count_x + 2)]
    spots += [(left + i * TIE_SIZE, top) for i in range(count_x + 2)]
    spots += [(left, bottom + j * TIE_SIZE) for j in range(1, count_y + 1)]
    spots += [(right, bottom + j * TIE_SIZE) for j in range(1, count_y + 1)]
    for index, (x, y) in enumerate(spots):
        tile = template.generate(name=f"{prefix}{index}")
        tile.xy = np.array([x, y])
        design.append(tile)

    inset, far = TIE_CONT_INSET, TIE_SIZE - TIE_CONT_INSET
    for shape in templates.frame("Metal1", (left + inset, bottom + inset, right + far, top + far),
                                 (left + far, bottom + far, right + inset, top + inset)):
        design.append(shape)
    return (left, bottom, right + TIE_SIZE, top + TIE_SIZE), (right + inset, right + far)


def guard_ring(design, inner, prefix="TAP"):
    """ptap1 tiles around the box inner, joined by a closed Metal1 loop.

    prefix names the tiles, so that a design can hold more than one ring.
    Returns the ring's outer box and the x span of the Metal1 of its right side.
    """
    return _tile_ring(design, inner, templates.ptap1, prefix)


def well_ring(design, inner, prefix="NTAP"):
    """ntap1 tiles around the box inner in one NWell that also fills the inside, for a PMOS group.

    The ties are not thick-oxide ties, so inner must keep TGO.b (0.27 um) from
    every ThickGateOx of the group. prefix and the return are those of guard_ring.
    """
    outer, right_metal = _tile_ring(design, inner, templates.ntap1, prefix)
    left, bottom, right, top = outer
    design.append(templates.rect("NWell", left - NWELL_OVER_TIE, bottom - NWELL_OVER_TIE,
                                 right + NWELL_OVER_TIE, top + NWELL_OVER_TIE))
    return outer, right_metal
