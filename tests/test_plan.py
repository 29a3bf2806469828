import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from power_keel import plan
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
SIZING = json.loads((ROOT / "design" / "sizing.json").read_text())
DESIGN = {"A": 42, "B": 39, "F": 59, "T0": 1, "T1": 2, "T2": 4, "T3": 8, "T4": 16}
ROW_PITCH, COLUMN_PITCH = 0.8, 11.0


def loaded_modules(module):
    """Every module a fresh interpreter holds after importing one module."""
    probe = f"import sys, {module}\nprint(' '.join(sys.modules))"
    return subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True).stdout.split()


def layout_modules(names):
    return [name for name in names
            if name.split(".")[0] in ("laygo2", "klayout") or name.startswith("power_keel.layout")]


# the netlists need no layout

@pytest.mark.parametrize("module", ["power_keel.plan", "power_keel.netlist.bjt", "power_keel.netlist.core",
                                    "power_keel.netlist.iref"])
def test_netlist_imports_no_layout(module):
    assert layout_modules(loaded_modules(module)) == []


def test_probe_sees_the_layout_when_it_is_loaded():
    found = layout_modules(loaded_modules("power_keel.layout.resblock"))
    assert "laygo2" in found and "power_keel.layout" in found


# finger counts from the sizing

def test_groups_of_the_design_in_their_order():
    groups = plan.mirror_groups(SIZING)
    assert list(groups.items()) == list(DESIGN.items())


@pytest.mark.parametrize("table, key", [("mirror", "a_fingers"), ("mirror", "b_fingers"),
                                        ("output", "fixed_fingers"), ("output", "trim_fingers")])
def test_missing_count_is_refused(table, key):
    data = copy.deepcopy(SIZING)
    del data[table][key]
    with pytest.raises(plan.PlanError, match=f"{table}.{key} is missing"):
        plan.mirror_groups(data)


def test_missing_table_is_refused():
    data = copy.deepcopy(SIZING)
    data["output"] = None
    with pytest.raises(plan.PlanError, match="output.fixed_fingers is missing"):
        plan.mirror_groups(data)
    with pytest.raises(plan.PlanError, match="mirror.a_fingers is missing"):
        plan.mirror_groups(None)


@pytest.mark.parametrize("value", [0, -39, 38.5, "39", True, None])
def test_garbled_count_is_refused(value):
    data = copy.deepcopy(SIZING)
    data["mirror"]["b_fingers"] = value
    with pytest.raises(plan.PlanError, match="mirror.b_fingers = .*whole number, 1 or more"):
        plan.mirror_groups(data)


@pytest.mark.parametrize("value", [0, 2.0])
def test_garbled_trim_unit_is_refused(value):
    data = copy.deepcopy(SIZING)
    data["output"]["trim_fingers"][3] = value
    with pytest.raises(plan.PlanError, match=r"trim_fingers\[3\] = "):
        plan.mirror_groups(data)


@pytest.mark.parametrize("value", [[], 16, "1, 2, 4, 8, 16"])
def test_trim_units_not_a_list_are_refused(value):
    data = copy.deepcopy(SIZING)
    data["output"]["trim_fingers"] = value
    with pytest.raises(plan.PlanError, match="every trim unit"):
        plan.mirror_groups(data)


def test_one_finger_is_a_count():
    data = copy.deepcopy(SIZING)
    data["mirror"]["a_fingers"] = 1
    assert plan.mirror_groups(data)["A"] == 1


def test_mirror_netlist_takes_its_counts_from_the_plan():
    data = copy.deepcopy(SIZING)
    data["output"]["fixed_fingers"] = 0
    with pytest.raises(plan.PlanError, match="fixed_fingers"):
        iref.mirror(data)
    data["output"]["fixed_fingers"] = 7
    assert "XMF sf G VDD VDD sg13_hv_pmos w=2.73u l=4u ng=7" in iref.mirror(data)
