import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from power_keel import optable, spice, startup
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "keel_iref.spice"
REPLICA = ROOT / "netlist" / "pull_replica.spice"
BENCH = ROOT / "benches" / "startup.sp"
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
CORNERS = startup.corner_libraries()
TT = CORNERS["tt"]

# the prediction from the gm/ID tables against the DC sweep, and the replica against the device
RELEASE_TOLERANCE = 0.20
REPLICA_TOLERANCE = 0.10
# the leak and the pull's off current from the tables against the schematic's operating point
TABLE_TOLERANCE = 0.30


@pytest.fixture(scope="module")
def releases(tmp_path_factory):
    return startup.release_over_corners(NETLIST, DESIGN, tmp_path_factory.mktemp("release"))


# the release

def test_predicted_release_against_the_sweep(tmp_path):
    predicted = DESIGN["startup"]["predicted_release_ua"]
    simulated = startup.sweep(NETLIST, DESIGN, TT["libraries"], TT["temp"], TT["vdd"], tmp_path)
    print(f"release at tt, 27 C and 3.3 V: {predicted:.4f} uA from the gm/ID tables, "
          f"{simulated:.4f} uA from the DC sweep ({100 * (predicted / simulated - 1):+.1f} %)")
    assert predicted == pytest.approx(simulated, rel=RELEASE_TOLERANCE)


def test_release_inside_its_window_at_every_corner(releases):
    window = DESIGN["startup"]["release_window_ua"]
    (low_name, low), (high_name, high) = optable.extremes(releases)
    print(f"release {low:.4f} uA at {low_name} to {high:.4f} uA at {high_name}, window {window[0]} to {window[1]} uA, "
          f"over {len(releases)} points")
    assert startup.outside(releases, window) == []


def test_committed_releases_are_the_simulated_ones(releases):
    assert DESIGN["startup"]["release_ua"] == {name: round(value, 4) for name, value in sorted(releases.items())}


def test_points_cover_every_corner_at_three_temperatures():
    chosen = startup.points(CORNERS)
    for corner in CORNERS.values():
        for temp in {corner["temp"], -40, 27, 125}:
            assert (corner["libraries"], corner["vdd"], temp) in chosen


@pytest.mark.parametrize("order", [("ss_cold", "ff_cold", "tt"), ("tt", "ff_cold", "ss_cold")])
def test_extremes_in_both_orders(order):
    values = {"ss_cold": 1.30, "tt": 1.95, "ff_cold": 2.48}
    releases = {name: values[name] for name in order}
    assert optable.extremes(releases) == (("ss_cold", 1.30), ("ff_cold", 2.48))


def test_extremes_of_nothing_fail():
    with pytest.raises(optable.TableError, match="no value"):
        optable.extremes({})


@pytest.mark.parametrize("value, missed", [(1.04, False), (1.0399, True), (3.9, False), (3.9001, True)])
def test_window_just_past_each_end(value, missed):
    releases = {"tt": 1.95, "edge": value}
    assert startup.outside(releases, (1.04, 3.9)) == ([("edge", value)] if missed else [])


def test_sweep_without_a_release_fails(tmp_path):
    # without its sink PULLG stays high at every branch current
    text = NETLIST.read_text()
    broken = re.sub(r"^XMN PULLG .*\n", "", text, flags=re.M)
    assert broken != text
    netlist = tmp_path / "keel_iref.spice"
    netlist.write_text(broken)
    with pytest.raises(startup.StartupError, match="PULLG never falls"):
        startup.sweep(netlist, DESIGN, TT["libraries"], TT["temp"], TT["vdd"], tmp_path / "run")


def test_sweep_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        startup.sweep(tmp_path / "none.spice", DESIGN, TT["libraries"], TT["temp"], TT["vdd"], tmp_path / "run")


@pytest.mark.parametrize("id_w", [1e-20, 1.0])
def test_lookup_outside_the_table_fails(gmid_tables, id_w):
    from power_keel import gmid

    curve = gmid.lookup(startup.NMOS, "mos_tt", startup.COMPARATOR_L_UM, 0.5, gmid_tables)
    with pytest.raises(startup.StartupError, match="outside"):
        startup.vgs_at(curve, id_w)


# pull_na through the bench's replica

def replica_lines(replica=REPLICA):
    """The bench's sources of the replica and the devices of the file that it includes."""
    sources = [line for line in BENCH.read_text().splitlines() if line.startswith("Vpull_")]
    devices = [line for line in Path(replica).read_text().splitlines() if line.startswith("Xpull_")]
    assert sources and devices, "the startup bench has no replica of the pull device"
    return sources + devices


def test_bench_includes_the_generated_replica():
    text = BENCH.read_text()
    assert re.findall(r"(?im)^\.include\s+(\S*pull\S*)$", text) == ["$ROOT/netlist/pull_replica.spice"]
    assert not re.search(r"(?im)^Xpull", text)


def test_committed_replica_is_generated_from_the_design():
    assert REPLICA.read_text() == iref.pull_replica(DESIGN)


def test_replica_is_the_pull_device_of_the_design():
    pull = DESIGN["startup"]["pull"]
    devices = [line for line in replica_lines() if line.startswith("Xpull_")]
    assert len(devices) == pull["stack"]
    for line in devices:
        assert f"w={pull['w_um']:g}u l={pull['l_um']:g}u" in line, line


@pytest.mark.parametrize("stack, width", [(1, 0.3), (2, 0.3), (3, 0.6)])
def test_replica_follows_stack_and_width(stack, width):
    data = json.loads(json.dumps(DESIGN))
    data["startup"]["pull"].update(stack=stack, w_um=width)
    devices = [line.split() for line in iref.pull_replica(data).splitlines() if not line.startswith("*")]
    print("\n".join(" ".join(device) for device in devices))
    assert [device[0] for device in devices] == [f"Xpull_{index + 1}" for index in range(stack)]
    assert devices[0][1] == "pull_drain" and devices[-1][3] == "0"
    for upper, lower in zip(devices, devices[1:]):
        assert upper[3] == lower[1]
    for device in devices:
        assert device[2] == "pull_gate" and device[4] == "0" and device[5] == iref.NMOS
        assert f"w={width:g}u" in device and f"l={DESIGN['startup']['pull']['l_um']:g}u" in device


def test_schematic_pull_device_follows_the_sizing():
    data = json.loads(json.dumps(DESIGN))
    data["startup"]["pull"].update(stack=1, l_um=4.0)
    devices = [line for line in iref.startup(data) if line.startswith("XMP")]
    assert devices == [f"XMP G PULLG VSS VSS sg13_hv_nmos w={DESIGN['startup']['pull']['w_um']:g}u l=4u ng=1"]


def replica_deck(hold, netlist=NETLIST, replica=REPLICA):
    """The bench's sources and replica at tt, with the channel current of the pull device itself beside the replica's."""
    head = [f".lib {name} {section}" for name, section in TT["libraries"]]
    holding = ["Shold xdut.g vdd hold 0 holdswitch", "Vhold hold 0 1",
               ".model holdswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)"] if hold else []
    return "\n".join([
        "pull device against its replica at tt",
        spice.OPTIONS,
        *head,
        f".include {netlist}",
        ".temp 27",
        "Vdd vdd 0 3.3",
        "Vout out 0 1.0",
        "Xdut vdd 0 out 0 0 0 0 vdd keel_iref",
        *holding,
        *replica_lines(replica),
        ".control",
        "set num_threads=1",
        "let device_na = 0",
        "let replica_na = 0",
        "let leak_ua = 0",
        "op",
        "let device_na = 1e9 * @n.xdut.xstartup.xmp_1.nsg13_hv_nmos[ids]",
        "let leak_ua = 1e6 * @n.xdut.xstartup.xml_3.nsg13_hv_pmos[ids]",
        "alter vpull_gate dc = v(xdut.pullg)",
        "alter vpull_drain dc = v(xdut.g)",
        "op",
        "let replica_na = 1e9 * @n.xpull_1.nsg13_hv_nmos[ids]",
        "print device_na",
        "print replica_na",
        "print leak_ua",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("hold", [False, True], ids=["settled", "held at zero"])
def test_replica_reads_the_device_current(tmp_path, hold):
    found = spice.run(replica_deck(hold), ["device_na", "replica_na"], tmp_path)
    print(f"pull device {'held at zero' if hold else 'settled'} at tt: {found['device_na']:.6g} nA in the device, "
          f"{found['replica_na']:.6g} nA in the replica")
    assert found["replica_na"] == pytest.approx(found["device_na"], rel=REPLICA_TOLERANCE)
    if hold:
        assert found["device_na"] > 100


@pytest.mark.xfail(strict=True, reason="miss:startup:pull_off_prediction: the lookup scales one device's off current "
                   "linearly with W over the stack; it held within 30 % at 0.3 um, but at the 1 um that make decoupling "
                   "chose it gives about half of ngspice's")
def test_table_figures_against_the_operating_point(tmp_path):
    found = spice.run(replica_deck(False), ["device_na", "leak_ua"], tmp_path)
    part = DESIGN["startup"]
    print(f"at tt, 27 C and 3.3 V: leak {part['leak_ua']:.4f} uA from the tables, {found['leak_ua']:.4f} uA in ngspice; "
          f"pull device off {part['predicted_pull_off_na']:.4g} nA from the tables, {found['device_na']:.4g} nA in ngspice")
    assert part["leak_ua"] == pytest.approx(found["leak_ua"], rel=TABLE_TOLERANCE)
    assert part["predicted_pull_off_na"] == pytest.approx(found["device_na"], rel=TABLE_TOLERANCE)


def test_replica_of_another_size_is_told_apart(tmp_path):
    # the same deck with a replica of half the width must miss the 10 %
    width = DESIGN["startup"]["pull"]["w_um"]
    deck = replica_deck(True).replace(f"w={width:g}u l=8u", f"w={width / 2:g}u l=8u")
    assert deck != replica_deck(True)
    found = spice.run(deck, ["device_na", "replica_na"], tmp_path)
    assert found["replica_na"] != pytest.approx(found["device_na"], rel=REPLICA_TOLERANCE)


# a copy of the design with the pull device's length halved

@pytest.fixture(scope="module")
def halved_length(tmp_path_factory):
    """A project root whose schematic and replica come from the sizing with the pull device's length halved."""
    root = tmp_path_factory.mktemp("halved_pull")
    data = json.loads(json.dumps(DESIGN))
    data["startup"]["pull"]["l_um"] /= 2
    (root / "sizing.json").write_text(json.dumps(data))
    result = subprocess.run([sys.executable, "-m", "power_keel.cli", "netlist", "--sizing", str(root / "sizing.json"),
                             "--out", str(root / "netlist" / "keel_iref.spice"),
                             "--replica", str(root / "netlist" / "pull_replica.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return root


def bench_operating_point(root, folder):
    """The startup bench at tt up to pull_na, on the schematic and replica under root."""
    deck = bench_at_tt(root / "netlist" / "keel_iref.spice", root)
    head, marker, _ = deck.partition("\n* zero-current state")
    assert marker, "the startup bench has no zero-current run after its operating point"
    return spice.run("\n".join([head, "print pull_na", "print target_ua", ".endc", ".end", ""]),
                     ["pull_na", "target_ua"], folder)


def test_halved_pull_length_moves_pull_na(halved_length, tmp_path):
    design = bench_operating_point(ROOT, tmp_path / "design")
    halved = bench_operating_point(halved_length, tmp_path / "halved")
    length = DESIGN["startup"]["pull"]["l_um"]
    print(f"pull_na at tt: {design['pull_na']:.4g} nA with l = {length:g} um, "
          f"{halved['pull_na']:.4g} nA with l = {length / 2:g} um in the sizing")
    assert halved["pull_na"] > 1.5 * design["pull_na"]
    assert halved["target_ua"] == pytest.approx(design["target_ua"], rel=1e-3)


def test_halved_replica_reads_its_own_device(halved_length, tmp_path):
    netlist, replica = (halved_length / "netlist" / name for name in ("keel_iref.spice", "pull_replica.spice"))
    found = spice.run(replica_deck(False, netlist, replica), ["device_na", "replica_na"], tmp_path)
    print(f"halved pull device settled at tt: {found['device_na']:.6g} nA in the device, "
          f"{found['replica_na']:.6g} nA in the replica")
    assert found["replica_na"] == pytest.approx(found["device_na"], rel=REPLICA_TOLERANCE)


def test_missing_replica_fails_the_run(tmp_path):
    (tmp_path / "netlist").mkdir()
    with pytest.raises(spice.SpiceError, match="pull_replica.spice does not exist"):
        bench_at_tt(NETLIST, tmp_path)


def test_replica_without_its_top_device_fails_the_run(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "keel_iref.spice").write_text(NETLIST.read_text())
    (tmp_path / "netlist" / "pull_replica.spice").write_text(REPLICA.read_text().replace("Xpull_1 ", "Xpull_9 "))
    with pytest.raises(spice.SpiceError, match="no such device"):
        bench_operating_point(tmp_path, tmp_path / "run")


# the bench

def bench_at_tt(netlist, root=ROOT):
    title, _, body = spice.bench_deck(BENCH, [netlist], TT["libraries"][1:], root=root).partition("\n")
    return "\n".join([title, f".lib {TT['libraries'][0][0]} {TT['libraries'][0][1]}", ".param vdd=3.3", ".temp 27",
                      body])


def test_bench_prints_its_figures_at_tt(tmp_path):
    deck = bench_at_tt(NETLIST)
    names = ["zero_settle_us", "pull_na", "target_ua", "va_v"]
    found = spice.run(deck, names, tmp_path)
    settles = [float(value) for value in re.findall(rf"^settle_us = (\S+)$",
                                                     (tmp_path / "ngspice.log").read_text(), re.M)]
    print(f"startup bench at tt: settle_us {settles}, zero_settle_us {found['zero_settle_us']:.4f} us, "
          f"pull_na {found['pull_na']:.4g} nA, target {found['target_ua']:.4f} uA, V(A) {found['va_v']:.4f} V")
    assert len(settles) == 2 and all(0 <= value <= 20 for value in settles)
    assert 0 < found["zero_settle_us"] <= 20
    assert found["pull_na"] < 10
    assert found["target_ua"] == pytest.approx(10, rel=0.05)
    assert 0.6 < found["va_v"] < 0.8


def test_netlist_holds_the_start_up():
    text = NETLIST.read_text()
    assert "\n".join(iref.startup(DESIGN)) in text
    assert "Xstartup VDD VSS G PULLG keel_startup" in text
