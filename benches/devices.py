"""keel_iref devices bench: voltages across the npn13G2 units and the short hv MOS, and the least saturation margin, at codes 0 and 31."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from power_keel import spice, voltages  # noqa: E402


def measure(netlist, includes, folder, corner, vdd, temp):
    # the hierarchical netlist names the devices of a flat extracted one
    worst = voltages.check(netlist, folder, vdd, temp, includes=includes, sizing_path=ROOT / "design" / "sizing.json",
                           schematic=ROOT / "netlist" / "keel_iref.spice")
    for name in voltages.FIGURES:
        print(f"{name} set by {worst[name][1]}")
    return {name: value for name, (value, _) in worst.items()}


if __name__ == "__main__":
    sys.exit(spice.command_bench("devices", measure, voltages.FIGURES, (voltages.VoltageError,), corner=False))
