import shutil
import subprocess
from pathlib import Path

import pytest

import antenna_cases
from power_keel import antenna

ROOT = Path(__file__).resolve().parent.parent

PAST_RULES = {"Ant.b_Metal4", "Ant.b_Metal5", "Ant.b_TopMetal1", "Ant.b_TopMetal2"}


# the three planted cases in one run of the deck: just past Ant.b, just inside it, and past it with a diode

@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("antenna")
    gds = folder / f"{antenna_cases.TOP}.gds"
    ratios = antenna_cases.write(gds)
    result = antenna.run(gds, antenna_cases.TOP, folder / "run")
    report = folder / "run" / f"{antenna_cases.TOP}_{antenna_cases.TOP}_antenna.lyrdb"
    return ratios, result, report


def test_planted_ratios_straddle_the_limit(planted):
    ratios, _, _ = planted
    assert ratios["antenna_inside"] < antenna_cases.LIMIT < ratios["antenna_past"]
    assert ratios["antenna_diode"] == ratios["antenna_past"]


def test_gate_on_long_metal4_line_without_diode_fails(planted):
    ratios, result, _ = planted
    assert result.error is None, result.error
    assert not result.passed
    past = [marker for marker in result.markers if marker.cell == "antenna_past"]
    assert {marker.rule for marker in past} == PAST_RULES
    for marker in past:
        assert marker.ratio == pytest.approx(ratios["antenna_past"], rel=1e-6)
        assert marker.box_um == pytest.approx((0.525, 0.0, 0.975, 1.0))


def test_line_inside_the_limit_and_line_with_diode_are_clean(planted):
    _, result, _ = planted
    assert {marker.cell for marker in result.markers} == {"antenna_past"}


def test_report_names_rule_and_place(planted):
    _, result, _ = planted
    text = antenna.report([result])
    assert "antenna_cases    FAIL" in text
    assert "Ant.b_Metal4 in antenna_past at (0.525, 0.000) to (0.975, 1.000) um, cumulative ratio 204.0" in text
    assert text.endswith("antenna: 0 of 1 cells pass, antenna_cases fail")


# reports that can't be read

def copy_report(planted, tmp_path, change):
    _, _, report = planted
    text = change(report.read_text())
    path = tmp_path / report.name
    path.write_text(text)
    return path


def test_planted_report_reads_back(planted, tmp_path):
    path = copy_report(planted, tmp_path, lambda text: text)
    assert {marker.rule for marker in antenna.read_report(path, antenna_cases.TOP)} == PAST_RULES


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:len(text) // 2], "cannot be read"),
    (lambda text: text.replace("<items>", "<items><<"), "cannot be read"),
    (lambda text: "", "cannot be read"),
    (lambda text: text.replace("<name>Ant.i</name>", "<name>Ant.x</name>"), "lacks the rules Ant.i"),
    (lambda text: text.replace(f"<top-cell>{antenna_cases.TOP}</top-cell>", "<top-cell>other</top-cell>"),
     "reports on cell 'other'"),
    (lambda text: text.replace("antenna.drc", "ihp-sg13g2.drc"), "not written by the antenna deck"),
    (lambda text: text.replace("report-database>", "database>"), "not a KLayout report"),
    (lambda text: text.replace("<items>", "<things>").replace("</items>", "</things>"), "no categories or no items"),
    (lambda text: text.replace("<value>polygon: (0.525,0;", "<value>polygon: (0.525;", 1), "unreadable shape"),
    (lambda text: text.replace("<cell>antenna_past</cell>", "<cell/>", 1), "without its rule, cell or shape"),
])
def test_garbled_report_fails(planted, tmp_path, change, message):
    path = copy_report(planted, tmp_path, change)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.read_report(path, antenna_cases.TOP)


def test_missing_report_fails(tmp_path):
    with pytest.raises(antenna.AntennaError, match="no report"):
        antenna.read_report(tmp_path / "none.lyrdb", "keel_core")


@pytest.mark.parametrize("sums", [("5", "204"), ("204", "5")])
def test_marker_takes_the_largest_sum_in_either_order(planted, tmp_path, sums):
    first, second = sums

    def change(text):
        start = text.index("<values>", text.index("<item>"))
        end = text.index("</values>", start)
        values = ("<values><value>polygon: (0,0;0,1;1,1;1,0)</value>"
                  f"<value>[#sum_m1_m2] float: {first}</value><value>[#sum_m1_m3] float: {second}</value>")
        return text[:start] + values + text[end:]

    markers = antenna.read_report(copy_report(planted, tmp_path, change), antenna_cases.TOP)
    assert markers[0].ratio == 204.0


# runs that can't finish

def test_missing_gds_fails_without_a_run(tmp_path):
    result = antenna.run(tmp_path / "keel_none.gds", "keel_none", tmp_path / "run")
    assert not result.passed and result.error.startswith("no GDS at")
    assert not (tmp_path / "run").exists()


def test_timed_out_run_fails(planted, tmp_path):
    _, _, report = planted
    gds = report.parent.parent / f"{antenna_cases.TOP}.gds"
    result = antenna.run(gds, antenna_cases.TOP, tmp_path / "run", timeout=0.01)
    assert not result.passed and "did not finish within 0.01 s" in result.error
    assert result.wall_s < 5


def test_failed_deck_fails_and_an_old_report_is_not_read(planted, tmp_path):
    _, _, report = planted
    gds = tmp_path / "keel_broken.gds"
    gds.write_text("not a GDS\n")
    folder = tmp_path / "run"
    folder.mkdir()
    old = report.read_text().replace(antenna_cases.TOP, "keel_broken")
    (folder / "keel_broken_keel_broken_antenna.lyrdb").write_text(old[:old.index("<items>")] + "<items/></report-database>")
    result = antenna.run(gds, "keel_broken", folder)
    assert not result.passed and result.error.startswith("no report"), result.error


def test_missing_kit_fails(planted, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    _, _, report = planted
    result = antenna.run(report.parent.parent / f"{antenna_cases.TOP}.gds", antenna_cases.TOP, tmp_path / "run")
    assert not result.passed and "run_drc.py" in result.error


# the cells come from the configuration

def test_cells_are_those_of_the_configuration_with_a_layout():
    cells = antenna.cells_of(ROOT / "signoff" / "keel_iref.toml")
    assert ("keel_core", Path("build/gds/keel_core.gds")) in cells
    assert {"keel_bjt", "keel_res", "keel_mirror", "keel_bias", "keel_amp", "keel_trim", "keel_startup",
            "keel_res_rhigh", "keel_res_rsil"} <= {name for name, _ in cells}
    assert all(gds.suffix == ".gds" for _, gds in cells)


def test_cell_with_a_layout_joins(tmp_path):
    text = (ROOT / "signoff" / "keel_iref.toml").read_text()
    laid = 'name = "keel_iref"\nlayout = "build/gds/keel_iref.gds"'
    assert laid in text
    assert ("keel_iref", Path("build/gds/keel_iref.gds")) in antenna.cells_of(ROOT / "signoff" / "keel_iref.toml")
    config = tmp_path / "keel_iref.toml"
    config.write_text(text.replace(laid, 'name = "keel_iref"\nlayout = ""'))
    assert "keel_iref" not in {name for name, _ in antenna.cells_of(config)}


@pytest.mark.parametrize("text, message", [
    ('[[cell]]\nname = "keel_iref"\nlayout = ""\n', "no \\[\\[cell\\]\\] has a layout"),
    ("[[cell]\nname = ", "keel_iref.toml: "),
    ('[[cell]]\nlayout = "build/gds/keel_core.gds"\n', "no name"),
])
def test_configuration_without_cells_fails(tmp_path, text, message):
    config = tmp_path / "keel_iref.toml"
    config.write_text(text)
    with pytest.raises(antenna.AntennaError, match=message):
        antenna.cells_of(config)


def test_missing_configuration_fails(tmp_path, capsys):
    assert antenna.main(["--config", str(tmp_path / "none.toml")]) == 1
    assert "none.toml" in capsys.readouterr().err


def test_command_fails_on_missing_gds(tmp_path, capsys):
    status = antenna.main([str(tmp_path / "keel_none.gds"), "--runs", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    assert status == 1
    assert "keel_none: no GDS at" in out and out.endswith("antenna: 0 of 1 cells pass, keel_none fail\n")


def test_command_refuses_a_cell_named_twice(tmp_path, capsys):
    status = antenna.main([str(tmp_path / "a" / "keel_x.gds"), str(tmp_path / "b" / "keel_x.gds")])
    assert status == 1 and "keel_x are named twice" in capsys.readouterr().err


def test_make_runs_antenna_before_signoff():
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    dry = subprocess.run(["make", "-n", "all"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    lines = dry.splitlines()
    check = [index for index, line in enumerate(lines) if "-m power_keel.antenna --config signoff/keel_iref.toml" in line]
    signoff = [index for index, line in enumerate(lines) if line.startswith("signoff run ")]
    assert len(check) == 1 and len(signoff) == 1 and check[0] < signoff[0]
