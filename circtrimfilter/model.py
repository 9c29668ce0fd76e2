# ------------------------------------------------------------------------------
# model.py    behavioural model of the trimmed SC biquad
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np

from circtrimfilter.spice import ROOT

CODES = 64
MIDDLE_CODE = 32
CLOCK_HZ = 1e6


# ------------------------------------------------------------------------------
# Capacitors, read from the biquad netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Capacitors:
    c1: float
    c4: float
    c5: float
    c6: float
    ca: float
    cb: float

    @property
    def k1(self):
        return self.c1 / self.ca

    @property
    def k4(self):
        return self.c4 / self.ca

    @property
    def k6(self):
        return self.c6 / self.ca

    @property
    def k5(self):
        return self.c5 / self.cb


CAP_LINE = re.compile(
    r"^\s*(xc1|xc4|xc5|xc6|xca|xcb)\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u",
    re.IGNORECASE | re.MULTILINE,
)


# cap_cmim of the kit: area and fringe terms at typical
AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18


def cmim(width_um, length_um):
    return AREA_F_PER_UM2 * width_um * length_um + EDGE_F_PER_UM * 2 * (width_um + length_um)


def capacitors(netlist=ROOT / "circuit" / "biquad.spice"):
    """The biquad's cap_cmim devices at typical (ratios are what count)."""
    found = {}
    for name, width, length in CAP_LINE.findall(netlist.read_text()):
        found[name.lower()[1:]] = cmim(float(width), float(length))
    missing = {"c1", "c4", "c5", "c6", "ca", "cb"} - set(found)
    if missing:
        raise ValueError(f"{netlist}: no cap_cmim for {sorted(missing)}")
    return Capacitors(**found)


# ------------------------------------------------------------------------------
# Transfer function
# ------------------------------------------------------------------------------
# (1 + K4) V1[n] = V1[n-1] + K1 vin[n-1] + K6 vout[n-1]
#          vout[n] = vout[n-1] - K5 V1[n]
# H(z) = -K1 K5 z^-1 / ((1 - z^-1)(1 + K4 - z^-1) + K5 K6 z^-1)

def response(freq, caps, clock=CLOCK_HZ):
    z_inv = np.exp(-2j * math.pi * np.asarray(freq, dtype=float) / clock)
    numerator = -caps.k1 * caps.k5 * z_inv
    denominator = (1 - z_inv) * (1 + caps.k4 - z_inv) + caps.k5 * caps.k6 * z_inv
    return numerator / denominator


def gain_db(freq, caps, clock=CLOCK_HZ):
    return 20 * np.log10(np.abs(response(freq, caps, clock)))


def poles(caps):
    """Pole radius per clock and angle (rad per clock) of the biquad."""
    a1 = -(2 + caps.k4 - caps.k5 * caps.k6) / (1 + caps.k4)
    a2 = 1 / (1 + caps.k4)
    roots = np.roots([1, a1, a2])
    pole = roots[np.argmax(roots.imag)]
    return abs(pole), abs(np.angle(pole))


def butterworth_gain_db(freq, corner):
    return -10 * math.log10(1 + (freq / corner) ** 4)


# ------------------------------------------------------------------------------
# DC output offset
# ------------------------------------------------------------------------------
# Charge balance at the summing node of INT1 with V1 = vref + Vos2:
#   vout - vref = -(vin - vref) + (K4/K6) Vos2 - (2 + K4/K6) Vos1
# Vos1 is taken from INT1 alone, both inputs at vref, where V1 settles to
#   D1 = Vos1 (C1 + C6 + C4) / C4 + q1 / C4,
# and Vos2 from INT2 alone with V1 at vref, where vout drifts by K5 Vos2 a
# clock. Both include the charge that the real switches inject.

def output_offset(caps, int1_settled, int2_offset):
    return caps.c4 / caps.c6 * (int2_offset - int1_settled)


def int2_offset_from_drift(caps, drift_per_clock):
    return drift_per_clock / caps.k5


@dataclass
class OffsetModel:
    caps: Capacitors
    int1_settled: float          # D1, V
    int2_offset_middle: float    # Vos2 at the middle code inside INT2, V
    follower: np.ndarray         # opamp_trim follower offset per code, V

    def int2_offset(self, code):
        return self.int2_offset_middle + self.follower[code] - self.follower[MIDDLE_CODE]

    def output(self, code):
        return output_offset(self.caps, self.int1_settled, self.int2_offset(code))

    def outputs(self):
        return np.array([self.output(code) for code in range(CODES)])

    def best_code(self):
        return int(np.argmin(np.abs(self.outputs())))

    def step_per_code(self):
        """Mean output step per code, V."""
        outputs = self.outputs()
        return (outputs[-1] - outputs[0]) / (CODES - 1)
