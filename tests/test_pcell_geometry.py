from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design

from power_keel import sizing
from power_keel.layout import cap, mos, resistors, templates
from power_keel.layout.gds import write_design
from power_keel.layout.tech import DBU_UM, LAYERS

ROOT = Path(__file__).resolve().parent.parent
LAYER_NAMES = {pair: name for name, pair in LAYERS.items()}

# the kit cell goes off the origin, so the alignment has real work to do
KIT_SPOT = (12.5, -7.25)


def pcell_length(nm):
    return f"{nm * DBU_UM:g}u"


def resistor_case(kind):
    params = {"w": pcell_length(resistors.SEGMENT_W_NM), "l": pcell_length(resistors.SEGMENT_L_NM)}
    if kind != "rsil":
        params["b"] = "0"
    return {"template": resistors.TEMPLATES[kind], "params": params, "anchor": "PolyRes"}


CASES = {
    "npn13G2": {
        "template": templates.npn13g2,
        "params": {"Nx": "1", "le": pcell_length(templates.NPN_LE_NM), "we": pcell_length(templates.NPN_WE_NM)},
        "anchor": "EmWind",
    },
    "ptap1": {
        "template": templates.ptap1,
        "params": {"w": pcell_length(templates.TIE_SIZE), "l": pcell_length(templates.TIE_SIZE)},
        "anchor": "Activ",
    },
    "ntap1": {
        "template": templates.ntap1,
        "params": {"w": pcell_length(templates.TIE_SIZE), "l": pcell_length(templates.TIE_SIZE)},
        "anchor": "Activ",
    },
    **{kind: resistor_case(kind) for kind in resistors.KINDS},
}

# hv MOS at the sizes of keel_iref: the mirror's 0.39 um fingers at l = 4u and
# 1u, the sinks' 3.83 um and the cascodes' 2.28 um fingers. The input pair's
# w = 33.4u over ng = 7 gives fingers off the 5 nm grid, which our template
# refuses, so it is compared at the 4.77 um finger that the PCell draws for it.
MOS_SIZES = {
    "pmosHV_0.39x4": ("pmosHV", "0.39u", "4u", 1),
    "pmosHV_0.39x4_ng2": ("pmosHV", "0.78u", "4u", 2),
    "pmosHV_0.39x1": ("pmosHV", "0.39u", "1u", 1),
    "pmosHV_0.39x1_ng4": ("pmosHV", "1.56u", "1u", 4),
    "pmosHV_4.77x2_ng7": ("pmosHV", "33.39u", "2u", 7),
    "nmosHV_3.83x8": ("nmosHV", "3.83u", "8u", 1),
    "nmosHV_3.83x8_ng4": ("nmosHV", "15.32u", "8u", 4),
    "nmosHV_2.28x1": ("nmosHV", "2.28u", "1u", 1),
}
for case, (device, w, l, ng) in MOS_SIZES.items():
    CASES[case] = {"template": mos.TEMPLATES[device], "device": device, "anchor": "Activ",
                   "params": {"w": w, "l": l, "ng": str(ng)}, "ours": {"w": w, "l": l, "ng": ng}}
# the gate-line capacitor at the size of design/sizing.json, or at the 4 pF of
# 80d2f34 where the sizing has none, and at a size whose Vmim array is not centred
# on the 5 nm grid
# the committed design has no gate-line capacitor, so the template is compared at the 4 pF plate it once had
_PLATE = sizing.load(ROOT / "design" / "sizing.json").get("decoupling") or {}
DECOUPLING = _PLATE if _PLATE.get("kind") == "cap_cmim" else {"w_um": 51.6, "l_um": 51.6}
CAP_SIZES = {"cmim_sizing": (f"{DECOUPLING['w_um']:g}u", f"{DECOUPLING['l_um']:g}u"), "cmim_7.37x12.05": ("7.37u", "12.05u")}
for case, (w, l) in CAP_SIZES.items():
    CASES[case] = {"template": cap.cap_cmim, "device": "cmim", "anchor": "MIM", "params": {"w": w, "l": l},
                   "ours": {"w": w, "l": l}}

NARROW_MOS = [case for case, (device, w, l, ng) in MOS_SIZES.items()
              if mos.size_of(device, CASES[case]["ours"]).finger < mos.LEAST_COLUMN_METAL]

# the emitter window and the resistor body are aligned on their centres, the tie on its corner
CENTRED = {"EmWind", "PolyRes"}


def draw_ours(device, path):
    design = Design(name=f"{device}_ours", libname=templates.LIBNAME)
    instance = CASES[device]["template"].generate(name="X0", params=CASES[device].get("ours"))
    instance.xy = np.array([0, 0])
    design.append(instance)
    write_design(design, path, cellname=f"{device}_ours")
    return path


def draw_kit(kit, folder, device):
    spec = {"top": f"{device}_kit",
            "placements": [{"device": CASES[device].get("device", device), "params": CASES[device]["params"],
                            "x": KIT_SPOT[0], "y": KIT_SPOT[1]}]}
    result, out_path = kit(folder, spec)
    assert result.returncode == 0, f"kit_pcells.py failed:\n{result.stdout}{result.stderr}"
    return out_path


# reading back

def read_layers(path):
    """Merged region and texts of every layer with shapes, flattened from the single top cell."""
    layout = kdb.Layout()
    layout.read(str(path))
    assert layout.dbu == pytest.approx(DBU_UM), f"{path} has a database unit of {layout.dbu} um"
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path} has top cells {[cell.name for cell in tops]}"

    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = kdb.Region(tops[0].begin_shapes_rec(index)).merged()
        texts = set()
        walker = tops[0].begin_shapes_rec(index)
        while not walker.at_end():
            if walker.shape().is_text():
                text = walker.shape().text.transformed(walker.trans())
                texts.add((text.string, text.x, text.y))
            walker.next()
        if not region.is_empty() or texts:
            found[(info.layer, info.datatype)] = (region, texts)
    return found


def anchor(layers, device):
    name = CASES[device]["anchor"]
    region = layers.get(LAYERS[name], (kdb.Region(), set()))[0]
    assert region.count() == 1, f"{device}: expected one {name} shape to align on, found {region.count()}"
    box = region.bbox()
    if name in CENTRED:
        assert (box.left + box.right) % 2 == 0 and (box.bottom + box.top) % 2 == 0, \
            f"{device}: {name} {box} has its centre off the 1 nm grid"
        return kdb.Vector(box.center().x, box.center().y)
    return kdb.Vector(box.left, box.bottom)


def moved(layers, shift):
    return {key: (region.moved(shift), {(string, x + shift.x, y + shift.y) for string, x, y in texts})
            for key, (region, texts) in layers.items()}


# comparison

def layer_label(key):
    name = LAYER_NAMES.get(key)
    return f"{name} ({key[0]}/{key[1]})" if name else f"{key[0]}/{key[1]}"


def box_um(box):
    if box.empty():
        return "none"
    return (f"({box.left * DBU_UM:.3f}, {box.bottom * DBU_UM:.3f}; "
            f"{box.right * DBU_UM:.3f}, {box.top * DBU_UM:.3f})")


def text_um(texts):
    return ", ".join(f"'{string}' at ({x * DBU_UM:.3f}, {y * DBU_UM:.3f})" for string, x, y in sorted(texts))


def shape_differences(ours, kit, window=None):
    """One line per layer whose merged shapes or bounding box differ, inside window if one is given."""
    lines = {}
    empty = (kdb.Region(), set())
    for key in sorted(set(ours) | set(kit)):
        our_region, kit_region = ours.get(key, empty)[0], kit.get(key, empty)[0]
        if window is not None:
            our_region, kit_region = our_region & window, kit_region & window
        xor = our_region ^ kit_region
        if not xor.is_empty() or our_region.bbox() != kit_region.bbox():
            area = xor.area() * DBU_UM * DBU_UM
            lines[key] = (f"{layer_label(key)}: XOR {area:.6f} um2, "
                          f"ours {box_um(our_region.bbox())}, kit {box_um(kit_region.bbox())}")
    return lines


def text_differences(ours, kit):
    """One line per layer whose texts differ in string or place."""
    lines = []
    empty = (kdb.Region(), set())
    for key in sorted(set(ours) | set(kit)):
        our_texts, kit_texts = ours.get(key, empty)[1], kit.get(key, empty)[1]
        if our_texts != kit_texts:
            lines.append(f"{layer_label(key)} texts: only ours [{text_um(our_texts - kit_texts)}], "
                         f"only kit [{text_um(kit_texts - our_texts)}]")
    return lines


@pytest.fixture(scope="module")
def drawn(kit, tmp_path_factory):
    """Our template and the kit PCell of each device, aligned, as layer maps."""
    found = {}
    for device in CASES:
        folder = tmp_path_factory.mktemp(device)
        ours = read_layers(draw_ours(device, folder / "ours.gds"))
        kit_layers = read_layers(draw_kit(kit, folder / "kit", device))
        found[device] = (ours, moved(kit_layers, anchor(ours, device) - anchor(kit_layers, device)))
    return found


def _judge(device, found, what):
    if found:
        report = f"{device}: {what} of our template and the kit PCell differ\n  " + "\n  ".join(found)
        print(report)
        pytest.fail(report)


# Layers that differ from the PCell on purpose, by case, each under its miss.
MISS_REASONS = {
    "mos_gate_head": "our gates join in a poly strap above Activ with a row of contacts and the Metal1 bar "
                     "of G, where the PCell leaves each gate bare",
    "mos_pins": "every pin of ours is on Metal1, each S and D column and G, where the PCell pins the first S "
                "and D on Metal1 and G on GatPoly",
    "pmos_substrate_pin": "pmosHV draws its B pin as a Substrate square on the last column, and our body is "
                          "reached through the ntap1 tie instead",
    "ntap1_nbulay": "ntap1 draws nBuLay under its tie, which ours leaves to the nBuLay that the kit generates "
                    "under wide NWell, to keep the NBL spacings of up to 1 um to other Activ off every tie",
    "ntap1_well_pin": "ntap1 draws its WELL terminal on NWell.pin, and our tie has its one pin B on Metal1",
    "ntap1_well_text": "our ntap1 tile has no 'well' text on TEXT and NWell, which would make the whole NWell "
                       "of its PMOS group the well of an ntap1 device",
    "mos_narrow_column_metal": "on 0.39 um fingers our column Metal1 reaches below Activ to meet M1.d, which "
                               "the PCell's columns of 0.0624 um2 miss",
}
MOS_MISSES = {"GatPoly": "mos_gate_head", "Cont": "mos_gate_head", "Metal1": "mos_gate_head",
              "Metal1.pin": "mos_pins", "GatPoly.pin": "mos_pins"}
SHAPE_MISSES = {
    "ntap1": {"nBuLay": "ntap1_nbulay", "NWell.pin": "ntap1_well_pin"},
    **{case: dict(MOS_MISSES, **({"Substrate": "pmos_substrate_pin"} if device == "pmosHV" else {}))
       for case, (device, *_) in MOS_SIZES.items()},
}


def miss(name):
    return pytest.mark.xfail(strict=True, raises=pytest.fail.Exception,
                             reason=f"miss:pcell_geometry:{name}: {MISS_REASONS[name]}")


@pytest.mark.parametrize("device", sorted(CASES))
def test_template_shapes_match_kit_pcell(device, drawn):
    ours, kit_layers = drawn[device]
    assert ours and kit_layers
    listed = {LAYERS[name] for name in SHAPE_MISSES.get(device, {})}
    found = shape_differences(ours, kit_layers)
    _judge(device, [line for key, line in found.items() if key not in listed], "shapes")


@pytest.mark.parametrize("device, name", [
    pytest.param(device, name, marks=miss(missed), id=f"{device}-{name}")
    for device, layers in SHAPE_MISSES.items() for name, missed in layers.items()])
def test_listed_layer_matches_kit_pcell(device, name, drawn):
    ours, kit_layers = drawn[device]
    found = shape_differences(ours, kit_layers)
    _judge(device, [found[LAYERS[name]]] if LAYERS[name] in found else [], "shapes")


# Below the end of the PCell's gates, where our gate head does not reach, the
# gates, contacts and Metal1 must match. On 0.39 um fingers our column Metal1
# runs on below Activ to meet M1.d (0.09 um2), which the PCell's 0.0624 um2
# misses (miss:pcell_geometry:mos_narrow_column_metal).
FAR = 10 ** 8
BODY_CASES = [
    pytest.param(case, name, marks=[miss("mos_narrow_column_metal")] if name == "Metal1" and case in NARROW_MOS
                 else [], id=f"{case}-{name}")
    for case in MOS_SIZES for name in ("GatPoly", "Cont", "Metal1")]


@pytest.mark.parametrize("device, name", BODY_CASES)
def test_mos_body_matches_kit_pcell(device, name, drawn):
    ours, kit_layers = drawn[device]
    top = kit_layers[LAYERS["GatPoly"]][0].bbox().top
    window = kdb.Region(kdb.Box(-FAR, -FAR, FAR, top))
    found = shape_differences(ours, kit_layers, window)
    assert LAYERS[name] in ours and LAYERS[name] in kit_layers
    _judge(device, [found[LAYERS[name]]] if LAYERS[name] in found else [], f"{name} below the gate head")


# The kit's LVS extracts a ptap1 device wherever a 'sub!' text touches
# Substrate. Our guard ring tiles are plain ties that the schematic does not
# hold as devices, so their text stays out (miss:pcell_geometry:ptap1_sub_text).
# The same holds for ntap1 and its 'well' text on TEXT and NWell, which would
# make the whole NWell of a PMOS group an ntap1 device
# (miss:pcell_geometry:ntap1_well_text).
#
# The resistor PCells write their own estimate of R on TEXT ('rppd r=7333.676')
# and the kind on HeatRes. Neither the kit's DRC nor its LVS reads a text at a
# resistor, so our segments draw no texts (miss:pcell_geometry:resistor_texts).
TEXT_CASES = [
    "npn13G2",
    *MOS_SIZES,
    *CAP_SIZES,
    pytest.param("ptap1", marks=pytest.mark.xfail(strict=True, reason="miss:pcell_geometry:ptap1_sub_text")),
    pytest.param("ntap1", marks=miss("ntap1_well_text")),
    *[pytest.param(kind, marks=pytest.mark.xfail(strict=True, reason="miss:pcell_geometry:resistor_texts"))
      for kind in resistors.KINDS],
]


@pytest.mark.parametrize("device", TEXT_CASES)
def test_template_texts_match_kit_pcell(device, drawn):
    ours, kit_layers = drawn[device]
    _judge(device, text_differences(ours, kit_layers), "texts")


# kit_pcells.py itself

def test_labels_sit_on_collector_and_base(kit, tmp_path):
    spec = {"placements": [{"device": "npn13G2", "params": CASES["npn13G2"]["params"],
                            "x": KIT_SPOT[0], "y": KIT_SPOT[1], "labels": {"C": "QA", "B": "QB"}}]}
    result, out_path = kit(tmp_path, spec)
    assert result.returncode == 0, f"kit_pcells.py failed:\n{result.stdout}{result.stderr}"

    layout = kdb.Layout()
    layout.read(str(out_path))
    assert [cell.name for cell in layout.each_cell()] == ["kit_cells"]
    layers = read_layers(out_path)
    window = layers[LAYERS["EmWind"]][0].bbox()
    metal1 = layers[LAYERS["Metal1"]][0]
    labels = {string: kdb.Point(x, y) for string, x, y in layers[LAYERS["Metal1.text"]][1]}
    assert set(labels) == {"QA", "QB"}

    for string, above in (("QA", True), ("QB", False)):
        hits = [polygon.bbox() for polygon in metal1.each() if polygon.bbox().contains(labels[string])]
        assert len(hits) == 1, f"{string} sits on {len(hits)} Metal1 shapes"
        assert hits[0].center() == labels[string]
        assert (hits[0].bottom >= window.top) if above else (hits[0].top <= window.bottom)


@pytest.mark.parametrize("raw, defines, message", [
    (None, ("out",), "no spec given"),
    (None, ("spec", "out"), "cannot read spec"),
    ("{\"placements\": [", ("spec", "out"), "not valid JSON"),
    ("{\"placements\": []}", ("spec", "out"), "holds no placements"),
    ("[{\"device\": \"npn13G2L\", \"x\": 0, \"y\": 0}]", ("spec", "out"), "is not one of"),
    ("[{\"device\": \"ptap1\", \"x\": 0}]", ("spec", "out"), "y is missing"),
    ("[{\"device\": \"ptap1\", \"params\": {\"width\": \"1u\"}, \"x\": 0, \"y\": 0}]", ("spec", "out"),
     "has no parameters"),
    ("[{\"device\": \"ptap1\", \"x\": 0, \"y\": 0, \"labels\": {\"C\": \"QA\"}}]", ("spec", "out"),
     "only written for npn13G2"),
    ("[{\"device\": \"ptap1\", \"x\": 0, \"y\": 0}]", ("spec",), "no output given"),
    ("[{\"device\": \"rppd\", \"params\": {\"b\": \"1\"}, \"x\": 0, \"y\": 0}]", ("spec", "out"),
     "b must be 0"),
])
def test_bad_spec_is_refused(kit, tmp_path, raw, defines, message):
    result, out_path = kit(tmp_path, raw=raw, defines=defines)
    assert result.returncode != 0
    assert message in result.stderr, result.stdout + result.stderr
    assert not out_path.exists()


@pytest.mark.parametrize("kind", resistors.KINDS)
def test_resistor_texts_left_out_are_the_kit_labels(kind, drawn):
    ours, kit_layers = drawn[kind]
    assert not any(texts for _, texts in ours.values()), f"{kind}: our segment draws texts"

    found = {key: texts for key, (_, texts) in kit_layers.items() if texts}
    assert set(found) == {LAYERS["TEXT"], LAYERS["HeatRes"]}, \
        f"{kind}: kit texts on {[layer_label(key) for key in found]}"
    [(label, x, y)] = found[LAYERS["TEXT"]]
    assert label.startswith(f"{kind} r=") and (x, y) == (0, 0), f"{kind}: TEXT '{label}' at ({x}, {y})"
    assert found[LAYERS["HeatRes"]] == {(kind, 0, 0)}
