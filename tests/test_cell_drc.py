import pytest

import test_bias_layout
import test_startup_layout
import test_trim_layout
from power_keel.layout import bias, startup, trim


# the kit's DRC on resized cells, which signoff does not see, in one run of the deck:
# keel_bias with odd copies and other stacks, keel_trim with a wide switch and a long
# NMOS gate, keel_startup with other counts of fingers, stacks and segments

@pytest.fixture(scope="module")
def resized_drc(kit_drc_row, tmp_path_factory):
    designs = {
        "bias": bias.build(test_bias_layout.resized(fingers=3, sink_stack=3, vcn_stack=1, vcp_stack=2)),
        "trim": trim.build(test_trim_layout.resized(*test_trim_layout.WIDE)),
        "startup": startup.build(test_startup_layout.startup_of(sense_fingers=7, leak=2, pull=3, segments=12)),
    }
    return kit_drc_row(designs, tmp_path_factory.mktemp("resized_cells"), "resized_cells")


@pytest.mark.parametrize("cell, rules", [("bias", test_bias_layout.RULES), ("trim", test_trim_layout.RULES),
                                         ("startup", test_startup_layout.RULES)])
def test_resized_cell_is_drc_clean(resized_drc, cell, rules):
    known, found = resized_drc
    assert rules <= known, f"the DRC report lacks rules {sorted(rules - known)}"
    assert found[cell] == {}, f"DRC of the resized keel_{cell} violates {found[cell]}"
