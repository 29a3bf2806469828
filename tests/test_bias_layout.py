import copy
import json
import re
from pathlib import Path

import pytest
from laygo2.object.database import Design

import mos_devices
from power_keel import cli
from power_keel.layout import bias, mos
from power_keel.layout.templates import LIBNAME
from power_keel.netlist import bias as bias_netlist
from power_keel.netlist import iref

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
README = (ROOT / "README.md").read_text()

# rules whose absence from the report would mean that the deck did not check the cell
RULES = {"Act.b", "Gat.b", "Cnt.b", "M1.b", "M2.b", "M3.b", "V1.c1", "V2.c1", "NW.b1", "TGO.b", "TGO.e", "LU.a",
         "LU.b"}


def resized(fingers=None, sink_stack=None, vcn_stack=None, vcp_stack=None, vcp_w=None):
    data = copy.deepcopy(DESIGN)
    for table, key, value in ((data["bias"], "fingers", fingers), (data["amplifier"]["sink"], "stack", sink_stack),
                              (data["bias"]["vcn_diode"], "stack", vcn_stack),
                              (data["bias"]["vcp_diode"], "stack", vcp_stack),
                              (data["bias"]["vcp_diode"], "w_um", vcp_w)):
        if value is not None:
            table[key] = value
    return data


def schematic_devices(data):
    return mos_devices.schematic_devices(iref.bias(data))


def layout_devices(design):
    return mos_devices.layout_devices(design.params["pmos"] + design.params["nmos"])


@pytest.fixture(scope="module")
def design():
    return bias.build(DESIGN)


# devices and connections

def test_every_device_of_the_schematic_is_placed(design):
    assert layout_devices(design) == schematic_devices(DESIGN)


@pytest.mark.parametrize("change", [
    {"fingers": 3, "sink_stack": 3, "vcn_stack": 1, "vcp_stack": 2},
    {"fingers": 2, "sink_stack": 1, "vcn_stack": 3},
])
def test_counts_and_stacks_follow_the_sizing(change):
    data = resized(**change)
    assert layout_devices(bias.build(data)) == schematic_devices(data)


def test_series_devices_share_their_middle_column(design):
    placed = {item.part.name: item for item in design.params["nmos"]}
    pitch = mos.finger_pitch(8000)
    assert placed["XMNB_2"].x - placed["XMNB_1"].x == pitch
    assert placed["XMNCP_2"].x - placed["XMNB_2"].x == pitch
    assert placed["XMNCN_1"].x - placed["XMNCN_2"].x == pitch


def test_ports_are_labelled_on_metal2_or_above(design):
    pins = {pin.netname: pin.layer[0] for pin in design.pins.values()}
    assert set(pins) == set(bias.PORTS)
    assert all(layer_name in ("Metal2", "Metal3") for layer_name in pins.values())


def test_readme_device_table_is_the_schematics():
    section = README.split("## keel_bias", 1)[1].split("\n## ", 1)[0]
    rows = re.findall(r"^\| (X[^|]+) \| (sg13_hv_[np]mos) \| ([\d.]+) \| ([\d.]+) \| (\d+) \| (\d+) \|$", section,
                      re.MULTILINE)
    printed = {name: (kind, f"{w}u", f"{l}u", int(ng), int(count))
               for names, kind, w, l, ng, count in rows for name in names.split(", ")}
    stacks = {}
    for name, kind, _, _, w, l, ng in schematic_devices(DESIGN):
        entry = stacks.setdefault(name.split("_")[0], [f"sg13_hv_{kind}mos", w, l, ng, 0])
        entry[4] += 1
    assert printed == {name: tuple(entry) for name, entry in stacks.items()}


def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "netlist" / "keel_bias.spice").read_text() == bias_netlist.schematic(DESIGN)


# refusals

def test_tracks_just_inside_the_clearance_are_refused():
    apart = [(0, 0, 5000, "VBN"), (bias.TRACK_CLEARANCE, 0, 5000, "VCN"), (0, 0, 1000, "VBN")]
    bias.check_tracks(apart)
    close = [(0, 0, 5000, "VBN"), (bias.TRACK_CLEARANCE - 5, 0, 5000, "VCN")]
    with pytest.raises(bias.BiasError, match="tracks of VBN and VCN"):
        bias.check_tracks(close)


def test_diode_narrower_than_a_contact_is_refused():
    bias.build(resized(vcp_w=0.3))
    with pytest.raises(ValueError, match="narrower than a contact"):
        bias.build(resized(vcp_w=0.295))


def test_gates_with_no_diode_of_their_own_are_refused():
    stray = bias.Part("XMX", "nmosHV", ("VCP", "VSS"), "VBN", 3.83, 8)
    with pytest.raises(bias.BiasError, match="gates of XMX on VBN reach neither"):
        bias._gates(Design(name="stray", libname=LIBNAME), bias._place_row([stray], 0))


def test_off_grid_diode_is_refused():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        bias.build(resized(vcp_w=0.383))


# the command

def run(capsys, *args):
    status = cli.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_command_writes_layout_and_schematic(capsys, tmp_path):
    gds, spice = tmp_path / "keel_bias.gds", tmp_path / "keel_bias.spice"
    status, out, err = run(capsys, "bias", "--sizing", ROOT / "design" / "sizing.json", "--gds", gds,
                           "--spice", spice)
    assert status == 0, err
    assert "keel_bias: 9 devices" in out
    assert gds.stat().st_size > 0
    assert spice.read_text() == bias_netlist.schematic(DESIGN, str(ROOT / "design" / "sizing.json"))


@pytest.mark.parametrize("change, message", [
    (lambda data: data["bias"]["vcn_diode"].pop("stack"), "'bias.vcn_diode.stack' is missing"),
    (lambda data: data["amplifier"]["sink"].update(stack="2"), "amplifier.sink.stack must be a whole number"),
])
def test_command_with_a_bad_stack_leaves_its_outputs(capsys, sizing_copy, tmp_path, change, message):
    gds, spice = tmp_path / "keel_bias.gds", tmp_path / "keel_bias.spice"
    for path in (gds, spice):
        path.write_text("old\n")
    status, _, err = run(capsys, "bias", "--sizing", sizing_copy(change), "--gds", gds, "--spice", spice)
    assert status == 2
    assert message in err
    assert gds.read_text() == spice.read_text() == "old\n"


def test_command_with_a_folder_for_its_schematic_writes_nothing(capsys, tmp_path):
    gds = tmp_path / "keel_bias.gds"
    status, _, err = run(capsys, "bias", "--gds", gds, "--spice", tmp_path)
    assert status == 2
    assert f"--spice {tmp_path} is a folder" in err
    assert not gds.exists()
