"""Schematic of keel_iref and its subcells, from design/sizing.json."""

import numbers

from ..plan import groups_from_sizing, mirror_groups
from .core import SIZE as SEGMENT
from .core import core as core_schematic

PMOS = "sg13_hv_pmos"
NMOS = "sg13_hv_nmos"
PORTS = ("VDD", "VSS", "OUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4")
BITS = 5


def _mos(name, drain, gate, source, bulk, kind, w_um, l_um, fingers=1):
    return f"X{name} {drain} {gate} {source} {bulk} {kind} w={round(w_um, 3):.10g}u l={l_um:g}u ng={fingers}"


def mirror(data):
    """A, B, the fixed output part and the trim units, each with its cascode."""
    size = data["mirror"]
    width, length, cascode = size["finger_w_um"], size["l_um"], size["cascode_l_um"]
    copies = [(name, "OUT" if name == "F" else name, fingers) for name, fingers in mirror_groups(data).items()]
    lines = [".subckt keel_mirror VDD G VCP A B OUT T0 T1 T2 T3 T4"]
    stage = data["output"]["cascode"]
    for name, drain, fingers in copies:
        lines.append(_mos(f"M{name}", f"s{name.lower()}", "G", "VDD", "VDD", PMOS, fingers * width, length, fingers))
        if name == "F":
            # the output cascode sits in an n-well of its own on sf, so no junction of it follows VDD
            lines.append(_mos("MCF", drain, "VCP", "sf", "sf", PMOS, stage["fingers"] * stage["finger_w_um"],
                              stage["l_um"], stage["fingers"]))
        else:
            lines.append(_mos(f"MC{name}", drain, "VCP", f"s{name.lower()}", "VDD", PMOS, fingers * width, cascode,
                              fingers))
    lines.append(".ends")
    return lines


def amplifier(data):
    """PMOS-input folded cascode; INP (on the side of the load's diode) raises G."""
    amp, width = data["amplifier"], data["mirror"]["finger_w_um"]
    length, cascode = data["mirror"]["l_um"], data["mirror"]["cascode_l_um"]
    pair, sink, load, ncascode = amp["pair"], amp["sink"], amp["load"], amp["ncascode"]
    tail, load_fingers = amp["tail_fingers"], amp["load_fingers"]
    sink_w = sink["fingers"] * sink["finger_w_um"]
    return [
        ".subckt keel_amp VDD VSS G INP INN VBN VCN VCP",
        _mos("MT", "tail", "G", "VDD", "VDD", PMOS, tail * width, length, tail),
        _mos("MP1", "f1", "INP", "tail", "tail", PMOS, pair["w_um"], pair["l_um"], pair["ng"]),
        _mos("MP2", "f2", "INN", "tail", "tail", PMOS, pair["w_um"], pair["l_um"], pair["ng"]),
        *_stack("MN1", "f1", "VBN", "VSS", "VSS", NMOS, sink_w, sink["l_um"], sink.get("stack", 1), sink["fingers"]),
        *_stack("MN2", "f2", "VBN", "VSS", "VSS", NMOS, sink_w, sink["l_um"], sink.get("stack", 1), sink["fingers"]),
        _mos("MNC1", "d1", "VCN", "f1", "VSS", NMOS, ncascode["w_um"], ncascode["l_um"]),
        _mos("MNC2", "G", "VCN", "f2", "VSS", NMOS, ncascode["w_um"], ncascode["l_um"]),
        *_stack("ML1", "l1", "d1", "VDD", "VDD", PMOS, load["w_um"], load["l_um"], load.get("stack", 1), load_fingers),
        *_stack("ML2", "l2", "d1", "VDD", "VDD", PMOS, load["w_um"], load["l_um"], load.get("stack", 1), load_fingers),
        _mos("MLC1", "d1", "VCP", "l1", "VDD", PMOS, load_fingers * width, cascode, load_fingers),
        _mos("MLC2", "G", "VCP", "l2", "VDD", PMOS, load_fingers * width, cascode, load_fingers),
        ".ends",
    ]


def bias(data):
    """VBN, VCN and VCP from copies of the gate line; the VBN diode is one finger of the sinks."""
    fingers, width, length = data["bias"]["fingers"], data["mirror"]["finger_w_um"], data["mirror"]["l_um"]
    sink = data["amplifier"]["sink"]
    sink_stack = sink.get("stack", 1)
    vcn, vcp = data["bias"]["vcn_diode"], data["bias"]["vcp_diode"]
    return [
        ".subckt keel_bias VDD VSS G VBN VCN VCP",
        _mos("MBN", "VBN", "G", "VDD", "VDD", PMOS, fingers * width, length, fingers),
        *_stack("MNB", "VBN", "VBN", "VSS", "VSS", NMOS, sink["finger_w_um"], sink["l_um"], sink_stack),
        _mos("MBC", "VCN", "G", "VDD", "VDD", PMOS, fingers * width, length, fingers),
        *_stack("MNCN", "VCN", "VCN", "VSS", "VSS", NMOS, vcn["w_um"], vcn["l_um"], vcn.get("stack", 1)),
        *_stack("MPCP", "VCP", "VCP", "VDD", "VDD", PMOS, vcp["w_um"], vcp["l_um"], vcp.get("stack", 1)),
        *_stack("MNCP", "VCP", "VBN", "VSS", "VSS", NMOS, sink["finger_w_um"], sink["l_um"], sink_stack),
        ".ends",
    ]


def _stack(name, drain, gate, source, bulk, kind, w_um, l_um, count=1, fingers=1, numbered=False):
    """`count` devices in series from drain to source, one gate; a single device, unnumbered unless asked."""
    nodes = [drain] + [f"{name.lower()}_{index}" for index in range(1, count)] + [source]
    suffix = [""] if count == 1 and not numbered else [f"_{index + 1}" for index in range(count)]
    return [_mos(f"{name}{suffix[index]}", nodes[index], gate, nodes[index + 1], bulk, kind, w_um, l_um, fingers)
            for index in range(count)]


def trim(data):
    """Each trim unit to OUT when its TRIM input is high, else to VSS, through PMOS switches."""
    switch, inverter = data["switch"], data["inverter"]
    bits = " ".join(f"T{bit}" for bit in range(BITS))
    inputs = " ".join(f"TRIM{bit}" for bit in range(BITS))
    lines = [f".subckt keel_trim VDD VSS OUT {bits} {inputs}"]
    for bit in range(BITS):
        lines += [
            _mos(f"MIP{bit}", f"TRIMB{bit}", f"TRIM{bit}", "VDD", "VDD", PMOS, inverter["p_w_um"], inverter["p_l_um"]),
            _mos(f"MIN{bit}", f"TRIMB{bit}", f"TRIM{bit}", "VSS", "VSS", NMOS, inverter["n_w_um"], inverter["n_l_um"]),
            _mos(f"MSO{bit}", "OUT", f"TRIMB{bit}", f"T{bit}", "VDD", PMOS, switch["w_um"], switch["l_um"]),
            _mos(f"MSD{bit}", "VSS", f"TRIM{bit}", f"T{bit}", "VDD", PMOS, switch["w_um"], switch["l_um"]),
        ]
    lines.append(".ends")
    return lines


def startup(data):
    """Sense copy of G, the degenerated diode and its sink against the leak on PULLG, and the pull on G."""
    part, width, length = data["startup"], data["mirror"]["finger_w_um"], data["mirror"]["l_um"]
    sense, diode, sink, leak = (part[key] for key in ("sense_fingers", "diode", "sink", "leak"))
    resistor = part["resistor"]
    nets = ["src"] + [f"RS_{index}" for index in range(1, resistor["segments"])] + ["VSS"]
    return [
        ".subckt keel_startup VDD VSS G PULLG",
        _mos("MS", "sense", "G", "VDD", "VDD", PMOS, sense * width, length, sense),
        _mos("MD", "sense", "sense", "src", "VSS", NMOS, diode["w_um"], diode["l_um"]),
        *(f"XRS_{index + 1} {nets[index]} {nets[index + 1]} VSS {resistor['kind']} {SEGMENT}"
          for index in range(resistor["segments"])),
        _mos("MN", "PULLG", "sense", "VSS", "VSS", NMOS, sink["w_um"], sink["l_um"]),
        *_stack("ML", "PULLG", "VSS", "VDD", "VDD", PMOS, leak["w_um"], leak["l_um"], leak["stack"]),
        *pull_stack(data, "MP", "G", "PULLG", "VSS"),
        ".ends",
    ]


def trim_levels(code, vdd):
    """Voltages of TRIM0 to TRIM4 for a trim code, a set bit at vdd and a clear one at 0 V."""
    if isinstance(code, bool) or not isinstance(code, numbers.Real) or not float(code).is_integer():
        raise ValueError(f"trim code {code!r} is not a whole number")
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"trim code {int(code)} lies outside 0 to {2 ** BITS - 1}")
    return tuple(vdd if int(code) >> bit & 1 else 0.0 for bit in range(BITS))


def schematic(data, source="design/sizing.json"):
    if len(data["output"]["trim_fingers"]) != BITS:
        raise ValueError(f"keel_iref has {BITS} trim inputs, the sizing names {len(data['output']['trim_fingers'])} "
                         "trim units")
    groups = groups_from_sizing(data)
    cap = data["decoupling"]
    bits = " ".join(f"T{bit}" for bit in range(BITS))
    lines = [f"* keel_iref, written by power_keel.netlist.iref from {source}; do not edit",
             core_schematic(data["core"]["N"], groups, source).rstrip("\n")]
    lines += mirror(data) + amplifier(data) + bias(data) + trim(data) + startup(data)
    lines += [
        f".subckt keel_iref {' '.join(PORTS)}",
        "Xcore A B QB VSS keel_core",
        f"Xmirror VDD G VCP A B OUT {bits} keel_mirror",
        "Xamp VDD VSS G B A VBN VCN VCP keel_amp",
        "Xbias VDD VSS G VBN VCN VCP keel_bias",
        f"Xtrim VDD VSS OUT {bits} {' '.join(PORTS[3:])} keel_trim",
        "Xstartup VDD VSS G PULLG keel_startup",
    ]
    if cap["kind"] != "none":
        lines.append(f"XCG G VDD {cap['kind']} w={cap['w_um']:g}u l={cap['l_um']:g}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def pull_stack(data, name, drain, gate, source, numbered=False):
    """The start-up's pull device, its bulk on its source; the startup bench's replica is drawn here too."""
    size = data["startup"]["pull"]
    return _stack(name, drain, gate, source, source, NMOS, size["w_um"], size["l_um"], size["stack"],
                  numbered=numbered)


def pull_replica(data, source="design/sizing.json"):
    """The pull device between the startup bench's nets pull_drain and pull_gate and ground.

    The bench reads the channel current of the top device, Xpull_1, so a stack of
    one is numbered as well.
    """
    lines = [f"* replica of the start-up's pull device for benches/startup.sp, written by power_keel.netlist.iref "
             f"from {source}; do not edit",
             *pull_stack(data, "pull", "pull_drain", "pull_gate", "0", numbered=True)]
    return "\n".join(lines) + "\n"

