"""k/q, the thermal voltage, and models of our unit devices fitted to the kit in ngspice."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants

from . import spice
from .devices import segment_deck

K_OVER_Q = constants.k / constants.e
ZERO_C = constants.zero_Celsius
REFERENCE_C = 27.0

# unit sweep, diode-connected npn13G2
SWEEP_TEMPS_C = (-40, -15, 10, 27, 60, 95, 125)
SWEEP_CURRENT_A = (0.1e-6, 10e-6, 0.1e-6)

# Vbe error that the fit may leave; 0.5 mV of Vbe is under 0.1 % of the CTAT current
RESIDUAL_LIMIT_V = 0.5e-3


class PhysicsError(ValueError):
    pass


def kelvin(temp_c):
    return np.asarray(temp_c, dtype=float) + ZERO_C


def thermal_voltage(temp_c):
    return K_OVER_Q * kelvin(temp_c)


@dataclass(frozen=True)
class VbeModel:
    """Vbe of one diode-connected unit against temperature and current.

    Vbe = Vg0 (1 - T/T0) + Vbe0 T/T0 - eta Vt ln(T/T0) + n(T) Vt ln(I/I0)
    with the effective ideality n(T) = n0 + n1 (T - T0), T0 = 300.15 K and I0 = 1 uA.
    """

    vg0: float
    vbe0: float
    eta: float
    n0: float
    n1: float
    residual_rms_v: float = 0.0
    residual_max_v: float = 0.0
    t0_k: float = REFERENCE_C + ZERO_C
    i0_a: float = 1e-6

    def ideality(self, temp_c):
        return self.n0 + self.n1 * (kelvin(temp_c) - self.t0_k)

    def vbe(self, temp_c, current_a):
        t = kelvin(temp_c)
        vt = K_OVER_Q * t
        return (self.vg0 * (1 - t / self.t0_k) + self.vbe0 * t / self.t0_k
                - self.eta * vt * np.log(t / self.t0_k)
                + self.ideality(temp_c) * vt * np.log(np.asarray(current_a) / self.i0_a))

    def dvbe(self, temp_c, ratio):
        """Vbe of one unit over Vbe of `ratio` units in parallel, both at the same total current."""
        return self.ideality(temp_c) * thermal_voltage(temp_c) * math.log(ratio)


def _columns(temp_c, current_a, t0_k=REFERENCE_C + ZERO_C, i0_a=1e-6):
    t = kelvin(temp_c)
    vt = K_OVER_Q * t
    log_i = np.log(np.asarray(current_a, dtype=float) / i0_a)
    return np.column_stack([1 - t / t0_k, t / t0_k, -vt * np.log(t / t0_k), vt * log_i, (t - t0_k) * vt * log_i])


def fit_vbe(temp_c, current_a, vbe_v, limit_v=RESIDUAL_LIMIT_V):
    """Least-squares fit of VbeModel; fails when a point is left more than limit_v off."""
    temp_c, current_a, vbe_v = (np.asarray(x, dtype=float) for x in (temp_c, current_a, vbe_v))
    if not (temp_c.shape == current_a.shape == vbe_v.shape) or temp_c.size < 10:
        raise PhysicsError("Vbe fit: needs at least 10 points of temperature, current and Vbe alike")
    if not np.all(np.isfinite(vbe_v)) or np.any(current_a <= 0):
        raise PhysicsError("Vbe fit: the sweep holds a non-finite Vbe or a current that is not positive")
    if np.unique(temp_c).size < 3 or np.unique(current_a).size < 3:
        raise PhysicsError("Vbe fit: needs at least three temperatures and three currents")

    columns = _columns(temp_c, current_a)
    params, *_ = np.linalg.lstsq(columns, vbe_v, rcond=None)
    residual = vbe_v - columns @ params
    worst = float(np.max(np.abs(residual)))
    if worst > limit_v:
        raise PhysicsError(f"Vbe fit: a point is left {1e3 * worst:.3f} mV off, more than "
                           f"{1e3 * limit_v:.3f} mV")
    return VbeModel(*(float(p) for p in params), residual_rms_v=float(np.sqrt(np.mean(residual ** 2))),
                    residual_max_v=worst)


def unit_sweep_deck(hbt="hbt_typ"):
    start, stop, step = SWEEP_CURRENT_A
    temps = " ".join(str(t) for t in SWEEP_TEMPS_C)
    return f"""npn13G2 unit, diode-connected, Vbe over current and temperature, {hbt}
.lib cornerHBT.lib {hbt}
.option numdgt=8
Xq c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u
Ic 0 c 1u
.control
set num_threads=1
set wr_singlescale
foreach t {temps}
  option temp = $t
  dc Ic {start:g} {stop:g} {step:g}
  wrdata vbe_$t v(c)
end
let points = {len(SWEEP_TEMPS_C)}
print points
.endc
.end
"""


def read_sweep(folder, temps_c=SWEEP_TEMPS_C):
    """Temperature, current and Vbe columns from the wrdata files of unit_sweep_deck."""
    rows = []
    for temp in temps_c:
        path = Path(folder) / f"vbe_{temp}"
        if not path.is_file():
            raise PhysicsError(f"Vbe sweep: {path} is missing")
        lines = [line for line in path.read_text().splitlines() if line.strip()]
        if not lines:
            raise PhysicsError(f"Vbe sweep: {path} is empty")
        for number, line in enumerate(lines, 1):
            fields = line.split()
            try:
                current, vbe = (float(field) for field in fields)
            except ValueError:
                raise PhysicsError(f"Vbe sweep: {path} line {number} is not two numbers: {line.strip()!r}") from None
            rows.append((temp, current, vbe))
    return tuple(np.array(column) for column in zip(*rows))


def unit_vbe_model(hbt="hbt_typ", folder=None):
    """Sweep one unit in ngspice and fit VbeModel to it."""
    with spice.run_folder("keel_vbe_", folder) as place:
        spice.run(unit_sweep_deck(hbt), ["points"], place)
        return fit_vbe(*read_sweep(place))


@dataclass(frozen=True)
class ResistorModel:
    """R(T) = R27 (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2) of one segment."""

    r27_ohm: float
    tc1: float
    tc2: float

    def ohm(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) - REFERENCE_C
        return self.r27_ohm * (1 + self.tc1 * dt + self.tc2 * dt ** 2)


def fit_resistor(temp_c, ohm):
    temp_c, ohm = np.asarray(temp_c, dtype=float), np.asarray(ohm, dtype=float)
    if temp_c.size < 3 or temp_c.shape != ohm.shape or not np.all(ohm > 0):
        raise PhysicsError("resistor fit: needs three or more positive values at distinct temperatures")
    c2, c1, c0 = np.polyfit(temp_c - REFERENCE_C, ohm, 2)
    return ResistorModel(float(c0), float(c1 / c0), float(c2 / c0))


def segment_model(kind, corner="res_typ", temps_c=SWEEP_TEMPS_C, length_um=None):
    """Temperature model of one segment, read from the kit's resistor model in ngspice."""
    extra = {} if length_um is None else {"length_um": length_um}
    values = [spice.run(segment_deck(kind, temp, corner, **extra), ["r"])["r"] for temp in temps_c]
    return fit_resistor(temps_c, values)
