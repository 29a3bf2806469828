"""keel_amp on its own: input offset, gain and unity-gain frequency at the bias that keel_iref sets."""

from . import optable, spice

CELL = "keel_amp"
PORTS = ("VDD", "VSS", "G", "INP", "INN", "VBN", "VCN", "VCP")
FIGURES = ("offset_mv", "offset_err_mv", "gain_db", "gain_err_db", "unity_gain_hz")
PRINTED = ("offset_mv", "transconductance_s", "gain_db", "unity_gain_hz")

# The input is swept with G held, in 1 mV steps over 200 mV each way and then in 1 uV
# steps over one coarse step each way of the first zero of the current into the hold.
SPAN_V = 0.2
COARSE_V = 1e-3
FINE_V = 1e-6
SWEEP = "dec 20 1m 10g"

# G is held by an inductor, a short at DC and 6e15 ohm at 1 mHz, where the AC sweep
# starts. MT's gate on G feeds the tail current back into both branches, and only their
# small imbalance reaches G. A mismatch sample can turn that imbalance round, and the
# cell alone would then latch, so we never release G.
HOLD_HENRY = 1e18


class AmpError(ValueError):
    pass


def bench_deck(netlist, includes, vdd, temp, bias):
    """keel_amp at the bias of a table row with INN at V(A) and G loaded by cg_pf to VDD."""
    title = f"{CELL} offset and gain at {vdd:g} V, G {bias['g_v']:.6f} V and INN {bias['a_v']:.6f} V"
    lines = optable.deck_head(title, netlist, includes, temp)
    lines += [f"Vvdd vdd 0 {vdd}", f"Vvbn vbn 0 {bias['vbn_v']}", f"Vvcn vcn 0 {bias['vcn_v']}",
              f"Vvcp vcp 0 {bias['vcp_v']}", f"Vinn inn 0 {bias['a_v']}", "Vdiff inp inn dc 0 ac 1",
              f"Vhold hold 0 {bias['g_v']}", f"Lhold g hold {HOLD_HENRY:g}", f"Cload g vdd {bias['cg_pf']}p",
              f"Xdut vdd 0 g inp inn vbn vcn vcp {CELL}",
              ".control", "set num_threads=1"]

    # offset, where no current flows from G into the hold
    lines += [f"dc vdiff {-SPAN_V} {SPAN_V} {COARSE_V}", "meas dc coarse_v when i(lhold)=0 cross=1",
              f"let low_v = coarse_v - {COARSE_V}", f"let high_v = coarse_v + {COARSE_V}",
              f"dc vdiff $&low_v $&high_v {FINE_V}", "meas dc zero_v when i(lhold)=0 cross=1",
              "let offset_mv = 1e3 * zero_v", "print offset_mv",
              "let last = length(i(lhold)) - 1",
              f"let transconductance_s = (i(lhold)[last] - i(lhold)[0]) / {2 * COARSE_V}",
              "print transconductance_s"]

    # gain and unity-gain frequency at the offset
    lines += ["alter vdiff dc = $&zero_v", f"ac {SWEEP}", "let gain = v(g) / (v(inp) - v(inn))",
              "let gain_db = db(gain[0])", "print gain_db",
              "let gain_mag = mag(gain)", "meas ac unity_gain_hz when gain_mag=1 fall=1"]
    return "\n".join([*lines, ".endc", ".end", ""])


def judged(found):
    """The figures of one run, or an AmpError when G falls as INP rises."""
    if found["transconductance_s"] <= 0:
        raise AmpError(f"G falls as INP rises (the current into G changes by {found['transconductance_s']:.4g} A/V); "
                       "the inputs are the wrong way round")
    return {name: found[name] for name in ("offset_mv", "gain_db", "unity_gain_hz")}


def measure(netlist, includes, folder, vdd, temp, bias):
    """offset_mv, gain_db and unity_gain_hz of the netlist's keel_amp at the voltages of one table row."""
    optable.wired(netlist, CELL, PORTS)
    try:
        found = spice.run(bench_deck(netlist, includes, vdd, temp, bias), PRINTED, folder)
    except spice.SpiceError as error:
        if "meas dc coarse_v" not in str(error):
            raise
        raise AmpError(f"no input difference within {1e3 * SPAN_V:g} mV each way holds G at {bias['g_v']:.6f} V "
                       f"without current ({error})") from None
    return judged(found)


def errors(figures, bias):
    """The figures with their differences from the schematic's offset and gain in the row."""
    found = {**figures, "offset_err_mv": figures["offset_mv"] - bias["offset_mv"],
             "gain_err_db": figures["gain_db"] - bias["gain_db"]}
    return {name: found[name] for name in FIGURES}


def bench(netlist, includes, folder, corner, vdd, temp, table):
    """The figures of the amp bench at one corner, with the bias from the table's row of it."""
    bias = optable.bias_for(optable.read_table(table), corner, vdd, temp)
    return errors(measure(netlist, includes, folder, vdd, temp, bias), bias)
