import math
from pathlib import Path

import pytest

from power_keel import bias, optable

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "keel_iref.spice"
TABLE = ROOT / "benches" / "mirror_bias.csv"
TT = optable.read_table(TABLE)["tt"]

# limit of the own rows bias_vbn, bias_vcn and bias_vcp
LIMIT_MV = 10.0


def outside(figures):
    return {name for name in bias.FIGURES if name.endswith("_err_mv") and abs(figures[name]) > LIMIT_MV}


# decks

def header(folder):
    path = folder / "header.spice"
    path.write_text(".lib cornerMOShv.lib mos_tt\n.temp 27\n")
    return path


def bias_cell(change=None, extra=()):
    """keel_bias as netlist/keel_iref.spice holds it, each device line passed through change, extra lines added."""
    text = NETLIST.read_text()
    start = text.index(".subckt keel_bias ")
    lines = text[start:text.index(".ends", start)].splitlines()
    body = [change(line) if change else line for line in lines[1:]]
    return "\n".join([lines[0], *body, *extra, ".ends", ""])


def run(folder, cell=None, table=TABLE):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "keel_bias.spice"
    netlist.write_text(cell if cell is not None else bias_cell())
    return bias.bench(netlist, [header(folder)], folder / "run", "tt", 3.3, 27, table)


def bench(command_bench, folder, *arguments, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "keel_bias.spice"
    netlist.write_text(bias_cell())
    return command_bench("bias.py", netlist, header(folder), folder, *arguments, **changes)


def planted(diode, port, millivolts):
    """A source of millivolts from the diode (every device whose name begins so) up to its port."""
    def change(line):
        if not line.startswith(diode):
            return line
        return " ".join("plant" if token == port else token for token in line.split())
    return change, [f"VPLANT {port} plant {millivolts}m"]


# the schematic

def test_schematic_at_tt(tmp_path):
    figures = run(tmp_path)
    print(", ".join(f"{name} {value:.6g}" for name, value in figures.items()))
    assert list(figures) == list(bias.FIGURES)
    # the table holds the same nodes in the operating point of keel_iref, a second simulation
    assert all(abs(figures[f"{name}_err_mv"]) < 0.05 for name in ("vbn", "vcn", "vcp"))
    assert not outside(figures)


# the figures against hand values

STUB = """\
.subckt keel_bias VDD VSS G VBN VCN VCP
EBN VBN VSS G VSS 0.3
ECN VCN VSS G VSS 0.5
ECP VCP VSS G VSS 0.85
.ends
"""


def test_figures_of_known_levels(tmp_path):
    figures = run(tmp_path, STUB)
    hand = {name: share * TT["g_v"] for name, share in (("vbn_v", 0.3), ("vcn_v", 0.5), ("vcp_v", 0.85))}
    hand.update({f"{name[:-2]}_err_mv": 1e3 * (value - TT[name]) for name, value in list(hand.items())})
    print(", ".join(f"{name} {figures[name]:.6g} (hand {hand[name]:.6g})" for name in bias.FIGURES))
    # ngspice prints seven digits, 0.1 uV of these levels
    assert figures == pytest.approx(hand, abs=1e-3)


@pytest.mark.parametrize("case, levels, message", [
    ("no VCN", {"vbn_v": 0.79, "vcp_v": 2.05}, "no voltage vcn_v: None"),
    ("nan on VBN", {"vbn_v": math.nan, "vcn_v": 1.17, "vcp_v": 2.05}, "no voltage vbn_v: nan"),
    ("VCP as text", {"vbn_v": 0.79, "vcn_v": 1.17, "vcp_v": "2.05"}, "no voltage vcp_v: '2.05'"),
])
def test_errors_refuse_a_missing_level(case, levels, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.errors(levels, TT)


def test_errors_in_both_senses():
    row = {"vbn_v": 0.8, "vcn_v": 1.2, "vcp_v": 2.0}
    figures = bias.errors({"vbn_v": 0.812, "vcn_v": 1.189, "vcp_v": 2.0005}, row)
    assert figures["vbn_err_mv"] == pytest.approx(12.0)
    assert figures["vcn_err_mv"] == pytest.approx(-11.0)
    assert figures["vcp_err_mv"] == pytest.approx(0.5)


# faulty copies, and copies just inside the rows

@pytest.mark.parametrize("case, change, extra, failing", [
    ("VBN copy one finger short", lambda line: line.replace("XMBN VBN G VDD VDD sg13_hv_pmos w=1.56u l=4u ng=4",
                                                            "XMBN VBN G VDD VDD sg13_hv_pmos w=1.17u l=4u ng=3"),
     (), {"vbn_err_mv", "vcp_err_mv"}),
    ("VCP diode twice as wide", lambda line: line.replace("w=0.38u l=4u", "w=0.76u l=4u"), (), {"vcp_err_mv"}),
    ("VCN 10.5 mV high", *planted("XMNCN_", "VCN", 10.5), {"vcn_err_mv"}),
    ("VCN 9.5 mV high", *planted("XMNCN_", "VCN", 9.5), set()),
    ("VBN 10.5 mV high", *planted("XMNB_", "VBN", 10.5), {"vbn_err_mv", "vcp_err_mv"}),
    ("VCP 10.5 mV low", *planted("XMPCP", "VCP", -10.5), {"vcp_err_mv"}),
    ("VCP 9.5 mV low", *planted("XMPCP", "VCP", -9.5), set()),
])
def test_copy_against_the_rows(case, change, extra, failing, tmp_path):
    figures = run(tmp_path, bias_cell(change, extra))
    print(f"{case}: " + ", ".join(f"{name} {figures[name]:+.3f}" for name in bias.FIGURES[3:]))
    assert outside(figures) == failing


@pytest.mark.parametrize("device, port", [("XMNCN_", "VCN"), ("XMNB_", "VBN"), ("XMPCP", "VCP")])
def test_planted_level_by_hand(device, port, tmp_path):
    figures = run(tmp_path, bias_cell(*planted(device, port, 3.0)))
    name = f"{port.lower()}_err_mv"
    print(f"3 mV planted on {port}: {name} {figures[name]:+.4f}")
    assert figures[name] == pytest.approx(3.0, abs=0.02)


def test_ports_in_another_order_are_refused(tmp_path):
    cell = bias_cell().replace("keel_bias VDD VSS G VBN VCN VCP", "keel_bias VDD VSS G VCN VBN VCP", 1)
    with pytest.raises(optable.TableError, match="has the ports VDD VSS G VCN VBN VCP"):
        run(tmp_path, cell)


# the command bench

def test_bench_prints_its_figures(command_bench, tmp_path):
    result = bench(command_bench, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(bias.FIGURES)


@pytest.mark.parametrize("case, table, changes, status, message", [
    ("a garbled table", "garbled.csv", {}, 1, "vbn_v is not a number"),
    ("VBN and VCN swapped in the table", "swapped.csv", {}, 1, "does not have 0 < VBN"),
    ("no table", "missing.csv", {}, 1, "does not exist; write it with power-keel mirror-bias"),
    ("no row of the corner", None, {"SIGNOFF_CORNER": "ff_cold_crossed"}, 1, "no row for the corner ff_cold_crossed"),
    ("another temperature", None, {"SIGNOFF_TEMP": "125"}, 1, "the run is at 3.3 V and 125 C"),
    ("no run folder", None, {"SIGNOFF_DIR": None}, 2, "SIGNOFF_DIR is not set"),
    ("a supply that is no number", None, {"SIGNOFF_VDD": "3.3V"}, 2, "could not convert string to float"),
    ("a netlist without keel_bias", None, {"SIGNOFF_NETLIST": str(ROOT / "netlist" / "keel_mirror.spice")}, 1,
     "holds no subcircuit keel_bias"),
])
def test_bench_fails_without_a_figure(case, table, changes, status, message, command_bench, tmp_path):
    vbn, vcn = f"{TT['vbn_v']:.6f}", f"{TT['vcn_v']:.6f}"
    text = TABLE.read_text()
    (tmp_path / "garbled.csv").write_text(text.replace(vbn, vbn.replace("9", "O"), 1))
    (tmp_path / "swapped.csv").write_text(text.replace(f"{vbn},{vcn}", f"{vcn},{vbn}", 1))
    arguments = ["--table", str(tmp_path / table)] if table else []
    result = bench(command_bench, tmp_path, *arguments, **changes)
    assert result.returncode == status
    assert message in result.stderr and "Traceback" not in result.stderr
    assert not any(name in result.stdout for name in bias.FIGURES)
