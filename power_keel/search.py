"""The corner search: optuna over the sizer's choices, every trial simulated on the schematic at every corner."""

import copy
import json
import math
import resource
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import __version__, cascode, decoupling, sizer, spice, stab
from .netlist import iref

SEED = 7
TRIALS = 10
WORKERS = 4

# the choices a trial may take; the first cut's values are among them
SPACE = {
    "resistor_rank": [0, 1, 2, 3],
    "a_extra_fingers": [2, 3],
    "mirror_gm_id": [6.0, 8.0, 10.0],
    "pair_gm_id": [14.0, 18.0, 22.0],
}
# the output cascode and the gate-line capacitor are not choices of the search:
# every trial keeps the first cut's, and power_keel.cascode and then
# power_keel.decoupling size them on the best trial

# the trimmed_spread row's points, and the supply row's
TEMPS_C = (-40, 27, 125)
SUPPLIES_V = (2.5, 3.3, 3.6)
# the search of the trim bench, at 27 C and 3.3 V
TRIM_SEARCH = Path(__file__).resolve().parent.parent / "benches" / "trimsearch.ctl"
# V(A) of the operating state; below it the loop sits in its false low state
LEAST_VA_V = 0.45

# penalties: one unit of objective per relative miss of a limit, past the worst error in %
PENALTY = 10.0


class SearchError(RuntimeError):
    pass


# corners

def corners(limits=sizer.LIMITS, crossed=True):
    """Library sections of every locked corner, and of the ss and ff corners with the HBT crossed (R8)."""
    data = tomllib.loads(Path(limits).read_text())
    found = {}
    for corner in data.get("corner", []):
        found[corner["name"]] = {
            "vdd": corner["vdd"], "temp": corner["temp"],
            "libraries": [("cornerMOShv.lib", f"mos_{corner['process']}"),
                          ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                          ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
                          ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}")],
        }
    if "tt" not in found:
        raise SearchError(f"{limits} has no tt corner")
    if crossed:
        swap = {"hbt_wcs": "hbt_bcs", "hbt_bcs": "hbt_wcs"}
        for name in list(found):
            corner = found[name]
            hbt = corner["libraries"][2][1]
            if hbt in swap and not any(other.get("crossed_from") == corner["libraries"][0][1]
                                       for other in found.values()):
                crossed_corner = {**corner, "crossed_from": corner["libraries"][0][1]}
                crossed_corner["libraries"] = [*corner["libraries"][:2], ("cornerHBT.lib", swap[hbt]),
                                               corner["libraries"][3]]
                found[f"{name}_crossed"] = crossed_corner
    return found


# one corner

def _apply(code, supply, indent=""):
    """Control lines that set the trim sources to the bits of the vector `code`."""
    return [f"{indent}foreach bit 0 1 2 3 4",
            f"{indent}  let level = {supply} * (floor({code} / 2^$bit) % 2)",
            f"{indent}  alter vtrim$bit dc = level",
            f"{indent}end"]


def trim_deck(netlist, corner, drift=False):
    """Trim search at 27 C and 3.3 V, then the held code at every point of the trimmed_spread row."""
    head = [f".lib {name} {section}" for name, section in corner["libraries"]]
    lines = [
        f"keel_iref corner search deck, {' '.join(section for _, section in corner['libraries'])}",
        spice.OPTIONS,
        *head,
        f".include {Path(netlist).resolve()}",
        ".param vdd=3.3",
        "Vdd vdd 0 3.3",
        "Vout out 0 1.0",
        *(f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)),
        "Xdut vdd 0 out trim0 trim1 trim2 trim3 trim4 keel_iref",
        ".control",
        "set num_threads=1",
        f".include {TRIM_SEARCH}",
        "print code",
    ]
    for temp in TEMPS_C:
        for vdd in SUPPLIES_V:
            tag = f"{'m' if temp < 0 else ''}{abs(temp)}_{str(vdd).replace('.', 'v')}"
            lines += [
                f"option temp = {temp}",
                f"alter vdd dc = {vdd}",
                *_apply("code", vdd),
                "op",
                f"let error_{tag} = 100 * (1e6 * i(vout) / target_ua - 1)",
                f"let idd_{tag} = -1e6 * i(vdd)",
                f"let va_{tag} = v(xdut.a)",
                f"print error_{tag} idd_{tag} va_{tag}",
            ]
    if drift:
        lines += [
            f"alter vdd dc = {corner['vdd']}",
            *_apply("code", corner["vdd"]),
            "option temp = 27",
            "op",
            "dc temp -40 125 5",
            "let iout = 1e6 * i(vout)",
            "let drift_pct = 100 * (vecmax(iout) - vecmin(iout)) / mean(iout)",
            "print drift_pct",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_names():
    tags = [f"{'m' if temp < 0 else ''}{abs(temp)}_{str(vdd).replace('.', 'v')}"
            for temp in TEMPS_C for vdd in SUPPLIES_V]
    return tags


def evaluate_corner(netlist, name, corner, folder):
    """Trimmed errors, supply, V(A), drift (tt only) and phase margin of one corner."""
    folder = Path(folder)
    tags = point_names()
    drift = name == "tt"
    names = ["code"] + [f"{kind}_{tag}" for tag in tags for kind in ("error", "idd", "va")]
    found = spice.run(trim_deck(netlist, corner, drift), names + (["drift_pct"] if drift else []), folder / "trim")
    loop = stab.phase_margin(netlist, folder / "stab", corner["vdd"], corner["temp"], corner["libraries"],
                             params={"vdd": corner["vdd"]})
    errors = [found[f"error_{tag}"] for tag in tags]
    supplies = [found[f"idd_{tag}"] for tag in tags if tag.endswith("3v3")]
    figures = {
        "code": int(round(found["code"])),
        "worst_error_pct": max(errors, key=abs),
        "supply_ua": max(supplies),
        "least_va_v": min(found[f"va_{tag}"] for tag in tags),
        "phase_margin_deg": loop["phase_margin_deg"],
        "unity_gain_hz": loop["unity_gain_hz"],
    }
    if drift:
        figures["drift_pct"] = found["drift_pct"]
    return figures


def evaluate(netlist, chosen, folder, workers=WORKERS):
    folder = Path(folder)
    with ThreadPoolExecutor(workers) as pool:
        jobs = {name: pool.submit(evaluate_corner, netlist, name, corner, folder / name)
                for name, corner in chosen.items()}
        return {name: job.result() for name, job in jobs.items()}


# objective

def worst(figures, key, pick=max, magnitude=False):
    """The corner whose figure pick (max or min) chooses, by its magnitude if asked, and the figure."""
    if not figures:
        raise SearchError("no corner was evaluated")
    name = pick(sorted(figures), key=lambda corner: abs(figures[corner][key]) if magnitude else figures[corner][key])
    return name, figures[name][key]


def score(figures, sigmas):
    """The worst trimmed error in %, plus a penalty for every limit that a corner misses."""
    _, error = worst(figures, "worst_error_pct", magnitude=True)
    _, margin = worst(figures, "phase_margin_deg", pick=min)
    _, supply = worst(figures, "supply_ua", pick=max)
    _, va = worst(figures, "least_va_v", pick=min)
    drift = figures["tt"]["drift_pct"] if "tt" in figures else 0.0
    misses = (max(0.0, 45.0 - margin) / 45.0 + max(0.0, supply - 40.0) / 40.0 + max(0.0, drift - 2.0) / 2.0
              + max(0.0, 4.0 - sigmas) / 4.0 + max(0.0, LEAST_VA_V - va) / LEAST_VA_V)
    return abs(error) + PENALTY * misses


# the search

def run(current_a=10e-6, vdd_v=(2.5, 3.6), temp_c=(-40, 125), seed=SEED, trials=TRIALS, workers=WORKERS,
        folder="build/search", tables="build/gmid", corner_names=None, progress=print, models=None,
        candidates=decoupling.CANDIDATES_PF, cascode_widths=cascode.CANDIDATE_W_UM,
        cascode_lengths=cascode.CANDIDATE_L_UM):
    import optuna

    started = time.monotonic()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    chosen = corners()
    if corner_names is not None:
        missing = set(corner_names) - set(chosen)
        if missing:
            raise SearchError(f"no corner named {', '.join(sorted(missing))}")
        chosen = {name: chosen[name] for name in corner_names}
    models = models or sizer.fit_models(sizer.corner_pairs())
    folder = Path(folder)
    results = {}

    def objective(trial):
        choices = {name: trial.suggest_categorical(name, values) for name, values in SPACE.items()}
        place = folder / f"trial{trial.number:03d}"
        try:
            data = sizer.first_cut(current_a, vdd_v, temp_c, models=models, tables=tables, choices=choices)
            netlist = place / "keel_iref.spice"
            place.mkdir(parents=True, exist_ok=True)
            netlist.write_text(iref.schematic(data, "the corner search"))
            figures = evaluate(netlist, chosen, place, workers)
        except (sizer.SizerError, spice.SpiceError, stab.LoopError) as error:
            progress(f"trial {trial.number + 1}/{trials}: {choices} failed: {error}")
            results[trial.number] = (None, choices, None, None)
            return 1e3
        value = score(figures, data["predicted"]["r1_least_sigmas"])
        results[trial.number] = (value, choices, figures, data)
        progress(f"trial {trial.number + 1}/{trials}: {choices} -> {value:.3f}")
        return value

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=seed))
    study.optimize(objective, n_trials=trials, n_jobs=1)
    best = study.best_trial.number
    value, choices, figures, data = results[best]
    if figures is None:
        raise SearchError(f"every one of the {trials} trials failed")

    # the best trial's own first cut, which a second call would only repeat, start-up sweeps and all
    data = copy.deepcopy(data)
    locked = {name: corner for name, corner in chosen.items() if "crossed_from" not in corner}
    try:
        (width, length), data["output"]["cascode"] = cascode.size(data, locked, folder / "cascode", workers,
                                                                  cascode_widths, cascode_lengths)
    except cascode.CascodeError as error:
        raise SearchError(f"output cascode: {error}") from None
    data["choices"]["output_cascode_w_um"] = width
    data["choices"]["output_cascode_l_um"] = length
    progress(f"output cascode: W = {width:g} um, L = {length:g} um, {data['output']['cascode']['sized_by']['reason']}")
    try:
        pf, data["decoupling"] = decoupling.size(data, chosen, folder / "decoupling", workers, candidates)
    except decoupling.DecouplingError as error:
        raise SearchError(f"gate-line capacitor: {error}") from None
    data["choices"]["decoupling_pf"] = pf
    progress(f"gate-line capacitor: {pf:g} pF, {data['decoupling']['sized_by']['reason']}")
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    data["generator"] = (f"power-keel size (power_keel.search, power-keel {__version__}, optuna {optuna.__version__}); "
                         "regenerate with make size, do not edit")
    data["search"] = {
        "seed": seed, "trials": trials, "best_trial": best, "objective": round(value, 4),
        "tool_version": __version__, "optuna_version": optuna.__version__,
        "corners": {name: _rounded(values) for name, values in figures.items()},
        "wall_s": round(time.monotonic() - started, 1),
        "ngspice_cpu_s": round(spent.ru_utime + spent.ru_stime - children.ru_utime - children.ru_stime, 1),
    }
    return data


def _rounded(values):
    return {key: (round(value, 4) if isinstance(value, float) and math.isfinite(value) else value)
            for key, value in values.items()}


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m power_keel.search")
    parser.add_argument("--current", default="10u")
    parser.add_argument("--vdd", default="2.5:3.6")
    parser.add_argument("--temp", default="-40:125")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", default="design/sizing.json")
    args = parser.parse_args(argv)
    try:
        data = run(sizer.parse_value(args.current), sizer.parse_range(args.vdd), sizer.parse_range(args.temp),
                   args.seed, args.trials, args.workers)
    except (SearchError, sizer.SizerError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 2
    sizer.write(data, args.out)
    search = data["search"]
    print(f"size: best of {search['trials']} trials is {search['best_trial'] + 1} with {search['objective']:.3f}; "
          f"{search['wall_s']:.0f} s wall, {search['ngspice_cpu_s']:.0f} s of ngspice CPU; wrote {args.out}")
    print(json.dumps(search["corners"], indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
