"""Devices of a schematic subcircuit and of a cell drawn from bias.Part, in one form to compare."""

import re

DEVICE = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) \S+ sg13_hv_([np])mos w=(\S+) l=(\S+) ng=(\d+)$")


def schematic_devices(lines):
    """Name, kind, the two channel nets, gate, w, l and ng of every MOS line."""
    found = set()
    for line in lines:
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, kind, w, l, ng = match.groups()
            found.add((name, kind, frozenset((drain, source)), gate, w, l, int(ng)))
    return found


def layout_devices(placed):
    """The same of every placed part."""
    return {(item.part.name, item.part.device[0], frozenset(item.part.columns), item.part.gate, item.part.params["w"],
             item.part.params["l"], item.part.fingers) for item in placed}
