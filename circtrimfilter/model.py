# ------------------------------------------------------------------------------
# model.py    behavioural model of the trimmed SC biquad
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from circtrimfilter.spice import ROOT

CODES = 64
BITS = 6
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
# Charge balance at the summing node of INT1, with V1 = vref + Vos2 held in p2:
#   vout - vref = -(vin - vref) + (K4/K6) Vos2 - (2 + K4/K6) Vos1
# INT1 with K6 fed from vref settles to D1 = Vos1 (C1 + C6 + C4) / C4 + q1 / C4,
# read at the end of p2, and INT2 without damping moves vout by
# K5 (Vos2 - V1) a clock. Both include the charge that the real switches
# inject. vout is read in p1, one INT2 switch opening after K6 samples it in
# p2, so the model adds that step.

def output_offset(caps, int1_settled, int2_offset):
    return caps.c4 / caps.c6 * (int2_offset - int1_settled)


def int2_offset_from_drift(caps, drift_per_clock):
    return drift_per_clock / caps.k5


def code_bits(code):
    if int(code) != code or not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0 to {CODES - 1}")
    return np.array([(int(code) >> bit) & 1 for bit in range(BITS)])


# ------------------------------------------------------------------------------
# Trim of opamp_trim
# ------------------------------------------------------------------------------
# The legs are steered between the two sides of the first stage, never switched
# off, so the current that a code sets is the sum of its legs' currents. The
# input pair turns that current into an offset along a smooth curve that bends
# by a few per cent over the range, so the offset is a cubic in the linear sum
#   x = sum (b_i - 1/2) w_i + half w_h,   Vos2 = base + x + a2 x^2 + a3 x^3

def steered(code, half, weights, half_weight):
    return float((code_bits(code) - 0.5) @ weights) + half * half_weight


@dataclass
class Trim:
    base: float                  # INT2 offset at zero steered current, V
    weights: np.ndarray          # per trim bit, bit 0 first, V
    half_weight: float           # half cell, V
    square: float = 0.0          # 1/V
    cube: float = 0.0            # 1/V^2

    def __post_init__(self):
        self.weights = np.asarray(self.weights, dtype=float)
        if self.weights.shape != (BITS,):
            raise ValueError(f"{self.weights.size} trim weights, not {BITS}")
        values = [self.base, self.half_weight, self.square, self.cube, *self.weights]
        if not np.all(np.isfinite(values)):
            raise ValueError("NaN or infinite trim parameter")

    def offset(self, code, half=0):
        x = steered(code, half, self.weights, self.half_weight)
        return self.base + x + self.square * x ** 2 + self.cube * x ** 3


def fit_trim(points, offsets):
    """Trim curve through INT2 offsets measured at (code, half) points.

    Returns the Trim and the largest residual, V.
    """
    points = list(points)
    offsets = np.asarray(offsets, dtype=float)
    if len(points) != offsets.size or offsets.size < BITS + 5:
        raise ValueError(f"{offsets.size} offsets for {len(points)} points, need "
                         f"{BITS + 5} or more of each")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("NaN or infinite offset")
    rows = np.array([np.append(code_bits(code) - 0.5, half) for code, half in points])
    if np.linalg.matrix_rank(np.column_stack((rows, np.ones(len(points))))) < BITS + 2:
        raise ValueError("the points do not set every weight")

    # straight start, then the bend
    design = np.column_stack((np.ones(len(points)), rows))
    linear, *_ = np.linalg.lstsq(design, offsets, rcond=None)

    def residual(parameters):
        base, square, cube = parameters[:3]
        x = rows @ parameters[3:]
        return base + x + square * x ** 2 + cube * x ** 3 - offsets

    start = np.concatenate((linear[:1], [0.0, 0.0], linear[1:]))
    scale = max(float(np.max(np.abs(offsets))), 1e-3)
    solution = least_squares(residual, start, x_scale=np.concatenate(
        ([scale, 1 / scale, 1 / scale ** 2], np.full(BITS + 1, scale))), xtol=1e-12,
        ftol=1e-12, gtol=1e-12)
    if not solution.success:
        raise ValueError(f"trim fit failed: {solution.message}")
    base, square, cube = solution.x[:3]
    trim = Trim(base=base, weights=solution.x[3:3 + BITS], half_weight=solution.x[-1],
                square=square, cube=cube)
    return trim, float(np.max(np.abs(solution.fun)))


# ------------------------------------------------------------------------------
# Output offset per code
# ------------------------------------------------------------------------------

@dataclass
class OffsetModel:
    caps: Capacitors
    int1_settled: float          # D1, V
    trim: Trim                   # INT2 offset per code
    output_step: float = 0.0     # vout in p1 against vout sampled by K6 in p2, V

    def __post_init__(self):
        if not np.all(np.isfinite([self.int1_settled, self.output_step])):
            raise ValueError("NaN or infinite part in the offset model")

    def int2_offset(self, code, half=0):
        return self.trim.offset(code, half)

    def output(self, code, half=0):
        return (output_offset(self.caps, self.int1_settled, self.int2_offset(code, half))
                + self.output_step)

    def outputs(self, half=0):
        return np.array([self.output(code, half) for code in range(CODES)])

    def best_code(self):
        return int(np.argmin(np.abs(self.outputs())))

    def step_per_code(self):
        """Mean output step per code, V."""
        outputs = self.outputs()
        return (outputs[-1] - outputs[0]) / (CODES - 1)


def linearity(outputs):
    """Worst DNL and INL in LSB of an output per code, against its end points."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.ndim != 1 or outputs.size < 3 or not np.all(np.isfinite(outputs)):
        raise ValueError("need three or more finite outputs")
    lsb = (outputs[-1] - outputs[0]) / (outputs.size - 1)
    if lsb == 0:
        raise ValueError("outputs do not change over the codes")
    dnl = np.diff(outputs) / lsb - 1
    inl = (outputs - (outputs[0] + lsb * np.arange(outputs.size))) / lsb
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))
