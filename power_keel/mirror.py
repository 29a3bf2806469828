"""keel_mirror on its own, and the rows of keel_iref's operating point that power-keel mirror-bias writes."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import amp, optable, spice, startup

CELL = "keel_mirror"
PORTS = ("VDD", "G", "VCP", "A", "B", "OUT", "T0", "T1", "T2", "T3", "T4")
TRIMS = PORTS[6:]
COPIES = ("A", "B", "OUT", *TRIMS)
# A and B near the V(A) of keel_iref
COPY_V = 0.68
NODES = ("G", "VCP", "A", "B", "VBN", "VCN")
FIGURES = ("ratio_ab", "ratio_fixed", *(f"ratio_{trim.lower()}" for trim in TRIMS), "i_b_ua")


class MirrorError(ValueError):
    pass


# nominal finger counts

def load_fingers(path):
    """Finger counts of the copies from a sizing file."""
    return fingers(optable.load_sizing(path))


def fingers(data):
    """Fingers of every copy, keyed by its port, from the mirror and output tables of a sizing."""
    try:
        counts = {"A": data["mirror"]["a_fingers"], "B": data["mirror"]["b_fingers"],
                  "OUT": data["output"]["fixed_fingers"]}
        trims = data["output"]["trim_fingers"]
    except (KeyError, TypeError) as error:
        raise MirrorError(f"the sizing gives no finger count {error}") from None
    if not isinstance(trims, list) or len(trims) != len(TRIMS):
        raise MirrorError(f"output.trim_fingers must list {len(TRIMS)} counts, not {trims!r}")
    counts.update(zip(TRIMS, trims))
    for port, count in counts.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise MirrorError(f"the copy on {port} needs a whole number of fingers, 1 or more, not {count!r}")
    return counts


# figures

def ratios(currents, counts):
    """Each copy's current over that of B, over its nominal finger ratio, and I(B) in uA."""
    for port in COPIES:
        value = currents.get(port)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MirrorError(f"no current of the copy on {port}: {value!r}")
    into_b = currents["B"]
    if into_b <= 0:
        raise MirrorError(f"the copy on B carries {into_b:g} uA, so no ratio can be taken over it")

    def over_b(port):
        return (currents[port] / into_b) / (counts[port] / counts["B"])

    figures = {"ratio_ab": over_b("A"), "ratio_fixed": over_b("OUT")}
    figures.update({f"ratio_{trim.lower()}": over_b(trim) for trim in TRIMS})
    figures["i_b_ua"] = into_b
    return figures


# rows of the operating-point table

def mirror_devices(text, top="keel_iref"):
    """The ports of keel_mirror, its MOS and a function that gives ngspice's name of a parameter of one of them.

    The names are those of an operating point with top instantiated as Xdut.
    """
    from . import stab

    try:
        subckts, _ = stab.read(text)
    except stab.LoopError as error:
        raise MirrorError(str(error)) from None
    if top.lower() not in subckts or CELL not in subckts:
        raise MirrorError(f"the netlist holds no {top} with a {CELL} in it")
    instances = [item.name for item in map(stab.element, subckts[top.lower()].body) if item.model.lower() == CELL]
    if len(instances) != 1:
        raise MirrorError(f"{top} holds {len(instances)} instances of {CELL}, not one")
    ports = {port: net.lower() for port, net in zip(PORTS, subckts[CELL].ports)}
    devices = [item for item in map(stab.element, subckts[CELL].body)
               if item.kind == "X" and item.model.lower() in stab.MOS]

    def vector(item, parameter):
        return f"@n.xdut.{instances[0].lower()}.{item.name.lower()}.n{item.model.lower()}[{parameter}]"

    return ports, devices, vector


def gate_vectors(text, top="keel_iref"):
    """ngspice's names of the gate capacitance of every MOS of keel_mirror on its G, with top as Xdut."""
    ports, devices, vector = mirror_devices(text, top)
    vectors = [vector(item, "cgg") for item in devices if item.nodes[1].lower() == ports["G"]]
    if not vectors:
        raise MirrorError(f"no MOS of {CELL} has its gate on {ports['G'].upper()}")
    return vectors


def copy_vectors(text, port, parameter, top="keel_iref"):
    """ngspice's names of a parameter of the copy on port and of its cascode, whose drain is the port."""
    ports, devices, vector = mirror_devices(text, top)
    cascodes = [item for item in devices if item.nodes[0].lower() == ports[port]]
    copies = [item for item in devices if cascodes and item.nodes[0].lower() == cascodes[0].nodes[2].lower()]
    if len(cascodes) != 1 or len(copies) != 1:
        raise MirrorError(f"{CELL} has no single cascode on {port} with a single copy below it")
    return vector(copies[0], parameter), vector(cascodes[0], parameter)


def bias_point(netlist, header, vdd, temp, code, b_fingers, folder):
    """The operating point of keel_iref at code, with OUT at 1.0 V, as the columns of a row that it gives.

    offset_mv is V(INP) - V(INN) of keel_amp, which keel_iref drives from B and A, and
    cg_pf the gate capacitance of the copies of keel_mirror from the kit model. finger_ua
    is the current of B's copy over its b_fingers, and trim_vsat_v the largest sum of the
    saturation voltages (vdss of the PSP model) of a trim copy and its cascode.
    """
    # imported here because the netlist tools load laygo2, about 2 s of CPU time that
    # the bench, run at every corner and sample, does not need
    from . import voltages

    text = Path(netlist).read_text()
    ports, _ = voltages.devices(text)
    extras = [("offset_mv", f"1e3 * (n{NODES.index('B')} - n{NODES.index('A')})"),
              ("cg_pf", f"1e12 * ({' + '.join(gate_vectors(text))})"),
              ("finger_ua", f"1e6 * {copy_vectors(text, 'B', 'ids')[0]} / {b_fingers}")]
    extras += [(f"vsat_{trim.lower()}", " + ".join(copy_vectors(text, trim, "vdss"))) for trim in TRIMS]
    deck = voltages.deck(netlist, ports, NODES, code, vdd, temp, [header], extras)
    names = [f"n{index}" for index in range(len(NODES))] + [name for name, _ in extras]
    found = spice.run(deck, names, folder)
    point = {f"{node.lower()}_v": found[f"n{index}"] for index, node in enumerate(NODES)}
    point.update({name: found[name] for name, _ in extras[:3]})
    _, (_, point["trim_vsat_v"]) = optable.extremes({trim: found[f"vsat_{trim.lower()}"] for trim in TRIMS})
    return point


def bias_rows(netlist, limits, data, folder=None, workers=4):
    """One row of the table for every locked corner at the sizing's mid code, in the order of the limits file.

    The gain column comes from the amp bench on the netlist's keel_amp at the row's voltages,
    and the release from the sizer's sweep of its keel_startup.
    """
    corners = startup.corner_libraries(limits)
    code, b_fingers = data["output"]["mid_code"], fingers(data)["B"]

    def one(name):
        corner = corners[name]
        vdd, temp = corner["vdd"], corner["temp"]
        with spice.run_folder(f"keel_mirror_bias_{name}_", None if folder is None else Path(folder) / name) as place:
            header = place / "corner.lib"
            header.write_text("".join(f".lib {library} {section}\n" for library, section in corner["libraries"]))
            row = {"corner": name, "vdd_v": float(vdd), "temp_c": float(temp),
                   **bias_point(netlist, header, vdd, temp, code, b_fingers, place / "op")}
            figures = amp.measure(netlist, [header], place / "amp", vdd, temp, row)
            release = startup.sweep(netlist, data, corner["libraries"], temp, vdd, place / "release")
        return {**row, "gain_db": figures["gain_db"], "release_ua": release}

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, corners))


# the bench

def bench_deck(netlist, includes, vdd, temp, bias):
    """keel_mirror with every port on a source, printing the current into each copy in uA."""
    levels = {"VDD": vdd, "G": bias["g_v"], "VCP": bias["vcp_v"], "A": COPY_V, "B": COPY_V,
              "OUT": optable.OUTPUT_V, **{trim: optable.OUTPUT_V for trim in TRIMS}}
    title = f"{CELL} copy ratios at {vdd:g} V, G {bias['g_v']:.6f} V and VCP {bias['vcp_v']:.6f} V"
    lines = optable.deck_head(title, netlist, includes, temp)
    lines += [f"V{port.lower()} {port.lower()} 0 {level}" for port, level in levels.items()]
    lines += [f"Xdut {' '.join(port.lower() for port in PORTS)} {CELL}", ".control", "set num_threads=1", "op"]
    for port in COPIES:
        lines += [f"let i_{port.lower()} = 1e6 * i(v{port.lower()})", f"print i_{port.lower()}"]
    return "\n".join([*lines, ".endc", ".end", ""])


def bench(netlist, includes, folder, corner, vdd, temp, table, counts):
    """The figures of the mirror bench at one corner, with G and VCP from the table's row of it."""
    optable.wired(netlist, CELL, PORTS)
    bias = optable.bias_for(optable.read_table(table), corner, vdd, temp)
    found = spice.run(bench_deck(netlist, includes, vdd, temp, bias), [f"i_{port.lower()}" for port in COPIES],
                      folder)
    return ratios({port: found[f"i_{port.lower()}"] for port in COPIES}, counts)

