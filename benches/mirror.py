"""keel_mirror bench: copy ratios at the corner's G and VCP of keel_iref, from benches/mirror_bias.csv."""

import argparse
import os
import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from power_keel import mirror, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mirror")
    parser.add_argument("--table", default=str(ROOT / mirror.TABLE))
    parser.add_argument("--sizing", default=str(ROOT / "design" / "sizing.json"))
    args = parser.parse_args(argv)

    try:
        netlist, header, folder, vdd, temp = spice.signoff_inputs()
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"mirror: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    except spice.SpiceError as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 2

    try:
        counts = mirror.load_fingers(args.sizing)
        figures = mirror.bench(netlist, [header], folder, corner, vdd, temp, args.table, counts)
    except (spice.SpiceError, mirror.MirrorError, OSError) as error:
        print(f"mirror: {error}", file=sys.stderr)
        return 1

    for name in mirror.FIGURES:
        print(f"{name} = {figures[name]:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
