import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from power_keel import plan, spice, voltages

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RECORD = json.loads((CASES / "voltages_tt_3v6.json").read_text())
OLD = CASES / RECORD["netlist"]
NETLIST = ROOT / "netlist" / "keel_iref.spice"
SIZING = ROOT / "design" / "sizing.json"
ROWS = {spec["name"]: spec for spec in tomllib.loads((ROOT / "signoff" / "keel_iref.toml").read_text())["spec"]}
TYPICAL = ".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerHBT.lib hbt_typ\n.lib cornerCAP.lib cap_typ\n"

SMALL = """
.subckt keel_iref VDD VSS OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XQ1 A A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 QB QB E2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMS G IN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XML H IN2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMP H IN VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1
XML2 OUT IN3 VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XR A VSS VSS rppd w=0.5u l=14u b=0
C1 A VSS 1f
.ends
"""


def small(**changes):
    base = {"VDD": 3.6, "VSS": 0.0, "OUT": 1.0, "A": 0.7, "QB": 0.6, "E2": 0.0, "G": 0.5, "IN": 3.0,
            "H": 0.2, "IN2": 1.0, "IN3": 0.0}
    base.update(changes)
    return base


def walk(text, values):
    _, elements = voltages.devices(text)
    return voltages.walk(elements, values)


# the walk on small cases

def test_walk_reads_each_figure_and_its_device():
    found = walk(SMALL, small())
    assert found["npn_vce_max_v"] == (pytest.approx(0.7), "XQ1")
    assert found["npn_veb_reverse_max_v"] == (pytest.approx(0.0), "XQ1")
    # XMS: 3.0 V gate to source; XMP (PMOS under 0.5 um): 3.0 - 0.2 = 2.8 V gate to drain
    assert found["short_gate_max_v"] == (pytest.approx(3.0), "XMS")


@pytest.mark.parametrize("first, second", [(0.9, 0.8), (0.8, 0.9)])
def test_the_worst_npn_in_either_order(first, second):
    found = walk(SMALL, small(A=first, QB=second))
    assert found["npn_vce_max_v"] == (pytest.approx(max(first, second)), "XQ1" if first > second else "XQ2")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_short_gate_in_either_order(order):
    lines = SMALL.strip().splitlines()
    body = lines[1:-1][::order]
    text = "\n".join([lines[0], *body, lines[-1]])
    found = walk(text, small(IN=3.4, G=0.0, H=3.0))
    # XMS sees 3.4 V, XMP 0.4 V and XML 2.0 V
    assert found["short_gate_max_v"] == (pytest.approx(3.4), "XMS")


@pytest.mark.parametrize("row, changes, value", [
    ("npn_vce", {"A": 0.999}, 0.999), ("npn_vce", {"A": 1.001}, 1.001),
    ("npn_veb_reverse", {"E2": 1.099, "QB": 0.6}, 0.499), ("npn_veb_reverse", {"E2": 1.101, "QB": 0.6}, 0.501),
    ("short_gate", {"IN": 3.299, "H": 3.299}, 3.299), ("short_gate", {"IN": 3.301, "H": 3.301}, 3.301),
])
def test_figures_just_inside_and_just_past_their_rows(row, changes, value):
    found = walk(SMALL, small(**changes))
    figure = ROWS[row]["figure"].split(".")[1]
    assert found[figure][0] == pytest.approx(value, abs=1e-9)
    assert (found[figure][0] <= ROWS[row]["max"]) == (value < ROWS[row]["max"])


def test_no_short_mos_gives_zero():
    text = SMALL.replace("l=0.5u", "l=0.6u").replace("l=0.45u", "l=0.5u")
    assert walk(text, small())["short_gate_max_v"] == (0.0, "none")


def test_a_node_missing_from_the_operating_point_fails():
    values = small()
    del values["IN2"]
    with pytest.raises(voltages.VoltageError, match="node IN2 of XML has no voltage"):
        walk(SMALL, values)


@pytest.mark.parametrize("line, message", [
    ("XD A VSS dantenna w=1u l=1u", "dantenna, a device kind"),
    ("MX A B VSS VSS nmos w=1u l=1u", "device kind the walk does not know"),
])
def test_an_unknown_device_kind_fails(line, message):
    text = SMALL.replace(".ends", f"{line}\n.ends")
    with pytest.raises(voltages.VoltageError, match=message):
        walk(text, small(B=0.0))


@pytest.mark.parametrize("values", [{}, {"A": "0.7"}, {"A": float("nan")}])
def test_an_empty_or_garbled_operating_point_fails(values):
    with pytest.raises(voltages.VoltageError, match="has no voltage"):
        walk(SMALL, values)


@pytest.mark.parametrize("drop, message", [("XQ", "no npn13G2"), ("XM", "no hv MOS")])
def test_a_walk_without_npn_or_mos_fails(drop, message):
    text = "\n".join(line for line in SMALL.splitlines() if not line.startswith(drop))
    with pytest.raises(voltages.VoltageError, match=message):
        walk(text, small())


def test_a_length_in_metres_is_read():
    # the NMOS at their rated 0.6 um drop out, and the PMOS of 0.45 um stays in
    text = SMALL.replace("l=0.5u", "l=6e-07").replace("l=0.45u", "l=4.5e-07")
    assert walk(text, small())["short_gate_max_v"] == (pytest.approx(2.8), "XMP")


def test_a_mos_without_a_length_fails():
    with pytest.raises(voltages.VoltageError, match="no length"):
        walk(SMALL.replace(" l=0.45u", ""), small())


# the recorded design of commit 5c769a4

def test_short_inverters_fail_short_gate():
    _, elements = voltages.devices(OLD.read_text())
    found = voltages.combine([(label, voltages.walk(elements, RECORD[label])) for label in ("code 0", "code 31")])
    value, device = found["short_gate_max_v"]
    print(f"recorded tt, 3.6 V: short_gate_max_v {value:.3f} V at {device}")
    assert value == pytest.approx(3.6) and ".Xtrim.XMIN" in device
    assert value > ROWS["short_gate"]["max"]


def test_combine_of_nothing_fails():
    with pytest.raises(voltages.VoltageError):
        voltages.combine([])


# the committed design in ngspice

def test_npn_vce_is_v_a_printed_by_ngspice(tmp_path):
    header = tmp_path / "tt.lib"
    header.write_text(TYPICAL)
    ports, elements = voltages.devices(NETLIST.read_text())
    deck = voltages.deck(NETLIST, ports, ["VDD"], 16, 3.6, 27, [header])
    deck = deck.replace("print n0", "print n0\nlet va_v = v(xdut.a)\nprint va_v")
    printed = spice.run(deck, ["va_v"], tmp_path / "a")["va_v"]
    found = voltages.walk(elements, voltages.operating_point(NETLIST, tmp_path / "op", 16, 3.6, 27, [header]))
    print(f"tt, 3.6 V, 27 C, code 16: npn_vce_max_v {found['npn_vce_max_v'][0]:.6f} V at "
          f"{found['npn_vce_max_v'][1]}, V(A) {printed:.6f} V from ngspice")
    assert found["npn_vce_max_v"][0] == pytest.approx(printed, abs=1e-3)


def test_committed_design_has_no_short_gate(tmp_path):
    header = tmp_path / "tt.lib"
    header.write_text(TYPICAL)
    found = voltages.check(NETLIST, tmp_path, 3.6, 27, [header], sizing_path=SIZING)
    assert found["short_gate_max_v"] == (0.0, "none at code 0")


def test_bench_prints_its_figures_and_fails_without_its_netlist(tmp_path):
    header = tmp_path / "tt.lib"
    header.write_text(TYPICAL)
    env = dict(os.environ, SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VDD="3.6", SIGNOFF_TEMP="27")
    bench = [sys.executable, str(ROOT / "benches" / "devices.py")]
    result = subprocess.run(bench, cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in voltages.FIGURES:
        assert f"{name} = " in result.stdout and f"{name} set by " in result.stdout
    env["SIGNOFF_NETLIST"] = str(tmp_path / "missing.spice")
    result = subprocess.run(bench, cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0 and "devices: " in result.stderr
    del env["SIGNOFF_VDD"]
    result = subprocess.run(bench, cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 2 and "SIGNOFF_VDD is not set" in result.stderr


# saturation margins on small cases

SATURATED = """
.subckt keel_amp VDD VSS D G P
XMN1_1 D G mid VSS sg13_hv_nmos w=1u l=8u ng=1
XMN1_2 mid G VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XMP P G VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMQ Q G VDD VDD sg13_hv_pmos w=1u l=4u ng=1
.ends
.subckt keel_iref VDD VSS OUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
Xamp VDD VSS D G P keel_amp
.ends
"""
STACK = plan.Saturated("keel_amp", "MN1", ("MN1_1", "MN1_2"))
PMOS = plan.Saturated("keel_amp", "MP", ("MP",))


def margins(changes=None, saturation=None, planned=(STACK, PMOS), text=SATURATED):
    values = {"VDD": 3.3, "VSS": 0.0, "D": 0.5, "Xamp.mid": 0.05, "G": 0.8, "P": 2.8}
    values.update(changes or {})
    probed = {"Xamp.XMN1": 0.2, "Xamp.XMP": 0.25}
    probed.update(saturation or {})
    found = voltages.stacks(text, planned)
    return voltages.margins(found, values, probed)


def test_stack_reads_as_one_device_from_top_drain_to_bottom_source():
    found = margins()
    # V(D) - V(VSS) against the bottom device's 0.2 V; the 0.45 V of the top device alone plays no part
    assert found["Xamp.XMN1"] == pytest.approx((0.5, 0.2, 0.3))
    assert margins({"Xamp.mid": 0.4})["Xamp.XMN1"] == pytest.approx((0.5, 0.2, 0.3))
    # a PMOS is read source to drain: 3.3 - 2.8 V against 0.25 V
    assert found["Xamp.XMP"] == pytest.approx((0.5, 0.25, 0.25))


def test_stack_probes_its_bottom_device():
    found = voltages.stacks(SATURATED, [STACK, PMOS])
    assert [stack.probe for stack in found] == ["@n.xdut.xamp.xmn1_2.nsg13_hv_nmos[vdss]",
                                                "@n.xdut.xamp.xmp.nsg13_hv_pmos[vdss]"]
    assert [item.name for item in found[0].members] == ["X.Xamp.XMN1_1", "X.Xamp.XMN1_2"]


@pytest.mark.parametrize("drain, passes", [(0.2501, True), (0.2499, False)])
def test_margin_either_side_of_the_row(drain, passes):
    least = ROWS["saturation_margin"]["min"]
    value, label = voltages.least_margin(margins({"D": drain}))
    assert label == "Xamp.XMN1" and value == pytest.approx(drain - 0.2, abs=1e-9)
    assert (value >= least) == passes


@pytest.mark.parametrize("planned", [(STACK, PMOS), (PMOS, STACK)])
@pytest.mark.parametrize("stack_drain, pmos_drain, setter", [(0.40, 2.8, "Xamp.XMN1"), (0.60, 2.8, "Xamp.XMP")])
def test_least_margin_in_both_orders(planned, stack_drain, pmos_drain, setter):
    # margins 0.20 and 0.25 V, then 0.40 and 0.25 V
    value, label = voltages.least_margin(margins({"D": stack_drain, "P": pmos_drain}, planned=planned))
    assert label == setter
    assert value == pytest.approx(min(stack_drain - 0.2, 3.3 - pmos_drain - 0.25))


def test_least_over_codes_keeps_the_least():
    found = voltages.combine([("code 0", {"saturation_margin_v": (0.12, "Xamp.XMP")}),
                              ("code 31", {"saturation_margin_v": (0.08, "Xamp.XMN1")})])
    assert found["saturation_margin_v"] == (0.08, "Xamp.XMN1 at code 31")
    found = voltages.combine([("code 0", {"saturation_margin_v": (0.08, "Xamp.XMN1")}),
                              ("code 31", {"saturation_margin_v": (0.12, "Xamp.XMP")})])
    assert found["saturation_margin_v"] == (0.08, "Xamp.XMN1 at code 0")


@pytest.mark.parametrize("changes, saturation, message", [
    ({"D": None}, {}, "node D of X.Xamp.XMN1_1 has no voltage"),
    ({"D": float("nan")}, {}, "node D of X.Xamp.XMN1_1 has no voltage"),
    ({"P": "2.8"}, {}, "node P of X.Xamp.XMP has no voltage"),
    ({}, {"Xamp.XMN1": None}, "Xamp.XMN1 has no saturation voltage"),
    ({}, {"Xamp.XMP": float("inf")}, "Xamp.XMP has no saturation voltage"),
    ({}, {"Xamp.XMP": -0.25}, "Xamp.XMP has no saturation voltage"),
    ({}, {"Xamp.XMP": "0.25"}, "Xamp.XMP has no saturation voltage"),
])
def test_a_missing_or_garbled_operating_point_is_refused(changes, saturation, message):
    values = {name: value for name, value in changes.items() if value is not None}
    probed = {name: value for name, value in saturation.items() if value is not None}
    found = voltages.stacks(SATURATED, [STACK, PMOS])
    base = {"VDD": 3.3, "VSS": 0.0, "D": 0.5, "Xamp.mid": 0.05, "G": 0.8, "P": 2.8}
    base.update(values)
    for name, value in changes.items():
        if value is None:
            del base[name]
    saturated = {"Xamp.XMN1": 0.2, "Xamp.XMP": 0.25}
    saturated.update(probed)
    for name, value in saturation.items():
        if value is None:
            del saturated[name]
    with pytest.raises(voltages.VoltageError, match=message):
        voltages.margins(found, base, saturated)


@pytest.mark.parametrize("planned, text, message", [
    ([plan.Saturated("keel_amp", "MX", ("MX",))], SATURATED, "keel_amp has no device XMX"),
    ([plan.Saturated("keel_mirror", "MA", ("MA",))], SATURATED, "0 instances of keel_mirror"),
    ([plan.Saturated("keel_amp", "MN1", ("MN1_1", "MQ"))], SATURATED, "do not form a series stack"),
    ([STACK], SATURATED.replace("Xamp VDD", "Xamp2 VDD VSS D G P keel_amp\nXamp VDD"), "2 instances of keel_amp"),
    ([STACK], SATURATED.replace("XMN1_2 mid G VSS VSS sg13_hv_nmos", "XMN1_2 mid G VSS VSS rppd"),
     "not an hv MOS"),
    ([], SATURATED, "lists no device"),
])
def test_a_plan_the_netlist_does_not_hold_is_refused(planned, text, message):
    with pytest.raises(voltages.VoltageError, match=message):
        voltages.stacks(text, planned)


def test_a_missing_sizing_is_refused(tmp_path):
    with pytest.raises(voltages.VoltageError, match="does not exist"):
        voltages.planned_stacks(NETLIST.read_text(), tmp_path / "missing.json")


def test_committed_netlist_holds_every_planned_device():
    found = voltages.planned_stacks(NETLIST.read_text(), SIZING)
    labels = [stack.label for stack in found]
    assert "Xmirror.XMCF" in labels and "Xamp.XMN1" in labels and "Xbias.XMNCP" in labels
    assert len(labels) == len(set(labels))


# one device by hand at tt, 3.3 V and 27 C

def test_margin_of_the_a_copy_against_a_hand_calculation(tmp_path):
    header = tmp_path / "tt.lib"
    header.write_text(TYPICAL)
    device = "@n.xdut.xmirror.xma.nsg13_hv_pmos"
    probes = {name: f"{device}[{name}]" for name in ("vgs", "vth", "gm", "ids")}
    found = voltages.planned_stacks(NETLIST.read_text(), SIZING)
    probes.update({stack.label: stack.probe for stack in found})
    nodes, probed = voltages.probed_point(NETLIST, tmp_path / "op", 0, 3.3, 27, [header], probes)
    bench = voltages.margins(found, nodes, probed)["Xmirror.XMA"]

    # PSP gives a PMOS's voltages as magnitudes; Vsd from the node voltages of VDD and sa
    vsd = nodes["VDD"] - nodes["Xmirror.sa"]
    overdrive = probed["vgs"] - probed["vth"]
    square_law = 2 / (probed["gm"] / probed["ids"])
    print(f"tt, 3.3 V, 27 C, code 0, Xmirror.XMA: Vsd {vsd:.4f} V; Vsdsat {bench[1]:.4f} V (bench), "
          f"{overdrive:.4f} V (Vsg - |Vth|), {square_law:.4f} V (2 / gm/ID); margin {bench[2]:.4f} V (bench), "
          f"{vsd - overdrive:.4f} V and {vsd - square_law:.4f} V (hand)")
    assert bench[0] == pytest.approx(vsd, abs=1e-6)
    # PSP's vdss sits under the overdrive by its slope factor, well inside a factor of 2 either way
    assert 0.75 * overdrive < bench[1] <= overdrive
    assert bench[2] == pytest.approx(vsd - overdrive, abs=0.05)


@pytest.mark.parametrize("probe, message", [
    ("@n.xdut.xmirror.xmz.nsg13_hv_pmos[vdss]", "no such device"),
    ("@n.xdut.xmirror.xma.nsg13_hv_pmos[vdsz]", "no such parameter"),
])
def test_a_saturation_voltage_ngspice_cannot_give_fails_the_run(tmp_path, probe, message):
    header = tmp_path / "tt.lib"
    header.write_text(TYPICAL)
    with pytest.raises(spice.SpiceError, match=message):
        voltages.probed_point(NETLIST, tmp_path / "op", 0, 3.3, 27, [header], {"Xmirror.XMZ": probe})
