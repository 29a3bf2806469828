"""Records the operating points of tests/cases/voltages_tt_3v6.json.

tests/cases/keel_iref_inverter_l05.spice is netlist/keel_iref.spice of commit 5c769a4,
whose trim inverters' NMOS have L = 0.5 um. Run from the project's root:
python3 tests/cases/record_voltages.py
"""

import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from power_keel import voltages  # noqa: E402

CASES = ROOT / "tests" / "cases"
TYPICAL = ".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerHBT.lib hbt_typ\n.lib cornerCAP.lib cap_typ\n"


def main():
    netlist = CASES / "keel_iref_inverter_l05.spice"
    record = {"netlist": netlist.name, "corner": "tt", "vdd": 3.6, "temp": 27}
    with tempfile.TemporaryDirectory(prefix="keel_voltages_") as folder:
        header = Path(folder) / "tt.lib"
        header.write_text(TYPICAL)
        for code in voltages.CODES:
            record[f"code {code}"] = voltages.operating_point(netlist, Path(folder) / f"code{code}", code, 3.6, 27,
                                                              includes=[header])
    (CASES / "voltages_tt_3v6.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")


if __name__ == "__main__":
    main()
