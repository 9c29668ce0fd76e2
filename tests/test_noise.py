# ------------------------------------------------------------------------------
# test_noise.py    tests of the noise estimate and its raw-file reader
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.signal import lfilter, welch

from benches.noise import device_spectra, owner, read_raw, rppd_instances, rppd_variance
from circtrimfilter.measure import MeasurementError
from circtrimfilter.model import (CLOCK_HZ, Capacitors, OpampNoise, band_grid, capacitors,
                                  direct_band_variance, folded_band_variance,
                                  int1_charge_transfer, int2_charge_transfer,
                                  ktc_band_variance, ktc_charge_variance, offset_gain,
                                  opamp_sample_transfers, opamp_trim_sample_transfers,
                                  output_noise, output_offset, response, sampled_variance,
                                  tail_variance)

BAND = (100.0, 20e3)


# ------------------------------------------------------------------------------
# kT/C
# ------------------------------------------------------------------------------

def test_ktc_of_one_picofarad_at_300_kelvin():
    charge = math.sqrt(ktc_charge_variance(1e-12, 300))
    assert charge / 1e-12 == pytest.approx(64.4e-6, rel=1e-3)


def test_ktc_adds_one_kt_c_per_sample():
    assert ktc_charge_variance(0.3e-12, 358, samples=2) == pytest.approx(
        2 * ktc_charge_variance(0.3e-12, 358))


@pytest.mark.parametrize("capacitance, temperature, samples",
                         [(0, 300, 1), (1e-12, 0, 1), (1e-12, 300, 0)])
def test_ktc_refuses_nonsense(capacitance, temperature, samples):
    with pytest.raises(ValueError):
        ktc_charge_variance(capacitance, temperature, samples)


def test_ktc_grows_with_temperature():
    caps = capacitors()
    freq = band_grid(*BAND)
    cold = ktc_band_variance(caps, 253.15, freq)
    hot = ktc_band_variance(caps, 358.15, freq)
    assert hot / cold == pytest.approx(358.15 / 253.15)


# ------------------------------------------------------------------------------
# Folding of a white sample sequence
# ------------------------------------------------------------------------------

def band_power(sequence, f_low, f_high):
    freq, density = welch(sequence, fs=CLOCK_HZ, nperseg=4096)
    inside = (freq >= f_low) & (freq <= f_high)
    return np.trapezoid(density[inside], freq[inside])


def test_white_sequence_keeps_its_band_fraction():
    sigma = 1e-4
    sequence = np.random.default_rng(7).normal(0, sigma, 2 ** 21)
    f_low, f_high = 10e3, 200e3
    expected = folded_band_variance(sigma ** 2, np.ones(400), band_grid(f_low, f_high))
    assert expected == pytest.approx(sigma ** 2 * 2 * (f_high - f_low) / CLOCK_HZ, rel=1e-6)
    assert band_power(sequence, f_low, f_high) == pytest.approx(expected, rel=0.03)


def test_white_charge_shaped_by_the_loop_matches_a_time_run():
    caps = capacitors()
    variance = ktc_charge_variance(caps.c1, 300)
    charge = np.random.default_rng(11).normal(0, math.sqrt(variance), 2 ** 21)

    # (1 + K4) V1[n] = V1[n-1] + q[n]/C_A and vout[n] = vout[n-1] - K5 V1[n]
    denominator = [1 + caps.k4, -(2 + caps.k4 - caps.k5 * caps.k6), 1]
    vout = lfilter([-caps.k5 / caps.ca], denominator, charge)
    f_low, f_high = 2e3, 40e3
    freq = band_grid(f_low, f_high)
    expected = folded_band_variance(variance, int1_charge_transfer(freq, caps), freq)
    assert band_power(vout[4096:], f_low, f_high) == pytest.approx(expected, rel=0.05)


# ------------------------------------------------------------------------------
# Transfers against the DC offset equations
# ------------------------------------------------------------------------------

def test_int1_charge_at_dc_matches_the_offset_equations():
    caps = capacitors()
    charge = 1e-15
    dc = int1_charge_transfer(0.0, caps).real * charge
    assert dc == pytest.approx(output_offset(caps, charge / caps.c4, 0.0), rel=1e-6)

    # 3.3 mV per fC, and a charge that raises V1 lowers vout
    assert dc == pytest.approx(-3.3e-3, rel=0.02)


def test_int2_charge_at_dc_matches_the_offset_equations():
    caps = capacitors()
    offset = 1e-3
    dc = int2_charge_transfer(0.0, caps).real * caps.c5 * offset
    assert dc == pytest.approx(output_offset(caps, 0.0, offset), rel=1e-6)


def test_offset_gains_at_dc():
    caps = capacitors()
    opamp = offset_gain(opamp_sample_transfers(0.0, caps)).real
    trim = offset_gain(opamp_trim_sample_transfers(0.0, caps)).real
    settled = (caps.c1 + caps.c6 + caps.c4) / caps.c4
    assert opamp == pytest.approx(output_offset(caps, settled, 0.0), rel=1e-6)
    assert trim == pytest.approx(output_offset(caps, 0.0, 1.0), rel=1e-6)
    assert opamp == pytest.approx(-3.48, abs=0.02)
    assert trim == pytest.approx(1.48, abs=0.02)


def test_charge_path_is_the_signal_path_scaled():
    caps = capacitors()
    freq = np.array([100.0, 5e3, 20e3, 100e3])
    z_inv = np.exp(-2j * math.pi * freq / CLOCK_HZ)
    assert np.allclose(response(freq, caps), caps.c1 * z_inv * int1_charge_transfer(freq, caps))


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def test_one_pole_spectrum_integrates_to_its_noise_bandwidth():
    freq = np.geomspace(1.0, 1e13, 2000)
    corner = 1e6
    density = 20e-9 / np.sqrt(1 + (freq / corner) ** 2)
    assert sampled_variance(freq, density) == pytest.approx(
        (20e-9) ** 2 * corner * math.pi / 2, rel=0.005)


def test_tail_of_a_two_pole_fall():
    freq = np.geomspace(1e9, 1e10, 21)
    density = 1e-9 * (freq / 1e9) ** -2
    power_end = (1e-9 * 10.0 ** -2) ** 2
    assert tail_variance(freq, density) == pytest.approx(power_end * 1e10 / 3, rel=1e-6)


def test_flat_tail_is_refused():
    freq = np.geomspace(1e9, 1e10, 21)
    with pytest.raises(ValueError):
        tail_variance(freq, np.full(freq.size, 1e-9))


@pytest.mark.parametrize("density", [[1e-9, np.nan, 1e-9], [1e-9, -1e-9, 1e-9]])
def test_garbled_spectrum_is_refused(density):
    with pytest.raises(ValueError):
        sampled_variance([1.0, 2.0, 3.0], density)


def test_flat_density_with_unit_gain():
    freq = band_grid(*BAND)
    value = direct_band_variance(np.full(freq.size, 10e-9), np.ones(freq.size), freq)
    assert value == pytest.approx((10e-9) ** 2 * (BAND[1] - BAND[0]), rel=1e-3)


def test_opamp_noise_adds_and_grows_with_its_density():
    caps = capacitors()
    freq = np.geomspace(10.0, 1e10, 181)
    quiet = OpampNoise(1e-9, 1e-9, freq, np.full(freq.size, 10e-9))
    loud = OpampNoise(4e-9, 4e-9, freq, np.full(freq.size, 20e-9))
    low = output_noise(caps, 300, quiet, quiet, *BAND)
    high = output_noise(caps, 300, loud, loud, *BAND)
    assert high.opamp == pytest.approx(4 * low.opamp)
    assert low.total == pytest.approx(low.ktc + low.opamp + low.opamp_trim)
    assert low.ktc == high.ktc


def test_band_outside_the_spectrum_is_refused():
    caps = capacitors()
    freq = np.geomspace(1e3, 1e10, 141)
    noise = OpampNoise(1e-9, 1e-9, freq, np.full(freq.size, 10e-9))
    with pytest.raises(ValueError):
        output_noise(caps, 300, noise, noise, *BAND)


def test_smaller_capacitors_are_noisier():
    caps = capacitors()
    half = Capacitors(**{name: getattr(caps, name) / 2 for name in
                         ("c1", "c4", "c5", "c6", "ca", "cb")})
    freq = band_grid(*BAND)
    assert ktc_band_variance(half, 300, freq) == pytest.approx(
        2 * ktc_band_variance(caps, 300, freq))


# ------------------------------------------------------------------------------
# Raw files and rppd contributions
# ------------------------------------------------------------------------------

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xamp_a.xrz.nr1\tvoltage-density
\t3\tonoise_n.xamp_a.xrz.nr1_body thermal noise\tvoltage-density
\t4\tonoise_n.xsw_a.xn.nsg13_lv_nmos\tvoltage-density
Values:
 0\t1.000000e+01
\t5.000000e-09
\t3.000000e-09
\t3.000000e-09
\t4.000000e-09
 1\t1.000000e+02
\t5.000000e-09
\t3.000000e-09
\t3.000000e-09
\t4.000000e-09
"""


def write_raw(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    return path


def test_raw_file_is_read_by_name(tmp_path):
    vectors = read_raw(write_raw(tmp_path))
    assert list(vectors["frequency"]) == [10.0, 100.0]
    devices = device_spectra(vectors)
    assert set(devices) == {"onoise_n.xamp_a.xrz.nr1", "onoise_n.xsw_a.xn.nsg13_lv_nmos"}
    assert owner("onoise_n.xamp_a.xrz.nr1") == "xamp_a"


def test_cut_raw_file_fails(tmp_path):
    path = write_raw(tmp_path)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "none.raw")


def test_rppd_noise_is_found(tmp_path):
    vectors = read_raw(write_raw(tmp_path))
    devices = device_spectra(vectors)
    variance = rppd_variance(devices, vectors["frequency"], "xamp_a", ["xrz"], "run")

    # S f over ln f, by the trapezoid of two points
    assert variance == pytest.approx((3e-9) ** 2 * 55 * math.log(10), rel=1e-6)


def test_silent_rppd_fails(tmp_path):
    vectors = read_raw(write_raw(tmp_path))
    vectors["onoise_n.xamp_a.xrz.nr1"][:] = 0
    with pytest.raises(MeasurementError, match="no noise"):
        rppd_variance(device_spectra(vectors), vectors["frequency"], "xamp_a", ["xrz"], "run")


def test_absent_rppd_fails(tmp_path):
    vectors = read_raw(write_raw(tmp_path))
    with pytest.raises(MeasurementError, match="no noise contribution"):
        rppd_variance(device_spectra(vectors), vectors["frequency"], "xamp_a", ["x89"], "run")


def test_rppd_instances_of_schematic_and_extracted_cells():
    text = """.subckt opamp inp inn out nbias vdd vss
xrz o1 nz vss rppd w=1u l=7.5u b=0
xcc nz out cap_cmim w=42u l=42u
.ends opamp
.subckt opamp_trim inp inn out nbias vdd vss
X89 o1 nz vss
+ rppd l=9u w=1u
.ends opamp_trim
"""
    assert rppd_instances(text, "opamp") == ["xrz"]
    assert rppd_instances(text, "opamp_trim") == ["x89"]
