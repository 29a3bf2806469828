import copy
import json
import math
import re
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from power_keel import sizer

ROOT = Path(__file__).resolve().parent.parent
README = (ROOT / "README.md").read_text()
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())

WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine",
         16: "sixteen"}


def fixed(value, places, sign=False):
    """value as the README prints it, rounded half up from the file's decimal text."""
    text = str(Decimal(str(value)).quantize(Decimal(1).scaleb(-places), rounding=ROUND_HALF_UP))
    return f"+{text}" if sign and not text.startswith("-") else text


def number(value):
    return f"{value:g}"


def listed(values):
    return ", ".join(number(value) for value in values[:-1]) + f" and {number(values[-1])}"


def one(printed, name):
    """The printed value that every entry shares, or a note that they differ."""
    found = set(printed)
    return found.pop() if len(found) == 1 else f"{name} differs: {sorted(found)}"


def rows(design):
    """(row, pattern, values the README must print) for every figure of design/sizing.json in the README."""
    core, resistors, mirror, output = design["core"], design["resistors"], design["mirror"], design["output"]
    predicted, search, choices = design["predicted"], design["search"], design["choices"]
    startup, decoupling = design["startup"], design["decoupling"]

    # keel_bjt and keel_res
    ratio = core["N"]
    edge = math.isqrt(ratio + 1) + 2
    yield ("keel_bjt array",
           r"It is a (\d+) x (\d+) array with Q1 \(one unit\) in the centre, Q2 \((\w+) units\) around it "
           r"and (\w+) dummy units",
           (str(edge), str(edge), WORDS.get(ratio, str(ratio)), WORDS.get(edge ** 2 - ratio - 1, "?")))

    def segments(name, kind):
        return sum(part["segments"] for part in resistors[name]["mix"] if part["kind"] == kind)

    def unit_ohm(kind):
        parts = [part for name in ("R0", "R1") for part in resistors[name]["mix"] if part["kind"] == kind]
        return sum(part["ohm"] for part in parts) / sum(part["segments"] for part in parts)

    yield ("keel_res segments",
           r"the row holds (\d+) rppd segments of ([\d.]+) ohm and (\d+) rsil segments of ([\d.]+) ohm",
           (str(segments("R0", "rppd") + 2 * segments("R1", "rppd") + 2), fixed(unit_ohm("rppd"), 1),
            str(segments("R0", "rsil") + 2 * segments("R1", "rsil")), fixed(unit_ohm("rsil"), 1)))
    yield ("keel_res R0", r"(\d+) rppd and (\d+) rsil for R0 \(([\d.]+) kohm\)",
           (str(segments("R0", "rppd")), str(segments("R0", "rsil")), fixed(resistors["R0"]["ohm"] / 1e3, 1)))
    yield ("keel_res R1", r"(\d+) rppd and (\d+) rsil for each R1 \(([\d.]+) kohm\)",
           (str(segments("R1", "rppd")), str(segments("R1", "rsil")), fixed(resistors["R1"]["ohm"] / 1e3, 1)))

    # subcells
    yield ("keel_mirror trim units", r"the trim units \(([\d, and]+) fingers\)", (listed(output["trim_fingers"]),))
    yield ("keel_amp tail", r"its tail is a (\d+)-finger copy of the mirror",
           (str(design["amplifier"]["tail_fingers"]),))

    # first cut
    yield ("first cut mismatch", r"widened by ([\d.]+) % for 3-sigma mismatch",
           (number(design["target"]["mismatch_pct"]),))
    yield ("first cut unit", r"so a unit is (\d+) fingers", (str(mirror["b_fingers"]),))
    yield ("first cut mid code", r"and the mid code is (\d+)\.", (str(output["mid_code"]),))
    yield ("first cut cascode L", r"The cascodes have L = ([\d.]+) um",
           (one([number(mirror["cascode_l_um"]), number(design["amplifier"]["ncascode"]["l_um"])], "cascode L"),))
    yield ("first cut margin current", r"the imbalance gives at ([\d.]+) uA over four sigma",
           (one([number(entry["branch_ua"]) for entry in predicted["r1_margin"]], "branch_ua"),))
    yield ("first cut release sweeps", r"These (\d+) DC sweeps", (str(len(startup["release_ua"])),))

    # corner search
    yield ("search seed", r"a fixed seed \((\d+)\)", (str(search["seed"]),))
    yield ("search trials", r"a fixed count of trials \((\d+)\)", (str(search["trials"]),))
    yield ("search winner", r"in which trial (\d+) won with a worst trimmed error of ([\d.]+) %",
           (str(search["best_trial"] + 1), fixed(search["objective"], 3)))
    yield ("search choices",
           r"It chose rank (\d+), (\d+) fingers for A \(([\d.]+) % over B\), gm/ID (\d+) for the mirror "
           r"and (\d+) for the pair",
           (str(choices["resistor_rank"]), str(mirror["a_fingers"]), fixed(100 * core["imbalance"], 1),
            number(choices["mirror_gm_id"]), number(choices["pair_gm_id"])))
    yield ("search run time", r"The run took (\d+) s wall on \w+ workers, and its ngspice runs took (\d+) s",
           (fixed(search["wall_s"], 0), fixed(search["ngspice_cpu_s"], 0)))

    # predicted figures
    least_tt = min((entry for entry in predicted["r1_margin"] if entry["pair"] == "tt"),
                   key=lambda entry: entry["margin_mv"])
    least_sigmas = min(predicted["r1_margin"], key=lambda entry: entry["sigmas"])
    spread = predicted["corner_spread_pct"]
    corrects = design["trim"]["corrects_pct"]
    yield ("predicted unit current", r"^\| Unit \(branch B\) current \| ([\d.]+) uA \|",
           (fixed(1e6 * core["branch_current_a"], 3),))
    yield ("predicted output", r"^\| Output at mid code, tt, 27 C \| ([\d.]+) uA \|",
           (fixed(predicted["output_mid_code_ua"], 3),))
    yield ("predicted drift", r"^\| Drift of the branch current, -40 to 125 C \| ([\d.]+) % \|",
           (fixed(predicted["drift_pct"], 2),))
    yield ("predicted corner spread", r"^\| Corner spread at 27 C \(ss, ff\) \| ([-+\d.]+) %, ([-+\d.]+) % \|",
           (fixed(spread["ss"], 2, sign=True), fixed(spread["ff"], 2, sign=True)))
    yield ("predicted trim range", r"^\| Trim corrects \| ([-+\d.]+) % to ([-+\d.]+) % \|",
           (fixed(corrects[0], 2, sign=True), fixed(corrects[1], 2, sign=True)))
    yield ("predicted supply", r"^\| Supply current at mid code, with the start-up \| ([\d.]+) uA \|",
           (fixed(predicted["supply_current_ua"], 1),))
    yield ("predicted least V(A) - V(B)", r"^\| Least V\(A\) - V\(B\) at tt, [^|]+\| ([\d.]+) mV at (-?\d+) C and",
           (fixed(predicted["imbalance_margin_mv"], 2), number(least_tt["temp_c"])))
    yield ("predicted offset", r"^\| Input offset of the amplifier, sigma \| ([\d.]+) mV \|",
           (one([fixed(predicted["offset_sigma_mv"], 3), fixed(design["amplifier"]["offset_sigma_mv"], 3)],
                "offset sigma"),))
    yield ("predicted mirror sigma", r"^\| A copy over B copy, sigma \| ([\d.]+) % \|",
           (fixed(predicted["mirror_sigma_pct"], 3),))
    yield ("predicted least sigmas",
           r"^\| Least V\(A\) - V\(B\) over its sigma, [^|]+\| ([\d.]+) \((\w+), (-?\d+) C\) \|",
           (fixed(predicted["r1_least_sigmas"], 2), least_sigmas["pair"], number(least_sigmas["temp_c"])))
    yield ("predicted gate-line capacitor", r"^\| Gate-line capacitor \| ([^|]+?) \|",
           ("none" if decoupling["kind"] == "none" else f"{fixed(1e12 * decoupling['farad'], 3)} pF",))

    # gate-line capacitor and pull candidates; a candidate of 0 pF has no side
    candidates = decoupling["sized_by"]["candidates"]
    density = sizer.mim_density()
    yield ("candidate corners",
           r"^\| Capacitor \| Pull \(um\) \| Side \(um\) \| Least psrr_1mhz_db \(dB\) "
           r"\| Least phase margin \(deg\) \| Slowest settling \(us\), at (\w+) \|$",
           (one([entry["worst_settle_us_corner"] for entry in candidates], "settling corner"),))
    yield ("candidate count", r"^\| \d+ pF(?: \(chosen\))? \| [\d.]+ \|", (str(len(candidates)),))
    for entry in candidates:
        chosen = (entry["pf"], entry["pull_w_um"]) == (choices["decoupling_pf"], startup["pull"]["w_um"])
        side = fixed(math.sqrt(entry["pf"] * 1e-12 / density), 1) if entry["pf"] else "none"
        if chosen and entry["pf"]:
            side = fixed(decoupling["w_um"], 1)
        pf, um = number(entry["pf"]), number(entry["pull_w_um"])
        yield (f"candidate {pf} pF, {um} um",
               rf"^\| {pf} pF( \(chosen\))? \| {re.escape(um)} \| (none|[\d.]+) \| ([\d.]+) at (\w+) "
               rf"\| ([\d.]+) at (\w+) \| ([\d.]+) \|$",
               (" (chosen)" if chosen else "", side, fixed(entry["least_psrr_db"], 3), entry["least_psrr_db_corner"],
                fixed(entry["least_phase_margin_deg"], 2), entry["least_phase_margin_deg_corner"],
                fixed(entry["worst_settle_us"], 2)))

    # start-up
    pull, leak, diode = startup["pull"], startup["leak"], startup["diode"]
    releases = startup["release_ua"]
    lowest, highest = min(releases, key=releases.get), max(releases, key=releases.get)

    def place(key):
        corner, temp = key.split("@")
        return (corner, temp.removesuffix("C"))

    yield ("start-up sense copy", r"A sense copy of G \(MS, (\d+) mirror fingers\)", (str(startup["sense_fingers"]),))
    yield ("start-up leak stack", r"which a stack of (\w+) long PMOS devices", (WORDS.get(leak["stack"], "?"),))
    yield ("start-up pull device", r"The pull device \(MP, (\w+) NMOS of ([\d.]+) um by ([\d.]+) um in series\)",
           (WORDS.get(pull["stack"], "?"), number(pull["w_um"]), number(pull["l_um"])))
    yield ("start-up window", r"which is ([\d.]+) to ([\d.]+) uA for the 10 uA design",
           tuple(number(value) for value in startup["release_window_ua"]))
    yield ("start-up diode", r"The diode is sized for gm/ID = (\d+) at the release at L = ([\d.]+) um",
           (number(diode["gm_id"]), number(diode["l_um"])))
    yield ("start-up release at tt", r"^\| Release at tt, 27 C and 3.3 V \| ([\d.]+) uA \| ([\d.]+) uA ",
           (fixed(startup["predicted_release_ua"], 3), fixed(releases["tt@27C"], 3)))
    yield ("start-up lowest release", r"^\| Lowest release, every point \| \| ([\d.]+) uA at (\w+) and (-?\d+) C \|",
           (fixed(releases[lowest], 3), *place(lowest)))
    yield ("start-up highest release", r"^\| Highest release, every point \| \| ([\d.]+) uA at (\w+) and (-?\d+) C \|",
           (fixed(releases[highest], 3), *place(highest)))
    yield ("start-up leak", r"^\| Leak, settled, tt \| ([\d.]+) uA \|", (fixed(startup["leak_ua"], 3),))
    yield ("start-up pull device off", r"^\| Pull device, settled, tt \| (\S+) nA \|",
           (re.sub(r"e-0*", "e-", f"{startup['predicted_pull_off_na']:.2e}"),))

    # trim
    yield ("trim fixed part", r"against the (\d+) fingers of `output.fixed_fingers`", (str(output["fixed_fingers"]),))


def mismatches(readme, design):
    """One line for every row whose figure the README lacks, repeats or prints apart from the file."""
    problems = []
    for name, pattern, wanted in rows(design):
        found = re.findall(pattern, readme, flags=re.MULTILINE)
        found = [match if isinstance(match, tuple) else (match,) for match in found]

        # the count row checks how many lines match, not what they hold
        if name == "candidate count":
            if str(len(found)) != wanted[0]:
                problems.append(f"{name}: README.md has {len(found)} rows, design/sizing.json {wanted[0]}")
            continue

        if not found:
            problems.append(f"{name}: not found in README.md (/{pattern}/)")
        elif len(found) > 1:
            problems.append(f"{name}: found {len(found)} times in README.md, the figure must be given once")
        elif found[0] != tuple(wanted):
            problems.append(f"{name}: README.md prints {', '.join(found[0])}, design/sizing.json gives "
                            f"{', '.join(wanted)}")
    return problems


def test_readme_prints_the_sizes_of_the_file():
    problems = mismatches(README, DESIGN)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("old, new, row", [
    ("42 fingers for A", "41 fingers for A", "search choices"),
    ("| Gate-line capacitor | 5.991 pF |", "| Gate-line capacitor | 0.500 pF |", "predicted gate-line capacitor"),
    ("| 4 pF | 0.3 | 51.6 |", "| 4 pF | 0.3 | 51.7 |", "candidate 4 pF, 0.3 um"),
    ("(MS, 8 mirror fingers)", "(MS, 7 mirror fingers)", "start-up sense copy"),
])
def test_a_changed_number_is_reported(old, new, row):
    assert README.count(old) == 1
    problems = mismatches(README.replace(old, new), DESIGN)
    assert len(problems) == 1 and problems[0].startswith(f"{row}:"), problems


def test_a_missing_row_is_reported():
    lines = [line for line in README.splitlines() if not line.startswith("| Gate-line capacitor |")]
    problems = mismatches("\n".join(lines), DESIGN)
    assert problems == [problems[0]] and problems[0].startswith("predicted gate-line capacitor: not found"), problems


def test_a_missing_candidate_row_is_reported():
    lines = [line for line in README.splitlines() if not line.startswith("| 4 pF | 1 |")]
    problems = mismatches("\n".join(lines), DESIGN)
    assert [problem.split(":")[0] for problem in problems] == ["candidate count", "candidate 4 pF, 1 um"], problems


def test_a_repeated_figure_is_reported():
    text = README + "\nIt chose rank 0, 42 fingers for A (7.7 % over B), gm/ID 6 for the mirror and 18 for the pair.\n"
    problems = mismatches(text, DESIGN)
    assert len(problems) == 1 and "found 2 times" in problems[0], problems


def test_a_new_sizing_is_reported():
    design = copy.deepcopy(DESIGN)
    design["mirror"]["a_fingers"] = 41
    design["decoupling"] = {**design["decoupling"], "kind": "cap_cmim", "farad": 2.99713e-12}
    problems = mismatches(README, design)
    assert sorted(problem.split(":")[0] for problem in problems) == ["predicted gate-line capacitor",
                                                                    "search choices"], problems
