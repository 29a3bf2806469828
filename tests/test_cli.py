import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from power_keel import check, cli, output, physics, plan, sizer, spice
from power_keel.layout import bjt
from power_keel.layout import check as drawn
from power_keel.layout import core as core_layout

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "keel_iref.limits.toml"
CASE = ROOT / "tests" / "cases" / "sizing_first_cut.json"
README = (ROOT / "README.md").read_text()


def run(capsys, *args):
    status = cli.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def refused(capsys, *args):
    """stderr of a command that must stop with one line and exit 2."""
    status, out, err = run(capsys, *args)
    assert status == 2, out + err
    assert len(err.splitlines()) == 1 and "Traceback" not in err, err
    return err


@pytest.fixture
def no_kit(monkeypatch):
    """No PDK_ROOT, so any ngspice run would fail with its own message."""
    monkeypatch.delenv("PDK_ROOT", raising=False)


@pytest.fixture
def fitted(monkeypatch, sizer_models):
    """The sizer's models fitted once per worker, in place of a fresh fit per command."""
    monkeypatch.setattr(sizer, "fit_models", lambda pairs: sizer_models)


def readme_first_cut():
    return shlex.split(re.search(r"`(power-keel size --first-cut [^`]*)`", README).group(1))[1:]


# values that begin with a minus sign

def test_signed_values_are_joined_to_their_option():
    assert cli.join_signed(["size", "--temp", "-40:125", "--current", "-1u", "--vdd", "2.5:3.6"]) == \
        ["size", "--temp=-40:125", "--current=-1u", "--vdd", "2.5:3.6"]
    assert cli.join_signed(["size", "--out", "-40:125", "--temp"]) == ["size", "--out", "-40:125", "--temp"]
    assert cli.join_signed(["size", "--temp", "--first-cut"]) == ["size", "--temp", "--first-cut"]


@pytest.mark.parametrize("spelling", [["--temp", "-41:125"], ["--temp=-41:125"]])
def test_temperature_range_reaches_the_sizer_in_both_spellings(capsys, no_kit, tmp_path, spelling):
    err = refused(capsys, "size", "--first-cut", *spelling, "--out", tmp_path / "cut.json")
    assert "--temp: -41 to 125 C reaches outside -40 to 125 C" in err


def test_negative_current_reaches_the_sizer(capsys, no_kit, tmp_path):
    err = refused(capsys, "size", "--first-cut", "--current", "-1u", "--out", tmp_path / "cut.json")
    assert "--current: -1 uA is outside 3 to 30 uA" in err


def test_makefile_first_cut_is_the_readme_command():
    line = next(line for line in (ROOT / "Makefile").read_text().splitlines() if "size --first-cut" in line)
    assert shlex.split(line.split("power_keel.cli", 1)[1]) == readme_first_cut()


def test_readme_first_cut_command_runs(capsys, fitted, gmid_tables, tmp_path):
    out = tmp_path / "sizing.json"
    status, printed, err = run(capsys, *readme_first_cut(), "--tables", gmid_tables, "--out", out)
    assert status == 0, err
    assert "warning" not in err
    data = json.loads(out.read_text())
    assert data["target"]["temp_c"] == [-40, 125] and data["target"]["vdd_v"] == [2.5, 3.6]
    assert run(capsys, "check", out)[0] == 0


# outputs

def _old_files(*paths):
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("old\n")
    return paths


def test_core_with_a_rejected_ratio_leaves_every_output(capsys, sizing_copy, tmp_path):
    gds, netlists = tmp_path / "gds", tmp_path / "netlist"
    files = _old_files(gds / "keel_res.gds", gds / "keel_core.gds", netlists / "keel_res.spice",
                       netlists / "keel_core.spice")
    path = sizing_copy(lambda data: data["core"].update(N=7))
    err = refused(capsys, "core", "--sizing", path, "--gds-dir", gds, "--spice-dir", netlists)
    assert "N = 7" in err
    assert all(file.read_text() == "old\n" for file in files)
    assert sorted(item.name for item in gds.iterdir()) == ["keel_core.gds", "keel_res.gds"]


def test_bjt_with_a_folder_for_its_netlist_leaves_the_layout(capsys, tmp_path):
    (gds,) = _old_files(tmp_path / "keel_bjt.gds")
    err = refused(capsys, "bjt", "--gds", gds, "--spice", tmp_path)
    assert f"--spice {tmp_path} is a folder" in err
    assert gds.read_text() == "old\n"


def test_resistors_as_the_readme_writes_it(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    command = re.search(r"`power-keel (resistors [^`]*)`", README).group(1).replace("FILE", str(CASE))
    status, printed, err = run(capsys, *shlex.split(command.replace("NAME", "keel_res_case")))
    assert status == 0, err
    assert (tmp_path / "build" / "gds" / "keel_res_case.gds").is_file()
    assert "keel_res_case" in (tmp_path / "build" / "netlist" / "keel_res_case.spice").read_text()


def test_output_below_a_file_is_refused(capsys, tmp_path):
    (blocker,) = _old_files(tmp_path / "notes.txt")
    err = refused(capsys, "resistors", "--cell", "keel_res_case", "--gds", blocker / "keel_res_case.gds",
                  "--spice", tmp_path / "keel_res_case.spice")
    assert f"{blocker} is a file, not a folder" in err
    assert not (tmp_path / "keel_res_case.spice").exists()


def test_core_folder_that_is_a_file_is_refused(capsys, tmp_path):
    (blocker,) = _old_files(tmp_path / "gds")
    err = refused(capsys, "core", "--gds-dir", blocker, "--spice-dir", tmp_path / "netlist")
    assert "--gds-dir" in err and "is a file, not a folder" in err
    assert not (tmp_path / "netlist").exists()


@pytest.mark.parametrize("command", [["size", "--first-cut"], ["netlist"]])
def test_folder_for_a_file_is_refused_before_any_work(capsys, no_kit, tmp_path, command):
    err = refused(capsys, *command, "--out", tmp_path)
    assert f"--out {tmp_path} is a folder" in err


def test_whole_write_keeps_the_old_file_when_it_fails(tmp_path):
    (path,) = _old_files(tmp_path / "keel_bjt.gds")

    def broken(name):
        Path(name).write_text("half")
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        output.write_whole(path, broken)
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == ["keel_bjt.gds"]


def test_whole_write_replaces_the_file_with_the_usual_mode(tmp_path):
    (path,) = _old_files(tmp_path / "keel_iref.spice")
    output.write_whole(path, "new\n")
    assert path.read_text() == "new\n"
    mask = os.umask(0)
    os.umask(mask)
    assert path.stat().st_mode & 0o777 == 0o666 & ~mask
    assert [item.name for item in tmp_path.iterdir()] == ["keel_iref.spice"]


def test_layout_written_whole_reads_back(tmp_path):
    path = tmp_path / "keel_bjt.gds"
    bjt.write(8, path)
    assert drawn.check(path).passed
    assert [item.name for item in tmp_path.iterdir()] == ["keel_bjt.gds"]


# supply headroom and what check refuses

@pytest.mark.parametrize("spelling", [["--vdd", "0:1"], ["--vdd=-1:1"], ["--vdd", "-1:1"]])
def test_supply_without_headroom_is_refused(capsys, no_kit, tmp_path, spelling):
    err = refused(capsys, "size", "--first-cut", *spelling, "--out", tmp_path / "cut.json")
    assert "--vdd: the supply range" in err and "must rise from above 0 V" in err
    assert not (tmp_path / "cut.json").exists()


def test_headroom_limit():
    assert check.headroom_problem(0.001, 2.5) is None
    assert "no headroom" in check.headroom_problem(0.0, 2.5)
    assert "the low end must be above 2.501 V" in check.headroom_problem(-0.001, 2.5)


def test_first_cut_refuses_a_low_end_just_short_of_headroom(sizer_models, gmid_tables):
    cut = sizer.first_cut(models=sizer_models, tables=gmid_tables)
    least = 2.5 - cut["predicted"]["mirror_headroom_v"]
    with pytest.raises(sizer.SizerError, match="--vdd: the mirror's headroom = -0.00"):
        sizer.first_cut(vdd_v=(least - 0.002, 3.6), models=sizer_models, tables=gmid_tables)
    inside = sizer.first_cut(vdd_v=(least + 0.002, 3.6), models=sizer_models, tables=gmid_tables)
    assert 0 < inside["predicted"]["mirror_headroom_v"] <= 0.003


def _check(capsys, path, *extra):
    status, out, err = run(capsys, "check", path, "--limits", LIMITS, *extra)
    assert not (out and err)
    return status, (err if status == 2 else out).splitlines()


def _case(tmp_path, change):
    data = json.loads(CASE.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def _target(**fields):
    return lambda data: data["target"].update(fields)


def _predicted(**fields):
    return lambda data: data["predicted"].update(fields)


CHECK_PAST = [
    (_predicted(mirror_headroom_v=-1.364), "predicted.mirror_headroom_v = -1.364 V: the low supply of 2.5 V"),
    (_predicted(mirror_headroom_v=0.0), "predicted.mirror_headroom_v = +0.000 V"),
    (_target(vdd_v=[3.6, 2.5]), "target.vdd_v: the supply range 3.6 to 2.5 V must rise"),
    (_target(vdd_v=[0, 1]), "target.vdd_v: the supply range 0 to 1 V must rise from above 0 V"),
    (_target(temp_c=[125, -40]), "target.temp_c: the temperature range 125 to -40 C does not rise"),
    (_target(temp_c=[-40.01, 125]), "target.temp_c: -40.01 to 125 C reaches outside -40 to 125 C"),
    (_target(temp_c=[-40, 125.01]), "target.temp_c: -40 to 125.01 C reaches outside -40 to 125 C"),
    (_target(temp_c=[27.01, 125]), "target.temp_c: 27.01 to 125 C must hold 27 C"),
    (_target(temp_c=[-40, 26.99]), "target.temp_c: -40 to 26.99 C must hold 27 C"),
    (_target(current_a=1.0), "target.current_a: 1 A is outside 3 to 30 uA"),
    (_target(current_a=2.99e-6), "target.current_a: 2.99 uA is outside 3 to 30 uA"),
    (_target(current_a=30.01e-6), "target.current_a: 30.01 uA is outside 3 to 30 uA"),
]

CHECK_INSIDE = [
    _predicted(mirror_headroom_v=0.001),
    _target(temp_c=[27, 125]),
    _target(temp_c=[-40, 27]),
    _target(current_a=3e-6),
    _target(current_a=30e-6),
    _target(vdd_v=[0.01, 3.6]),
]


@pytest.mark.parametrize("change, message", CHECK_PAST, ids=[message[:40] for _, message in CHECK_PAST])
def test_check_refuses_a_target_just_past(capsys, tmp_path, change, message):
    status, lines = _check(capsys, _case(tmp_path, change), "--supply-budget", "40u")
    assert status == 1
    assert len(lines) == 1 and message in lines[0], lines


@pytest.mark.parametrize("change", CHECK_INSIDE)
def test_check_passes_a_target_just_inside(capsys, tmp_path, change):
    status, lines = _check(capsys, _case(tmp_path, change), "--supply-budget", "40u")
    assert status == 0, lines


def test_check_refuses_what_the_netlist_refuses(capsys, tmp_path):
    status, lines = _check(capsys, _case(tmp_path, lambda data: data["mirror"].update(l_um="4.0")))
    assert status == 1
    assert lines == ["sizing: mirror.l_um must be a positive length in um, not '4.0'"]


@pytest.mark.parametrize("change, message", [
    (_target(current_a="abc"), "target.current_a must be a number, not 'abc'"),
    (_target(vdd_v=[2.5]), "target.vdd_v must be two numbers"),
    (_target(temp_c="-40:125"), "target.temp_c must be two numbers"),
    (lambda data: data["predicted"].pop("mirror_headroom_v"), "'predicted.mirror_headroom_v' is missing"),
])
def test_check_cannot_judge_without_its_own_figures(capsys, tmp_path, change, message):
    status, lines = _check(capsys, _case(tmp_path, change))
    assert status == 2
    assert len(lines) == 1 and message in lines[0], lines


def test_check_reports_a_generator_refusal(capsys, tmp_path, monkeypatch):
    from power_keel.netlist import iref

    def refuse(data, source):
        raise ValueError("no such block")

    monkeypatch.setattr(iref, "schematic", refuse)
    status, lines = _check(capsys, CASE)
    assert status == 1 and lines == ["netlist: no such block"]


# one line instead of a traceback

@pytest.mark.parametrize("value", [None, "", "  "])
def test_missing_or_empty_pdk_root(capsys, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    err = refused(capsys, "physics")
    assert "PDK_ROOT is not set or empty; set it to the folder that holds ihp-sg13g2" in err


def test_pdk_root_without_the_kit(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    err = refused(capsys, "physics")
    assert f"no ngspice set-up of ihp-sg13g2 under {tmp_path}" in err and "set PDK_ROOT" in err


@pytest.mark.parametrize("option, library", [("--hbt", "cornerHBT.lib"), ("--res", "cornerRES.lib")])
def test_unknown_corner_section(capsys, option, library):
    err = refused(capsys, "physics", option, "nokit")
    assert f"{option} nokit: {library} of ihp-sg13g2 has no section nokit; choose one of" in err
    assert "_typ" in err and "_mismatch" not in err


def test_corner_library_missing_from_the_kit(capsys, monkeypatch, tmp_path):
    setup = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    setup.mkdir(parents=True)
    (setup / ".spiceinit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    err = refused(capsys, "physics")
    assert f"the kit has no {setup / 'models' / 'cornerHBT.lib'}; set PDK_ROOT" in err


@pytest.mark.parametrize("kind, message", [
    ("folder", "is a folder; give --limits the locked specification"),
    ("garbled", "is not valid TOML"),
])
def test_unreadable_limits_before_any_run(capsys, no_kit, tmp_path, kind, message):
    limits = tmp_path / "limits.toml"
    if kind == "folder":
        limits.mkdir()
    else:
        limits.write_text("[[corner]\nname = tt\n")
    err = refused(capsys, "size", "--first-cut", "--limits", limits, "--out", tmp_path / "cut.json")
    assert f"{limits} {message}" in err


def test_check_limits_that_are_a_folder(capsys, tmp_path):
    err = refused(capsys, "check", CASE, "--limits", tmp_path)
    assert f"--limits {tmp_path} is a folder" in err


def test_garbled_tables_before_any_run(capsys, no_kit, tmp_path):
    (tmp_path / "sg13_hv_nmos_mos_tt.npz").write_text("not a table")
    err = refused(capsys, "size", "--first-cut", "--tables", tmp_path, "--limits", LIMITS,
                  "--out", tmp_path / "cut.json")
    assert "sg13_hv_nmos_mos_tt.npz is garbled" in err and "--tables" in err


def test_missing_tables_before_any_run(capsys, no_kit, tmp_path):
    err = refused(capsys, "size", "--first-cut", "--tables", tmp_path / "none", "--limits", LIMITS,
                  "--out", tmp_path / "cut.json")
    assert f"no table {tmp_path / 'none'}" in err and "make gmid" in err and "--tables" in err


def test_garbled_supply_budget(capsys, tmp_path):
    err = refused(capsys, "check", CASE, "--supply-budget", "forty")
    assert "--supply-budget: 'forty' is not a number" in err
    for value in ("0", "-40u"):
        err = refused(capsys, "check", CASE, "--supply-budget", value)
        assert "--supply-budget must be above 0 uA" in err


@pytest.mark.parametrize("option", ["--current", "--vdd", "--temp"])
def test_garbled_target_names_its_option(capsys, no_kit, tmp_path, option):
    err = refused(capsys, "size", "--first-cut", option, "ten", "--out", tmp_path / "cut.json")
    assert err.startswith(f"power-keel: {option}: ")


# the target, checked before ngspice starts

@pytest.mark.parametrize("value, shown", [("0", "0 uA"), ("-1u", "-1 uA"), ("1", "1 A"), ("2.99u", "2.99 uA"),
                                          ("30.01u", "30.01 uA")])
def test_current_out_of_range_is_named(capsys, no_kit, tmp_path, value, shown):
    err = refused(capsys, "size", "--first-cut", "--current", value, "--out", tmp_path / "cut.json")
    assert f"--current: {shown} is outside 3 to 30 uA" in err


def test_current_range_ends_are_sized_for():
    assert check.target_problems(3e-6, (2.5, 3.6), (-40, 125)) == []
    assert check.target_problems(30e-6, (2.5, 3.6), (-40, 125)) == []


@pytest.mark.parametrize("value, message", [
    ("100:110", "--temp: 100 to 110 C must hold 27 C"),
    ("-40:126", "--temp: -40 to 126 C reaches outside -40 to 125 C"),
    ("125:-40", "--temp: range '125:-40' does not rise"),
    ("-40", "--temp: '-40' is not a range LOW:HIGH"),
])
def test_impossible_temperature_range_is_named(capsys, no_kit, tmp_path, value, message):
    err = refused(capsys, "size", "--first-cut", "--temp", value, "--out", tmp_path / "cut.json")
    assert message in err


@pytest.mark.parametrize("branch", [0.02e-6, 1e-3])
def test_current_beyond_the_segment_count_is_named(sizer_models, branch):
    vbe, segments = sizer_models
    with pytest.raises(sizer.SizerError, match="no R1 of 1 to 2000 rppd segments"):
        sizer.zero_tc_counts(vbe["hbt_typ"], segments, 8, 0.05, branch)


# the project's files from the working folder

def test_size_names_the_limits_it_looked_for(capsys, no_kit, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    err = refused(capsys, "size", "--first-cut", "--out", "cut.json")
    assert "signoff/keel_iref.limits.toml does not exist; run from the project's folder or give --limits" in err


def test_check_names_the_limits_it_looked_for(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    err = refused(capsys, "check", CASE)
    assert "signoff/keel_iref.limits.toml does not exist" in err and "--limits or --supply-budget" in err
    err = refused(capsys, "check", CASE, "--supply-budget", "40u")
    assert "signoff/keel_iref.limits.toml does not exist, so the drift limit is unknown" in err
    assert run(capsys, "check", CASE, "--supply-budget", "40u", "--limits", LIMITS)[0] == 0


def test_installed_package_sizes_with_its_options(gmid_tables, tmp_path):
    site = tmp_path / "site"
    shutil.copytree(ROOT / "power_keel", site / "power_keel", ignore=shutil.ignore_patterns("__pycache__"))
    work = tmp_path / "work"
    work.mkdir()
    program = (f"import sys; from power_keel import cli; "
               f"assert cli.__file__.startswith({str(site)!r}), cli.__file__; sys.exit(cli.main())")
    command = [sys.executable, "-c", program, "size", "--first-cut"]
    env = dict(os.environ, PYTHONPATH=str(site))

    bare = subprocess.run([*command, "--out", "cut.json"], cwd=work, env=env, capture_output=True, text=True)
    assert bare.returncode == 2, bare.stderr
    assert "signoff/keel_iref.limits.toml does not exist" in bare.stderr and "Traceback" not in bare.stderr

    given = subprocess.run([*command, "--limits", str(LIMITS), "--tables", str(gmid_tables), "--out", "cut.json"],
                           cwd=work, env=env, capture_output=True, text=True)
    assert given.returncode == 0, given.stderr
    assert json.loads((work / "cut.json").read_text())["core"]["N"] == 8


# run folders

@pytest.fixture
def temporary(monkeypatch, tmp_path):
    """The system's temporary folder moved into the test's own, to see what is left there."""
    place = tmp_path / "tmp"
    place.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(place))
    monkeypatch.delenv(spice.KEEP_RUNS, raising=False)
    return place


BROKEN = "broken deck\nV1 a 0 1\n.control\nop\nprint nothing\n.endc\n.end\n"


def test_failed_run_leaves_no_folder(temporary):
    with pytest.raises(spice.SpiceError, match=r"run folder removed; set POWER_KEEL_KEEP_RUNS=1 to keep it"):
        spice.run(BROKEN, ["nothing"])
    assert list(temporary.iterdir()) == []


@pytest.mark.parametrize("value", ["1", "0"])
def test_failed_run_is_kept_on_request(temporary, monkeypatch, value):
    monkeypatch.setenv(spice.KEEP_RUNS, value)
    with pytest.raises(spice.SpiceError) as caught:
        spice.run(BROKEN, ["nothing"])
    left = list(temporary.iterdir())
    if value == "0":
        assert left == []
        return
    assert len(left) == 1 and left[0].name.startswith("keel_spice_")
    assert f"(run folder {left[0]} kept)" in str(caught.value)


def test_failed_unit_sweep_leaves_no_folder(temporary):
    with pytest.raises(spice.SpiceError, match="run folder removed"):
        physics.unit_vbe_model("nokit")
    assert list(temporary.iterdir()) == []


def test_unit_sweep_without_the_kit_leaves_no_folder(temporary, no_kit):
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        physics.unit_vbe_model()
    assert list(temporary.iterdir()) == []


def test_good_run_leaves_no_folder(temporary):
    assert spice.run(spice.unit_vbe_deck(2.5e-6, 27), ["vbe"])["vbe"] > 0
    assert list(temporary.iterdir()) == []


def test_given_folder_stays(temporary, tmp_path):
    with pytest.raises(spice.SpiceError, match=f"in {tmp_path / 'mine'}"):
        spice.run(BROKEN, ["nothing"], tmp_path / "mine")
    assert (tmp_path / "mine" / "deck.sp").is_file()
    assert list(temporary.iterdir()) == []


# layout check and check's output

@pytest.mark.parametrize("names, pair", [
    ({"QA", "QB", "VSS"}, ("QA", "QB")),
    ({"A", "QB", "VSS"}, ("A", "QB")),
    ({"QA", "A", "QB"}, ("QA", "QB")),
    ({"A", "QA", "QB"}, ("QA", "QB")),
    ({"Q1", "Q2"}, ("QA", "QB")),
])
def test_pair_from_the_groups_found(names, pair):
    assert drawn.default_pair(dict.fromkeys(names)) == pair


def test_keel_core_passes_without_a_pair(capsys, sizing_copy, tmp_path):
    data = json.loads(sizing_copy().read_text())
    path = tmp_path / "keel_core.gds"
    core_layout.write(data["core"]["N"], plan.groups_from_sizing(data), path)
    status, out, err = run(capsys, "layout-check", path)
    assert status == 0, out + err
    assert "centroid offset A to QB: 0.000 um" in out


def test_readme_sample_is_the_tool_output(capsys, tmp_path):
    path = tmp_path / "keel_bjt.gds"
    bjt.write(8, path)
    status, out, _ = run(capsys, "layout-check", path)
    assert status == 0
    sample = re.search(r"## Layout check\n.*?```\n(.*?)```", README, re.S).group(1)
    assert sample == out


def test_check_prints_its_errors_on_stderr(capsys, tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("{")
    status, out, err = run(capsys, "check", path)
    assert status == 2 and out == "" and "is not valid JSON" in err


# supply budget

def test_budget_scales_with_the_current():
    assert check.supply_budget(10e-6) == (40.0, "row supply_current, 40 uA at 10 uA, for 10 uA")
    assert check.supply_budget(20e-6)[0] == pytest.approx(80.0)
    assert check.supply_budget(20e-6, 40.0) == (40.0, "--supply-budget")
    for value in (0.0, -1.0):
        with pytest.raises(check.CheckError, match="must be above 0 uA"):
            check.supply_budget(10e-6, value)


@pytest.mark.parametrize("budget, status", [("30.601u", 1), ("30.603u", 0)])
def test_given_budget_just_past_and_just_inside(capsys, budget, status):
    # the case draws 30.6015 uA by its fingers and predicts 30.602 uA
    assert _check(capsys, CASE, "--supply-budget", budget)[0] == status


def test_first_cut_for_twenty_microamperes_warns_and_check_agrees(capsys, fitted, gmid_tables, tmp_path):
    out = tmp_path / "sizing.json"
    status, printed, err = run(capsys, "size", "--first-cut", "--current", "20u", "--supply-budget", "40u",
                               "--tables", gmid_tables, "--out", out)
    assert status == 0 and out.is_file()
    assert "warning: the first cut fails its own check: supply current over the budget of 40 uA " \
           "(--supply-budget)" in err
    assert _check(capsys, out, "--supply-budget", "40u")[0] == 1
    status, lines = _check(capsys, out)
    assert status == 0 and "of 80 uA" in lines[0], lines


# issue 22: refusals that came as tracebacks or damaged outputs

DESIGN = ROOT / "design" / "sizing.json"
MIX = ROOT / "tests" / "cases" / "sizing_mix_rsil.json"


@pytest.fixture
def read_only(monkeypatch):
    """Marker of folders that cannot be written, for a test run as root as well as for a user.

    root writes into a folder of mode 555 all the same, so os.access and mkstemp are
    made to answer as the kernel answers a user without write permission there.
    """
    folders = []
    access, mkstemp = os.access, tempfile.mkstemp

    def inside(path):
        path = Path(os.path.abspath(path))
        return any(path == folder or folder in path.parents for folder in folders)

    def denied_access(path, mode, *args, **kwargs):
        if mode & os.W_OK and inside(path):
            return False
        return access(path, mode, *args, **kwargs)

    def denied_mkstemp(suffix=None, prefix=None, dir=None, text=False):
        if dir is not None and inside(dir):
            name = os.path.join(dir, f"{prefix or 'tmp'}x1y2z3{suffix or ''}")
            raise PermissionError(13, "Permission denied", name)
        return mkstemp(suffix, prefix, dir, text)

    monkeypatch.setattr(os, "access", denied_access)
    monkeypatch.setattr(tempfile, "mkstemp", denied_mkstemp)

    def mark(folder):
        folder.mkdir(parents=True, exist_ok=True)
        folders.append(Path(os.path.abspath(folder)))
        folder.chmod(0o555)
        return folder

    yield mark
    for folder in folders:
        folder.chmod(0o755)


@pytest.mark.parametrize("ratio", ["-8", "0", "3"])
def test_first_cut_refuses_a_ratio_that_is_not_an_odd_square(capsys, no_kit, tmp_path, ratio):
    err = refused(capsys, "size", "--first-cut", "--ratio", ratio, "--out", tmp_path / "cut.json")
    assert f"N = {ratio}: N + 1 must be an odd square" in err


@pytest.mark.parametrize("text", ["", "garbage that is not spice\n"])
def test_mirror_bias_refuses_a_netlist_without_keel_iref(capsys, no_kit, tmp_path, text):
    netlist = tmp_path / "keel_iref.spice"
    netlist.write_text(text)
    err = refused(capsys, "mirror-bias", "--netlist", netlist, "--sizing", DESIGN, "--limits", LIMITS,
                  "--out", tmp_path / "bias.csv")
    assert f"--netlist {netlist}: " in err and "keel_iref" in err
    assert not (tmp_path / "bias.csv").exists()


@pytest.mark.parametrize("name", ["", "bad name/x", "1keel", "keel-res", "k" * 33])
def test_resistors_refuse_a_name_that_is_no_cell_name(capsys, monkeypatch, tmp_path, name):
    monkeypatch.chdir(tmp_path)
    err = refused(capsys, "resistors", "--sizing", MIX, "--cell", name)
    assert f"--cell {name!r} is not a cell name" in err
    assert list(tmp_path.iterdir()) == []


def test_cell_name_limits():
    assert output.check_cell("--cell", "k" * 32) == "k" * 32
    assert output.check_cell("--cell", "keel_res_rsil") == "keel_res_rsil"
    for name in ("k" * 33, "_keel", "keel res", "keel.res"):
        with pytest.raises(output.OutputError, match="is not a cell name"):
            output.check_cell("--cell", name)


@pytest.mark.parametrize("extra, message", [
    ([], "give the block a name of its own with --cell NAME"),
    (["--cell", "keel_res"], "--cell keel_res is a cell of the design itself"),
    (["--cell", "keel_res_mix", "--gds", "build/gds/keel_res.gds"], "--gds build/gds/keel_res.gds is named after"),
])
def test_resistors_leave_the_design_block(capsys, monkeypatch, tmp_path, extra, message):
    monkeypatch.chdir(tmp_path)
    files = _old_files(tmp_path / "build" / "gds" / "keel_res.gds", tmp_path / "build" / "netlist" / "keel_res.spice")
    err = refused(capsys, "resistors", "--sizing", MIX, *extra)
    assert message in err
    assert all(file.read_text() == "old\n" for file in files)
    assert sorted(item.name for item in (tmp_path / "build").rglob("*")) == \
        ["gds", "keel_res.gds", "keel_res.spice", "netlist"]


def test_resistors_as_the_makefile_calls_them(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(MIX, tmp_path / "tests" / "cases" / MIX.name)
    makefile = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    command = re.search(r"power_keel\.cli (resistors [^;]*);", makefile).group(1).replace("$(mix)", "rsil")
    status, printed, err = run(capsys, *shlex.split(command))
    assert status == 0, err
    assert (tmp_path / "build" / "gds" / "keel_res_rsil.gds").is_file()
    assert ".subckt keel_res_rsil " in (tmp_path / "build" / "netlist" / "keel_res_rsil.spice").read_text()


@pytest.mark.parametrize("command", ["bjt", "mirror"])
def test_unwritable_netlist_folder_leaves_both_outputs(capsys, read_only, tmp_path, command):
    layouts, netlists = tmp_path / "gds", tmp_path / "netlist"
    gds, spice = _old_files(layouts / f"keel_{command}.gds", netlists / f"keel_{command}.spice")
    read_only(netlists)
    err = refused(capsys, command, "--gds", gds, "--spice", spice)
    assert f"--spice {spice}: the folder {netlists} is not writable" in err
    assert gds.read_text() == "old\n" and spice.read_text() == "old\n"
    assert [item.name for item in layouts.iterdir()] == [gds.name]


def test_outputs_replaced_only_once_all_are_made(tmp_path):
    first, second = _old_files(tmp_path / "a" / "keel_bjt.gds", tmp_path / "b" / "keel_bjt.spice")

    def broken(name):
        raise OSError("disk full")

    with pytest.raises(OSError, match="disk full"):
        output.write_all([(first, "new\n"), (second, broken)])
    assert first.read_text() == "old\n" and second.read_text() == "old\n"
    assert sorted(item.name for item in tmp_path.rglob("*")) == ["a", "b", "keel_bjt.gds", "keel_bjt.spice"]


@pytest.mark.parametrize("command, first, second", [
    (["bjt"], "--gds", "--spice"),
    (["mirror"], "--gds", "--spice"),
    (["resistors", "--sizing", MIX, "--cell", "keel_res_mix"], "--gds", "--spice"),
])
def test_same_path_for_two_outputs_is_refused(capsys, tmp_path, command, first, second):
    path = tmp_path / "keel_out.gds"
    err = refused(capsys, *command, first, path, second, path)
    assert f"{first} {path} and {second} {path} are the same file" in err
    assert list(tmp_path.iterdir()) == []


def test_same_file_by_two_spellings_is_refused(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    err = refused(capsys, "bjt", "--sizing", DESIGN, "--gds", "out/keel_bjt.gds",
                  "--spice", tmp_path / "out" / ".." / "out" / "keel_bjt.gds")
    assert "are the same file" in err
    assert list(tmp_path.iterdir()) == []


SIZED = ["--sizing", str(DESIGN)]
WRITERS = [
    ["bjt", *SIZED, "--spice", "{folder}/keel_bjt.spice"],
    ["core", *SIZED, "--spice-dir", "{folder}"],
    ["amp", *SIZED, "--gds", "{folder}/keel_amp.gds"],
    ["resistors", "--sizing", str(MIX), "--cell", "keel_res_mix", "--gds", "{folder}/keel_res_mix.gds"],
    ["netlist", *SIZED, "--out", "{folder}/keel_iref.spice"],
    ["size", "--first-cut", "--limits", str(LIMITS), "--out", "{folder}/sizing.json"],
    ["mirror-bias", *SIZED, "--limits", str(LIMITS), "--netlist", str(ROOT / "netlist" / "keel_iref.spice"),
     "--out", "{folder}/mirror_bias.csv"],
]


@pytest.mark.parametrize("command", WRITERS, ids=[command[0] for command in WRITERS])
def test_unwritable_output_folder_named_before_any_work(capsys, monkeypatch, no_kit, read_only, tmp_path, command):
    monkeypatch.chdir(tmp_path)
    folder = read_only(tmp_path / "locked")

    def no_work(*args, **kwargs):
        raise AssertionError("the work began before the outputs were checked")

    from power_keel import mirror
    from power_keel.layout import gds

    for module, name in ((sizer, "first_cut"), (mirror, "bias_rows"), (gds, "render")):
        monkeypatch.setattr(module, name, no_work)
    err = refused(capsys, *[part.format(folder=folder) for part in command])
    assert f"the folder {folder} is not writable" in err
    assert "/." not in err


@pytest.mark.parametrize("command", [["bjt", "--sizing"], ["netlist", "--sizing"], ["check"]])
def test_folder_as_sizing_is_named(capsys, tmp_path, command):
    err = refused(capsys, *command, tmp_path)
    assert f"sizing: {tmp_path} is a folder, not a file" in err


def test_folder_as_netlist_is_named(capsys, no_kit, tmp_path):
    err = refused(capsys, "mirror-bias", "--netlist", tmp_path, "--sizing", DESIGN, "--limits", LIMITS,
                  "--out", tmp_path / "bias.csv")
    assert f"--netlist {tmp_path} is a folder, not a file" in err


def test_layout_check_of_a_folder_is_named(capsys, tmp_path):
    status, out, err = run(capsys, "layout-check", tmp_path)
    assert status == 2 and "LAYOUT CHECK FAIL" in out
    assert err == f"layout check: {tmp_path} is a folder, not a file\n"


@pytest.mark.parametrize("ratio", ["-8", "0"])
def test_physics_refuses_a_ratio_before_printing(capsys, no_kit, ratio):
    status, out, err = run(capsys, "physics", "--ratio", ratio)
    assert status == 2 and out == ""
    assert err == f"power-keel: --ratio {ratio}: give a count of Q2 units, 1 or more\n"


def _widths(data):
    data["mirror"]["finger_w_um"] = -0.39
    data["amplifier"]["pair"]["w_um"] = -2.0


def test_check_gives_every_refused_field_its_line(capsys, tmp_path):
    status, lines = _check(capsys, _case(tmp_path, _widths))
    assert status == 1
    assert lines == ["sizing: mirror.finger_w_um must be a positive length in um, not -0.39",
                     "sizing: amplifier.pair.w_um must be a positive length in um, not -2.0"]


def test_check_of_a_negative_current_has_no_negative_budget(capsys, tmp_path):
    status, lines = _check(capsys, _case(tmp_path, _target(current_a=-1e-5)))
    assert status == 1
    assert len(lines) == 1 and "target.current_a: -10 uA is outside 3 to 30 uA" in lines[0], lines


@pytest.mark.parametrize("drift, status", [(2.0001, 1), (2.0, 0)])
def test_check_holds_the_drift_row(capsys, tmp_path, drift, status):
    found, lines = _check(capsys, _case(tmp_path, _predicted(drift_pct=drift)), "--supply-budget", "40u")
    assert found == status, lines
    if status:
        assert lines == ["predicted.drift_pct = 2.0001 %: over the 2 % of row drift"]


def test_check_without_a_drift_row_cannot_judge(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name = "drift"', 'name = "drift_old"'))
    err = refused(capsys, "check", CASE, "--limits", limits)
    assert f"{limits} has no single row drift with a numeric max" in err


def test_check_without_a_drift_figure_cannot_judge(capsys, tmp_path):
    err = refused(capsys, "check", _case(tmp_path, lambda data: data["predicted"].pop("drift_pct")),
                  "--limits", LIMITS)
    assert "'predicted.drift_pct' is missing" in err


def test_first_cut_for_thirty_microamperes_warns_of_its_drift(capsys, fitted, gmid_tables, tmp_path):
    out = tmp_path / "sizing.json"
    status, printed, err = run(capsys, "size", "--first-cut", "--current", "30u", "--tables", gmid_tables,
                               "--limits", LIMITS, "--out", out)
    assert status == 0 and out.is_file(), err
    drift = json.loads(out.read_text())["predicted"]["drift_pct"]
    assert drift > 2.0
    assert f"warning: the first cut fails its own check: predicted.drift_pct = {drift:g} %: over the 2 % " \
           f"of row drift" in err
    status, lines = _check(capsys, out)
    assert status == 1 and f"predicted.drift_pct = {drift:g} %" in lines[0], lines


def test_size_without_first_cut_names_the_corner_search(capsys, tmp_path):
    err = refused(capsys, "size", "--current", "20u", "--out", tmp_path / "cut.json")
    assert "the corner search is `make size`" in err
    assert f"`python -m power_keel.search --current 20u --vdd 2.5:3.6 --temp=-40:125 " \
           f"--out {tmp_path / 'cut.json'}`" in err
    with pytest.raises(SystemExit):
        cli.main(["size", "--help"])
    assert "`make size`" in " ".join(capsys.readouterr().out.split())
