"""keel_iref devices bench: voltages across the npn13G2 units and the short hv MOS at codes 0 and 31."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from power_keel import spice, voltages  # noqa: E402


def main():
    try:
        netlist, header, folder, vdd, temp = spice.signoff_inputs()
    except spice.SpiceError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 2

    try:
        worst = voltages.check(netlist, folder, vdd, temp, includes=[header])
    except (spice.SpiceError, voltages.VoltageError, OSError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1

    for name in voltages.FIGURES:
        value, device = worst[name]
        print(f"{name} = {value:.6g}")
        print(f"set by {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
