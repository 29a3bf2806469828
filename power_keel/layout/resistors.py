"""laygo2 templates of straight unit segments of the SG13G2 poly resistors rppd, rsil and rhigh."""

from dataclasses import dataclass

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import UserDefinedTemplate

from ..plan import RESISTOR_KINDS as KINDS
from ..plan import SEGMENT_L_NM, SEGMENT_W_NM
from .tech import CONT_SIZE
from .templates import _virtual, layer, length_nm, outline, rect

# Gat.b (0.18 um) between the poly heads of neighbours sets the pitch. Their
# implant and block layers overlap at this pitch and merge, so the bboxes of
# neighbours overlap too.
POLY_SPACE = 180
SEGMENT_PITCH_NM = SEGMENT_W_NM + POLY_SPACE

# head rules
POLY_OVER_BAR = 70          # CntB.d
METAL_OVER_BAR_END = 50     # CntB.h1
IMPLANT_OVER_POLY = 180     # Rppd.b, Rhi.c, Rsil.e
SALBLOCK_OVER_POLY = 200    # Sal.c


@dataclass(frozen=True)
class Style:
    bar_gap: int            # body end to contact bar (Rppd.c, Rhi.d, Rsil.b)
    metal_over_bar: int     # Metal1 beyond the bar along the body
    implants: tuple         # layers over the whole segment
    salblock: bool
    res_marker: bool


STYLES = {
    "rppd": Style(bar_gap=200, metal_over_bar=70, implants=("pSD", "EXTBlock"), salblock=True, res_marker=False),
    "rsil": Style(bar_gap=120, metal_over_bar=50, implants=("EXTBlock",), salblock=False, res_marker=True),
    "rhigh": Style(bar_gap=200, metal_over_bar=50, implants=("pSD", "nSD", "EXTBlock"), salblock=True,
                   res_marker=False),
}

HALF_W = SEGMENT_W_NM // 2
HALF_L = SEGMENT_L_NM // 2
BODY = (-HALF_W, -HALF_L, HALF_W, HALF_L)


def _head_poly(style):
    return style.bar_gap + CONT_SIZE + POLY_OVER_BAR


def _top_metal(style):
    bar_bottom = HALF_L + style.bar_gap
    return (-HALF_W + POLY_OVER_BAR - METAL_OVER_BAR_END, bar_bottom - style.metal_over_bar,
            HALF_W - POLY_OVER_BAR + METAL_OVER_BAR_END, bar_bottom + CONT_SIZE + style.metal_over_bar)


def _mirrored(box):
    x0, y0, x1, y1 = box
    return (x0, -y1, x1, -y0)


def _boxes(kind):
    """Every drawn box of one segment as (layer, box), origin at the body's centre."""
    style = STYLES[kind]
    poly_end = HALF_L + _head_poly(style)
    boxes = [("PolyRes", BODY), ("HeatRes", BODY)]
    if style.res_marker:
        boxes.append(("RES", BODY))

    # heads
    bar_bottom = HALF_L + style.bar_gap
    bar = (-HALF_W + POLY_OVER_BAR, bar_bottom, HALF_W - POLY_OVER_BAR, bar_bottom + CONT_SIZE)
    for name, box in (("GatPoly", (-HALF_W, HALF_L, HALF_W, poly_end)), ("Cont", bar),
                      ("Metal1", _top_metal(style)), ("Metal1.pin", _top_metal(style))):
        boxes += [(name, box), (name, _mirrored(box))]

    # implants and blocks
    implant = (-HALF_W - IMPLANT_OVER_POLY, -poly_end - IMPLANT_OVER_POLY,
               HALF_W + IMPLANT_OVER_POLY, poly_end + IMPLANT_OVER_POLY)
    boxes += [(name, implant) for name in style.implants]
    if style.salblock:
        salblock = (-HALF_W - SALBLOCK_OVER_POLY, -HALF_L, HALF_W + SALBLOCK_OVER_POLY, HALF_L)
        boxes += [("SalBlock", salblock), ("EXTBlock", salblock)]
    return boxes


BBOX = {kind: outline(_boxes(kind)) for kind in KINDS}
PLUS_M1 = {kind: _top_metal(STYLES[kind]) for kind in KINDS}
MINUS_M1 = {kind: _mirrored(_top_metal(STYLES[kind])) for kind in KINDS}


# size parameters

def _checked(kind, params):
    params = dict(params or {})
    unknown = set(params) - {"role", "w", "l", "b"}
    if unknown:
        raise ValueError(f"{kind} segment has no parameters {sorted(unknown)}")
    if length_nm("w", params.get("w", "0.5u")) != SEGMENT_W_NM \
            or length_nm("l", params.get("l", "14u")) != SEGMENT_L_NM:
        raise ValueError(f"{kind} template draws the w=0.5u l=14u segment, not {params}")
    if str(params.get("b", "0")).strip() != "0":
        raise ValueError(f"{kind} template draws a straight segment (b=0), not b={params['b']!r}")
    if "role" in params and not isinstance(params["role"], str):
        raise ValueError(f"role {params['role']!r} is not a string")

    params.update({"w": "0.5u", "l": "14u"})
    if kind != "rsil":
        params["b"] = "0"
    return params


# templates

def _maker(kind):
    extent = BBOX[kind]

    def pins(params):
        return {
            "PLUS": Pin(xy=np.array([PLUS_M1[kind][:2], PLUS_M1[kind][2:]]), layer=layer("Metal1.pin"),
                        netname="PLUS"),
            "MINUS": Pin(xy=np.array([MINUS_M1[kind][:2], MINUS_M1[kind][2:]]), layer=layer("Metal1.pin"),
                         netname="MINUS"),
        }

    def bbox(params):
        return np.array([extent[:2], extent[2:]])

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        params = _checked(kind, params)
        shapes = [rect(layer_name, *box) for layer_name, box in _boxes(kind)]
        return _virtual(f"{kind}_segment", shapes, pins(params),
                        (extent[2] - extent[0], extent[3] - extent[1]),
                        name=name, transform=transform, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=f"{kind}_segment")


TEMPLATES = {kind: _maker(kind) for kind in KINDS}


def segment(kind):
    """The template of one kind; any other name is refused."""
    if kind not in TEMPLATES:
        raise ValueError(f"no resistor segment '{kind}', only {', '.join(KINDS)}")
    return TEMPLATES[kind]
