"""First cut of keel_iref: the core from the equations, the transistors from the gm/ID tables."""

import json
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from . import __version__, check, equations, gmid, mismatch, physics, startup
from .devices import SEGMENT_OHM
from .layout.tech import KIT, MANUFACTURING_GRID
from .output import write_whole

# the project's files are read from the working folder, never from beside the package
LIMITS = Path(check.LIMITS)
TABLES = "build/gmid"

TEMPS_C = (-40, -15, 10, 27, 35, 60, 85, 110, 125)
KINDS = tuple(SEGMENT_OHM)

# core
IMBALANCE = 0.05
CURRENT_TOLERANCE = 0.01
# V(A) - V(B) is held from 0.5 uA up to 90 % of the operating point, where it
# must fall to zero
MARGIN_FLOOR_A = 0.5e-6
MARGIN_CEILING = 0.9
# the offset's budget leaves a quarter of it for the mirror copies and the model
OFFSET_HEADROOM = 1.25

# trim budget: the 3-sigma mismatch allowance on top of the corner spread, and
# the largest step, both in % of a unit
MISMATCH_PCT = 6.9
STEP_PCT = 2.6
# keel_iref has the inputs TRIM0 to TRIM4
TRIM_BITS = 5

# operating points from the gm/ID tables (gm/ID in 1/V, L in um)
MIRROR = {"gm_id": 8.0, "l_um": 4.0}
CASCODE_L_UM = 1.0
PAIR = {"gm_id": 18.0}
SINK = {"gm_id": 8.0}
NCASCODE = {"gm_id": 15.0, "l_um": 1.0}
DIODE_LENGTHS_UM = (4.0, 8.0)
# drain-source margin over 2 / (gm/ID) for a device under a cascode
SATURATION_MARGIN_V = 0.2
# amplifier tail in units of the mirror, and its split
TAIL_UNITS = 0.4
# trim switches and the TRIM inverters carry at most 16 LSB; their size is not critical
# the output cascode's first cut, before power_keel.cascode chooses it in make size
OUTPUT_CASCODE = {"w_um": 4.0, "l_um": 0.5}
SWITCH = {"w_um": 1.0, "l_um": 0.5}
INVERTER = {"p_w_um": 1.0, "p_l_um": 0.5, "n_w_um": 0.5, "n_l_um": 0.6}
# the hv gate is rated for 3.3 V only from these lengths up (SG13G2 Process
# Specification, sections 2.4 and 2.5); the 3.6 V across some gates is stated in the README, Device voltages
RATED_L_UM = {"nmos": 0.6, "pmos": 0.5}
# first-cut decoupling of the gate line to VDD; the corner search's trials keep it,
# and power_keel.decoupling sizes it with the psrr bench and the stab probe after
DECOUPLING_F = 2e-12

# what the corner search may change, and the first cut's value of each
CHOICES = {
    "resistor_rank": 0,
    "a_extra_fingers": None,
    "mirror_gm_id": MIRROR["gm_id"],
    "pair_gm_id": PAIR["gm_id"],
    "decoupling_pf": 1e12 * DECOUPLING_F,
    "output_cascode_w_um": OUTPUT_CASCODE["w_um"],
    "output_cascode_l_um": OUTPUT_CASCODE["l_um"],
    "pull_w_um": startup.PULL["w_um"],
}
# A device's width is sized in steps of GRID_UM. The finger of a device of several
# fingers then goes to the kit's own grid, because our layout templates refuse any other.
GRID_UM = 0.01
FINGER_GRID_UM = MANUFACTURING_GRID / 1000
MIN_W_UM = 0.3
WIDEST_FINGER_UM = 5.0


class SizerError(ValueError):
    pass


# inputs

EXPONENT = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "": 0}


def parse_value(text):
    """A SPICE-style number such as 10u or 2.5."""
    match = re.fullmatch(r"\s*([-+]?\d+(?:\.\d*)?)(?:[eE]([-+]?\d+))?\s*([fpnumk]?)[aAvV]?\s*", text)
    if not match:
        raise SizerError(f"'{text}' is not a number (for example 10u or 2.5)")
    exponent = int(match.group(2) or 0) + EXPONENT[match.group(3)]
    value = float(f"{match.group(1)}e{exponent}")
    return int(value) if exponent >= 0 and value.is_integer() else value


def parse_range(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise SizerError(f"'{text}' is not a range LOW:HIGH")
    low, high = (parse_value(part) for part in parts)
    if not low < high:
        raise SizerError(f"range '{text}' does not rise")
    return low, high


def read_limits(limits=LIMITS):
    """The locked specification, or a SizerError that names the file."""
    path = Path(limits)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizerError(f"{path} does not exist; run from the project's folder or give --limits") from None
    except IsADirectoryError:
        raise SizerError(f"{path} is a folder; give --limits the locked specification") from None
    except tomllib.TOMLDecodeError as error:
        raise SizerError(f"{path} is not valid TOML ({error})") from None


def corner_pairs(limits=LIMITS):
    """Resistor and HBT sections of the locked ss and ff corners, keyed ss and ff, with tt."""
    data = read_limits(limits)
    pairs = {"tt": ("res_typ", "hbt_typ")}
    for corner in data.get("corner", []):
        process = corner.get("process")
        if process in ("ss", "ff") and "res" in corner and "hbt" in corner:
            pair = (f"res_{corner['res']}", f"hbt_{corner['hbt']}")
            if pairs.setdefault(process, pair) != pair:
                raise SizerError(f"the {process} corners of {limits} pair res and hbt in two ways")
    if set(pairs) != {"tt", "ss", "ff"}:
        raise SizerError(f"{limits} names no ss or ff corner with res and hbt")
    return pairs


# models

def fit_models(pairs, workers=2):
    """Vbe of one npn13G2 unit and R(T) of each segment kind, at every section the corners use."""
    hbts = sorted({hbt for _, hbt in pairs.values()})
    resistors = sorted({res for res, _ in pairs.values()})
    for section in hbts:
        physics.spice.check_section("cornerHBT.lib", section)
    for section in resistors:
        physics.spice.check_section("cornerRES.lib", section)
    with ThreadPoolExecutor(workers) as pool:
        vbe = dict(zip(hbts, pool.map(physics.unit_vbe_model, hbts)))
        jobs = [(kind, res) for kind in KINDS for res in resistors]
        segments = dict(zip(jobs, pool.map(lambda job: physics.segment_model(*job), jobs)))
    return vbe, segments


def mix_ohm(mix, segments, res, temp_c):
    """R(T) of a series mix {kind: count} at resistor section res."""
    temp_c = np.asarray(temp_c, dtype=float)
    return sum(count * segments[kind, res].ohm(temp_c) for kind, count in mix.items() if count)


def mix_tc1(mix, segments, res):
    total = sum(count * segments[kind, res].r27_ohm for kind, count in mix.items())
    return sum(count * segments[kind, res].r27_ohm * segments[kind, res].tc1 for kind, count in mix.items()) / total


def loop(vbe, segments, pair, ratio, r0_mix, r1_mix, imbalance):
    res, hbt = pair
    return equations.Loop(vbe[hbt], lambda t: mix_ohm(r0_mix, segments, res, t),
                          lambda t: mix_ohm(r1_mix, segments, res, t), ratio, imbalance)


# resistors

def _candidate_mixes(rough_ohm, segments, fine):
    """Series mixes near rough_ohm: rppd with up to `fine` rsil segments, or with one or two rhigh."""
    unit = {kind: segments[kind, "res_typ"].r27_ohm for kind in KINDS}
    mixes = []
    centre = rough_ohm / unit["rppd"]
    for rppd in range(max(1, math.floor(centre) - 1), math.ceil(centre) + 2):
        mixes += [{"rppd": rppd, "rsil": rsil} for rsil in range(fine + 1)]
    for rhigh in (1, 2):
        rest = (rough_ohm - rhigh * unit["rhigh"]) / unit["rppd"]
        if rest >= 1:
            mixes += [{"rppd": rppd, "rhigh": rhigh}
                      for rppd in range(max(1, math.floor(rest) - 1), math.ceil(rest) + 2)]
    return [{kind: count for kind, count in mix.items() if count} for mix in mixes]


def _evaluate(vbe_model, segments, ratio, imbalance, r0_mixes, r1_mixes, temps):
    """Branch current of every pairing of the two lists, shaped (pairings, temperatures)."""
    r0 = np.array([mix_ohm(mix, segments, "res_typ", temps) for mix in r0_mixes])
    r1 = np.array([mix_ohm(mix, segments, "res_typ", temps) for mix in r1_mixes])
    r0 = np.repeat(r0, len(r1_mixes), axis=0)
    r1 = np.tile(r1, (len(r0_mixes), 1))
    model = equations.Loop(vbe_model, lambda _: r0, lambda _: r1, ratio, imbalance)
    return model.branch_current(np.asarray(temps, dtype=float)[None, :])


def zero_tc_counts(vbe_model, segments, ratio, imbalance, branch_a, temps=TEMPS_C):
    """R0 and R1 in (fractional) rppd segments for branch_a at 27 C with the least drift."""
    unit = {"rppd": 1}
    temps = np.asarray(temps, dtype=float)

    def currents(ratio_01, count1):
        model = equations.Loop(vbe_model, lambda t: ratio_01 * count1 * mix_ohm(unit, segments, "res_typ", t),
                               lambda t: count1 * mix_ohm(unit, segments, "res_typ", t), ratio, imbalance)
        return model.branch_current(temps)

    def count1_for(ratio_01):
        at_27 = list(temps).index(27)
        error = lambda count: currents(ratio_01, count)[at_27] - branch_a
        if not error(1.0) > 0 > error(2000.0):
            raise SizerError(f"no R1 of 1 to 2000 rppd segments gives a branch current of {1e6 * branch_a:.3g} uA")
        return optimize.brentq(error, 1.0, 2000.0, xtol=1e-4)

    def drift(ratio_01):
        values = currents(ratio_01, count1_for(ratio_01))
        return np.ptp(values) / values.mean()

    best = optimize.minimize_scalar(drift, bounds=(0.05, 0.5), method="bounded", options={"xatol": 1e-4})
    count1 = count1_for(best.x)
    return best.x * count1, count1


def rank_resistors(vbe, segments, ratio, imbalance, branch_a, temps=TEMPS_C, fine0=36, fine1=10):
    """Whole-segment mixes of R0 and R1 for branch_a at 27 C, best first.

    The zero-TC design in plain rppd is solved in fractional segments first. Whole
    rppd counts around it are then tried with rsil (206 ohm steps, +3100 ppm/K) or
    rhigh (-2300 ppm/K) in series. Only mixes within 1 % of the current are kept.
    Those within 0.05 % of the flattest drift come first, fewest segments first,
    and then the rest by drift.
    """
    typical = vbe["hbt_typ"]
    hot = list(temps).index(27)
    unit = segments["rppd", "res_typ"].r27_ohm
    count0, count1 = zero_tc_counts(typical, segments, ratio, imbalance, branch_a, temps)
    rough0, rough1 = count0 * unit, count1 * unit

    mixes0 = _candidate_mixes(rough0, segments, fine0)
    mixes1 = _candidate_mixes(rough1, segments, fine1)
    currents = _evaluate(typical, segments, ratio, imbalance, mixes0, mixes1, temps)
    error = np.abs(currents[:, hot] / branch_a - 1)
    drift = 100 * np.ptp(currents, axis=1) / currents.mean(axis=1)
    inside = np.flatnonzero(error <= CURRENT_TOLERANCE)
    if inside.size == 0:
        raise SizerError(f"no mix of whole segments comes within {100 * CURRENT_TOLERANCE:g} % of "
                         f"{1e6 * branch_a:.3f} uA")
    flattest = drift[inside].min()

    def key(index):
        size = sum(mixes0[index // len(mixes1)].values()) + 2 * sum(mixes1[index % len(mixes1)].values())
        near = drift[index] <= flattest + 0.05
        return (0, size, drift[index]) if near else (1, drift[index], size)

    return [(mixes0[index // len(mixes1)], mixes1[index % len(mixes1)]) for index in sorted(inside, key=key)]


def choose_resistors(vbe, segments, ratio, imbalance, branch_a, temps=TEMPS_C):
    return rank_resistors(vbe, segments, ratio, imbalance, branch_a, temps)[0]


# trim

def trim_fingers(low_pct, high_pct, step_pct=STEP_PCT):
    """Fingers of one unit, the fixed part and the mid code, for the demanded correction.

    One LSB is one finger, so a unit is U = ceil(1 / LSB) fingers. The mid code is
    2^(bits - 1), and the fixed part F is the largest that still corrects the whole
    demanded range, which keeps each step the smallest share of the output:

        (F + mid) / (F + 2^bits - 1) - 1 <= low,    (F + mid) / F - 1 >= high
    """
    trim = equations.trim_bits(low_pct, high_pct, step_pct)
    unit = math.ceil(1 / trim.lsb_units - 1e-9)
    top = 2 ** trim.bits - 1
    mid = 2 ** (trim.bits - 1)
    for fixed in range(round(trim.fixed_units * unit) + 1, 0, -1):
        low = 100 * ((fixed + mid) / (fixed + top) - 1)
        high = 100 * ((fixed + mid) / fixed - 1)
        if low <= low_pct and high >= high_pct:
            return {"bits": trim.bits, "unit_fingers": unit, "fixed_fingers": fixed, "mid_code": mid,
                    "lsb_pct_of_unit": 100 / unit, "corrects_pct": [round(low, 3), round(high, 3)]}
    raise SizerError(f"no fixed part corrects {low_pct:g} % to {high_pct:+g} % with {trim.bits} bits")


# transistors

def _round_w(width_um):
    return max(MIN_W_UM, round(round(width_um / GRID_UM) * GRID_UM, 2))


def _check_width(width_um):
    if isinstance(width_um, bool) or not isinstance(width_um, (int, float)) or not 0 < width_um < math.inf:
        raise SizerError(f"a width of {width_um!r} um is not a positive length")


def split(width_um, fingers):
    """Finger width on the kit's grid nearest width_um / fingers, and the total width of the fingers.

    The finger is never narrower than MIN_W_UM, the least finger that takes a contact.
    """
    _check_width(width_um)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizerError(f"{fingers!r} is not a finger count of 1 or more")
    finger = max(MIN_W_UM, round(round(width_um / fingers / FINGER_GRID_UM) * FINGER_GRID_UM, 3))
    return finger, round(finger * fingers, 3)


def pair_fingers(width_um):
    """Finger count of one side of a matched pair: even, with fingers of at most WIDEST_FINGER_UM.

    An even count lets the two sides of the pair share one centroid in a single row.
    """
    _check_width(width_um)
    return 2 * max(1, math.ceil(width_um / (2 * WIDEST_FINGER_UM) - 1e-9))


def output_cascode(w_um, l_um):
    """XMCF of total width w_um in the fewest fingers of at most WIDEST_FINGER_UM, on the kit's grid."""
    _check_width(w_um)
    _check_width(l_um)
    fingers = max(1, math.ceil(w_um / WIDEST_FINGER_UM - 1e-9))
    finger, total = split(w_um, fingers)
    return {"w_um": total, "finger_w_um": finger, "fingers": fingers, "l_um": l_um}


def gm_id_at(curve, id_w):
    """gm/ID of a curve at a current density, by inverting its ID/W(gm/ID)."""
    grid = np.linspace(3.0, 24.0, 421)
    densities = np.array([float(curve.id_w(value)) for value in grid])
    if not densities[-1] <= id_w <= densities[0]:
        raise SizerError(f"ID/W of {id_w:.3g} A/um lies outside the gm/ID range 3 to 24")
    return float(np.interp(np.log(id_w), np.log(densities[::-1]), grid[::-1]))


def diode(device, current_a, vgs_v, corner="mos_tt", tables="build/gmid"):
    """Width, length and stack of a diode-connected device that drops vgs_v at current_a.

    Where even the longest swept L would need less than the kit's least width, devices
    of that L are stacked in series with one gate, which acts as one device of the
    summed L; the table is read at the same W/L.
    """
    for length in DIODE_LENGTHS_UM:
        curve = gmid.lookup(device, corner, length, 1.0, tables)
        width = current_a / float(curve.id_w(float(curve.gm_id(vgs_v))))
        if width >= MIN_W_UM:
            return {"w_um": _round_w(width), "l_um": length, "stack": 1, "vgs_v": round(vgs_v, 4)}
    stack = math.ceil(MIN_W_UM / width)
    if stack > 4:
        raise SizerError(f"{device}: a diode at {1e6 * current_a:.3g} uA and {vgs_v:.3f} V needs a stack of "
                         f"{stack} devices of L = {length:g} um")
    return {"w_um": _round_w(stack * width), "l_um": length, "stack": stack, "vgs_v": round(vgs_v, 4)}


def _width(device, current_a, gm_id, length_um, stack, vds, corner, tables):
    """Width of a device (or a series stack of `stack` devices of length_um) at gm/ID."""
    curve = gmid.lookup(device, corner, length_um, vds, tables)
    return _round_w(stack * current_a / float(curve.id_w(gm_id)))


def amplifier_for_offset(tail_a, load_a, bias_a, budget_v, corner="mos_tt", tables="build/gmid",
                         pair_gm_id=PAIR["gm_id"], load_gm_id=MIRROR["gm_id"], load_fingers=1):
    """Pair, sinks and loads of the folded cascode, grown until the input offset meets budget_v.

    Each step takes the device kind that adds most to the offset one length up its
    ladder, at the same gm/ID, so its area grows about four times and its share of
    the offset halves. Past 8 um (the longest swept L) devices of 8 um are stacked.
    The offset is that of the widths after their fingers went to the kit's grid.
    """
    kit = mismatch.kit_parameters()
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"
    sink_a = tail_a / 2 + load_a
    sink_fingers = round(sink_a / bias_a)
    ladders = {"pair": [(2.0, 1), (4.0, 1), (8.0, 1)],
               "sink": [(4.0, 1), (8.0, 1), (8.0, 2), (8.0, 3)],
               "load": [(4.0, 1), (8.0, 1), (8.0, 2)]}
    step = {name: 0 for name in ladders}

    def sized():
        pair_l, _ = ladders["pair"][step["pair"]]
        sink_l, sink_stack = ladders["sink"][step["sink"]]
        load_l, load_stack = ladders["load"][step["load"]]
        pair_w = _width(pmos, tail_a / 2, pair_gm_id, pair_l, 1, 1.0, corner, tables)
        pair_ng = pair_fingers(pair_w)
        _, pair_w = split(pair_w, pair_ng)
        _, load_w = split(_width(pmos, load_a, load_gm_id, load_l, load_stack, 0.5, corner, tables), load_fingers)
        return {
            "pair": {"w_um": pair_w, "l_um": pair_l, "ng": pair_ng, "gm_id": pair_gm_id},
            "sink": {"finger_w_um": _width(nmos, bias_a, SINK["gm_id"], sink_l, sink_stack, 0.5, corner, tables),
                     "l_um": sink_l, "stack": sink_stack, "fingers": sink_fingers, "gm_id": SINK["gm_id"]},
            "load": {"w_um": load_w, "l_um": load_l, "stack": load_stack, "gm_id": load_gm_id},
        }

    while True:
        devices = sized()
        total, terms = mismatch.offset_terms(devices, tail_a, load_a, kit)
        if total <= budget_v:
            devices["offset_sigma_mv"] = round(1e3 * total, 4)
            return devices
        growing = [name for name in sorted(terms, key=terms.get, reverse=True)
                   if step[name] + 1 < len(ladders[name])]
        if not growing:
            raise SizerError(f"the amplifier's offset stays at {1e3 * total:.2f} mV sigma, over the "
                             f"{1e3 * budget_v:.2f} mV that the margin of V(A) over V(B) allows")
        step[growing[0]] += 1


def transistors(unit_current_a, unit_fingers, corner="mos_tt", tables="build/gmid", offset_budget_v=1e-3,
                mirror_gm_id=MIRROR["gm_id"], pair_gm_id=PAIR["gm_id"]):
    pmos, nmos = "sg13_hv_pmos", "sg13_hv_nmos"
    finger_a = unit_current_a / unit_fingers

    # mirror and its cascode, one finger each
    curve = gmid.lookup(pmos, corner, MIRROR["l_um"], 0.5, tables)
    density = float(curve.id_w(mirror_gm_id))
    finger_w = _round_w(finger_a / density)
    vsg = float(curve.vgs(mirror_gm_id))
    cascode = gmid.lookup(pmos, corner, CASCODE_L_UM, 0.5, tables)
    cascode_gm_id = gm_id_at(cascode, finger_a / finger_w)
    cascode_vsg = float(cascode.vgs(cascode_gm_id))
    mirror_vsd = 2 / mirror_gm_id + SATURATION_MARGIN_V

    # amplifier currents in mirror fingers
    bias_fingers = max(1, round(TAIL_UNITS * unit_fingers / 4))
    tail_fingers = 4 * bias_fingers
    load_fingers = 2 * bias_fingers
    bias_a = bias_fingers * finger_a
    tail_a = tail_fingers * finger_a
    load_a = load_fingers * finger_a

    ncascode_curve = gmid.lookup(nmos, corner, NCASCODE["l_um"], 0.5, tables)
    ncascode_w = _round_w(load_a / float(ncascode_curve.id_w(NCASCODE["gm_id"])))
    ncascode_vgs = float(ncascode_curve.vgs(NCASCODE["gm_id"]))
    sink_vds = 2 / SINK["gm_id"] + SATURATION_MARGIN_V

    amplifier = amplifier_for_offset(tail_a, load_a, bias_a, offset_budget_v, corner, tables, pair_gm_id,
                                     mirror_gm_id, load_fingers)
    return {
        "mirror": {"finger_w_um": finger_w, "l_um": MIRROR["l_um"], "cascode_l_um": CASCODE_L_UM,
                   "gm_id": mirror_gm_id, "vsg_v": round(vsg, 4),
                   "cascode_gm_id": round(cascode_gm_id, 2), "cascode_vsg_v": round(cascode_vsg, 4),
                   "vsd_v": round(mirror_vsd, 4)},
        "amplifier": {
            "tail_fingers": tail_fingers, "load_fingers": load_fingers, **amplifier,
            "ncascode": {"w_um": ncascode_w, "l_um": NCASCODE["l_um"], "gm_id": NCASCODE["gm_id"],
                         "vgs_v": round(ncascode_vgs, 4)},
        },
        "bias": {
            "fingers": bias_fingers,
            "vcp_diode": diode(pmos, bias_a, cascode_vsg + mirror_vsd, corner, tables),
            "vcn_diode": diode(nmos, bias_a, ncascode_vgs + sink_vds, corner, tables),
        },
        "switch": dict(SWITCH),
        "inverter": dict(INVERTER),
    }


# decoupling

def mim_density(corner="cap_typ"):
    """Area capacitance of cap_cmim (F/um2) from the kit's cornerCAP.lib."""
    path = Path(physics.spice.kit_root()) / "models" / "cornerCAP.lib"
    text = path.read_text()
    section = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    value = section and re.search(r"^\.param cap_carea\s*=\s*(\S+)", section.group(1), re.M)
    if not value:
        raise SizerError(f"no cap_carea in section {corner} of {path}")
    return float(value.group(1))


def decoupling(farad=DECOUPLING_F):
    """The gate-line cap_cmim of farad, square, or no capacitor for zero."""
    if farad == 0:
        return {"kind": "none", "farad": 0.0}
    density = mim_density()
    side = math.sqrt(farad / density)
    if not 7.0 <= side <= 75.0:
        raise SizerError(f"a cap_cmim of {1e12 * farad:g} pF would be {side:.1f} um square, outside 7 to 75 um")
    side = round(side, 1)
    return {"kind": "cap_cmim", "w_um": side, "l_um": side, "farad": side * side * density,
            "area_f_per_um2": density}


# first cut

def check_target(current_a, vdd_v, temp_c):
    refused = check.target_problems(current_a, vdd_v, temp_c)
    if refused:
        raise SizerError("; ".join(refused))


def check_tables(tables=TABLES):
    """Both hv tables at mos_tt, read before any ngspice run."""
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        try:
            gmid.load(device, "mos_tt", tables)
        except gmid.GmidError as error:
            raise SizerError(f"{error} (or give --tables the folder of the tables)") from None


def first_cut(current_a=10e-6, vdd_v=(2.5, 3.6), temp_c=(-40, 125), ratio=8, mismatch_pct=MISMATCH_PCT,
              step_pct=STEP_PCT, models=None, tables=TABLES, choices=None, limits=LIMITS):
    unknown = set(choices or {}) - set(CHOICES)
    if unknown:
        raise SizerError(f"unknown sizing choices: {', '.join(sorted(unknown))}")
    choices = {**CHOICES, **(choices or {})}
    if ratio < 8 or (ratio + 1) ** 0.5 % 1 or int(round((ratio + 1) ** 0.5)) % 2 == 0:
        raise SizerError(f"N = {ratio}: N + 1 must be an odd square of 9 or more (8, 24, 48)")
    check_target(current_a, vdd_v, temp_c)
    pairs = corner_pairs(limits)
    check_tables(tables)
    vbe, segments = models or fit_models(pairs)
    temps = sorted({*TEMPS_C, *temp_c})
    if min(temps) < temp_c[0] or max(temps) > temp_c[1]:
        temps = [t for t in temps if temp_c[0] <= t <= temp_c[1]]

    # resistors for two units at mid code, then the spread over corners sets the
    # trim, whose fingers set the unit current; repeat until the unit settles
    branch, imbalance = current_a / 2, IMBALANCE
    for _ in range(6):
        fitting = 0
        for r0_mix, r1_mix in rank_resistors(vbe, segments, ratio, imbalance, branch, temps):
            at_27 = {name: float(loop(vbe, segments, pair, ratio, r0_mix, r1_mix, imbalance).branch_current(27.0))
                     for name, pair in pairs.items()}
            spread = {name: 100 * (value / at_27["tt"] - 1) for name, value in at_27.items()}
            demanded = (min(spread.values()) - mismatch_pct, max(spread.values()) + mismatch_pct)
            trim = trim_fingers(*demanded, step_pct)
            if trim["bits"] == TRIM_BITS:
                if fitting == choices["resistor_rank"]:
                    break
                fitting += 1
        else:
            raise SizerError(f"no mix within {100 * CURRENT_TOLERANCE:g} % of {1e6 * branch:.3f} uA ranked "
                             f"{choices['resistor_rank']} leaves a corner spread that {TRIM_BITS} trim bits correct")
        unit = trim["unit_fingers"]
        extra = choices["a_extra_fingers"]
        a_fingers = round(unit * (1 + IMBALANCE)) if extra is None else unit + extra
        wanted = current_a * unit / (trim["fixed_fingers"] + trim["mid_code"])
        settled = abs(wanted / branch - 1) < 0.002 and abs(a_fingers / unit - 1 - imbalance) < 1e-9
        branch, imbalance = wanted, a_fingers / unit - 1
        if settled:
            break
    else:
        raise SizerError("the unit current and the trim did not settle in six rounds")
    typical = loop(vbe, segments, pairs["tt"], ratio, r0_mix, r1_mix, imbalance)
    sweep = typical.branch_current(np.asarray(temps, dtype=float))
    branch_27 = float(typical.branch_current(27.0))

    # the amplifier's offset may use what the imbalance leaves at the floor, over SIGMAS
    loops = {name: loop(vbe, segments, pair, ratio, r0_mix, r1_mix, imbalance) for name, pair in pairs.items()}
    floor = min(model.forced_difference(temp, MARGIN_FLOOR_A) for model in loops.values()
                for temp in (temp_c[0], 27.0, temp_c[1]))
    devices = transistors(branch, unit, tables=tables, offset_budget_v=floor / (mismatch.SIGMAS * OFFSET_HEADROOM),
                          mirror_gm_id=choices["mirror_gm_id"], pair_gm_id=choices["pair_gm_id"])
    amplifier = devices["amplifier"]
    output_mid = branch_27 * (trim["fixed_fingers"] + trim["mid_code"]) / unit

    # V(A) - V(B) against the offset, from 0.5 uA up to 90 % of the operating point (R1)
    kit = mismatch.kit_parameters()
    mirror_rel = mismatch.mirror_sigma({"mirror": {**devices["mirror"], "a_fingers": a_fingers,
                                                   "b_fingers": unit}}, kit)
    offset = amplifier["offset_sigma_mv"] / 1e3
    r1_table = []
    for name, model in loops.items():
        for temp in (temp_c[0], 27.0, temp_c[1]):
            sigmas, margin, sigma, current = mismatch.r1_margin(model, temp, mirror_rel, offset, MARGIN_FLOOR_A,
                                                                MARGIN_CEILING)
            r1_table.append({"pair": name, "temp_c": temp, "sigmas": round(sigmas, 3),
                             "margin_mv": round(1e3 * margin, 4), "sigma_mv": round(1e3 * sigma, 4),
                             "branch_ua": round(1e6 * current, 4)})
    worst = min(r1_table, key=lambda entry: entry["sigmas"])
    if worst["sigmas"] < mismatch.SIGMAS:
        raise SizerError(f"V(A) - V(B) is {worst['margin_mv']:.2f} mV at {worst['branch_ua']:.2f} uA, "
                         f"{worst['temp_c']:g} C ({worst['pair']}), only {worst['sigmas']:.2f} sigma of the offset")

    # start-up from the tables at tt, its release then simulated at every corner and temperature
    starter = startup.size(branch, unit, devices["mirror"]["vsg_v"], tables=tables, pull_w_um=choices["pull_w_um"])

    headroom = round(vdd_v[0] - devices["mirror"]["vsd_v"] - float(typical.operating_point(temp_c[0])["v"])
                     - 2 / devices["mirror"]["cascode_gm_id"], 3)
    short = check.headroom_problem(headroom, vdd_v[0], "--vdd: the mirror's headroom")
    if short:
        raise SizerError(short)

    def resistor(mix):
        parts = [{"kind": kind, "segments": count, "ohm": round(count * SEGMENT_OHM[kind], 1)}
                 for kind, count in mix.items()]
        return {"ohm": round(sum(part["ohm"] for part in parts), 1), "tc1_ppm_per_k": round(1e6 * mix_tc1(mix, segments, "res_typ"), 1),
                "mix": parts}

    data = {
        "generator": f"power-keel size --first-cut (power_keel.sizer, power-keel {__version__}); "
                     "regenerate with make first-cut, do not edit",
        "kit": KIT,
        "target": {"current_a": current_a, "vdd_v": list(vdd_v), "temp_c": list(temp_c),
                   "mismatch_pct": mismatch_pct, "step_pct": step_pct},
        "choices": choices,
        "core": {"N": ratio, "branch_current_a": round(branch, 12), "imbalance": round(imbalance, 5)},
        "resistors": {"R0": resistor(r0_mix), "R1": resistor(r1_mix)},
        "mirror": {**devices["mirror"], "a_fingers": a_fingers, "b_fingers": unit},
        "output": {"fixed_fingers": trim["fixed_fingers"], "trim_fingers": [2 ** bit for bit in range(trim["bits"])],
                   "mid_code": trim["mid_code"], "cascode": output_cascode(choices["output_cascode_w_um"], choices["output_cascode_l_um"])},
        "trim": {"bits": trim["bits"], "lsb_pct_of_unit": round(trim["lsb_pct_of_unit"], 4),
                 "corrects_pct": trim["corrects_pct"], "demanded_pct": [round(value, 3) for value in demanded]},
        "amplifier": amplifier,
        "bias": devices["bias"],
        "switch": devices["switch"],
        "inverter": devices["inverter"],
        "decoupling": decoupling(1e-12 * choices["decoupling_pf"]),
        "startup": starter,
        "predicted": {
            "temps_c": list(temps),
            "branch_current_ua": [round(1e6 * value, 5) for value in sweep],
            "branch_current_27_ua": round(1e6 * branch_27, 5),
            "drift_pct": round(equations.drift_pct(sweep), 4),
            "output_mid_code_ua": round(1e6 * output_mid, 5),
            "corner_spread_pct": {name: round(value, 3) for name, value in spread.items()},
            "imbalance_margin_mv": min(entry["margin_mv"] for entry in r1_table if entry["pair"] == "tt"),
            "offset_sigma_mv": amplifier["offset_sigma_mv"],
            "mirror_sigma_pct": round(100 * mirror_rel, 4),
            "r1_margin": r1_table,
            "r1_least_sigmas": worst["sigmas"],
            "mirror_headroom_v": headroom,
        },
    }
    data["predicted"]["supply_current_ua"] = round(check.supply_ua(data), 3)
    full_supply_gates(data)
    starter["release_ua"] = release_check(data, limits=limits)
    return data


def full_supply_gates(data):
    """Refuse a design whose devices with the whole supply on a gate are shorter than their rated length."""
    devices = [("inverter NMOS", "nmos", data["inverter"]["n_l_um"]),
               ("inverter PMOS", "pmos", data["inverter"]["p_l_um"]),
               ("trim switch", "pmos", data["switch"]["l_um"]),
               ("start-up pull device", "nmos", data["startup"]["pull"]["l_um"]),
               ("start-up sink", "nmos", data["startup"]["sink"]["l_um"])]
    short = [f"{name} (L = {length:g} um, rated from {RATED_L_UM[kind]:g} um)" for name, kind, length in devices
             if length < RATED_L_UM[kind] - 1e-9]
    if short:
        raise SizerError("the whole supply reaches the gate of the " + ", ".join(short))


def release_check(data, workers=4, limits=LIMITS):
    """Release of the start-up at every corner and temperature, refused outside its window."""
    from .netlist import iref

    corners = startup.corner_libraries(limits)
    try:
        with physics.spice.run_folder("keel_startup_") as folder:
            netlist = folder / "keel_startup.spice"
            netlist.write_text("\n".join(iref.startup(data)) + "\n")
            releases = startup.release_over_corners(netlist, data, folder / "runs", corners, workers=workers)
    except (startup.StartupError, physics.spice.SpiceError) as error:
        raise SizerError(f"start-up: {error}") from None
    missed = startup.outside(releases, data["startup"]["release_window_ua"])
    if missed:
        low, high = data["startup"]["release_window_ua"]
        raise SizerError(f"start-up: the pull releases outside {low:g} to {high:g} uA at "
                         + ", ".join(f"{name} ({value:.3f} uA)" for name, value in missed))
    return {name: round(value, 4) for name, value in sorted(releases.items())}


def write(data, path):
    write_whole(path, json.dumps(data, indent=2) + "\n")
