import tomllib
from pathlib import Path

import pytest

from power_keel import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NETLIST = ROOT / "netlist" / "keel_iref.spice"
LIMITS = tomllib.loads((ROOT / "signoff" / "keel_iref.limits.toml").read_text())
ROWS = {row["name"]: row for row in LIMITS["spec"]}
TYPICAL = (("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerHBT.lib", "hbt_typ"),
           ("cornerCAP.lib", "cap_typ"))
SUPPLIES = [round(2.5 + 0.1 * step, 1) for step in range(12)]


# the figures' arithmetic on recorded results

def line_figure(currents, supplies=SUPPLIES, folder=None):
    deck = "\n".join([
        "line arithmetic on a recorded sweep",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "set num_threads=1",
        "op",
        "compose line_v values " + " ".join(f"{value:g}" for value in supplies),
        "compose line_ua values " + " ".join(f"{value:.9g}" for value in currents),
        f".include {BENCHES / 'line.ctl'}",
        "let line_pct_per_v = line_pct",
        "print line_pct_per_v",
        ".endc",
        ".end",
        "",
    ])
    return spice.run(deck, ["line_pct_per_v"], folder)["line_pct_per_v"]


def psrr_figure(ripple_ua, out_ua, folder=None):
    deck = "\n".join([
        "psrr arithmetic on a recorded AC result",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "set num_threads=1",
        "op",
        f"let ripple_ua = {ripple_ua:.12g}",
        f"let out_ua = {out_ua:.12g}",
        f".include {BENCHES / 'psrr.ctl'}",
        "let psrr_1mhz_db = psrr_db",
        "print psrr_1mhz_db",
        ".endc",
        ".end",
        "",
    ])
    return spice.run(deck, ["psrr_1mhz_db"], folder)["psrr_1mhz_db"]


def meets_line(value):
    return 0 <= value <= ROWS["line"]["max"]


def meets_psrr(value):
    return value >= ROWS["psrr"]["min"]


def sweep(high_at, low_at, low=9.99, high=10.01, middle=10.0):
    currents = [middle] * len(SUPPLIES)
    currents[high_at], currents[low_at] = high, low
    return currents


@pytest.mark.parametrize("high_at, low_at", [(2, 10), (10, 2)], ids=["maximum first", "minimum first"])
def test_line_in_both_orders(tmp_path, high_at, low_at):
    value = line_figure(sweep(high_at, low_at), folder=tmp_path)
    hand = 100 * 0.02 / 10.0 / 1.1
    print(f"maximum at {SUPPLIES[high_at]} V, minimum at {SUPPLIES[low_at]} V: {value:.6f} %/V, by hand {hand:.6f} %/V")
    assert value == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("spread_ua, meets", [(0.1099, True), (0.1101, False)], ids=["just inside", "just past"])
def test_line_at_the_limit(tmp_path, spread_ua, meets):
    value = line_figure(sweep(0, 11, low=10.0 - spread_ua / 2, high=10.0 + spread_ua / 2), folder=tmp_path)
    print(f"a spread of {spread_ua} uA on 10 uA: {value:.5f} %/V against {ROWS['line']['max']} %/V")
    assert meets_line(value) is meets


@pytest.mark.parametrize("case", ["no point at 3.3 V", "an output at zero", "an output of the wrong sign"])
def test_line_of_a_broken_sweep_fails(tmp_path, case):
    if case == "no point at 3.3 V":
        value = line_figure(sweep(2, 10), [value + 0.05 for value in SUPPLIES], tmp_path)
    else:
        currents = sweep(2, 10)
        currents[4] = 0.0 if case == "an output at zero" else -10.0
        value = line_figure(currents, folder=tmp_path)
    assert value == -1 and not meets_line(value)


@pytest.mark.parametrize("db, meets", [(40.01, True), (39.99, False)], ids=["just inside", "just past"])
def test_psrr_at_the_limit(tmp_path, db, meets):
    ripple = 10.0 * 10 ** (-db / 20)
    value = psrr_figure(ripple, 10.0, tmp_path)
    print(f"{ripple:.6f} uA per volt on 10 uA: {value:.4f} dB against {ROWS['psrr']['min']} dB")
    assert value == pytest.approx(db, abs=1e-6)
    assert meets_psrr(value) is meets


@pytest.mark.parametrize("ripple, out", [(0.0, 10.0), (0.1, 0.0)], ids=["no ripple", "no output"])
def test_psrr_of_a_missing_result_fails(tmp_path, ripple, out):
    value = psrr_figure(ripple, out, tmp_path)
    assert value == -1 and not meets_psrr(value)


# second simulations at tt

def bench(name, folder, names):
    title, _, body = spice.bench_deck(BENCHES / f"{name}.sp", [NETLIST], TYPICAL[1:]).partition("\n")
    deck = "\n".join([title, f".lib {TYPICAL[0][0]} {TYPICAL[0][1]}", ".param vdd=3.3", ".temp 27", body])
    return spice.run(deck, names, folder)


def deck_at_tt(title, sources, control):
    head = [f".lib {name} {section}" for name, section in TYPICAL]
    return "\n".join([title, spice.OPTIONS, *head, f".include {NETLIST}", ".temp 27", *sources,
                      "Vout out 0 1.0", ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def test_psrr_against_a_ripple_transient(tmp_path):
    figure = bench("psrr", tmp_path / "bench", ["psrr_1mhz_db", "out_ua"])
    control = [
        "tran 5n 12u 0 5n",
        "let out_ua = 1e6 * i(vout)",
        "let window = time ge 9e-6",
        "let high = vecmax(window * out_ua + (1 - window) * -1e9)",
        "let low = vecmin(window * out_ua + (1 - window) * 1e9)",
        "let mean_ua = (high + low) / 2",
        "let ripple_ua = (high - low) / 2 / 0.01",
        "let psrr_tran_db = -20 * log10(ripple_ua / mean_ua)",
        "print psrr_tran_db",
    ]
    deck = deck_at_tt("psrr from a 10 mV ripple at 1 MHz", ["Vdd vdd 0 sin(3.3 10m 1meg)",
                                                           "Xdut vdd 0 out 0 0 0 0 vdd keel_iref"], control)
    transient = spice.run(deck, ["psrr_tran_db"], tmp_path / "tran")["psrr_tran_db"]
    print(f"psrr at tt, 1 MHz: {figure['psrr_1mhz_db']:.3f} dB from the AC bench, {transient:.3f} dB from a 10 mV "
          f"ripple in a transient")
    assert transient == pytest.approx(figure["psrr_1mhz_db"], abs=2.0)


def trim_sources(code):
    """The trim inputs of code, a set bit following VDD."""
    return ["Elevel vdd_level 0 vdd 0 1"] + [
        f"Vtrim{bit} trim{bit} vdd_level 0" if code >> bit & 1 else f"Vtrim{bit} trim{bit} 0 0" for bit in range(5)]


@pytest.mark.xfail(strict=True, reason="the output at tt peaks near 3.2 V, so its ends at 2.5 and 3.6 V span "
                                       "less than its maximum and minimum")
def test_line_against_two_operating_points(tmp_path):
    figure = bench("line", tmp_path / "bench", ["line_pct_per_v", "code"])
    code = int(round(figure["code"]))
    control = ["let currents = vector(3)", "let index = 0"]
    for supply in (2.5, 3.6, 3.3):
        control += [f"alter vdd dc = {supply}", "op", "let currents[index] = 1e6 * i(vout)", "let index = index + 1"]
    control += ["let line_two_pct = 100 * abs(currents[1] - currents[0]) / currents[2] / 1.1", "print line_two_pct"]
    sources = ["Vdd vdd 0 3.3", *trim_sources(code), "Xdut vdd 0 out trim0 trim1 trim2 trim3 trim4 keel_iref"]
    two = spice.run(deck_at_tt("line from two operating points", sources, control), ["line_two_pct"],
                    tmp_path / "two")["line_two_pct"]
    print(f"line at tt, 27 C, code {code}: {figure['line_pct_per_v']:.6f} %/V from the bench's sweep, "
          f"{two:.6f} %/V from operating points at 2.5 and 3.6 V")
    assert two == pytest.approx(figure["line_pct_per_v"], rel=0.10)


def test_line_against_a_dc_sweep(tmp_path):
    figure = bench("line", tmp_path / "bench", ["line_pct_per_v", "code"])
    code = int(round(figure["code"]))
    control = ["dc vdd 2.5 3.6 0.01", "let out_ua = 1e6 * i(vout)",
               "let line_dc_pct = 100 * (vecmax(out_ua) - vecmin(out_ua)) / out_ua[80] / 1.1", "print line_dc_pct"]
    sources = ["Vdd vdd 0 3.3", *trim_sources(code), "Xdut vdd 0 out trim0 trim1 trim2 trim3 trim4 keel_iref"]
    swept = spice.run(deck_at_tt("line from a dc sweep", sources, control), ["line_dc_pct"], tmp_path / "dc")["line_dc_pct"]
    print(f"line at tt, 27 C, code {code}: {figure['line_pct_per_v']:.6f} %/V from the bench's 12 operating points, "
          f"{swept:.6f} %/V from a dc sweep in 10 mV steps")
    assert swept == pytest.approx(figure["line_pct_per_v"], rel=0.10)
