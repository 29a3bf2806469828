"""keel_bias on its own: VBN, VCN and VCP at the gate voltage that keel_iref sets."""

import math

from . import optable, spice

CELL = "keel_bias"
PORTS = ("VDD", "VSS", "G", "VBN", "VCN", "VCP")
OUTPUTS = ("VBN", "VCN", "VCP")
LEVELS = tuple(f"{port.lower()}_v" for port in OUTPUTS)
FIGURES = (*LEVELS, *(f"{port.lower()}_err_mv" for port in OUTPUTS))


class BiasError(ValueError):
    pass


def bench_deck(netlist, includes, vdd, temp, bias):
    """keel_bias with G on a source at the row's voltage and its outputs open."""
    lines = optable.deck_head(f"{CELL} outputs at {vdd:g} V and G {bias['g_v']:.6f} V", netlist, includes, temp)
    lines += [f"Vvdd vdd 0 {vdd}", f"Vg g 0 {bias['g_v']}", f"Xdut vdd 0 g vbn vcn vcp {CELL}",
              ".control", "set num_threads=1", "op"]
    for port, name in zip(OUTPUTS, LEVELS):
        lines += [f"let {name} = v({port.lower()})", f"print {name}"]
    return "\n".join([*lines, ".endc", ".end", ""])


def errors(levels, bias):
    """Each output and its difference from the row's voltage in mV."""
    for name in LEVELS:
        value = levels.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BiasError(f"no voltage {name}: {value!r}")
    return {**{name: levels[name] for name in LEVELS},
            **{f"{name[:-2]}_err_mv": 1e3 * (levels[name] - bias[name]) for name in LEVELS}}


def bench(netlist, includes, folder, corner, vdd, temp, table):
    """The figures of the bias bench at one corner, with G from the table's row of it."""
    optable.wired(netlist, CELL, PORTS)
    bias = optable.bias_for(optable.read_table(table), corner, vdd, temp)
    return errors(spice.run(bench_deck(netlist, includes, vdd, temp, bias), LEVELS, folder), bias)
