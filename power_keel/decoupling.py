"""The gate-line capacitor from G to VDD and the start-up's pull device, sized with the psrr bench, the stab probe and the startup bench (R9).

The corner search sizes the capacitor on the schematic. Every candidate is a kit
cap_cmim written into a copy of the schematic, and zero is a candidate with no
capacitor at all. At every corner of the search the psrr bench gives
psrr_1mhz_db and the stab probe the phase margin, and at every locked corner
the startup bench gives settle_us of both ramps and zero_settle_us. A candidate
must keep the phase-margin floor and settle within the settling rows. Of those,
the ones whose least psrr meets the stretch row (or, when none does, lies within
KNEE_DB of the best) are ranked by their slowest settling, and the fastest is
taken, the smaller capacitor when two lie within SETTLE_TIE_US.

On the laid-out macro the routing's few fF from G to nets that do not follow
VDD decide the PSRR, so `make decoupling` makes the choice again on the merged
extracted netlist, with the capacitor and the width of the pull device as
candidates. The pull device has to drag the capacitor down at start-up, and
its width sets how long that takes.
"""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import merge, sizer, spice, stab, startup, voltages, wells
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


def _named(candidate):
    """A candidate's words: pF alone, or (pF, pull width in um)."""
    if isinstance(candidate, tuple):
        return f"{candidate[0]:g} pF with a pull of {candidate[1]:g} um"
    return f"{candidate:g} pF"


def choose(table, floor_deg=LEAST_PHASE_MARGIN_DEG, stretch_db=STRETCH_DB, knee_db=KNEE_DB,
           settling_us=SETTLING_US, tie_us=SETTLE_TIE_US):
    """The candidate that the rule of this module takes from {candidate: summary}, and why.

    A candidate is the capacitance in pF, or a pair of it and the pull device's width in um;
    in sorted order the smaller capacitor, then the narrower pull, comes first.
    """
    if not table:
        raise DecouplingError("no candidate was evaluated")
    for pf in sorted(table):
        for key in ("least_psrr_db", "least_phase_margin_deg", "worst_settle_us"):
            if not _finite(table[pf].get(key)):
                raise DecouplingError(f"the candidate of {_named(pf)} has no finite {key}")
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


def _gather(jobs, errors):
    """The figures of every job, {candidate: {corner: figures}}, or the first error named by its candidate."""
    figures = {}
    for (key, name), job in jobs.items():
        try:
            figures.setdefault(key, {})[name] = job.result()
        except errors as error:
            raise DecouplingError(f"{_named(key)} at {name}: {error}") from None
    return figures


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
        figures = _gather(jobs, (spice.SpiceError, stab.LoopError))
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


# the choice on the extracted macro

LAYOUT_CANDIDATES_PF = (0.0, 4.0, 6.0, 8.0)
# the pull stack's width; 0.3 um is the least, and the start-up's first cut. A pull of 2 um settled
# fastest, but the trim bench's operating point at 27 C then failed to converge on one Monte Carlo
# sample of the extracted macro (seed 39), which 0.3 and 1 um passed
PULL_CANDIDATES_UM = (0.3, 1.0)
# the pull stack's devices in the schematic: XMP alone, or XMP_1, XMP_2 and so on in series
PULL_DEVICE = re.compile(r"^XMP(_\d+)?$", re.IGNORECASE)
DIODES = ("cornerDIO.lib", "dio_tt")
LAYOUTS = ("build/gds/keel_mirror.gds", "build/gds/keel_amp.gds")


def _kit_caps(text):
    """Lines of the kit's cap_cmim from G to VDD, the top plate first, as an extraction writes them."""
    found = []
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0][0] in "Xx" and tokens[3].lower() == "cap_cmim" \
                and [node.lower() for node in tokens[1:3]] == ["g", "vdd"]:
            found.append(line)
    return found


def candidate_netlist(extracted, schematic, data, farad, pull_um):
    """The merged extracted netlist with its gate-line capacitor replaced by one of farad and the pull widened.

    The extracted capacitor goes, and the candidate's kit cap_cmim takes its place with the
    sizer's square; the two devices of the pull stack are found by their nets and have their
    width and junctions scaled to pull_um.
    """
    drawn = set(_kit_caps(extracted))
    lines = [line for line in extracted.splitlines() if line not in drawn]
    _, elements = voltages.devices("\n".join(lines))
    _, named = voltages.devices(schematic)
    scale = pull_um / data["startup"]["pull"]["w_um"]
    stack = [item for item in named if len(item.name.split(".")) == 3 and item.name.split(".")[1].lower() == "xstartup"
             and PULL_DEVICE.match(item.name.split(".")[2])]
    if len(stack) != data["startup"]["pull"]["stack"]:
        raise DecouplingError(f"the schematic's start-up holds {len(stack)} devices of the pull stack, "
                              f"not the sizing's {data['startup']['pull']['stack']}")
    widened = {voltages.extracted_device(item, elements).name.lower() for item in stack}
    out = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() in widened:
            line = " ".join(_scaled(token, scale) for token in tokens)
        out.append(line)
    if farad:
        cap = sizer.decoupling(farad)
        end = max(index for index, line in enumerate(out) if line.lower().startswith(".ends"))
        out.insert(end, f"XCG_SIZED G VDD cap_cmim w={cap['w_um']:g}u l={cap['l_um']:g}u")
    return "\n".join(out) + "\n"


def _scaled(token, scale):
    name, _, value = token.partition("=")
    if name.lower() not in ("w", "as", "ad", "ps", "pd") or not value:
        return token
    number = merge.number(value)
    if number is None:
        raise DecouplingError(f"the pull device's {name} = {value} is no number")
    unit = {"w": 1e-6, "ps": 1e-6, "pd": 1e-6, "as": 1e-12, "ad": 1e-12}[name.lower()]
    suffix = "u" if unit == 1e-6 else "p"
    return f"{name}={number * scale / unit:.10g}{suffix}"


def psrr_with_wells(netlist, schematic, corner, folder, layouts=LAYOUTS):
    """psrr_1mhz_db of the psrr bench, with the NWell diode of every well off VDD, at one corner."""
    copy = Path(folder) / "keel_iref_wells.spice"
    wells.write_copy(netlist, layouts, copy, schematic)
    title, _, body = psrr_deck(copy, corner).partition("\n")
    deck = "\n".join([title, f".lib {DIODES[0]} {DIODES[1]}", body])
    return spice.run(deck, ["psrr_1mhz_db"], folder)["psrr_1mhz_db"]


def evaluate_layout_corner(netlist, schematic, corner, folder, layouts=LAYOUTS):
    folder = Path(folder)
    loop = stab.phase_margin(netlist, folder / "stab", corner["vdd"], corner["temp"], corner["libraries"],
                             params={"vdd": corner["vdd"]})
    return {"psrr_db": psrr_with_wells(netlist, schematic, corner, folder / "psrr", layouts),
            "phase_margin_deg": loop["phase_margin_deg"], **settling(netlist, corner, folder / "startup")}


def fits(data, farad, cells="build/gds"):
    """Why the macro generator cannot place a capacitor of farad beside the subcells in cells, or None."""
    from .layout import iref as macro

    try:
        macro.build(with_capacitor(data, farad), cells)
    except macro.MacroError as error:
        lines = [line.strip() for line in str(error).splitlines() if line.strip()]
        return " ".join(lines[:2])
    return None


def size_on_layout(data, extracted, schematic, corners, folder, workers=4, capacitors=LAYOUT_CANDIDATES_PF,
                   pulls=PULL_CANDIDATES_UM, layouts=LAYOUTS, cells="build/gds"):
    """Every pair of capacitor and pull width on the extracted macro at the locked corners, and the choice.

    A capacitor that the macro generator cannot place beside the subcells in cells is left
    out, with its reason. Returns the chosen pair, the decoupling part of the sizing and the
    pull device's part.
    """
    folder = Path(folder)
    refused = {pf: fits(data, 1e-12 * pf, cells) for pf in capacitors if pf}
    refused = {pf: why for pf, why in refused.items() if why}
    jobs = {}
    with ThreadPoolExecutor(workers) as pool:
        for pf in (pf for pf in capacitors if pf not in refused):
            for um in pulls:
                place = folder / f"c{pf:g}pf_pull{um:g}um"
                place.mkdir(parents=True, exist_ok=True)
                netlist = place / "keel_iref.spice"
                netlist.write_text(candidate_netlist(extracted, schematic, data, 1e-12 * pf, um))
                for name, corner in corners.items():
                    jobs[(pf, um), name] = pool.submit(evaluate_layout_corner, netlist, schematic, corner,
                                                       place / name, layouts)
        figures = _gather(jobs, (spice.SpiceError, stab.LoopError, wells.WellError, voltages.VoltageError))
    table = {key: summary(figures[key]) for key in sorted(figures)}
    chosen, reason = choose(table)
    pf, um = chosen
    capacitor = sizer.decoupling(1e-12 * pf)
    capacitor["sized_by"] = {
        "rule": (f"on the merged extracted macro with its gate-line capacitor replaced by each candidate's and "
                 f"the pull device widened to each candidate's, of the candidates with the least phase margin at or "
                 f"above {LEAST_PHASE_MARGIN_DEG:g} deg and the slowest settle_us and zero_settle_us of the startup "
                 f"bench at or under {SETTLING_US:g} us over the locked corners, and the least psrr_1mhz_db of the "
                 f"psrr bench with its well diodes at or above {STRETCH_DB:g} dB (or else within {KNEE_DB:g} dB of "
                 f"the best), the smallest capacitor, then the narrowest pull, whose slowest settling lies within "
                 f"{SETTLE_TIE_US:g} us of the fastest"),
        "reason": reason,
        "candidates": [{"pf": key[0], "pull_w_um": key[1],
                        **{name: (round(value, 3) if isinstance(value, float) else value)
                           for name, value in table[key].items()}} for key in sorted(table)],
        "refused": [{"pf": pf, "reason": why} for pf, why in sorted(refused.items())],
    }
    pull = {**data["startup"]["pull"], "w_um": um}
    return chosen, capacitor, pull


def write_choice(sizing_path, extracted_path, schematic_path, out, corners, folder="build/decoupling", workers=4,
                 tables="build/gmid"):
    """Choose the capacitor and the pull on the extracted macro and write them into the sizing at out.

    Returns the chosen pair and the reason.
    """
    extracted = Path(extracted_path).read_text()
    schematic = Path(schematic_path).read_text()
    data = json.loads(Path(sizing_path).read_text())
    (pf, um), data["decoupling"], data["startup"]["pull"] = size_on_layout(data, extracted, schematic, corners,
                                                                          folder, workers)
    data["choices"]["decoupling_pf"] = pf
    data["choices"]["pull_w_um"] = um
    # the off current as the first cut looks it up, at the typical supply less the mirror's Vsg
    off = startup.pull_off_current(startup.TYPICAL_VDD - data["mirror"]["vsg_v"], tables=tables, width_um=um)
    data["startup"]["predicted_pull_off_na"] = float(f"{1e9 * off:.4g}")
    note = "the gate-line capacitor and the start-up's pull device by make decoupling on the extracted macro"
    if note not in data.get("generator", ""):
        data["generator"] = f"{data.get('generator', '')}; {note}".lstrip("; ")
    sizer.write(data, out)
    return (pf, um), data["decoupling"]["sized_by"]["reason"]
