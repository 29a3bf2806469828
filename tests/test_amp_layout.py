import json
from pathlib import Path

import pytest

from power_keel import cli
from power_keel.layout import amp
from power_keel.netlist import amp as amp_netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())


def on_grid(data):
    """The pair in 8 fingers of 4.175 um and the loads in 8 of 0.395 um, both on the 5 nm grid."""
    data["amplifier"]["pair"].update(w_um=33.4, ng=8)
    data["amplifier"]["load"]["w_um"] = 3.16
    return data


@pytest.fixture(scope="module")
def design():
    return amp.build(on_grid(json.loads(json.dumps(DESIGN))))


def rows_of(design):
    """Pair fingers by row, each row left to right, as (half, x, y) in nm."""
    rows = {}
    for finger in design.params["fingers"]:
        rows.setdefault(finger[2], []).append(finger)
    return [sorted(row, key=lambda finger: finger[1]) for _, row in sorted(rows.items())]


def test_pair_halves_share_one_centroid(design):
    centres = {}
    for half, x, y in design.params["fingers"]:
        centres.setdefault(half, []).append((x, y))
    assert len(centres["A"]) == len(centres["B"]) == 8
    centroid = {half: (sum(x for x, _ in spots) / len(spots), sum(y for _, y in spots) / len(spots))
                for half, spots in centres.items() if half != "D"}
    assert centroid["A"] == pytest.approx(centroid["B"], abs=1e-6)


def test_every_pair_row_ends_in_a_dummy(design):
    rows = rows_of(design)
    assert len(rows) == amp.PAIR_ROWS
    for row in rows:
        halves = [half for half, _, _ in row]
        assert halves[0] == halves[-1] == "D"
        assert "D" not in halves[1:-1]


def test_ports_are_labelled_on_metal2_or_above(design):
    pins = {pin.netname: pin.layer[0] for pin in design.pins.values()}
    assert set(pins) == set(amp.PORTS)
    assert all(layer_name in ("Metal2", "Metal3", "Metal4") for layer_name in pins.values())


def test_wells_keep_nw_b1_apart(design):
    wells = sorted((element.xy[0][1], element.xy[1][1]) for element in design.rects.values()
                   if element.layer[0] == "NWell")
    assert len(wells) == 2
    (_, pair_top), (vdd_bottom, _) = wells
    assert vdd_bottom - pair_top >= 1800


def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "netlist" / "keel_amp.spice").read_text() == amp_netlist.schematic(DESIGN)


def test_off_grid_pair_leaves_both_outputs(capsys, sizing_copy, tmp_path):
    gds, spice = tmp_path / "keel_amp.gds", tmp_path / "keel_amp.spice"
    for path in (gds, spice):
        path.write_text("old\n")
    sizing = sizing_copy(lambda data: on_grid(data)["amplifier"]["pair"].update(ng=7))
    status = cli.main(["amp", "--sizing", str(sizing), "--gds", str(gds), "--spice", str(spice)])
    assert status == 2
    assert "MP: pmosHV: w = 33.4u over ng = 7 gives fingers of 4771.43 nm" in capsys.readouterr().err
    assert gds.read_text() == spice.read_text() == "old\n"


def test_sinks_other_than_two_in_series_are_refused():
    data = on_grid(json.loads(json.dumps(DESIGN)))
    data["amplifier"]["sink"]["stack"] = 3
    with pytest.raises(amp.AmpError, match="sink.stack = 3"):
        amp.build(data)
