import json
import os
from pathlib import Path

import numpy as np
import pytest
from laygo2.object.database import Design

from power_keel.layout import mos, rings, templates, tech
from power_keel.layout.gds import write_design
from power_keel.layout.templates import LIBNAME

CELL = "mos_rows"

# our rule values against the kit's deck (um)
RULES = {
    "Act_b": tech.ACTIV_SPACE, "Cnt_a": tech.CONT_SIZE, "Cnt_b": tech.CONT_SPACE, "Cnt_c": tech.ACTIV_OVER_CONT,
    "Cnt_d": tech.POLY_OVER_CONT, "Cnt_e": tech.GATE_CONT_TO_ACTIV, "Cnt_f": tech.CONT_TO_GATE,
    "Gat_a3": tech.HV_NMOS_MIN_L, "Gat_a4": tech.HV_PMOS_MIN_L, "Gat_c": tech.POLY_ENDCAP,
    "M1_b": tech.METAL1_SPACE, "M1_c1": tech.METAL1_ENDCAP, "pSD_c": tech.PSD_OVER_PACTIV,
    "pSD_i1": tech.PSD_OVER_HV_GATE, "NW_c1": tech.NWELL_OVER_HV_PACTIV, "NW_e": tech.NWELL_OVER_TIE,
    "TGO_a": tech.TGO_OVER_ACTIV, "TGO_b": tech.TGO_TO_ACTIV, "TGO_c": tech.TGO_OVER_GATE,
}

# rules whose absence from the report means the deck did not check our shapes
MOS_RULES = {"Act.b", "Gat.a3", "Gat.a4", "Gat.b", "Gat.c", "Gat.d", "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e",
             "Cnt.f", "Cnt.j", "M1.a", "M1.b", "M1.c1", "M1.d", "pSD.b", "pSD.c", "pSD.d1", "pSD.i1", "NW.c1",
             "NW.e", "NW.f", "TGO.a", "TGO.b", "TGO.c", "TGO.e", "LU.a"}


def boxes_of(instance, name):
    base, _, purpose = name.partition(".")
    found = []
    for element in instance.native_elements.values():
        if list(element.layer) == [base, purpose or "drawing"] and not hasattr(element, "text"):
            (x0, y0), (x1, y1) = element.xy
            found.append((int(x0), int(y0), int(x1), int(y1)))
    return sorted(found)


# rule values

def test_rule_values_are_the_kit_decks():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit's rule values cannot be read")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / \
        "sg13g2_tech_default.json"
    kit = json.loads(path.read_text())["drc_rules"]
    wrong = {name: (ours, kit.get(name)) for name, ours in RULES.items()
             if kit.get(name) is None or round(kit[name] * 1000) != ours}
    assert not wrong, f"ours (nm) against the deck (um): {wrong}"
    assert tech.METAL1_MIN_AREA == round(kit["M1_d"] * 1e6)


# sizes and refusals

@pytest.mark.parametrize("params, finger, length, fingers", [
    ({"w": "0.39u", "l": "4u"}, 390, 4000, 1),
    ({"w": "0.78u", "l": "4u", "ng": 2}, 390, 4000, 2),
    ({"w": "1.56u", "l": "1u", "ng": "4"}, 390, 1000, 4),
    ({"w": "33.39u", "l": "2u", "ng": 7}, 4770, 2000, 7),
    ({"w": "15.32u", "l": "8u", "ng": 4}, 3830, 8000, 4),
])
def test_size_is_the_finger_of_w_over_ng(params, finger, length, fingers):
    assert mos.size_of("pmosHV", params) == mos.Size(finger, length, fingers)


@pytest.mark.parametrize("device, params, message", [
    ("pmosHV", {"w": "33.4u", "l": "2u", "ng": 7}, r"4771.43 nm, off the 5 nm grid; w = 33.39u or 33.425u"),
    ("pmosHV", {"w": "3.15u", "l": "4u", "ng": 8}, r"393.75 nm, off the 5 nm grid; w = 3.12u or 3.16u"),
    ("pmosHV", {"w": "0.29u", "l": "4u"}, "narrower than a contact"),
    ("pmosHV", {"w": "0.39u", "l": "0.395u"}, "below the rated 400 nm"),
    ("nmosHV", {"w": "0.5u", "l": "0.4u"}, "below the rated 450 nm"),
    ("nmosHV", {"w": "0.5u", "l": "0.452u"}, "off the 5 nm grid"),
    ("pmosHV", {"w": "0.39u", "l": "4u", "ng": 0}, "not a finger count"),
    ("pmosHV", {"w": "0.39u", "l": "4u", "ng": 1.0}, "not a finger count"),
    ("pmosHV", {"w": "0.39u", "l": "4u", "ng": True}, "not a finger count"),
    ("pmosHV", {"w": "0.39", "l": "4u"}, "must be a length in um"),
    ("pmosHV", {"l": "4u"}, r"needs \['w'\]"),
    ("nmosHV", {"w": "0.5u", "l": "1u", "m": "2"}, "has no parameters"),
])
def test_bad_size_is_refused(device, params, message):
    with pytest.raises(ValueError, match=message):
        mos.TEMPLATES[device].generate(name="M0", params=params)


def test_finger_pitch_is_contact_and_two_gaps_and_l():
    assert mos.finger_pitch(4000) == 4380
    assert mos.finger_pitch(1000) == 1380
    assert mos.finger_pitch(2000) == 2380


@pytest.mark.parametrize("device, params, bbox", [
    ("pmosHV", {"w": "0.39u", "l": "4u"}, (-620, -620, 5300, 1010)),
    ("pmosHV", {"w": "0.39u", "l": "1u"}, (-620, -620, 2300, 1010)),
    ("nmosHV", {"w": "0.39u", "l": "4u"}, (-270, -520, 4950, 910)),
    ("nmosHV", {"w": "3.83u", "l": "8u"}, (-270, -520, 8950, 4350)),
])
def test_bbox_is_the_well_or_oxide(device, params, bbox):
    template = mos.TEMPLATES[device]
    assert tuple(template.bbox(params=params).flatten().tolist()) == bbox
    instance = template.generate(name="M0", params=params)
    assert tuple(instance.unit_size.tolist()) == (bbox[2] - bbox[0], bbox[3] - bbox[1])


@pytest.mark.parametrize("width, rows", [
    (390, [115]),
    (580, [210]),
    (640, [70, 410]),
    (3830, [70, 420, 775, 1125, 1480, 1835, 2185, 2540, 2890, 3245, 3600]),
])
def test_contacts_spread_over_the_finger(width, rows):
    assert mos.contact_rows(width) == rows


# pins

@pytest.mark.parametrize("device", mos.DEVICES)
def test_pins_alternate_source_and_drain(device):
    instance = mos.TEMPLATES[device].generate(name="M0", params={"w": "1.56u", "l": "1u", "ng": 4})
    pins = instance.pins
    assert list(pins) == ["S0", "D0", "S1", "D1", "S2", "G"]
    assert [pin.netname for pin in pins.values()] == ["S", "D", "S", "D", "S", "G"]
    assert all(list(pin.layer) == ["Metal1", "pin"] for pin in pins.values())

    columns = [pins[name].xy for name in ("S0", "D0", "S1", "D1", "S2")]
    assert [int(xy[0][0]) for xy in columns] == [70 + index * 1380 for index in range(5)]
    gate = pins["G"].xy
    assert gate.tolist() == [[340, 390 + 200], [340 + 3 * 1380 + 1000, 390 + 460]]
    assert min(int(xy[1][1]) for xy in columns) == 390
    drawn = sorted(tuple(pin.xy.flatten().tolist()) for pin in pins.values())
    assert boxes_of(instance, "Metal1.pin") == drawn


def test_pins_move_with_the_instance():
    instance = mos.pmos_hv.generate(name="M0", params={"w": "0.39u", "l": "4u"})
    instance.xy = np.array([1000, 2000])
    assert instance.pins["D0"].xy.tolist() == [[5450, 1825], [5610, 2390]]


@pytest.mark.parametrize("width", [390, 3830])
def test_gate_head_keeps_clear_of_activ_and_the_columns(width):
    size = mos.Size(width, 1000, 2)
    x0, bottom, x1, _ = mos.gate_metal(size)
    assert bottom - width >= tech.METAL1_SPACE
    assert mos.strap(size)[1] - width >= tech.POLY_ENDCAP
    instance = mos.pmos_hv.generate(name="M0", params={"w": f"{2 * width / 1000:g}u", "l": "1u", "ng": 2})
    gate_cuts = [box for box in boxes_of(instance, "Cont") if box[1] > width]
    assert len(gate_cuts) == 7
    assert all(box[1] - width >= tech.GATE_CONT_TO_ACTIV for box in gate_cuts)
    assert all(x0 + tech.POLY_OVER_CONT <= box[0] and box[2] <= x1 - tech.POLY_OVER_CONT for box in gate_cuts)


def test_column_metal_meets_m1_d():
    for params in ({"w": "0.39u", "l": "4u"}, {"w": "0.58u", "l": "8u"}, {"w": "3.83u", "l": "8u"}):
        instance = mos.nmos_hv.generate(name="M0", params=params)
        for x0, y0, x1, y1 in boxes_of(instance, "Metal1"):
            assert (x1 - x0) * (y1 - y0) >= tech.METAL1_MIN_AREA


def test_ntap1_pin_is_b_on_metal1():
    tile = templates.ntap1.generate(name="T0")
    assert list(tile.pins) == ["B"]
    assert tile.pins["B"].xy.tolist() == [[140, 90], [640, 690]]
    assert boxes_of(tile, "NWell") == [(-240, -240, 1020, 1020)]
    with pytest.raises(ValueError, match="0.78 um square tie"):
        templates.ntap1.generate(name="T0", params={"size": 1000})


def test_well_ring_fills_its_inside_with_nwell():
    design = Design(name="ring", libname=LIBNAME)
    outer, right_metal = rings.well_ring(design, (0, 0, 2000, 1000))
    assert outer == (-780, -780, 3120, 2340)
    assert right_metal == (2480, 2980)
    wells = [element.xy.flatten().tolist() for element in design.rects.values() if element.layer[0] == "NWell"]
    assert wells == [[-1020, -1020, 3360, 2580]]
    tiles = [instance.cellname for instance in design.virtual_instances.values()]
    assert tiles == ["ntap1_tile"] * 14


# DRC of a PMOS group in a well ring and an NMOS group in a guard ring

PMOS_ROW = [("0.39u", "1u", 1), ("0.39u", "4u", 1), ("0.39u", "4u", 1, "shared"), ("0.78u", "1u", 2),
            ("1.56u", "1u", 4), ("9.54u", "2u", 2)]
NMOS_ROW = [("3.83u", "8u", 1), ("15.32u", "8u", 4), ("2.28u", "1u", 1), ("2.28u", "1u", 1, "shared"),
            ("0.58u", "8u", 1)]
RING_SPACE = 2000


def place_row(design, device, row, gap, y):
    """Devices left to right at an Activ gap of gap; a 'shared' one takes the last column of the one before."""
    template = mos.TEMPLATES[device]
    x, previous, extents = 0, None, []
    for index, (w, l, ng, *shared) in enumerate(row):
        params = {"w": w, "l": l, "ng": ng}
        size = mos.size_of(device, params)
        if shared:
            before_x, before = previous
            spot = mos.finger_grid(before.length, 1)[before.fingers, 0]
            x = before_x + int(spot[0])
        instance = template.generate(name=f"{device}{index}", params=params)
        instance.xy = np.array([x, y])
        design.append(instance)
        x0, y0, x1, y1 = mos.bbox_of(device, size)
        extents.append((x + x0, y + y0, x + x1, y + y1))
        previous = (x, size)
        x += mos.activ(size)[2] + gap
    return (min(box[0] for box in extents), min(box[1] for box in extents),
            max(box[2] for box in extents), max(box[3] for box in extents))


def rows_design(gap):
    design = Design(name=CELL, libname=LIBNAME)
    margin = tech.TGO_TO_ACTIV
    x0, y0, x1, y1 = place_row(design, "pmosHV", PMOS_ROW, gap, 0)
    outer, _ = rings.well_ring(design, (x0 - margin, y0 - margin, x1 + margin, y1 + margin))

    # the NMOS guard ring's top at RING_SPACE below the NWell
    top = max(mos.bbox_of("nmosHV", mos.size_of("nmosHV", {"w": w, "l": l, "ng": ng}))[3]
              for w, l, ng, *_ in NMOS_ROW)
    y = outer[1] - tech.NWELL_OVER_TIE - RING_SPACE - templates.TIE_SIZE - margin - top
    x0, y0, x1, y1 = place_row(design, "nmosHV", NMOS_ROW, gap, y)
    rings.guard_ring(design, (x0 - margin, y0 - margin, x1 + margin, y1 + margin))
    return design


@pytest.fixture(scope="module")
def rows_drc(kit_drc_pair, tmp_path_factory):
    # the rows at the Activ space on the left, and 5 nm closer on the right, in one run of the deck
    return kit_drc_pair(rows_design(tech.ACTIV_SPACE), rows_design(tech.ACTIV_SPACE - 5),
                        tmp_path_factory.mktemp("mos_rows"), CELL)


def test_rows_at_the_activ_space_are_drc_clean(rows_drc):
    known, sides = rows_drc
    assert MOS_RULES <= known, f"the DRC report lacks rules {sorted(MOS_RULES - known)}"
    assert sides["left"] == {}


def test_rows_closer_than_the_activ_space_break_act_b(rows_drc):
    known, sides = rows_drc
    assert set(sides["right"]) == {"Act.b"}


# the netlist's devices against the templates' grid

def test_every_finger_of_the_netlist_is_on_the_grid():
    import re
    text = (Path(__file__).resolve().parent.parent / "netlist" / "keel_iref.spice").read_text()
    off = []
    for line in text.splitlines():
        match = re.match(r"^(X\S+) .* sg13_hv_[np]mos w=(\S+)u l=\S+ ng=(\d+)$", line)
        if match:
            finger_nm = float(match.group(2)) * 1000 / int(match.group(3))
            if abs(finger_nm - 5 * round(finger_nm / 5)) > 1e-6:
                off.append(f"{match.group(1)} ({finger_nm:.2f} nm)")
    assert not off, "fingers off the 5 nm grid: " + ", ".join(off)
