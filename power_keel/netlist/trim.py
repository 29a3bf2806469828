"""keel_trim alone, the schematic that its layout is held to."""

from .iref import trim


def schematic(data, source="design/sizing.json"):
    lines = [f"* keel_trim, written by power_keel.netlist.trim from {source}; do not edit", *trim(data)]
    return "\n".join(lines) + "\n"
