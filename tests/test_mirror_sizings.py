import re
from pathlib import Path

import pytest

from power_keel import plan, sizing
from power_keel.layout import check, mirror
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
CELL = "mirror_sizings"

# keel_mirror from two other sizings: a wider finger with longer gates and another XMCF, and fewer fingers
# with short gates, which widen the strips' source for the inner tracks
CASES = {"wide": ROOT / "tests" / "cases" / "sizing_mirror_wide.json",
         "few": ROOT / "tests" / "cases" / "sizing_mirror_few.json"}
RULES = {"Gat.a4", "Gat.d", "M1.d", "M2.c1", "M3.d", "NW.b1", "LU.a"}


@pytest.fixture(scope="module")
def cases():
    return {name: sizing.load(path, macro=True) for name, path in CASES.items()}


@pytest.fixture(scope="module")
def designs(cases):
    return {name: mirror.build_from(data) for name, data in cases.items()}


def _schematic(cases):
    """Both cases' schematics under the names of their cells, and a top cell that holds them.

    The kit's deck reads MOS devices as M elements, so the X lines of the schematic are written as M lines.
    """
    lines, calls = [], []
    for name, data in cases.items():
        for line in iref.mirror(data):
            if line.startswith(".subckt keel_mirror "):
                ports = line.split()[2:]
                line = f".subckt {CELL}_{name} " + " ".join(ports)
                calls.append(f"X{name} " + " ".join(f"{port}_{name}" for port in ports) + f" {CELL}_{name}")
            lines.append(re.sub(r"^X", "M", line))
    return "\n".join(lines + [f".subckt {CELL}", *calls, ".ends", ".end", ""])


@pytest.fixture(scope="module")
def signed(kit_drc_row, kit_lvs, cases, designs, tmp_path_factory):
    """One run of the kit's DRC and one of its LVS over both cases side by side."""
    folder = tmp_path_factory.mktemp(CELL)
    known, found = kit_drc_row(designs, folder, CELL)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(_schematic(cases))
    matched, log = kit_lvs(folder / f"{CELL}.gds", netlist, folder, CELL, top_ports=False)
    return known, found, matched, folder


@pytest.mark.parametrize("name", CASES)
def test_other_sizing_is_drc_clean(signed, name):
    known, found, _, _ = signed
    assert RULES <= known, f"the DRC report lacks rules {sorted(RULES - known)}"
    assert found[name] == {}, f"DRC of keel_mirror from {CASES[name].name} violates {found[name]}"


def test_other_sizings_match_their_schematics(signed):
    _, _, matched, folder = signed
    assert matched, f"the kit's LVS found the layouts and schematics apart, see {folder / 'lvs.log'}"


@pytest.mark.parametrize("name", CASES)
def test_other_sizing_is_drawn_as_asked(cases, designs, name):
    data, design = cases[name], designs[name]
    strip = design.params["strip"]
    size = data["mirror"]
    assert (strip.width, strip.mirror_l, strip.cascode_l) == tuple(
        round(size[key] * 1000) for key in ("finger_w_um", "l_um", "cascode_l_um"))
    stage = data["output"]["cascode"]
    [device] = [item for item in design.virtual_instances.values() if item.cellname.startswith("pmosHV")]
    assert device.params["l"] == f"{stage['l_um']:g}u" and device.params["ng"] == stage["fingers"]
    assert device.params["w"] == f"{stage['finger_w_um'] * stage['fingers']:g}u"
    slots = design.params["plan"].slots
    counts = {}
    for row in slots:
        for group in row:
            counts[group] = counts.get(group, 0) + 1
    counts.pop("D", None)
    assert counts == plan.mirror_groups(data)


def test_other_sizing_passes_the_layout_check(signed, cases):
    _, _, _, folder = signed
    for name, data in cases.items():
        report = check.check(folder / f"{CELL}.gds", cellname=f"{CELL}_{name}", length_um=data["mirror"]["l_um"],
                             wells=check.MIRROR_WELLS)
        assert report.passed, (name, report.failures)
