import json
import math
from pathlib import Path

import pytest

from power_keel import decoupling, search, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
NETLIST = ROOT / "netlist" / "keel_iref.spice"


def row(psrr, margin):
    return {"least_psrr_db": psrr, "least_phase_margin_deg": margin}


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


@pytest.mark.parametrize("broken", [{}, {1.0: {"least_psrr_db": 40.0}}, {1.0: row(float("nan"), 80.0)},
                                    {1.0: row("40", 80.0)}, {1.0: row(40.0, None)}])
def test_a_missing_or_garbled_table_fails(broken):
    with pytest.raises(decoupling.DecouplingError):
        decoupling.choose(broken)


def test_no_stable_candidate_fails():
    with pytest.raises(decoupling.DecouplingError, match="phase margin of 60 deg"):
        decoupling.choose({1.0: row(45.0, 44.0), 2.0: row(46.0, 59.0)})


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_least_of_each_figure_in_either_order(order):
    corners = [("tt", {"psrr_db": 41.0, "phase_margin_deg": 80.0}),
               ("ss_hot", {"psrr_db": 39.0, "phase_margin_deg": 88.0}),
               ("ff_cold", {"psrr_db": 42.0, "phase_margin_deg": 75.0})]
    found = decoupling.summary(dict(corners[::order]))
    assert (found["least_psrr_db"], found["least_psrr_db_corner"]) == (39.0, "ss_hot")
    assert (found["least_phase_margin_deg"], found["least_phase_margin_deg_corner"]) == (75.0, "ff_cold")


@pytest.mark.parametrize("broken", [{}, {"tt": {"psrr_db": 41.0}}, {"tt": {"psrr_db": math.inf,
                                                                           "phase_margin_deg": 80.0}}])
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
    assert f"XCG G VDD cap_cmim w={cap['w_um']:g}u l={cap['l_um']:g}u" in NETLIST.read_text()


def test_the_recorded_least_psrr_is_the_psrr_bench_at_its_corner(tmp_path):
    # one run of the psrr bench on the committed netlist at the corner the sizing names
    cap = DESIGN["decoupling"]
    entry = next(entry for entry in cap["sized_by"]["candidates"] if entry["pf"] == DESIGN["choices"]["decoupling_pf"])
    corner = search.corners()[entry["least_psrr_db_corner"]]
    found = spice.run(decoupling.psrr_deck(NETLIST, corner), ["psrr_1mhz_db"], tmp_path)["psrr_1mhz_db"]
    print(f"{entry['least_psrr_db_corner']}: recorded {entry['least_psrr_db']:.3f} dB, "
          f"psrr bench {found:.3f} dB")
    assert found == pytest.approx(entry["least_psrr_db"], abs=0.01)
