import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from power_keel import mirror, optable, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "keel_iref.spice"
TABLE = ROOT / "benches" / "mirror_bias.csv"
SUPPLY = ROOT / "benches" / "supply.sp"
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
COUNTS = mirror.fingers(DESIGN)
TYPICAL = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ"),
           ("cornerCAP.lib", "cap_typ"))

# limits of the own rows mirror_ratio_* that come with the keel_mirror layout
COPY_LIMIT = 0.005
TRIM_LIMIT = 0.02


def limit(name):
    return TRIM_LIMIT if re.fullmatch(r"ratio_t\d", name) else COPY_LIMIT


def outside(figures):
    return {name: value for name, value in figures.items()
            if name.startswith("ratio_") and abs(value - 1) > limit(name)}


# decks

def header(folder, mos="mos_tt", seed=None):
    path = folder / "header.spice"
    libraries = [("cornerMOShv.lib", mos), *TYPICAL[1:]]
    lines = [f".lib {name} {section}" for name, section in libraries] + [".temp 27"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    path.write_text("\n".join(lines) + "\n")
    return path


def mirror_cell(change=None):
    """keel_mirror as netlist/keel_iref.spice holds it, each device line passed through change."""
    text = NETLIST.read_text()
    start = text.index(".subckt keel_mirror ")
    lines = text[start:text.index(".ends", start)].splitlines()
    body = [change(line) if change else line for line in lines[1:]]
    return "\n".join([lines[0], *body, ".ends", ""])


# a copy's current follows its finger width as about the power 0.72, so the widths of the
# cases below land the figures about 0.1 % (0.5 % for a trim unit) past or inside the limits
def scaled(device, factor):
    """A change that multiplies the width of one device by factor."""
    def change(line):
        if line.split()[0] != device:
            return line
        return re.sub(r"\bw=([\d.]+)u", lambda match: f"w={float(match.group(1)) * factor:.6g}u", line)
    return change


def run(folder, cell=None, corner="tt", vdd=3.3, temp=27, table=TABLE, seed=None, mos="mos_tt"):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "keel_mirror.spice"
    netlist.write_text(cell if cell is not None else mirror_cell())
    return mirror.bench(netlist, [header(folder, mos, seed)], folder / "run", corner, vdd, temp, table, COUNTS)


def bench(command_bench, folder, *arguments, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "keel_mirror.spice"
    netlist.write_text(mirror_cell())
    return command_bench("mirror.py", netlist, header(folder), folder, *arguments, **changes)


# the schematic

def supply_output_ua(folder):
    """iout_ua of the supply bench on netlist/keel_iref.spice at tt, 3.3 V and 27 C."""
    title, _, body = spice.bench_deck(SUPPLY, [NETLIST], TYPICAL).partition("\n")
    deck = "\n".join([title, ".param vdd=3.3", ".temp 27", body])
    return spice.run(deck, ["iout_ua"], folder)["iout_ua"]


def test_schematic_at_tt(tmp_path):
    figures = run(tmp_path / "mirror")
    print(", ".join(f"{name} {value:.6f}" for name, value in figures.items()))
    assert list(figures) == list(mirror.FIGURES)
    assert not outside(figures)

    # the supply bench's output at mid code is the fixed part and the trim units of the set bits
    code = DESIGN["output"]["mid_code"]
    on = COUNTS["OUT"] + sum(COUNTS[trim] for bit, trim in enumerate(mirror.TRIMS) if code >> bit & 1)
    expected = supply_output_ua(tmp_path / "supply") * COUNTS["B"] / on
    print(f"i_b_ua {figures['i_b_ua']:.4f}, from the supply bench {expected:.4f} ({on} fingers on OUT)")
    assert figures["i_b_ua"] == pytest.approx(expected, rel=0.01)

    # the table's finger current is that of B's copy in keel_iref, which the trimcell bench scales by each unit
    in_table = COUNTS["B"] * optable.read_table(TABLE)["tt"]["finger_ua"]
    print(f"i_b_ua {figures['i_b_ua']:.5f}, b_fingers times finger_ua of the table {in_table:.5f}")
    assert figures["i_b_ua"] == pytest.approx(in_table, rel=1e-3)


@pytest.mark.parametrize("case, change, figure", [
    ("B one finger short", lambda line: (line.replace("w=15.21u", "w=14.82u").replace("ng=39", "ng=38")
                                         if line.split()[0] in ("XMB", "XMCB") else line), "ratio_ab"),
    ("A and B swapped", lambda line: {"XMCA": line.replace("XMCA A ", "XMCA B "),
                                      "XMCB": line.replace("XMCB B ", "XMCB A ")}.get(line.split()[0], line),
     "ratio_ab"),
    ("A 0.85 % wide", scaled("XMA", 1.0085), "ratio_ab"),
    ("B 0.85 % wide", scaled("XMB", 1.0085), "ratio_ab"),
    ("fixed part 0.85 % narrow", scaled("XMF", 0.9915), "ratio_fixed"),
    ("T0 3.5 % wide", scaled("XMT0", 1.035), "ratio_t0"),
    ("T4 3.5 % narrow", scaled("XMT4", 0.965), "ratio_t4"),
])
def test_faulty_copy_fails_its_row(case, change, figure, tmp_path):
    figures = run(tmp_path, mirror_cell(change))
    print(f"{case}: {figure} {figures[figure]:.5f}")
    assert figure in outside(figures)


@pytest.mark.parametrize("case, change", [
    ("A 0.55 % wide", scaled("XMA", 1.0055)),
    ("B 0.55 % wide", scaled("XMB", 1.0055)),
    ("T0 2.1 % wide", scaled("XMT0", 1.021)),
])
def test_copy_inside_its_limit_passes(case, change, tmp_path):
    figures = run(tmp_path, mirror_cell(change))
    print(f"{case}: ratio_ab {figures['ratio_ab']:.5f}, ratio_t0 {figures['ratio_t0']:.5f}")
    assert not outside(figures)


def test_mismatch_samples_repeat_by_seed(tmp_path):
    first, again, other = (run(tmp_path / name, seed=seed, mos="mos_tt_mismatch")["ratio_ab"]
                           for name, seed in (("first", 3), ("again", 3), ("other", 4)))
    print(f"ratio_ab: seed 3 {first:.6f} twice {again:.6f}, seed 4 {other:.6f}")
    assert first == again and first != other


# each figure against hand values

STUB = """\
.subckt keel_mirror VDD G VCP A B OUT T0 T1 T2 T3 T4
IA VDD A {a}u
IB VDD B {b}u
IOUT VDD OUT 5.9u
IT0 VDD T0 0.1u
IT1 VDD T1 0.21u
IT2 VDD T2 0.4u
IT3 VDD T3 0.8u
IT4 VDD T4 1.6u
RG G VDD 1meg
RCP VCP VDD 1meg
.ends
"""


@pytest.mark.parametrize("a, b", [(4.3, 3.9), (3.9, 4.3)])
def test_figures_of_known_currents(a, b, tmp_path):
    figures = run(tmp_path, STUB.format(a=a, b=b))
    per_b = b / 39
    hand = {"ratio_ab": a / (42 * per_b), "ratio_fixed": 5.9 / (59 * per_b), "ratio_t0": 0.1 / per_b,
            "ratio_t1": 0.21 / (2 * per_b), "ratio_t2": 0.4 / (4 * per_b), "ratio_t3": 0.8 / (8 * per_b),
            "ratio_t4": 1.6 / (16 * per_b), "i_b_ua": b}
    print(", ".join(f"{name} {value:.6f}" for name, value in figures.items()))
    # rshunt takes 1 pA at 1.0 V from each port, 1e-5 of the 0.1 uA of T0
    assert figures == pytest.approx(hand, rel=1e-4)


def test_ratios_of_unequal_currents_in_both_orders():
    currents = {"A": 4.2, "B": 3.9, "OUT": 5.9, "T0": 0.1, "T1": 0.2, "T2": 0.4, "T3": 0.8, "T4": 1.6}
    assert mirror.ratios(currents, COUNTS)["ratio_ab"] == pytest.approx(1.0)
    high = mirror.ratios({**currents, "A": 4.4}, COUNTS)
    low = mirror.ratios({**currents, "A": 3.9, "B": 4.4}, COUNTS)
    assert high["ratio_ab"] == pytest.approx(4.4 / 4.2)
    assert low["ratio_ab"] == pytest.approx(3.9 / 4.4 * 39 / 42)
    assert low["i_b_ua"] == 4.4 and low["ratio_t4"] == pytest.approx(1.6 / 4.4 * 39 / 16)


@pytest.mark.parametrize("case, changes, message", [
    ("no current into B", {"B": 0.0}, "carries 0 uA"),
    ("current out of B", {"B": -3.9}, "carries -3.9 uA"),
    ("no T3", {"T3": None}, "no current of the copy on T3"),
    ("nan on OUT", {"OUT": math.nan}, "no current of the copy on OUT"),
])
def test_ratios_refuse_a_missing_current(case, changes, message):
    currents = {"A": 4.2, "B": 3.9, "OUT": 5.9, "T0": 0.1, "T1": 0.2, "T2": 0.4, "T3": 0.8, "T4": 1.6}
    currents.update(changes)
    with pytest.raises(mirror.MirrorError, match=message):
        mirror.ratios({port: value for port, value in currents.items() if value is not None}, COUNTS)


@pytest.mark.parametrize("case, change, message", [
    ("four trim units", lambda data: data["output"].update(trim_fingers=[1, 2, 4, 8]), "must list 5 counts"),
    ("B of no fingers", lambda data: data["mirror"].update(b_fingers=0), "copy on B needs a whole number"),
    ("A as text", lambda data: data["mirror"].update(a_fingers="42"), "copy on A needs a whole number"),
    ("no fixed part", lambda data: data["output"].pop("fixed_fingers"), "no finger count 'fixed_fingers'"),
])
def test_fingers_refuse_a_garbled_sizing(case, change, message):
    data = json.loads(json.dumps(DESIGN))
    change(data)
    with pytest.raises(mirror.MirrorError, match=message):
        mirror.fingers(data)


def test_fingers_of_an_unreadable_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"mirror": ')
    with pytest.raises(optable.TableError, match="is not valid JSON"):
        mirror.load_fingers(path)
    with pytest.raises(optable.TableError, match="does not exist"):
        mirror.load_fingers(tmp_path / "missing.json")


# the bias table

ROW = ("tt,3.3,27,2.373088,2.058904,0.689102,0.689103,0.792910,1.177194,0.00128,0.91186,80.639,0.1336248,0.368311,"
       "1.94550")
HEAD = ",".join(optable.COLUMNS)


def row(**values):
    """ROW with some columns set to other text."""
    fields = dict(zip(optable.COLUMNS, ROW.split(",")))
    fields.update(values)
    return ",".join(fields[column] for column in optable.COLUMNS)


@pytest.mark.parametrize("case, lines, message", [
    ("no columns line", [ROW], "does not begin with the columns"),
    ("the columns of the mirror alone", ["corner,vdd_v,temp_c,g_v,vcp_v,a_v,b_v", ROW],
     "does not begin with the columns"),
    ("a short row", [HEAD, ROW.rsplit(",", 1)[0]], "line 2 has 14 fields, not 15"),
    ("the columns before the cell benches'", [",".join(optable.COLUMNS[:12]), ROW], "does not begin with the columns"),
    ("a garbled number", [HEAD, row(g_v="2.37x088")], "g_v is not a number: '2.37x088'"),
    ("nan", [HEAD, row(vcp_v="nan")], "vcp_v is not a number"),
    ("an empty gain", [HEAD, row(gain_db="")], "gain_db is not a number: ''"),
    ("a garbled release", [HEAD, row(release_ua="1.9455O")], "release_ua is not a number: '1.9455O'"),
    ("a repeated corner", [HEAD, ROW, ROW], "line 3 repeats the corner tt"),
    ("no rows", ["# written by power-keel mirror-bias", HEAD], "holds no corner"),
])
def test_garbled_table_is_refused(case, lines, message, tmp_path):
    path = tmp_path / "bias.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(optable.TableError, match=message):
        optable.read_table(path)


@pytest.mark.parametrize("case, line, corner, vdd, message", [
    ("no row of the corner", ROW, "ss_cold", 3.3, "no row for the corner ss_cold"),
    ("supply 2 uV apart", ROW, "tt", 3.300002, "is for 3.3 V and 27 C, the run is at 3.300002 V and 27 C"),
    ("G and VCP swapped", row(g_v="2.058904", vcp_v="2.373088"), "tt", 3.3, "does not have 0 < VCP"),
    ("G at VDD", row(g_v="3.3"), "tt", 3.3, "does not have 0 < VCP"),
    ("VCP at 0 V", row(vcp_v="0"), "tt", 3.3, "does not have 0 < VCP"),
    ("VBN and VCN swapped", row(vbn_v="1.177194", vcn_v="0.792910"), "tt", 3.3, "does not have 0 < VBN"),
    ("VBN at 0 V", row(vbn_v="0"), "tt", 3.3, "does not have 0 < VBN"),
    ("VCN at VDD", row(vcn_v="3.3"), "tt", 3.3, "does not have 0 < VBN"),
    ("A at 0 V", row(a_v="0"), "tt", 3.3, "does not have 0 < A"),
    ("no gate capacitance", row(cg_pf="0"), "tt", 3.3, "a positive cg_pf"),
    ("no finger current", row(finger_ua="0"), "tt", 3.3, "does not have a positive finger_ua"),
    ("a negative saturation voltage", row(trim_vsat_v="-0.368311"), "tt", 3.3, "does not have a positive finger_ua"),
    ("no release", row(release_ua="0"), "tt", 3.3, "does not have a positive finger_ua"),
])
def test_row_that_does_not_fit_the_run_is_refused(case, line, corner, vdd, message, tmp_path):
    path = tmp_path / "bias.csv"
    path.write_text(f"{HEAD}\n{line}\n")
    with pytest.raises(optable.TableError, match=message):
        optable.bias_for(optable.read_table(path), corner, vdd, 27)


def test_row_within_a_microvolt_is_taken(tmp_path):
    path = tmp_path / "bias.csv"
    path.write_text(f"{HEAD}\n{ROW}\n")
    assert optable.bias_for(optable.read_table(path), "tt", 3.3000005, 27)["g_v"] == 2.373088


# the committed table stands while each column is this close to what the generator writes
SAME = {"g_v": 1e-3, "vcp_v": 1e-3, "a_v": 1e-3, "b_v": 1e-3, "vbn_v": 1e-3, "vcn_v": 1e-3, "offset_mv": 1e-3,
        "cg_pf": 1e-3, "gain_db": 0.01, "finger_ua": 1e-5, "trim_vsat_v": 1e-3, "release_ua": 1e-3}


def test_committed_table_is_what_the_generator_writes(tmp_path):
    out = tmp_path / "mirror_bias.csv"
    result = subprocess.run([sys.executable, "-m", "power_keel.cli", "mirror-bias", "--out", str(out), "-j", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    written, committed = optable.read_table(out), optable.read_table(TABLE)
    assert TABLE.read_text().startswith(f"# written by {optable.GENERATOR} ")
    assert list(written) == list(committed)
    for corner, values in written.items():
        print(", ".join(f"{column} {values[column]:g}" for column in optable.COLUMNS[1:]))
        assert (values["vdd_v"], values["temp_c"]) == (committed[corner]["vdd_v"], committed[corner]["temp_c"])
        for column in optable.COLUMNS[3:]:
            assert values[column] == pytest.approx(committed[corner][column], abs=SAME[column]), f"{corner} {column}"


def test_generator_refuses_a_missing_limits_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "power_keel.cli", "mirror-bias", "--limits",
                             str(tmp_path / "missing.toml"), "--out", str(tmp_path / "bias.csv")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "missing.toml does not exist" in result.stderr
    assert not (tmp_path / "bias.csv").exists()


# the command bench

def test_bench_prints_its_figures(command_bench, tmp_path):
    result = bench(command_bench, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(mirror.FIGURES)


@pytest.mark.parametrize("case, arguments, changes, status, message", [
    ("a garbled table", ["--table", "garbled.csv"], {}, 1, "g_v is not a number"),
    ("no table", ["--table", "missing.csv"], {}, 1, "does not exist; write it with power-keel mirror-bias"),
    ("four trim units", ["--sizing", "four.json"], {}, 1, "must list 5 counts"),
    ("a garbled sizing", ["--sizing", "garbled.json"], {}, 1, "garbled.json is not valid JSON"),
    ("no row of the corner", [], {"SIGNOFF_CORNER": "ss_cold_crossed"}, 1, "no row for the corner ss_cold_crossed"),
    ("another supply", [], {"SIGNOFF_VDD": "3.6"}, 1, "the run is at 3.6 V"),
    ("no corner", [], {"SIGNOFF_CORNER": None}, 2, "SIGNOFF_CORNER is not set"),
    ("no supply", [], {"SIGNOFF_VDD": None}, 2, "SIGNOFF_VDD is not set"),
    ("a netlist without keel_mirror", [], {"SIGNOFF_NETLIST": str(ROOT / "netlist" / "keel_core.spice")}, 1,
     "holds no subcircuit keel_mirror"),
])
def test_bench_fails_without_a_figure(case, arguments, changes, status, message, command_bench, tmp_path):
    (tmp_path / "garbled.csv").write_text(TABLE.read_text().replace("2.373088", "2.37x088"))
    (tmp_path / "four.json").write_text(json.dumps({**DESIGN, "output": {**DESIGN["output"],
                                                                          "trim_fingers": [1, 2, 4, 8]}}))
    (tmp_path / "garbled.json").write_text('{"mirror": ')
    arguments = [str(tmp_path / item) if item.endswith((".csv", ".json")) else item for item in arguments]
    result = bench(command_bench, tmp_path, *arguments, **changes)
    assert result.returncode == status
    assert message in result.stderr and "Traceback" not in result.stderr
    assert "ratio_" not in result.stdout and "i_b_ua" not in result.stdout


def test_ports_in_another_order_are_refused(tmp_path):
    cell = mirror_cell().replace("keel_mirror VDD G VCP A B", "keel_mirror VDD G VCP B A", 1)
    with pytest.raises(optable.TableError, match="has the ports VDD G VCP B A"):
        run(tmp_path, cell)


def test_ports_on_a_continuation_line():
    text = ".subckt keel_mirror VDD G VCP A B\n+ OUT T0 T1 T2 T3 T4\nXMA sa G VDD VDD sg13_hv_pmos\n.ends\n"
    assert optable.cell_ports(text, mirror.CELL) == list(mirror.PORTS)
