import json
import math
import re
from pathlib import Path

import pytest

from power_keel import optable, startup

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "benches" / "mirror_bias.csv"
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
ROWS = optable.read_table(TABLE)
TT = ROWS["tt"]

# limit of the own row startup_release
LIMIT_PCT = 10.0


def outside(figures):
    return abs(figures["release_err_pct"]) > LIMIT_PCT


# decks

def scaled(prefix, factor):
    """A change that multiplies the width of every device whose name begins with prefix by factor."""
    def change(line):
        if not line.startswith(prefix):
            return line
        return re.sub(r"\bw=([\d.]+)u", lambda match: f"w={float(match.group(1)) * factor:.6g}u", line)
    return change


def run(inputs, folder, table=TABLE):
    netlist, header = inputs
    return startup.cell_bench(netlist, [header], folder / "run", "tt", 3.3, 27, table, DESIGN)


# the schematic

@pytest.fixture(scope="module")
def schematic(tmp_path_factory, cell_inputs):
    folder = tmp_path_factory.mktemp("startupcell_schematic")
    return run(cell_inputs(folder, startup.CELL), folder)


def test_schematic_at_tt(schematic):
    recorded = DESIGN["startup"]["release_ua"]["tt@27C"]
    print(f"release_ua {schematic['release_ua']:.5f} (design/sizing.json {recorded}), "
          f"release_err_pct {schematic['release_err_pct']:+.5f}")
    assert list(schematic) == list(startup.FIGURES)
    # the sizer's sweep of the same cell, which design/sizing.json keeps to four decimals
    assert schematic["release_ua"] == pytest.approx(recorded, abs=1e-4)
    assert abs(schematic["release_err_pct"]) < 0.01
    assert not outside(schematic)


def test_table_holds_the_sizers_release_at_every_corner():
    points = startup.points(startup.corner_libraries())
    for name, corner in startup.corner_libraries().items():
        label = points[(corner["libraries"], corner["vdd"], corner["temp"])]
        recorded = DESIGN["startup"]["release_ua"][label]
        print(f"{name}: table {ROWS[name]['release_ua']:.5f} uA, design/sizing.json {label} {recorded} uA")
        assert ROWS[name]["release_ua"] == pytest.approx(recorded, abs=1e-4)


# the figures against hand values

# PULLG falls through half the supply exactly where G passes keel_iref's V(G) at tt, where
# the bench's copy of B carries what B's copy carries in keel_iref, b_fingers times finger_ua
STUB = """\
.subckt keel_startup VDD VSS G PULLG
BPULL PULLG VSS V = max(0, min(V(VDD), V(VDD) / 2 + 10 * (V(G) - {gate})))
.ends
"""


def test_release_of_a_known_threshold(tmp_path, cell_inputs):
    figures = run(cell_inputs(tmp_path, startup.CELL, text=STUB.format(gate=TT["g_v"])), tmp_path)
    hand = DESIGN["mirror"]["b_fingers"] * TT["finger_ua"]
    print(f"release_ua {figures['release_ua']:.5f} (hand {hand:.5f}), release_err_pct "
          f"{figures['release_err_pct']:.3f} (hand {100 * (hand / TT['release_ua'] - 1):.3f})")
    # the bench's copy of B has 0.55 V across it, B's copy in keel_iref 0.35 V under its cascode
    assert figures["release_ua"] == pytest.approx(hand, rel=0.01)
    assert figures["release_err_pct"] == pytest.approx(100 * (figures["release_ua"] / TT["release_ua"] - 1), abs=1e-9)


@pytest.mark.parametrize("release, reference, error", [(2.2002, 2.0, 10.01), (1.7998, 2.0, -10.01),
                                                       (2.1998, 2.0, 9.99), (1.8002, 2.0, -9.99)])
def test_release_error_either_side_of_the_row(release, reference, error):
    figures = startup.release_error(release, reference)
    assert figures == pytest.approx({"release_ua": release, "release_err_pct": error})
    assert outside(figures) == (abs(error) > LIMIT_PCT)


@pytest.mark.parametrize("reference", [0.0, -1.9455, math.nan, math.inf, "1.9455"])
def test_release_error_refuses_a_reference_that_is_no_current(reference):
    with pytest.raises(startup.StartupError, match="is no positive current"):
        startup.release_error(1.9455, reference)


# faulty copies, and copies just inside the row

@pytest.mark.parametrize("case, change, fails", [
    ("leak twice as wide", scaled("XML_", 2), True),
    ("sink 22 % wider", scaled("XMN ", 1.22), True),
    ("sink 18 % wider", scaled("XMN ", 1.18), False),
    ("sink 17 % narrower", scaled("XMN ", 0.83), True),
    ("sink 14 % narrower", scaled("XMN ", 0.86), False),
])
def test_copy_against_the_row(case, change, fails, tmp_path, cell_inputs):
    figures = run(cell_inputs(tmp_path, startup.CELL, change), tmp_path)
    print(f"{case}: release_ua {figures['release_ua']:.4f}, release_err_pct {figures['release_err_pct']:+.2f}")
    assert outside(figures) == fails


# the command bench

def test_bench_prints_its_figures(command_bench, tmp_path, cell_inputs):
    result = command_bench("startupcell.py", *cell_inputs(tmp_path, startup.CELL), tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(startup.FIGURES)


def test_copy_of_b_refuses_a_garbled_sizing():
    with pytest.raises(startup.StartupError, match="no mirror size 'l_um'"):
        startup.copy_of_b({"mirror": {"b_fingers": 39, "finger_w_um": 0.39}})
    with pytest.raises(startup.StartupError, match="needs positive fingers"):
        startup.copy_of_b({"mirror": {"b_fingers": 0, "finger_w_um": 0.39, "l_um": 4.0}})


@pytest.mark.parametrize("case, arguments, changes, status, message", [
    ("a garbled table", ["--table", "garbled.csv"], {}, 1, "release_ua is not a number"),
    ("no release in the table", ["--table", "zero.csv"], {}, 1, "does not have a positive finger_ua"),
    ("no table", ["--table", "missing.csv"], {}, 1, "does not exist; write it with power-keel mirror-bias"),
    ("a sizing without the copy's length", ["--sizing", "short.json"], {}, 1, "the sizing gives no mirror size"),
    ("no row of the corner", [], {"SIGNOFF_CORNER": "ss_hot_crossed"}, 1, "no row for the corner ss_hot_crossed"),
    ("no temperature", [], {"SIGNOFF_TEMP": None}, 2, "SIGNOFF_TEMP is not set"),
    ("ports in another order", [], {"SIGNOFF_NETLIST": "swapped.spice"}, 1, "has the ports VDD VSS PULLG G"),
    ("a netlist without keel_startup", [], {"SIGNOFF_NETLIST": str(ROOT / "netlist" / "keel_bias.spice")}, 1,
     "holds no subcircuit keel_startup"),
])
def test_bench_fails_without_a_figure(case, arguments, changes, status, message, command_bench, tmp_path,
                                      cell_inputs):
    text = TABLE.read_text()
    release = f"{TT['release_ua']:.5f}"
    (tmp_path / "garbled.csv").write_text(text.replace(release, release.replace("9", "O"), 1))
    (tmp_path / "zero.csv").write_text(text.replace(release, "0.00000", 1))
    (tmp_path / "short.json").write_text(json.dumps({**DESIGN, "mirror": {"b_fingers": 39, "finger_w_um": 0.39}}))
    netlist, header = cell_inputs(tmp_path, startup.CELL)
    (tmp_path / "swapped.spice").write_text(netlist.read_text().replace(" G PULLG", " PULLG G", 1))
    arguments = [str(tmp_path / item) if item.endswith((".csv", ".json")) else item for item in arguments]
    changes = {name: str(tmp_path / value) if value == "swapped.spice" else value for name, value in changes.items()}
    result = command_bench("startupcell.py", netlist, header, tmp_path, *arguments, **changes)
    assert result.returncode == status
    assert message in result.stderr and "Traceback" not in result.stderr
    assert not any(name in result.stdout for name in startup.FIGURES)


def test_bench_fails_when_pullg_never_falls(command_bench, tmp_path, cell_inputs):
    # without its sink PULLG stays high at every branch current
    inputs = cell_inputs(tmp_path, startup.CELL, lambda line: "" if line.startswith("XMN ") else line)
    result = command_bench("startupcell.py", *inputs, tmp_path)
    assert result.returncode == 1
    assert "PULLG never falls" in result.stderr
    assert "release_" not in result.stdout
