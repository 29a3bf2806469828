import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from power_keel import amp, mirror, optable, spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "keel_iref.spice"
TABLE = ROOT / "benches" / "mirror_bias.csv"
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
TT = optable.read_table(TABLE)["tt"]
SAMPLES = 40

# limits of the own rows amp_offset and amp_gain
OFFSET_LIMIT_MV = 0.5
GAIN_LIMIT_DB = 1.0


def outside(figures):
    limits = {"offset_err_mv": OFFSET_LIMIT_MV, "gain_err_db": GAIN_LIMIT_DB}
    return {name for name, limit in limits.items() if abs(figures[name]) > limit}


# decks

def header(folder, mos="mos_tt", seed=None):
    path = folder / "header.spice"
    lines = [f".lib cornerMOShv.lib {mos}", ".temp 27"] + ([f".option seed={seed}"] if seed is not None else [])
    path.write_text("\n".join(lines) + "\n")
    return path


def amp_cell(change=None, extra=()):
    """keel_amp as netlist/keel_iref.spice holds it, each device line passed through change, extra lines added."""
    text = NETLIST.read_text()
    start = text.index(".subckt keel_amp ")
    lines = text[start:text.index(".ends", start)].splitlines()
    body = [change(line) if change else line for line in lines[1:]]
    return "\n".join([lines[0], *body, *extra, ".ends", ""])


def run(folder, cell=None, table=TABLE, seed=None, mos="mos_tt"):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "keel_amp.spice"
    netlist.write_text(cell if cell is not None else amp_cell())
    return amp.bench(netlist, [header(folder, mos, seed)], folder / "run", "tt", 3.3, 27, table)


def bench(command_bench, folder, *arguments, **changes):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "keel_amp.spice"
    netlist.write_text(amp_cell())
    return command_bench("amp.py", netlist, header(folder), folder, *arguments, **changes)


def swapped(line):
    return {"XMP1": line.replace("XMP1 f1 INP ", "XMP1 f1 INN "),
            "XMP2": line.replace("XMP2 f2 INN ", "XMP2 f2 INP ")}.get(line.split()[0], line)


def one_finger_short(prefix):
    def change(line):
        if not line.startswith(prefix):
            return line
        return line.replace("w=15.32u l=8u ng=4", "w=11.49u l=8u ng=3")
    return change


def planted(side, millivolts):
    """A source of millivolts in series with the gate of the pair device on side (INP or INN)."""
    device = {"INP": "XMP1 f1", "INN": "XMP2 f2"}[side]
    change = (lambda line: line.replace(f"{device} {side} ", f"{device} plant "))
    return change, [f"VPLANT plant {side} {millivolts}m"]


# the schematic

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return run(tmp_path_factory.mktemp("amp_schematic"))


def test_schematic_at_tt(schematic):
    print(", ".join(f"{name} {value:.6g}" for name, value in schematic.items()))
    assert list(schematic) == list(amp.FIGURES)
    # the table's offset is V(B) - V(A) of keel_iref, a second simulation of the same point
    assert abs(schematic["offset_err_mv"]) < 0.01
    assert abs(schematic["gain_err_db"]) < 0.01
    assert not outside(schematic)


def test_keel_iref_drives_inp_from_b():
    lines = [line.split() for line in NETLIST.read_text().splitlines() if line.startswith("Xamp ")]
    assert len(lines) == 1
    assert dict(zip(amp.PORTS, lines[0][1:-1])) == {"VDD": "VDD", "VSS": "VSS", "G": "G", "INP": "B", "INN": "A",
                                                   "VBN": "VBN", "VCN": "VCN", "VCP": "VCP"}


def small_signal(folder, offset_mv):
    """gm of the pair, the resistance of G and its capacitance at 100 kHz, at the bench's point at tt."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "keel_amp.spice"
    netlist.write_text(amp_cell())
    deck = f"""keel_amp small-signal parameters at its offset
{spice.OPTIONS}
.include {header(folder)}
.include {netlist}
Vvdd vdd 0 3.3
Vvbn vbn 0 {TT['vbn_v']}
Vvcn vcn 0 {TT['vcn_v']}
Vvcp vcp 0 {TT['vcp_v']}
Vinn inn 0 {TT['a_v']}
Vdiff inp inn {offset_mv}m
Vhold hold 0 {TT['g_v']}
Lhold g hold {amp.HOLD_HENRY:g}
Cload g vdd {TT['cg_pf']}p
Iprobe 0 g dc 0 ac 1
Xdut vdd 0 g inp inn vbn vcn vcp keel_amp
.control
set num_threads=1
op
let gm_pair = (@n.xdut.xmp1.nsg13_hv_pmos[gm] + @n.xdut.xmp2.nsg13_hv_pmos[gm]) / 2
print gm_pair
ac lin 1 1m 1m
let rout_ohm = real(v(g))
print rout_ohm
ac lin 1 100k 100k
let cout_f = imag(1 / v(g)) / (2 * pi * 100k)
print cout_f
.endc
.end
"""
    return spice.run(deck, ["gm_pair", "rout_ohm", "cout_f"], folder / "run")


def test_gain_against_small_signal(schematic, tmp_path):
    found = small_signal(tmp_path, schematic["offset_mv"])
    gain_db = 20 * math.log10(found["gm_pair"] * found["rout_ohm"])
    print(f"gain: bench {schematic['gain_db']:.2f} dB, gm of the pair {1e6 * found['gm_pair']:.3f} uS times "
          f"{1e-6 * found['rout_ohm']:.1f} Mohm at G {gain_db:.2f} dB")
    assert schematic["gain_db"] == pytest.approx(gain_db, abs=3.0)


def test_unity_gain_against_small_signal(schematic, tmp_path):
    found = small_signal(tmp_path, schematic["offset_mv"])
    hand = found["gm_pair"] / (2 * math.pi * found["cout_f"])
    print(f"unity gain: bench {1e-6 * schematic['unity_gain_hz']:.3f} MHz, gm over 2 pi times "
          f"{1e12 * found['cout_f']:.4f} pF at G {1e-6 * hand:.3f} MHz ({TT['cg_pf']:.4f} pF of it in the bench)")
    # the poles of the folding nodes take about 1 % off a single pole's crossing
    assert schematic["unity_gain_hz"] == pytest.approx(hand, rel=0.2)


def test_mirror_gate_capacitance_against_ac(tmp_path):
    """cg_pf of the table, from the kit model's cgg, against the current into G of keel_mirror alone."""
    netlist = tmp_path / "keel_mirror.spice"
    text = NETLIST.read_text()
    start = text.index(".subckt keel_mirror ")
    netlist.write_text(text[start:text.index(".ends", start) + 5] + "\n")
    levels = {"vdd": 3.3, "vcp": TT["vcp_v"], "a": TT["a_v"], "b": TT["b_v"], "out": 1.0}
    deck = "\n".join([
        "keel_mirror gate capacitance at tt", spice.OPTIONS, f".include {header(tmp_path)}", f".include {netlist}",
        *(f"V{name} {name} 0 {level}" for name, level in levels.items()),
        f"Vg g 0 dc {TT['g_v']} ac 1", "Xdut vdd g vcp a b out 0 0 0 0 out keel_mirror",
        ".control", "set num_threads=1", "ac lin 1 1k 1k", "let c_pf = -1e12 * imag(i(vg)) / (2 * pi * 1k)",
        "print c_pf", ".endc", ".end", ""])
    measured = spice.run(deck, ["c_pf"], tmp_path / "run")["c_pf"]
    print(f"gate capacitance of keel_mirror at tt: {TT['cg_pf']:.4f} pF from cgg, {measured:.4f} pF from the AC "
          "current into G")
    # the drains of the copies, under their cascodes, follow G a little
    assert TT["cg_pf"] == pytest.approx(measured, rel=0.05)


def test_gate_vectors_of_the_schematic():
    vectors = mirror.gate_vectors(NETLIST.read_text())
    assert len(vectors) == 3 + len(mirror.TRIMS)
    assert vectors[0] == "@n.xdut.xmirror.xma.nsg13_hv_pmos[cgg]"


@pytest.mark.parametrize("case, change, message", [
    ("no keel_mirror in keel_iref", lambda text: text.replace("Xmirror ", "*Xmirror "), "holds 0 instances"),
    ("two of them", lambda text: text.replace("Xmirror VDD G VCP A B OUT T0 T1 T2 T3 T4 keel_mirror",
                                              "Xmirror VDD G VCP A B OUT T0 T1 T2 T3 T4 keel_mirror\n"
                                              "Xmirror2 VDD G VCP A B OUT T0 T1 T2 T3 T4 keel_mirror"),
     "holds 2 instances"),
    ("no gate on G", lambda text: text.replace(" G VDD VDD sg13_hv_pmos", " VCP VDD VDD sg13_hv_pmos"),
     "no MOS of keel_mirror has its gate on G"),
    ("no keel_iref", lambda text: text.replace(".subckt keel_iref ", ".subckt keel_top "), "holds no keel_iref"),
])
def test_gate_vectors_refuse_another_netlist(case, change, message):
    with pytest.raises(mirror.MirrorError, match=message):
        mirror.gate_vectors(change(NETLIST.read_text()))


# each figure against hand values

STUB = """\
.subckt keel_amp VDD VSS G INP INN VBN VCN VCP
GM VSS G INP INN {gm}u
ROUT G zero {r}meg
VZERO zero VSS {zero}
.ends
"""


@pytest.mark.parametrize("gm_us, r_mohm, zero_below_v", [(20, 50, 0.3), (40, 10, -0.2)])
def test_figures_of_a_known_amplifier(gm_us, r_mohm, zero_below_v, tmp_path):
    cell = STUB.format(gm=gm_us, r=r_mohm, zero=TT["g_v"] - zero_below_v)
    figures = run(tmp_path, cell)
    gain = gm_us * r_mohm
    time_s = r_mohm * 1e6 * TT["cg_pf"] * 1e-12
    hand = {"offset_mv": 1e3 * zero_below_v / gain, "gain_db": 20 * math.log10(gain),
            "unity_gain_hz": math.sqrt(gain ** 2 - 1) / (2 * math.pi * time_s)}
    hand.update(offset_err_mv=hand["offset_mv"] - TT["offset_mv"], gain_err_db=hand["gain_db"] - TT["gain_db"])
    print(", ".join(f"{name} {figures[name]:.6g} (hand {hand[name]:.6g})" for name in amp.FIGURES))
    # rshunt on G takes 2.4 pA, 0.1 uV at the input; the AC points lie 12 % apart
    for name in ("offset_mv", "offset_err_mv"):
        assert figures[name] == pytest.approx(hand[name], abs=1e-3)
    for name in ("gain_db", "gain_err_db"):
        assert figures[name] == pytest.approx(hand[name], abs=1e-3)
    assert figures["unity_gain_hz"] == pytest.approx(hand["unity_gain_hz"], rel=0.01)


def test_errors_in_both_senses():
    bias = {"offset_mv": 0.002, "gain_db": 80.0}
    high = amp.errors({"offset_mv": 0.7, "gain_db": 81.5, "unity_gain_hz": 3e6}, bias)
    low = amp.errors({"offset_mv": -0.7, "gain_db": 78.5, "unity_gain_hz": 3e6}, bias)
    assert high["offset_err_mv"] == pytest.approx(0.698) and high["gain_err_db"] == pytest.approx(1.5)
    assert low["offset_err_mv"] == pytest.approx(-0.702) and low["gain_err_db"] == pytest.approx(-1.5)


@pytest.mark.parametrize("transconductance", [-1.9e-5, 0.0])
def test_falling_g_is_refused(transconductance):
    found = {"offset_mv": 0.0, "transconductance_s": transconductance, "gain_db": 80.0, "unity_gain_hz": 3e6}
    with pytest.raises(amp.AmpError, match="G falls as INP rises"):
        amp.judged(found)


# faulty copies, and copies just inside the rows

@pytest.mark.parametrize("case, change, extra, failing", [
    ("sink of INP's branch one finger short", one_finger_short("XMN1_"), (), {"offset_err_mv", "gain_err_db"}),
    ("sink of INN's branch one finger short", one_finger_short("XMN2_"), (), {"offset_err_mv", "gain_err_db"}),
    ("0.55 mV at INP's gate", *planted("INP", 0.55), {"offset_err_mv"}),
    ("0.55 mV at INN's gate", *planted("INN", 0.55), {"offset_err_mv"}),
    ("0.45 mV at INP's gate", *planted("INP", 0.45), set()),
    ("0.45 mV at INN's gate", *planted("INN", 0.45), set()),
    # 1 dB of gain is some 50 pA at G, 0.005 % of a branch's current
    ("50 Gohm from G to VSS", None, ["RLEAK G VSS 50g"], {"gain_err_db"}),
    ("16 Gohm from G to VDD", None, ["RLEAK G VDD 16g"], {"gain_err_db"}),
    ("60 Gohm from G to VSS", None, ["RLEAK G VSS 60g"], set()),
    ("20 Gohm from G to VDD", None, ["RLEAK G VDD 20g"], set()),
])
def test_copy_against_the_rows(case, change, extra, failing, schematic, tmp_path):
    figures = run(tmp_path, amp_cell(change, extra))
    print(f"{case}: offset_err_mv {figures['offset_err_mv']:+.4f}, gain_err_db {figures['gain_err_db']:+.3f}")
    assert outside(figures) == failing


@pytest.mark.parametrize("side, sign", [("INP", -1), ("INN", 1)])
def test_planted_offset_by_hand(side, sign, schematic, tmp_path):
    figures = run(tmp_path, amp_cell(*planted(side, 0.3)))
    shift = figures["offset_mv"] - schematic["offset_mv"]
    print(f"0.3 mV at {side}'s gate moves the offset by {shift:+.5f} mV")
    assert shift == pytest.approx(sign * 0.3, abs=2e-3)


@pytest.mark.parametrize("case, change, extra, message", [
    ("INP and INN swapped", swapped, (), "G falls as INP rises"),
    ("NMOS cascode on G shorted", None, ["RSHORT G f2 1"], "no input difference within 200 mV"),
])
def test_faulty_copy_gives_no_figure(case, change, extra, message, tmp_path):
    with pytest.raises(amp.AmpError, match=message):
        run(tmp_path, amp_cell(change, extra))


def test_ports_in_another_order_are_refused(tmp_path):
    cell = amp_cell().replace("keel_amp VDD VSS G INP INN", "keel_amp VDD VSS G INN INP", 1)
    with pytest.raises(optable.TableError, match="has the ports VDD VSS G INN INP"):
        run(tmp_path, cell)


# mismatch

def test_mismatch_samples_repeat_by_seed(tmp_path):
    first, again, other = (run(tmp_path / name, seed=seed, mos="mos_tt_mismatch")["offset_mv"]
                           for name, seed in (("first", 3), ("again", 3), ("other", 4)))
    print(f"offset_mv: seed 3 {first:.5f} twice {again:.5f}, seed 4 {other:.5f}")
    assert first == again and first != other


def test_offset_sigma_over_samples(tmp_path):
    def sample(seed):
        return run(tmp_path / f"seed{seed}", seed=seed, mos="mos_tt_mismatch")

    with ThreadPoolExecutor(4) as pool:
        figures = list(pool.map(sample, range(1, SAMPLES + 1)))
    offsets = np.array([item["offset_mv"] for item in figures])
    gains = np.array([item["gain_db"] for item in figures])
    sigma = float(np.std(offsets, ddof=1))
    predicted = DESIGN["amplifier"]["offset_sigma_mv"]
    print(f"offset over {SAMPLES} samples at tt: sigma {sigma:.3f} mV against {predicted:.3f} mV predicted "
          f"({sigma / predicted:.2f} times), mean {np.mean(offsets):+.3f} mV; gain {gains.min():.1f} to "
          f"{gains.max():.1f} dB")
    assert sigma < 1.3 * predicted


# the command bench

def test_bench_prints_its_figures(command_bench, tmp_path):
    result = bench(command_bench, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(amp.FIGURES)


@pytest.mark.parametrize("case, table, changes, status, message", [
    ("a garbled table", "garbled.csv", {}, 1, "gain_db is not a number"),
    ("a table of the mirror's columns", "mirror_only.csv", {}, 1, "does not begin with the columns"),
    ("no table", "missing.csv", {}, 1, "does not exist; write it with power-keel mirror-bias"),
    ("no row of the corner", None, {"SIGNOFF_CORNER": "ss_cold_crossed"}, 1, "no row for the corner ss_cold_crossed"),
    ("another supply", None, {"SIGNOFF_VDD": "3.6"}, 1, "the run is at 3.6 V"),
    ("no corner", None, {"SIGNOFF_CORNER": None}, 2, "SIGNOFF_CORNER is not set"),
    ("no model header", None, {"SIGNOFF_HEADER": None}, 2, "SIGNOFF_HEADER is not set"),
    ("a netlist without keel_amp", None, {"SIGNOFF_NETLIST": str(ROOT / "netlist" / "keel_core.spice")}, 1,
     "holds no subcircuit keel_amp"),
])
def test_bench_fails_without_a_figure(case, table, changes, status, message, command_bench, tmp_path):
    text = TABLE.read_text()
    (tmp_path / "garbled.csv").write_text(text.replace(f",{TT['gain_db']:.3f},", ",80.6x9,", 1))
    (tmp_path / "mirror_only.csv").write_text("\n".join(",".join(line.split(",")[:7]) for line in text.splitlines()))
    arguments = ["--table", str(tmp_path / table)] if table else []
    result = bench(command_bench, tmp_path, *arguments, **changes)
    assert result.returncode == status
    assert message in result.stderr and "Traceback" not in result.stderr
    assert not any(name in result.stdout for name in amp.FIGURES)
