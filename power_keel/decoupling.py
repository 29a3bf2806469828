"""The gate-line capacitor from G to VDD, sized with the psrr bench, the stab probe and the startup bench (R9).

Every candidate is a kit cap_cmim written into a copy of the schematic, and zero
is a candidate with no capacitor at all. At every corner of the search the psrr
bench gives psrr_1mhz_db and the stab probe the phase margin, and at every
locked corner the startup bench gives settle_us of both ramps and
zero_settle_us. A candidate must keep the phase-margin floor and settle within
the settling rows. Of those, the ones whose least psrr meets the stretch row
(or, when none does, lies within KNEE_DB of the best) are ranked by their
slowest settling, and the fastest is taken, the smaller capacitor when two lie
within SETTLE_TIE_US.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import sizer, spice, stab
from .netlist import iref

ROOT = Path(__file__).resolve().parent.parent
PSRR_BENCH = ROOT / "benches" / "psrr.sp"
STARTUP_BENCH = ROOT / "benches" / "startup.sp"

# cap_cmim sides of 7 to 75 um hold about 0.07 to 8.4 pF at 1.5 fF/um2; 0 leaves it out
CANDIDATES_PF = (0.0, 1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
# the phase_margin row's 45 deg, and 15 deg kept for the extracted layout
LEAST_PHASE_MARGIN_DEG = 60.0
# the stretch row psrr
STRETCH_DB = 40.0
# a capacitor that gains less than this over the best candidate is not worth its area
KNEE_DB = 0.5
# the settling and leaves_zero rows
SETTLING_US = 20.0
# settling times closer than this are taken as equal, and the smaller capacitor wins
SETTLE_TIE_US = 0.5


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


def startup_deck(netlist, corner):
    """The startup bench on netlist at one corner of search.corners()."""
    title, _, body = spice.bench_deck(STARTUP_BENCH, [netlist], corner["libraries"][1:]).partition("\n")
    process = corner["libraries"][0]
    return "\n".join([title, f".lib {process[0]} {process[1]}", f".param vdd={corner['vdd']}",
                      f".temp {corner['temp']}", body])


def settling(netlist, corner, folder):
    """The slower settle_us of the two ramps and zero_settle_us of the startup bench at one corner."""
    found = spice.run(startup_deck(netlist, corner), ["zero_settle_us"], folder)
    # the bench prints settle_us once for each ramp, which spice.run takes for a single figure
    log = (Path(folder) / "ngspice.log").read_text()
    ramps = [float(match.group(2)) for match in map(spice.PRINTED.match, log.splitlines())
             if match and match.group(1) == "settle_us"]
    if len(ramps) != 2:
        raise spice.SpiceError(f"the startup bench printed settle_us {len(ramps)} times in {folder}, not twice")
    return {"settle_us": max(ramps), "zero_settle_us": found["zero_settle_us"]}


def evaluate_corner(netlist, corner, folder, startup=False):
    """psrr_1mhz_db and the phase margin of one corner, and with startup its settling times."""
    folder = Path(folder)
    psrr = spice.run(psrr_deck(netlist, corner), ["psrr_1mhz_db"], folder / "psrr")["psrr_1mhz_db"]
    loop = stab.phase_margin(netlist, folder / "stab", corner["vdd"], corner["temp"], corner["libraries"],
                             params={"vdd": corner["vdd"]})
    figures = {"psrr_db": psrr, "phase_margin_deg": loop["phase_margin_deg"]}
    if startup:
        figures.update(settling(netlist, corner, folder / "startup"))
    return figures


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def summary(figures):
    """The least psrr and phase margin and the slowest settling over the corners, with the corner of each.

    Every corner gives psrr and phase margin; settling comes from the corners that ran the startup bench,
    and at least one must have.
    """
    if not figures:
        raise DecouplingError("no corner was evaluated")
    result = {}
    for key in ("psrr_db", "phase_margin_deg"):
        for name in sorted(figures):
            if not _finite(figures[name].get(key)):
                raise DecouplingError(f"corner {name} has no finite {key}")
        name = min(sorted(figures), key=lambda corner: figures[corner][key])
        result[f"least_{key}"] = figures[name][key]
        result[f"least_{key}_corner"] = name
    timed = [name for name in sorted(figures) if "settle_us" in figures[name] or "zero_settle_us" in figures[name]]
    if not timed:
        raise DecouplingError("no corner ran the startup bench")
    for name in timed:
        for key in ("settle_us", "zero_settle_us"):
            if not _finite(figures[name].get(key)) or figures[name][key] < 0:
                raise DecouplingError(f"corner {name} has no settling time {key}")
    name, key = max(((name, key) for name in timed for key in ("settle_us", "zero_settle_us")),
                    key=lambda pair: figures[pair[0]][pair[1]])
    result["worst_settle_us"] = figures[name][key]
    result["worst_settle_us_corner"] = name
    result["worst_settle_us_kind"] = key
    return result


def choose(table, floor_deg=LEAST_PHASE_MARGIN_DEG, stretch_db=STRETCH_DB, knee_db=KNEE_DB,
           settling_us=SETTLING_US, tie_us=SETTLE_TIE_US):
    """The capacitance in pF that the rule of this module takes from {pF: summary}, and why."""
    if not table:
        raise DecouplingError("no candidate was evaluated")
    for pf in sorted(table):
        for key in ("least_psrr_db", "least_phase_margin_deg", "worst_settle_us"):
            if not _finite(table[pf].get(key)):
                raise DecouplingError(f"the candidate of {pf:g} pF has no finite {key}")
    stable = [pf for pf in sorted(table) if table[pf]["least_phase_margin_deg"] >= floor_deg]
    if not stable:
        raise DecouplingError(f"no candidate keeps a phase margin of {floor_deg:g} deg at every corner")
    settled = [pf for pf in stable if 0 <= table[pf]["worst_settle_us"] <= settling_us]
    if not settled:
        raise DecouplingError(f"no stable candidate settles within {settling_us:g} us at every corner")
    meeting = [pf for pf in settled if table[pf]["least_psrr_db"] >= stretch_db]
    if meeting:
        pool, why = meeting, f"of those that meet {stretch_db:g} dB at every corner"
    else:
        best = max(table[pf]["least_psrr_db"] for pf in settled)
        pool = [pf for pf in settled if table[pf]["least_psrr_db"] >= best - knee_db]
        why = (f"no candidate meets {stretch_db:g} dB; of those within {knee_db:g} dB of the best least psrr, "
               f"{best:.2f} dB")
    fastest = min(table[pf]["worst_settle_us"] for pf in pool)
    chosen = next(pf for pf in pool if table[pf]["worst_settle_us"] <= fastest + tie_us)
    return chosen, (f"{why}, the smallest that settles within {tie_us:g} us of the fastest, "
                    f"{fastest:.2f} us")


def size(data, corners, folder, workers=4, candidates=CANDIDATES_PF):
    """Evaluate every candidate at every corner, and return the chosen capacitor with its table.

    The startup bench runs at the locked corners only, not at the crossed ones of the search.
    """
    folder = Path(folder)
    jobs = {}
    with ThreadPoolExecutor(workers) as pool:
        for pf in candidates:
            place = folder / f"c{pf:g}pf"
            place.mkdir(parents=True, exist_ok=True)
            netlist = place / "keel_iref.spice"
            netlist.write_text(iref.schematic(with_capacitor(data, 1e-12 * pf), "the decoupling sizing"))
            for name, corner in corners.items():
                jobs[pf, name] = pool.submit(evaluate_corner, netlist, corner, place / name,
                                             "crossed_from" not in corner)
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
        "rule": (f"of the candidates (0 pF leaves the capacitor out) with the least phase margin at or above "
                 f"{LEAST_PHASE_MARGIN_DEG:g} deg over the corners of the search and the slowest settle_us and "
                 f"zero_settle_us of the startup bench at or under {SETTLING_US:g} us over the locked corners, "
                 f"and the least psrr_1mhz_db at or above {STRETCH_DB:g} dB (or else within {KNEE_DB:g} dB of the "
                 f"best), the smallest whose slowest settling lies within {SETTLE_TIE_US:g} us of the fastest"),
        "reason": reason,
        "candidates": [{"pf": pf, **{key: (round(value, 3) if isinstance(value, float) else value)
                                     for key, value in table[pf].items()}} for pf in candidates],
    }
    return chosen, capacitor
