import json
import math
from pathlib import Path

import pytest

from power_keel import decoupling, search, sizing, spice
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
NETLIST = ROOT / "netlist" / "keel_iref.spice"


def row(psrr, margin, settle=10.0):
    return {"least_psrr_db": psrr, "least_phase_margin_deg": margin, "worst_settle_us": settle}


# the rule

def test_the_smallest_candidate_that_meets_the_stretch_row_is_taken():
    table = {1.0: row(38.0, 80.0), 2.0: row(40.2, 82.0), 4.0: row(41.0, 84.0)}
    assert decoupling.choose(table)[0] == 2.0


@pytest.mark.parametrize("psrr, chosen", [(40.001, 2.0), (39.999, 4.0)])
def test_the_stretch_row_just_past_its_limit(psrr, chosen):
    # at 39.999 dB the 2 pF candidate misses the stretch row, which 4 pF meets
    table = {1.0: row(38.0, 80.0), 2.0: row(psrr, 82.0), 4.0: row(40.6, 84.0)}
    assert decoupling.choose(table)[0] == chosen


@pytest.mark.parametrize("margin, chosen", [(60.0, 1.0), (59.999, 2.0)])
def test_phase_margin_floor_just_past(margin, chosen):
    table = {1.0: row(41.0, margin), 2.0: row(40.5, 61.0)}
    assert decoupling.choose(table)[0] == chosen


def test_the_knee_takes_the_smallest_within_half_a_db_of_the_best():
    table = {1.0: row(38.5, 83.0), 3.0: row(39.45, 86.0), 4.0: row(39.6, 86.6), 8.0: row(39.96, 87.7)}
    chosen, reason = decoupling.choose(table)
    assert chosen == 4.0
    assert "39.96 dB" in reason
    # 39.45 lies 0.51 dB under the best, just past the knee
    assert decoupling.choose({**table, 4.0: row(39.459, 86.6)})[0] == 8.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_rule_does_not_hang_on_the_table_order(order):
    items = [(1.0, row(38.5, 83.0)), (2.0, row(39.7, 70.0)), (6.0, row(39.9, 50.0)), (8.0, row(39.6, 88.0))]
    table = dict(items[::order])
    # 6 pF is the best but misses the floor; 2 pF lies within 0.5 dB of 8 pF's 39.6
    assert decoupling.choose(table)[0] == 2.0


# settling beside psrr and phase margin

def test_zero_is_a_candidate_and_taken_when_it_settles_fastest():
    table = {0.0: row(47.5, 79.0, 4.5), 2.0: row(48.6, 84.0, 9.0), 4.0: row(49.1, 86.0, 11.6)}
    chosen, reason = decoupling.choose(table)
    assert chosen == 0.0
    assert "4.50 us" in reason


@pytest.mark.parametrize("order", [1, -1])
def test_the_fastest_settling_is_taken_in_either_order(order):
    items = [(0.0, row(41.0, 79.0, 12.0)), (2.0, row(42.0, 84.0, 6.0)), (4.0, row(43.0, 86.0, 8.0))]
    assert decoupling.choose(dict(items[::order]))[0] == 2.0


@pytest.mark.parametrize("slower, chosen", [(6.5, 0.0), (6.501, 2.0)], ids=["within the tie", "just past it"])
def test_settling_within_the_tie_goes_to_the_smaller_capacitor(slower, chosen):
    table = {0.0: row(41.0, 79.0, slower), 2.0: row(42.0, 84.0, 6.0)}
    assert decoupling.choose(table)[0] == chosen


def test_settling_at_the_row_counts():
    table = {0.0: row(41.0, 79.0, 20.0), 2.0: row(42.0, 84.0, 25.0)}
    assert decoupling.choose(table)[0] == 0.0


def test_settling_just_past_the_row_is_refused():
    table = {0.0: row(41.0, 79.0, 20.001), 2.0: row(42.0, 84.0, 25.0)}
    with pytest.raises(decoupling.DecouplingError, match="settles within 20 us"):
        decoupling.choose(table)


def test_the_stretch_row_comes_before_settling():
    # 0 pF settles fastest but misses 40 dB, which 2 pF meets
    table = {0.0: row(39.9, 79.0, 4.5), 2.0: row(40.1, 84.0, 9.0)}
    assert decoupling.choose(table)[0] == 2.0


@pytest.mark.parametrize("broken", [{}, {1.0: {"least_psrr_db": 40.0}}, {1.0: row(float("nan"), 80.0)},
                                    {1.0: row("40", 80.0)}, {1.0: row(40.0, None)}, {1.0: row(40.0, 80.0, None)},
                                    {1.0: row(40.0, 80.0, math.nan)}])
def test_a_missing_or_garbled_table_fails(broken):
    with pytest.raises(decoupling.DecouplingError):
        decoupling.choose(broken)


def test_no_stable_candidate_fails():
    with pytest.raises(decoupling.DecouplingError, match="phase margin of 60 deg"):
        decoupling.choose({1.0: row(45.0, 44.0), 2.0: row(46.0, 59.0)})


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_least_of_each_figure_in_either_order(order):
    corners = [("tt", {"psrr_db": 41.0, "phase_margin_deg": 80.0, "settle_us": 3.0, "zero_settle_us": 9.5}),
               ("ss_hot", {"psrr_db": 39.0, "phase_margin_deg": 88.0, "settle_us": 11.0, "zero_settle_us": 4.0}),
               ("ss_hot_crossed", {"psrr_db": 39.5, "phase_margin_deg": 88.0}),
               ("ff_cold", {"psrr_db": 42.0, "phase_margin_deg": 75.0, "settle_us": 2.0, "zero_settle_us": 1.0})]
    found = decoupling.summary(dict(corners[::order]))
    assert (found["least_psrr_db"], found["least_psrr_db_corner"]) == (39.0, "ss_hot")
    assert (found["least_phase_margin_deg"], found["least_phase_margin_deg_corner"]) == (75.0, "ff_cold")
    assert (found["worst_settle_us"], found["worst_settle_us_corner"], found["worst_settle_us_kind"]) == \
        (11.0, "ss_hot", "settle_us")


@pytest.mark.parametrize("broken", [{}, {"tt": {"psrr_db": 41.0}}, {"tt": {"psrr_db": math.inf,
                                                                           "phase_margin_deg": 80.0}},
                                    {"tt": {"psrr_db": 41.0, "phase_margin_deg": 80.0}},
                                    {"tt": {"psrr_db": 41.0, "phase_margin_deg": 80.0, "settle_us": 3.0}},
                                    {"tt": {"psrr_db": 41.0, "phase_margin_deg": 80.0, "settle_us": -1.0,
                                            "zero_settle_us": 2.0}}],
                         ids=["empty", "no margin", "infinite psrr", "no startup run", "no zero_settle_us",
                              "negative settle_us"])
def test_summary_of_a_missing_figure_fails(broken):
    with pytest.raises(decoupling.DecouplingError):
        decoupling.summary(broken)


# the committed design

def test_committed_capacitor_is_the_rules_choice():
    cap = DESIGN["decoupling"]
    table = {entry["pf"]: entry for entry in cap["sized_by"]["candidates"]}
    assert set(table) == set(decoupling.CANDIDATES_PF)
    chosen, reason = decoupling.choose(table)
    assert DESIGN["choices"]["decoupling_pf"] == chosen
    assert cap["sized_by"]["reason"] == reason
    assert cap["farad"] == pytest.approx(1e-12 * chosen, rel=0.01)
    if chosen == 0:
        assert cap["kind"] == "none"
        assert "XCG " not in NETLIST.read_text()
    else:
        assert f"XCG G VDD cap_cmim w={cap['w_um']:g}u l={cap['l_um']:g}u" in NETLIST.read_text()


def test_no_capacitor_leaves_xcg_out(sizing_copy):
    data = json.loads(sizing_copy().read_text())
    text = iref.schematic(decoupling.with_capacitor(data, 0.0))
    assert "XCG" not in text
    assert "XCG G VDD cap_cmim" in iref.schematic(decoupling.with_capacitor(data, 2e-12))
    sizing.validate_macro(decoupling.with_capacitor(data, 0.0))


@pytest.mark.parametrize("kind", ["cap_mim", None])
def test_an_unknown_capacitor_kind_is_refused(sizing_copy, kind):
    data = json.loads(sizing_copy().read_text())
    data["decoupling"] = {"kind": kind, "farad": 0.0}
    with pytest.raises(sizing.SizingError, match="decoupling.kind"):
        sizing.validate_macro(data)


def test_the_recorded_least_psrr_is_the_psrr_bench_at_its_corner(tmp_path):
    # one run of the psrr bench on the committed netlist at the corner the sizing names
    cap = DESIGN["decoupling"]
    entry = next(entry for entry in cap["sized_by"]["candidates"] if entry["pf"] == DESIGN["choices"]["decoupling_pf"])
    corner = search.corners()[entry["least_psrr_db_corner"]]
    found = spice.run(decoupling.psrr_deck(NETLIST, corner), ["psrr_1mhz_db"], tmp_path)["psrr_1mhz_db"]
    print(f"{entry['least_psrr_db_corner']}: recorded {entry['least_psrr_db']:.3f} dB, "
          f"psrr bench {found:.3f} dB")
    assert found == pytest.approx(entry["least_psrr_db"], abs=0.01)
