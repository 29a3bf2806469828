import tomllib
from pathlib import Path

import pytest

from power_keel import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist" / "keel_iref.spice"
CONFIG = tomllib.loads((ROOT / "signoff" / "keel_iref.toml").read_text())
ROW = next(row for row in CONFIG["spec"] if row["name"] == "compliance")
TYPICAL = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ"),
           ("cornerCAP.lib", "cap_typ"))
CODES = (0, 16, 31)
POINTS = ("out0v0", "out1v0", "outvddm1")


# the figure's arithmetic on recorded outputs

def compliance_figure(currents, folder=None):
    deck = "\n".join([
        "compliance arithmetic on recorded outputs",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "set num_threads=1",
        "set numdgt=9",
        "op",
        "compose compliance_ua values " + " ".join(f"{value:.12g}" for value in currents),
        f".include {BENCHES / 'compliance.ctl'}",
        "let compliance_pct = compliance_worst_pct",
        "print compliance_pct",
        ".endc",
        ".end",
        "",
    ])
    return spice.run(deck, ["compliance_pct"], folder)["compliance_pct"]


def meets(value):
    return 0 <= value <= ROW["max"]


def outputs(changes):
    """Nine outputs of 8, 10 and 12 uA at OUT = 1.0 V, with {(code, point): change in %} applied."""
    currents = []
    for code, middle in zip(CODES, (8.0, 10.0, 12.0)):
        for point in POINTS:
            currents.append(middle * (1 + changes.get((code, point), 0.0) / 100))
    return currents


def test_the_row_is_at_every_locked_corner():
    assert ROW["figure"] == "compliance.compliance_pct"
    assert ROW["max"] == 0.2 and "min" not in ROW
    assert "corners" not in ROW and "at" not in ROW


@pytest.mark.parametrize("change, passes", [(0.1999, True), (0.2001, False), (-0.2001, False)],
                         ids=["just inside", "just past", "just past below"])
def test_compliance_at_the_limit(tmp_path, change, passes):
    value = compliance_figure(outputs({(16, "outvddm1"): change}), tmp_path)
    print(f"a change of {change:+} % at code 16: {value:.6f} % against {ROW['max']} %")
    assert value == pytest.approx(abs(change), rel=1e-6)
    assert meets(value) is passes


@pytest.mark.parametrize("first, second", [((0, "out0v0"), (31, "outvddm1")), ((31, "outvddm1"), (0, "out0v0")),
                                           ((16, "out0v0"), (16, "outvddm1")), ((16, "outvddm1"), (16, "out0v0"))],
                         ids=["code 0 low", "code 31 high", "low end", "high end"])
def test_the_largest_change_is_taken_in_either_order(tmp_path, first, second):
    # the larger change is a drop, so a signed maximum would miss it
    value = compliance_figure(outputs({first: -0.15, second: 0.05}), tmp_path)
    print(f"-0.15 % at code {first[0]} {first[1]}, +0.05 % at code {second[0]} {second[1]}: {value:.6f} %")
    assert value == pytest.approx(0.15, rel=1e-6)


def test_the_change_is_taken_from_the_value_at_one_volt(tmp_path):
    # the output at 1.0 V of code 31 moved, so both ends of its row change against it
    currents = outputs({})
    currents[7] = 12.0 * 1.001
    value = compliance_figure(currents, tmp_path)
    assert value == pytest.approx(100 * (1 - 1 / 1.001), rel=1e-6)


@pytest.mark.parametrize("case", ["a missing point", "an output at zero", "an output of the wrong sign"])
def test_compliance_of_broken_outputs_fails(tmp_path, case):
    currents = outputs({(16, "outvddm1"): 0.01})
    if case == "a missing point":
        currents = currents[:-1]
    else:
        currents[6] = 0.0 if case == "an output at zero" else -12.0
    value = compliance_figure(currents, tmp_path)
    assert value == -1 and not meets(value)


# the bench against a second simulation at tt

def test_compliance_against_a_dc_sweep(tmp_path):
    title, _, body = spice.bench_deck(BENCHES / "compliance.sp", [NETLIST], TYPICAL[1:]).partition("\n")
    deck = "\n".join([title, f".lib {TYPICAL[0][0]} {TYPICAL[0][1]}", ".param vdd=3.3", ".temp 27", body])
    figure = spice.run(deck, ["compliance_pct", "iout_c16_out1v0_ua"], tmp_path / "bench")

    # each code swept over OUT from 0 V to 2.3 V in 10 mV steps, against its value at 1.0 V
    head = [f".lib {name} {section}" for name, section in TYPICAL]
    control = ["let swept_pct = 0"]
    for code in CODES:
        control += [*(f"alter vtrim{bit} dc = {3.3 if code >> bit & 1 else 0}" for bit in range(5)),
                    "dc vout 0 2.3 0.01",
                    "let out_ua = 1e6 * i(vout)",
                    "let change = 100 * vecmax(abs(out_ua / out_ua[100] - 1))",
                    "if change gt swept_pct",
                    "  let swept_pct = change",
                    "end"]
    deck = "\n".join([
        "compliance from dc sweeps of OUT", spice.OPTIONS, *head, f".include {NETLIST}", ".temp 27",
        "Vdd vdd 0 3.3", "Vout out 0 1.0", *(f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)),
        "Xdut vdd 0 out trim0 trim1 trim2 trim3 trim4 keel_iref",
        ".control", "set num_threads=1", "set numdgt=9", *control, "print swept_pct", ".endc", ".end", ""])
    swept = spice.run(deck, ["swept_pct"], tmp_path / "dc")["swept_pct"]
    print(f"compliance at tt, 3.3 V and 27 C: {figure['compliance_pct']:.6f} % from the bench's nine operating "
          f"points, {swept:.6f} % from dc sweeps of OUT in 10 mV steps")
    assert swept == pytest.approx(figure["compliance_pct"], rel=0.10)
