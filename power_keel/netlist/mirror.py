"""keel_mirror alone, the schematic that its layout is held to."""

from .iref import mirror


def schematic(data, source="design/sizing.json"):
    lines = [f"* keel_mirror, written by power_keel.netlist.mirror from {source}; do not edit", *mirror(data)]
    return "\n".join(lines) + "\n"
