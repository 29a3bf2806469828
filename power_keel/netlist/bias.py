"""keel_bias alone, the schematic that its layout is held to."""

from .iref import bias


def schematic(data, source="design/sizing.json"):
    lines = [f"* keel_bias, written by power_keel.netlist.bias from {source}; do not edit", *bias(data)]
    return "\n".join(lines) + "\n"
