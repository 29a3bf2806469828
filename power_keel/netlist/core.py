"""Schematics of keel_res and keel_core, from the same row plan as their layouts."""

from ..plan import ENDS, RES_CELL, RES_PORTS, SEGMENT_L_NM, SEGMENT_W_NM, row_plan
from .bjt import schematic as bjt_schematic

SIZE = f"w={SEGMENT_W_NM / 1000:g}u l={SEGMENT_L_NM / 1000:g}u b=0"


def resistor_block(groups, source="design/sizing.json", cell=RES_CELL):
    plan = row_plan(groups)
    lines = [
        f"* {cell}, written by power_keel.netlist.core from {source}; do not edit",
        f".subckt {cell} {' '.join(RES_PORTS)}",
    ]
    chains = {}
    for name, kind in plan:
        chains.setdefault(name, []).append(kind)
    for name in sorted(chains):
        kinds = chains[name]
        if name == "D":
            lines += [f"XRD_{index + 1} VSS VSS VSS {kind} {SIZE}" for index, kind in enumerate(kinds)]
            continue
        first, last = ENDS[name]
        nets = [first] + [f"{name}_{index + 1}" for index in range(len(kinds) - 1)] + [last]
        lines += [f"X{name}_{index + 1} {nets[index]} {nets[index + 1]} VSS {kind} {SIZE}"
                  for index, kind in enumerate(kinds)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def core(ratio, groups, source="design/sizing.json"):
    lines = [
        f"* keel_core, written by power_keel.netlist.core from {source}; do not edit",
        bjt_schematic(ratio, source).rstrip("\n"),
        resistor_block(groups, source).rstrip("\n"),
        ".subckt keel_core A B QB VSS",
        "Xbjt A QB VSS keel_bjt",
        f"Xres {' '.join(RES_PORTS)} {RES_CELL}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"
