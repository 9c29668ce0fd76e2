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
# Finite op-amp gain and incomplete settling
# ------------------------------------------------------------------------------
# Charge is conserved on each summing node while it integrates. With the
# node at -V/A and a parasitic Cp to ground, INT1 in p1 and INT2 in p2 give
#   b1 V1[n]   = C1 vin[n-1] + C6 vout[n-1] + a1 V1[n-1]
#   b2 vout[n] = -C5 V1[n] + a2 vout[n-1]
#   a1 = CA (1 + 1/A1) + Cp1/A1,  b1 = (CA + C4)(1 + 1/A1) + (C1 + C6 + Cp1)/A1
#   a2 = CB (1 + 1/A2) + Cp2/A2,  b2 = CB (1 + 1/A2) + (C5 + Cp2)/A2
# Each integrator reaches only 1 - eps of its step by the end of its phase:
#   V[n] = V[n-1] + (1 - eps)(Vsettled[n] - V[n-1])
# so each becomes V (1 - d z^-1) = g z^-1 (...) with
#   g1 = (1 - eps1)/b1,     d1 = (1 - eps1) a1/b1 + eps1
#   g2 = (1 - eps2) C5/b2,  d2 = (1 - eps2) a2/b2 + eps2
# H(z) = -g1 g2 C1 z^-1 / ((1 - d1 z^-1)(1 - d2 z^-1) + g1 g2 C6 z^-1)

@dataclass(frozen=True)
class Integrator:
    gain: float                  # op amp DC gain, V/V
    parasitic: float = 0.0       # summing node to ground, F
    settling_error: float = 0.0  # fraction of its step left at the end of its phase

    def __post_init__(self):
        if not self.gain > 0 or not np.isfinite(self.gain):
            raise ValueError(f"op amp gain {self.gain} is not a finite positive number")
        if self.parasitic < 0 or not 0 <= self.settling_error < 1:
            raise ValueError("parasitic below zero or settling error outside 0 to 1")



def int1_coefficients(caps, int1):
    inverse = 1 / int1.gain
    a1 = caps.ca * (1 + inverse) + int1.parasitic * inverse
    b1 = (caps.ca + caps.c4) * (1 + inverse) + (caps.c1 + caps.c6 + int1.parasitic) * inverse
    eps = int1.settling_error
    return (1 - eps) / b1, (1 - eps) * a1 / b1 + eps


def int2_coefficients(caps, int2):
    inverse = 1 / int2.gain
    a2 = caps.cb * (1 + inverse) + int2.parasitic * inverse
    b2 = caps.cb * (1 + inverse) + (caps.c5 + int2.parasitic) * inverse
    eps = int2.settling_error
    return (1 - eps) * caps.c5 / b2, (1 - eps) * a2 / b2 + eps


def response_real(freq, caps, int1, int2, clock=CLOCK_HZ):
    """H(z) of the biquad with each integrator's finite gain and settling."""
    z_inv = np.exp(-2j * math.pi * np.asarray(freq, dtype=float) / clock)
    g1, d1 = int1_coefficients(caps, int1)
    g2, d2 = int2_coefficients(caps, int2)
    numerator = -g1 * g2 * caps.c1 * z_inv
    denominator = (1 - d1 * z_inv) * (1 - d2 * z_inv) + g1 * g2 * caps.c6 * z_inv
    return numerator / denominator


def gain_real_db(freq, caps, int1, int2, clock=CLOCK_HZ):
    return 20 * np.log10(np.abs(response_real(freq, caps, int1, int2, clock)))


def parasitic_from_beta(beta, feedback, inputs):
    """Summing-node parasitic from the feedback factor of a settling loop.

    beta = Cf / (Cf + sum Cin + Cp), so Cp = Cf / beta - Cf - sum Cin.
    """
    if not 0 < beta < 1:
        raise ValueError(f"feedback factor {beta} outside 0 to 1")
    return max(feedback / beta - feedback - inputs, 0.0)


# ------------------------------------------------------------------------------
# Distortion from the op amps' DC transfer
# ------------------------------------------------------------------------------
# The summing node sits at x(V) rather than -V/A, a polynomial fitted to each
# op amp's DC transfer in its integrator. The same charge balance as above,
# with Ctot1 = C1 + C6 + C4 + CA + Cp1 and Ctot2 = C5 + CB + Cp2, becomes
#   Ctot1 x1(V1[n]) - (C4 + CA) V1[n] = -C1 vin[n-1] - C6 vout[n-1]
#                                       + (CA + Cp1) x1(V1[n-1]) - CA V1[n-1]
#   Ctot2 x2(vout[n]) - CB vout[n]    = C5 V1[n] + (CB + Cp2) x2(vout[n-1]) - CB vout[n-1]
# each solved for the new output by Newton's method, then settled to 1 - eps.

TRANSFER_DEGREE = 9


@dataclass(frozen=True)
class Curve:
    coefficients: np.ndarray     # x(V) = sum c_k V^k, highest power first
    low: float                   # range of V the fit covers, V
    high: float
    residual: float = 0.0        # largest misfit of the sweep, V

    def __call__(self, v):
        return np.polyval(self.coefficients, v)

    def slope(self, v):
        return np.polyval(np.polyder(self.coefficients), v)


def fit_curve(output, summing, degree=TRANSFER_DEGREE):
    """x(V) about vref from a DC sweep, its value at V = 0 removed (offset)."""
    output = np.asarray(output, dtype=float)
    summing = np.asarray(summing, dtype=float)
    if output.size < 2 * degree or not np.all(np.isfinite(summing)):
        raise ValueError("too few or non-finite points for the DC transfer")
    coefficients = np.polyfit(output, summing, degree)
    residual = float(np.max(np.abs(np.polyval(coefficients, output) - summing)))
    coefficients[-1] = 0.0
    return Curve(coefficients, float(output.min()), float(output.max()), residual)


def solve_output(curve, total, feedback, target, start):
    """V with total x(V) - feedback V = target, from a start near it."""
    v = start
    for _ in range(50):
        residual = total * curve(v) - feedback * v - target
        step = residual / (total * curve.slope(v) - feedback)
        v -= step
        if abs(step) < 1e-12:
            break
    else:
        raise ValueError("integrator output did not converge")
    if not curve.low <= v <= curve.high:
        raise ValueError(f"integrator output {v:.3f} V outside the DC transfer's range")
    return v


def run_nonlinear(vin, caps, curve1, curve2, int1, int2):
    """vout per clock for input samples vin, all about vref."""
    total1 = caps.c1 + caps.c6 + caps.c4 + caps.ca + int1.parasitic
    total2 = caps.c5 + caps.cb + int2.parasitic
    v1 = vout = 0.0
    outputs = np.empty(len(vin))
    previous_in = 0.0
    for n, sample in enumerate(vin):
        target = (-caps.c1 * previous_in - caps.c6 * vout
                  + (caps.ca + int1.parasitic) * curve1(v1) - caps.ca * v1)
        settled = solve_output(curve1, total1, caps.ca + caps.c4, target, v1)
        v1 += (1 - int1.settling_error) * (settled - v1)

        target = (caps.c5 * v1 + (caps.cb + int2.parasitic) * curve2(vout)
                  - caps.cb * vout)
        settled = solve_output(curve2, total2, caps.cb, target, vout)
        vout += (1 - int2.settling_error) * (settled - vout)

        outputs[n] = vout
        previous_in = sample
    return outputs


def thd_db(samples, tone_bin, harmonics=range(2, 11)):
    """THD of a record holding a whole number of tone periods."""
    spectrum = np.abs(np.fft.rfft(np.asarray(samples, dtype=float))) ** 2
    bins = [h * tone_bin for h in harmonics if h * tone_bin < spectrum.size]
    if tone_bin <= 0 or not bins:
        raise ValueError("no harmonic inside the record's band")
    return 10 * math.log10(sum(spectrum[b] for b in bins) / spectrum[tone_bin])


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


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
# An estimate, not a simulation of the clocked circuit: ngspice has no periodic
# noise analysis and its devices are silent in transient. Each term is white
# noise sampled once a clock, spread evenly over 0 to fs/2 and shaped by the
# loop, plus the op amps' low-frequency noise taken straight to vout.
#
# Counted once: kT C for the sampling and again for the transfer of every
# switched capacitor (the switches' own noise, which the bench leaves out of
# its op amp spectra), and the op amp noise held at each phase end. Counted
# twice, to stay on the safe side: the op amps' noise below fs/2, once folded
# with the sample variance and once direct. Correlation between the sampling
# and transfer terms of one capacitor, and between the two phase ends of one
# op amp above the band, is ignored.

BOLTZMANN = 1.380649e-23

# sampling and transfer of a bottom-plate switched capacitor
SAMPLES_PER_CLOCK = 2


def kelvin(celsius):
    return celsius + 273.15


def ktc_charge_variance(capacitance, temperature, samples=1):
    """Charge variance that switches leave on a capacitor each clock, C^2.

    q^2 = samples k T C, one kT C for each opening that freezes its charge.
    """
    if capacitance <= 0 or temperature <= 0 or samples < 1:
        raise ValueError("kT/C needs a positive capacitance, temperature and count")
    return samples * BOLTZMANN * temperature * capacitance


def _delay(freq, clock):
    return np.exp(-2j * math.pi * np.asarray(freq, dtype=float) / clock)


def loop_denominator(z_inv, caps):
    """D(z) = (1 - z^-1)(1 + K4 - z^-1) + K5 K6 z^-1, shared by every path."""
    return (1 - z_inv) * (1 + caps.k4 - z_inv) + caps.k5 * caps.k6 * z_inv


def int1_charge_transfer(freq, caps, clock=CLOCK_HZ):
    """vout per charge delivered at INT1's summing node in p1, V/C.

    (1 + K4) V1[n] = V1[n-1] + ... + q[n]/C_A, so vout/q = -K5 / (C_A D(z)).
    A charge moves vout as C1 vin of the clock before: response() = C1 z^-1 times this.
    """
    z_inv = _delay(freq, clock)
    return -caps.k5 / (caps.ca * loop_denominator(z_inv, caps))


def int2_charge_transfer(freq, caps, clock=CLOCK_HZ):
    """vout per charge delivered at INT2's summing node in p2, V/C.

    vout[n] = vout[n-1] - K5 V1[n] + q[n]/C_B, so vout/q = (1 + K4 - z^-1) / (C_B D(z)).
    """
    z_inv = _delay(freq, clock)
    return (1 + caps.k4 - z_inv) / (caps.cb * loop_denominator(z_inv, caps))


def opamp_sample_transfers(freq, caps, clock=CLOCK_HZ):
    """vout per volt of opamp noise held at the end of p1 and of p2.

    End of p1, summing node u: C1 and C6 leave with (C1 + C6) u, so T_p1 = (C1 + C6) T_q1.
    End of p2, V1 error v: K5 takes -C5 v into INT2, so T_p2 = -C5 T_q2.
    """
    return ((caps.c1 + caps.c6) * int1_charge_transfer(freq, caps, clock),
            -caps.c5 * int2_charge_transfer(freq, caps, clock))


def opamp_trim_sample_transfers(freq, caps, clock=CLOCK_HZ):
    """vout per volt of opamp_trim noise held at the end of p2 and of p1.

    End of p2, summing node u: C5 u into INT2, and K6 samples vout + u into
    INT1 a clock later, so T_p2 = C5 T_q2 + C6 z^-1 T_q1.
    End of p1, vout itself is read, so T_p1 = 1.
    """
    z_inv = _delay(freq, clock)
    p2 = (caps.c5 * int2_charge_transfer(freq, caps, clock)
          + caps.c6 * z_inv * int1_charge_transfer(freq, caps, clock))
    return p2, np.ones_like(p2)


def offset_gain(transfers):
    """A noise slow against the clock is held alike at both phase ends: G = T_a + T_b.

    At DC, G = -(C1 + C6 + C4)/C6 for opamp and C4/C6 for opamp_trim, as in
    'DC output offset'.
    """
    first, second = transfers
    return first + second


def sampled_variance(freq, density):
    """Variance of a settled sample, V^2: the integral of S(f) df over the sweep.

    density is in V/sqrt(Hz), as ngspice's onoise_spectrum. The log-spaced
    sweep is integrated as S(f) f over ln f.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise ValueError("a spectrum needs two or more points of frequency and density")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("NaN, infinite or negative noise density")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return float(np.trapezoid(density ** 2 * freq, np.log(freq)))


def band_grid(f_low, f_high, points=400):
    if not 0 < f_low < f_high:
        raise ValueError(f"no band from {f_low} to {f_high} Hz")
    return np.geomspace(f_low, f_high, points)


def _band_integral(freq, values):
    return float(np.trapezoid(np.asarray(values) * freq, np.log(freq)))


def folded_band_variance(variance, transfer, freq, clock=CLOCK_HZ):
    """In-band output variance of a white sample sequence, V^2.

    Spread over 0 to fs/2 its density is 2 var / fs, so out = (2 var / fs) int |T|^2 df.
    """
    return 2 * variance / clock * _band_integral(freq, np.abs(transfer) ** 2)


def direct_band_variance(density, gain, freq):
    """In-band output variance of a continuous noise through its offset gain, V^2.

    out = int S(f) |G(f)|^2 df, with S in V/sqrt(Hz) on the band's own grid.
    """
    return _band_integral(freq, np.asarray(density) ** 2 * np.abs(gain) ** 2)


def band_density(freq, spectrum_freq, spectrum_density):
    """A log-spaced spectrum read at the band's frequencies, in log-log."""
    spectrum_freq = np.asarray(spectrum_freq, dtype=float)
    if freq[0] < spectrum_freq[0] or freq[-1] > spectrum_freq[-1]:
        raise ValueError(f"spectrum from {spectrum_freq[0]:.3g} to {spectrum_freq[-1]:.3g} Hz "
                         f"does not cover {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(freq), np.log(spectrum_freq),
                            np.log(np.asarray(spectrum_density, dtype=float))))


@dataclass
class OpampNoise:
    """One op amp in its integrator: the variance held at each phase end and
    the low-frequency density that both phase ends share."""
    first_variance: float        # end of the first phase of its transfers, V^2
    second_variance: float       # end of the other phase, V^2
    freq: np.ndarray             # Hz
    density: np.ndarray          # input-referred, V/sqrt(Hz)


def opamp_band_variance(noise, transfers, freq, clock=CLOCK_HZ):
    """Folded samples of both phase ends plus the direct low-frequency path, V^2."""
    first, second = transfers
    folded = (folded_band_variance(noise.first_variance, first, freq, clock)
              + folded_band_variance(noise.second_variance, second, freq, clock))
    direct = direct_band_variance(band_density(freq, noise.freq, noise.density),
                                  offset_gain(transfers), freq)
    return folded + direct


def ktc_band_variance(caps, temperature, freq, clock=CLOCK_HZ, samples=SAMPLES_PER_CLOCK):
    """kT/C of C1, C6 and C4 at INT1's summing node and of C5 at INT2's, V^2."""
    int1 = sum(ktc_charge_variance(c, temperature, samples) for c in (caps.c1, caps.c6, caps.c4))
    int2 = ktc_charge_variance(caps.c5, temperature, samples)
    return (folded_band_variance(int1, int1_charge_transfer(freq, caps, clock), freq, clock)
            + folded_band_variance(int2, int2_charge_transfer(freq, caps, clock), freq, clock))


@dataclass
class NoiseEstimate:
    ktc: float                   # V^2 in the band
    opamp: float
    opamp_trim: float

    @property
    def total(self):
        return self.ktc + self.opamp + self.opamp_trim


def output_noise(caps, temperature, opamp, opamp_trim, f_low, f_high, clock=CLOCK_HZ):
    """Estimated output noise from f_low to f_high, each part in V^2 (rms = sqrt)."""
    freq = band_grid(f_low, f_high)
    return NoiseEstimate(
        ktc=ktc_band_variance(caps, temperature, freq, clock),
        opamp=opamp_band_variance(opamp, opamp_sample_transfers(freq, caps, clock), freq, clock),
        opamp_trim=opamp_band_variance(opamp_trim, opamp_trim_sample_transfers(freq, caps, clock),
                                       freq, clock))


def tail_variance(freq, density, least_slope=1.2):
    """Variance beyond the end of a sweep whose density falls as a power of f, V^2.

    S(f) = S(f_end) (f / f_end)^-n with n from the given points, so the tail is
    S(f_end) f_end / (n - 1). A slope n below least_slope counts as no convergence.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.size < 2 or np.any(power <= 0):
        raise ValueError("a tail needs two or more points of positive density")
    slope = -np.polyfit(np.log(freq), np.log(power), 1)[0]
    if slope < least_slope:
        raise ValueError(f"noise density falls as f^-{slope:.2f} at the end of the sweep, "
                         "too slowly to bound the rest")
    return float(power[-1] * freq[-1] / (slope - 1))
