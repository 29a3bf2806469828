"""keel_startup bench: release of the pull device against the schematic's, from benches/mirror_bias.csv."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from power_keel import optable, startup  # noqa: E402

if __name__ == "__main__":
    sys.exit(optable.table_command("startupcell", startup.cell_bench, startup.FIGURES, (startup.StartupError,),
                                   sizing=optable.load_sizing))
