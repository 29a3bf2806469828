"""keel_iref stab bench: phase margin of the amplifier loop, broken at G in a copy of the netlist."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from power_keel import spice, stab  # noqa: E402

FIGURES = ["phase_margin_deg", "loop_gain_db", "unity_gain_hz", "va_v"]


def main():
    try:
        netlist, header, folder, vdd, temp = spice.signoff_inputs()
    except spice.SpiceError as error:
        print(f"stab: {error}", file=sys.stderr)
        return 2

    try:
        figures = stab.phase_margin(netlist, folder, vdd, temp, includes=[header])
    except (spice.SpiceError, stab.LoopError) as error:
        print(f"stab: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
