"""keel_bias bench: VBN, VCN and VCP at the corner's G of keel_iref, from benches/mirror_bias.csv."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from power_keel import bias, optable  # noqa: E402

if __name__ == "__main__":
    sys.exit(optable.table_command("bias", bias.bench, bias.FIGURES, (bias.BiasError,)))
