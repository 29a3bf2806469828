"""laygo2 templates of the SG13G2 devices that our generators place."""

import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from .tech import CONT_SIZE, CONT_SPACE, METAL1_ENDCAP, NWELL_OVER_TIE, VIA_SIZE

LIBNAME = "power_keel"


def layer(name):
    base, _, purpose = name.partition(".")
    return [base, purpose or "drawing"]


def rect(name, x0, y0, x1, y1, netname=None):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=layer(name), netname=netname)


def frame(name, outer, inner):
    """A closed ring as four rectangles (laygo2 has no shape with a hole)."""
    (ox0, oy0, ox1, oy1), (ix0, iy0, ix1, iy1) = outer, inner
    return [
        rect(name, ox0, oy0, ox1, iy0),
        rect(name, ox0, iy1, ox1, oy1),
        rect(name, ox0, iy0, ix0, iy1),
        rect(name, ix1, iy0, ox1, iy1),
    ]


def cut_row(name, x0, x1, y0, size, space):
    """Cuts of one size, centred in [x0, x1] on a row starting at y0."""
    count = max(1, int((x1 - x0 + space) // (size + space)))
    span = count * size + (count - 1) * space
    start = x0 + ((x1 - x0 - span) // 2 // 5) * 5
    return [rect(name, start + i * (size + space), y0, start + i * (size + space) + size, y0 + size)
            for i in range(count)]


def outline(boxes):
    """Bounding box of (layer, box) pairs."""
    return (min(box[0] for _, box in boxes), min(box[1] for _, box in boxes),
            max(box[2] for _, box in boxes), max(box[3] for _, box in boxes))


def length_nm(name, value):
    """A PCell length such as '0.5u' in nm, unrounded."""
    if not isinstance(value, str) or not value.strip().endswith("u"):
        raise ValueError(f"{name} = {value!r} must be a length in um such as '0.5u'")
    try:
        return round(float(value.strip()[:-1]) * 1000, 6)
    except ValueError:
        raise ValueError(f"{name} = {value!r} is not a length in um") from None


def _virtual(cellname, shapes, pins, size, polygons=(), name=None, transform="R0", params=None):
    elements = {f"s{i}": shape for i, shape in enumerate(shapes)}
    extra = dict(params or {})
    # laygo2 has no polygon object, so the 45-degree shapes travel as point
    # lists in the instance's params and the klayout.db writer draws them
    extra["polygons"] = list(polygons)
    return VirtualInstance(
        xy=np.array([0, 0]), libname=LIBNAME, cellname=cellname, native_elements=elements,
        shape=None, pitch=None, transform=transform, unit_size=np.asarray(size),
        pins=pins, name=name, params=extra,
    )


# npn13G2, one emitter of 0.07 um by 0.9 um (Nx = 1), origin at the emitter's centre

NPN_LE_NM = 900
NPN_WE_NM = 70
NPN_BBOX = (-3350, -3330, 3350, 3780)
NPN_COLLECTOR_M1 = (-925, 1010, 925, 1250)
NPN_BASE_M1 = (-975, -1260, 975, -1020)
NPN_EMITTER_M2 = (-925, -785, 925, 770)
NPN_EMITTER_M1 = (-350, -785, 350, 770)


def _npn_shapes():
    shapes = []
    for x0 in (-300, 110):
        for y0 in (-720, -310, 100, 510):
            shapes.append(rect("Via1", x0, y0, x0 + VIA_SIZE, y0 + VIA_SIZE))
    shapes += [
        rect("Metal1", *NPN_EMITTER_M1),
        rect("Metal1", *NPN_COLLECTOR_M1),
        rect("Metal1", *NPN_BASE_M1),
        rect("Metal2", *NPN_EMITTER_M2),
        rect("Cont", -825, 1050, 825, 1210),
        rect("Cont", -760, -1220, 760, -1060),
        rect("EmWind", -NPN_WE_NM // 2, -NPN_LE_NM // 2, NPN_WE_NM // 2, NPN_LE_NM // 2),
        rect("HeatTrans", -85, -500, 85, 500),
        rect("Activ", -925, 980, 925, 1280),
        rect("TRANS", -2450, -2430, 2450, 2880),
        rect("Metal1.pin", *NPN_COLLECTOR_M1),
        rect("Metal1.pin", *NPN_BASE_M1),
        rect("Metal2.pin", -745, -785, 745, 770),
    ]
    shapes += frame("Activ", (-3150, -3130, 3150, 3580), (-2650, -2630, 2650, 3080))
    shapes += frame("pSD", NPN_BBOX, (-2450, -2430, 2450, 2880))

    # the kit's DRC finds an npn13G2 by these labels inside TRANS, and exempts
    # its contact bars and nSD.block from the rules of ordinary devices; the
    # places are the kit PCell's, E included, which sits off the 5 nm grid
    labels = (("TEXT", "npn13G2", 15, 2310), ("TEXT", "E", 0, -7), ("TEXT", "B", 0, -1140),
              ("TEXT", "C", 0, 1130), ("TEXT", "Ae=1*1*0.07*0.90", -1977, -2546), ("HeatTrans", "npn13G2", 0, 0))
    for name, text, x, y in labels:
        shapes.append(Text(xy=np.array([x, y]), layer=layer(name), text=text))
    return shapes


NPN_POLYGONS = [
    ("Activ.mask", [(-235, -830), (-445, -620), (-925, -620), (-925, 980), (925, 980),
                    (925, -620), (445, -620), (235, -830)]),
    ("nSD.block", [(-975, -2430), (-975, -900), (-555, -480), (-555, 690), (-305, 940),
                   (305, 940), (555, 690), (555, -480), (975, -900), (975, -2430)]),
]


def _npn_pins(params):
    return {
        "C": Pin(xy=np.array([NPN_COLLECTOR_M1[:2], NPN_COLLECTOR_M1[2:]]), layer=layer("Metal1.pin"), netname="C"),
        "B": Pin(xy=np.array([NPN_BASE_M1[:2], NPN_BASE_M1[2:]]), layer=layer("Metal1.pin"), netname="B"),
        "E": Pin(xy=np.array([NPN_EMITTER_M2[:2], NPN_EMITTER_M2[2:]]), layer=layer("Metal2.pin"), netname="E"),
    }


def _npn_bbox(params):
    return np.array([NPN_BBOX[:2], NPN_BBOX[2:]])


def _npn_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    params = dict(params or {})
    if params.get("Nx", 1) != 1 or params.get("le", "0.9u") != "0.9u" or params.get("we", "0.07u") != "0.07u":
        raise ValueError(f"npn13G2 template draws one unit, Nx=1 le=0.9u we=0.07u, not {params}")
    params.update({"Nx": 1, "le": "0.9u", "we": "0.07u"})
    return _virtual("npn13G2_unit", _npn_shapes(), _npn_pins(params),
                    (NPN_BBOX[2] - NPN_BBOX[0], NPN_BBOX[3] - NPN_BBOX[1]),
                    polygons=NPN_POLYGONS, name=name, transform=transform, params=params)


npn13g2 = UserDefinedTemplate(bbox_func=_npn_bbox, pins_func=_npn_pins, generate_func=_npn_generate,
                              name="npn13G2")


# ptap1 substrate tie and ntap1 well tie, square, origin at the lower left corner of Activ

TIE_SIZE = 780
TIE_CONT_INSET = 140
TIE_METAL1 = (TIE_CONT_INSET, TIE_CONT_INSET - METAL1_ENDCAP, TIE_SIZE - TIE_CONT_INSET,
              TIE_SIZE - TIE_CONT_INSET + METAL1_ENDCAP)
PTAP_PIN = (TIE_CONT_INSET, TIE_CONT_INSET, TIE_SIZE - TIE_CONT_INSET, TIE_SIZE - TIE_CONT_INSET)
NTAP_PIN = TIE_METAL1


def _tie_core():
    shapes = [rect("Activ", 0, 0, TIE_SIZE, TIE_SIZE), rect("Metal1", *TIE_METAL1)]
    for row in range(2):
        y0 = TIE_CONT_INSET + row * (CONT_SIZE + CONT_SPACE)
        shapes += cut_row("Cont", TIE_CONT_INSET, TIE_SIZE - TIE_CONT_INSET, y0, CONT_SIZE, CONT_SPACE)
    return shapes


def _ptap_shapes():
    return _tie_core() + [
        rect("Substrate", 0, 0, TIE_SIZE, TIE_SIZE),
        rect("pSD", -30, -30, TIE_SIZE + 30, TIE_SIZE + 30),
        rect("Metal1.pin", *PTAP_PIN),
    ]


def _ntap_shapes():
    # NWell at NW.e holds only outside ThickGateOx, where NW.e1 asks 0.62 um
    return _tie_core() + [
        rect("NWell", -NWELL_OVER_TIE, -NWELL_OVER_TIE, TIE_SIZE + NWELL_OVER_TIE, TIE_SIZE + NWELL_OVER_TIE),
        rect("Metal1.pin", *NTAP_PIN),
    ]


def _tie_pin(netname, box):
    return Pin(xy=np.array([box[:2], box[2:]]), layer=layer("Metal1.pin"), netname=netname)


def _ptap_pins(params):
    return {"SUB": _tie_pin("SUB", PTAP_PIN)}


def _ntap_pins(params):
    return {"B": _tie_pin("B", NTAP_PIN)}


def _tie_bbox(params):
    return np.array([[0, 0], [TIE_SIZE, TIE_SIZE]])


def _tie_params(device, params):
    params = dict(params or {})
    if params.get("size", TIE_SIZE) != TIE_SIZE:
        raise ValueError(f"{device} template draws the 0.78 um square tie, not {params}")
    params["size"] = TIE_SIZE
    return params


def _ptap_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """ptap1 tile, a p+ tie to the substrate with its pin SUB."""
    return _virtual("ptap1_tile", _ptap_shapes(), _ptap_pins(params), (TIE_SIZE, TIE_SIZE),
                    name=name, transform=transform, params=_tie_params("ptap1", params))


def _ntap_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """ntap1 tile, an n+ tie in its own NWell with its pin B, the body of hv PMOS."""
    return _virtual("ntap1_tile", _ntap_shapes(), _ntap_pins(params), (TIE_SIZE, TIE_SIZE),
                    name=name, transform=transform, params=_tie_params("ntap1", params))


ptap1 = UserDefinedTemplate(bbox_func=_tie_bbox, pins_func=_ptap_pins, generate_func=_ptap_generate,
                            name="ptap1")
ntap1 = UserDefinedTemplate(bbox_func=_tie_bbox, pins_func=_ntap_pins, generate_func=_ntap_generate,
                            name="ntap1")
