import json
import subprocess
import sys
from pathlib import Path

import pytest

from power_keel import proofs, sizer, spice
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "keel_iref.spice"
SUPPLY = ROOT / "benches" / "supply.sp"
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
TYPICAL = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ"),
           ("cornerCAP.lib", "cap_typ"))
FIGURES = ["idd_ua", "iout_ua", "va_v", "vab_mv"]

# iout_ua of the supply bench at tt, 3.3 V and 27 C (signoff sim, schematic, design of the corner search)
RECORDED_OUTPUT_UA = 10.022


def operating_point(netlist, folder, code=16, vdd=3.3, temp=27):
    """keel_iref at one trim code with OUT held at 1.0 V, as the supply bench holds it."""
    levels = iref.trim_levels(code, vdd)
    sources = [f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(levels)]
    pins = " ".join(f"trim{bit}" for bit in range(len(levels)))
    head = [f".lib {name} {section}" for name, section in TYPICAL]
    deck = "\n".join([
        f"keel_iref at code {code}, {vdd} V and {temp} C",
        spice.OPTIONS,
        *head,
        f".include {Path(netlist).resolve()}",
        f".temp {temp}",
        f"Vdd vdd 0 {vdd}",
        "Vout out 0 1.0",
        *sources,
        f"Xdut vdd 0 out {pins} keel_iref",
        ".control",
        "set num_threads=1",
        "op",
        "let idd_ua = -1e6 * i(vdd)",
        "let iout_ua = 1e6 * i(vout)",
        "let va_v = v(xdut.a)",
        "let vab_mv = 1e3 * (v(xdut.a) - v(xdut.b))",
        *(f"print {name}" for name in FIGURES),
        ".endc",
        ".end",
        "",
    ])
    return spice.run(deck, FIGURES, folder)


def supply_bench_output(bench, folder):
    """iout_ua of a supply bench on netlist/keel_iref.spice at tt, 3.3 V and 27 C."""
    title, _, body = spice.bench_deck(bench, [NETLIST], TYPICAL).partition("\n")
    deck = "\n".join([title, ".param vdd=3.3", ".temp 27", body])
    return spice.run(deck, ["iout_ua"], folder)["iout_ua"]


def check_output(predicted, simulated):
    return proofs.agree("output current at mid code, uA", predicted, simulated, proofs.CURRENT_TOLERANCE_PCT)


# generated netlists

def netlist_command(sizing, out):
    return subprocess.run([sys.executable, "-m", "power_keel.cli", "netlist", "--sizing", str(sizing),
                           "--out", str(out), "--replica", str(Path(out).with_name("pull_replica.spice"))],
                          cwd=ROOT, capture_output=True, text=True)


def converges_at_mid_code(name, data, netlist, folder):
    found = operating_point(netlist, folder, code=data["output"]["mid_code"])
    wanted = 1e6 * data["target"]["current_a"]
    error = 100 * (found["iout_ua"] / wanted - 1)
    print(f"{name}: output {found['iout_ua']:.4f} uA ({error:+.2f} %), V(A) {found['va_v']:.4f} V, "
          f"V(A) - V(B) {found['vab_mv']:.4f} mV, supply {found['idd_ua']:.3f} uA")
    assert abs(error) < 3.0
    assert abs(found["vab_mv"]) < 1.0
    assert 0.5 < found["va_v"] < 0.8


@pytest.fixture(scope="module")
def five_ua(tmp_path_factory, gmid_tables, sizer_models):
    path = tmp_path_factory.mktemp("iref_5u") / "sizing.json"
    data = sizer.first_cut(5e-6, models=sizer_models, tables=gmid_tables)
    sizer.write(data, path)
    return data, path


def test_committed_netlist_is_generated_from_the_design():
    assert NETLIST.read_text() == iref.schematic(DESIGN)


def test_10u_netlist_converges_at_mid_code(tmp_path):
    converges_at_mid_code("10 uA", DESIGN, NETLIST, tmp_path)


def test_5u_netlist_converges_at_mid_code(five_ua, tmp_path):
    data, sizing = five_ua
    netlist = tmp_path / "keel_iref.spice"
    result = netlist_command(sizing, netlist)
    assert result.returncode == 0, result.stderr
    converges_at_mid_code("5 uA", data, netlist, tmp_path / "run")


# trim

@pytest.fixture(scope="module")
def by_code(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iref_codes")
    return {code: operating_point(NETLIST, folder / f"code{code}", code=code) for code in (0, 1, 3, 16, 24)}


@pytest.mark.parametrize("low, high", [(1, 16), (16, 1), (3, 24), (24, 3)])
def test_trim4_is_the_msb(by_code, low, high):
    # a swapped bit order gives code 1 the step of 16 and code 3 that of 24
    step = {code: by_code[code]["iout_ua"] - by_code[0]["iout_ua"] for code in (low, high)}
    ratio = step[high] / step[low]
    print(f"step of code {high} over that of code {low}: {ratio:.4f} (ideal {high / low:.4f})")
    assert ratio == pytest.approx(high / low, rel=0.03)


@pytest.mark.parametrize("code", [1, 3, 16, 24])
def test_supply_current_does_not_follow_the_code(by_code, code):
    change = 100 * (by_code[code]["idd_ua"] / by_code[0]["idd_ua"] - 1)
    print(f"supply at code {code}: {by_code[code]['idd_ua']:.4f} uA, {change:+.3f} % from code 0")
    assert abs(change) < 0.5


def test_trim_levels_put_trim0_first():
    assert iref.trim_levels(16, 3.3) == (0.0, 0.0, 0.0, 0.0, 3.3)
    assert iref.trim_levels(1, 2.5) == (2.5, 0.0, 0.0, 0.0, 0.0)
    assert iref.trim_levels(31, 3.6) == (3.6,) * 5


@pytest.mark.parametrize("code", [32, -1, 2.5])
def test_trim_code_outside_the_range_is_refused(code):
    with pytest.raises(ValueError, match="trim code"):
        iref.trim_levels(code, 3.3)


# sizing file

@pytest.mark.parametrize("fault", ["missing", "cut short", "without its mirror table"])
def test_bad_sizing_fails_with_one_line(fault, tmp_path):
    sizing = tmp_path / "sizing.json"
    if fault == "cut short":
        sizing.write_text((ROOT / "design" / "sizing.json").read_text()[:300])
    elif fault == "without its mirror table":
        sizing.write_text(json.dumps({name: table for name, table in DESIGN.items() if name != "mirror"}))
    result = netlist_command(sizing, tmp_path / "keel_iref.spice")
    print(result.stderr)
    assert result.returncode != 0
    assert "Traceback" not in result.stderr
    assert result.stderr.strip().splitlines()[-1].startswith("power-keel: ")
    assert not (tmp_path / "keel_iref.spice").exists()


# output-current proof

def test_output_current_against_ngspice(tmp_path):
    predicted = DESIGN["predicted"]["output_mid_code_ua"]
    check_output(predicted, supply_bench_output(SUPPLY, tmp_path))


@pytest.mark.parametrize("off_pct", [2.95, -2.95])
def test_recorded_output_just_inside_the_tolerance_passes(off_pct):
    check_output(RECORDED_OUTPUT_UA * (1 + off_pct / 100), RECORDED_OUTPUT_UA)


@pytest.mark.parametrize("off_pct", [3.05, -3.05])
def test_recorded_output_just_past_the_tolerance_fails(off_pct):
    with pytest.raises(proofs.ProofError, match="more than 3 %"):
        check_output(RECORDED_OUTPUT_UA * (1 + off_pct / 100), RECORDED_OUTPUT_UA)


def test_run_without_the_output_figure_fails(tmp_path):
    bench = tmp_path / "supply.sp"
    bench.write_text(SUPPLY.read_text().replace("print iout_ua\n", ""))
    with pytest.raises(spice.SpiceError, match="printed no iout_ua"):
        check_output(DESIGN["predicted"]["output_mid_code_ua"], supply_bench_output(bench, tmp_path / "run"))
