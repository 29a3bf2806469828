import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import interpolate, optimize, special

from power_keel import spice, stab
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "keel_iref.spice"
TYPICAL = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ"),
           ("cornerCAP.lib", "cap_typ"))


# break of the gate line

AMP = """\
.subckt tiny_amp VDD VSS OUT INP INN
XMT tail OUT VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMP1 f1 INP tail tail sg13_hv_pmos w=1u l=2u ng=1
XMP2 f2 INN tail tail sg13_hv_pmos w=1u l=2u ng=1
XMN2 OUT VCN f2 VSS sg13_hv_nmos w=1u l=1u ng=1
XMP3 OUT VCP l2 VDD sg13_hv_pmos w=1u l=1u ng=1
.ends tiny_amp
"""

MIRROR = """\
.subckt tiny_mirror VDD G A B
XMA A G VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMB B G VDD VDD sg13_hv_pmos w=1u l=4u ng=1
.ends
"""

TOP_LINES = [
    "Xamp VDD VSS G B A tiny_amp",
    "Xmirror VDD G A B tiny_mirror",
    "XCG G VDD cap_cmim w=10u l=10u",
    "XRA A VSS VSS rppd w=0.5u l=14u b=0",
]

FLAT_LINES = [
    "X0 net_3 G VDD VDD sg13_hv_pmos w=1u l=4u",
    "X1 G__1 net_7 net_8 VSS sg13_hv_nmos w=1u l=1u",
    "X2 net_9 G__2 VDD VDD sg13_hv_pmos w=1u l=4u",
    "X3 G__1 net_5 net_6 VDD sg13_hv_pmos",
    "+ w=1u l=1u",
    "R0 G G__1 12.5",
    "R1 G G__2 8.1",
    "C0 G VDD 2.1e-15",
    "C1 G__1 VSS 0.4e-15",
]


def hierarchical(lines):
    return "\n".join(["* tiny hierarchical keel_iref", AMP, MIRROR, ".subckt keel_iref VDD VSS OUT",
                      *lines, ".ends keel_iref", ""])


def flat(lines):
    return "\n".join(["* tiny keel_iref, extracted", ".subckt keel_iref VDD VSS OUT", *lines, ".ends", ""])


def nodes_of(cut):
    return {item.split()[0]: item.split()[1:5] for item in cut.netlist.splitlines()[1:-1]}


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_break_of_a_hierarchical_netlist(order):
    lines = TOP_LINES if order == "as written" else TOP_LINES[::-1]
    cut = stab.break_line(hierarchical(lines))
    print(f"drivers {cut.drivers}, loads {cut.loads}")

    assert sorted(cut.drivers) == ["X.Xamp.XMN2", "X.Xamp.XMP3"]
    assert sorted(cut.loads) == ["X.Xamp.XMT", "X.Xmirror.XMA", "X.Xmirror.XMB", "XCG"]
    assert (cut.drive, cut.load) == ("stab_drive", "G")
    assert cut.ports == ["VDD", "VSS", "OUT", "stab_drive", "G"]
    assert cut.netlist.splitlines()[0] == ".subckt keel_iref VDD VSS OUT stab_drive G"

    nodes = nodes_of(cut)
    assert nodes["X.Xamp.XMN2"] == ["stab_drive", "Xamp.VCN", "Xamp.f2", "VSS"]
    assert nodes["X.Xamp.XMP3"][0] == "stab_drive"
    assert nodes["X.Xamp.XMT"][:2] == ["Xamp.tail", "G"]
    assert nodes["X.Xmirror.XMA"] == ["A", "G", "VDD", "VDD"]
    assert nodes["XCG"][:2] == ["G", "VDD"]
    assert nodes["X.Xamp.XMP1"] == ["Xamp.f1", "B", "Xamp.tail", "Xamp.tail"]


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_break_of_a_flat_extracted_netlist(order):
    # the continuation is joined first, so that the reversed order keeps it with its device
    lines = FLAT_LINES[:3] + [" ".join(FLAT_LINES[3:5]).replace("+ ", "")] + FLAT_LINES[5:]
    cut = stab.break_line(flat(lines if order == "as written" else lines[::-1]))
    print(f"drivers {cut.drivers}, loads {cut.loads}, probe to {cut.load}")

    assert sorted(cut.drivers) == ["X1", "X3"]
    assert sorted(cut.loads) == ["C0", "C1", "R0", "R1", "X0", "X2"]
    assert cut.load == "G__1"
    nodes = nodes_of(cut)
    assert nodes["X1"][0] == "stab_drive" and nodes["X3"][0] == "stab_drive"
    assert nodes["X0"][1] == "G" and nodes["X2"][1] == "G__2"
    assert nodes["R0"][:2] == ["G", "G__1"]


def test_continuation_lines_are_joined():
    cut = stab.break_line(flat(FLAT_LINES))
    assert "X3 stab_drive net_5 net_6 VDD sg13_hv_pmos w=1u l=1u" in cut.netlist.splitlines()


def test_source_on_the_line_is_a_driver_and_a_diode_also_a_load():
    cut = stab.break_line(flat(["X0 VDD net_1 G VSS sg13_hv_nmos w=1u l=1u",
                                "X1 G G VDD VDD sg13_hv_pmos w=1u l=4u"]))
    nodes = nodes_of(cut)
    assert sorted(cut.drivers) == ["X0", "X1"]
    assert cut.loads == ["X1"]
    assert nodes["X0"] == ["VDD", "net_1", "stab_drive", "VSS"]
    assert nodes["X1"] == ["stab_drive", "G", "VDD", "VDD"]


def test_generated_netlist_breaks_at_the_amplifier_output():
    cut = stab.break_line(NETLIST.read_text())
    # the start-up's pull device also has its drain on G
    assert sorted(cut.drivers) == ["X.Xamp.XMLC2", "X.Xamp.XMNC2", "X.Xstartup.XMP_1"]
    loads = set(cut.loads)
    assert {"X.Xamp.XMT", "X.Xbias.XMBN", "X.Xbias.XMBC", "X.Xmirror.XMA", "X.Xmirror.XMB",
            "X.Xmirror.XMF", "X.Xstartup.XMS"} <= loads
    # the gate-line capacitor, where the sizing keeps one
    assert ("XCG" in loads) == ("\nXCG " in NETLIST.read_text())
    assert all(not name.startswith("X.Xamp.") or name == "X.Xamp.XMT" for name in loads)


@pytest.mark.parametrize("case, text, message", [
    ("no G", flat(["X0 net_3 H VDD VDD sg13_hv_pmos w=1u l=4u"]), "keel_iref holds no net G"),
    ("no driver on G", flat(["X0 net_3 G VDD VDD sg13_hv_pmos w=1u l=4u", "C0 G VDD 1e-15"]),
     "no transistor drives G"),
    ("no load on G", flat(["X0 G net_3 VDD VDD sg13_hv_pmos w=1u l=4u"]), "G in keel_iref carries only its drivers"),
    ("no keel_iref", flat([]).replace("keel_iref", "keel_core"), "the netlist holds no subcircuit keel_iref"),
    ("an unreadable line", flat(["K1 L1 L2 0.9"]), "cannot read the element line 'K1 L1 L2 0.9'"),
])
def test_break_fails_clearly(case, text, message):
    with pytest.raises(stab.LoopError, match=message):
        stab.break_line(text)


# loop gain from the probe runs

def test_tian_gives_the_loop_gain_of_a_loop_loaded_on_both_sides():
    # transconductance a, driver admittance yo and load admittance yl, neither side ideal
    frequency = np.logspace(0, 9, 50)
    a, yo, yl = 1e-3, 1e-5 + 2j * np.pi * frequency * 1e-13, 1e-6 + 2j * np.pi * frequency * 2e-12
    v_load = -1 / (1 + (a + yl) / yo)
    v_drive = v_load + 1
    i_probe = -(a + yo) / (a + yo + yl)
    found = stab.tian(v_drive, v_load, i_probe)
    assert np.allclose(found, a / (yo + yl), rtol=1e-9)


def two_pole(frequency, gain_db, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return 10 ** (gain_db / 20) / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain_db, first, second):
    unity = optimize.brentq(lambda f: abs(two_pole(f, gain_db, first, second)) - 1, first, 1e12)
    return 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def second_pole_for(margin_deg, gain_db=80.0, first=10.0):
    """The second pole that gives a two-pole loop gain the wanted phase margin."""
    return optimize.brentq(lambda second: exact_margin(gain_db, first, second) - margin_deg, 1e3, 1e9)


@pytest.mark.parametrize("wanted", [45.2, 44.8])
def test_margin_just_past_45_degrees(wanted):
    frequency = np.logspace(-1, 10, 221)
    found = stab.margin(frequency, two_pole(frequency, 80.0, 10.0, second_pole_for(wanted)))
    print(f"wanted {wanted} deg, found {found['phase_margin_deg']:.3f} deg at {found['unity_gain_hz']:.4g} Hz")
    assert found["phase_margin_deg"] == pytest.approx(wanted, abs=0.1)
    assert (found["phase_margin_deg"] >= 45.0) == (wanted > 45.0)
    assert found["loop_gain_db"] == pytest.approx(80.0, abs=0.01)


def test_margin_of_a_loop_gain_that_never_crosses_unity():
    frequency = np.logspace(-1, 4, 101)
    with pytest.raises(stab.LoopError, match="never falls to unity up to 10000 Hz"):
        stab.margin(frequency, two_pole(frequency, 80.0, 10.0, 1e9))


def test_margin_of_a_loop_that_is_not_in_its_state():
    frequency = np.logspace(-1, 10, 221)
    with pytest.raises(stab.LoopError, match="DC loop gain is 12.0 dB"):
        stab.margin(frequency, two_pole(frequency, 12.0, 1e3, 1e9))


def test_margin_with_the_crossing_at_the_first_point():
    frequency = np.array([1.0, 10.0, 100.0])
    loop_gain = np.array([100.0, 0.1 * np.exp(-1j * np.radians(90)), 0.01 * np.exp(-1j * np.radians(100))])
    found = stab.margin(frequency, loop_gain)
    assert found["unity_gain_hz"] == pytest.approx(10 ** (40 / 60))
    assert found["phase_margin_deg"] == pytest.approx(180 - 90 * 40 / 60)


def test_margin_with_the_crossing_at_the_last_point():
    frequency = np.array([1.0, 10.0, 100.0])
    loop_gain = np.array([100.0, 10 * np.exp(-1j * np.radians(90)), np.exp(-1j * np.radians(130))])
    found = stab.margin(frequency, loop_gain)
    assert found["unity_gain_hz"] == pytest.approx(100.0)
    assert found["phase_margin_deg"] == pytest.approx(50.0)


def test_margin_takes_the_worst_of_several_crossings():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0, 10000.0])
    loop_gain = np.array([100, 0.1j * -1, 10 * np.exp(-1j * np.radians(150)), np.exp(-1j * np.radians(160)),
                          0.1 * np.exp(-1j * np.radians(170))])
    found = stab.margin(frequency, loop_gain)
    assert found["phase_margin_deg"] < 45


# ngspice output

COLUMNS = " frequency       vd              vd              vl              vl              ip              ip"
ROW = " 1.0e-01  9.99e-01 -1.1e-09 -5.8e-05 -1.1e-09 -1.0e+00  1.2e-06"


@pytest.mark.parametrize("case, text, message", [
    ("empty", "", "does not start with the columns"),
    ("other columns", COLUMNS.replace("ip", "iq") + "\n" + ROW + "\n" + ROW, "does not start with the columns"),
    ("a short line", "\n".join([COLUMNS, ROW, ROW.rsplit(" ", 1)[0]]), "line 3 of .* cannot be read"),
    ("a word in a line", "\n".join([COLUMNS, ROW, ROW.replace("9.99e-01", "nan(ind)")]), "line 3 .* cannot be read"),
    ("header only", COLUMNS, "holds 0 frequencies"),
])
def test_garbled_probe_output_fails(case, text, message, tmp_path):
    path = tmp_path / stab.RESULT
    path.write_text(text)
    with pytest.raises(stab.LoopError, match=message):
        stab.read_loop(path)


def test_missing_probe_output_fails(tmp_path):
    with pytest.raises(stab.LoopError, match="ngspice wrote no loop.txt"):
        stab.read_loop(tmp_path / stab.RESULT)


def test_failed_simulation_fails(tmp_path):
    netlist = tmp_path / "keel_iref.spice"
    netlist.write_text(NETLIST.read_text().replace("npn13G2", "npn13G9"))
    with pytest.raises(spice.SpiceError):
        stab.phase_margin(netlist, tmp_path / "run", 3.3, 27, libraries=TYPICAL)


# the command bench

def bench(folder, **changes):
    header = folder / "header.spice"
    header.write_text("".join(f".lib {name} {section}\n" for name, section in TYPICAL))
    env = dict(os.environ, SIGNOFF_NETLIST=str(NETLIST), SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD="3.3", SIGNOFF_TEMP="27")
    env.update(changes)
    env = {name: value for name, value in env.items() if value is not None}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "stab.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_bench_prints_its_figures(tmp_path):
    result = bench(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["phase_margin_deg", "loop_gain_db", "unity_gain_hz", "va_v"]


@pytest.mark.parametrize("case, changes, message", [
    ("no netlist", {"SIGNOFF_NETLIST": None}, "SIGNOFF_NETLIST is not set"),
    ("a netlist without keel_iref", {"SIGNOFF_NETLIST": str(ROOT / "netlist" / "keel_core.spice")},
     "the netlist holds no subcircuit keel_iref"),
])
def test_bench_fails_without_a_figure(case, changes, message, tmp_path):
    result = bench(tmp_path, **changes)
    assert result.returncode != 0
    assert message in result.stderr
    assert "phase_margin_deg" not in result.stdout


# the step response as a second simulation

STEP_A = 10e-9
STEP_AT = 2e-6
STOP = 12e-6


def damping(overshoot):
    return -math.log(overshoot) / math.hypot(math.pi, math.log(overshoot))


def margin_of_damping(zeta):
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def test_second_order_relation():
    assert damping(0.0432) == pytest.approx(0.707, abs=0.001)
    assert margin_of_damping(0.707) == pytest.approx(65.5, abs=0.1)
    assert margin_of_damping(1.0) == pytest.approx(76.35, abs=0.01)


def bare_copy(folder):
    """A copy of the netlist without the gate-line capacitor, whose 6 pF damp the step into G to no overshoot."""
    text, count = re.subn(r"^XCG G VDD .*\n", "", NETLIST.read_text(), flags=re.MULTILINE)
    assert count == 1, "keel_iref holds no XCG line"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / NETLIST.name
    path.write_text(text)
    return path


def step_deck(vdd=3.3, temp=27, code=16, netlist=NETLIST):
    """The closed loop with G brought out as a port, and a current step into G read on V(G)."""
    ports, elements = stab.flatten(Path(netlist).read_text())
    levels = iref.trim_levels(code, vdd)
    return "\n".join([
        f"keel_iref closed loop, {STEP_A} A step into G",
        *(f".lib {name} {section}" for name, section in TYPICAL),
        f".temp {temp}",
        f".subckt keel_iref {' '.join(ports)} G",
        *(item.line() for item in elements),
        ".ends keel_iref",
        f"Vdd vdd 0 {vdd}",
        "Vout out 0 1.0",
        *(f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(levels)),
        "Xdut vdd 0 out trim0 trim1 trim2 trim3 trim4 g keel_iref",
        f"Istep 0 g pulse(0 {STEP_A} {STEP_AT} 1n 1n 1 2)",
        f".nodeset v(g)={vdd - 0.9:.3f} v(xdut.a)=0.68 v(xdut.b)=0.68",
        ".control",
        "set num_threads=1",
        f"tran 2n {STOP} 0 2n",
        "set wr_singlescale",
        "wrdata step.txt v(g)",
        "let points = length(time)",
        "print points",
        ".endc",
        ".end",
        "",
    ])


def step_overshoot(folder, netlist=NETLIST):
    spice.run(step_deck(netlist=netlist), ["points"], folder)
    time, gate = np.loadtxt(folder / "step.txt", unpack=True)
    before = gate[time < STEP_AT][-1]
    final = gate[-1]
    relative = (gate - before) / (final - before)
    late = relative[time > STOP - 2e-6]
    assert np.ptp(late) < 1e-3, "V(G) has not settled by the end of the window"
    return final - before, float(relative[time > STEP_AT].max() - 1)


def assert_step_reads_as(loop, overshoot):
    """The overshoot read as a phase margin through the second-order relation, within 5 deg of the probe."""
    zeta = damping(overshoot)
    from_step = margin_of_damping(zeta)
    print(f"damping {zeta:.4f}, phase margin from the step {from_step:.2f} deg")
    assert abs(from_step - loop["phase_margin_deg"]) <= 5.0


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:stab:step_response_at_design: without the gate-line capacitor the probe gives 82.3 "
                   "deg at tt, the 1.802 % overshoot of the step reads as 69.3 deg, because this loop is not "
                   "second order")
def test_phase_margin_agrees_with_the_step_response(tmp_path):
    bare = bare_copy(tmp_path / "netlist")
    loop = stab.phase_margin(bare, tmp_path / "loop", 3.3, 27, libraries=TYPICAL)
    step, overshoot = step_overshoot(tmp_path / "step", bare)
    print(f"Tian probe at tt, 3.3 V, 27 C: phase margin {loop['phase_margin_deg']:.2f} deg, "
          f"DC loop gain {loop['loop_gain_db']:.2f} dB, unity gain at {loop['unity_gain_hz']:.4g} Hz, "
          f"V(A) {loop['va_v']:.4f} V")
    print(f"{STEP_A * 1e9:g} nA step into G: V(G) moves {step * 1e6:.2f} uV, overshoot {100 * overshoot:.3f} %")
    if overshoot <= 0:
        pytest.fail("the step response of V(G) has no overshoot, so the second-order relation gives no "
                    "phase margin to compare")
    assert_step_reads_as(loop, overshoot)


# the same comparison on a slower loop

CORE_CAP = "cap_cmim w=20u l=20u"


def slowed_copy(folder):
    """A copy of the netlist with an equal cap_cmim from A and from B to VSS."""
    # The gate line alone keeps the margin near 82 deg at tt, far from where the relation holds. We
    # slow the second pole at the core nodes instead, with the same cap on A and B so that the two
    # amplifier inputs stay matched.
    text, count = re.subn(r"^(Xstartup VDD VSS G PULLG keel_startup)$",
                          rf"\1\nXCA A VSS {CORE_CAP}\nXCB B VSS {CORE_CAP}", bare_copy(folder / "bare").read_text(),
                          flags=re.MULTILINE)
    assert count == 1, "keel_iref holds no Xstartup line"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / NETLIST.name
    path.write_text(text)
    return path


def test_phase_margin_agrees_with_the_step_response_of_a_slower_loop(tmp_path):
    copy = slowed_copy(tmp_path / "netlist")
    loop = stab.phase_margin(copy, tmp_path / "loop", 3.3, 27, libraries=TYPICAL)
    step, overshoot = step_overshoot(tmp_path / "step", copy)
    print(f"with {CORE_CAP} on A and B: phase margin {loop['phase_margin_deg']:.2f} deg by the probe, "
          f"unity gain at {loop['unity_gain_hz']:.4g} Hz")
    print(f"{STEP_A * 1e9:g} nA step into G: V(G) moves {step * 1e6:.2f} uV, overshoot {100 * overshoot:.3f} %")
    assert 45.0 <= loop["phase_margin_deg"] <= 65.0, "the copy is not in the range where the loop acts second order"
    assert overshoot > 0, "the step response of V(G) has no overshoot"
    assert_step_reads_as(loop, overshoot)


# the step predicted from the probe

CLOSED = "closed.txt"


def closed_loop_impedance(folder, netlist=NETLIST):
    """Frequency and V(load) of the probe's current run, the impedance at G of the closed loop."""
    deck = stab.deck(stab.break_line(Path(netlist).read_text()), 3.3, 27, TYPICAL)
    written = f"wrdata {stab.RESULT} vd vl ip"
    assert written in deck, "the probe deck no longer writes its vectors as expected"
    deck = deck.replace(written, f"{written}\nlet zg = ac2.v(load)\nwrdata {CLOSED} zg")
    spice.run(deck, stab.FIGURES, folder)
    with open(folder / CLOSED) as table:
        assert table.readline().split() == ["frequency", "zg", "zg"]
    frequency, real, imaginary = np.loadtxt(folder / CLOSED, skiprows=1, unpack=True)
    return frequency, real + 1j * imaginary


def step_response(frequency, impedance, times):
    """Response to a unit current step, (2/pi) times the integral of Re Z(w) sin(wt)/w dw."""
    # 20 points a decade are far too coarse for sin(wt) at microseconds, so Re Z is resampled at
    # 200 points a decade and taken as linear in w between them, which integrates exactly
    log_f = np.log(frequency)
    fine = np.exp(np.linspace(log_f[0], log_f[-1], 200 * round((log_f[-1] - log_f[0]) / math.log(10)) + 1))
    real = interpolate.CubicSpline(log_f, impedance.real)(np.log(fine))
    omega = 2 * np.pi * fine
    slope = np.diff(real) / np.diff(omega)
    offset = real[:-1] - slope * omega[:-1]

    response = []
    for t in times:
        sine_integral = special.sici(omega * t)[0]
        total = real[0] * sine_integral[0] + np.sum(offset * np.diff(sine_integral)
                                                    - slope * np.diff(np.cos(omega * t)) / t)
        response.append(2 / np.pi * total)
    return np.array(response)


def test_probe_predicts_the_overshoot_without_the_capacitor(tmp_path):
    bare = bare_copy(tmp_path / "netlist")
    frequency, impedance = closed_loop_impedance(tmp_path / "loop", bare)
    times = np.arange(1, round((STOP - STEP_AT) / 2e-9) + 1) * 2e-9
    predicted = step_response(frequency, impedance, times) * STEP_A
    predicted_overshoot = predicted.max() / predicted[-1] - 1
    step, overshoot = step_overshoot(tmp_path / "step", bare)
    print(f"from the probe's current run: V(G) moves {predicted[-1] * 1e6:.2f} uV, "
          f"overshoot {100 * predicted_overshoot:.3f} %")
    print(f"{STEP_A * 1e9:g} nA step into G: V(G) moves {step * 1e6:.2f} uV, overshoot {100 * overshoot:.3f} %")
    assert overshoot > 0, "the step response of V(G) has no overshoot"
    assert abs(predicted_overshoot - overshoot) <= 0.25 * overshoot
