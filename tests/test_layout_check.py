import math
from pathlib import Path

import klayout.db as kdb
import pytest

import arrays
from power_keel import cli, plan, sizing
from power_keel.layout import bjt, check, mirror

ROOT = Path(__file__).resolve().parent.parent

# Q2 on a ring of eight around the origin, 12 um apart so no two units touch
RING_OF_EIGHT = [(x, y, "QB") for x in (-12000, 0, 12000) for y in (-12000, 0, 12000) if (x, y) != (0, 0)]


def _case(tmp_path, q1=(0, 0), gap=None, ring=True, name="case.gds"):
    units = [(q1[0], q1[1], "QA")] + RING_OF_EIGHT
    outline = arrays.surround(units) if ring else None
    return arrays.draw(tmp_path / name, units, ring=outline, gap=gap)


def test_keel_bjt_passes(tmp_path):
    path = tmp_path / "keel_bjt.gds"
    bjt.write(8, path)
    report = check.check(path)
    assert report.passed, report.failures
    assert report.ring.closed and report.ring.enclosed == 25 and report.ring.net == "VSS"
    assert {name: len(group.units) for name, group in report.groups.items()} == {"QA": 1, "QB": 8, "VSS": 16}
    assert report.offset_um == pytest.approx(0.0, abs=1e-6)


def test_closed_ring_and_centred_pair(tmp_path):
    report = check.check(_case(tmp_path))
    assert report.passed, report.failures
    assert report.groups["QA"].centroid == pytest.approx((0.0, 0.0))
    assert report.groups["QB"].centroid == pytest.approx((0.0, 0.0))


def test_gap_of_one_grid_step_is_found(tmp_path):
    report = check.check(_case(tmp_path, gap=5))
    assert not report.ring.closed and not report.ring.missing
    assert any(text.startswith("guard ring of the npn13G2: open, gap at") for text in report.failures)
    outline = arrays.surround([(0, 0, "QA")] + RING_OF_EIGHT)
    [gap] = report.ring.gaps
    assert gap.left == outline[0] and gap.height() == 5


def test_missing_ring(tmp_path):
    report = check.check(_case(tmp_path, ring=False))
    assert report.ring.missing
    assert "guard ring of the npn13G2: missing, no p+ tap surrounds them" in report.failures


@pytest.mark.parametrize("shift, passes", [(495, True), (505, False)])
def test_centroid_limit(tmp_path, shift, passes):
    report = check.check(_case(tmp_path, q1=(shift, 0)))
    assert report.offset_um == pytest.approx(shift / 1000)
    assert report.passed is passes
    assert (not passes) == any(text.startswith("centroid: QA and QB are") for text in report.failures)


def test_centroid_limit_is_the_stated_one():
    assert check.CENTROID_TOLERANCE_UM == 0.5


def test_groups_in_both_orders():
    units = [check.Unit(0.0, 0.0, "QA", "QA"), check.Unit(2.0, 0.0, "QB", "QB"), check.Unit(4.0, 1.0, "QB", "QB")]
    forward = check.group_units(units)
    backward = check.group_units(list(reversed(units)))
    assert forward["QB"].centroid == backward["QB"].centroid == (3.0, 0.5)
    offset_ab, failures_ab = check.judge_centroid(forward, ("QA", "QB"))
    offset_ba, failures_ba = check.judge_centroid(backward, ("QB", "QA"))
    assert offset_ab == offset_ba == pytest.approx((9 + 0.25) ** 0.5)
    assert failures_ab and failures_ba


def test_unit_with_collector_and_base_apart_is_its_own_group():
    units = [check.Unit(0.0, 0.0, "QA", "QA"), check.Unit(1.0, 0.0, "QA", "X")]
    assert set(check.group_units(units)) == {"QA", "QA/X"}


def test_absent_group_fails():
    groups = check.group_units([check.Unit(0.0, 0.0, "QA", "QA")])
    offset, failures = check.judge_centroid(groups, ("QA", "QB"))
    assert offset is None and "no units on QB" in failures[0]


def test_missing_file(tmp_path):
    with pytest.raises(check.LayoutCheckError, match="no such file"):
        check.check(tmp_path / "none.gds")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(check.LayoutCheckError, match="not a readable layout"):
        check.check(path)


def test_empty_cell(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(check.LayoutCheckError, match="empty"):
        check.check(path)


def test_missing_layer(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("metal_only")
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "metal.gds"
    layout.write(str(path))
    with pytest.raises(check.LayoutCheckError, match="no shapes on Cont"):
        check.check(path)


def test_command_exit_status(tmp_path, capsys):
    assert cli.main(["layout-check", str(_case(tmp_path))]) == 0
    assert capsys.readouterr().out.rstrip().endswith("LAYOUT CHECK PASS")
    assert cli.main(["layout-check", str(_case(tmp_path, q1=(505, 0), name="moved.gds"))]) == 1
    assert capsys.readouterr().out.rstrip().endswith("LAYOUT CHECK FAIL")
    assert cli.main(["layout-check", str(tmp_path / "none.gds")]) == 2
    captured = capsys.readouterr()
    assert "no such file" in captured.err and "LAYOUT CHECK FAIL" in captured.out


def test_ring_on_another_net_fails(tmp_path):
    units = [(0, 0, "QA")] + RING_OF_EIGHT
    path = arrays.draw(tmp_path / "vdd.gds", units, ring=arrays.surround(units), ground="VDD")
    report = check.check(path)
    assert report.ring.closed
    assert "guard ring of the npn13G2: closed but tied to VDD, not VSS" in report.failures


def test_kit_pcells_in_a_known_pattern(kit, tmp_path):
    # QA at (0, 0) and (10, 0) um, QB at (0, 20), (10, 20) and (50, 40) um; by
    # hand the centroids are (5, 0) and (20, 26.667) um, 30.596 um apart, and
    # the PCell's own origin cancels in the difference
    npn = {"Nx": "1", "le": "0.9u", "we": "0.07u"}
    pattern = [((0, 0), "QA"), ((10, 0), "QA"), ((0, 20), "QB"), ((10, 20), "QB"), ((50, 40), "QB")]
    spec = {"top": "pattern", "placements": [
        {"device": "npn13G2", "params": npn, "x": x, "y": y, "labels": {"C": net, "B": net}}
        for (x, y), net in pattern]}
    result, path = kit(tmp_path, spec)
    assert result.returncode == 0, result.stderr

    report = check.check(path)
    assert {name: len(group.units) for name, group in report.groups.items()} == {"QA": 2, "QB": 3}
    (ax, ay), (bx, by) = report.groups["QA"].centroid, report.groups["QB"].centroid
    assert (bx - ax, by - ay) == pytest.approx((15.0, 26.667), abs=1e-3)
    assert report.offset_um == pytest.approx(30.596, abs=1e-3)
    assert report.ring.missing
    assert not report.passed


# resistor chains

def _resistor_case(tmp_path, shift=0, name="res.gds"):
    # R1 of A and of B and R0 as mirrored pairs about x = 0, a dummy at each end
    segments = [
        ("rppd", -12000, 0, "VSS", "VSS"),
        ("rppd", -9000 + shift, 0, "B", "QB"),
        ("rppd", -6000, 0, "B", "VSS"),
        ("rppd", -3000, 0, "A", "VSS"),
        ("rppd", 3000, 0, "A", "VSS"),
        ("rppd", 6000, 0, "B", "VSS"),
        ("rppd", 9000, 0, "B", "QB"),
        ("rppd", 12000, 0, "VSS", "VSS"),
    ]
    return arrays.draw_resistors(tmp_path / name, segments, ring=(-16000, -8000, 16000, 8000))


def test_resistor_chains_share_a_centroid(tmp_path):
    report = check.check(_resistor_case(tmp_path))
    assert report.passed, report.failures
    assert {name: len(group.units) for name, group in report.chains.items()} == \
        {"A-VSS": 2, "B-VSS": 2, "B-QB": 2, "VSS-VSS": 2}
    assert report.rings["resistors"].closed and report.rings["resistors"].enclosed == 8
    assert report.resistor_offset_um == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("shift, passes", [(990, True), (1010, False)])
def test_resistor_centroid_limit(tmp_path, shift, passes):
    report = check.check(_resistor_case(tmp_path, shift=shift))
    assert report.resistor_offset_um == pytest.approx(shift / 2000)
    assert report.passed is passes
    moved = [text for text in report.failures if text.startswith("resistor centroid:") and "B-QB" in text]
    assert (not passes) == bool(moved)


def test_series_chain_through_unlabelled_nets(tmp_path):
    segments = [
        ("rppd", 0, 0, "A", "link1"),
        ("rhigh", 2000, 0, "link2", "link1"),
        ("rppd", 4000, 0, "link2", "VSS"),
        ("rsil", 8000, 0, "B", "VSS"),
    ]
    report = check.check(arrays.draw_resistors(tmp_path / "chain.gds", segments, ring=(-4000, -8000, 12000, 8000)))
    assert set(report.chains) == {"A-VSS", "B-VSS"}
    assert report.chains["A-VSS"].kinds == {"rppd": 2, "rhigh": 1}
    assert report.chains["A-VSS"].centroid == pytest.approx((2.0, 0.0))
    assert report.chains["B-VSS"].kinds == {"rsil": 1}


def test_shared_centroid_in_both_orders():
    def group(name, x):
        return check.Group(name, [check.Segment("rppd", x, 0.0, ("X", "Y"))])

    near, far = group("A-VSS", 0.0), group("B-VSS", 0.3)
    odd = group("B-QB", 2.0)
    first = check.judge_shared_centroid({"A-VSS": near, "B-VSS": far, "B-QB": odd})
    second = check.judge_shared_centroid({"B-QB": odd, "B-VSS": far, "A-VSS": near})
    assert first[0] == second[0] == pytest.approx(2.0)
    assert first[1] == second[1] and "A-VSS and B-QB" in first[1][0]


def test_single_chain_fails():
    only = check.Group("A-VSS", [check.Segment("rppd", 0.0, 0.0, ("A", "VSS"))])
    offset, failures = check.judge_shared_centroid({"A-VSS": only})
    assert offset is None and "at least 2" in failures[0]


def test_resistors_without_ring(tmp_path):
    segments = [("rppd", 0, 0, "A", "VSS"), ("rppd", 2000, 0, "B", "VSS")]
    report = check.check(arrays.draw_resistors(tmp_path / "bare.gds", segments + [("rppd", 4000, 0, "VSS", "VSS")]))
    assert report.rings["resistors"].missing
    assert "guard ring of the resistors: missing, no p+ tap surrounds them" in report.failures


def test_cell_without_devices(tmp_path):
    path = arrays.draw(tmp_path / "ring_only.gds", [], ring=(0, 0, 20000, 20000))
    with pytest.raises(check.LayoutCheckError, match="no npn13G2 .*, no resistor .* and no MOS gate"):
        check.check(path)


# MOS fingers of keel_mirror

# sa, sb and sf point-symmetric about the origin on a 9.8 um by 0.64 um grid,
# a dummy at each end and a trim unit off the centre
MOS_FINGERS = [
    (-4900, -960, "sf", "OUT"), (4900, 960, "sf", "OUT"), (-4900, 960, "sf", "OUT"), (4900, -960, "sf", "OUT"),
    (-4900, -320, "sa", "A"), (4900, 320, "sa", "A"),
    (-4900, 320, "sb", "B"), (4900, -320, "sb", "B"),
    (-4900, -1600, "VDD", "VDD"), (4900, 1600, "VDD", "VDD"),
    (4900, 2240, "st0", "T0"),
]
MOS_RING = (-10000, -4000, 11000, 4000)


def _mos_case(tmp_path, fingers=MOS_FINGERS, name="fingers.gds", **options):
    options.setdefault("ring", MOS_RING)
    return arrays.draw_fingers(tmp_path / name, fingers, **options)


def _moved(fingers, index, dx=0, dy=0):
    x, y, drain, output = fingers[index]
    return fingers[:index] + [(x + dx, y + dy, drain, output)] + fingers[index + 1:]


@pytest.fixture(scope="module")
def mirror_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("mirror") / "keel_mirror.gds"
    mirror.write(plan.mirror_groups(sizing.load(ROOT / "design" / "sizing.json")), path)
    return path


def test_keel_mirror_passes(mirror_gds):
    report = check.check(mirror_gds, wells=check.MIRROR_WELLS)
    assert report.passed, report.failures
    counts = {name: len(group.units) for name, group in report.mos_groups.items()}
    assert counts == {"sa": 42, "sb": 39, "sf": 59, "st0": 1, "st1": 2, "st2": 4, "st3": 8, "st4": 16, "VDD": 60}
    outputs = {name: {finger.output for finger in group.units} for name, group in report.mos_groups.items()}
    # F's strips hold no cascode, so its fingers have nothing beyond their drain
    assert outputs == {"sa": {"A"}, "sb": {"B"}, "sf": {""}, "VDD": {""},
                       **{f"st{bit}": {f"T{bit}"} for bit in range(5)}}
    ring = report.rings[check.MOS]
    assert ring.closed and ring.enclosed == 231 and ring.net == "VDD"
    cascode = report.rings[check.well_family("sf")]
    assert cascode.closed and cascode.enclosed == 4 and cascode.net == "sf"
    assert report.pitch_um == 0.66
    assert report.mos_limit_um == pytest.approx(0.66 / 59 / 2)
    assert report.mos_offset_um < 1e-9
    reference = report.mos_groups["sf"]
    assert all(check.centroid_offset(group, reference) < 1e-9 for group in report.mos_groups.values())


def test_mirror_length_is_the_drawn_one():
    assert check.MIRROR_L_UM * 1000 == mirror.MIRROR_L
    assert check.MIRROR_L_UM == sizing.load(ROOT / "design" / "sizing.json")["mirror"]["l_um"]


def test_mirror_with_a_b_finger_moved_one_row(mirror_gds):
    report = check.check(mirror_gds)
    groups = report.mos_groups
    finger = groups["sb"].units[0]
    groups["sb"].units[0] = check.Finger(finger.x, finger.y + 0.66, finger.drain, finger.output)
    offset, limit, failures = check.judge_matched(groups, check.MIRROR_MATCHED, report.pitch_um)
    assert offset == pytest.approx(0.66 / 39)
    # sa and sf still share a centroid, so the worst pair is sb with either
    [failure] = failures
    assert failure.startswith("MOS centroid: s") and "sb" in failure
    assert failure.endswith(f"are {0.66 / 39:.4f} um apart, more than {limit:.4f} um")


def test_mos_case_passes(tmp_path):
    report = check.check(_mos_case(tmp_path))
    assert report.passed, report.failures
    assert {name: len(group.units) for name, group in report.mos_groups.items()} == \
        {"sa": 2, "sb": 2, "sf": 4, "VDD": 2, "st0": 1}
    assert report.rings[check.MOS].closed and report.rings[check.MOS].enclosed == 11
    assert report.pitch_um == 0.64 and report.mos_limit_um == pytest.approx(0.08)
    # the trim unit is reported but not judged
    trim = check.centroid_offset(report.mos_groups["st0"], report.mos_groups["sf"])
    assert trim == pytest.approx(math.hypot(4.9, 2.24))
    assert "st0           T0               1       4.900       2.240        5.3877" in check.format_report(report)


@pytest.mark.parametrize("shift, passes", [(315, True), (325, False)])
def test_mos_centroid_limit(tmp_path, shift, passes):
    # one of four fingers of sf moved along its row: the limit is 0.64 um / 4 / 2 = 80 nm
    report = check.check(_mos_case(tmp_path, _moved(MOS_FINGERS, 0, dx=shift)))
    assert report.pitch_um == 0.64
    assert report.mos_offset_um == pytest.approx(shift / 4000)
    assert report.passed is passes
    assert (not passes) == any(text.startswith("MOS centroid: sa and sf are") for text in report.failures)


def test_matched_groups_in_both_orders():
    def group(name, x, count):
        return check.Group(name, [check.Finger(x, 0.0, name)] * count)

    groups = {"sa": group("sa", 0.0, 3), "sb": group("sb", 0.1, 2), "sf": group("sf", -0.02, 5)}
    backward = dict(reversed(groups.items()))
    first = check.judge_matched(groups, ("sa", "sb", "sf"), 0.64)
    second = check.judge_matched(backward, ("sf", "sb", "sa"), 0.64)
    assert first == second
    offset, limit, failures = first
    assert offset == pytest.approx(0.12) and limit == pytest.approx(0.064)
    assert failures == ["MOS centroid: sb and sf are 0.1200 um apart, more than 0.0640 um"]
    assert check.largest_group(groups, ["sa", "sb", "sf"]) == check.largest_group(backward, ["sf", "sb", "sa"]) == "sf"


def test_least_pitch_in_both_orders():
    fingers = [check.Finger(0.0, 0.0, "sa"), check.Finger(0.0, 0.64, "sb"), check.Finger(9.8, 0.0, "sf"),
               check.Finger(9.8, 1.0, "sa")]
    assert check.finger_pitch(fingers) == check.finger_pitch(list(reversed(fingers))) == 0.64
    assert check.finger_pitch(fingers[:1]) is None


def test_matched_group_absent_or_alone_fails():
    groups = {"sa": check.Group("sa", [check.Finger(0.0, 0.0, "sa")])}
    assert "no fingers on sb, sf" in check.judge_matched(groups, check.MIRROR_MATCHED, 0.64)[2][0]
    assert "at least 2" in check.judge_matched(groups, ("sa", "sa"), 0.64)[2][0]
    groups["sb"] = check.Group("sb", [check.Finger(0.0, 0.0, "sb")])
    assert "no pitch" in check.judge_matched(groups, ("sa", "sb"), None)[2][0]


def test_missing_well_ring(tmp_path):
    report = check.check(_mos_case(tmp_path, ring=None))
    assert report.rings[check.MOS].missing
    assert "n-well ring of the MOS fingers: missing, no n+ tap in the n-well surrounds them" in report.failures


def test_ring_outside_the_well_is_missing(tmp_path):
    report = check.check(_mos_case(tmp_path, well=False))
    assert report.rings[check.MOS].missing and not report.passed


def test_open_well_ring(tmp_path):
    report = check.check(_mos_case(tmp_path, gap=5))
    assert not report.rings[check.MOS].closed and not report.rings[check.MOS].missing
    [gap] = report.rings[check.MOS].gaps
    assert gap.left == MOS_RING[0] and gap.height() == 5
    assert any(text.startswith("n-well ring of the MOS fingers: open, gap at") for text in report.failures)


def test_well_ring_on_another_net(tmp_path):
    report = check.check(_mos_case(tmp_path, ring_net="VSS"))
    assert "n-well ring of the MOS fingers: closed but tied to VSS, not VDD" in report.failures


def test_unlabelled_drain_fails(tmp_path):
    fingers = [(x, y, None if drain == "sb" else drain, output) for x, y, drain, output in MOS_FINGERS]
    report = check.check(_mos_case(tmp_path, fingers))
    assert not report.passed
    assert any(text.startswith("MOS centroid: no fingers on sb") for text in report.failures)


# the ring of the output cascode's own well, taken apart in a copy of keel_mirror

def _mirror_copy(mirror_gds, tmp_path, change):
    layout = kdb.Layout()
    layout.read(str(mirror_gds))
    change(layout, layout.cell(mirror.CELL))
    # a tile cell whose every instance went is no top cell of the copy
    for cell in layout.top_cells():
        if cell.name != mirror.CELL:
            layout.delete_cell(cell.cell_index())
    path = tmp_path / "changed.gds"
    layout.write(str(path))
    return path


def _tiles(layout, top):
    """Instances of the sf ring's tiles, the only ntap1 tiles of keel_mirror, by their x and y."""
    found = [instance for instance in top.each_inst() if layout.cell(instance.cell_index).name.startswith("ntap1")]
    return sorted(found, key=lambda instance: (instance.trans.disp.x, instance.trans.disp.y))


def test_missing_cascode_ring(mirror_gds, tmp_path):
    def drop_all(layout, top):
        for instance in _tiles(layout, top):
            instance.delete()

    report = check.check(_mirror_copy(mirror_gds, tmp_path, drop_all), wells=check.MIRROR_WELLS)
    assert ("n-well ring of the MOS on sf: missing, no n+ tap in the n-well surrounds them" in report.failures)
    assert report.rings[check.MOS].closed


def test_open_cascode_ring(mirror_gds, tmp_path):
    def drop_one(layout, top):
        tiles = _tiles(layout, top)
        right = max(instance.trans.disp.x for instance in tiles)
        side = [instance for instance in tiles if instance.trans.disp.x == right]
        side[len(side) // 2].delete()

    report = check.check(_mirror_copy(mirror_gds, tmp_path, drop_one), wells=check.MIRROR_WELLS)
    assert not report.rings[check.well_family("sf")].closed
    assert any(text.startswith("n-well ring of the MOS on sf: open, gap at") for text in report.failures)


def test_cascode_ring_on_another_net(mirror_gds, tmp_path):
    # the Via1 that tie the ring to the sf line are taken out and the ring labelled VDD
    design = mirror.build(plan.mirror_groups(sizing.load(ROOT / "design" / "sizing.json")))
    ties = design.params["cascode_ties"]

    def retie(layout, top):
        via = layout.layer(19, 0)
        for x, y in ties:
            for shape in list(top.shapes(via).each_overlapping(kdb.Box(x - 1, y - 1, x + 1, y + 1))):
                shape.delete()
        x, y = ties[0]
        top.shapes(layout.layer(8, 25)).insert(kdb.Text("VDD", kdb.Trans(x, y)))

    report = check.check(_mirror_copy(mirror_gds, tmp_path, retie), wells=check.MIRROR_WELLS)
    assert "n-well ring of the MOS on sf: closed but tied to VDD, not sf" in report.failures


def test_cascode_in_the_vdd_well_fails(tmp_path):
    # the loose fingers of MOS_FINGERS carry sf's cascode on their own strips, inside the VDD ring
    report = check.check(_mos_case(tmp_path), wells=check.MIRROR_WELLS)
    assert report.failures == ["n-well ring of the MOS on sf: closed but tied to VDD, not sf"]


def test_mirror_without_its_cascode_fails(tmp_path):
    fingers = [(x, y, drain, None if drain == "sf" else output) for x, y, drain, output in MOS_FINGERS]
    report = check.check(_mos_case(tmp_path, fingers, bare=("sf",)), wells=check.MIRROR_WELLS)
    assert report.failures == ["n-well ring of the MOS on sf: no MOS gate outside the matched fingers has sf on a side"]


def test_garbled_keel_mirror(mirror_gds, tmp_path):
    path = tmp_path / "cut.gds"
    path.write_bytes(mirror_gds.read_bytes()[:len(mirror_gds.read_bytes()) // 2])
    with pytest.raises(check.LayoutCheckError, match="not a readable layout"):
        check.check(path)


def test_mirror_command_exit_status(mirror_gds, tmp_path, capsys):
    assert cli.main(["layout-check", str(mirror_gds)]) == 0
    assert capsys.readouterr().out.rstrip().endswith("LAYOUT CHECK PASS")
    moved = _mos_case(tmp_path, _moved(MOS_FINGERS, 6, dy=-640 * 4), name="moved.gds")
    assert cli.main(["layout-check", str(moved)]) == 1
    assert "are 1.2800 um apart, more than 0.0800 um\nLAYOUT CHECK FAIL" in capsys.readouterr().out
    assert cli.main(["layout-check", str(tmp_path / "keel_mirror.gds")]) == 2
    captured = capsys.readouterr()
    assert "no such file" in captured.err and "LAYOUT CHECK FAIL" in captured.out
