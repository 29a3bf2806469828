import json
import math
from pathlib import Path

import pytest

from power_keel import cascode, sizer
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
NETLIST = ROOT / "netlist" / "keel_iref.spice"
BOUNDS = {"line_max": 0.05, "compliance_max": 0.2, "ratio_min": 0.995, "ratio_max": 1.005,
          "saturation_margin_min": 0.05}


def entry(psrr, line=0.003, compliance=0.01, ratio=1.001, margin=0.12):
    return {"least_psrr_db": psrr, "worst_line_pct_per_v": line, "worst_compliance_pct": compliance,
            "worst_ratio_fixed": ratio, "least_saturation_margin_v": margin}


# the rule

def test_the_limits_are_read_from_the_own_rows():
    assert cascode.limits(ROOT / "signoff" / "keel_iref.toml") == BOUNDS


def test_a_configuration_without_a_row_fails(tmp_path):
    config = tmp_path / "keel_iref.toml"
    config.write_text('[[spec]]\nname = "line_guard"\nfigure = "line.line_pct_per_v"\nmax = 0.05\n')
    with pytest.raises(cascode.CascodeError, match="no row compliance, mirror_ratio_fixed"):
        cascode.limits(config)


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_least_psrr_is_taken_in_either_order(order):
    items = [((1.0, 0.5), entry(44.0)), ((4.0, 0.5), entry(49.0)), ((8.0, 1.0), entry(47.5))]
    chosen, reason = cascode.choose(dict(items[::order]), BOUNDS)
    assert chosen == (4.0, 0.5)
    assert "49.00 dB" in reason and "3 candidates of 3" in reason


@pytest.mark.parametrize("field, value", [("line", 0.05001), ("compliance", 0.20001), ("ratio", 1.00501),
                                          ("ratio", 0.99499), ("margin", 0.04999), ("line", -1.0),
                                          ("compliance", -1.0)],
                         ids=["line just past", "compliance just past", "ratio just above", "ratio just below",
                              "margin just under", "broken line", "broken compliance"])
def test_a_candidate_just_past_a_limit_is_passed_over(field, value):
    table = {(4.0, 0.5): entry(49.0, **{field: value}), (2.0, 0.6): entry(46.0)}
    assert cascode.choose(table, BOUNDS)[0] == (2.0, 0.6)


@pytest.mark.parametrize("field, value", [("line", 0.05), ("compliance", 0.2), ("ratio", 1.005), ("ratio", 0.995),
                                          ("margin", 0.05)])
def test_a_candidate_at_a_limit_holds(field, value):
    table = {(4.0, 0.5): entry(49.0, **{field: value}), (2.0, 0.6): entry(46.0)}
    assert cascode.choose(table, BOUNDS)[0] == (4.0, 0.5)


def test_a_tie_goes_to_the_smaller_gate():
    table = {(4.0, 0.5): entry(48.0), (2.0, 0.6): entry(48.0), (1.0, 1.0): entry(48.0)}
    assert cascode.choose(table, BOUNDS)[0] == (1.0, 1.0)


def test_an_empty_table_is_refused():
    with pytest.raises(cascode.CascodeError, match="no candidate was evaluated"):
        cascode.choose({}, BOUNDS)


def test_no_candidate_holding_is_refused():
    with pytest.raises(cascode.CascodeError, match="no candidate keeps"):
        cascode.choose({(1.0, 1.0): entry(23.0, line=0.6, compliance=0.8, ratio=0.58, margin=-0.2)}, BOUNDS)


@pytest.mark.parametrize("broken", [{"least_psrr_db": 48.0}, entry(math.nan), entry("48"), entry(48.0, ratio=None)])
def test_a_garbled_candidate_is_refused(broken):
    with pytest.raises(cascode.CascodeError, match="no finite"):
        cascode.choose({(4.0, 0.5): broken}, BOUNDS)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_of_each_figure_in_either_order(order):
    corners = [("tt", {"psrr_db": 49.9, "line_pct_per_v": 0.0022, "compliance_pct": 0.008, "ratio_fixed": 1.0007,
                       "saturation_margin_v": 0.17}),
               ("ss_cold", {"psrr_db": 49.5, "line_pct_per_v": 0.0021, "compliance_pct": 0.005, "ratio_fixed": 0.998,
                            "saturation_margin_v": 0.12}),
               ("ff_cold", {"psrr_db": 50.5, "line_pct_per_v": 0.0030, "compliance_pct": 0.011,
                            "ratio_fixed": 1.0009, "saturation_margin_v": 0.21})]
    found = cascode.summary(dict(corners[::order]))
    assert (found["least_psrr_db"], found["least_psrr_db_corner"]) == (49.5, "ss_cold")
    assert (found["worst_line_pct_per_v"], found["worst_line_pct_per_v_corner"]) == (0.0030, "ff_cold")
    assert (found["worst_compliance_pct"], found["worst_compliance_pct_corner"]) == (0.011, "ff_cold")
    assert (found["worst_ratio_fixed"], found["worst_ratio_fixed_corner"]) == (0.998, "ss_cold")
    assert (found["least_saturation_margin_v"], found["least_saturation_margin_v_corner"]) == (0.12, "ss_cold")


def test_summary_keeps_a_broken_line_run():
    corners = {"tt": {"psrr_db": 49.9, "line_pct_per_v": 0.0022, "compliance_pct": 0.008, "ratio_fixed": 1.0,
                      "saturation_margin_v": 0.17},
               "sf": {"psrr_db": 49.9, "line_pct_per_v": -1.0, "compliance_pct": 0.008, "ratio_fixed": 1.0,
                      "saturation_margin_v": 0.17}}
    found = cascode.summary(corners)
    assert found["worst_line_pct_per_v"] == -1.0 and not cascode.holds(found, BOUNDS)


@pytest.mark.parametrize("broken", [{}, {"tt": {"psrr_db": 49.0}},
                                    {"tt": {"psrr_db": 49.0, "line_pct_per_v": math.inf, "compliance_pct": 0.01,
                                            "ratio_fixed": 1.0, "saturation_margin_v": 0.1}},
                                    {"tt": {"psrr_db": 49.0, "line_pct_per_v": 0.01, "compliance_pct": 0.01,
                                            "ratio_fixed": 1.0}}])
def test_summary_of_a_missing_figure_fails(broken):
    with pytest.raises(cascode.CascodeError):
        cascode.summary(broken)


# the candidates and their wells

@pytest.mark.parametrize("width, fingers, finger", [(1.0, 1, 1.0), (4.0, 1, 4.0), (5.0, 1, 5.0), (8.0, 2, 4.0),
                                                    (5.01, 2, 2.505)])
def test_a_candidate_has_the_fewest_fingers_of_at_most_the_widest(width, fingers, finger):
    stage = cascode.stage(width, 0.5)
    assert (stage["fingers"], stage["finger_w_um"]) == (fingers, finger)
    assert round(stage["finger_w_um"] * 1000) % 5 == 0


def test_the_well_of_one_finger_by_hand():
    # W = 4 um, L = 0.5 um in one finger: Activ 1.18 um by 4 um; NWell 0.62 um over it across, and up to
    # 0.62 um over it and over the gate strap (0.48 um) along it, so 2.42 by 5.24 um; 0.27 um to the
    # ring on each side gives 2.96 by 5.78 um, 4 by 8 tiles of 0.78 um inside a ring of one tile, and
    # NW.e 0.24 um over the ring: (4 + 2) * 0.78 + 0.48 = 5.16 um by (8 + 2) * 0.78 + 0.48 = 8.28 um
    assert cascode.well(cascode.stage(4.0, 0.5)) == pytest.approx((5.16, 8.28))


def test_the_candidate_netlist_carries_the_well_diode():
    stage = cascode.stage(2.0, 0.8)
    text = cascode.schematic(DESIGN, stage)
    mirror = text[text.index(".subckt keel_mirror "):]
    mirror = mirror[:mirror.index(".ends")]
    assert "XMCF OUT VCP sf sf sg13_hv_pmos w=2u l=0.8u ng=1" in mirror
    width, height = cascode.well(stage)
    assert f"XDWSF sf 0 ddnwpsub w={width:.3f}u l={height:.3f}u" in mirror
    assert text.startswith(".include ") and text.splitlines()[0].endswith("diodes.lib")


# the committed design

def test_committed_cascode_is_the_rules_choice():
    stage = DESIGN["output"]["cascode"]
    record = stage["sized_by"]
    bounds = record["limits"]
    assert bounds == cascode.limits(ROOT / "signoff" / "keel_iref.toml")
    table = {(row["w_um"], row["l_um"]): row for row in record["candidates"]}
    assert set(table) == {(cascode.stage(w, l)["w_um"], l) for w in cascode.CANDIDATE_W_UM
                          for l in cascode.CANDIDATE_L_UM}
    chosen, reason = cascode.choose(table, bounds)
    assert record["reason"] == reason
    assert (DESIGN["choices"]["output_cascode_w_um"], DESIGN["choices"]["output_cascode_l_um"]) == chosen
    assert {key: value for key, value in stage.items() if key != "sized_by"} == sizer.output_cascode(*chosen)
    assert all(row["holds"] == cascode.holds(row, bounds) for row in record["candidates"])
    line = iref._mos("MCF", "OUT", "VCP", "sf", "sf", iref.PMOS, stage["w_um"], stage["l_um"], stage["fingers"])
    assert line in NETLIST.read_text()
