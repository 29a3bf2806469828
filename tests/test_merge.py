import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from power_keel import merge, spice

ROOT = Path(__file__).resolve().parent.parent


def cell(*lines, ends=".ends tiny"):
    return "\n".join(["* tiny, extracted by Magic", ".subckt tiny VDD G A B", *lines, ends, ""])


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def parameters(line):
    return {key: merge.number(value) for key, value in (item.split("=") for item in line.split() if "=" in item)}


FINGER_A = "X1 A G VDD VDD sg13_hv_pmos ad=0.1326p pd=1.46u as=74.09999f ps=0.77u w=0.39u l=4u pre_layout=0"
FINGER_A_TURNED = "X2 VDD G A VDD sg13_hv_pmos ad=74.09999f pd=0.77u as=0.1f ps=0.8u w=0.39u l=4u pre_layout=0"
FINGER_B = "X3 B G VDD VDD sg13_hv_pmos ad=0.1326p pd=1.46u as=74.09999f ps=0.77u w=0.39u l=4u pre_layout=0"
FINGER_A_SHORT = "X4 A G VDD VDD sg13_hv_pmos ad=0.1326p pd=1.46u as=74.09999f ps=0.77u w=0.39u l=1u pre_layout=0"
DUMMY = "X5 VDD VDD VDD VDD sg13_hv_pmos ad=74.09999f pd=0.77u as=0.21204n ps=1.88344m w=0.39u l=1u pre_layout=0"


# merged fingers

def test_two_fingers_merged_with_their_sums():
    text, summary = merge.merge_text(cell(FINGER_A, FINGER_A_TURNED))
    [line] = devices(text)
    values = parameters(line)
    assert line.split()[:6] == ["X1", "A", "G", "VDD", "VDD", "sg13_hv_pmos"]
    assert values["w"] == pytest.approx(0.78e-6)
    assert values["l"] == pytest.approx(4e-6)
    assert values["ng"] == 2
    # the turned finger's drain is on VDD, the first finger's source
    assert values["ad"] == pytest.approx(0.1326e-12 + 0.1e-15)
    assert values["as"] == pytest.approx(74.09999e-15 + 74.09999e-15)
    assert values["pd"] == pytest.approx(1.46e-6 + 0.8e-6)
    assert values["ps"] == pytest.approx(0.77e-6 + 0.77e-6)
    assert values["pre_layout"] == 0
    assert (summary.fingers, summary.devices, summary.dummies) == (2, 1, 0)


def test_finger_counts_add_up():
    first = FINGER_A.replace("w=0.39u", "w=0.78u ng=2")
    text, _ = merge.merge_text(cell(first, FINGER_A_TURNED, FINGER_A.replace("X1", "X6")))
    [line] = devices(text)
    assert parameters(line)["ng"] == 4
    assert parameters(line)["w"] == pytest.approx(1.56e-6)


@pytest.mark.parametrize("other", [FINGER_B, FINGER_A_SHORT], ids=["net", "length"])
@pytest.mark.parametrize("order", ["first", "second"])
def test_fingers_that_differ_are_left_apart(other, order):
    lines = [FINGER_A, other] if order == "first" else [other, FINGER_A]
    text, summary = merge.merge_text(cell(*lines))
    assert devices(text) == [merge.merge_text(cell(line))[0].splitlines()[2] for line in lines]
    assert summary.devices == 2


@pytest.mark.parametrize("order", ["first", "second"])
def test_fingers_with_another_parameter_are_left_apart(order):
    other = FINGER_A_TURNED.replace("pre_layout=0", "pre_layout=1")
    lines = [FINGER_A, other] if order == "first" else [other, FINGER_A]
    assert len(devices(merge.merge_text(cell(*lines))[0])) == 2


def test_dummy_dropped_and_a_device_one_net_short_of_it_kept():
    almost = DUMMY.replace("X5 VDD VDD VDD VDD", "X6 VDD VDD VDD A")
    text, summary = merge.merge_text(cell(FINGER_A, DUMMY, almost))
    assert [line.split()[0] for line in devices(text)] == ["X1", "X6"]
    assert summary.dummies == 1


def test_finger_without_junction_areas_left_as_it_stands():
    bare = FINGER_A.replace("X1", "X7").replace("as=74.09999f", "as=0")
    text, _ = merge.merge_text(cell(FINGER_A, bare))
    assert devices(text) == [merge.merge_text(cell(FINGER_A))[0].splitlines()[2], bare]


# kept lines

OTHERS = [
    "X8 A A VSS VSS npn13g2 nx=1",
    "X9 VSS VSS VSS VSS npn13g2 nx=1",
    "X10 A net_1 VSS rppd l=14u w=0.5u",
    "Rfloat0 net_1 0 1e15",
    "Cw0 G VDD 1.0274e-14",
    "Cw1 A B 3.02e-17",
    "Cw2 A VDD 5.3747e-16",
]


def capacitance(text):
    return sum(merge.number(line.split()[3]) for line in text.splitlines() if line.startswith("C"))


def test_capacitors_and_other_devices_kept_as_they_are():
    source = cell(FINGER_A, OTHERS[4], FINGER_A_TURNED, *OTHERS, DUMMY)
    text, summary = merge.merge_text(source)
    kept = [line for line in text.splitlines() if line in OTHERS or line == OTHERS[4]]
    assert kept == [OTHERS[4], *OTHERS]
    assert capacitance(text) == capacitance(source)
    assert summary.capacitance == pytest.approx(capacitance(source))
    assert summary.capacitors == 4


def test_continuation_lines_joined():
    first, rest = FINGER_A.split(" w=")
    text, _ = merge.merge_text(cell(first, f"+ w={rest}", FINGER_A_TURNED))
    assert parameters(devices(text)[0])["w"] == pytest.approx(0.78e-6)


# refused netlists

REFUSED = {
    "no .ends": (cell(FINGER_A, ends=""), "has no .ends"),
    "cut in a line": (cell(FINGER_A, "X2 VDD G A", ends=""), "no model that we read"),
    "ends of another cell": (cell(FINGER_A, ends=".ends other"), "does not close tiny"),
    "no subcircuit": ("* nothing\n", "no .subckt"),
    "unknown model": (cell(FINGER_A.replace("sg13_hv_pmos", "nokit_pmos")), "no model that we read"),
    "unknown element": (cell("M1 A G VDD VDD pmos w=1u l=1u"), "no device line that we read"),
    "three terminals": (cell(FINGER_A.replace("A G VDD VDD", "A G VDD")), "has 3 terminals"),
    "width not a number": (cell(FINGER_A.replace("w=0.39u", "w=0.39x")), "not a number"),
    "no length": (cell(FINGER_A.replace(" l=4u", "")), "has no l"),
    "unknown parameter": (cell(FINGER_A + " nf=2"), "does not take"),
    "parameter without a value": (cell(FINGER_A + " m"), "no device line that we read"),
    "capacitor without a value": (cell("Cw0 G VDD"), "is not NAME NODE NODE VALUE"),
    "npn with three terminals": (cell("X8 A A VSS npn13g2 nx=1"), "has 3 terminals"),
    "other command": (cell(".param x=1"), "no device line that we read"),
}


@pytest.mark.parametrize("case", REFUSED)
def test_garbled_netlist_refused(case):
    text, says = REFUSED[case]
    with pytest.raises(merge.MergeError, match=re.escape(says)):
        merge.merge_text(text)


def test_command_refuses_a_truncated_netlist_in_one_line(tmp_path):
    source, target = tmp_path / "tiny.spice", tmp_path / "merged.spice"
    source.write_text(cell(FINGER_A, FINGER_A_TURNED, ends=""))
    result = subprocess.run([sys.executable, "-m", "power_keel.merge", str(source), str(target)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert "has no .ends" in result.stderr
    assert not target.exists()


def test_command_writes_the_merged_netlist(tmp_path):
    source, target = tmp_path / "tiny.spice", tmp_path / "merged.spice"
    source.write_text(cell(FINGER_A, FINGER_A_TURNED, DUMMY, *OTHERS))
    result = subprocess.run([sys.executable, "-m", "power_keel.merge", str(source), str(target)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "3 MOS fingers into 1 devices, 1 dummies dropped" in result.stdout
    assert len(devices(target.read_text())) == 1 + 3


# one trim run on a stand-in for the laid-out macro: keel_iref's schematic with the
# subcells' extracted netlists, Magic's and merged, in place of their own

CELLS = {"keel_mirror": "mirror", "keel_amp": "amp", "keel_bias": "bias", "keel_trim": "trim",
         "keel_startup": "startup", "keel_core": "core"}

# the model lines that signoff writes at tt
TYPICAL = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends\b[^\n]*\n", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert found, f"no subcircuit {name}"
    return found.group(0)


def stand_in(schematic, extracted):
    """keel_iref's schematic with each subcell's subcircuit replaced by the extracted one."""
    for name, text in extracted.items():
        own, theirs = subcircuit(schematic, name), subcircuit(text, name)
        assert own.splitlines()[0].split() == theirs.splitlines()[0].split(), f"ports of {name} differ"
        schematic = schematic.replace(own, theirs)
    return schematic


def signoff_deck(bench, cells, temp=27, vdd=3.3):
    """A bench deck at tt as signoff writes it, with its seed and rshunt, and cells put in for the cells."""
    models = spice.kit_root() / "models"
    folder = bench.parent
    text = spice.INCLUDE.sub(lambda match: match.group(1) + str(folder / match.group(2)), bench.read_text())
    return "\n".join([f"* run at tt, {vdd} V, {temp} C",
                      *(f".lib {models / name} {section}" for name, section in TYPICAL),
                      f".include {models / 'sg13g2_bondpad.lib'}",
                      ".option seed=1 rshunt=1e12", f".temp {temp}", f".param vdd={vdd}", f".include {cells}",
                      text.partition("\n")[2]])


def timed_run(deck, names, folder):
    """Printed figures of a run and the CPU seconds of its ngspice."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = spice.run(deck, names, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return found, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def extract(root):
    """Magic's netlists of the subcells, drawn from design/sizing.json into root and extracted by signoff."""
    for name, command in CELLS.items():
        if command == "core":
            arguments = ["--gds-dir", str(root / "gds"), "--spice-dir", str(root / "netlist")]
        else:
            arguments = ["--gds", str(root / "gds" / f"{name}.gds"), "--spice", str(root / "netlist" / f"{name}.spice")]
        result = subprocess.run([sys.executable, "-m", "power_keel.cli", command, *arguments], cwd=ROOT,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr

    # the kind, kit and ports of signoff's own configuration, with the layouts and schematics drawn here
    limits = tomllib.loads((ROOT / "signoff" / "keel_iref.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff" / "keel_iref.toml").read_text())
    lines = [f'kind = "{limits["kind"]}"', f'kit = "{limits["kit"]}"']
    for entry in config["cell"]:
        if entry["name"] in CELLS:
            lines += ["", "[[cell]]", f'name = "{entry["name"]}"', f'layout = "gds/{entry["name"]}.gds"',
                      f'schematic = "netlist/{entry["name"]}.spice"', f'ports = "{entry["ports"]}"',
                      f'parasitics = "{entry["parasitics"]}"']
    (root / "signoff").mkdir()
    (root / "signoff" / "macro.toml").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["signoff", "extract", "signoff/macro.toml", *CELLS], cwd=root,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: (root / "build" / "extracted" / f"{name}.spice").read_text() for name in CELLS}


@pytest.fixture(scope="module")
def macro_netlists(tmp_path_factory):
    """Stand-ins for the macro on Magic's netlists and on ours, as (path, MOS count)."""
    root = tmp_path_factory.mktemp("macro")
    magic = extract(root)
    ours = {name: merge.merge_text(text, name)[0] for name, text in magic.items()}
    schematic = (ROOT / "netlist" / "keel_iref.spice").read_text()
    netlists = {}
    for kind, extracted in (("magic", magic), ("merged", ours)):
        text = stand_in(schematic, extracted)
        path = root / f"keel_iref_{kind}.spice"
        path.write_text(text)
        count = sum(1 for line in text.splitlines() if re.search(r"\ssg13_(hv|lv)_[np]mos\s", line))
        netlists[kind] = path, count
    return netlists


def test_merged_trim_run_agrees_with_magic(macro_netlists, tmp_path):
    figures = {}
    for kind, (netlist, count) in macro_netlists.items():
        deck = signoff_deck(ROOT / "benches" / "trim.sp", netlist)
        found, seconds = timed_run(deck, ["error_pct", "code"], tmp_path / kind)
        figures[kind] = found["error_pct"]
        print(f"trim at tt, 27 C, 3.3 V on {kind} ({count} MOS): error_pct = {found['error_pct']:.5f} % "
              f"at code {found['code']:.0f}, {seconds:.1f} s of CPU")
    assert abs(figures["merged"] - figures["magic"]) <= 0.05


def test_stand_in_holds_devices_and_capacitors(macro_netlists):
    schematic = (ROOT / "netlist" / "keel_iref.spice").read_text()
    mos = sum(1 for line in schematic.splitlines() if re.search(r"\ssg13_(hv|lv)_[np]mos\s", line))
    (magic, _), (merged, count) = macro_netlists["magic"], macro_netlists["merged"]
    assert count == mos
    assert capacitance(merged.read_text()) == pytest.approx(capacitance(magic.read_text()), rel=1e-12)
