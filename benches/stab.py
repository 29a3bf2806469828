"""keel_iref stab bench: phase margin of the amplifier loop, broken at G in a copy of the netlist."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from power_keel import spice, stab  # noqa: E402

FIGURES = ["phase_margin_deg", "loop_gain_db", "unity_gain_hz", "va_v"]


def measure(netlist, includes, folder, corner, vdd, temp):
    return stab.phase_margin(netlist, folder, vdd, temp, includes=includes)


if __name__ == "__main__":
    sys.exit(spice.command_bench("stab", measure, FIGURES, (stab.LoopError,), corner=False))
