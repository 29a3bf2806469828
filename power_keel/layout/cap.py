"""cap_cmim: the MIM capacitor between Metal5 and TopMetal1, and its taps down to Metal4."""

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import UserDefinedTemplate

from .templates import _virtual, layer, length_nm, rect

# Vmim array and plate enclosures of the kit (Mim.c, Mim.d, TV1.a, TV1.d)
VMIM_SIZE = 420
VMIM_SPACE = 840
VMIM_INSET = 360
BOTTOM_OVER_MIM = 600
TOP_OVER_VMIM = 420
GRID = 5

# taps: TopVia1 (TV1.a, TV1.b, TV1.c) and Via4 (V4.a, V4.b)
TOPVIA_SIZE = 420
TOPVIA_SPACE = 420
TOPVIA_ENCLOSURE = 100
TOPMETAL_OVER_TOPVIA = 420
VIA4_SIZE = 190
VIA4_SPACE = 290
VIA4_ENCLOSURE = 100


def vmim_columns(width):
    """Count and first offset of the Vmim cuts across one side, as the kit's PCell places them."""
    pitch = VMIM_SIZE + VMIM_SPACE
    count = (width - 2 * VMIM_INSET + VMIM_SPACE + 1) // pitch
    used = count * pitch - VMIM_SPACE + 2 * VMIM_INSET
    offset = ((width - used) // 2) // GRID * GRID
    return count, offset + VMIM_INSET


def plates(w, l):
    """MIM, Metal5 and TopMetal1 boxes and the Vmim cuts of a cap of w by l nm, MIM at the origin."""
    columns, x_first = vmim_columns(w)
    rows, y_first = vmim_columns(l)
    pitch = VMIM_SIZE + VMIM_SPACE
    cuts = [(x_first + i * pitch, y_first + j * pitch) for j in range(rows) for i in range(columns)]
    top = (x_first - TOP_OVER_VMIM, y_first - TOP_OVER_VMIM,
           x_first + (columns - 1) * pitch + VMIM_SIZE + TOP_OVER_VMIM,
           y_first + (rows - 1) * pitch + VMIM_SIZE + TOP_OVER_VMIM)
    return {
        "MIM": (0, 0, w, l),
        "Metal5": (-BOTTOM_OVER_MIM, -BOTTOM_OVER_MIM, w + BOTTOM_OVER_MIM, l + BOTTOM_OVER_MIM),
        "TopMetal1": top,
        "Vmim": cuts,
    }


def _size(params):
    w = length_nm("w", params.get("w"))
    l = length_nm("l", params.get("l"))
    for name, value in (("w", w), ("l", l)):
        if value != int(value) or int(value) % GRID:
            raise ValueError(f"cap_cmim {name} = {params.get(name)} is off the 5 nm grid")
    return int(w), int(l)


def _shapes(params):
    w, l = _size(params)
    drawn = plates(w, l)
    shapes = [rect(name, *drawn[name]) for name in ("MIM", "Metal5", "TopMetal1")]
    shapes += [rect("Vmim", x, y, x + VMIM_SIZE, y + VMIM_SIZE) for x, y in drawn["Vmim"]]
    return shapes


def _pins(params):
    drawn = plates(*_size(params))
    top, bottom = drawn["TopMetal1"], drawn["Metal5"]
    return {
        "PLUS": Pin(xy=np.array([top[:2], top[2:]]), layer=layer("TopMetal1.pin"), netname="PLUS"),
        "MINUS": Pin(xy=np.array([bottom[:2], bottom[2:]]), layer=layer("Metal5.pin"), netname="MINUS"),
    }


def _bbox(params):
    box = plates(*_size(params))["Metal5"]
    return np.array([box[:2], box[2:]])


def _generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    params = dict(params or {})
    box = plates(*_size(params))["Metal5"]
    return _virtual("cap_cmim", _shapes(params), {}, (box[2] - box[0], box[3] - box[1]),
                    name=name, transform=transform, params=params)


cap_cmim = UserDefinedTemplate(bbox_func=_bbox, pins_func=_pins, generate_func=_generate, name="cap_cmim")


def cut_array(x0, y0, x1, y1, size, space):
    """Cuts of one size filling the box, centred in it."""
    pitch = size + space
    columns = max(1, (x1 - x0 + space) // pitch)
    rows = max(1, (y1 - y0 + space) // pitch)
    left = x0 + ((x1 - x0 - (columns * pitch - space)) // 2) // GRID * GRID
    bottom = y0 + ((y1 - y0 - (rows * pitch - space)) // 2) // GRID * GRID
    return [(left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
            for j in range(rows) for i in range(columns)]
