import json
import re

import pytest
import wells as cases
from flat import extracted_copy

from power_keel import wells
from power_keel.layout import amp

from conftest import ROOT

NETLIST = ROOT / "netlist" / "keel_iref.spice"
LINE = re.compile(r"^NWell diode (\S+) in (\S+) \((\S+)\) on (\S+): ([\d.]+) um2, ([\d.]+) um, ([\d.]+) fF "
                  r"at ([\d.]+) V reverse$", re.MULTILINE)

# ddnwpsub of the kit's diodes.lib with no pWellBlock (xd = 0): bottom, sidewall and the
# fixed 14.4 um of corner, each as (per um2 or um, built-in voltage, grading)
BOTTOM = (70.13e-18, 0.3357, 0.3874)
SIDEWALL = (471.3008e-18, 0.6372219, 0.2842892)
CORNER = (389.8354e-18, 0.51, 0.3029153)
CORNER_UM = 14.4


def _header(folder):
    models = ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ",
              "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("".join(f".lib {line}\n" for line in models) + ".temp 27\n.param vdd=3.3\n")
    return path


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layouts")
    mirror, amplifier = folder / "keel_mirror.gds", folder / "keel_amp.gds"
    cases.draw_sf_case(mirror)
    amp.write(json.loads((ROOT / "design" / "sizing.json").read_text()), amplifier)
    return mirror, amplifier


def _hand_ff(area_um2, perimeter_um, reverse_v):
    def junction(size, grade):
        per_unit, built_in, exponent = grade
        return size * per_unit * (1 + reverse_v / built_in) ** -exponent
    return 1e15 * (junction(area_um2, BOTTOM) + junction(perimeter_um, SIDEWALL) + junction(CORNER_UM, CORNER))


# the copy of the netlist

def test_junction_goes_into_its_own_cell_reverse_biased():
    well = wells.Well("keel_mirror", "sf", 50.4, 28.44, (0, 0, 7.5, 6.72))
    text = NETLIST.read_text()
    made = wells.junctions(text, [well, wells.Well("keel_amp", "tail", 414.6912, 86.16, (0, 0, 28.56, 14.52))])
    copy = wells.with_junctions(text, made)

    mirror = copy[copy.index(".subckt keel_mirror "):]
    mirror = mirror[:mirror.index(".ends")]
    assert "XNWELL1_sf sf 0 ddnwpsub ab=50.4p pb=28.44u" in mirror.splitlines()
    amplifier = copy[copy.index(".subckt keel_amp "):]
    assert "XNWELL1_tail tail 0 ddnwpsub ab=414.6912p pb=86.16u" in amplifier[:amplifier.index(".ends")].splitlines()
    assert [junction.paths for junction in made] == [("xmirror",), ("xamp",)]
    assert copy.count("ddnwpsub") == 2


def test_well_on_a_net_the_cell_lacks_is_refused():
    text = NETLIST.read_text()
    extra = wells.Well("keel_mirror", "nowhere", 1.0, 4.0, (0, 0, 1, 1))
    with pytest.raises(wells.WellError, match="keel_mirror has no net nowhere"):
        wells.junctions(text, [extra, wells.Well("keel_mirror", "sf", 1.0, 4.0, (0, 0, 1, 1)),
                               wells.Well("keel_amp", "tail", 1.0, 4.0, (0, 0, 1, 1))])


def test_well_of_a_cell_the_netlist_lacks_is_refused():
    text = NETLIST.read_text()
    found = [wells.Well(cell, net, 1.0, 4.0, (0, 0, 1, 1))
             for cell, net in (("keel_mirror", "sf"), ("keel_amp", "tail"), ("nokit_cell", "sf"))]
    with pytest.raises(wells.WellError, match="no subcircuit nokit_cell"):
        wells.junctions(text, found)


def test_pmos_bulk_off_vdd_without_a_well_is_refused():
    with pytest.raises(wells.WellError, match="keel_amp has PMOS bulks on tail"):
        wells.junctions(NETLIST.read_text(), [wells.Well("keel_mirror", "sf", 1.0, 4.0, (0, 0, 1, 1))])


# the bench

def test_missing_layout_fails_the_bench_before_any_run(tmp_path, command_bench, layouts):
    mirror, amplifier = layouts
    folder = tmp_path / "bench"
    result = command_bench("psrr.py", NETLIST, _header(folder), folder, str(tmp_path / "keel_mirror.gds"),
                           str(amplifier))
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and "no such file" in result.stderr
    assert "psrr_1mhz_db" not in result.stdout
    assert not (folder / "run" / "deck.sp").exists()


def test_mirror_layout_without_the_sf_well_fails_the_bench(tmp_path, command_bench, layouts):
    _, amplifier = layouts
    only_vdd = tmp_path / "keel_mirror.gds"
    cases.draw(only_vdd, cases.SF_CASE[:1], cell="keel_mirror")
    folder = tmp_path / "bench"
    result = command_bench("psrr.py", NETLIST, _header(folder), folder, str(only_vdd), str(amplifier))
    assert result.returncode == 1
    assert "keel_mirror has PMOS bulks on sf" in result.stderr


def test_diode_capacitance_against_hand_figure(tmp_path, command_bench, layouts):
    folder = tmp_path / "bench"
    result = command_bench("psrr.py", NETLIST, _header(folder), folder, *map(str, layouts))
    assert result.returncode == 0, result.stderr
    assert re.search(r"^psrr_1mhz_db = [\d.]+$", result.stdout, re.MULTILINE)

    diodes = LINE.findall(result.stdout)
    assert [(cell, net) for _, _, cell, net, *_ in diodes] == [("keel_mirror", "sf"), ("keel_amp", "tail")]
    print()
    for name, path, cell, net, area, perimeter, farads, reverse in diodes:
        hand = _hand_ff(float(area), float(perimeter), float(reverse))
        print(f"{cell} {net}: {area} um2, {perimeter} um at {reverse} V reverse: ngspice {farads} fF, "
              f"by hand {hand:.3f} fF")
        assert float(farads) == pytest.approx(hand, rel=1e-3)


def test_flat_copy_gives_the_rejection_of_the_schematic(tmp_path, command_bench, layouts):
    # the kit's hv MOS is not quite symmetric in AC: turning every second one moved the figure by 0.17 dB
    flat = tmp_path / "flat.spice"
    flat.write_text(extracted_copy(NETLIST.read_text(), turn=False))
    found = {}
    for name, netlist in (("named", NETLIST), ("flat", flat)):
        folder = tmp_path / name
        result = command_bench("psrr.py", netlist, _header(folder), folder, *map(str, layouts))
        assert result.returncode == 0, result.stderr
        found[name] = (float(re.search(r"^psrr_1mhz_db = (\S+)$", result.stdout, re.MULTILINE).group(1)),
                       [diode[6] for diode in LINE.findall(result.stdout)])
    print(f"\npsrr_1mhz_db {found['named'][0]} dB on the schematic, {found['flat'][0]} dB on its flat copy")
    assert found["flat"][0] == pytest.approx(found["named"][0], abs=0.01)
    assert found["flat"][1] == found["named"][1] and len(found["flat"][1]) == 2
