"""keel_mirror on its own, and the table of keel_iref's operating point that the cell benches read."""

import argparse
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

CELL = "keel_mirror"
PORTS = ("VDD", "G", "VCP", "A", "B", "OUT", "T0", "T1", "T2", "T3", "T4")
TRIMS = PORTS[6:]
COPIES = ("A", "B", "OUT", *TRIMS)
TABLE = Path("benches/mirror_bias.csv")
GENERATOR = "power-keel mirror-bias"

# A and B near the V(A) of keel_iref, OUT and the trim units at the output's 1.0 V
COPY_V = 0.68
OUTPUT_V = 1.0

# the schematic's operating point at each corner, and the figures of the amp and startupcell
# benches on the schematic's cells that the own rows of the extracted cells are held to
COLUMNS = ("corner", "vdd_v", "temp_c", "g_v", "vcp_v", "a_v", "b_v", "vbn_v", "vcn_v", "offset_mv", "cg_pf",
           "gain_db", "finger_ua", "trim_vsat_v", "release_ua")
FORMATS = {"g_v": ".6f", "vcp_v": ".6f", "a_v": ".6f", "b_v": ".6f", "vbn_v": ".6f", "vcn_v": ".6f",
           "offset_mv": ".5f", "cg_pf": ".5f", "gain_db": ".3f", "finger_ua": ".7f", "trim_vsat_v": ".6f",
           "release_ua": ".5f"}
NODES = ("G", "VCP", "A", "B", "VBN", "VCN")
FIGURES = ("ratio_ab", "ratio_fixed", *(f"ratio_{trim.lower()}" for trim in TRIMS), "i_b_ua")

# a row is for the run's supply and temperature only when both agree to this much
SAME = 1e-6


class MirrorError(ValueError):
    pass


# nominal finger counts

def load_sizing(path):
    """The contents of a sizing file."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise MirrorError(f"{path} does not exist") from None
    except json.JSONDecodeError as error:
        raise MirrorError(f"{path} is not valid JSON ({error.msg}, line {error.lineno})") from None


def load_fingers(path):
    """Finger counts of the copies from a sizing file."""
    return fingers(load_sizing(path))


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


# the bias table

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
    from . import startup, voltages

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
    _, (_, point["trim_vsat_v"]) = startup.extremes({trim: found[f"vsat_{trim.lower()}"] for trim in TRIMS})
    return point


def bias_rows(netlist, limits, data, folder=None, workers=4):
    """One row of the table for every locked corner at the sizing's mid code, in the order of the limits file.

    The gain column comes from the amp bench on the netlist's keel_amp at the row's voltages,
    and the release from the sizer's sweep of its keel_startup.
    """
    from . import amp, startup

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


def table_text(rows, netlist, limits, code):
    lines = [f"# written by {GENERATOR} from {netlist} at code {code} and the corners of {limits}; do not edit",
             ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join([row["corner"], f"{row['vdd_v']:g}", f"{row['temp_c']:g}",
                               *(format(row[name], FORMATS[name]) for name in COLUMNS[3:])]))
    return "\n".join(lines) + "\n"


def read_table(path):
    """Rows of a bias table by corner, or a MirrorError that names the file and line."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MirrorError(f"{path} does not exist; write it with {GENERATOR}") from None
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines or tuple(field.strip() for field in lines[0][1].split(",")) != COLUMNS:
        raise MirrorError(f"{path} does not begin with the columns {','.join(COLUMNS)}")

    rows = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(COLUMNS):
            raise MirrorError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        name = fields[0]
        if name in rows:
            raise MirrorError(f"{path} line {number} repeats the corner {name}")
        row = {"corner": name}
        for column, field in zip(COLUMNS[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MirrorError(f"{path} line {number}: {column} is not a number: {field!r}")
            row[column] = value
        rows[name] = row
    if not rows:
        raise MirrorError(f"{path} holds no corner")
    return rows


def bias_for(rows, corner, vdd, temp):
    """The row of corner, checked against the run's supply and temperature."""
    if corner not in rows:
        raise MirrorError(f"the bias table has no row for the corner {corner}; write it with {GENERATOR}")
    row = rows[corner]
    if abs(row["vdd_v"] - vdd) > SAME or abs(row["temp_c"] - temp) > SAME:
        raise MirrorError(f"the bias table's row {corner} is for {row['vdd_v']:.10g} V and {row['temp_c']:.10g} C, "
                          f"the run is at {vdd:.10g} V and {temp:.10g} C")
    # a cascode's gate lies further from its rail than the gate of the device below it,
    # so these also catch swapped columns
    if not 0 < row["vcp_v"] < row["g_v"] < vdd:
        raise MirrorError(f"the bias table's row {corner} does not have 0 < VCP ({row['vcp_v']:g} V) "
                          f"< G ({row['g_v']:g} V) < VDD ({vdd:g} V)")
    if not 0 < row["vbn_v"] < row["vcn_v"] < vdd:
        raise MirrorError(f"the bias table's row {corner} does not have 0 < VBN ({row['vbn_v']:g} V) "
                          f"< VCN ({row['vcn_v']:g} V) < VDD ({vdd:g} V)")
    if not 0 < row["a_v"] < vdd or row["cg_pf"] <= 0:
        raise MirrorError(f"the bias table's row {corner} does not have 0 < A ({row['a_v']:g} V) < VDD "
                          f"and a positive cg_pf ({row['cg_pf']:g})")
    if min(row["finger_ua"], row["trim_vsat_v"], row["release_ua"]) <= 0:
        raise MirrorError(f"the bias table's row {corner} does not have a positive finger_ua "
                          f"({row['finger_ua']:g}), trim_vsat_v ({row['trim_vsat_v']:g}) and release_ua "
                          f"({row['release_ua']:g})")
    return row


# the bench

def cell_ports(text, cell=CELL):
    """Ports of cell as its .subckt line lists them, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    for line in lines:
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            return [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
    raise MirrorError(f"the netlist holds no subcircuit {cell}")


def wired(netlist, cell, ports):
    """The text of netlist, once its cell lists exactly ports in this order."""
    text = Path(netlist).read_text()
    found = cell_ports(text, cell)
    if [port.upper() for port in found] != list(ports):
        raise MirrorError(f"{cell} has the ports {' '.join(found)}, the bench wires {' '.join(ports)}")
    return text


def deck_head(title, netlist, includes, temp):
    """Title, options, model header, temperature and netlist of a bench deck."""
    lines = [title, spice.OPTIONS, *(f".include {Path(path).resolve()}" for path in includes)]
    return lines + [f".temp {temp:g}", f".include {Path(netlist).resolve()}"]


def bench_deck(netlist, includes, vdd, temp, bias):
    """keel_mirror with every port on a source, printing the current into each copy in uA."""
    levels = {"VDD": vdd, "G": bias["g_v"], "VCP": bias["vcp_v"], "A": COPY_V, "B": COPY_V, "OUT": OUTPUT_V,
              **{trim: OUTPUT_V for trim in TRIMS}}
    title = f"{CELL} copy ratios at {vdd:g} V, G {bias['g_v']:.6f} V and VCP {bias['vcp_v']:.6f} V"
    lines = deck_head(title, netlist, includes, temp)
    lines += [f"V{port.lower()} {port.lower()} 0 {level}" for port, level in levels.items()]
    lines += [f"Xdut {' '.join(port.lower() for port in PORTS)} {CELL}", ".control", "set num_threads=1", "op"]
    for port in COPIES:
        lines += [f"let i_{port.lower()} = 1e6 * i(v{port.lower()})", f"print i_{port.lower()}"]
    return "\n".join([*lines, ".endc", ".end", ""])


def bench(netlist, includes, folder, corner, vdd, temp, table, counts):
    """The figures of the mirror bench at one corner, with G and VCP from the table's row of it."""
    wired(netlist, CELL, PORTS)
    bias = bias_for(read_table(table), corner, vdd, temp)
    found = spice.run(bench_deck(netlist, includes, vdd, temp, bias), [f"i_{port.lower()}" for port in COPIES],
                      folder)
    return ratios({port: found[f"i_{port.lower()}"] for port in COPIES}, counts)


# the command benches

def table_command(name, bench, figures, errors=(), argv=None, sizing=None):
    """spice.command_bench for a bench whose option is --table, a bias table to read in place of the committed one.

    With sizing, a reader of sizing files, the bench also takes --sizing, and what sizing
    reads from it as its last argument.
    """
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(prog=name)
    parser.add_argument("--table", default=str(root / TABLE))
    if sizing:
        parser.add_argument("--sizing", default=str(root / "design" / "sizing.json"))
    args = parser.parse_args(argv)

    def measure(netlist, includes, folder, corner, vdd, temp):
        extra = (sizing(args.sizing),) if sizing else ()
        return bench(netlist, includes, folder, corner, vdd, temp, args.table, *extra)

    return spice.command_bench(name, measure, figures, (MirrorError, *errors))
