"""keel_mirror bench: copy ratios at the corner's G and VCP of keel_iref, from benches/mirror_bias.csv."""

import argparse
import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from power_keel import mirror  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mirror")
    parser.add_argument("--table", default=str(ROOT / mirror.TABLE))
    parser.add_argument("--sizing", default=str(ROOT / "design" / "sizing.json"))
    args = parser.parse_args(argv)

    def measure(netlist, includes, folder, corner, vdd, temp):
        counts = mirror.load_fingers(args.sizing)
        return mirror.bench(netlist, includes, folder, corner, vdd, temp, args.table, counts)

    return mirror.command("mirror", measure, mirror.FIGURES)


if __name__ == "__main__":
    sys.exit(main())
