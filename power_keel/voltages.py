"""Voltages across the devices of keel_iref at an operating point, against the kit's ratings and saturation."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import plan, sizing, spice, stab
from .netlist import iref

TOP = "keel_iref"

# SG13G2 Process Specification, sections 2.4 and 2.5: the hv gate is rated for 3.3 V
# from these lengths up
RATED_L_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
NPN = {"npn13g2"}
PASSIVE = {"rppd", "rsil", "rhigh", "cap_cmim", "ptap1", "ntap1"}
CODES = (0, 31)
MAXIMA = ("npn_vce_max_v", "npn_veb_reverse_max_v", "short_gate_max_v")
MINIMA = ("saturation_margin_v",)
FIGURES = MAXIMA + MINIMA

# PSP103's drain saturation voltage at the operating point, positive for both polarities
SATURATION = "vdss"
POLARITY = {"sg13_hv_nmos": 1.0, "sg13_hv_pmos": -1.0}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
LENGTH = re.compile(r"^l=([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$", re.IGNORECASE)


class VoltageError(RuntimeError):
    pass


# the netlist

def devices(text, top=TOP):
    """Ports of top and its flat elements, our own subcircuits expanded."""
    try:
        return stab.flatten(text, top)
    except stab.LoopError as error:
        raise VoltageError(str(error)) from None


def length_um(item):
    for token in item.rest[1:]:
        match = LENGTH.match(token)
        if match:
            return float(match.group(1)) * SCALE[match.group(2).lower()] * 1e6
    raise VoltageError(f"{item.name} gives no length l=")


def deck_node(node, ports):
    """ngspice's name of a flat node of top when top is instantiated as Xdut on the bench's nets."""
    if node == "0":
        return "0"
    if node.lower() in ports:
        return ports[node.lower()]
    return f"xdut.{node.lower()}"


# the operating point

def bench_nets(ports):
    nets = {"vdd": "vdd", "vss": "0", "out": "out"}
    nets.update({f"trim{bit}": f"trim{bit}" for bit in range(iref.BITS)})
    unknown = [port for port in ports if port.lower() not in nets]
    if unknown:
        raise VoltageError(f"{TOP} has ports the bench does not know: {' '.join(unknown)}")
    return {port.lower(): nets[port.lower()] for port in ports}


def deck(netlist, ports, nodes, code, vdd, temp=None, includes=(), extras=()):
    """One operating point at code that prints the voltage of every node as n0, n1 and so on.

    extras are (name, expression) pairs printed after the nodes, and their expressions may use n0, n1 and so on.
    """
    nets = bench_nets(ports)
    levels = iref.trim_levels(code, vdd)
    lines = [f"keel_iref device voltages at {vdd} V, code {code}", spice.OPTIONS]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f".include {Path(netlist).resolve()}",
              f"Vdd vdd 0 {vdd}",
              "Vout out 0 1.0",
              *(f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(levels)),
              f"Xdut {' '.join(nets[port.lower()] for port in ports)} {TOP}",
              ".control", "set num_threads=1", "op"]
    for index, node in enumerate(nodes):
        name = deck_node(node, nets)
        lines.append(f"let n{index} = {'0' if name == '0' else f'v({name})'}")
        lines.append(f"print n{index}")
    for name, expression in extras:
        lines += [f"let {name} = {expression}", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(netlist, folder, code, vdd, temp=None, includes=()):
    """Voltage of every node of the flat netlist, by its flat name."""
    return probed_point(netlist, folder, code, vdd, temp, includes)[0]


def probed_point(netlist, folder, code, vdd, temp=None, includes=(), probes=None):
    """Voltages of the nodes, as operating_point gives them, and the value of every probe (name: vector)."""
    probes = probes or {}
    ports, elements = devices(Path(netlist).read_text())
    nodes = sorted({node for item in elements for node in item.nodes})
    names = list(probes)
    extras = [(f"d{index}", probes[name]) for index, name in enumerate(names)]
    found = spice.run(deck(netlist, ports, nodes, code, vdd, temp, includes, extras),
                      [f"n{index}" for index in range(len(nodes))] + [name for name, _ in extras], folder)
    return ({node: found[f"n{index}"] for index, node in enumerate(nodes)},
            {name: found[f"d{index}"] for index, name in enumerate(names)})


# the walk

def walk(elements, voltages):
    """The largest Vce and reverse Veb of any npn13G2 and gate voltage of any short hv MOS, with the device."""
    def volt(item, node):
        if node == "0":
            return 0.0
        value = voltages.get(node)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise VoltageError(f"node {node} of {item.name} has no voltage in the operating point")
        return float(value)

    worst = {name: (None, None) for name in MAXIMA}

    def keep(name, value, device):
        if worst[name][0] is None or value > worst[name][0]:
            worst[name] = (value, device)

    npn = mos = 0
    for item in elements:
        if item.kind in "RC":
            continue
        model = item.model.lower()
        if item.kind != "X" or not model:
            raise VoltageError(f"{item.name} is a device kind the walk does not know")
        if model in NPN:
            if len(item.nodes) != 4:
                raise VoltageError(f"{item.name} has {len(item.nodes)} nodes, npn13G2 has four")
            collector, base, emitter = (volt(item, node) for node in item.nodes[:3])
            keep("npn_vce_max_v", collector - emitter, item.name)
            # a forward-biased junction has no reverse voltage
            keep("npn_veb_reverse_max_v", max(0.0, emitter - base), item.name)
            npn += 1
        elif model in RATED_L_UM:
            if len(item.nodes) != 4:
                raise VoltageError(f"{item.name} has {len(item.nodes)} nodes, {model} has four")
            drain, gate, source = (volt(item, node) for node in item.nodes[:3])
            if length_um(item) < RATED_L_UM[model] - 1e-9:
                keep("short_gate_max_v", max(abs(gate - source), abs(gate - drain)), item.name)
            mos += 1
        elif model not in PASSIVE:
            raise VoltageError(f"{item.name} is a {item.model}, a device kind the walk does not know")
    if not npn:
        raise VoltageError("the walk found no npn13G2")
    if not mos:
        raise VoltageError("the walk found no hv MOS")
    if worst["short_gate_max_v"][0] is None:
        worst["short_gate_max_v"] = (0.0, "none")
    return worst


# saturation

@dataclass(frozen=True)
class Stack:
    """A planned device or series stack found in the flat netlist, members from the top drain down."""

    label: str
    members: tuple
    polarity: float
    probe: str


def extracted_device(item, elements):
    """The one device of a flat extracted netlist that stands for the schematic's device item.

    It has item's model and length, its gate and bulk on item's nets and its drain and
    source on item's two, in either order; it comes back turned, if need be, so that
    its drain is item's.
    """
    drain, gate, source, bulk = (stab.extracted_name(node) for node in item.nodes)
    model, length = item.model.lower(), length_um(item)
    hits = []
    for other in elements:
        if other.kind != "X" or other.model.lower() != model or len(other.nodes) != 4:
            continue
        nodes = [node.lower() for node in other.nodes]
        if (nodes[1], nodes[3]) != (gate, bulk) or {nodes[0], nodes[2]} != {drain, source}:
            continue
        if abs(length_um(other) - length) > 1e-6:
            continue
        hits.append(other)
    if len(hits) != 1:
        label = ".".join(item.name.split(".")[1:]) or item.name
        raise VoltageError(f"the extracted netlist holds {len(hits)} {item.model} of l={length:g}u from {drain} "
                           f"to {source} with the gate on {gate} and the bulk on {bulk}, for {label}, not one")
    found = hits[0]
    if found.nodes[0].lower() != drain:
        found = stab.Element(found.name, [found.nodes[2], found.nodes[1], found.nodes[0], found.nodes[3]], found.rest)
    return found


def stacks(text, planned, top=TOP, schematic=None):
    """The flat devices of every planned Saturated entry, each cell found as its one instance in top.

    A flat extracted netlist holds no instance of the cells: there each device of the
    schematic (text of the hierarchical netlist) is found by its nets in text.
    """
    _, elements = devices(text, top)
    subckts, _ = stab.read(text)
    body = [stab.element(line) for line in subckts[top.lower()].body]
    flat = not stab.holds_cells(subckts, top)
    if flat:
        if schematic is None:
            raise VoltageError(f"{top} is flat, and no schematic names its devices")
        subckts, _ = stab.read(schematic)
        if top.lower() not in subckts:
            raise VoltageError(f"the schematic holds no subcircuit {top}")
        body = [stab.element(line) for line in subckts[top.lower()].body]
        _, named = devices(schematic, top)
    else:
        named = elements
    by_name = {item.name.lower(): item for item in named}
    found = []
    for entry in planned:
        instances = [item.name for item in body if item.kind == "X" and item.model.lower() == entry.cell.lower()]
        if len(instances) != 1:
            raise VoltageError(f"{top} holds {len(instances)} instances of {entry.cell}, not one")
        members = []
        for member in entry.members:
            item = by_name.get(f"x.{instances[0]}.x{member}".lower())
            if item is None:
                raise VoltageError(f"{entry.cell} has no device X{member}, which the plan lists as saturated")
            if item.model.lower() not in POLARITY or len(item.nodes) != 4:
                raise VoltageError(f"{item.name} is not an hv MOS with four nodes")
            members.append(extracted_device(item, elements) if flat else item)
        for upper, lower in zip(members, members[1:]):
            if upper.nodes[2].lower() != lower.nodes[0].lower() or upper.model.lower() != lower.model.lower():
                raise VoltageError(f"{upper.name} and {lower.name} do not form a series stack")
        # The stack's saturation voltage is its bottom device's, which sees the whole gate drive:
        # a common-gate stack acts as one device of the summed length.
        bottom = members[-1]
        # a device of a subcircuit is x.cell.name in the flat list, one of a flat netlist its own name
        path = (".".join(bottom.name.split(".")[1:]) if "." in bottom.name else bottom.name).lower()
        probe = f"@n.xdut.{path}.n{bottom.model.lower()}[{SATURATION}]"
        found.append(Stack(f"{instances[0]}.X{entry.name}", tuple(members),
                           POLARITY[bottom.model.lower()], probe))
    if not found:
        raise VoltageError("the plan lists no device that must be saturated")
    return found


def margins(found, voltages, saturation):
    """Vds - Vdsat (Vsd - Vsdsat for a PMOS) of every stack by its label, as (vds, vdsat, margin)."""
    if not found:
        raise VoltageError("no device that must be saturated was walked")
    result = {}
    for stack in found:
        ends = []
        top, bottom = stack.members[0], stack.members[-1]
        for item, node in ((top, top.nodes[0]), (bottom, bottom.nodes[2])):
            value = 0.0 if node == "0" else voltages.get(node)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise VoltageError(f"node {node} of {item.name} has no voltage in the operating point")
            ends.append(float(value))
        vdsat = saturation.get(stack.label)
        if (not isinstance(vdsat, (int, float)) or isinstance(vdsat, bool) or not math.isfinite(vdsat)
                or vdsat <= 0):
            raise VoltageError(f"{stack.label} has no saturation voltage in the operating point ({vdsat!r})")
        vds = stack.polarity * (ends[0] - ends[1])
        result[stack.label] = (vds, float(vdsat), vds - float(vdsat))
    return result


def least_margin(found):
    """The least margin of margins() and its stack, as (margin, label)."""
    if not found:
        raise VoltageError("no saturation margin to compare")
    label = min(found, key=lambda name: (found[name][2], name))
    return found[label][2], label


def planned_stacks(text, path, schematic=None):
    """The saturated devices that the sizing at path plans, found in the netlist text.

    schematic is the text of the hierarchical netlist, which names the devices of a flat one.
    """
    try:
        planned = plan.saturated_devices(sizing.load(path, macro=True))
    except (sizing.SizingError, plan.PlanError) as error:
        raise VoltageError(str(error)) from None
    return stacks(text, planned, schematic=schematic)


# the whole check

def combine(results):
    """The worst of each figure over several walks, each given as (label, walk); least for a margin."""
    if not results:
        raise VoltageError("no operating point was walked")
    worst = {}
    for label, found in results:
        for name, (value, device) in found.items():
            if name not in FIGURES:
                raise VoltageError(f"{name} is no figure of the devices bench")
            if name not in worst or (value < worst[name][0] if name in MINIMA else value > worst[name][0]):
                worst[name] = (value, f"{device} at {label}")
    return worst


def check(netlist, folder, vdd, temp=None, includes=(), codes=CODES, sizing_path="design/sizing.json",
          schematic=None):
    """Walk the operating points of every code and return the worst of each figure.

    schematic is the path of the hierarchical netlist, which names the devices when netlist is flat.
    """
    text = Path(netlist).read_text()
    _, elements = devices(text)
    found = planned_stacks(text, sizing_path, Path(schematic).read_text() if schematic else None)
    results = []
    for code in codes:
        voltages, saturation = probed_point(netlist, Path(folder) / f"code{code}", code, vdd, temp, includes,
                                            {stack.label: stack.probe for stack in found})
        walked = walk(elements, voltages)
        walked["saturation_margin_v"] = least_margin(margins(found, voltages, saturation))
        results.append((f"code {code}", walked))
    return combine(results)
