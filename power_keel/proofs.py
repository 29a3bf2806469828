"""The equations against ngspice on the schematic keel_core at tt."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import equations, physics, spice
from .devices import segment_deck
from .plan import SEGMENT_L_NM

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "core.sp"
CORE = ROOT / "netlist" / "keel_core.spice"

# temperatures of benches/core.sp, in its order
TEMPS_C = (-40, -15, 10, 27, 35, 60, 85, 110, 125)
CURRENT_NAMES = tuple(f"i_m{-t}_ua" if t < 0 else f"i_{t}_ua" for t in TEMPS_C)

SLOPE_TOLERANCE_PCT = 3.0
CURRENT_TOLERANCE_PCT = 3.0
# A flat design's sign and peak are set by sub-percent model differences, so there
# we hold only the size of the drift, to half of the specification's 2 %.
FLATNESS_BAND_PCT = 1.0
TILTS = (0.9, 1.1)


class ProofError(AssertionError):
    pass


@dataclass(frozen=True)
class Curve:
    temps_c: tuple
    currents_ua: tuple
    dvbe_slope_uv_per_k: float

    @property
    def current_27_ua(self):
        return self.currents_ua[self.temps_c.index(27)]

    @property
    def drift_pct(self):
        return equations.drift_pct(self.currents_ua)

    @property
    def peak_c(self):
        return equations.peak_temperature(self.temps_c, self.currents_ua)

    @property
    def sign(self):
        return equations.drift_sign(self.temps_c, self.currents_ua)


def relative_error_pct(predicted, simulated):
    if not (np.isfinite(predicted) and np.isfinite(simulated)) or simulated == 0:
        raise ProofError(f"cannot compare {predicted!r} with {simulated!r}")
    return 100 * abs(predicted - simulated) / abs(simulated)


def agree(name, predicted, simulated, tolerance_pct):
    """Print both numbers; fail when they differ by more than tolerance_pct of the simulated one."""
    error = relative_error_pct(predicted, simulated)
    print(f"{name}: predicted {predicted:.5g}, ngspice {simulated:.5g}, off by {error:.2f} % "
          f"(at most {tolerance_pct:g} %)")
    if round(error, 6) > tolerance_pct:
        raise ProofError(f"{name}: predicted {predicted:.5g} and ngspice {simulated:.5g} differ by "
                         f"{error:.2f} %, more than {tolerance_pct:g} %")
    return error


def same_shape(name, predicted, simulated):
    """Sign of the drift and the temperature of its peak, predicted against ngspice."""
    print(f"{name}: predicted sign {predicted.sign:+d} and peak at {predicted.peak_c:g} C, "
          f"ngspice sign {simulated.sign:+d} and peak at {simulated.peak_c:g} C")
    if predicted.sign != simulated.sign:
        raise ProofError(f"{name}: the predicted drift has sign {predicted.sign:+d}, ngspice {simulated.sign:+d}")
    if predicted.peak_c != simulated.peak_c:
        raise ProofError(f"{name}: the predicted peak is at {predicted.peak_c:g} C, ngspice at "
                         f"{simulated.peak_c:g} C")


def flat(name, curve, band_pct=FLATNESS_BAND_PCT):
    drift = curve.drift_pct
    print(f"{name}: drift {drift:.3f} % peak to peak (band {band_pct:g} %)")
    if round(drift, 6) > band_pct:
        raise ProofError(f"{name}: drift {drift:.3f} % is outside the flatness band of {band_pct:g} %")
    return drift


# resistor chains of the design
def _segments(data, name):
    parts = data["resistors"][name]["mix"]
    return [(part["kind"], part["segments"]) for part in parts]


def tilted_length_um(kind, scale, corner="res_typ"):
    """Segment length whose resistance at 27 C is scale times a unit segment's.

    The resistance is linear in length with the contacts as offset, so two
    lengths give the slope and offset, and the length is solved from them.
    """
    unit = SEGMENT_L_NM / 1000
    r_unit = spice.run(segment_deck(kind, 27, corner, unit), ["r"])["r"]
    r_double = spice.run(segment_deck(kind, 27, corner, 2 * unit), ["r"])["r"]
    per_um = (r_double - r_unit) / unit
    return unit + (scale - 1) * r_unit / per_um


def predicted_curve(data, vbe_model, r0_scale=1.0, corner="res_typ"):
    """The summation with the fitted unit and the kit's resistors, at the bench's temperatures."""
    def chain(name, scale=1.0):
        parts = []
        for kind, count in _segments(data, name):
            length = None if scale == 1.0 else tilted_length_um(kind, scale, corner)
            parts.append((physics.segment_model(kind, corner, length_um=length), count))
        return lambda temp: sum(count * model.ohm(temp) for model, count in parts)

    core = equations.Core(vbe_model, chain("R0", r0_scale), chain("R1"), data["core"]["N"])
    currents = [1e6 * float(core.branch_current(temp)) for temp in TEMPS_C]
    return Curve(TEMPS_C, tuple(currents), 1e6 * core.dvbe_slope())


def tilted_netlist(text, length_um):
    """keel_core with every segment of R0 drawn at length_um."""
    lines, changed = [], 0
    for line in text.splitlines():
        if line.startswith("XR0_"):
            line, count = re.subn(r"\bl=[0-9.]+u\b", f"l={length_um:.4f}u", line)
            changed += count
        lines.append(line)
    if not changed:
        raise ProofError("no segment of R0 found in the netlist")
    return "\n".join(lines) + "\n"


def simulated_curve(netlist_text, folder=None):
    """benches/core.sp on a keel_core netlist at tt, on the schematic."""
    with spice.run_folder("keel_core_", folder) as place:
        netlist = place / "keel_core.spice"
        netlist.write_text(netlist_text)
        found = spice.run(spice.bench_deck(BENCH, [netlist]), [*CURRENT_NAMES, "dvbe_slope_uv_per_k"], place / "run")
    return Curve(TEMPS_C, tuple(found[name] for name in CURRENT_NAMES), found["dvbe_slope_uv_per_k"])

