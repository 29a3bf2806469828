import copy
import json
from pathlib import Path

import pytest
from laygo2.object.database import Design

import mos_devices
from cells import readme_devices, run, schematic_devices, stacks
from power_keel.layout import mos, resistors, startup
from power_keel.layout.templates import LIBNAME
from power_keel.netlist import iref
from power_keel.netlist import startup as startup_netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
README = (ROOT / "README.md").read_text()

# rules whose absence from the report would mean that the deck did not check the cell
RULES = {"Act.b", "Gat.b", "Cnt.b", "M1.b", "M2.b", "M3.b", "V1.c1", "V2.c1", "NW.b1", "TGO.b", "LU.a", "LU.b"}


def startup_of(**changes):
    """A copy of the sizing with startup.sense_fingers, leak.stack, pull.stack or resistor.segments changed."""
    data = copy.deepcopy(DESIGN)
    part = data["startup"]
    tables = {"sense_fingers": (part, "sense_fingers"), "leak": (part["leak"], "stack"),
              "pull": (part["pull"], "stack"), "segments": (part["resistor"], "segments")}
    for name, value in changes.items():
        table, key = tables[name]
        table[key] = value
    return data


def schematic_parts(data):
    """MOS devices of keel_startup in the schematic, and the count of its resistor segments."""
    lines = iref.startup(data)
    return schematic_devices(lines), sum(line.startswith("XRS_") for line in lines)


def layout_parts(design):
    return mos_devices.layout_devices(design.params["pmos"] + design.params["nmos"]), len(design.params["segments"])


@pytest.fixture(scope="module")
def design():
    return startup.build(DESIGN)


# devices and connections

def test_every_device_of_the_schematic_is_placed(design):
    assert layout_parts(design) == schematic_parts(DESIGN)


@pytest.mark.parametrize("changes", [
    {"sense_fingers": 7, "leak": 2, "pull": 3, "segments": 12},
    {"sense_fingers": 4, "leak": 1, "pull": 1, "segments": 1},
    {"sense_fingers": 10, "segments": 40},
])
def test_counts_and_stacks_follow_the_sizing(changes):
    data = startup_of(**changes)
    assert layout_parts(startup.build(data)) == schematic_parts(data)


def test_series_devices_share_their_middle_column(design):
    placed = {item.part.name: item for item in design.params["pmos"] + design.params["nmos"]}
    pitch = mos.finger_pitch(8000)
    assert placed["XML_2"].x - placed["XML_3"].x == pitch
    assert placed["XML_1"].x - placed["XML_2"].x == pitch
    assert placed["XMP_2"].x - placed["XMP_1"].x == pitch


@pytest.mark.parametrize("count", [1, 2, 23])
def test_chain_runs_through_every_segment_once(count):
    design = Design(name="chain", libname=LIBNAME)
    xs, end = startup._segments(design, "rppd", count, 0)
    links = [tuple(element.xy.flatten()) for element in design.rects.values()]
    heads = {side: box for side, box in (("upper", resistors.PLUS_M1["rppd"]),
                                         ("lower", resistors.MINUS_M1["rppd"]))}

    def head(index, side):
        x0, y0, x1, y1 = heads[side]
        return (xs[index] + x0, y0, xs[index] + x1, y1)

    def touches(box, other):
        return box[0] <= other[2] and other[0] <= box[2] and box[1] <= other[3] and other[1] <= box[3]

    # in at the upper head of the first segment, out at the other head of each
    side = "lower"
    for index in range(count - 1):
        joined = [link for link in links if touches(link, head(index, side))]
        assert len(joined) == 1 and touches(joined[0], head(index + 1, side))
        assert not touches(joined[0], head(index + 1, "upper" if side == "lower" else "lower"))
        side = "upper" if side == "lower" else "lower"
    assert len(links) == count - 1
    assert end == head(count - 1, side)


def test_ports_are_labelled_on_metal2_or_above(design):
    pins = {pin.netname: pin.layer[0] for pin in design.pins.values()}
    assert set(pins) == set(startup.PORTS)
    assert all(layer_name in ("Metal2", "Metal3") for layer_name in pins.values())


def test_readme_device_table_is_the_schematics():
    assert readme_devices(README, "## keel_startup") == stacks(schematic_devices(iref.startup(DESIGN)))


def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "netlist" / "keel_startup.spice").read_text() == startup_netlist.schematic(DESIGN)


# refusals

def test_leak_stack_beyond_the_guard_ring_is_refused():
    with pytest.raises(startup.StartupError, match="no place of the PMOS row .* no gate of the leak stack"):
        startup.build(startup_of(sense_fingers=16, segments=1))


# the command

def test_command_writes_layout_and_schematic(capsys, tmp_path):
    gds, spice = tmp_path / "keel_startup.gds", tmp_path / "keel_startup.spice"
    status, out, err = run(capsys, "startup", "--sizing", ROOT / "design" / "sizing.json", "--gds", gds,
                           "--spice", spice)
    assert status == 0, err
    assert "keel_startup: 8 devices and 23 rppd segments" in out
    assert gds.stat().st_size > 0
    assert spice.read_text() == startup_netlist.schematic(DESIGN, str(ROOT / "design" / "sizing.json"))


def test_command_with_a_bad_sizing_leaves_its_outputs(capsys, sizing_copy, tmp_path):
    gds, spice = tmp_path / "keel_startup.gds", tmp_path / "keel_startup.spice"
    for path in (gds, spice):
        path.write_text("old\n")
    sizing = sizing_copy(lambda data: data["startup"]["resistor"].update(segments=0))
    status, _, err = run(capsys, "startup", "--sizing", sizing, "--gds", gds, "--spice", spice)
    assert status == 2
    assert "startup.resistor.segments must be a whole number" in err
    assert gds.read_text() == spice.read_text() == "old\n"
