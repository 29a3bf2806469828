"""keel_iref psrr bench: psrr.sp on a copy of the netlist with the kit's NWell diode of every well off VDD."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from power_keel import spice, wells  # noqa: E402

DECK = Path(__file__).resolve().parent / "psrr.sp"
FIGURES = ["psrr_1mhz_db", "out_ua", "va_v"]
LAYOUTS = ("build/gds/keel_mirror.gds", "build/gds/keel_amp.gds")
COPY = "keel_iref_wells.spice"
SCHEMATIC = Path(__file__).resolve().parent.parent / "netlist" / "keel_iref.spice"


def deck(netlist, includes, vdd, temp, lines):
    """psrr.sp on netlist at vdd and temp, with lines added at the end of its control block."""
    title, _, body = spice.bench_deck(DECK, [*includes, netlist], libs=()).partition("\n")
    head, tail = body.rsplit(".endc", 1)
    return "\n".join([title, f".param vdd={vdd}", f".temp {temp}", head.rstrip(), *lines, ".endc" + tail])


def measure(netlist, includes, folder, corner, vdd, temp, layouts=LAYOUTS):
    # the hierarchical netlist names the instances of a flat extracted one
    copy = Path(folder) / COPY
    made = wells.write_copy(netlist, layouts, copy, SCHEMATIC.read_text())

    lines, names = wells.probes(made)
    values = spice.run(deck(copy, includes, vdd, temp, lines),
                       FIGURES + [name for _, _, *pair in names for name in pair], folder)
    for junction, path, volts, farads in names:
        well = junction.well
        print(f"NWell diode {junction.name} in {path or junction.host} ({well.cell}) on {junction.node or well.net}: "
              f"{well.area_um2:.3f} um2, {well.perimeter_um:.3f} um, {values[farads] * 1e15:.3f} fF "
              f"at {values[volts]:.4f} V reverse")
    return values


if __name__ == "__main__":
    layouts = sys.argv[1:] or LAYOUTS
    sys.exit(spice.command_bench(
        "psrr", lambda *inputs: measure(*inputs, layouts=layouts), FIGURES, (wells.WellError,), corner=False))
