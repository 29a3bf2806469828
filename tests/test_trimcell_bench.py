import json
import math
import re
from pathlib import Path

import pytest

from power_keel import mirror, optable, spice, trim

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "keel_iref.spice"
TABLE = ROOT / "benches" / "mirror_bias.csv"
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
COUNTS = mirror.fingers(DESIGN)
ROWS = optable.read_table(TABLE)
TT = ROWS["tt"]
SATURATION = trim.largest_saturation(ROWS)


def outside(figures):
    """The own row trim_headroom holds the margin at or above 0."""
    return figures["trim_headroom_margin_v"] < 0


# decks

def run(inputs, folder, table=TABLE):
    netlist, header = inputs
    return trim.bench(netlist, [header], folder / "run", "tt", 3.3, 27, table, COUNTS)


# the schematic

@pytest.fixture(scope="module")
def schematic(tmp_path_factory, cell_inputs):
    folder = tmp_path_factory.mktemp("trimcell_schematic")
    return run(cell_inputs(folder, trim.CELL), folder)


def iref_trim_nodes(folder, code):
    """V(T0) to V(T4) of keel_iref at tt, 3.3 V and 27 C, with OUT at 1.0 V and the trim inputs at code."""
    folder.mkdir(parents=True, exist_ok=True)
    libraries = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ"),
                 ("cornerCAP.lib", "cap_typ"))
    lines = ["keel_iref trim nodes", spice.OPTIONS, *(f".lib {name} {section}" for name, section in libraries),
             ".temp 27", f".include {NETLIST}", "Vdd vdd 0 3.3", "Vout out 0 1.0",
             *(f"Vtrim{bit} trim{bit} 0 {3.3 if code >> bit & 1 else 0}" for bit in range(len(trim.BITS))),
             f"Xdut vdd 0 out {' '.join(f'trim{bit}' for bit in range(len(trim.BITS)))} keel_iref",
             ".control", "set num_threads=1", "op"]
    for bit in trim.BITS:
        lines += [f"let {bit.lower()}_v = v(xdut.{bit.lower()})", f"print {bit.lower()}_v"]
    deck = "\n".join([*lines, ".endc", ".end", ""])
    found = spice.run(deck, [f"{bit.lower()}_v" for bit in trim.BITS], folder)
    return {bit: found[f"{bit.lower()}_v"] for bit in trim.BITS}


def test_schematic_at_tt(schematic, tmp_path):
    print(", ".join(f"{name} {value:.5f}" for name, value in schematic.items()))
    assert list(schematic) == list(trim.FIGURES)
    assert not outside(schematic)

    # keel_iref at mid code steers the set bits to OUT and the others to VSS
    code = DESIGN["output"]["mid_code"]
    in_iref = iref_trim_nodes(tmp_path, code)
    for bit, node in enumerate(trim.BITS):
        state = "out" if code >> bit & 1 else "vss"
        ours = schematic[f"{node.lower()}_{state}_low_v"]
        print(f"V({node}) to {state.upper()}: bench {ours:.5f} V, keel_iref {in_iref[node]:.5f} V")
        assert ours == pytest.approx(in_iref[node], abs=0.02)


def test_saturation_voltage_sits_at_the_knee(tmp_path, cell_inputs):
    """T0's copy and cascode in keel_mirror at tt, with T0 at VDD less the table's trim_vsat_v, half and twice it."""
    saturation = TT["trim_vsat_v"]
    rooms = {"saturated": 3.3 - 1.0, "at": saturation, "half": saturation / 2, "twice": 2 * saturation}
    netlist, header = cell_inputs(tmp_path, mirror.CELL)
    lines = ["trim unit against VDD - V(T)", spice.OPTIONS, f".include {header}", f".include {netlist}",
             "Vdd vdd 0 3.3", f"Vg g 0 {TT['g_v']}", f"Vcp vcp 0 {TT['vcp_v']}", "Vab ab 0 0.68", "Vrest rest 0 1.0",
             "Vt0 t0 0 1.0",
             "Xdut vdd g vcp ab ab rest t0 rest rest rest rest keel_mirror", ".control", "set num_threads=1"]
    for name, room in rooms.items():
        lines += [f"alter vt0 dc = {3.3 - room}", "op", f"let {name} = -i(vt0)", f"print {name}"]
    deck = "\n".join([*lines, ".endc", ".end", ""])
    found = spice.run(deck, list(rooms), tmp_path / "run")
    lost = {name: 100 * (1 - found[name] / found["saturated"]) for name in ("at", "half", "twice")}
    print(f"trim_vsat_v {saturation:.4f} V: the unit loses {lost['at']:.4f} % of its current there, "
          f"{lost['half']:.3f} % at half and {lost['twice']:.5f} % at twice")
    # the kit's vdss marks where the current begins to fall, so half or twice of it would be told apart
    assert 0.02 < lost["at"] < 0.5
    assert lost["half"] > 2
    assert lost["twice"] < 0.02


# the figures against hand values

# Steered to OUT a node sits its unit's current times above[bit] above OUT, steered to VSS that current
# times below[bit] above VSS, so each unit's current shows in its voltages.
STUB = """\
.subckt keel_trim VDD VSS OUT T0 T1 T2 T3 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
{sources}
.ends
"""
SOURCE = "B{bit} T{bit} VSS I = V(TRIM{bit}) > V(VDD) / 2 ? (V(T{bit}) - V(OUT)) / {above} : V(T{bit}) / {below}"


def stub(above, below):
    return STUB.format(sources="\n".join(SOURCE.format(bit=bit, above=above[bit], below=below[bit])
                                         for bit in range(len(trim.BITS))))


@pytest.mark.parametrize("case, above", [
    ("T4 the highest", [1e5] * 5),
    ("T0 the highest", [1.6e6, 4e5, 1e5, 2.5e4, 6.25e3]),
])
def test_figures_of_known_nodes(case, above, tmp_path, cell_inputs):
    below = [4e5] * 5
    figures = run(cell_inputs(tmp_path, trim.CELL, text=stub(above, below)), tmp_path)
    hand = {}
    for level, output in trim.output_levels(3.3).items():
        for bit, node in enumerate(trim.BITS):
            current = 1e-6 * COUNTS[node] * TT["finger_ua"]
            name = node.lower()
            hand[f"{name}_out_{level}_v"] = output + current * above[bit]
            hand[f"{name}_vss_{level}_v"] = current * below[bit]
            hand[f"{name}_step_{level}_v"] = hand[f"{name}_out_{level}_v"] - hand[f"{name}_vss_{level}_v"]
    hand["trim_headroom_v"] = min(3.3 - hand[name] for name in trim.NODES)
    hand["trim_headroom_margin_v"] = hand["trim_headroom_v"] - SATURATION
    print(f"{case}: " + ", ".join(f"{name} {figures[name]:.5f} (hand {hand[name]:.5f})"
                                  for name in ("t0_out_high_v", "t4_out_high_v", "trim_headroom_v")))
    # rshunt takes a few pA from each node, which moves it by less than 10 uV here
    assert figures == pytest.approx(hand, abs=1e-5)


@pytest.mark.parametrize("offset, fails", [(-1e-4, True), (1e-4, False)])
def test_margin_either_side_of_the_row(offset, fails):
    levels = {name: 1.3 for name in trim.NODES}
    levels["t2_out_high_v"] = 3.3 - SATURATION - offset
    figures = trim.headroom(levels, 3.3, SATURATION)
    assert figures["trim_headroom_v"] == pytest.approx(SATURATION + offset)
    assert outside(figures) == fails


@pytest.mark.parametrize("order", [("tt", "ff_hot", "ss_cold"), ("ss_cold", "ff_hot", "tt")])
def test_largest_saturation_in_both_orders(order):
    values = {"tt": 0.368, "ff_hot": 0.470, "ss_cold": 0.301}
    assert trim.largest_saturation({name: {"trim_vsat_v": values[name]} for name in order}) == 0.470


@pytest.mark.parametrize("case, change, message", [
    ("no T3 set", lambda levels: levels.pop("t3_out_low_v"), "no voltage t3_out_low_v (None)"),
    ("nan on T0", lambda levels: levels.update(t0_vss_high_v=math.nan), "no voltage t0_vss_high_v (nan)"),
    ("T4 as text", lambda levels: levels.update(t4_out_high_v="2.32"), "no voltage t4_out_high_v ('2.32')"),
])
def test_headroom_refuses_a_missing_node(case, change, message):
    levels = {name: 1.3 for name in trim.NODES}
    change(levels)
    with pytest.raises(trim.TrimError, match=re.escape(message)):
        trim.headroom(levels, 3.3, SATURATION)


# faulty copies

@pytest.mark.parametrize("case, device, gate", [
    ("switch to OUT of T2 gated by VDD", "XMSO2", "TRIMB2"),
    ("switch to VSS of T4 gated by VDD", "XMSD4", "TRIM4"),
])
def test_switch_gated_by_vdd_fails_the_row(case, device, gate, tmp_path, cell_inputs):
    inputs = cell_inputs(tmp_path, trim.CELL, lambda line: line.replace(f" {gate} ", " VDD ")
                         if line.startswith(device) else line)
    figures = run(inputs, tmp_path)
    print(f"{case}: trim_headroom_v {figures['trim_headroom_v']:.4f}, "
          f"trim_headroom_margin_v {figures['trim_headroom_margin_v']:.4f}")
    assert outside(figures)


# the command bench

def test_bench_prints_its_figures(command_bench, tmp_path, cell_inputs):
    result = command_bench("trimcell.py", *cell_inputs(tmp_path, trim.CELL), tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(trim.FIGURES)


@pytest.mark.parametrize("case, arguments, changes, status, message", [
    ("a garbled table", ["--table", "garbled.csv"], {}, 1, "finger_ua is not a number"),
    ("no finger current in the table", ["--table", "zero.csv"], {}, 1, "does not have a positive finger_ua"),
    ("no table", ["--table", "missing.csv"], {}, 1, "does not exist; write it with power-keel mirror-bias"),
    ("four trim units", ["--sizing", "four.json"], {}, 1, "must list 5 counts"),
    ("no row of the corner", [], {"SIGNOFF_CORNER": "ff_hot_crossed"}, 1, "no row for the corner ff_hot"),
    ("no netlist", [], {"SIGNOFF_NETLIST": None}, 2, "SIGNOFF_NETLIST is not set"),
    ("ports in another order", [], {"SIGNOFF_NETLIST": "swapped.spice"}, 1, "has the ports VDD VSS OUT T1 T0"),
    ("a netlist without keel_trim", [], {"SIGNOFF_NETLIST": str(ROOT / "netlist" / "keel_amp.spice")}, 1,
     "holds no subcircuit keel_trim"),
])
def test_bench_fails_without_a_figure(case, arguments, changes, status, message, command_bench, tmp_path,
                                      cell_inputs):
    text = TABLE.read_text()
    finger = f"{TT['finger_ua']:.7f}"
    (tmp_path / "garbled.csv").write_text(text.replace(finger, finger.replace("3", "O", 1), 1))
    (tmp_path / "zero.csv").write_text(text.replace(finger, "0.0000000", 1))
    (tmp_path / "four.json").write_text(json.dumps({**DESIGN, "output": {**DESIGN["output"],
                                                                          "trim_fingers": [1, 2, 4, 8]}}))
    netlist, header = cell_inputs(tmp_path, trim.CELL)
    (tmp_path / "swapped.spice").write_text(netlist.read_text().replace(" OUT T0 T1 ", " OUT T1 T0 ", 1))
    arguments = [str(tmp_path / item) if item.endswith((".csv", ".json")) else item for item in arguments]
    changes = {name: str(tmp_path / value) if value == "swapped.spice" else value for name, value in changes.items()}
    result = command_bench("trimcell.py", netlist, header, tmp_path, *arguments, **changes)
    assert result.returncode == status
    assert message in result.stderr and "Traceback" not in result.stderr
    assert "trim_" not in result.stdout and "_v = " not in result.stdout
