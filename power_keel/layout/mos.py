"""laygo2 templates of the thick-oxide MOS devices sg13_hv_pmos (pmosHV) and sg13_hv_nmos (nmosHV)."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid
from laygo2.object.physical import Pin, Text
from laygo2.object.template import UserDefinedTemplate

from .tech import (ACTIV_OVER_CONT, CONT_SIZE, CONT_SPACE, CONT_TO_GATE, HV_NMOS_MIN_L, HV_PMOS_MIN_L,
                   MANUFACTURING_GRID, METAL1_ENDCAP, METAL1_MIN_AREA, NWELL_OVER_HV_PACTIV,
                   POLY_ENDCAP, POLY_OVER_CONT, PSD_OVER_HV_GATE, PSD_OVER_PACTIV, TGO_OVER_ACTIV,
                   TGO_OVER_GATE)
from .templates import _virtual, cut_row, layer, length_nm, outline, rect

DEVICES = ("pmosHV", "nmosHV")
MIN_LENGTH = {"pmosHV": HV_PMOS_MIN_L, "nmosHV": HV_NMOS_MIN_L}
MIN_FINGER = CONT_SIZE + 2 * ACTIV_OVER_CONT

# texts on HeatTrans as the kit PCells write them, 'pmos' for pmosHV
HEAT_LABEL = {"pmosHV": "pmos", "nmosHV": "nmosHV"}

# A device of ng fingers has ng + 1 contact columns, source first, and the
# columns between fingers are shared. The origin is the lower left corner of
# Activ, as in the kit PCell. The gates join in a poly strap above Activ that
# carries the gate contacts and the Metal1 bar of G.
STRAP_BOTTOM = POLY_ENDCAP
GATE_CONT_BOTTOM = STRAP_BOTTOM + POLY_OVER_CONT
STRAP_TOP = GATE_CONT_BOTTOM + CONT_SIZE + POLY_OVER_CONT

# shortest column Metal1 that meets M1.d, on the 5 nm grid
LEAST_COLUMN_METAL = -(-METAL1_MIN_AREA // (CONT_SIZE * MANUFACTURING_GRID)) * MANUFACTURING_GRID


@dataclass(frozen=True)
class Size:
    finger: int
    length: int
    fingers: int


def _grid_nm(name, value):
    nm = length_nm(name, value)
    if nm != int(nm) or int(nm) % MANUFACTURING_GRID:
        raise ValueError(f"{name} = {value!r} is off the {MANUFACTURING_GRID} nm grid")
    return int(nm)


def size_of(device, params):
    """The finger width, length and finger count of w, l and ng as the PCell takes them."""
    params = dict(params or {})
    unknown = set(params) - {"w", "l", "ng"}
    if unknown:
        raise ValueError(f"{device} has no parameters {sorted(unknown)}")
    missing = {"w", "l"} - set(params)
    if missing:
        raise ValueError(f"{device} needs {sorted(missing)}")

    ng = params.get("ng", 1)
    if isinstance(ng, str) and ng.strip().isdigit():
        ng = int(ng)
    if not isinstance(ng, int) or isinstance(ng, bool) or ng < 1:
        raise ValueError(f"{device}: ng = {params.get('ng')!r} is not a finger count of 1 or more")

    # The PCell rounds an off-grid finger down without a word, which leaves
    # the layout's W short of the schematic's, so we refuse it instead.
    total = length_nm("w", params["w"])
    finger = total / ng
    if finger != int(finger) or int(finger) % MANUFACTURING_GRID:
        below = int(finger) // MANUFACTURING_GRID * MANUFACTURING_GRID
        raise ValueError(f"{device}: w = {params['w']} over ng = {ng} gives fingers of {finger:g} nm, off the "
                         f"{MANUFACTURING_GRID} nm grid; w = {below * ng / 1000:g}u or "
                         f"{(below + MANUFACTURING_GRID) * ng / 1000:g}u would fit")
    length = _grid_nm("l", params["l"])
    if finger < MIN_FINGER:
        raise ValueError(f"{device}: fingers of {finger:g} nm are narrower than a contact in Activ ({MIN_FINGER} nm)")
    if length < MIN_LENGTH[device]:
        raise ValueError(f"{device}: l = {params['l']} is below the rated {MIN_LENGTH[device]} nm")
    return Size(int(finger), length, ng)


def finger_pitch(length):
    """Distance between neighbouring gates, and between contact columns."""
    return CONT_SIZE + 2 * CONT_TO_GATE + length


def finger_grid(length, row_pitch):
    """laygo2 placement grid of one finger pitch across and row_pitch up.

    Two devices of this length share a contact column when the second sits
    ng columns to the right of the first, ng being the first one's fingers.
    """
    return PlacementGrid(name=f"finger_grid_{length}",
                         vgrid=OneDimGrid(name="finger_x", scope=[0, finger_pitch(length)], elements=[0]),
                         hgrid=OneDimGrid(name="finger_y", scope=[0, row_pitch], elements=[0]))


def contact_rows(width):
    """Bottom edges of the contacts of one column, spread between the Cnt.c insets."""
    count = max(1, (width - 2 * ACTIV_OVER_CONT + CONT_SPACE) // (CONT_SIZE + CONT_SPACE))
    if count == 1:
        return [(width - CONT_SIZE) // 2 // MANUFACTURING_GRID * MANUFACTURING_GRID]
    span = width - 2 * ACTIV_OVER_CONT - CONT_SIZE
    step = (count - 1) * MANUFACTURING_GRID
    return [ACTIV_OVER_CONT + index * span // step * MANUFACTURING_GRID for index in range(count)]


def column_x(size, index):
    return ACTIV_OVER_CONT + index * finger_pitch(size.length)


def gate_x(size, index):
    return column_x(size, index) + CONT_SIZE + CONT_TO_GATE


def column_metal(size, index):
    """Metal1 of one contact column, stretched down on narrow fingers to meet M1.d."""
    x0 = column_x(size, index)
    return (x0, min(0, size.finger - LEAST_COLUMN_METAL), x0 + CONT_SIZE, size.finger)


def strap(size):
    """GatPoly above Activ that joins the gates."""
    return (gate_x(size, 0), size.finger + STRAP_BOTTOM, gate_x(size, size.fingers - 1) + size.length,
            size.finger + STRAP_TOP)


def gate_metal(size):
    x0, _, x1, _ = strap(size)
    bottom = size.finger + GATE_CONT_BOTTOM
    return (x0, bottom - METAL1_ENDCAP, x1, bottom + CONT_SIZE + METAL1_ENDCAP)


def activ(size):
    return (0, 0, column_x(size, size.fingers) + CONT_SIZE + ACTIV_OVER_CONT, size.finger)


def _boxes(device, size):
    """Every drawn box of one device as (layer, box)."""
    width = size.finger
    right = activ(size)[2]
    boxes = [("Activ", activ(size))]

    # contact columns
    for index in range(size.fingers + 1):
        x0 = column_x(size, index)
        boxes += [("Cont", (x0, y0, x0 + CONT_SIZE, y0 + CONT_SIZE)) for y0 in contact_rows(width)]
        boxes.append(("Metal1", column_metal(size, index)))

    # gates and their strap
    for index in range(size.fingers):
        x0 = gate_x(size, index)
        gate = (x0, -POLY_ENDCAP, x0 + size.length, width + POLY_ENDCAP)
        boxes += [("GatPoly", gate), ("HeatTrans", gate)]
    boxes += [("GatPoly", strap(size)), ("Metal1", gate_metal(size))]

    # well, implant and thick oxide
    if device == "pmosHV":
        boxes.append(("pSD", (-PSD_OVER_PACTIV, -PSD_OVER_HV_GATE, right + PSD_OVER_PACTIV,
                              width + PSD_OVER_HV_GATE)))
        well = (-NWELL_OVER_HV_PACTIV, -NWELL_OVER_HV_PACTIV, right + NWELL_OVER_HV_PACTIV,
                width + NWELL_OVER_HV_PACTIV)
        boxes += [("NWell", well), ("ThickGateOx", well)]
    else:
        # TGO.c is taken from the end of the poly endcap, as the kit PCell does
        reach = POLY_ENDCAP + TGO_OVER_GATE
        boxes.append(("ThickGateOx", (-TGO_OVER_ACTIV, -reach, right + TGO_OVER_ACTIV, width + reach)))

    boxes += [("Metal1.pin", pin) for pin in _pin_boxes(size).values()]
    return boxes


def _gate_cuts(size):
    x0, _, x1, _ = strap(size)
    return cut_row("Cont", x0 + POLY_OVER_CONT, x1 - POLY_OVER_CONT, size.finger + GATE_CONT_BOTTOM,
                   CONT_SIZE, CONT_SPACE)


def _texts(device, size):
    middle = size.finger // 2
    texts = [("TEXT", device, gate_x(size, 0) + size.length // 2, middle)]
    texts += [("HeatTrans", HEAT_LABEL[device], gate_x(size, index) + size.length // 2, middle)
              for index in range(size.fingers)]
    return texts


# Every pin is on Metal1. S0, D0, S1, ... sit on the contact columns from
# the left (netnames S and D) and G on the gate bar above Activ.

def _pin_boxes(size):
    boxes = {}
    for index in range(size.fingers + 1):
        terminal = "S" if index % 2 == 0 else "D"
        boxes[f"{terminal}{index // 2}"] = column_metal(size, index)
    boxes["G"] = gate_metal(size)
    return boxes


def pins_of(size):
    return {name: Pin(xy=np.array([box[:2], box[2:]]), layer=layer("Metal1.pin"), netname=name[0])
            for name, box in _pin_boxes(size).items()}


def bbox_of(device, size):
    return outline(_boxes(device, size))


def _generate(device, name, transform, params):
    size = size_of(device, params)
    shapes = [rect(layer_name, *box) for layer_name, box in _boxes(device, size)] + _gate_cuts(size)
    shapes += [Text(xy=np.array([x, y]), layer=layer(layer_name), text=text)
               for layer_name, text, x, y in _texts(device, size)]
    x0, y0, x1, y1 = bbox_of(device, size)
    drawn = {"w": f"{size.finger * size.fingers / 1000:g}u", "l": f"{size.length / 1000:g}u", "ng": size.fingers}
    return _virtual(f"{device}_w{size.finger}_l{size.length}_ng{size.fingers}", shapes, pins_of(size),
                    (x1 - x0, y1 - y0), name=name, transform=transform, params=drawn)


def _pmos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """sg13_hv_pmos of w, l and ng in its own NWell, pSD and ThickGateOx."""
    return _generate("pmosHV", name, transform, params)


def _nmos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """sg13_hv_nmos of w, l and ng in its own ThickGateOx."""
    return _generate("nmosHV", name, transform, params)


def _bbox_func(device):
    return lambda params: np.array(bbox_of(device, size_of(device, params))).reshape(2, 2)


def _pins_func(device):
    return lambda params: pins_of(size_of(device, params))


pmos_hv = UserDefinedTemplate(bbox_func=_bbox_func("pmosHV"), pins_func=_pins_func("pmosHV"),
                              generate_func=_pmos_generate, name="pmosHV")
nmos_hv = UserDefinedTemplate(bbox_func=_bbox_func("nmosHV"), pins_func=_pins_func("nmosHV"),
                              generate_func=_nmos_generate, name="nmosHV")
TEMPLATES = {"pmosHV": pmos_hv, "nmosHV": nmos_hv}
