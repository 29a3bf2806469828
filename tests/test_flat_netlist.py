import pytest
from flat import extracted_copy

from power_keel import voltages, wells

from conftest import ROOT

NETLIST = ROOT / "netlist" / "keel_iref.spice"
SIZING = ROOT / "design" / "sizing.json"
TYPICAL = ".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerHBT.lib hbt_typ\n.lib cornerCAP.lib cap_typ\n"
WELLS = [wells.Well("keel_mirror", "sf", 50.4, 28.44, (0, 0, 7.5, 6.72)),
         wells.Well("keel_amp", "tail", 414.6912, 86.16, (0, 0, 28.56, 14.52))]


# devices of a flat netlist by their nets

def test_every_planned_device_is_found_in_a_flat_copy_with_its_drain_first():
    schematic = NETLIST.read_text()
    named = {stack.label: stack for stack in voltages.planned_stacks(schematic, SIZING)}
    flat = {stack.label: stack for stack in voltages.planned_stacks(extracted_copy(schematic), SIZING, schematic)}
    assert list(flat) == list(named)
    for label, stack in flat.items():
        expected = [[node if "." not in node else node.replace(".", "_").lower() for node in member.nodes]
                    for member in named[label].members]
        assert [[node.lower() for node in member.nodes] for member in stack.members] == \
            [[node.lower() for node in nodes] for nodes in expected]
        assert stack.probe.startswith("@n.xdut.x") and stack.probe.count(".") == 3


def test_a_flat_netlist_without_its_schematic_is_refused():
    with pytest.raises(voltages.VoltageError, match="flat, and no schematic"):
        voltages.planned_stacks(extracted_copy(NETLIST.read_text()), SIZING)


@pytest.mark.parametrize("change, message", [
    ({"drop": {"x.xmirror.xmcf"}}, "holds 0 sg13_hv_pmos .* for Xmirror.XMCF, not one"),
    ({"twin": {"x.xamp.xmn1_2"}}, "holds 2 sg13_hv_nmos .* for Xamp.XMN1_2, not one"),
    ({"longer": {"x.xbias.xmbn"}}, "holds 0 sg13_hv_pmos of l=4u .* for Xbias.XMBN, not one"),
])
def test_a_device_the_flat_netlist_does_not_hold_once_is_refused(change, message):
    schematic = NETLIST.read_text()
    with pytest.raises(voltages.VoltageError, match=message):
        voltages.planned_stacks(extracted_copy(schematic, **change), SIZING, schematic)


def test_flat_copy_gives_the_margins_of_the_schematic(tmp_path):
    header = tmp_path / "tt.lib"
    header.write_text(TYPICAL)
    flat = tmp_path / "flat.spice"
    flat.write_text(extracted_copy(NETLIST.read_text()))
    named = voltages.check(NETLIST, tmp_path / "named", 3.3, 27, [header], sizing_path=SIZING)
    found = voltages.check(flat, tmp_path / "flat", 3.3, 27, [header], sizing_path=SIZING, schematic=NETLIST)
    for name in voltages.FIGURES:
        assert found[name][0] == pytest.approx(named[name][0], abs=1e-6)
    assert found["saturation_margin_v"][1] == named["saturation_margin_v"][1]


# wells of a flat netlist

def test_junctions_of_a_flat_copy_go_on_the_flat_nets_of_top():
    schematic = NETLIST.read_text()
    text = extracted_copy(schematic)
    made = wells.junctions(text, WELLS, schematic=schematic)
    copy = wells.with_junctions(text, made)
    assert [(junction.host, junction.node, junction.paths) for junction in made] == \
        [("keel_iref", "xmirror_sf", ("",)), ("keel_iref", "xamp_tail", ("",))]
    assert "XNWELL1_Xmirror_sf xmirror_sf 0 ddnwpsub ab=50.4p pb=28.44u" in copy.splitlines()
    lines, names = wells.probes(made)
    assert "-@d.xdut.xnwell1_xmirror_sf.doutcaparea[vd]" in lines[0]
    assert [name for _, _, name, _ in names] == ["nwell0_top_v", "nwell1_top_v"]


def test_flat_junctions_without_the_schematic_are_refused():
    with pytest.raises(wells.WellError, match="no schematic names the instances"):
        wells.junctions(extracted_copy(NETLIST.read_text()), WELLS)


def test_flat_well_on_a_net_the_copy_lacks_is_refused():
    schematic = NETLIST.read_text()
    extra = wells.Well("keel_mirror", "nowhere", 1.0, 4.0, (0, 0, 1, 1))
    with pytest.raises(wells.WellError, match="has no net xmirror_nowhere"):
        wells.junctions(extracted_copy(schematic), [*WELLS, extra], schematic=schematic)


def test_flat_pmos_bulk_without_a_well_is_refused():
    schematic = NETLIST.read_text()
    with pytest.raises(wells.WellError, match="PMOS bulks on xamp_tail"):
        wells.junctions(extracted_copy(schematic), WELLS[:1], schematic=schematic)
