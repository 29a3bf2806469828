"""The sizer's check: the limits a design/sizing.json must meet before we stand behind it."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import sizing

LIMITS = "signoff/keel_iref.limits.toml"
SUPPLY_ROW = "supply_current"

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


def demanded(data):
    value = _field(data, "trim.demanded_pct")
    if not isinstance(value, list) or len(value) != 2 or not all(_is_number(item) for item in value):
        raise sizing.SizingError(f"sizing: trim.demanded_pct must be two numbers, low and high, not {value!r}")
    return value


def supply_limit(path=LIMITS):
    """Largest supply current in uA, from the locked specification."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except FileNotFoundError:
        raise CheckError(f"check: {path} does not exist, so the supply limit is unknown") from None
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"check: {path} is not valid TOML ({error})") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == SUPPLY_ROW]
    if len(found) != 1 or not _is_number(found[0].get("max")):
        raise CheckError(f"check: {path} has no single row {SUPPLY_ROW} with a numeric max")
    return float(found[0]["max"])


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

def problems(data, limit_ua):
    """Lines naming each limit the design misses, and its figures."""
    found = []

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

    # supply current, from the fingers and as predicted
    supply = supply_ua(data)
    predicted = number(data, "predicted.supply_current_ua")
    if max(supply, predicted) > limit_ua:
        found.append(f"supply current over the locked limit of {limit_ua:g} uA (row {SUPPLY_ROW}): "
                     f"the fingers give {supply:.3f} uA, predicted.supply_current_ua is {predicted:g} uA")

    return found, Figures(ratio, low, high, step, 100 * imbalance, supply)


def run(path, limits=LIMITS):
    """Exit status and lines to print: 0 where the design stands, 1 with its problems."""
    data = sizing.load(path)
    limit_ua = supply_limit(limits)
    found, figures = problems(data, limit_ua)
    if found:
        return 1, found
    return 0, [f"{path} stands: N = {figures.ratio}, trim {figures.low_pct:+.2f} % to {figures.high_pct:+.2f} % "
               f"in steps of {figures.step_pct:.2f} % of a unit, A {figures.imbalance_pct:.2f} % over B, "
               f"supply {figures.supply_ua:.2f} uA of {limit_ua:g} uA"]
