"""keel_trim on its own: the node of each trim unit in both states, against the unit's headroom."""

import math

from . import mirror, optable, spice

CELL = "keel_trim"
BITS = mirror.TRIMS
INPUTS = tuple(f"TRIM{bit}" for bit in range(len(BITS)))
PORTS = ("VDD", "VSS", "OUT", *BITS, *INPUTS)

# OUT at the mirror bench's 1.0 V and this far below VDD
OUTPUT_DROP_V = 1.0
LEVELS = ("low", "high")
# a high TRIM input steers its unit to OUT, a low one to VSS
STATES = {"out": True, "vss": False}
NODES = tuple(f"{bit.lower()}_{state}_{level}_v" for level in LEVELS for bit in BITS for state in STATES)
FIGURES = (*(f"{bit.lower()}_{kind}_{level}_v" for level in LEVELS for bit in BITS for kind in (*STATES, "step")),
           "trim_headroom_v", "trim_headroom_margin_v")


class TrimError(ValueError):
    pass


def output_levels(vdd):
    return dict(zip(LEVELS, (optable.OUTPUT_V, vdd - OUTPUT_DROP_V)))


def unit_currents(bias, counts):
    """Current in uA of each trim unit, its fingers times the finger current of the row."""
    return {bit: counts[bit] * bias["finger_ua"] for bit in BITS}


def bench_deck(netlist, includes, vdd, temp, currents):
    """keel_trim with each T node fed by its unit's current, every bit set and then cleared at both OUT levels.

    The units share only OUT, which a source holds, so all five bits change together.
    """
    title = f"{CELL} trim nodes at {vdd:g} V, OUT at {optable.OUTPUT_V:g} V and {vdd - OUTPUT_DROP_V:g} V"
    lines = optable.deck_head(title, netlist, includes, temp)
    lines += [f"Vvdd vdd 0 {vdd}", f"Vout out 0 {optable.OUTPUT_V}"]
    lines += [f"I{bit.lower()} vdd {bit.lower()} {currents[bit]:.7g}u" for bit in BITS]
    lines += [f"V{name.lower()} {name.lower()} 0 {vdd}" for name in INPUTS]
    lines += [f"Xdut vdd 0 out {' '.join(port.lower() for port in PORTS[3:])} {CELL}", ".control",
              "set num_threads=1"]
    for level, output in output_levels(vdd).items():
        lines.append(f"alter vout dc = {output}")
        for state, high in STATES.items():
            lines += [f"alter v{name.lower()} dc = {vdd if high else 0}" for name in INPUTS]
            lines.append("op")
            for bit in BITS:
                name = f"{bit.lower()}_{state}_{level}_v"
                lines += [f"let {name} = v({bit.lower()})", f"print {name}"]
    return "\n".join([*lines, ".endc", ".end", ""])


def largest_saturation(rows):
    """The largest trim_vsat_v of the table's rows, the saturation voltage that every corner must leave room for."""
    _, (_, largest) = optable.extremes({name: row["trim_vsat_v"] for name, row in rows.items()})
    return largest


def headroom(levels, vdd, saturation):
    """The trim nodes, their step between the states, and the least VDD - V(T) over them, less saturation."""
    missing = [name for name in NODES if not isinstance(levels.get(name), (int, float))
               or isinstance(levels[name], bool) or not math.isfinite(levels[name])]
    if missing:
        raise TrimError(f"no voltage {', '.join(f'{name} ({levels.get(name)!r})' for name in missing)}")
    figures = {}
    for level in LEVELS:
        for bit in BITS:
            set_v, clear_v = (levels[f"{bit.lower()}_{state}_{level}_v"] for state in STATES)
            figures.update({f"{bit.lower()}_out_{level}_v": set_v, f"{bit.lower()}_vss_{level}_v": clear_v,
                            f"{bit.lower()}_step_{level}_v": set_v - clear_v})
    (_, least), _ = optable.extremes({name: vdd - levels[name] for name in NODES})
    return {**figures, "trim_headroom_v": least, "trim_headroom_margin_v": least - saturation}


def bench(netlist, includes, folder, corner, vdd, temp, table, counts):
    """The figures of the trimcell bench at one corner, with the finger current of the table's row of it."""
    optable.wired(netlist, CELL, PORTS)
    rows = optable.read_table(table)
    bias = optable.bias_for(rows, corner, vdd, temp)
    deck = bench_deck(netlist, includes, vdd, temp, unit_currents(bias, counts))
    return headroom(spice.run(deck, NODES, folder), vdd, largest_saturation(rows))
