import subprocess
import sys

import pytest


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
