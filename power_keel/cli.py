"""power-keel command line."""

import argparse
import os
import re
import sys
import warnings
from contextlib import contextmanager

from . import check, gmid, output, plan, sizing, spice

# the cells that the design's own commands write, which `resistors` must not replace
DESIGN_CELLS = {"keel_iref", "keel_bjt", "keel_res", "keel_core", "keel_mirror", "keel_bias", "keel_amp", "keel_trim",
                "keel_startup"}

# options whose value may begin with a minus sign, such as --temp -40:125
SIGNED = ("--current", "--vdd", "--temp", "--supply-budget")
NEGATIVE = re.compile(r"-\.?\d")


def join_signed(argv):
    """--temp -40:125 as --temp=-40:125, since argparse takes -40:125 for an option of its own."""
    joined, index = [], 0
    while index < len(argv):
        if argv[index] in SIGNED and index + 1 < len(argv) and NEGATIVE.match(argv[index + 1]):
            joined.append(f"{argv[index]}={argv[index + 1]}")
            index += 2
        else:
            joined.append(argv[index])
            index += 1
    return joined


@contextmanager
def _warnings_to_stderr():
    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        yield
    for warning in caught:
        print(f"warning: {warning.message}", file=sys.stderr)


def _write(outputs):
    """Write each (path, text or GdsWriter) whole, once all of them are made."""
    output.write_all([(path, content if isinstance(content, str) else content.layout.write)
                      for path, content in outputs])


def _outputs(*named):
    """Paths of (option, path) outputs, each checked and no two the same, before any work."""
    paths = [output.check_file(option, path) for option, path in named]
    output.check_distinct(named)
    return paths


def _build_bjt(args):
    from .layout import bjt as bjt_layout
    from .layout.gds import render
    from .netlist import bjt as bjt_netlist

    gds, netlist = _outputs(("--gds", args.gds), ("--spice", args.spice))
    data = sizing.load(args.sizing)
    ratio = data["core"]["N"]
    with _warnings_to_stderr():
        layout = render(bjt_layout.build(ratio), bjt_layout.CELL)
        text = bjt_netlist.schematic(ratio, args.sizing)
    _write([(gds, layout), (netlist, text)])
    print(f"keel_bjt: N = {ratio}, wrote {gds} and {netlist}")
    return 0


def _build_core(args):
    from .layout import core as core_layout
    from .layout import resblock
    from .layout.gds import render
    from .netlist import core as core_netlist

    gds = output.check_folder("--gds-dir", args.gds_dir)
    netlists = output.check_folder("--spice-dir", args.spice_dir)
    res_gds, core_gds, res_spice, core_spice = _outputs(
        *((option, folder / f"{cell}{suffix}") for option, folder, suffix in
          (("--gds-dir", gds, ".gds"), ("--spice-dir", netlists, ".spice")) for cell in ("keel_res", "keel_core")))
    data = sizing.load(args.sizing)
    groups = plan.groups_from_sizing(data)
    ratio = data["core"]["N"]
    with _warnings_to_stderr():
        made = [(res_gds, render(resblock.build(groups), resblock.CELL)),
                (res_spice, core_netlist.resistor_block(groups, args.sizing)),
                (core_gds, render(core_layout.build(ratio, groups), core_layout.CELL)),
                (core_spice, core_netlist.core(ratio, groups, args.sizing))]
    _write(made)
    counts = ", ".join(f"{name} {len(kinds)}" for name, kinds in groups.items())
    print(f"keel_res and keel_core: segments {counts}, wrote {gds} and {netlists}")
    return 0


def _build_mirror(args):
    from . import plan
    from .layout import mirror as mirror_layout
    from .layout.gds import render
    from .netlist import mirror as mirror_netlist

    gds, spice = _outputs(("--gds", args.gds), ("--spice", args.spice))
    data = sizing.load(args.sizing, macro=True)
    groups = plan.mirror_groups(data)
    with _warnings_to_stderr():
        design = mirror_layout.build_from(data)
        made = [(gds, render(design, mirror_layout.CELL)), (spice, mirror_netlist.schematic(data, args.sizing))]
    _write(made)
    print(f"keel_mirror: {sum(groups.values())} fingers in {design.params['rows']} rows and "
          f"{design.params['columns']} columns, wrote {gds} and {spice}")
    return 0


def _macro_cell(args, layout_module, netlist_module):
    """Layout and schematic of one subcell of keel_iref from the sizing, written once both are made.

    Returns the laygo2 design and the size of its top cell in um.
    """
    from .layout.gds import render

    gds, spice = _outputs(("--gds", args.gds), ("--spice", args.spice))
    data = sizing.load(args.sizing, macro=True)
    with _warnings_to_stderr():
        design = layout_module.build(data)
        layout = render(design, layout_module.CELL)
        made = [(gds, layout), (spice, netlist_module.schematic(data, args.sizing))]
    _write(made)
    box = layout.layout.cell(layout_module.CELL).dbbox()
    return design, (box.width(), box.height())


def _build_bias(args):
    from .layout import bias as bias_layout
    from .netlist import bias as bias_netlist

    design, _ = _macro_cell(args, bias_layout, bias_netlist)
    devices = len(design.params["pmos"]) + len(design.params["nmos"])
    print(f"keel_bias: {devices} devices, wrote {args.gds} and {args.spice}")
    return 0


def _build_amp(args):
    from .layout import amp as amp_layout
    from .netlist import amp as amp_netlist

    design, (width, height) = _macro_cell(args, amp_layout, amp_netlist)
    halves = [half for half, _, _ in design.params["fingers"]]
    print(f"keel_amp: pair of {halves.count('A')} fingers a side and {halves.count('D')} dummies in "
          f"{amp_layout.PAIR_ROWS} rows, {width:.2f} um by {height:.2f} um, wrote {args.gds} and {args.spice}")
    return 0


def _build_trim(args):
    from .layout import trim as trim_layout
    from .netlist import trim as trim_netlist

    design, (width, height) = _macro_cell(args, trim_layout, trim_netlist)
    print(f"keel_trim: {len(design.params['bits'])} bits of 4 devices, {width:.2f} um by {height:.2f} um, "
          f"wrote {args.gds} and {args.spice}")
    return 0


def _build_startup(args):
    from .layout import startup as startup_layout
    from .netlist import startup as startup_netlist

    design, (width, height) = _macro_cell(args, startup_layout, startup_netlist)
    devices = len(design.params["pmos"]) + len(design.params["nmos"])
    print(f"keel_startup: {devices} devices and {len(design.params['segments'])} rppd segments, "
          f"{width:.2f} um by {height:.2f} um, wrote {args.gds} and {args.spice}")
    return 0


def _build_iref(args):
    from .layout import iref as iref_layout

    (gds,) = _outputs(("--gds", args.gds))
    data = sizing.load(args.sizing, macro=True)
    with _warnings_to_stderr():
        macro = iref_layout.build(data, args.cells)
    _write([(gds, macro)])
    outline = macro.plan["outline"]
    width, height = outline.width() / 1000, outline.height() / 1000
    capacitor = "with" if "cap" in macro.plan else "without"
    print(f"keel_iref: {len(macro.placed)} cells {capacitor} the gate-line capacitor, {width:.2f} um by "
          f"{height:.2f} um ({width * height:.0f} um2), wrote {gds}")
    return 0


def _build_resistors(args):
    from .layout import resblock
    from .layout.gds import render
    from .netlist import core as core_netlist

    if args.cell is None:
        raise output.OutputError("resistors: give the block a name of its own with --cell NAME; keel_res is the "
                                 "design's own block, which `power-keel core` writes")
    cell = output.check_cell("--cell", args.cell)
    if cell in DESIGN_CELLS:
        raise output.OutputError(f"--cell {cell} is a cell of the design itself; give the block a name of its own")
    gds, netlist = _outputs(("--gds", args.gds or f"build/gds/{cell}.gds"),
                            ("--spice", args.spice or f"build/netlist/{cell}.spice"))
    for option, path in (("--gds", gds), ("--spice", netlist)):
        if path.stem in DESIGN_CELLS:
            raise output.OutputError(f"{option} {path} is named after the design's own {path.stem}; "
                                     f"give the block a file of its own")
    groups = plan.groups_from_sizing(sizing.load(args.sizing))
    made = [(gds, render(resblock.build(groups, cell=cell), cell)),
            (netlist, core_netlist.resistor_block(groups, args.sizing, cell=cell))]
    _write(made)
    print(f"{cell}: wrote {gds} and {netlist}")
    return 0


def _layout_check(args):
    from .layout import check as drawn

    length = drawn.MIRROR_L_UM if args.length is None else args.length
    matched = tuple(args.matched or drawn.MIRROR_MATCHED)
    if args.wells is not None:
        wells = tuple(args.wells)
    else:
        wells = () if args.matched else drawn.MIRROR_WELLS
    try:
        if os.path.isdir(args.gds):
            raise output.OutputError(f"{args.gds} is a folder, not a file")
        report = drawn.check(args.gds, pair=args.pair and tuple(args.pair), ground=args.ground, cellname=args.cell,
                             supply=args.supply, length_um=length, matched=matched, wells=wells, within=args.within)
    except (drawn.LayoutCheckError, output.OutputError) as error:
        print(f"layout check: {error}", file=sys.stderr)
        print("LAYOUT CHECK FAIL")
        return 2
    print(drawn.format_report(report))
    return 0 if report.passed else 1


def _physics(args):
    import math

    from . import equations, physics

    if args.ratio < 1:
        raise ValueError(f"--ratio {args.ratio}: give a count of Q2 units, 1 or more")
    spice.check_section("cornerHBT.lib", args.hbt, "--hbt")
    spice.check_section("cornerRES.lib", args.res, "--res")
    print(f"k/q = {1e6 * physics.K_OVER_Q:.4f} uV/K, Vt at 27 C = {1e3 * float(physics.thermal_voltage(27)):.4f} mV")
    unit = physics.unit_vbe_model(args.hbt)
    print(f"npn13G2 unit, {args.hbt}: Vg0 {unit.vg0:.4f} V, Vbe0 {unit.vbe0:.4f} V at 1 uA, eta {unit.eta:.3f}, "
          f"n0 {unit.n0:.4f}, n1 {1e6 * unit.n1:.1f} ppm/K")
    print(f"fit residual: {1e6 * unit.residual_rms_v:.1f} uV rms, {1e6 * unit.residual_max_v:.1f} uV at worst "
          f"(limit {1e6 * physics.RESIDUAL_LIMIT_V:.0f} uV)")
    slope = (unit.dvbe(125, args.ratio) - unit.dvbe(-40, args.ratio)) / 165
    print(f"delta-Vbe of 1 against {args.ratio}: {1e6 * slope:.2f} uV/K, "
          f"k/q ln {args.ratio} = {1e6 * physics.K_OVER_Q * math.log(args.ratio):.2f} uV/K")
    for kind in ("rppd", "rsil", "rhigh"):
        model = physics.segment_model(kind, args.res)
        print(f"{kind} segment, {args.res}: {model.r27_ohm:.1f} ohm at 27 C, tc1 {1e6 * model.tc1:.1f} ppm/K, "
              f"tc2 {1e6 * model.tc2:.3f} ppm/K^2")
    trim = equations.trim_bits(args.spread[0], args.spread[1], args.step)
    print(f"trim for {args.spread[0]:g} % to {args.spread[1]:+g} % in steps of {args.step:g} % of a unit: "
          f"{trim.bits} bits, B = {trim.fixed_units:.3f} units, LSB {trim.lsb_pct_of_unit:.2f} % of a unit, "
          f"corrects {trim.low_pct:.1f} % to {trim.high_pct:+.1f} %")
    return 0


def _parsed(option, parse, text):
    from .sizer import SizerError

    try:
        return parse(text)
    except SizerError as error:
        raise SizerError(f"{option}: {error}") from None


def _budget_ua(text):
    from .sizer import parse_value

    return None if text is None else 1e6 * _parsed("--supply-budget", parse_value, text)


def _size(args):
    from . import sizer

    if not args.first_cut:
        command = (f"python -m power_keel.search --current {args.current} --vdd {args.vdd} --temp={args.temp} "
                   f"--out {args.out}")
        print(f"power-keel size: give --first-cut for the first cut; the corner search is `make size`, "
              f"or `{command}` alone", file=sys.stderr)
        return 2
    out = output.check_file("--out", args.out)
    current = _parsed("--current", sizer.parse_value, args.current)
    vdd = _parsed("--vdd", sizer.parse_range, args.vdd)
    temp = _parsed("--temp", sizer.parse_range, args.temp)
    budget = _budget_ua(args.supply_budget)
    sizer.check_target(current, vdd, temp)
    sizer.read_limits(args.limits)
    check.supply_budget(current, budget, args.limits)
    check.drift_limit(args.limits)
    data = sizer.first_cut(current, vdd, temp, ratio=args.ratio, tables=args.tables, limits=args.limits)

    # the first cut is judged by the check before it is written, and written even where it fails
    sizing.validate_macro(sizing.validate(data))
    found, _, _ = check.verdict(data, out, args.limits, budget)
    sizer.write(data, out)
    predicted = data["predicted"]
    print(f"first cut for {1e6 * data['target']['current_a']:g} uA: N = {data['core']['N']}, "
          f"R0 {data['resistors']['R0']['ohm'] / 1e3:.2f} kohm, R1 {data['resistors']['R1']['ohm'] / 1e3:.2f} kohm, "
          f"unit {1e6 * data['core']['branch_current_a']:.3f} uA")
    print(f"predicted: output {predicted['output_mid_code_ua']:.3f} uA at code {data['output']['mid_code']}, "
          f"drift {predicted['drift_pct']:.2f} %, supply {predicted['supply_current_ua']:.1f} uA, "
          f"V(A) - V(B) at least {predicted['imbalance_margin_mv']:.2f} mV")
    print(f"wrote {out}")
    for line in found:
        print(f"warning: the first cut fails its own check: {line}", file=sys.stderr)
    return 0


def _netlist(args):
    from .netlist import iref

    out, replica = _outputs(("--out", args.out), ("--replica", args.replica))
    data = sizing.load(args.sizing, macro=True)
    with _warnings_to_stderr():
        text = iref.schematic(data, args.sizing)
    output.write_all([(out, text), (replica, iref.pull_replica(data, args.sizing))])
    print(f"keel_iref: wrote {out} and the startup bench's pull replica {replica}")
    return 0


def _mirror_bias(args):
    from . import mirror, optable, sizer, voltages

    out = output.check_file("--out", args.out)
    if args.jobs < 1:
        raise ValueError(f"-j {args.jobs}: give 1 or more ngspice runs at once")
    sizer.read_limits(args.limits)
    data = sizing.load(args.sizing, macro=True)
    netlist = output.check_source("--netlist", args.netlist)
    try:
        voltages.devices(netlist.read_text())
    except (voltages.VoltageError, UnicodeDecodeError) as error:
        raise ValueError(f"--netlist {netlist}: {error}") from None
    code = data["output"]["mid_code"]
    rows = mirror.bias_rows(args.netlist, args.limits, data, workers=args.jobs)
    output.write_whole(out, optable.table_text(rows, args.netlist, args.limits, code))
    print(f"keel_mirror bias: {len(rows)} corners at code {code}, wrote {out}")
    return 0


def _merge(args):
    from . import merge

    return merge.main([args.netlist, args.out])


def _decoupling(args):
    from . import decoupling, search

    locked = {name: corner for name, corner in search.corners().items() if "crossed_from" not in corner}
    try:
        (pf, um), reason = decoupling.write_choice(args.sizing, args.extracted, args.schematic,
                                                   args.out or args.sizing, locked, args.folder, args.workers)
    except decoupling.DecouplingError as error:
        print(f"power-keel: {error}", file=sys.stderr)
        return 1
    print(f"decoupling: {pf:g} pF and a pull of {um:g} um, {reason}; wrote {args.out or args.sizing}")
    return 0


def _check(args):
    status, lines = check.run(args.sizing, args.limits, _budget_ua(args.supply_budget))
    for line in lines:
        print(line)
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(prog="power-keel")
    commands = parser.add_subparsers(dest="command", required=True)

    build_bjt = commands.add_parser("bjt", help="write the layout and schematic of keel_bjt")
    build_bjt.add_argument("--sizing", default="design/sizing.json")
    build_bjt.add_argument("--gds", default="build/gds/keel_bjt.gds")
    build_bjt.add_argument("--spice", default="netlist/keel_bjt.spice")
    build_bjt.set_defaults(run=_build_bjt)

    build_core = commands.add_parser("core", help="write the layouts and schematics of keel_res and keel_core")
    build_core.add_argument("--sizing", default="design/sizing.json")
    build_core.add_argument("--gds-dir", default="build/gds")
    build_core.add_argument("--spice-dir", default="netlist")
    build_core.set_defaults(run=_build_core)

    # the subcells of keel_iref, each written from the sizing as a layout and a schematic
    for name, run in (("mirror", _build_mirror), ("bias", _build_bias), ("amp", _build_amp), ("trim", _build_trim),
                      ("startup", _build_startup)):
        cell = f"keel_{name}"
        build_cell = commands.add_parser(name, help=f"write the layout and schematic of {cell}")
        build_cell.add_argument("--sizing", default="design/sizing.json")
        build_cell.add_argument("--gds", default=f"build/gds/{cell}.gds")
        build_cell.add_argument("--spice", default=f"netlist/{cell}.spice")
        build_cell.set_defaults(run=run)

    build_iref = commands.add_parser("iref", help="place and wire the subcells into the layout of keel_iref")
    build_iref.add_argument("--sizing", default="design/sizing.json")
    build_iref.add_argument("--cells", default="build/gds", help="folder of the subcells' GDS files")
    build_iref.add_argument("--gds", default="build/gds/keel_iref.gds")
    build_iref.set_defaults(run=_build_iref)

    build_resistors = commands.add_parser("resistors", help="write one resistor block under a name of its own")
    build_resistors.add_argument("--sizing", default="design/sizing.json")
    build_resistors.add_argument("--cell", help="name of the block, which must not be one of the design's own")
    build_resistors.add_argument("--gds", help="layout to write (build/gds/CELL.gds)")
    build_resistors.add_argument("--spice", help="schematic to write (build/netlist/CELL.spice)")
    build_resistors.set_defaults(run=_build_resistors)

    layout_check = commands.add_parser("layout-check",
                                       help="guard rings and common centroids of npn13G2, resistor and MOS arrays")
    layout_check.add_argument("gds")
    layout_check.add_argument("--cell", help="cell to check, if the file has more than one top cell")
    layout_check.add_argument("--within", metavar="CELL",
                              help="judge only the devices inside the one placement of CELL in the top cell, "
                                   "such as keel_mirror in keel_iref, on the top cell's nets")
    layout_check.add_argument("--pair", nargs=2, metavar=("Q1", "Q2"),
                              help="nets of the two groups whose centroids must meet; by default QA and QB, "
                                   "or A and QB in a cell without QA (keel_core)")
    layout_check.add_argument("--ground", default="VSS", help="net of the guard ring")
    layout_check.add_argument("--supply", default="VDD", help="net of the n-well ring and of the MOS sources")
    layout_check.add_argument("--length", type=float, metavar="UM",
                              help="gate length of the matched MOS fingers, by default 4 um")
    layout_check.add_argument("--matched", nargs="+", metavar="NET",
                              help="drain nets of the MOS groups whose centroids must meet; by default sa, sb "
                                   "and sf, the copies into A, B and OUT")
    layout_check.add_argument("--wells", nargs="*", metavar="NET",
                              help="nets of n-wells of their own: the MOS gates outside the matched fingers with "
                                   "NET on a side must sit in a closed n+ ring on NET; by default sf, the output "
                                   "cascode's, unless --matched is given")
    layout_check.set_defaults(run=_layout_check)

    physics = commands.add_parser("physics", help="k/q, the fitted npn13G2 unit, the resistor coefficients and the trim")
    physics.add_argument("--hbt", default="hbt_typ", help="section of the kit's cornerHBT.lib")
    physics.add_argument("--res", default="res_typ", help="section of the kit's cornerRES.lib")
    physics.add_argument("--ratio", type=int, default=8)
    physics.add_argument("--spread", type=float, nargs=2, default=[-16.7, 19.1], metavar=("LOW", "HIGH"),
                         help="unit current error the trim must correct, in %%")
    physics.add_argument("--step", type=float, default=2.6, help="largest step, in %% of a unit")
    physics.set_defaults(run=_physics)

    size = commands.add_parser("size", help="size keel_iref for a current, a supply range and a temperature range",
                               description="Only the first cut runs here (--first-cut). The corner search is "
                                           "`make size`, or `python -m power_keel.search` with the same --current, "
                                           "--vdd, --temp and --out, which runs for minutes on four workers.")
    size.add_argument("--current", default="10u", help="output current at mid code, 3u to 30u (10u)")
    size.add_argument("--vdd", default="2.5:3.6", help="supply range, LOW:HIGH in V")
    size.add_argument("--temp", default="-40:125", help="temperature range, LOW:HIGH in C, inside -40:125 and "
                                                        "holding 27")
    size.add_argument("--ratio", type=int, default=8, help="units of Q2; N + 1 must be an odd square")
    size.add_argument("--first-cut", action="store_true", help="equations and gm/ID tables only")
    size.add_argument("--supply-budget", metavar="CURRENT",
                      help="largest supply current of the design, such as 40u; by default the specification's "
                           "40 uA at 10 uA, scaled with --current")
    size.add_argument("--limits", default=check.LIMITS, help="locked specification, for its corners and supply row")
    size.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    size.add_argument("--out", default="design/sizing.json")
    size.set_defaults(run=_size)

    netlist = commands.add_parser("netlist", help="write the schematic of keel_iref")
    netlist.add_argument("--sizing", default="design/sizing.json")
    netlist.add_argument("--out", default="netlist/keel_iref.spice")
    netlist.add_argument("--replica", default="netlist/pull_replica.spice",
                         help="the pull device's replica that benches/startup.sp includes")
    netlist.set_defaults(run=_netlist)

    bias = commands.add_parser("mirror-bias", help="operating point of keel_iref at every locked corner, for the "
                                                   "mirror, amp, bias, startupcell and trimcell benches")
    bias.add_argument("--netlist", default="netlist/keel_iref.spice")
    bias.add_argument("--sizing", default="design/sizing.json",
                      help="for the mid code, the fingers of B and the start-up's sweep")
    bias.add_argument("--limits", default=check.LIMITS, help="locked specification, for its corners")
    bias.add_argument("--out", default="benches/mirror_bias.csv")
    bias.add_argument("-j", "--jobs", type=int, default=4, help="ngspice runs at once, one thread each")
    bias.set_defaults(run=_mirror_bias)

    judge = commands.add_parser("check", help="the sizer's check of a sizing file; exit 1 where it does not stand")
    judge.add_argument("sizing", nargs="?", default="design/sizing.json")
    judge.add_argument("--limits", default=check.LIMITS, help="locked specification")
    judge.add_argument("--supply-budget", metavar="CURRENT",
                       help="largest supply current, such as 40u; by default the specification's 40 uA at 10 uA, "
                            "scaled with the design's target current")
    judge.set_defaults(run=_check)

    choose = commands.add_parser("decoupling", help="choose the gate-line capacitor and the start-up's pull device "
                                                     "on the merged extracted macro, and write them into the sizing")
    choose.add_argument("--extracted", default="build/extracted/keel_iref_merged.spice")
    choose.add_argument("--schematic", default="netlist/keel_iref.spice")
    choose.add_argument("--sizing", default="design/sizing.json")
    choose.add_argument("--out", help="the sizing to write (default: --sizing)")
    choose.add_argument("--folder", default="build/decoupling")
    choose.add_argument("-j", "--workers", type=int, default=4)
    choose.set_defaults(run=_decoupling)

    merged = commands.add_parser("merge", help="merge the parallel MOS fingers of a netlist from signoff extract")
    merged.add_argument("netlist", help="Magic's flat netlist, such as build/extracted/keel_iref.spice")
    merged.add_argument("out", help="netlist to write, with one device for each set of parallel fingers")
    merged.set_defaults(run=_merge)

    args = parser.parse_args(join_signed(sys.argv[1:] if argv is None else list(argv)))
    try:
        return args.run(args)
    except (ValueError, OSError, spice.SpiceError, gmid.GmidError) as error:
        print(f"power-keel: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
