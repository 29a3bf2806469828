"""Values of our unit devices on the kit's typical models."""

from .plan import SEGMENT_L_NM, SEGMENT_W_NM

# one straight segment (w = 0.5 um, l = 14 um, b = 0) on res_typ at 27 C, from
# ngspice; tests/test_devices.py simulates it again
SEGMENT_OHM = {
    "rppd": 7249.4,
    "rsil": 206.46,
    "rhigh": 45653.0,
}


def segment_deck(kind, temp=27, corner="res_typ", length_um=SEGMENT_L_NM / 1000):
    """One segment fed with 1 uA, printing its resistance as r."""
    return f"""{kind} unit segment at {temp} C, {corner}
.lib cornerRES.lib {corner}
.temp {temp}
.option numdgt=8
XR a 0 0 {kind} w={SEGMENT_W_NM / 1000:g}u l={length_um:g}u b=0
I1 0 a 1u
.control
set num_threads=1
op
let r = v(a) / 1e-6
print r
.endc
.end
"""
