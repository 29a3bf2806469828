import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# own layout cases live in tests/cases
sys.path.insert(0, str(ROOT / "tests" / "cases"))


@pytest.fixture
def sizing_copy(tmp_path):
    """A copy of design/sizing.json (or of source) that a test may change."""
    def make(change=None, source=ROOT / "design" / "sizing.json"):
        data = json.loads(Path(source).read_text())
        if change:
            change(data)
        path = tmp_path / "sizing.json"
        path.write_text(json.dumps(data))
        return path
    return make


@pytest.fixture(scope="session")
def cell_inputs():
    """Writer of a cell's netlist and of a model header at tt and 27 C into a folder, as (netlist, header).

    The cell is taken from netlist/keel_iref.spice, each device line passed through change and extra lines
    added, unless text gives the whole netlist.
    """
    schematic = (ROOT / "netlist" / "keel_iref.spice").read_text()

    def write(folder, name, change=None, extra=(), text=None):
        if text is None:
            start = schematic.index(f".subckt {name} ")
            lines = schematic[start:schematic.index(".ends", start)].splitlines()
            body = [change(line) if change else line for line in lines[1:]]
            text = "\n".join([lines[0], *body, *extra, ".ends", ""])
        folder.mkdir(parents=True, exist_ok=True)
        netlist, header = folder / f"{name}.spice", folder / "header.spice"
        netlist.write_text(text)
        header.write_text(".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.temp 27\n")
        return netlist, header
    return write


@pytest.fixture
def command_bench():
    """Runner of a command bench of benches/ as signoff starts it at tt, 3.3 V and 27 C, less or more variables."""
    def run(script, netlist, header, folder, *arguments, **changes):
        env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
                   SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
        env.update(changes)
        env = {name: value for name, value in env.items() if value is not None}
        return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], cwd=ROOT, env=env,
                              capture_output=True, text=True)
    return run


@pytest.fixture(scope="module")
def kit():
    """Runner of kit_pcells.py, which fails the test when klayout or the kit is missing."""
    binary = shutil.which("klayout")
    if binary is None:
        pytest.fail("klayout is not installed, so the kit PCells cannot be drawn")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit PCells cannot be drawn")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not (tech / "python" / "sg13g2_pycell_lib").is_dir():
        pytest.fail(f"no sg13g2_pycell_lib under {tech / 'python'}")

    def run(folder, spec=None, raw=None, defines=("spec", "out")):
        folder.mkdir(parents=True, exist_ok=True)
        spec_path = folder / "spec.json"
        if raw is not None:
            spec_path.write_text(raw)
        elif spec is not None:
            spec_path.write_text(json.dumps(spec, indent=1))
        out_path = folder / "kit.gds"
        values = {"spec": spec_path, "out": out_path}
        command = [binary, "-zz"]
        for name in defines:
            command += ["-rd", f"{name}={values[name]}"]
        command += ["-r", str(ROOT / "tests" / "cases" / "kit_pcells.py")]
        env = dict(os.environ, KLAYOUT_PATH=str(tech))
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True)
        return result, out_path

    return run


def _kit_script(deck):
    """run_drc.py or run_lvs.py of the kit's KLayout decks, or a failed test where it cannot run."""
    name = deck.upper()
    if shutil.which("klayout") is None:
        pytest.fail(f"klayout is not installed, so the kit's {name} cannot run")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail(f"PDK_ROOT is not set, so the kit's {name} cannot be found")
    script = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / deck / f"run_{deck}.py"
    if not script.is_file():
        pytest.fail(f"no {script}")
    return script


def _kit_drc_script():
    return _kit_script("drc")


def run_kit_drc(gds, folder, cell, mode="flat"):
    """The kit's KLayout DRC deck on one cell: (status, rules known, [(rule, cell of the marker)]).

    Flat mode took two thirds of the CPU time of deep mode on keel_trim; deep mode names the cell of
    each marker, which drc_side_by_side needs."""
    # Density is left out because a test cell of a few square um can never
    # meet the global metal density (M1.j 35 %), which is a chip-level rule.
    script = _kit_drc_script()
    run_dir = folder / "drc"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(script), f"--path={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
               "--mp=1", "--no_density", f"--run_mode={mode}"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "drc.log").write_text(result.stdout + result.stderr)

    reports = sorted(run_dir.glob("*.lyrdb"))
    assert len(reports) == 1, (f"expected one merged DRC report in {run_dir}, "
                               f"found {[path.name for path in reports]}:\n{result.stderr[-3000:]}")
    root_element = ET.parse(reports[0]).getroot()
    assert root_element.findtext("top-cell") == cell
    known = {category.findtext("name") for category in root_element.find("categories")}
    # the deck runs in deep mode, so each marker names the cell whose shapes it is in
    markers = [(item.findtext("category").strip("'"), (item.findtext("cell") or "").strip("'"))
               for item in root_element.find("items")]
    return result.returncode, known, markers


@pytest.fixture
def kit_drc():
    """The kit's KLayout DRC deck on one cell, failing unless it flags exactly the rules expected.

    rules are those whose absence from the report would mean that the deck did not check the cell's shapes.
    """
    def run(gds, folder, cell, rules, expected=()):
        status, known, markers = run_kit_drc(gds, folder, cell)
        assert rules <= known, f"the DRC report lacks rules {sorted(rules - known)}"
        violated = {}
        for rule, _ in markers:
            violated[rule] = violated.get(rule, 0) + 1
        assert set(violated) == set(expected), f"DRC of {cell} violates {violated}, expected {sorted(expected)}"
        assert (status == 0) == (not expected), f"run_drc.py ended with status {status}, see {folder / 'drc.log'}"

    return run


@pytest.fixture(scope="session")
def kit_drc_row():
    """drc_in_a_row, for the module fixtures that share one run."""
    return drc_in_a_row


@pytest.fixture(scope="session")
def kit_drc_pair():
    """drc_side_by_side, for the module fixtures that share one run."""
    return drc_side_by_side


def drc_side_by_side(left, right, folder, cell):
    """One DRC run over two designs, right placed clear of left: (rules known, {side: {rule: count}}).

    A clean case and its case just past a rule share one run of the deck, which is most of their time.
    """
    return drc_in_a_row({"left": left, "right": right}, folder, cell)


def drc_in_a_row(designs, folder, cell, gap=50000):
    """One DRC run over several designs placed in a row, gap apart: (rules known, {name: {rule: count}}).

    Every marker must lie in the cell of one design or below it; a marker of the top cell or of a cell
    that two designs share fails, since its owner cannot be told. The gap keeps each design's latch-up
    distances to its own ties.
    """
    import klayout.db as kdb

    from power_keel.layout.gds import render

    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    owner = {}
    right_edge = None
    for name, design in designs.items():
        writer = render(design, f"{cell}_{name}")
        part = layout.create_cell(f"{cell}_{name}")
        part.copy_tree(writer.layout.cell(f"{cell}_{name}"))
        for index in part.called_cells():
            owner[layout.cell(index).name] = name
        owner[part.name] = name
        box = part.bbox()
        offset = 0 if right_edge is None else right_edge + gap - box.left
        top.insert(kdb.CellInstArray(part.cell_index(), kdb.Trans(offset, 0)))
        right_edge = box.right + offset
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell}.gds"
    layout.write(str(gds))
    _, known, markers = run_kit_drc(gds, folder, cell, mode="deep")
    found = {name: {} for name in designs}
    for rule, where in markers:
        if where not in owner:
            pytest.fail(f"a {rule} marker in cell '{where}' belongs to none of the designs")
        rules = found[owner[where]]
        rules[rule] = rules.get(rule, 0) + 1
    return known, found


def run_kit_lvs(gds, netlist, folder, cell, top_ports=True):
    """The kit's KLayout LVS deck on one cell in flat mode: (netlists match, the deck's log).

    top_ports False leaves the top cell's ports out of the comparison, for a cell that only places cases
    side by side, whose labels repeat from case to case."""
    script = _kit_script("lvs")
    run_dir = folder / "lvs"
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(script), f"--layout={gds}", f"--netlist={netlist}", f"--topcell={cell}",
               f"--run_dir={run_dir}", "--run_mode=flat"] + ([] if top_ports else ["--ignore_top_ports_mismatch"])
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "lvs.log").write_text(log)
    # run_lvs.py ends with status 0 on a mismatch too, so its verdict is read from the log
    matched = "Congratulations! Netlists match." in log
    mismatched = "Netlists don't match" in log
    assert matched != mismatched, f"no verdict of the kit's LVS in {folder / 'lvs.log'}"
    return matched, log


@pytest.fixture(scope="session")
def kit_lvs():
    """run_kit_lvs, for the module fixtures that share one run."""
    return run_kit_lvs


@pytest.fixture(scope="session")
def gmid_tables(tmp_path_factory):
    """gm/ID tables of both hv devices at mos_tt, every length and VDS."""
    from power_keel import gmid

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the gm/ID sweep cannot run")
    out = tmp_path_factory.mktemp("gmid_tt")
    gmid.sweep(out, corners=("mos_tt",), workers=2, progress=lambda line: None)
    return out


@pytest.fixture(scope="session")
def sizer_models():
    """Fitted npn13G2 units and resistor segments at the sections of the locked corners."""
    from power_keel import sizer

    return sizer.fit_models(sizer.corner_pairs())
