import json
import re
from pathlib import Path

import numpy as np
import pytest

from power_keel import equations, sizer, spice
from power_keel.layout import mos
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())


# inputs

@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("5uA", 5e-6), ("2.5", 2.5), ("-40", -40.0),
                                         ("2p", 2e-12), ("1e-5", 1e-5)])
def test_values(text, value):
    assert sizer.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["ten", "10x", "", "u"])
def test_garbled_values_are_refused(text):
    with pytest.raises(sizer.SizerError, match="not a number"):
        sizer.parse_value(text)


def test_ranges():
    assert sizer.parse_range("2.5:3.6") == (2.5, 3.6)
    assert sizer.parse_range("-40:125") == (-40, 125)
    with pytest.raises(sizer.SizerError, match="does not rise"):
        sizer.parse_range("3.6:2.5")
    with pytest.raises(sizer.SizerError, match="not a range"):
        sizer.parse_range("2.5")


def test_corner_pairs_follow_the_lock():
    assert sizer.corner_pairs() == {"tt": ("res_typ", "hbt_typ"), "ss": ("res_wcs", "hbt_bcs"),
                                    "ff": ("res_bcs", "hbt_wcs")}


def test_corner_pairs_refuse_two_pairings(tmp_path):
    text = (ROOT / "signoff" / "keel_iref.limits.toml").read_text()
    first = text.index('hbt = "bcs"')
    swapped = tmp_path / "limits.toml"
    swapped.write_text(text[:first] + 'hbt = "wcs"' + text[first + len('hbt = "bcs"'):])
    with pytest.raises(sizer.SizerError, match="two ways"):
        sizer.corner_pairs(swapped)
    bare = tmp_path / "bare.toml"
    bare.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(sizer.SizerError, match="no ss or ff"):
        sizer.corner_pairs(bare)


# trim

def test_trim_for_the_plan():
    trim = sizer.trim_fingers(-16.7, 19.1, 2.6)
    assert trim["bits"] == 5 and trim["mid_code"] == 16
    assert trim["unit_fingers"] == 39
    assert trim["lsb_pct_of_unit"] <= 2.6
    low, high = trim["corrects_pct"]
    assert low <= -16.7 and high >= 19.1


def test_trim_takes_the_largest_fixed_part():
    trim = sizer.trim_fingers(-16.7, 19.1, 2.6)
    fixed, unit = trim["fixed_fingers"], trim["unit_fingers"]
    # one finger more no longer reaches the low end
    assert (fixed + 1 + 16) / (fixed + 1 + 31) - 1 > -0.167
    # a demand just past this part's low end still gets a trim that reaches it
    just_past = 100 * ((fixed + 16) / (fixed + 31) - 1) - 0.01
    again = sizer.trim_fingers(just_past, 19.1, 2.6)
    assert again["corrects_pct"][0] <= just_past
    assert (again["fixed_fingers"], again["unit_fingers"]) != (fixed, unit)


def test_trim_step_sets_the_unit():
    assert sizer.trim_fingers(-16.7, 19.1, 2.0)["unit_fingers"] > 39
    with pytest.raises(ValueError):
        sizer.trim_fingers(5.0, 19.1, 2.6)


# loop with the larger copy into A

@pytest.fixture(scope="module")
def typical(sizer_models):
    vbe, segments = sizer_models
    r0 = {part["kind"]: part["segments"] for part in DESIGN["resistors"]["R0"]["mix"]}
    r1 = {part["kind"]: part["segments"] for part in DESIGN["resistors"]["R1"]["mix"]}
    return vbe, segments, r0, r1


def test_loop_without_imbalance_is_the_core(typical):
    vbe, segments, r0, r1 = typical
    temps = np.array([-40.0, 27.0, 125.0])
    loop = sizer.loop(vbe, segments, ("res_typ", "hbt_typ"), 8, r0, r1, 0.0)
    core = equations.Core(vbe["hbt_typ"], loop.r0, loop.r1, 8)
    assert loop.branch_current(temps) == pytest.approx(core.branch_current(temps), rel=1e-9)


def test_operating_point_balances_the_nodes(typical):
    # the fixed-point solution against V(A) and V(B) solved on their own with brentq
    vbe, segments, r0, r1 = typical
    loop = sizer.loop(vbe, segments, ("res_typ", "hbt_typ"), 8, r0, r1, DESIGN["core"]["imbalance"])
    for temp in (-40.0, 27.0, 125.0):
        branch = float(loop.branch_current(temp))
        node_a = loop.node_a(temp, (1 + loop.imbalance) * branch)
        node_b = loop.node_b(temp, branch)
        print(f"{temp:g} C: {1e6 * branch:.4f} uA, V(A) {node_a:.6f} V, V(B) {node_b:.6f} V")
        assert abs(node_a - node_b) < 10e-6
        assert loop.forced_difference(temp, 1.02 * branch) < 0 < loop.forced_difference(temp, 0.98 * branch)


def test_margin_at_the_floor_by_hand(typical):
    # at 0.5 uA the units carry almost nothing, so V(A) - V(B) = imbalance x 0.5 uA x R1
    vbe, segments, r0, r1 = typical
    imbalance = DESIGN["core"]["imbalance"]
    loop = sizer.loop(vbe, segments, ("res_typ", "hbt_typ"), 8, r0, r1, imbalance)
    for temp in (-40.0, 27.0, 125.0):
        by_hand = imbalance * 0.5e-6 * float(loop.r1(temp))
        model = loop.forced_difference(temp, 0.5e-6)
        print(f"{temp:g} C: model {1e3 * model:.3f} mV, by hand {1e3 * by_hand:.3f} mV")
        assert model == pytest.approx(by_hand, rel=0.05)


def test_larger_copy_into_b_leaves_the_low_state(typical):
    # the failing case of the review: B's copy 2 % larger, -40 C
    vbe, segments, r0, r1 = typical
    loop = sizer.loop(vbe, segments, ("res_typ", "hbt_typ"), 8, r0, r1, -0.02)
    assert loop.forced_difference(-40.0, 2e-6) < 0


# resistors

def test_resistors_scale_with_the_current(typical):
    # nothing is tied to 10 uA: half the current doubles R1, and R0 a little less,
    # because Vbe falls faster with temperature at the lower current and needs more PTAT
    vbe, segments, _, _ = typical
    high = sizer.zero_tc_counts(vbe["hbt_typ"], segments, 8, 0.05, 5.2e-6)
    low = sizer.zero_tc_counts(vbe["hbt_typ"], segments, 8, 0.05, 2.6e-6)
    print(f"R0, R1 in rppd segments: {high[0]:.3f}, {high[1]:.3f} at 5.2 uA; {low[0]:.3f}, {low[1]:.3f} at 2.6 uA")
    assert low[1] / high[1] == pytest.approx(2.0, rel=0.01)
    assert 1.85 < low[0] / high[0] < 2.0


@pytest.mark.parametrize("branch", [5.2e-6, 2.6e-6])
def test_whole_segments_meet_the_current(typical, branch):
    vbe, segments, _, _ = typical
    r0, r1 = sizer.choose_resistors(vbe, segments, 8, 0.05, branch)
    for mix in (r0, r1):
        assert all(isinstance(count, int) and count >= 1 for count in mix.values())
    model = sizer.loop(vbe, segments, ("res_typ", "hbt_typ"), 8, r0, r1, 0.05)
    assert float(model.branch_current(27.0)) == pytest.approx(branch, rel=sizer.CURRENT_TOLERANCE)


# fingers on the kit's grid

@pytest.mark.parametrize("width, fingers, finger, total", [
    (33.4, 8, 4.175, 33.4),
    (3.15, 8, 0.395, 3.16),
    (0.39, 1, 0.39, 0.39),
    # either side of the midpoint of 0.39 and 0.395 um
    (3.139, 8, 0.39, 3.12),
    (3.141, 8, 0.395, 3.16),
    # one grid step under the least finger
    (2.4, 8, 0.3, 2.4),
    (2.36, 8, 0.3, 2.4),
])
def test_split_puts_the_finger_on_the_kit_grid(width, fingers, finger, total):
    assert sizer.split(width, fingers) == (finger, total)


@pytest.mark.parametrize("width, fingers, message", [
    (float("nan"), 8, "not a positive length"), (0.0, 8, "not a positive length"),
    (-3.15, 8, "not a positive length"), (None, 8, "not a positive length"), ("3.15", 8, "not a positive length"),
    (3.15, 0, "not a finger count"), (3.15, 8.0, "not a finger count"), (3.15, True, "not a finger count"),
    (3.15, None, "not a finger count"),
])
def test_split_refuses_a_bad_width_or_count(width, fingers, message):
    with pytest.raises(sizer.SizerError, match=message):
        sizer.split(width, fingers)


@pytest.mark.parametrize("width, fingers", [(33.4, 8), (40.0, 8), (40.01, 10), (10.0, 2), (10.01, 4), (0.6, 2),
                                            (105.07, 22)])
def test_pair_fingers_are_even(width, fingers):
    assert sizer.pair_fingers(width) == fingers
    assert width / fingers <= sizer.WIDEST_FINGER_UM


@pytest.mark.parametrize("width", [float("nan"), float("inf"), 0.0, -33.4, None])
def test_pair_fingers_refuse_a_bad_width(width):
    with pytest.raises(sizer.SizerError, match="not a positive length"):
        sizer.pair_fingers(width)


def test_netlist_prints_a_width_to_the_nanometre():
    line = iref._mos("MP1", "f1", "INP", "tail", "tail", iref.PMOS, 22 * 4.775, 2.0, 22)
    assert line.endswith(" w=105.05u l=2u ng=22")


# first cut

@pytest.fixture(scope="module")
def cuts(sizer_models, gmid_tables):
    return {current: sizer.first_cut(current, models=sizer_models, tables=gmid_tables)
            for current in (10e-6, 5e-6)}


def test_committed_file_is_the_first_cut(sizer_models, gmid_tables):
    # the corner search only picks the first cut's choices, so the sizes follow from them; the
    # decoupling sizing adds its record of the candidates (tests/test_decoupling.py) to the capacitor
    cut = sizer.first_cut(10e-6, models=sizer_models, tables=gmid_tables, choices=DESIGN["choices"])
    cut = json.loads(json.dumps(cut))
    for key in ("generator", "search"):
        cut.pop(key, None)
    committed = {key: value for key, value in DESIGN.items() if key not in ("generator", "search")}
    committed["decoupling"] = {key: value for key, value in committed["decoupling"].items() if key != "sized_by"}
    committed["output"] = {**committed["output"], "cascode": {key: value for key, value in
                                                              committed["output"]["cascode"].items()
                                                              if key != "sized_by"}}
    assert cut == committed, "design/sizing.json is stale: run make size (or make first-cut)"


def test_check_case_is_the_first_cut(cuts):
    case = json.loads((ROOT / "tests" / "cases" / "sizing_first_cut.json").read_text())
    cut = json.loads(json.dumps(cuts[10e-6]))
    assert {key: value for key, value in cut.items() if key != "generator"} == \
        {key: value for key, value in case.items() if key != "generator"}, \
        "tests/cases/sizing_first_cut.json is stale: write it again from sizer.first_cut()"


@pytest.mark.parametrize("current", [10e-6, 5e-6])
def test_first_cut_meets_its_targets(cuts, current):
    cut = cuts[current]
    predicted = cut["predicted"]
    print(f"{1e6 * current:g} uA: output {predicted['output_mid_code_ua']:.4f} uA, drift {predicted['drift_pct']:.3f} %, "
          f"supply {predicted['supply_current_ua']:.2f} uA, margin {predicted['imbalance_margin_mv']:.2f} mV")
    assert predicted["output_mid_code_ua"] == pytest.approx(1e6 * current, rel=0.01)
    assert predicted["drift_pct"] < 2.0
    assert 0.03 <= cut["core"]["imbalance"] <= 0.08
    assert predicted["imbalance_margin_mv"] > 0
    low, high = cut["trim"]["corrects_pct"]
    assert low <= cut["trim"]["demanded_pct"][0] and high >= cut["trim"]["demanded_pct"][1]
    assert cut["generator"].startswith("power-keel size --first-cut")


@pytest.mark.parametrize("current", [10e-6, 5e-6])
def test_first_cut_fingers_are_on_the_kit_grid(cuts, current):
    amplifier = cuts[current]["amplifier"]
    assert amplifier["pair"]["ng"] % 2 == 0
    assert amplifier["pair"]["w_um"] / amplifier["pair"]["ng"] <= sizer.WIDEST_FINGER_UM
    # the layout templates refuse a finger off the grid
    devices = re.findall(r"sg13_hv_([np])mos w=(\S+) l=(\S+) ng=(\d+)", iref.schematic(cuts[current]))
    for kind, width, length, fingers in devices:
        mos.size_of(f"{kind}mosHV", {"w": width, "l": length, "ng": int(fingers)})


def test_other_current_scales_the_supply(cuts):
    ratio = cuts[5e-6]["predicted"]["supply_current_ua"] / cuts[10e-6]["predicted"]["supply_current_ua"]
    assert ratio == pytest.approx(0.5, rel=0.05)


@pytest.mark.parametrize("ratio", [1, 3, 7, 15])
def test_unit_ratio_must_be_an_odd_square_less_one(ratio, sizer_models, gmid_tables):
    with pytest.raises(sizer.SizerError, match="odd square"):
        sizer.first_cut(ratio=ratio, models=sizer_models, tables=gmid_tables)


def test_missing_tables_fail(sizer_models, tmp_path):
    with pytest.raises(Exception, match="make gmid"):
        sizer.first_cut(models=sizer_models, tables=tmp_path)


# gate-line decoupling

def test_mim_density_is_read_from_the_kit():
    assert sizer.mim_density() == pytest.approx(1.5e-15)


def test_mim_density_without_its_line_fails(tmp_path, monkeypatch):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models.parent / ".spiceinit").write_text("")
    (models / "cornerCAP.lib").write_text(".LIB cap_typ\n.param cap_cpara = 1.0\n.ENDL cap_typ\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizer.SizerError, match="no cap_carea"):
        sizer.mim_density()


def test_decoupling_against_ngspice(tmp_path):
    # the capacitance the sizer states, against the kit model's admittance at 1 MHz; with no capacitor
    # in the design, the first cut's
    cap = DESIGN["decoupling"] if DESIGN["decoupling"]["kind"] != "none" else sizer.decoupling()
    deck = f"""cap_cmim of the gate line at 1 MHz
.lib cornerCAP.lib cap_typ
XC a 0 cap_cmim w={cap['w_um']}u l={cap['l_um']}u
Va a 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = 1e12 * mag(i(va)) / (2 * pi * 1e6)
print c_pf
.endc
.end
"""
    simulated = spice.run(deck, ["c_pf"], tmp_path)["c_pf"]
    print(f"sizer {1e12 * cap['farad']:.4f} pF, ngspice {simulated:.4f} pF")
    assert 1e12 * cap["farad"] == pytest.approx(simulated, rel=0.03)
    assert cap["farad"] == pytest.approx(cap["w_um"] * cap["l_um"] * sizer.mim_density(), rel=1e-9)


def test_netlist_holds_the_gate_line_capacitor_of_the_sizing():
    text = iref.schematic(DESIGN)
    top = text[text.index(".subckt keel_iref"):]
    cap = DESIGN["decoupling"]
    if cap["kind"] == "none":
        assert "XCG" not in top
    else:
        assert f"XCG G VDD cap_cmim w={cap['w_um']:g}u l={cap['l_um']:g}u" in top
    # no ideal element anywhere in the macro
    for line in text.splitlines():
        if line and not line.startswith(("*", ".")):
            assert line[0] in "Xx", line


# the larger copy into A, on the schematic core

def imbalance_deck(imbalance, temps, low_a, high_a):
    return f"""keel_core with {1 + imbalance:.5f} times the B current forced into A
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include {ROOT / 'netlist' / 'keel_core.spice'}
Xcore a b qb 0 keel_core
Iref 0 x dc 1u
Vx x 0 0
Fa 0 a Vx {1 + imbalance:.6f}
Fb 0 b Vx 1
.control
set num_threads=1
let least = vector({len(temps)})
let slot = 0
foreach t {' '.join(str(t) for t in temps)}
  option temp = $t
  dc Iref {low_a:g} {high_a:g} 0.02u
  let difference = v(a) - v(b)
  let const.least[const.slot] = vecmin(difference)
  let const.slot = const.slot + 1
end
setplot const
let least_mv = 1e3 * vecmin(least)
print least_mv
.endc
.end
"""


def test_copy_into_a_keeps_a_above_b(tmp_path):
    # design review R1: from 0.5 uA up to 90 % of the operating point at -40, 27 and 125 C
    imbalance = DESIGN["core"]["imbalance"]
    top = 0.9 * min(DESIGN["predicted"]["branch_current_ua"]) * 1e-6
    simulated = spice.run(imbalance_deck(imbalance, (-40, 27, 125), 0.5e-6, top), ["least_mv"], tmp_path)["least_mv"]
    predicted = DESIGN["predicted"]["imbalance_margin_mv"]
    print(f"least V(A) - V(B): ngspice {simulated:.3f} mV, sizer {predicted:.3f} mV")
    assert simulated > 0
    assert simulated == pytest.approx(predicted, rel=0.1)


def test_equal_copies_leave_no_margin(tmp_path):
    # with equal copies the difference at 0.5 uA is microvolts, which any offset outweighs
    simulated = spice.run(imbalance_deck(0.0, (-40,), 0.5e-6, 2.0e-6), ["least_mv"], tmp_path)["least_mv"]
    print(f"least V(A) - V(B) with equal copies: {simulated:.4f} mV")
    assert abs(simulated) < 0.05



# devices with the whole supply on a gate

@pytest.mark.parametrize("part, key, length, refused", [
    ("inverter", "n_l_um", 0.59, True), ("inverter", "n_l_um", 0.6, False),
    ("inverter", "p_l_um", 0.49, True), ("switch", "l_um", 0.5, False),
])
def test_full_supply_gates_at_their_rated_length(part, key, length, refused):
    data = json.loads(json.dumps(DESIGN))
    data[part][key] = length
    if refused:
        with pytest.raises(sizer.SizerError, match=f"L = {length:g} um"):
            sizer.full_supply_gates(data)
    else:
        sizer.full_supply_gates(data)


def test_committed_inverters_and_start_up_keep_their_rated_length():
    sizer.full_supply_gates(DESIGN)
    assert DESIGN["inverter"]["n_l_um"] >= sizer.RATED_L_UM["nmos"]
    assert DESIGN["startup"]["pull"]["l_um"] >= sizer.RATED_L_UM["nmos"]
