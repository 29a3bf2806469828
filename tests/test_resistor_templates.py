import numpy as np
import pytest
from laygo2.object.database import Design

from power_keel.layout import resistors
from power_keel.layout.gds import write_design
from power_keel.layout.tech import VIA_SIZE, VIA_SPACE
from power_keel.layout.templates import LIBNAME, rect

CELL = "resistor_pairs"

# Metal2 over each head, tall enough for M2.d (0.144 um2) on the 0.46 um head
PAD_HALF_HEIGHT = 200
ROW_GAP = 2000

# rules whose absence from the report means the deck did not check our shapes
RESISTOR_RULES = {"Gat.b", "Rppd.b", "Rppd.c", "Rhi.c", "Rhi.d", "Rsil.b", "Rsil.e", "Sal.b", "pSD.b",
                  "CntB.b", "CntB.h1", "M1.b", "V1.a", "V1.b", "V1.c", "V1.c1", "M2.b", "M2.c1", "M2.d"}


def boxes_of(instance, name):
    base, _, purpose = name.partition(".")
    found = []
    for element in instance.native_elements.values():
        if list(element.layer) == [base, purpose or "drawing"]:
            (x0, y0), (x1, y1) = element.xy
            found.append((int(min(x0, x1)), int(min(y0, y1)), int(max(x0, x1)), int(max(y0, y1))))
    return found


def outline(instance):
    corners = np.array([element.xy for element in instance.native_elements.values()]).reshape(-1, 2)
    return (*corners.min(axis=0).tolist(), *corners.max(axis=0).tolist())


# size and outline

def test_segment_size_is_the_stated_one():
    assert (resistors.SEGMENT_W_NM, resistors.SEGMENT_L_NM) == (500, 14000)
    assert resistors.KINDS == ("rppd", "rsil", "rhigh")


@pytest.mark.parametrize("kind", resistors.KINDS)
def test_body_has_stated_w_and_l(kind):
    instance = resistors.TEMPLATES[kind].generate(name="R0")
    half_w, half_l = resistors.SEGMENT_W_NM // 2, resistors.SEGMENT_L_NM // 2
    assert boxes_of(instance, "PolyRes") == [(-half_w, -half_l, half_w, half_l)]
    assert instance.params["w"] == "0.5u" and instance.params["l"] == "14u"


@pytest.mark.parametrize("kind", resistors.KINDS)
def test_bbox_is_the_same_on_every_call(kind):
    template = resistors.TEMPLATES[kind]
    expected = resistors.BBOX[kind]
    for params in (None, {}, {"role": "R0"}, {"role": "dummy", "w": "0.5u", "l": "14u"}):
        assert tuple(template.bbox(params=params).flatten().tolist()) == expected
        assert outline(template.generate(name="R0", params=params)) == expected


@pytest.mark.parametrize("kind", resistors.KINDS)
def test_role_does_not_change_the_drawing(kind):
    template = resistors.TEMPLATES[kind]
    plain = template.generate(name="R0")
    named = template.generate(name="R1", params={"role": "R1"})
    shapes = [(tuple(element.layer), element.xy.tolist()) for element in plain.native_elements.values()]
    assert shapes == [(tuple(element.layer), element.xy.tolist()) for element in named.native_elements.values()]
    assert named.params["role"] == "R1"


@pytest.mark.parametrize("kind", resistors.KINDS)
def test_pins_sit_on_the_heads(kind):
    instance = resistors.TEMPLATES[kind].generate(name="R0")
    plus, minus = resistors.PLUS_M1[kind], resistors.MINUS_M1[kind]
    assert sorted(boxes_of(instance, "Metal1")) == sorted([plus, minus])
    assert sorted(boxes_of(instance, "Metal1.pin")) == sorted([plus, minus])
    assert plus[1] > resistors.SEGMENT_L_NM // 2 and minus[3] < -resistors.SEGMENT_L_NM // 2

    pins = instance.pins
    assert set(pins) == {"PLUS", "MINUS"}
    for name, box in (("PLUS", plus), ("MINUS", minus)):
        assert pins[name].xy.flatten().tolist() == list(box)
        assert list(pins[name].layer) == ["Metal1", "pin"]


# refusals

@pytest.mark.parametrize("kind", ["rpoly", "RPPD", "ptap1", ""])
def test_unknown_kind_is_refused(kind):
    with pytest.raises(ValueError, match="no resistor segment"):
        resistors.segment(kind)


@pytest.mark.parametrize("kind", resistors.KINDS)
@pytest.mark.parametrize("params, message", [
    ({"w": "1u"}, "draws the w=0.5u l=14u segment"),
    ({"l": "13.5u"}, "draws the w=0.5u l=14u segment"),
    ({"w": "0.5u", "l": "14.005u"}, "draws the w=0.5u l=14u segment"),
    ({"w": 0.5}, "must be a length in um"),
    ({"l": "14"}, "must be a length in um"),
    ({"l": "fourteenu"}, "is not a length in um"),
    ({"b": "1"}, "straight segment"),
    ({"ps": "0.18u"}, "has no parameters"),
    ({"role": 3}, "is not a string"),
])
def test_wrong_size_is_refused(kind, params, message):
    with pytest.raises(ValueError, match=message):
        resistors.TEMPLATES[kind].generate(name="R0", params=params)


def test_known_kind_is_its_template():
    for kind in resistors.KINDS:
        assert resistors.segment(kind) is resistors.TEMPLATES[kind]


# DRC of two segments of each kind side by side

def pair_design(pitch):
    """Two segments of each kind in a row at pitch, each head taken to Metal2 through one Via1."""
    design = Design(name=CELL, libname=LIBNAME)
    vias = []
    y = 0
    for kind in resistors.KINDS:
        x0, y0, x1, y1 = resistors.BBOX[kind]
        y -= y0
        for column in range(2):
            instance = resistors.TEMPLATES[kind].generate(name=f"{kind}_{column}", params={"role": f"R{column}"})
            instance.xy = np.array([column * pitch, y])
            design.append(instance)
            # pins come back already moved to the instance's place
            for pin in instance.pins.values():
                (left, bottom), (right, top) = pin.xy.tolist()
                via_x, via_y = (left + right - VIA_SIZE) // 2, (bottom + top - VIA_SIZE) // 2
                via = (via_x, via_y, via_x + VIA_SIZE, via_y + VIA_SIZE)
                vias.append(via)
                design.append(rect("Via1", *via))
                centre_y = (bottom + top) // 2
                design.append(rect("Metal2", left, centre_y - PAD_HALF_HEIGHT, right, centre_y + PAD_HALF_HEIGHT))
        y += y1 + ROW_GAP
    return design, vias


def check_vias(vias):
    for index, (x0, y0, x1, y1) in enumerate(vias):
        assert (x1 - x0, y1 - y0) == (VIA_SIZE, VIA_SIZE)
        for other in vias[index + 1:]:
            gap = max(other[0] - x1, x0 - other[2], other[1] - y1, y0 - other[3])
            assert gap >= VIA_SPACE, f"Via1 {vias[index]} and {other} are {gap} nm apart"


@pytest.fixture(scope="module")
def pairs_drc(kit_drc_pair, tmp_path_factory):
    # the pairs at the pitch on the left, and 5 nm closer on the right, in one run of the deck
    designs = []
    for pitch in (resistors.SEGMENT_PITCH_NM, resistors.SEGMENT_PITCH_NM - 5):
        design, vias = pair_design(pitch)
        check_vias(vias)
        designs.append(design)
    return kit_drc_pair(*designs, tmp_path_factory.mktemp("resistor_pairs"), CELL)


def test_pairs_at_the_pitch_are_drc_clean(pairs_drc):
    known, sides = pairs_drc
    assert RESISTOR_RULES <= known, f"the DRC report lacks rules {sorted(RESISTOR_RULES - known)}"
    assert sides["left"] == {}


def test_pairs_closer_than_the_pitch_break_gat_b(pairs_drc):
    known, sides = pairs_drc
    assert set(sides["right"]) == {"Gat.b"}
