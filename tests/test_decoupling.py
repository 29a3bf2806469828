import json
import math
from pathlib import Path

import pytest

import wells as well_cases
from flat import extracted_copy

from power_keel import decoupling, search, sizer, sizing, spice, voltages
from power_keel.layout import amp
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

def test_committed_pair_is_the_rules_choice():
    cap = DESIGN["decoupling"]
    table = {(entry["pf"], entry["pull_w_um"]): entry for entry in cap["sized_by"]["candidates"]}
    refused = {entry["pf"] for entry in cap["sized_by"]["refused"]}
    assert {pf for pf, _ in table} | refused == set(decoupling.LAYOUT_CANDIDATES_PF)
    assert {um for _, um in table} == set(decoupling.PULL_CANDIDATES_UM)
    chosen, reason = decoupling.choose(table)
    assert (DESIGN["choices"]["decoupling_pf"], DESIGN["startup"]["pull"]["w_um"]) == chosen
    assert cap["sized_by"]["reason"] == reason
    assert cap["farad"] == pytest.approx(1e-12 * chosen[0], rel=0.01)
    if chosen[0] == 0:
        assert cap["kind"] == "none"
        assert "XCG " not in NETLIST.read_text()
    else:
        assert f"XCG G VDD cap_cmim w={cap['w_um']:g}u l={cap['l_um']:g}u" in NETLIST.read_text()
    pull = DESIGN["startup"]["pull"]["w_um"]
    assert f"w={pull:g}u l=8u" in NETLIST.read_text().split(".subckt keel_startup")[1].split(".ends")[0]


def test_pairs_sort_the_smaller_capacitor_then_the_narrower_pull_first():
    table = {(6.0, 1.0): row(40.5, 84.0, 9.0), (6.0, 0.3): row(40.6, 84.0, 9.2), (8.0, 0.3): row(44.0, 85.0, 9.1)}
    assert decoupling.choose(table)[0] == (6.0, 0.3)
    # just past the tie the faster, wider pull wins
    assert decoupling.choose({**table, (6.0, 0.3): row(40.6, 84.0, 9.501)})[0] == (6.0, 1.0)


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


# the candidates on a flat netlist

def test_a_candidate_replaces_the_capacitor_and_widens_the_pull():
    schematic = NETLIST.read_text()
    flat = extracted_copy(schematic)
    text = decoupling.candidate_netlist(flat, schematic, DESIGN, 4e-12, 2 * DESIGN["startup"]["pull"]["w_um"])
    caps = [line for line in text.splitlines() if "cap_cmim" in line]
    side = sizer.decoupling(4e-12)["w_um"]
    assert caps == [f"XCG_SIZED G VDD cap_cmim w={side:g}u l={side:g}u"]
    assert decoupling.candidate_netlist(flat, schematic, DESIGN, 0.0, 1.0).count("cap_cmim") == 0
    _, elements = voltages.devices(text)
    pulls = [item for item in elements if item.model == "sg13_hv_nmos" and "l=8u" in item.rest
             and {node.lower() for node in item.nodes[:3]} & {"g", "pullg"} and "pullg" in
             [node.lower() for node in item.nodes]]
    assert len(pulls) == 2
    assert all(f"w={2 * DESIGN['startup']['pull']['w_um']:g}u" in item.rest for item in pulls)


def test_a_flat_netlist_without_the_pull_stack_is_refused():
    schematic = NETLIST.read_text()
    flat = extracted_copy(schematic, drop={"x.xstartup.xmp_2"})
    with pytest.raises(voltages.VoltageError, match="for Xstartup.XMP_2, not one"):
        decoupling.candidate_netlist(flat, schematic, DESIGN, 0.0, 1.0)


def test_psrr_with_wells_is_the_psrr_bench(tmp_path, command_bench):
    # the same flat netlist through the module and through benches/psrr.py, at tt
    schematic = NETLIST.read_text()
    flat = tmp_path / "flat.spice"
    flat.write_text(extracted_copy(schematic, turn=False))
    layouts = [tmp_path / "keel_mirror.gds", tmp_path / "keel_amp.gds"]
    well_cases.draw_sf_case(layouts[0])
    amp.write(DESIGN, layouts[1])
    found = decoupling.psrr_with_wells(flat, schematic, search.corners()["tt"], tmp_path / "module", layouts)
    header = tmp_path / "header.spice"
    header.write_text("".join(f".lib {name} {section}\n" for name, section in search.corners()["tt"]["libraries"])
                      + ".lib cornerDIO.lib dio_tt\n.temp 27\n.param vdd=3.3\n")
    result = command_bench("psrr.py", flat, header, tmp_path / "bench", *map(str, layouts))
    assert result.returncode == 0, result.stderr
    bench = float(next(line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("psrr_1mhz_db")))
    print(f"\ntt: {found:.3f} dB from the module, {bench:.3f} dB from the psrr bench")
    assert found == pytest.approx(bench, abs=0.01)
