from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design

from power_keel.layout import resistors, templates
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
    **{kind: resistor_case(kind) for kind in resistors.KINDS},
}

# the emitter window and the resistor body are aligned on their centres, the tie on its corner
CENTRED = {"EmWind", "PolyRes"}


def draw_ours(device, path):
    design = Design(name=f"{device}_ours", libname=templates.LIBNAME)
    instance = CASES[device]["template"].generate(name="X0")
    instance.xy = np.array([0, 0])
    design.append(instance)
    write_design(design, path, cellname=f"{device}_ours")
    return path


def draw_kit(kit, folder, device):
    spec = {"top": f"{device}_kit",
            "placements": [{"device": device, "params": CASES[device]["params"], "x": KIT_SPOT[0], "y": KIT_SPOT[1]}]}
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


def shape_differences(ours, kit):
    """One line per layer whose merged shapes or bounding box differ."""
    lines = []
    empty = (kdb.Region(), set())
    for key in sorted(set(ours) | set(kit)):
        our_region, kit_region = ours.get(key, empty)[0], kit.get(key, empty)[0]
        xor = our_region ^ kit_region
        if not xor.is_empty() or our_region.bbox() != kit_region.bbox():
            area = xor.area() * DBU_UM * DBU_UM
            lines.append(f"{layer_label(key)}: XOR {area:.6f} um2, "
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


@pytest.mark.parametrize("device", sorted(CASES))
def test_template_shapes_match_kit_pcell(device, drawn):
    ours, kit_layers = drawn[device]
    assert ours and kit_layers
    _judge(device, shape_differences(ours, kit_layers), "shapes")


# The kit's LVS extracts a ptap1 device wherever a 'sub!' text touches
# Substrate. Our guard ring tiles are plain ties that the schematic does not
# hold as devices, so their text stays out (miss:pcell_geometry:ptap1_sub_text).
#
# The resistor PCells write their own estimate of R on TEXT ('rppd r=7333.676')
# and the kind on HeatRes. Neither the kit's DRC nor its LVS reads a text at a
# resistor, so our segments draw no texts (miss:pcell_geometry:resistor_texts).
TEXT_CASES = [
    "npn13G2",
    pytest.param("ptap1", marks=pytest.mark.xfail(strict=True, reason="miss:pcell_geometry:ptap1_sub_text")),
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
