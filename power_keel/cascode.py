"""The output cascode XMCF, chosen after the corner search with the psrr, line and compliance benches.

Every candidate of width and length is written into a copy of the schematic with
the kit's NWell-to-substrate diode on its sf well, sized from the well that our
templates would draw around it. The candidates that keep line_guard, compliance,
the copy ratio of the fixed output part and the saturation margin of that part
and its cascode at every locked corner are ranked by their least PSRR at 1 MHz,
and the best is taken.
"""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import mirror, sizer, spice
from .netlist import iref

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CONFIG = Path("signoff/keel_iref.toml")

# L from the hv PMOS's rated 0.5 um up, W from the narrowest that a first cut would try
CANDIDATE_L_UM = (0.5, 0.6, 0.8, 1.0)
CANDIDATE_W_UM = (1.0, 2.0, 4.0, 8.0)
# the line_guard row's temperatures
LINE_TEMPS_C = (-40, 27, 125)
# limits read from the own rows of the sign-off configuration
ROWS = {"line": "line_guard", "compliance": "compliance", "ratio": "mirror_ratio_fixed"}
# the saturation_margin row's least Vds - Vdsat, which the fixed output part and its cascode must keep
SATURATION_MARGIN_V = 0.05


class CascodeError(RuntimeError):
    pass


# the device and its well

def stage(w_um, l_um):
    return sizer.output_cascode(w_um, l_um)


def well(cascode):
    """Width and height in um of the sf well drawn around the device.

    The device's own NWell and ThickGateOx, TGO.b (0.27 um) to the ring, whole
    ntap1 tiles of the ring around that, and NW.e (0.24 um) over the ring.
    """
    from .layout import mos
    from .layout.tech import NWELL_OVER_TIE, TGO_TO_ACTIV
    from .layout.templates import TIE_SIZE

    size = mos.size_of("pmosHV", {"w": f"{cascode['finger_w_um'] * cascode['fingers']:.3f}u",
                                  "l": f"{cascode['l_um']:g}u", "ng": cascode["fingers"]})
    x0, y0, x1, y1 = mos.bbox_of("pmosHV", size)
    sides = []
    for span in (x1 - x0, y1 - y0):
        tiles = math.ceil((span + 2 * TGO_TO_ACTIV) / TIE_SIZE) + 2
        sides.append((tiles * TIE_SIZE + 2 * NWELL_OVER_TIE) / 1000)
    return tuple(sides)


def with_stage(data, cascode):
    """A copy of the sizing with cascode as output.cascode."""
    return {**data, "output": {**data["output"], "cascode": dict(cascode)}}


def well_diode(width_um, height_um):
    """The kit's NWell-to-substrate diode of a rectangular well on sf, for the body of keel_mirror."""
    return f"XDWSF sf 0 ddnwpsub w={width_um:.3f}u l={height_um:.3f}u"


def schematic(data, cascode, source="the output cascode sizing"):
    """keel_iref with cascode, and the diode of its well to the substrate in keel_mirror."""
    text = iref.schematic(with_stage(data, cascode), source)
    start = text.index(".subckt keel_mirror ")
    end = text.index(".ends", start)
    diode = well_diode(*well(cascode))
    models = spice.kit_root() / "models" / "diodes.lib"
    return f".include {models}\n{text[:end]}{diode}\n{text[end:]}"


# one candidate at one corner

def corner_deck(bench, netlist, corner, temp=None):
    """A bench of benches/ on netlist at one corner of search.corners(), at the corner's or the given temperature."""
    title, _, body = spice.bench_deck(BENCHES / bench, [netlist], corner["libraries"][1:]).partition("\n")
    process = corner["libraries"][0]
    temp = corner["temp"] if temp is None else temp
    return "\n".join([title, f".lib {process[0]} {process[1]}", f".param vdd={corner['vdd']}",
                      f".temp {temp}", body])


def stage_deck(netlist, corner, fixed, b_fingers):
    """keel_iref at mid code: the fixed part's current over B's per finger with OUT at 1.0 V, and the least
    Vds - Vdsat of the fixed part and its cascode with OUT at VDD - 1.0 V."""
    text = Path(netlist).read_text()
    out_copy, _ = mirror.copy_vectors(text, "OUT", "ids")
    b_copy, _ = mirror.copy_vectors(text, "B", "ids")
    drains = mirror.copy_vectors(text, "OUT", "vds")
    saturations = mirror.copy_vectors(text, "OUT", "vdss")
    margins = [f"abs({drain}) - abs({saturation})" for drain, saturation in zip(drains, saturations)]
    head = [f".lib {name} {section}" for name, section in corner["libraries"]]
    return "\n".join([
        "keel_iref output stage: copy ratio of the fixed part and saturation of it and its cascode", spice.OPTIONS,
        *head, f".include {Path(netlist).resolve()}", f".temp {corner['temp']}", f"Vdd vdd 0 {corner['vdd']}",
        "Vout out 0 1.0", "Xdut vdd 0 out 0 0 0 0 vdd keel_iref",
        ".control", "set num_threads=1", "let ratio_fixed = 0", "let margin_v = 0", "op",
        f"let ratio_fixed = ({out_copy} / {fixed}) / ({b_copy} / {b_fingers})",
        f"alter vout dc = {corner['vdd'] - 1.0:g}", "op",
        f"let margin_v = min({margins[0]}, {margins[1]})",
        "print ratio_fixed", "print margin_v", ".endc", ".end", ""])


def evaluate_corner(netlist, corner, folder, fixed, b_fingers):
    """psrr_1mhz_db, the largest line figure over LINE_TEMPS_C, compliance_pct, ratio_fixed and the saturation
    margin of one corner."""
    folder = Path(folder)
    psrr = spice.run(corner_deck("psrr.sp", netlist, corner), ["psrr_1mhz_db"], folder / "psrr")["psrr_1mhz_db"]
    lines = [spice.run(corner_deck("line.sp", netlist, corner, temp), ["line_pct_per_v"],
                       folder / f"line{temp}")["line_pct_per_v"] for temp in LINE_TEMPS_C]
    compliance = spice.run(corner_deck("compliance.sp", netlist, corner), ["compliance_pct"],
                           folder / "compliance")["compliance_pct"]
    found = spice.run(stage_deck(netlist, corner, fixed, b_fingers), ["ratio_fixed", "margin_v"], folder / "stage")
    # a broken line run prints -1, which must not pass as the least spread
    line = -1.0 if min(lines) < 0 else max(lines)
    return {"psrr_db": psrr, "line_pct_per_v": line, "compliance_pct": compliance, "ratio_fixed": found["ratio_fixed"],
            "saturation_margin_v": found["margin_v"]}


# the rule

def limits(config=CONFIG):
    """The limits of line_guard, compliance and mirror_ratio_fixed from the sign-off configuration."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(config).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CascodeError(f"cannot read {config}: {error}") from None
    missing = [name for name in ROWS.values() if name not in rows]
    if missing:
        raise CascodeError(f"{config} has no row {', '.join(missing)}")
    found = {"line_max": rows[ROWS["line"]].get("max"), "compliance_max": rows[ROWS["compliance"]].get("max"),
             "ratio_min": rows[ROWS["ratio"]].get("min"), "ratio_max": rows[ROWS["ratio"]].get("max"),
             "saturation_margin_min": SATURATION_MARGIN_V}
    for key, value in found.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise CascodeError(f"{config} gives no number for {key}")
    return found


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def summary(figures):
    """Least psrr and saturation margin, greatest line and compliance, and the ratio furthest from 1, with the
    corner of each."""
    if not figures:
        raise CascodeError("no corner was evaluated")
    for name in sorted(figures):
        for key in ("psrr_db", "line_pct_per_v", "compliance_pct", "ratio_fixed", "saturation_margin_v"):
            if not _finite(figures[name].get(key)):
                raise CascodeError(f"corner {name} has no finite {key}")
    names = sorted(figures)
    picks = {"least_psrr_db": ("psrr_db", lambda corner: figures[corner]["psrr_db"], min),
             "worst_line_pct_per_v": ("line_pct_per_v", lambda corner: line_key(figures[corner]), max),
             "worst_compliance_pct": ("compliance_pct", lambda corner: line_key(figures[corner], "compliance_pct"),
                                      max),
             "worst_ratio_fixed": ("ratio_fixed", lambda corner: abs(figures[corner]["ratio_fixed"] - 1), max),
             "least_saturation_margin_v": ("saturation_margin_v", lambda corner: figures[corner]["saturation_margin_v"],
                                           min)}
    result = {}
    for label, (key, order, pick) in picks.items():
        name = pick(names, key=order)
        result[label] = figures[name][key]
        result[f"{label}_corner"] = name
    return result


def line_key(values, key="line_pct_per_v"):
    """A spread for ranking, with a broken run's -1 above every real one."""
    value = values[key]
    return math.inf if value < 0 else value


def holds(entry, bounds):
    """Whether a candidate's summary keeps line_guard, compliance, the copy ratio and the saturation margin."""
    line, compliance, ratio = (entry["worst_line_pct_per_v"], entry["worst_compliance_pct"],
                               entry["worst_ratio_fixed"])
    return (0 <= line <= bounds["line_max"] and 0 <= compliance <= bounds["compliance_max"]
            and bounds["ratio_min"] <= ratio <= bounds["ratio_max"]
            and entry["least_saturation_margin_v"] >= bounds["saturation_margin_min"])


def choose(table, bounds):
    """The (w_um, l_um) that the rule takes from {(w_um, l_um): summary}, and why.

    Among the candidates that hold, the best least psrr; on a tie the smaller gate
    area, then the shorter gate.
    """
    if not table:
        raise CascodeError("no candidate was evaluated")
    for key in sorted(table):
        for field in ("least_psrr_db", "worst_line_pct_per_v", "worst_compliance_pct", "worst_ratio_fixed",
                      "least_saturation_margin_v"):
            if not _finite(table[key].get(field)):
                raise CascodeError(f"the candidate W = {key[0]:g} um, L = {key[1]:g} um has no finite {field}")
    holding = [key for key in sorted(table) if holds(table[key], bounds)]
    if not holding:
        raise CascodeError(f"no candidate keeps line within {bounds['line_max']:g} %/V, compliance within "
                           f"{bounds['compliance_max']:g} %, ratio_fixed within {bounds['ratio_min']:g} to "
                           f"{bounds['ratio_max']:g} and a saturation margin of {bounds['saturation_margin_min']:g} V "
                           "at every corner")
    best = max(holding, key=lambda key: (table[key]["least_psrr_db"], -key[0] * key[1], -key[1]))
    return best, (f"the best least psrr_1mhz_db, {table[best]['least_psrr_db']:.2f} dB, of the {len(holding)} "
                  f"candidates of {len(table)} that hold line, compliance, ratio_fixed and the saturation margin")


def size(data, corners, folder, workers=2, widths=CANDIDATE_W_UM, lengths=CANDIDATE_L_UM, config=CONFIG):
    """Evaluate every candidate at every corner, and return the chosen output.cascode with its table."""
    bounds = limits(config)
    folder = Path(folder)
    fixed, b_fingers = data["output"]["fixed_fingers"], data["mirror"]["b_fingers"]
    candidates = {(w_um, l_um): stage(w_um, l_um) for l_um in lengths for w_um in widths}
    jobs = {}
    with ThreadPoolExecutor(workers) as pool:
        for key, cascode in candidates.items():
            place = folder / f"w{key[0]:g}_l{key[1]:g}"
            place.mkdir(parents=True, exist_ok=True)
            netlist = place / "keel_iref.spice"
            netlist.write_text(schematic(data, cascode))
            for name, corner in corners.items():
                jobs[key, name] = pool.submit(evaluate_corner, netlist, corner, place / name, fixed, b_fingers)
        figures = {}
        for (key, name), job in jobs.items():
            try:
                figures.setdefault(key, {})[name] = job.result()
            except (spice.SpiceError, mirror.MirrorError) as error:
                raise CascodeError(f"W = {key[0]:g} um, L = {key[1]:g} um at {name}: {error}") from None
    table = {key: summary(figures[key]) for key in candidates}
    chosen, reason = choose(table, bounds)
    cascode = dict(candidates[chosen])
    rows = []
    for key in candidates:
        width, height = well(candidates[key])
        rows.append({"w_um": candidates[key]["w_um"], "l_um": key[1], "fingers": candidates[key]["fingers"],
                     "well_um": [width, height], "holds": holds(table[key], bounds),
                     **{field: (round(value, 5) if isinstance(value, float) else value)
                        for field, value in table[key].items()},
                     "psrr_db": {name: round(figures[key][name]["psrr_db"], 3) for name in corners}})
    cascode["sized_by"] = {
        "rule": ("the best least psrr_1mhz_db over the locked corners among the candidates whose line figure "
                 f"(at {', '.join(str(temp) for temp in LINE_TEMPS_C)} C), compliance_pct and ratio_fixed hold "
                 f"the rows {', '.join(ROWS.values())} at every locked corner, and whose fixed output part and "
                 f"cascode keep Vds - Vdsat at or above {SATURATION_MARGIN_V:g} V with OUT at VDD - 1.0 V there; "
                 "each candidate's sf well carries the kit's NWell-to-substrate diode (ddnwpsub) of the well our "
                 "templates draw around it"),
        "reason": reason,
        "limits": bounds,
        "candidates": rows,
    }
    return chosen, cascode
