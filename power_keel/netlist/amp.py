"""keel_amp alone, the schematic that its layout is held to."""

from .iref import amplifier


def schematic(data, source="design/sizing.json"):
    lines = [f"* keel_amp, written by power_keel.netlist.amp from {source}; do not edit", *amplifier(data)]
    return "\n".join(lines) + "\n"
