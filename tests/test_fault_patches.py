import os
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from power_keel import faultgen, sizing

ROOT = Path(__file__).resolve().parent.parent
FAULTS = {fault["name"]: fault for fault in tomllib.loads((ROOT / "signoff" / "keel_iref.toml").read_text())["fault"]}


def planted(folder, fault, package=False):
    """A small copy of the project, with the package if asked, and the committed patch of fault applied."""
    (folder / "design").mkdir(parents=True)
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "design" / "sizing.json", folder / "design")
    shutil.copy(ROOT / "signoff" / "keel_iref.limits.toml", folder / "signoff")
    if package:
        shutil.copytree(ROOT / "power_keel", folder / "power_keel", ignore=shutil.ignore_patterns("__pycache__"))
    if fault:
        result = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                                cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("fault", faultgen.FAULTS)
def test_committed_patch_is_current(tmp_path, fault):
    faultgen.write(ROOT / "design" / "sizing.json", tmp_path)
    fresh = (tmp_path / f"{fault}.patch").read_text()
    committed = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert committed.exists() and committed.read_text() == fresh, \
        f"tests/faults/{fault}.patch is stale against design/sizing.json; run make fault-patches"


@pytest.mark.parametrize("fault", faultgen.FAULTS)
def test_patch_applies_cleanly(fault):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout


def test_unit_ratio_sets_n_to_one(tmp_path):
    data = sizing.load(planted(tmp_path, "unit_ratio") / "design" / "sizing.json")
    assert data["core"]["N"] == 1


def test_halved_ptat_halves_r0_and_still_loads(tmp_path):
    before = sizing.load(ROOT / "design" / "sizing.json")
    after = sizing.load(planted(tmp_path, "halved_ptat") / "design" / "sizing.json")
    counts = [part["segments"] for part in before["resistors"]["R0"]["mix"]]
    assert [part["segments"] for part in after["resistors"]["R0"]["mix"]] == [max(1, n // 2) for n in counts]
    assert 0.45 < after["resistors"]["R0"]["ohm"] / before["resistors"]["R0"]["ohm"] < 0.55
    assert after["resistors"]["R1"] == before["resistors"]["R1"]


def test_generator_refuses_a_file_it_did_not_write(tmp_path):
    text = (ROOT / "design" / "sizing.json").read_text().replace('"N": 8', '"N":  8')
    with pytest.raises(faultgen.FaultError, match="make first-cut"):
        faultgen.patch_text(text, "unit_ratio")


# unit_ratio_flagged as signoff runs it: passes on the clean copy, fails on the planted one

@pytest.mark.parametrize("fault, status", [(None, 0), ("unit_ratio", 1)])
def test_unit_ratio_flagged_entry(tmp_path, fault, status):
    entry = FAULTS["unit_ratio_flagged"]
    assert entry["patch"] == "tests/faults/unit_ratio.patch"
    folder = planted(tmp_path, fault)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(shlex.split(entry["command"]), cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode == status, result.stdout + result.stderr
    assert (entry["says"] in result.stdout) == bool(fault), result.stdout


# the layout faults of keel_mirror and keel_amp as signoff runs them: built and checked in a patched copy of the package

# each planted fault, and each cell's clean build once
@pytest.mark.parametrize("name, fault", [("open_well_ring", "plant"), ("mirror_row_swap", "plant"),
                                         ("pair_finger_swap", "plant"), ("mirror_row_swap", None),
                                         ("pair_finger_swap", None)])
def test_mirror_layout_fault_entry(tmp_path, name, fault):
    entry = FAULTS[name]
    folder = planted(tmp_path, fault and Path(entry["patch"]).stem, package=True)
    path = os.pathsep.join([str(Path(sys.executable).parent), os.environ.get("PATH", "")])
    env = dict(os.environ, PYTHONPATH=str(folder), PATH=path)
    for command, status in ((entry["build"], 0), (entry["command"], 1 if fault else 0)):
        result = subprocess.run(shlex.split(command), cwd=folder, env=env, capture_output=True, text=True)
        assert result.returncode == status, result.stdout + result.stderr
    assert (entry["says"] in result.stdout) == bool(fault), result.stdout
