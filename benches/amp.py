"""keel_amp bench: offset, gain and unity-gain frequency at the bias of keel_iref, from benches/mirror_bias.csv."""

import sys
from pathlib import Path

# the project under test, which in a fault copy is the patched one
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from power_keel import amp, optable  # noqa: E402

if __name__ == "__main__":
    sys.exit(optable.table_command("amp", amp.bench, amp.FIGURES, (amp.AmpError,)))
