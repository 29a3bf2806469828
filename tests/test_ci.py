import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_make_runs_signoff_once_and_whole():
    # design review R14: one signoff run, never a second pass with --only
    dry = subprocess.run(["make", "-n", "all"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    runs = [line for line in dry.splitlines() if line.startswith("signoff run")]
    assert runs == ["signoff run signoff/keel_iref.toml"]
    # the merged netlist of the macro comes from an extraction alone, which runs no check
    others = [line for line in dry.splitlines() if line.startswith("signoff ") and line not in runs]
    assert others == ["signoff extract signoff/keel_iref.toml keel_iref -D merged="]


def test_ci_calls_make_and_no_signoff_of_its_own():
    script = (ROOT / ".ci" / "run").read_text()
    commands = [line.strip() for line in script.splitlines() if not line.strip().startswith("#")]
    assert not any(line.startswith("signoff ") for line in commands)
    assert sum(line.startswith("make PYTHON=python test") for line in commands) == 1
    assert sum(line.startswith("make PYTHON=python 2>&1") for line in commands) == 1
    assert "../shared" not in script


def test_no_corner_search_in_ci():
    # design review R7: the optuna search runs in make size only, never in make or make test
    for target in ("all", "test"):
        dry = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True, check=True).stdout
        assert "power_keel.search" not in dry and "make size" not in dry
    size = subprocess.run(["make", "-n", "size"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert "power_keel.search" in size
    assert "size" not in (ROOT / ".ci" / "run").read_text().split()
    tests = " ".join(path.read_text() for path in (ROOT / "tests").glob("test_*.py"))
    assert tests.count("search.run(") == tests.count("trials=1")


def test_committed_schematic_is_the_generated_one():
    from power_keel.netlist.bjt import schematic
    assert (ROOT / "netlist" / "keel_bjt.spice").read_text() == schematic(8)


def test_committed_core_schematics_are_the_generated_ones():
    from power_keel import sizing
    from power_keel import plan
    from power_keel.netlist import core

    # the CLI passes its --sizing default on as the source line
    source = "design/sizing.json"
    data = sizing.load(ROOT / source)
    groups = plan.groups_from_sizing(data)
    assert (ROOT / "netlist" / "keel_res.spice").read_text() == core.resistor_block(groups, source)
    assert (ROOT / "netlist" / "keel_core.spice").read_text() == core.core(data["core"]["N"], groups, source)
