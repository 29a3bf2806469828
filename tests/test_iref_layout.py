import copy
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

import arrays
from power_keel import cli, sizing
from power_keel.layout import check, iref
from power_keel.layout.tech import LAYERS

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "design" / "sizing.json"
WIDE = ROOT / "tests" / "cases" / "sizing_mirror_wide.json"
# the 4 pF gate-line capacitor that an earlier sizing chose
CAPPED = ROOT / "tests" / "cases" / "sizing_mirror_few.json"
OTHERS = ("keel_core", "keel_amp", "keel_bias", "keel_trim", "keel_startup")


def _build_cells(folder, sizing_path):
    spice = folder / "spice"
    spice.mkdir(parents=True, exist_ok=True)
    assert cli.main(["core", "--sizing", str(sizing_path), "--gds-dir", str(folder), "--spice-dir", str(spice)]) == 0
    for name in ("mirror", "bias", "amp", "trim", "startup"):
        assert cli.main([name, "--sizing", str(sizing_path), "--gds", str(folder / f"keel_{name}.gds"),
                         "--spice", str(spice / f"keel_{name}.spice")]) == 0


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    _build_cells(folder, SIZING)
    return folder


@pytest.fixture(scope="module")
def macro(cells):
    built = iref.build(sizing.load(SIZING, macro=True), cells)
    built.write(cells / "keel_iref.gds")
    return built


@pytest.fixture(scope="module")
def gds(macro, cells):
    return cells / "keel_iref.gds"


def _with_capacitor():
    data = copy.deepcopy(sizing.load(SIZING, macro=True))
    data["decoupling"] = copy.deepcopy(sizing.load(CAPPED)["decoupling"])
    assert iref.has_capacitor(data)
    return data


@pytest.fixture(scope="module")
def capped(cells, tmp_path_factory):
    built = iref.build(_with_capacitor(), cells)
    path = tmp_path_factory.mktemp("capped") / "keel_iref.gds"
    built.write(path)
    return built, path


def _read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cells()[0]


def _region(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def _outlines(layout, top):
    found = {}
    for instance in top.each_inst():
        found[instance.cell.name] = instance.cell.bbox().transformed(instance.trans)
    return found


# floorplan

def test_subcells_are_placed_as_references(gds):
    layout, top = _read(gds)
    assert top.name == "keel_iref"
    assert sorted(_outlines(layout, top)) == sorted(iref.SUBCELLS)
    # each subcell keeps its own cells, renamed after it
    for name in iref.SUBCELLS:
        children = [layout.cell(index).name for index in layout.cell(name).each_child_cell()]
        assert all(child.startswith(f"{name}__") for child in children)


def test_floorplan_follows_a_larger_mirror(macro, cells, tmp_path):
    for name in OTHERS:
        shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    spice = tmp_path / "keel_mirror.spice"
    assert cli.main(["mirror", "--sizing", str(WIDE), "--gds", str(tmp_path / "keel_mirror.gds"),
                     "--spice", str(spice)]) == 0
    wide = iref.build(sizing.load(WIDE, macro=True), tmp_path)

    before, after = macro.placed, wide.placed
    grown = after["keel_mirror"].box.height() - before["keel_mirror"].box.height()
    assert grown != 0
    assert after["keel_core"].box == before["keel_core"].box
    assert wide.plan["outline"].height() > macro.plan["outline"].height()
    for built in (macro, wide):
        assert built.plan["outline"].top == max(placed.box.top for placed in built.placed.values()) + iref.MARGIN

    # the trim cell rides on the mirror's OUT, the amplifier on the core's top
    for built in (macro, wide):
        out = built.placed["keel_mirror"].labels["OUT"][0][1]
        assert built.placed["keel_trim"].box.bottom - out.center().y == pytest.approx(1000, abs=5)
        inn = built.placed["keel_amp"].labels["INN"][0][1]
        assert inn.bottom < built.plan["row_a"] < inn.top


def test_capacitor_keeps_off_the_out_cells(capped):
    _, path = capped
    layout, top = _read(path)
    outlines = _outlines(layout, top)
    for name in ("MIM", "Metal5", "TopMetal1"):
        plate = _region(layout, top, name)
        assert not plate.is_empty()
        for cell in ("keel_mirror", "keel_trim", "keel_core"):
            assert (plate & kdb.Region(outlines[cell])).is_empty(), f"{name} over {cell}"
    # bias and start-up lie under it
    mim = _region(layout, top, "MIM")
    for cell in ("keel_bias", "keel_startup"):
        assert not (mim & kdb.Region(outlines[cell])).is_empty()


def test_capacitor_too_large_for_its_place_is_refused(cells):
    data = _with_capacitor()
    data["decoupling"].update(w_um=60.0, l_um=140.0)
    with pytest.raises(iref.MacroError, match="would cover keel_trim"):
        iref.build(data, cells)


def test_macro_without_capacitor(cells):
    data = copy.deepcopy(sizing.load(SIZING, macro=True))
    data["decoupling"] = {"kind": "none", "farad": 0.0}
    built = iref.build(data, cells)
    assert "cap" not in built.plan
    layers = {layer for layer, _, _ in built.shapes}
    assert not layers & {"MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5", "Via4"}
    # G still joins the bias and the start-up to the amplifier
    assert any(layer == "Metal4" and net == "G" for layer, _, net in built.shapes)


def test_both_variants_share_the_cells_places(macro, capped):
    built, _ = capped
    for name in iref.SUBCELLS:
        assert built.placed[name].box == macro.placed[name].box
    assert "cap" in built.plan


# wiring guard

def test_mirror_ring_tap_with_no_free_row_is_refused(macro):
    probe = copy.copy(macro)
    mirror = macro.placed["keel_mirror"]
    probe.shapes = list(macro.shapes) + [("Metal3", mirror.box.enlarged(2000, 0), "X")]
    with pytest.raises(iref.MacroError, match="no free Metal3 row"):
        iref._mirror_ring_tap(probe, mirror, mirror.box.right + 10000)


def test_wire_over_a_subcell_shape_is_reported(macro):
    probe = copy.copy(macro)
    probe.shapes = list(macro.shapes)
    track = macro.placed["keel_mirror"].labels["sa"][0][1]
    probe.shapes.append(("Metal3", kdb.Box(track.left + 1000, track.top + 100, track.left + 1300, track.top + 600),
                         "X"))
    [found] = probe.clashes()
    assert found.startswith("X on Metal3")


def test_touching_nets_are_reported_in_both_orders(macro):
    for first, second in (("P", "Q"), ("Q", "P")):
        probe = copy.copy(macro)
        probe.shapes = [("Metal3", kdb.Box(0, 0, 1000, 300), first), ("Metal3", kdb.Box(1000 + 200, 0, 2000, 300),
                                                                        second)]
        [found] = probe.shorts()
        assert f"{first} and {second}" in found
        probe.shapes[1] = ("Metal3", kdb.Box(1000 + 210, 0, 2000, 300), second)
        assert probe.shorts() == []


def test_missing_subcell_is_refused(tmp_path):
    with pytest.raises(iref.MacroError, match="keel_core.gds is missing"):
        iref.build(sizing.load(SIZING, macro=True), tmp_path)


def test_garbled_subcell_is_refused(cells, tmp_path):
    for name in iref.SUBCELLS:
        shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    (tmp_path / "keel_trim.gds").write_bytes((cells / "keel_trim.gds").read_bytes()[:300])
    with pytest.raises(iref.MacroError, match="keel_trim.gds is not a readable layout"):
        iref.build(sizing.load(SIZING, macro=True), tmp_path)


# labels and pins

def _nets(layout, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    stack = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
    regions = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name) for name in stack}
    for name in stack:
        l2n.connect(regions[name])
    for below, cut, above in zip(stack[0::2], stack[1::2], stack[2::2]):
        l2n.connect(regions[below], regions[cut])
        l2n.connect(regions[cut], regions[above])
    l2n.extract_netlist()
    return l2n, regions


def _top_texts(layout, top, name):
    number, _ = LAYERS[name]
    index = layout.find_layer(number, 25)
    if index is None:
        return []
    return [(shape.text_string, shape.text.trans.disp) for shape in top.shapes(index).each() if shape.is_text()]


def test_probes_are_labelled_in_the_top_cell(macro, gds):
    layout, top = _read(gds)
    l2n, regions = _nets(layout, top)
    found = {}
    for metal in ("Metal3", "Metal4"):
        for text, point in _top_texts(layout, top, metal):
            net = l2n.probe_net(regions[metal], kdb.Point(point.x, point.y))
            assert net is not None, f"{text} on {metal} lies on no metal"
            found[text] = (metal, net.cluster_id)
    assert set(iref.PROBED) <= set(found)

    # each probe sits on the net of the subcell's own label of that name
    owners = {"A": "keel_core", "B": "keel_core", "QB": "keel_core", "G": "keel_mirror", "PULLG": "keel_startup",
              "sf": "keel_mirror"}
    for net, cell in owners.items():
        metal, _ = macro.placed[cell].labels[net][0]
        inner = l2n.probe_net(regions[metal], macro.spots[(cell, net, metal)])
        assert inner is not None and inner.cluster_id == found[net][1], f"{net} is labelled off its net"


def test_a_label_off_its_net_is_caught(macro, gds, tmp_path):
    layout, top = _read(gds)
    a = macro.placed["keel_core"].labels["A"][0][1]
    b = macro.placed["keel_core"].labels["B"][0][1]
    index = layout.find_layer(*LAYERS["Metal4.text"])
    for shape in list(top.shapes(index).each()):
        if shape.text_string == "A":
            shape.text = kdb.Text("A", kdb.Trans(b.center().x, b.center().y))
    l2n, regions = _nets(layout, top)
    moved = l2n.probe_net(regions["Metal4"], b.center())
    assert moved.cluster_id != l2n.probe_net(regions["Metal4"], a.center()).cluster_id


def test_ports_are_on_metal3_or_metal4_at_the_edge(gds):
    layout, top = _read(gds)
    outline = _region(layout, top, "prBoundary").bbox()
    assert outline == top.bbox()
    ports = {}
    for metal in ("Metal3", "Metal4"):
        pins = _region(layout, top, f"{metal}.pin")
        drawn = _region(layout, top, metal)
        for text, point in _top_texts(layout, top, metal):
            if text not in iref.PORTS:
                continue
            spot = kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
            hits = [polygon.bbox() for polygon in pins.each() if polygon.bbox().overlaps(spot)]
            assert len(hits) == 1, f"{text}: no pin shape under its label"
            assert (kdb.Region(hits[0]) - drawn).is_empty(), f"{text}: pin off its metal"
            box = hits[0]
            assert outline.top in (box.top,) or outline.bottom == box.bottom or outline.left == box.left \
                or outline.right == box.right, f"{text} is not at the edge"
            ports[text] = metal
    assert sorted(ports) == sorted(iref.PORTS)


# layout check inside the hierarchy

@pytest.mark.parametrize("cell, options", [
    ("keel_core", {}),
    ("keel_mirror", {"wells": check.MIRROR_WELLS}),
    ("keel_amp", {"length_um": 2, "matched": ("f1", "f2"), "supply": "tail"}),
])
def test_layout_check_finds_each_family_in_the_macro(gds, cell, options):
    report = check.check(gds, within=cell, **options)
    assert report.passed, report.failures
    assert report.cell == f"{cell} in keel_iref"
    if cell == "keel_core":
        assert len(report.units) == 25 and report.rings[check.NPN].closed
        assert report.segments and report.rings[check.RESISTORS].closed
    if cell == "keel_mirror":
        assert report.rings[check.well_family("sf")].closed


def _wrapped(tmp_path, inner, copies):
    """inner's top cell placed copies times in a new top cell."""
    layout = kdb.Layout()
    layout.read(str(inner))
    child = layout.top_cells()[0]
    top = layout.create_cell("wrapper")
    for index in range(copies):
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(index * 200000, 0)))
    path = tmp_path / "wrapper.gds"
    layout.write(str(path))
    return path, child.name


def test_layout_check_within_a_cell_without_its_ring_fails(tmp_path):
    units = [(0, 0, "QA")] + [(x, y, "QB") for x in (-12000, 0, 12000) for y in (-12000, 0, 12000) if (x, y) != (0, 0)]
    path, name = _wrapped(tmp_path, arrays.draw(tmp_path / "bare.gds", units, ring=None), 1)
    report = check.check(path, within=name)
    assert not report.passed
    assert report.rings[check.NPN].missing


def test_layout_check_within_a_cell_placed_twice_or_absent_fails(gds, tmp_path):
    path, name = _wrapped(tmp_path, gds, 2)
    with pytest.raises(check.LayoutCheckError, match="places keel_mirror 2 times"):
        check.check(path, cellname="wrapper", within="keel_mirror")
    with pytest.raises(check.LayoutCheckError, match="no cell named keel_none"):
        check.check(gds, within="keel_none")
    assert cli.main(["layout-check", str(gds), "--within", "keel_none"]) == 2
    assert cli.main(["layout-check", str(gds), "--within", "keel_core"]) == 0


# the capacitor's apron and the gate line

def test_apron_rings_the_bottom_plate(macro, gds):
    layout, top = _read(gds)
    metal5 = _region(layout, top, "Metal5")
    mim = _region(layout, top, "MIM").bbox()
    plate = mim.enlarged(600, 600)
    left, bottom, _, _ = macro.plan["cap"]
    # VDD Metal5 reaches APRON past the plate on the left, right and bottom
    for probe in (kdb.Box(plate.left - iref.APRON, plate.center().y - 100, plate.left - iref.APRON + 200,
                          plate.center().y + 100),
                  kdb.Box(plate.right + iref.APRON - 200, plate.center().y - 100, plate.right + iref.APRON,
                          plate.center().y + 100),
                  kdb.Box(plate.center().x - 100, plate.bottom - iref.BOTTOM_APRON, plate.center().x + 100,
                          plate.bottom - iref.BOTTOM_APRON + 200)):
        assert (kdb.Region(probe) - metal5).is_empty(), probe
    island = [box for layer, box, net in macro.shapes if layer == "Metal5" and net == "G"]
    assert len(island) == 1
    vdd = kdb.Region([box for layer, box, net in macro.shapes if layer == "Metal5" and net == "VDD"])
    assert (vdd & kdb.Region(island[0].enlarged(900, 900))).is_empty()


def test_no_gate_row_below_the_amp_g_line(macro):
    amp_g = macro.placed["keel_amp"].labels["G"][0][1]
    rows = [box for layer, box, net in macro.shapes if net == "G" and layer == "Metal3" and box.width() > 2000
            and box.top < amp_g.bottom]
    assert rows == []
    # the start-up's riser lands on the bias cell's G line
    bias_g = macro.placed["keel_bias"].labels["G"][0][1]
    startup_g = macro.placed["keel_startup"].labels["G"][0][1]
    risers = [box for layer, box, net in macro.shapes if net == "G" and layer == "Metal4" and box.height() > 2000
              and box.bottom <= startup_g.center().y <= box.top]
    assert len(risers) == 1
    assert risers[0].top >= bias_g.bottom and bias_g.left <= risers[0].center().x <= bias_g.right


def test_floorplan_makes_room_for_a_short_core(cells, tmp_path):
    # the unit_ratio fault's design: N = 1, so the core is shorter than the bias cell and the start-up stacked
    data = copy.deepcopy(sizing.load(SIZING, macro=True))
    data["core"]["N"] = 1
    path = tmp_path / "sizing.json"
    path.write_text(__import__("json").dumps(data))
    for name in OTHERS[1:]:
        shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    shutil.copy(cells / "keel_mirror.gds", tmp_path / "keel_mirror.gds")
    spice = tmp_path / "spice"
    spice.mkdir()
    assert cli.main(["core", "--sizing", str(path), "--gds-dir", str(tmp_path), "--spice-dir", str(spice)]) == 0
    built = iref.build(sizing.load(path, macro=True), tmp_path)
    placed = built.placed
    assert placed["keel_core"].box.height() < sizing_core_height(cells)
    assert placed["keel_amp"].box.bottom >= placed["keel_bias"].box.top + iref.GAP
    inn = placed["keel_amp"].labels["INN"][0][1]
    assert inn.bottom < built.plan["row_a"] < inn.top


def sizing_core_height(cells):
    layout = kdb.Layout()
    layout.read(str(cells / "keel_core.gds"))
    return layout.top_cells()[0].bbox().height()
