"""The gate-line capacitor from G to VDD, sized with the psrr bench and the stab probe together (R9).

Every candidate is a kit cap_cmim written into a copy of the schematic. At every
corner of the search the psrr bench gives psrr_1mhz_db and the stab probe the
phase margin. The smallest candidate whose least phase margin keeps the floor
and whose least psrr meets the stretch row is taken; when none meets the
stretch row, the smallest whose least psrr lies within KNEE_DB of the best
candidate's, because past that the output stage and not the capacitor sets the
psrr (design review finding R9).
"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sizer, spice, stab
from .netlist import iref

ROOT = Path(__file__).resolve().parent.parent
PSRR_BENCH = ROOT / "benches" / "psrr.sp"

# cap_cmim sides of 7 to 75 um hold about 0.07 to 8.4 pF at 1.5 fF/um2
CANDIDATES_PF = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
# the phase_margin row's 45 deg, and 15 deg kept for the extracted layout
LEAST_PHASE_MARGIN_DEG = 60.0
# the stretch row psrr
STRETCH_DB = 40.0
# a capacitor that gains less than this over the best candidate is not worth its area
KNEE_DB = 0.5


class DecouplingError(RuntimeError):
    pass


def with_capacitor(data, farad):
    """A copy of the sizing with the gate-line capacitor drawn for farad."""
    return {**data, "decoupling": sizer.decoupling(farad)}


def psrr_deck(netlist, corner):
    """The psrr bench on netlist at one corner of search.corners()."""
    title, _, body = spice.bench_deck(PSRR_BENCH, [netlist], corner["libraries"][1:]).partition("\n")
    process = corner["libraries"][0]
    return "\n".join([title, f".lib {process[0]} {process[1]}", f".param vdd={corner['vdd']}",
                      f".temp {corner['temp']}", body])


def evaluate_corner(netlist, corner, folder):
    """psrr_1mhz_db and the phase margin of one corner."""
    folder = Path(folder)
    psrr = spice.run(psrr_deck(netlist, corner), ["psrr_1mhz_db"], folder / "psrr")["psrr_1mhz_db"]
    loop = stab.phase_margin(netlist, folder / "stab", corner["vdd"], corner["temp"], corner["libraries"],
                             params={"vdd": corner["vdd"]})
    return {"psrr_db": psrr, "phase_margin_deg": loop["phase_margin_deg"]}


def summary(figures):
    """The least psrr and the least phase margin over the corners, with the corner of each."""
    if not figures:
        raise DecouplingError("no corner was evaluated")
    result = {}
    for key in ("psrr_db", "phase_margin_deg"):
        for name in sorted(figures):
            value = figures[name].get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DecouplingError(f"corner {name} has no finite {key}")
        name = min(sorted(figures), key=lambda corner: figures[corner][key])
        result[f"least_{key}"] = figures[name][key]
        result[f"least_{key}_corner"] = name
    return result


def choose(table, floor_deg=LEAST_PHASE_MARGIN_DEG, stretch_db=STRETCH_DB, knee_db=KNEE_DB):
    """The capacitance in pF that the rule of this module takes from {pF: summary}, and why."""
    if not table:
        raise DecouplingError("no candidate was evaluated")
    for pf in sorted(table):
        for key in ("least_psrr_db", "least_phase_margin_deg"):
            value = table[pf].get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DecouplingError(f"the candidate of {pf:g} pF has no finite {key}")
    stable = [pf for pf in sorted(table) if table[pf]["least_phase_margin_deg"] >= floor_deg]
    if not stable:
        raise DecouplingError(f"no candidate keeps a phase margin of {floor_deg:g} deg at every corner")
    meeting = [pf for pf in stable if table[pf]["least_psrr_db"] >= stretch_db]
    if meeting:
        return meeting[0], f"the smallest that meets {stretch_db:g} dB at every corner"
    best = max(table[pf]["least_psrr_db"] for pf in stable)
    near = [pf for pf in stable if table[pf]["least_psrr_db"] >= best - knee_db]
    return near[0], (f"no candidate meets {stretch_db:g} dB; the smallest within {knee_db:g} dB "
                     f"of the best least psrr, {best:.2f} dB")


def size(data, corners, folder, workers=4, candidates=CANDIDATES_PF):
    """Evaluate every candidate at every corner, and return the chosen capacitor with its table."""
    folder = Path(folder)
    jobs = {}
    with ThreadPoolExecutor(workers) as pool:
        for pf in candidates:
            place = folder / f"c{pf:g}pf"
            place.mkdir(parents=True, exist_ok=True)
            netlist = place / "keel_iref.spice"
            netlist.write_text(iref.schematic(with_capacitor(data, 1e-12 * pf), "the decoupling sizing"))
            for name, corner in corners.items():
                jobs[pf, name] = pool.submit(evaluate_corner, netlist, corner, place / name)
        figures = {}
        for (pf, name), job in jobs.items():
            try:
                figures.setdefault(pf, {})[name] = job.result()
            except (spice.SpiceError, stab.LoopError) as error:
                raise DecouplingError(f"{pf:g} pF at {name}: {error}") from None
    table = {pf: summary(figures[pf]) for pf in candidates}
    chosen, reason = choose(table)
    capacitor = sizer.decoupling(1e-12 * chosen)
    capacitor["sized_by"] = {
        "rule": (f"smallest cap_cmim with the least phase margin at or above {LEAST_PHASE_MARGIN_DEG:g} deg and "
                 f"the least psrr_1mhz_db at or above {STRETCH_DB:g} dB, or else within {KNEE_DB:g} dB "
                 "of the best candidate's, over the corners of the search"),
        "reason": reason,
        "candidates": [{"pf": pf, **{key: (round(value, 3) if isinstance(value, float) else value)
                                     for key, value in table[pf].items()}} for pf in candidates],
    }
    return chosen, capacitor
