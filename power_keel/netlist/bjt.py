"""Schematic of keel_bjt, from the same array plan as its layout."""

from ..plan import BJT_CELL, array_plan, net_of

NPN = "npn13G2 Nx=1 le=0.9u we=0.07u"


def schematic(ratio, source="design/sizing.json"):
    plan = array_plan(ratio)
    lines = [
        f"* {BJT_CELL}, written by power_keel.netlist.bjt from {source}; do not edit",
        f".subckt {BJT_CELL} QA QB VSS",
    ]
    counts = {}
    for row in plan:
        for role in row:
            counts[role] = counts.get(role, 0) + 1
            net = net_of(role)
            lines.append(f"XQ{role}_{counts[role]} {net} {net} VSS VSS {NPN}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
