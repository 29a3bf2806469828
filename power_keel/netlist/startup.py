"""keel_startup alone, the schematic that its layout is held to."""

from .iref import startup


def schematic(data, source="design/sizing.json"):
    lines = [f"* keel_startup, written by power_keel.netlist.startup from {source}; do not edit", *startup(data)]
    return "\n".join(lines) + "\n"
