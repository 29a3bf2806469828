"""The sizer's check: the limits a design/sizing.json must meet before we stand behind it."""

import math
import tomllib
import warnings
from dataclasses import dataclass
from pathlib import Path

from . import sizing
from .physics import SWEEP_TEMPS_C

LIMITS = "signoff/keel_iref.limits.toml"
SUPPLY_ROW = "supply_current"
DRIFT_ROW = "drift"
# the locked specification is for 10 uA; a design for another current gets its
# supply row scaled by the ratio of the currents unless a budget is given
SPEC_CURRENT_A = 10e-6

# first cuts were run from 2.5 to 45 uA; 3 to 30 uA met their targets, while
# 2.8 uA missed the margin of V(A) over V(B) and 35 uA did not settle its trim
CURRENT_RANGE_A = (3e-6, 30e-6)
# the npn13G2 unit is fitted over the temperatures of its sweep, and the trim is set at 27 C
TEMP_RANGE_C = (min(SWEEP_TEMPS_C), max(SWEEP_TEMPS_C))
TRIM_TEMP_C = 27
# the mirror and its cascode need this much left over at the low end of the supply
LEAST_HEADROOM_V = 0.0

# names of the target's figures in the sizer's options and in a sizing file
OPTIONS = {"current": "--current", "vdd": "--vdd", "temp": "--temp"}
FIELDS = {"current": "target.current_a", "vdd": "target.vdd_v", "temp": "target.temp_c"}

# five binary trim units, TRIM4 the MSB, and mid code at the MSB alone
TRIM_FINGERS = [1, 2, 4, 8, 16]
MID_CODE = 16

# the plan makes the A copy about 5 % larger than the B copy; we hold that to 3 to 8 %
IMBALANCE_PCT = (3.0, 8.0)
IMBALANCE_TOLERANCE = 1e-4


class CheckError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    ratio: int
    low_pct: float
    high_pct: float
    step_pct: float
    imbalance_pct: float
    supply_ua: float


# reading

def _field(data, dotted):
    table = data
    for key in dotted.split("."):
        if not isinstance(table, dict) or key not in table:
            raise sizing.SizingError(f"sizing: '{dotted}' is missing")
        table = table[key]
    return table


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _is_count(value, least):
    return isinstance(value, int) and not isinstance(value, bool) and value >= least


def number(data, dotted):
    value = _field(data, dotted)
    if not _is_number(value):
        raise sizing.SizingError(f"sizing: {dotted} must be a number, not {value!r}")
    return value


def count(data, dotted, least=1):
    value = _field(data, dotted)
    if not _is_count(value, least):
        raise sizing.SizingError(f"sizing: {dotted} must be a whole number, {least} or more, not {value!r}")
    return value


def trim_units(data):
    value = _field(data, "output.trim_fingers")
    if not isinstance(value, list) or not value or not all(_is_count(item, 1) for item in value):
        raise sizing.SizingError(f"sizing: output.trim_fingers must list whole finger counts, not {value!r}")
    return value


def pair(data, dotted):
    value = _field(data, dotted)
    if not isinstance(value, list) or len(value) != 2 or not all(_is_number(item) for item in value):
        raise sizing.SizingError(f"sizing: {dotted} must be two numbers, low and high, not {value!r}")
    return value


def demanded(data):
    return pair(data, "trim.demanded_pct")


def _row_max(path, row, what, hint):
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except FileNotFoundError:
        raise CheckError(f"{path} does not exist, so the {what} is unknown; run from the "
                         f"project's folder or give {hint}") from None
    except IsADirectoryError:
        raise CheckError(f"--limits {path} is a folder, not the locked specification") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path} is not valid TOML ({error})") from None
    found = [item for item in rows if isinstance(item, dict) and item.get("name") == row]
    if len(found) != 1 or not _is_number(found[0].get("max")):
        raise CheckError(f"{path} has no single row {row} with a numeric max")
    return float(found[0]["max"])


def supply_limit(path=LIMITS):
    """Largest supply current in uA, from the locked specification."""
    return _row_max(path, SUPPLY_ROW, "supply limit", "--limits or --supply-budget")


def drift_limit(path=LIMITS):
    """Largest output drift in %, from the locked specification."""
    return _row_max(path, DRIFT_ROW, "drift limit", "--limits")


def supply_budget(current_a, budget_ua=None, limits=LIMITS):
    """Supply budget in uA and where it comes from: the given budget, or the row scaled to current_a."""
    if budget_ua is not None:
        if not _is_number(budget_ua) or budget_ua <= 0:
            raise CheckError(f"--supply-budget must be above 0 uA, not {budget_ua} uA")
        return budget_ua, "--supply-budget"
    limit = supply_limit(limits)
    return (limit * current_a / SPEC_CURRENT_A,
            f"row {SUPPLY_ROW}, {limit:g} uA at {1e6 * SPEC_CURRENT_A:g} uA, for {1e6 * current_a:g} uA")


def target_problems(current_a, vdd_v, temp_c, names=OPTIONS):
    """Lines naming each figure of the target that the sizer cannot size for."""
    found = []
    low, high = CURRENT_RANGE_A
    if not low <= current_a <= high:
        shown = f"{1e6 * current_a:g} uA" if abs(current_a) < 1e-3 else f"{current_a:g} A"
        found.append(f"{names['current']}: {shown} is outside {1e6 * low:g} to {1e6 * high:g} uA, "
                     f"the currents for which first cuts were run and met their targets")
    if not 0 < vdd_v[0] < vdd_v[1]:
        found.append(f"{names['vdd']}: the supply range {vdd_v[0]:g} to {vdd_v[1]:g} V must rise from above 0 V")
    coldest, hottest = TEMP_RANGE_C
    if not temp_c[0] < temp_c[1]:
        found.append(f"{names['temp']}: the temperature range {temp_c[0]:g} to {temp_c[1]:g} C does not rise")
    elif temp_c[0] < coldest or temp_c[1] > hottest:
        found.append(f"{names['temp']}: {temp_c[0]:g} to {temp_c[1]:g} C reaches outside {coldest:g} to {hottest:g} C, "
                     f"over which the npn13G2 unit is fitted")
    elif not temp_c[0] <= TRIM_TEMP_C <= temp_c[1]:
        found.append(f"{names['temp']}: {temp_c[0]:g} to {temp_c[1]:g} C must hold {TRIM_TEMP_C} C, "
                     f"where the current is sized and trimmed")
    return found


def headroom_problem(headroom_v, vdd_low_v, name="predicted.mirror_headroom_v"):
    """A line when the low end of the supply leaves the mirror and its cascode no headroom, else None."""
    if headroom_v > LEAST_HEADROOM_V:
        return None
    return (f"{name} = {headroom_v:+.3f} V: the low supply of {vdd_low_v:g} V leaves the mirror and its cascode "
            f"no headroom above V(A); the low end must be above {vdd_low_v - headroom_v:.3f} V")


def supply_ua(data):
    """Current from VDD at mid code, from the finger counts and the branch current.

    Every mirror finger carries one unit's share, the trim units too, since each is
    steered to OUT or to VSS and never switched off. The amplifier has its tail and
    two loads, there are three bias branches, and the start-up has its sense copy
    and the leak that its sink carries once the pull is released.
    """
    fingers = (count(data, "mirror.a_fingers") + count(data, "mirror.b_fingers")
               + count(data, "output.fixed_fingers") + sum(trim_units(data))
               + count(data, "amplifier.tail_fingers") + 2 * count(data, "amplifier.load_fingers")
               + 3 * count(data, "bias.fingers") + count(data, "startup.sense_fingers"))
    return (1e6 * number(data, "core.branch_current_a") * fingers / count(data, "mirror.b_fingers")
            + number(data, "startup.leak_ua"))


# limits

def problems(data, limit_ua, budget_source=f"row {SUPPLY_ROW}", drift_max=None):
    """Lines naming each limit the design misses, and its figures.

    limit_ua of None leaves the supply unjudged, for a target current that gives no budget.
    """
    found = []

    # target and supply headroom
    vdd_v = pair(data, "target.vdd_v")
    found += target_problems(number(data, "target.current_a"), vdd_v, pair(data, "target.temp_c"), FIELDS)
    headroom = headroom_problem(number(data, "predicted.mirror_headroom_v"), vdd_v[0])
    if headroom:
        found.append(headroom)

    # core ratio
    ratio = count(data, "core.N")
    side = math.isqrt(ratio + 1)
    if ratio == 1:
        found.append("core.N = 1: Q1 and Q2 are alike, so there is no delta-Vbe and no PTAT current")
    elif side * side != ratio + 1 or side % 2 == 0:
        found.append(f"core.N = {ratio}: N + 1 must be an odd square of 9 or more (8, 24, 48), "
                     f"so that Q1 sits in the centre of a square array")

    # trim units
    fixed = count(data, "output.fixed_fingers")
    units = trim_units(data)
    mid = count(data, "output.mid_code", least=0)
    unit = count(data, "mirror.b_fingers")
    if units != TRIM_FINGERS:
        found.append(f"output.trim_fingers = {units}: the trim units must be exactly 1, 2, 4, 8 and 16 fingers, "
                     f"binary with TRIM4 the MSB")
    if mid != MID_CODE:
        found.append(f"output.mid_code = {mid}: mid code must be {MID_CODE}, the MSB alone, "
                     f"so an untrimmed part sits at the middle of the trim")

    # trim coverage
    low_wanted, high_wanted = demanded(data)
    low = 100 * ((fixed + mid) / (fixed + sum(units)) - 1)
    high = 100 * ((fixed + mid) / fixed - 1)
    if low > low_wanted:
        found.append(f"trim coverage: {fixed} fixed and {sum(units)} trim fingers correct down to {low:+.3f} % "
                     f"only, short of the demanded {low_wanted:+.3f} %")
    if high < high_wanted:
        found.append(f"trim coverage: {fixed} fixed fingers at mid code {mid} correct up to {high:+.3f} % only, "
                     f"short of the demanded {high_wanted:+.3f} %")

    # trim step, one finger of a unit
    step = 100 / unit
    step_limit = number(data, "target.step_pct")
    if step > step_limit:
        found.append(f"trim step: one finger of a {unit}-finger unit is {step:.3f} % of a unit, "
                     f"more than target.step_pct = {step_limit:g} %")

    # imbalance of the A copy over the B copy
    larger = count(data, "mirror.a_fingers")
    imbalance = larger / unit - 1
    low_pct, high_pct = IMBALANCE_PCT
    if larger <= unit:
        found.append(f"mirror: the A copy ({larger} fingers) must be larger than the B copy ({unit} fingers), "
                     f"or the false low operating region stays")
    elif not low_pct <= 100 * imbalance <= high_pct:
        found.append(f"mirror: the A copy is {100 * imbalance:.2f} % larger than the B copy ({larger} against "
                     f"{unit} fingers), outside {low_pct:g} to {high_pct:g} % around the plan's 5 %")
    stated = number(data, "core.imbalance")
    if abs(stated - imbalance) > IMBALANCE_TOLERANCE:
        found.append(f"core.imbalance = {stated:g} does not match the mirror, where "
                     f"{larger} / {unit} - 1 = {imbalance:.5f}")

    # drift of the branch current
    if drift_max is not None:
        drift = number(data, "predicted.drift_pct")
        if drift > drift_max:
            found.append(f"predicted.drift_pct = {drift:g} %: over the {drift_max:g} % of row {DRIFT_ROW}")

    # supply current, from the fingers and as predicted
    supply = supply_ua(data)
    predicted = number(data, "predicted.supply_current_ua")
    if limit_ua is not None and max(supply, predicted) > limit_ua:
        found.append(f"supply current over the budget of {limit_ua:g} uA ({budget_source}): "
                     f"the fingers give {supply:.3f} uA, predicted.supply_current_ua is {predicted:g} uA")

    return found, Figures(ratio, low, high, step, 100 * imbalance, supply)


def generator_problems(data, source):
    """What the netlist generator refuses; its schematic holds every block, the core's included."""
    from .netlist import iref

    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            iref.schematic(data, source)
        except ValueError as error:
            return [f"netlist: {error}"]
    return []


def verdict(data, source, limits=LIMITS, budget_ua=None):
    """Problems of a loaded design, its figures and the supply budget it was judged against."""
    current_a = number(data, "target.current_a")
    limit_ua, origin = None, None
    if budget_ua is not None or current_a > 0:
        limit_ua, origin = supply_budget(current_a, budget_ua, limits)
    found, figures = problems(data, limit_ua, origin, drift_limit(limits))
    return found or generator_problems(data, source), figures, limit_ua


def run(path, limits=LIMITS, budget_ua=None):
    """Exit status and lines to print: 0 where the design stands, 1 with its problems.

    A field that a generator would refuse is a problem of the design, one line each;
    a file that cannot be read, or lacks a figure that only the check reads, raises.
    """
    data = sizing.read(path)
    found = sizing.problems(data)
    if found:
        return 1, found
    found, figures, limit_ua = verdict(data, path, limits, budget_ua)
    if found:
        return 1, found
    return 0, [f"{path} stands: N = {figures.ratio}, trim {figures.low_pct:+.2f} % to {figures.high_pct:+.2f} % "
               f"in steps of {figures.step_pct:.2f} % of a unit, A {figures.imbalance_pct:.2f} % over B, "
               f"supply {figures.supply_ua:.2f} uA of {limit_ua:g} uA"]
