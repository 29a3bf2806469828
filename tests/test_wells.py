import json

import pytest
import wells as cases

from power_keel import wells
from power_keel.layout import amp
from power_keel.layout.gds import write_design
from power_keel.layout.tech import NWELL_OVER_TIE
from power_keel.layout.templates import TIE_SIZE

from conftest import ROOT


def _ring_well_um(tiles_x, tiles_y):
    """Side lengths of the NWell of a ring of tiles_x by tiles_y ntap1 tiles, in um."""
    return ((tiles_x * TIE_SIZE + 2 * NWELL_OVER_TIE) / 1000, (tiles_y * TIE_SIZE + 2 * NWELL_OVER_TIE) / 1000)


# wells on and off the supply

def test_well_on_vdd_is_skipped_and_sf_is_reported(tmp_path):
    path = tmp_path / "case.gds"
    cases.draw_sf_case(path)
    found = wells.off_supply(path)
    assert [(well.cell, well.net) for well in found] == [("keel_mirror", "sf")]

    # 7 by 6 tiles inside the ring, 9 by 8 with it
    width, height = _ring_well_um(9, 8)
    assert found[0].area_um2 == pytest.approx(width * height, abs=1e-6)
    assert found[0].perimeter_um == pytest.approx(2 * (width + height), abs=1e-6)
    assert {well.net for well in wells.read(path)} == {"VDD", "sf"}


def test_supply_is_named_on_the_command_line(tmp_path, capsys):
    path = tmp_path / "case.gds"
    cases.draw_sf_case(path)
    assert wells.main([str(path), "--supply", "sf"]) == 0
    printed = capsys.readouterr().out
    assert "off sf: 1" in printed and "VDD" in printed.splitlines()[-1]


def test_rectangle_and_l_shape_against_hand_figures(tmp_path):
    rectangle = tmp_path / "rectangle.gds"
    cases.draw_shape(rectangle, [(0, 0, 6000, 2500)], [(400, 400, "tail")])
    found, = wells.off_supply(rectangle)
    assert (found.area_um2, found.perimeter_um) == pytest.approx((6.0 * 2.5, 2 * (6.0 + 2.5)))

    # an L of 6 um by 2 um with 2 um by 3 um on its left end: 12 + 6 um2, and the rim of its 6 by 5 um box
    shape = tmp_path / "l_shape.gds"
    cases.draw_shape(shape, [(0, 0, 6000, 2000), (0, 2000, 2000, 5000)], [(400, 400, "tail")])
    found, = wells.off_supply(shape)
    assert found.net == "tail"
    assert (found.area_um2, found.perimeter_um) == pytest.approx((18.0, 22.0))


def test_wells_apart_are_reported_apart_in_order(tmp_path):
    path = tmp_path / "two.gds"
    cases.draw_shape(path, [(10000, 0, 14000, 3000), (0, 0, 4000, 2000)], [(11000, 500, "sf"), (500, 500, "tail")])
    assert [(well.net, well.area_um2) for well in wells.off_supply(path)] == [("tail", pytest.approx(8.0)),
                                                                              ("sf", pytest.approx(12.0))]


# wells that can't be read

def test_tie_without_label_is_refused(tmp_path, capsys):
    path = tmp_path / "unlabelled.gds"
    cases.draw(path, [((0, 0, 4 * TIE_SIZE, 3 * TIE_SIZE), None)])
    with pytest.raises(wells.WellError, match=r"n\+ tie is on a net without a label"):
        wells.read(path)
    assert wells.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("wells: ")


def test_well_without_tie_is_refused(tmp_path):
    path = tmp_path / "bare.gds"
    cases.draw_shape(path, [(0, 0, 3000, 3000), (5000, 0, 8000, 3000)], [(400, 400, "sf")])
    with pytest.raises(wells.WellError, match=r"n-well at \(5\.000, 0\.000\) .*no n\+ tie"):
        wells.read(path)


def test_ties_on_two_nets_are_refused(tmp_path):
    path = tmp_path / "two_nets.gds"
    cases.draw_shape(path, [(0, 0, 6000, 2000)], [(400, 400, "sf"), (4000, 400, "tail")])
    with pytest.raises(wells.WellError, match=r"on 2 nets \(sf, tail\)"):
        wells.read(path)


@pytest.mark.parametrize("content", [None, b"", b"not a layout\n"])
def test_missing_empty_or_garbled_file_fails_with_one_line(tmp_path, capsys, content):
    path = tmp_path / "cell.gds"
    if content is not None:
        path.write_bytes(content)
    assert wells.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and str(path) in error


# keel_amp's pair

def test_pair_well_of_keel_amp_against_its_tiles(tmp_path):
    data = json.loads((ROOT / "design" / "sizing.json").read_text())
    design = amp.build(data)
    path = tmp_path / "keel_amp.gds"
    write_design(design, path, amp.CELL)

    # the pair's ring: its ntap1 tiles span these many tile pitches across and up
    tiles = [item.xy for name, item in design.items() if str(name).startswith("TAIL_TIE")]
    across = (max(x for x, _ in tiles) - min(x for x, _ in tiles)) // TIE_SIZE + 1
    up = (max(y for _, y in tiles) - min(y for _, y in tiles)) // TIE_SIZE + 1
    width, height = _ring_well_um(across, up)
    hand = (width * height, 2 * (width + height))

    found, = wells.off_supply(path)
    print(f"\nkeel_amp pair well: {across} by {up} tiles of {TIE_SIZE / 1000} um and {NWELL_OVER_TIE / 1000} um of "
          f"NWell round them, {width:.3f} by {height:.3f} um")
    print(f"by hand: {hand[0]:.4f} um2, {hand[1]:.3f} um; from the GDS: {found.area_um2:.4f} um2, "
          f"{found.perimeter_um:.3f} um, on {found.net}")
    assert found.net == "tail"
    assert (found.area_um2, found.perimeter_um) == pytest.approx(hand, abs=1e-6)
