"""Loop gain of keel_iref at its gate line G, from a copy of its netlist broken by net name."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .netlist import iref

TOP = "keel_iref"
LINE = "G"
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
DRIVE = "stab_drive"
TWO_NODES = set("RCLDVIBFH")
FOUR_NODES = set("EGM")
MIN_DC_GAIN_DB = 20.0
SWEEP = "dec 20 0.1 10g"
RESULT = "loop.txt"
COLUMNS = ["frequency", "vd", "vd", "vl", "vl", "ip", "ip"]
FIGURES = ["va_v", "vg_v"]


class LoopError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    rest: list

    @property
    def kind(self):
        return self.name[0].upper()

    @property
    def model(self):
        return self.rest[0] if self.rest else ""

    def line(self):
        return " ".join([self.name, *self.nodes, *self.rest])


@dataclass
class Subckt:
    name: str
    ports: list
    body: list


@dataclass
class Break:
    netlist: str
    ports: list
    drive: str
    load: str
    drivers: list
    loads: list


# parsing

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise LoopError(f"continuation line without a line before it: '{raw.strip()}'")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element(line):
    tokens = line.split()
    kind = tokens[0][0].upper()
    positional = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        positional.append(token)
    if kind == "X":
        count = len(positional) - 1
    elif kind == "Q" and len(positional) in (4, 5):
        count = len(positional) - 1
    elif kind in TWO_NODES:
        count = 2
    elif kind in FOUR_NODES:
        count = 4
    else:
        raise LoopError(f"cannot read the element line '{line}'")
    if count < 1 or len(positional) < count:
        raise LoopError(f"cannot read the nodes of '{line}'")
    return Element(tokens[0], tokens[1:1 + count], tokens[1 + count:])


def read(text):
    """Subcircuits by lower-case name, and the lines outside them."""
    subckts, outside, current = {}, [], None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise LoopError(f"nested .subckt in {current.name}: '{line}'")
            tokens = line.split()
            if len(tokens) < 2:
                raise LoopError(f"a .subckt line without a name: '{line}'")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            if len(ports) != len(tokens) - 2:
                raise LoopError(f"{tokens[1]} takes parameters, which the flattening does not handle")
            current = Subckt(tokens[1], ports, [])
        elif word == ".ends":
            if current is None:
                raise LoopError(f"'{line}' without its .subckt")
            subckts[current.name.lower()] = current
            current = None
        elif current is not None:
            if word.startswith("."):
                raise LoopError(f"'{line}' inside {current.name} is not handled")
            current.body.append(line)
        else:
            outside.append(line)
    if current is not None:
        raise LoopError(f"{current.name} has no .ends")
    return subckts, outside


# flattening

def flatten(text, top=TOP):
    """The subcircuit top with our own subcircuits expanded and kit devices kept as X lines."""
    subckts, _ = read(text)
    if top.lower() not in subckts:
        raise LoopError(f"the netlist holds no subcircuit {top}")
    cell = subckts[top.lower()]
    elements = []

    def expand(cell, mapping, path):
        for line in cell.body:
            item = element(line)
            nodes = [local(node, mapping, path) for node in item.nodes]
            if item.kind == "X" and item.model.lower() in subckts:
                child = subckts[item.model.lower()]
                if len(item.rest) > 1:
                    raise LoopError(f"{item.name} passes parameters to {child.name}, which the flattening "
                                    "does not handle")
                if len(nodes) != len(child.ports):
                    raise LoopError(f"{item.name} gives {len(nodes)} nodes to {child.name}, which has "
                                    f"{len(child.ports)} ports")
                if len(path) > 20:
                    raise LoopError(f"{child.name} instantiates itself")
                inner = {port.lower(): node for port, node in zip(child.ports, nodes)}
                expand(child, inner, path + [item.name])
            else:
                # ngspice's own flat names put the kind letter in front of the path
                name = ".".join([item.name[0], *path, item.name]) if path else item.name
                elements.append(Element(name, nodes, item.rest))

    expand(cell, {port.lower(): port for port in cell.ports}, [])
    return cell.ports, elements


def extracted_name(node):
    """The name that an extraction gives a node of flatten(): x1.n becomes x1_n."""
    return node.replace(".", "_").lower()


def holds_cells(subckts, top=TOP):
    """Whether top, among the subcircuits that read() gave, instantiates any of them; a flat extraction does not."""
    return any(element(line).kind == "X" and element(line).model.lower() in subckts
               for line in subckts[top.lower()].body)


def local(node, mapping, path):
    if node == "0":
        return node
    if node.lower() in mapping:
        return mapping[node.lower()]
    return ".".join([*path, node]) if path else node


# the break

def on_line(node, net):
    name, wanted = node.lower(), net.lower()
    return name == wanted or name.startswith(wanted + "__")


def break_line(text, net=LINE, top=TOP):
    """A flat copy of top with the sources and drains on net moved to a net of their own.

    The moved terminals form the driving side and reach the rest of net (the load
    side) only through the probe, whose two ends are added to the ports.
    """
    ports, elements = flatten(text, top)
    if not any(on_line(node, net) for item in elements for node in item.nodes):
        raise LoopError(f"{top} holds no net {net}")
    used = {node.lower() for item in elements for node in item.nodes}
    drive = DRIVE
    while drive.lower() in used:
        drive += "_"

    drivers, loads, load = [], [], None
    for item in elements:
        hits = [index for index, node in enumerate(item.nodes) if on_line(node, net)]
        if not hits:
            continue
        mos = item.kind == "M" or (item.kind == "X" and item.model.lower() in MOS)
        moved = [index for index in hits if mos and index in (0, 2)]
        for index in moved:
            load = load or item.nodes[index]
            item.nodes[index] = drive
        if moved:
            drivers.append(item.name)
        if len(moved) < len(hits):
            loads.append(item.name)
    if not drivers:
        raise LoopError(f"no transistor drives {net} in {top}: no source or drain of a MOS device is on it")
    if not loads:
        raise LoopError(f"{net} in {top} carries only its drivers, so there is no load side to break to")

    # with RC extraction the drivers may sit on different pieces of the line; the probe goes to the
    # piece of the first, and the wire resistance between pieces is negligible next to the line's
    # megaohm impedance
    added = [drive] + ([] if load.lower() in {port.lower() for port in ports} else [load])
    lines = [f".subckt {top} {' '.join(ports + added)}", *(item.line() for item in elements), f".ends {top}"]
    return Break("\n".join(lines) + "\n", ports + added, drive, load, drivers, loads)


# loop gain

def tian(v_drive, v_load, i_probe, i_injected=1.0):
    """Loop gain from the voltage run (v_drive, v_load) and the current run (i_probe).

    Method of M. Tian et al., "Striving for small-signal stability", IEEE Circuits and
    Devices Magazine, 2001. The series probe runs from the driving side to the load side
    and its current i_probe flows the same way. The shunt source injects i_injected into
    the load side. The two ratios combine as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
    """
    v_drive, v_load, i_probe = (np.asarray(vector, dtype=complex) for vector in (v_drive, v_load, i_probe))
    voltage = -v_drive / v_load
    current = -i_probe / (i_probe + i_injected)
    return (voltage * current - 1) / (voltage + current + 2)


def margin(frequency, loop_gain):
    """Phase margin, unity-gain frequency and DC loop gain of a swept loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise LoopError("the loop gain needs one value per frequency and at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise LoopError("the loop gain holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("the frequencies must be positive and rising")

    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise LoopError("the loop gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    dc_db = float(gain_db[0])
    if dc_db < MIN_DC_GAIN_DB:
        raise LoopError(f"DC loop gain is {dc_db:.1f} dB at {frequency[0]:g} Hz, below {MIN_DC_GAIN_DB:g} dB, "
                        "so the loop is not in its operating state")

    above = magnitude > 1
    crossings = [index for index in range(1, len(magnitude)) if above[index - 1] != above[index]]
    if not crossings:
        raise LoopError(f"the loop gain never falls to unity up to {frequency[-1]:g} Hz "
                        f"({gain_db[-1]:.1f} dB there)")

    # every crossing counts, so a loop gain that rises past unity again is judged at its worst
    margins, frequencies = [], []
    for index in crossings:
        x = np.log10(frequency[index - 1:index + 1])
        fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
        frequencies.append(10 ** (x[0] + fraction * (x[1] - x[0])))
        margins.append(180.0 + phase[index - 1] + fraction * (phase[index] - phase[index - 1]))
    return {"phase_margin_deg": float(min(margins)), "unity_gain_hz": float(frequencies[0]),
            "loop_gain_db": dc_db}


def read_loop(path):
    """Frequency and loop gain from the wrdata file of the probe deck."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name} in {path.parent}")
    rows = path.read_text().splitlines()
    if not rows or rows[0].split() != COLUMNS:
        raise LoopError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS):
            raise LoopError(f"line {number} of {path} cannot be read: '{row.strip()}'")
        data.append(values)
    if len(data) < 2:
        raise LoopError(f"{path} holds {len(data)} frequencies")
    data = np.array(data)
    v_drive = data[:, 1] + 1j * data[:, 2]
    v_load = data[:, 3] + 1j * data[:, 4]
    i_probe = data[:, 5] + 1j * data[:, 6]
    return data[:, 0], tian(v_drive, v_load, i_probe)


# the deck

def deck(cut, vdd, temp=None, libraries=(), includes=(), params=None, code=16):
    """The probe deck on a broken copy, with OUT at 1.0 V and the trim at code."""
    nodes = {"vdd": "vdd", "vss": "0", "out": "out", cut.drive.lower(): "drive", cut.load.lower(): "load"}
    levels = iref.trim_levels(code, vdd)
    nodes.update({f"trim{bit}": f"trim{bit}" for bit in range(len(levels))})
    unknown = [port for port in cut.ports if port.lower() not in nodes]
    if unknown:
        raise LoopError(f"{TOP} has ports the probe deck does not know: {' '.join(unknown)}")

    head = [f".lib {name} {section}" for name, section in libraries]
    head += [f".include {Path(path).resolve()}" for path in includes]
    head += [f".param {name}={value}" for name, value in (params or {}).items()]
    if temp is not None:
        head.append(f".temp {temp}")
    return "\n".join([
        f"keel_iref loop gain at the gate line, {vdd} V, code {code}",
        spice.OPTIONS,
        *head,
        cut.netlist.rstrip(),
        f"Vdd vdd 0 {vdd}",
        "Vout out 0 1.0",
        *(f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(levels)),
        f"Xdut {' '.join(nodes[port.lower()] for port in cut.ports)} {TOP}",
        "Vprobe drive load 0 ac 1",
        "Iprobe 0 load 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let va_v = v(xdut.a)",
        "let vg_v = v(load)",
        "print va_v",
        "print vg_v",
        f"ac {SWEEP}",
        "alter vprobe acmag=0",
        "alter iprobe acmag=1",
        f"ac {SWEEP}",
        "set wr_vecnames",
        "set wr_singlescale",
        "let vd = ac1.v(drive)",
        "let vl = ac1.v(load)",
        "let ip = ac2.i(vprobe)",
        f"wrdata {RESULT} vd vl ip",
        ".endc",
        ".end",
        "",
    ])


def phase_margin(netlist, folder, vdd, temp=None, libraries=(), includes=(), params=None, code=16):
    """Break keel_iref at G, probe the loop in ngspice and return its figures with V(A)."""
    folder = Path(folder)
    cut = break_line(Path(netlist).read_text())
    found = spice.run(deck(cut, vdd, temp, libraries, includes, params, code), FIGURES, folder)
    frequency, loop_gain = read_loop(folder / RESULT)
    figures = margin(frequency, loop_gain)
    figures.update(found)
    return figures
