import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from power_keel import check, cli

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "keel_iref.limits.toml"
SUPPLY_MAX = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "supply_current")
UNIT_RATIO = "core.N = 1: Q1 and Q2 are alike, so there is no delta-Vbe and no PTAT current"


CASE = ROOT / "tests" / "cases" / "sizing_first_cut.json"


@pytest.fixture
def case_copy(sizing_copy):
    """A copy of the fixed first-cut case that a test may change."""
    return lambda change=None: sizing_copy(change, CASE)


def run_check(path, limits=LIMITS, capsys=None):
    """Exit status and printed lines: the verdict on stdout, or an unreadable input on stderr alone."""
    status = cli.main(["check", str(path), "--limits", str(limits)])
    captured = capsys.readouterr()
    if status == 2:
        assert not captured.out, captured.out
        return status, captured.err.splitlines()
    assert not captured.err, captured.err
    return status, captured.out.splitlines()


def ratio(value):
    return lambda data: data["core"].update(N=value)


def fingers(a=None, b=None):
    """Mirror copies changed, with core.imbalance restated to match."""
    def change(data):
        mirror = data["mirror"]
        mirror["a_fingers"] = a if a is not None else mirror["a_fingers"]
        mirror["b_fingers"] = b if b is not None else mirror["b_fingers"]
        data["core"]["imbalance"] = round(mirror["a_fingers"] / mirror["b_fingers"] - 1, 5)
    return change


def output(fixed=None, demanded=None):
    def change(data):
        if fixed is not None:
            data["output"]["fixed_fingers"] = fixed
        if demanded is not None:
            data["trim"]["demanded_pct"] = demanded
    return change


def supply(target_ua):
    """Branch current scaled so that the fingers draw target_ua, and the prediction restated."""
    def change(data):
        data["core"]["branch_current_a"] *= target_ua / check.supply_ua(data)
        data["predicted"]["supply_current_ua"] = round(target_ua, 3)
    return change


# committed design

def test_committed_design_stands(capsys):
    status, lines = run_check(ROOT / "design" / "sizing.json", capsys=capsys)
    assert status == 0, lines
    assert len(lines) == 1 and "stands" in lines[0]


def test_supply_figure_matches_the_prediction():
    data = check.sizing.load(ROOT / "design" / "sizing.json")
    assert check.supply_ua(data) == pytest.approx(data["predicted"]["supply_current_ua"], abs=1e-3)


# each limit, just past and just inside

# the first-cut case has F = 59 fixed fingers, mid code 16 and 31 trim fingers, so
# F = 60 misses the demanded low end; demanded [-16.4, 26.9] lets F = 60 through
# at the low end and sits between 16/60 and 16/59 at the high end
PAST = [
    (ratio(7), "core.N = 7: N + 1 must be an odd square"),
    (ratio(3), "core.N = 3: N + 1 must be an odd square"),
    (ratio(1), UNIT_RATIO),
    (output(fixed=60), "correct down to -16.484 % only, short of the demanded -16.585 %"),
    (output(fixed=60, demanded=[-16.4, 26.9]), "correct up to +26.667 % only, short of the demanded +26.900 %"),
    (fingers(b=38), "trim step: one finger of a 38-finger unit is 2.632 % of a unit, more than"),
    (fingers(a=40), "the A copy is 2.56 % larger than the B copy (40 against 39 fingers), outside 3 to 8 %"),
    (fingers(a=43), "the A copy is 10.26 % larger than the B copy (43 against 39 fingers), outside 3 to 8 %"),
    (fingers(a=39), "the A copy (39 fingers) must be larger than the B copy (39 fingers)"),
    (fingers(a=38), "the A copy (38 fingers) must be larger than the B copy (39 fingers)"),
    (lambda data: data["core"].update(imbalance=data["core"]["imbalance"] + 1.1e-4),
     "core.imbalance = 0.05139 does not match the mirror, where 41 / 39 - 1 = 0.05128"),
    (lambda data: data["output"].update(trim_fingers=[1, 2, 4, 8, 17]), "must be exactly 1, 2, 4, 8 and 16"),
    (lambda data: data["output"].update(trim_fingers=[16, 8, 4, 2, 1]), "must be exactly 1, 2, 4, 8 and 16"),
    (lambda data: data["output"].update(mid_code=15), "output.mid_code = 15: mid code must be 16"),
    (supply(SUPPLY_MAX + 0.01), f"over the budget of {SUPPLY_MAX:g} uA (row supply_current, "),
    (lambda data: data["predicted"].update(supply_current_ua=SUPPLY_MAX + 0.01),
     f"over the budget of {SUPPLY_MAX:g} uA (row supply_current, "),
]

INSIDE = [
    ratio(8),
    ratio(24),
    output(fixed=59),
    output(fixed=59, demanded=[-16.4, 26.9]),
    fingers(b=39),
    fingers(a=41),
    fingers(a=42),
    lambda data: data["core"].update(imbalance=data["core"]["imbalance"] + 0.9e-4),
    supply(SUPPLY_MAX - 0.01),
]


@pytest.mark.parametrize("change, message", PAST, ids=[message[:40] for _, message in PAST])
def test_just_past_fails_with_its_message(case_copy, capsys, change, message):
    status, lines = run_check(case_copy(change), capsys=capsys)
    assert status == 1
    assert len(lines) == 1 and message in lines[0], lines


@pytest.mark.parametrize("change", INSIDE)
def test_just_inside_stands(case_copy, capsys, change):
    status, lines = run_check(case_copy(change), capsys=capsys)
    assert status == 0, lines
    assert len(lines) == 1 and "stands" in lines[0]


def test_every_problem_has_its_own_line(case_copy, capsys):
    def change(data):
        for step in (ratio(1), fingers(b=38), output(fixed=60)):
            step(data)

    status, lines = run_check(case_copy(change), capsys=capsys)
    assert status == 1
    assert len(lines) == 3 and lines[0] == UNIT_RATIO


# files it cannot judge

def test_missing_file(tmp_path, capsys):
    status, lines = run_check(tmp_path / "none.json", capsys=capsys)
    assert status == 2
    assert lines == [f"power-keel: sizing: {tmp_path / 'none.json'} does not exist"]


def test_file_that_is_not_json(tmp_path, capsys):
    path = tmp_path / "sizing.json"
    path.write_text("N = 8\n")
    status, lines = run_check(path, capsys=capsys)
    assert status == 2
    assert len(lines) == 1 and "is not valid JSON" in lines[0]


@pytest.mark.parametrize("change, message", [
    (lambda data: data["mirror"].pop("a_fingers"), "'mirror.a_fingers' is missing"),
    (lambda data: data.pop("output"), "'output' is missing"),
    (lambda data: data["core"].pop("N"), "'core.N' is missing"),
    (lambda data: data["mirror"].update(b_fingers="39"), "mirror.b_fingers must be a whole number"),
    (lambda data: data["output"].update(trim_fingers=[1, 2, 4.0, 8, 16]), "output.trim_fingers must list"),
])
def test_field_a_generator_refuses(case_copy, capsys, change, message):
    status, lines = run_check(case_copy(change), capsys=capsys)
    assert status == 1
    assert len(lines) == 1 and message in lines[0], lines


@pytest.mark.parametrize("change, message", [
    (lambda data: data["predicted"].pop("supply_current_ua"), "'predicted.supply_current_ua' is missing"),
    (lambda data: data["trim"].update(demanded_pct=[-16.585]), "trim.demanded_pct must be two numbers"),
    (lambda data: data["target"].update(step_pct=True), "target.step_pct must be a number"),
])
def test_figure_of_the_check_missing_or_wrong_type(case_copy, capsys, change, message):
    status, lines = run_check(case_copy(change), capsys=capsys)
    assert status == 2
    assert len(lines) == 1 and message in lines[0], lines


def test_limits_without_the_supply_row(case_copy, tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name = "supply_current"', 'name = "supply"'))
    status, lines = run_check(case_copy(), limits=limits, capsys=capsys)
    assert status == 2
    assert len(lines) == 1 and "no single row supply_current" in lines[0]


def test_missing_limits_file(case_copy, tmp_path, capsys):
    status, lines = run_check(case_copy(), limits=tmp_path / "none.toml", capsys=capsys)
    assert status == 2
    assert len(lines) == 1 and "does not exist" in lines[0]


# the command as make and signoff call it

def command(*args):
    return subprocess.run([sys.executable, "-m", "power_keel.cli", "check", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_exit_codes(case_copy, tmp_path):
    clean = command("design/sizing.json")
    assert clean.returncode == 0, clean.stdout + clean.stderr
    assert "stands" in clean.stdout

    flawed = command(str(case_copy(ratio(1))))
    assert flawed.returncode == 1, flawed.stdout + flawed.stderr
    assert flawed.stdout.splitlines() == [UNIT_RATIO]

    missing = command(str(tmp_path / "none.json"))
    assert missing.returncode == 2
    assert "does not exist" in missing.stderr and not missing.stdout
