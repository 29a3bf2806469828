import klayout.db as kdb
import pytest

import arrays
from power_keel import cli
from power_keel.layout import bjt, check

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
