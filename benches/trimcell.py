"""keel_trim bench: trim nodes in both states and the headroom of the trim units, from benches/mirror_bias.csv."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from power_keel import mirror, optable, trim  # noqa: E402

if __name__ == "__main__":
    sys.exit(optable.table_command("trimcell", trim.bench, trim.FIGURES, (trim.TrimError, mirror.MirrorError),
                                   sizing=mirror.load_fingers))
