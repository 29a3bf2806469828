"""Start-up of keel_iref: a sense copy of G, a current comparator and the pull device on G.

The sense copy feeds an NMOS diode whose source sits on a resistor. A second NMOS on the
diode's gate sinks the comparator node PULLG against a weak PMOS that is always on. Below
the release the leak wins, PULLG is high and the pull device drags G down. The degeneration
makes the sink grow about as exp(I R / n Vt) with the sensed current, so the release moves
only with the logarithm of the leak, which itself moves several times over supply and corner.
"""

import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import optable, spice
from .devices import SEGMENT_OHM

# numpy, scipy and the gm/ID tables are imported by the table lookups that use them, so
# that the startupcell bench, which needs only the sweep, starts in a tenth of a second

CELL = "keel_startup"
PORTS = ("VDD", "VSS", "G", "PULLG")
FIGURES = ("release_ua", "release_err_pct")
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
LIMITS = Path("signoff/keel_iref.limits.toml")

# release window, in parts of the branch current at 27 C; the target is its geometric middle
RELEASE_WINDOW = (0.2, 0.75)
SENSE_FINGERS = 8
COMPARATOR_L_UM = 2.0
DIODE_GM_ID = 20.0
# the degeneration drops this many n Vt at the release
DEGENERATION = 2.0
# the leak and the pull device are long stacks of the least width
LEAK = {"w_um": 0.3, "l_um": 8.0, "stack": 3}
PULL = {"w_um": 0.3, "l_um": 8.0, "stack": 2}
TYPICAL_VDD = 3.3
# the sweep forces G and reads the branch current of a copy of B with its drain this far below VDD
SWEEP_DRAIN_DROP_V = 0.55
SWEEP_SPAN_V = 1.5
SWEEP_STEP_V = 0.002
RESISTOR = "rppd"
GRID_UM = 0.01
MIN_W_UM = 0.3


class StartupError(ValueError):
    pass


# table lookups by VGS and by ID/W

def _density(curve):
    return curve.id / curve.table.width_um


def vgs_at(curve, id_w):
    """VGS (V) at which a device of the curve carries id_w (A/um)."""
    import numpy as np

    density = _density(curve)
    rising = np.concatenate([[True], np.diff(density) > 0])
    if not rising.all():
        raise StartupError(f"ID of {curve.table.device} does not rise with VGS at L = {curve.length_um:g} um")
    if not density[0] <= id_w <= density[-1]:
        raise StartupError(f"ID/W of {id_w:.3g} A/um is outside the {curve.table.device} {curve.table.corner} "
                           f"table at L = {curve.length_um:g} um")
    return float(np.interp(math.log(id_w), np.log(density), curve.vgs_grid))


def id_w_at(curve, vgs):
    """ID/W (A/um) of the curve at VGS (V)."""
    import numpy as np

    if not curve.vgs_grid[0] <= vgs <= curve.vgs_grid[-1]:
        raise StartupError(f"VGS = {vgs:g} V is outside the swept {curve.vgs_grid[0]:g} to {curve.vgs_grid[-1]:g} V")
    return float(np.exp(np.interp(vgs, curve.vgs_grid, np.log(_density(curve)))))


def _round_w(width_um):
    return max(MIN_W_UM, round(round(width_um / GRID_UM) * GRID_UM, 2))


# the comparator from the tables

def leak_current(vdd, vds=None, corner="mos_tt", tables="build/gmid"):
    """Current of the leak stack with its gate at VSS and vds across it, by default half the supply.

    A stack of n devices is read as one device of n times the length, at the same W/L.
    """
    from . import gmid

    vds = vdd / 2 if vds is None else min(vds, gmid.VDS[-1])
    curve = gmid.lookup(PMOS, corner, LEAK["l_um"], vds, tables)
    return id_w_at(curve, vdd) * LEAK["w_um"] / LEAK["stack"]


def sink_current(sensed_a, part, corner="mos_tt", tables="build/gmid", vdd=TYPICAL_VDD):
    """Current of the sink when the diode carries sensed_a, PULLG at half the supply."""
    from . import gmid

    diode = gmid.lookup(NMOS, corner, part["comparator_l_um"], 0.5, tables)
    sink = gmid.lookup(NMOS, corner, part["comparator_l_um"], vdd / 2, tables)
    gate = vgs_at(diode, sensed_a / part["diode_w_um"]) + sensed_a * part["resistor_ohm"]
    return id_w_at(sink, gate) * part["sink_w_um"]


def release(part, unit_fingers, corner="mos_tt", tables="build/gmid", vdd=TYPICAL_VDD):
    """Branch current (A) at which the sink takes over from the leak."""
    from scipy import optimize

    leak = leak_current(vdd, corner=corner, tables=tables)
    share = part["sense_fingers"] / unit_fingers

    def excess(branch_a):
        return sink_current(share * branch_a, part, corner, tables, vdd) - leak

    low, high = 1e-8, 2e-5
    if excess(low) >= 0 or excess(high) <= 0:
        raise StartupError(f"the sink does not cross the leak of {1e9 * leak:.1f} nA between "
                           f"{1e6 * low:g} and {1e6 * high:g} uA of branch current")
    return optimize.brentq(excess, low, high, xtol=1e-12, rtol=1e-6)


def pull_off_current(vds, corner="mos_tt", tables="build/gmid", width_um=PULL["w_um"]):
    """Current of the pull stack of width_um with its gate at VSS and vds across it."""
    from . import gmid

    curve = gmid.lookup(NMOS, corner, PULL["l_um"], min(vds, gmid.VDS[-1]), tables)
    return float(curve.id[0] / curve.table.width_um) * width_um / PULL["stack"]


def size(branch_a, unit_fingers, mirror_vsg_v, corner="mos_tt", tables="build/gmid", vdd=TYPICAL_VDD,
         pull_w_um=PULL["w_um"]):
    """Sizes of the start-up for a unit of unit_fingers mirror fingers at branch_a."""
    from . import gmid

    low, high = RELEASE_WINDOW
    target = math.sqrt(low * high) * branch_a
    sensed = SENSE_FINGERS / unit_fingers * target

    # diode in weak inversion at the release, and its degeneration
    diode = gmid.lookup(NMOS, corner, COMPARATOR_L_UM, 0.5, tables)
    diode_w = _round_w(sensed / float(diode.id_w(DIODE_GM_ID)))
    n_vt = 1 / diode.gm_id_range[1]
    segments = max(1, round(DEGENERATION * n_vt / sensed / SEGMENT_OHM[RESISTOR]))
    part = {"sense_fingers": SENSE_FINGERS, "comparator_l_um": COMPARATOR_L_UM, "diode_w_um": diode_w,
            "resistor_ohm": segments * SEGMENT_OHM[RESISTOR], "sink_w_um": 1.0}

    # sink as wide as makes it carry the leak at the target
    leak = leak_current(vdd, corner=corner, tables=tables)
    part["sink_w_um"] = _round_w(leak / sink_current(sensed, part, corner, tables, vdd))
    predicted = release(part, unit_fingers, corner, tables, vdd)
    off = pull_off_current(vdd - mirror_vsg_v, corner, tables, pull_w_um)

    # once released PULLG sits near VSS, so the leak that the supply carries sees the whole supply
    settled_leak = leak_current(vdd, vdd, corner, tables)
    return {
        "sense_fingers": SENSE_FINGERS,
        "diode": {"w_um": diode_w, "l_um": COMPARATOR_L_UM, "gm_id": DIODE_GM_ID},
        "sink": {"w_um": part["sink_w_um"], "l_um": COMPARATOR_L_UM},
        "resistor": {"kind": RESISTOR, "segments": segments, "ohm": round(part["resistor_ohm"], 1)},
        "leak": dict(LEAK),
        "pull": {**PULL, "w_um": pull_w_um},
        "release_window_ua": [round(1e6 * low * branch_a, 4), round(1e6 * high * branch_a, 4)],
        "leak_ua": round(1e6 * settled_leak, 4),
        "predicted_release_ua": round(1e6 * predicted, 4),
        "predicted_pull_off_na": float(f"{1e9 * off:.4g}"),
    }


# the DC sweep of the forced branch current

def copy_of_b(data):
    """Fingers, finger width (um) and length (um) of B's copy in the sizing's mirror."""
    try:
        size = data["mirror"]
        found = (size["b_fingers"], size["finger_w_um"], size["l_um"])
    except (KeyError, TypeError) as error:
        raise StartupError(f"the sizing gives no mirror size {error}") from None
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in found):
        raise StartupError(f"the copy of B needs positive fingers, width and length, not {found}")
    return found


def sweep_deck(netlist, data, corner, temp, vdd):
    """keel_startup alone with G forced, and a copy of B on G that reads the branch current.

    The release is the branch current at which PULLG falls through half the supply.
    """
    return release_deck([f".lib {name} {section}" for name, section in corner], netlist, data, temp, vdd)


def release_deck(head, netlist, data, temp, vdd):
    """The sweep deck of sweep_deck with head (the model lines) after its title."""
    unit, width, length = copy_of_b(data)
    half = vdd / 2
    return "\n".join([
        f"keel_startup release sweep at {temp} C and {vdd} V",
        *head,
        f".temp {temp}",
        f".include {Path(netlist).resolve()}",
        f"Vdd vdd 0 {vdd}",
        f"Vg g 0 {vdd}",
        f"XMB sb g vdd vdd {PMOS} w={unit * width:.4g}u l={length:g}u ng={unit}",
        f"Vsb sb 0 {vdd - SWEEP_DRAIN_DROP_V:g}",
        "Xstartup vdd 0 g pullg keel_startup",
        ".control",
        "set num_threads=1",
        f"dc vg {vdd} {vdd - SWEEP_SPAN_V:g} {-SWEEP_STEP_V}",
        "let branch = 1e6 * i(vsb)",
        "let level = v(pullg)",
        f"let above = level ge {half}",
        "let count = length(level)",
        "let falls = above[0,count - 2] * (1 - above[1,count - 1])",
        "let index = vector(count - 1)",
        "let at = vecmax(falls * (index + 1)) - 1",
        "let release_ua = -1",
        "if at ge 0",
        "  let before = level[at]",
        "  let after = level[at + 1]",
        f"  let release_ua = branch[at] + (branch[at + 1] - branch[at]) * (before - {half}) / (before - after)",
        "end",
        "let low_level_v = level[0]",
        "print release_ua",
        "print low_level_v",
        ".endc",
        ".end",
        "",
    ])


def released(deck, temp, vdd, folder):
    """Release in uA of a sweep deck; a sweep in which PULLG never falls raises."""
    found = spice.run(deck, ["release_ua", "low_level_v"], folder)
    if found["release_ua"] < 0:
        raise StartupError(f"PULLG never falls through {vdd / 2:g} V at {temp} C and {vdd} V "
                           f"(it starts at {found['low_level_v']:.3f} V); see {folder}")
    return found["release_ua"]


def corner_libraries(limits=LIMITS):
    """Library sections, supply and temperature of every locked corner."""
    found = {}
    for corner in tomllib.loads(Path(limits).read_text()).get("corner", []):
        found[corner["name"]] = {
            "vdd": corner["vdd"], "temp": corner["temp"],
            "libraries": (("cornerMOShv.lib", f"mos_{corner['process']}"),
                          ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
                          ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
                          ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}")),
        }
    if not found:
        raise StartupError(f"{limits} names no corner")
    return found


def sweep(netlist, data, libraries, temp, vdd, folder):
    """Release in uA at one point; a sweep in which PULLG never falls raises."""
    return released(sweep_deck(netlist, data, libraries, temp, vdd), temp, vdd, folder)


def points(corners, temps=(-40, 27, 125)):
    """Every corner at its own temperature and at each of temps, once each."""
    chosen = {}
    for name, corner in corners.items():
        for temp in sorted({corner["temp"], *temps}):
            key = (corner["libraries"], corner["vdd"], temp)
            chosen.setdefault(key, f"{name}@{temp:g}C")
    return chosen


def release_over_corners(netlist, data, folder, corners=None, workers=4):
    """Release in uA at every corner and temperature, keyed CORNER@TEMPC."""
    folder = Path(folder)
    chosen = points(corners or corner_libraries())

    def one(item):
        (libraries, vdd, temp), label = item
        return label, sweep(netlist, data, libraries, temp, vdd, folder / label.replace("@", "_"))

    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, chosen.items()))


def outside(releases, window_ua):
    """The corners whose release lies outside the window, lowest first."""
    low, high = window_ua
    return sorted(((name, value) for name, value in releases.items() if not low <= value <= high),
                  key=lambda item: item[1])


# the startupcell bench

def release_error(release_ua, reference_ua):
    """The release and its difference in % from the schematic's release at the same corner."""
    if not isinstance(reference_ua, (int, float)) or not 0 < reference_ua < math.inf:
        raise StartupError(f"the schematic's release of {reference_ua!r} uA is no positive current")
    return {"release_ua": release_ua, "release_err_pct": 100 * (release_ua / reference_ua - 1)}


def cell_bench(netlist, includes, folder, corner, vdd, temp, table, data):
    """The figures of the startupcell bench at one corner, against the release in the table's row of it."""
    optable.wired(netlist, CELL, PORTS)
    row = optable.bias_for(optable.read_table(table), corner, vdd, temp)
    head = [f".include {Path(path).resolve()}" for path in includes]
    return release_error(released(release_deck(head, netlist, data, temp, vdd), temp, vdd, folder), row["release_ua"])
