import copy
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import mos_devices
from power_keel import cli
from power_keel.layout import trim
from power_keel.layout.tech import NWELL_OVER_TIE
from power_keel.netlist import iref
from power_keel.netlist import trim as trim_netlist

ROOT = Path(__file__).resolve().parent.parent
DESIGN = json.loads((ROOT / "design" / "sizing.json").read_text())
README = (ROOT / "README.md").read_text()

# rules whose absence from the report would mean that the deck did not check the cell
RULES = {"Act.b", "Gat.b", "Cnt.b", "M1.b", "M2.b", "M3.b", "M4.b", "V1.c1", "V2.c1", "V3.c1", "NW.f", "TGO.b",
         "TGO.e", "LU.a"}

# a wide switch and an NMOS gate longer than the PMOS one, which stretches the NMOS bar under the TRIM track
WIDE = ({"w_um": 2.0, "l_um": 0.6}, {"p_w_um": 0.8, "p_l_um": 0.45, "n_w_um": 0.6, "n_l_um": 1.0})


def resized(switch=None, inverter=None):
    data = copy.deepcopy(DESIGN)
    data["switch"].update(switch or {})
    data["inverter"].update(inverter or {})
    return data


def schematic_devices(data):
    return mos_devices.schematic_devices(iref.trim(data))


def layout_devices(design):
    return mos_devices.layout_devices([item for bit in design.params["bits"] for item in bit.values()])


def pins_of(design):
    return {pin.netname: (pin.layer[0], pin.xy) for pin in design.pins.values()}


@pytest.fixture(scope="module")
def design():
    return trim.build(DESIGN)


# devices and their places

def test_every_device_of_the_schematic_is_placed(design):
    assert layout_devices(design) == schematic_devices(DESIGN)


def test_sizes_follow_the_sizing():
    data = resized(*WIDE)
    assert layout_devices(trim.build(data)) == schematic_devices(data)


def test_bits_stand_side_by_side_in_order(design):
    centres = [sum(item.x for item in bit.values()) / len(bit) for bit in design.params["bits"]]
    assert centres == sorted(centres)
    pins = pins_of(design)
    for prefix in ("T", "TRIM"):
        xs = [pins[f"{prefix}{bit}"][1][0][0] for bit in range(iref.BITS)]
        assert xs == sorted(xs)


def test_each_pair_of_bits_shares_its_out_column(design):
    bits = design.params["bits"]
    width = design.params["slices"][0].width
    assert design.params["outputs"] == [width, 3 * width, 5 * width]
    for low, high in ((0, 1), (2, 3)):
        left, right = bits[low]["MSO"], bits[high]["MSO"]
        assert left.part.columns[-1] == right.part.columns[0] == "OUT"
        assert left.column(1) == right.column(0)


def test_ports_are_labelled_on_metal2_or_above(design):
    pins = pins_of(design)
    assert set(pins) == set(trim.PORTS)
    assert all(layer_name in ("Metal2", "Metal3", "Metal4") for layer_name, _ in pins.values())


def test_out_alone_on_metal4_below_the_well(design):
    bottom, top = design.params["out_line"]
    assert top <= design.params["well"][1] - NWELL_OVER_TIE - trim.OUT_CLEARANCE
    risers = {(x - trim.TRACK // 2, x + trim.TRACK // 2) for x in design.params["outputs"]}
    line = (design.params["outputs"][0] - trim.TRACK // 2, design.params["outputs"][-1] + trim.TRACK // 2)
    for element in design.rects.values():
        if element.layer[0] == "Metal4":
            (x0, y0), (x1, _) = element.xy
            assert (x0, x1) in risers | {line} and y0 == bottom
    assert [pin.netname for pin in design.pins.values() if pin.layer[0] == "Metal4"] == ["OUT"]


def test_readme_device_table_is_the_sizing():
    section = README.split("## keel_trim", 1)[1].split("\n## ", 1)[0]
    printed = re.findall(r"^\| (XM[^|]+) \| (sg13_hv_[np]mos) \| ([\d.]+) \| ([\d.]+) \| (\d+) \|$", section, re.M)
    switch, inverter = DESIGN["switch"], DESIGN["inverter"]
    sizes = [(inverter["p_w_um"], inverter["p_l_um"]), (inverter["n_w_um"], inverter["n_l_um"]),
             (switch["w_um"], switch["l_um"])]
    names = ["XMIP0 to XMIP4", "XMIN0 to XMIN4", "XMSO0 to XMSO4, XMSD0 to XMSD4"]
    kinds = ["sg13_hv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"]
    assert printed == [(name, kind, f"{w:g}", f"{l:g}", "1") for name, kind, (w, l) in zip(names, kinds, sizes)]


def test_committed_schematic_is_the_generated_one():
    assert (ROOT / "netlist" / "keel_trim.spice").read_text() == trim_netlist.schematic(DESIGN)


# refusals

def test_tracks_closer_than_m2_b_are_refused():
    # the shortest PMOS gate puts the TRIM and TRIMB tracks 0.39 um apart, 0.19 um between their edges
    with pytest.raises(trim.TrimError, match="Metal2 of TRIM0 and TRIMB0"):
        trim.build(resized(inverter={"p_l_um": 0.4}))


def test_off_grid_switch_is_refused():
    with pytest.raises(trim.TrimError, match="XMSD0: pmosHV: w = 1.003u"):
        trim.build(resized(switch={"w_um": 1.003}))


# the command

def test_command_writes_layout_and_schematic(capsys, tmp_path):
    gds, spice = tmp_path / "keel_trim.gds", tmp_path / "keel_trim.spice"
    sizing = str(ROOT / "design" / "sizing.json")
    assert cli.main(["trim", "--sizing", sizing, "--gds", str(gds), "--spice", str(spice)]) == 0
    assert "keel_trim: 5 bits of 4 devices" in capsys.readouterr().out
    assert gds.stat().st_size > 0
    assert spice.read_text() == trim_netlist.schematic(DESIGN, sizing)


def test_command_with_a_bad_switch_leaves_its_outputs(capsys, sizing_copy, tmp_path):
    gds, spice = tmp_path / "keel_trim.gds", tmp_path / "keel_trim.spice"
    for path in (gds, spice):
        path.write_text("old\n")
    sizing = sizing_copy(lambda data: data["switch"].update(w_um=0.2))
    assert cli.main(["trim", "--sizing", str(sizing), "--gds", str(gds), "--spice", str(spice)]) == 2
    assert "XMSD0: pmosHV: fingers of 200 nm are narrower than a contact" in capsys.readouterr().err
    assert gds.read_text() == spice.read_text() == "old\n"


# the planted fault of lvs:keel_trim

def test_planted_short_joins_the_msb_switch(design, tmp_path):
    import klayout.db as kdb

    shutil.copytree(ROOT / "power_keel", tmp_path / "power_keel", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "shorted_trim_switch_lvs.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    switch = design.params["bits"][4]["MSD"]
    y = switch.y + switch.part.size.finger // 2
    columns = [kdb.Point((box[0] + box[2]) // 2, y) for box in (switch.column(0), switch.column(1))]
    assert switch.part.columns == ("VSS", "T4")

    def joined(folder, gds):
        script = (f"from power_keel import sizing\nfrom power_keel.layout import trim\n"
                  f"trim.write(sizing.load({str(ROOT / 'design' / 'sizing.json')!r}, macro=True), {str(gds)!r})")
        result = subprocess.run([sys.executable, "-c", script], cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        layout = kdb.Layout()
        layout.read(str(gds))
        metal = kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(8, 0))).merged()
        owners = [[index for index, polygon in enumerate(metal.each()) if polygon.inside(point)]
                  for point in columns]
        return owners[0] == owners[1]

    assert not joined(ROOT, tmp_path / "clean.gds")
    assert joined(tmp_path, tmp_path / "planted.gds")
