# ------------------------------------------------------------------------------
# test_measure.py    tests of the record measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from circtrimfilter.measure import (MeasurementError, crossing, least_step, read_wrdata,
                                    step_response, tone_fit, tone_gain_db, worst)

T_STEP = 1e-6
T_END = 4e-6


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def uneven_grid(t_stop, mean_step, seed):
    """Time points with steps spread from 0.2 to 1.8 times the mean."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.2, 1.8, int(1.2 * t_stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def underdamped(x, q, omega):
    """Unit step response of a two-pole system with quality factor q."""
    zeta = 1 / (2 * q)
    root = math.sqrt(1 - zeta**2)
    phi = math.acos(zeta)
    return 1 - np.exp(-zeta * omega * x) / root * np.sin(omega * root * x + phi)


def overdamped(x, tau1, tau2):
    """Unit step response of two real poles."""
    return 1 - (tau1 * np.exp(-x / tau1) - tau2 * np.exp(-x / tau2)) / (tau1 - tau2)


def step_record(response, initial, step, seed=1):
    t = np.union1d(uneven_grid(T_END + 0.5e-6, 2e-9, seed), [T_STEP])
    x = np.clip(t - T_STEP, 0, None)
    return t, initial + step * response(x)


def last_band_crossing(response, band, x_stop):
    """Last x at which the unit response leaves the band, from the closed form."""
    x = np.linspace(1e-12, x_stop, 200001)
    error = np.abs(response(x) - 1) - band
    last = np.flatnonzero(error > 0)[-1]
    return brentq(lambda s: abs(response(s) - 1) - band, x[last], x[last + 1], xtol=1e-15)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

Q = 0.7
OMEGA = 2 * math.pi * 5e6
OVERSHOOT_PCT = 100 * math.exp(-math.pi / math.sqrt(4 * Q**2 - 1))   # 4.05 % at Q = 0.7

TAU1, TAU2 = 100e-9, 40e-9


def rising_underdamped(x):
    return underdamped(x, Q, OMEGA)


def rising_overdamped(x):
    return overdamped(x, TAU1, TAU2)


@pytest.mark.parametrize("initial, step", [(0.45, 0.3), (0.75, -0.3)])
def test_underdamped_step(initial, step):
    t, v = step_record(rising_underdamped, initial, step)
    result = step_response(t, v, T_STEP, T_END)
    expected = last_band_crossing(rising_underdamped, 1e-3, 2e-6)

    assert result.overshoot_pct == pytest.approx(OVERSHOOT_PCT, rel=0.01)
    assert result.settle_time == pytest.approx(expected, rel=0.01)
    assert result.initial == pytest.approx(initial, abs=1e-9)
    assert result.final == pytest.approx(initial + step, abs=1e-6)
    assert result.step == pytest.approx(step, rel=1e-4)


@pytest.mark.parametrize("initial, step", [(0.45, 0.3), (0.75, -0.3)])
def test_overdamped_step(initial, step):
    t, v = step_record(rising_overdamped, initial, step)
    result = step_response(t, v, T_STEP, T_END)
    expected = brentq(lambda x: rising_overdamped(x) - (1 - 1e-3), 1e-9, 2e-6, xtol=1e-15)

    assert 700e-9 < expected < 800e-9
    assert result.settle_time == pytest.approx(expected, rel=0.01)
    assert result.overshoot_pct == 0.0
    assert math.copysign(1, result.step) == math.copysign(1, step)


def test_band_scales_settling():
    t, v = step_record(rising_overdamped, 0.45, 0.3)
    wide = step_response(t, v, T_STEP, T_END, band=1e-2)
    expected = brentq(lambda x: rising_overdamped(x) - 0.99, 1e-9, 2e-6, xtol=1e-15)
    assert wide.settle_time == pytest.approx(expected, rel=0.01)


def test_final_window_mean_of_ripple():
    t, v = step_record(rising_overdamped, 0.45, 0.3)
    v = v + 20e-6 * np.sin(2 * math.pi * 1e7 * t)
    result = step_response(t, v, T_STEP, T_END, final_window=0.5e-6)
    assert result.final == pytest.approx(0.75, abs=5e-6)


def test_step_still_moving_raises():
    slow = lambda x: overdamped(x, 1e-6, 0.4e-6)
    t, v = step_record(slow, 0.45, 0.3)
    with pytest.raises(MeasurementError, match="not settled"):
        step_response(t, v, T_STEP, T_END)


def test_step_window_outside_record_raises():
    t, v = step_record(rising_overdamped, 0.45, 0.3)
    with pytest.raises(MeasurementError, match="outside"):
        step_response(t, v, T_STEP, t[-1] + 1e-6)
    with pytest.raises(MeasurementError, match="outside"):
        step_response(t, v, -1e-6, T_END)


def test_step_too_small_raises():
    t, v = step_record(rising_overdamped, 0.6, 1e-8)
    with pytest.raises(MeasurementError, match="too small"):
        step_response(t, v, T_STEP, T_END)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def test_worst_either_order():
    assert worst([0.2, 0.7]) == 0.7
    assert worst([0.7, 0.2]) == 0.7
    assert worst([-3.0, -1.0]) == -1.0
    assert worst([-1.0, -3.0]) == -1.0


def test_worst_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        worst([])
    with pytest.raises(MeasurementError):
        worst([0.1, float("nan"), 0.3])


def test_least_step_either_order_and_sign():
    assert least_step([0.302, -0.301]) == pytest.approx(0.301)
    assert least_step([-0.301, 0.302]) == pytest.approx(0.301)
    assert least_step([-0.31, 0.305]) == pytest.approx(0.305)


def test_least_step_refuses_empty_and_nan():
    with pytest.raises(MeasurementError):
        least_step([])
    with pytest.raises(MeasurementError):
        least_step([0.3, float("nan")])


# ------------------------------------------------------------------------------
# Edges of a logic-level trace
# ------------------------------------------------------------------------------

def pulse_trace():
    """High until 100 ns, a 2 ns fall, low until 300 ns, a 2 ns rise."""
    t = np.array([0, 100, 102, 300, 302, 500]) * 1e-9
    v = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2])
    return t, v


def test_crossing_interpolates_both_directions():
    t, v = pulse_trace()
    assert crossing(t, v, 0.6, 0.0, rising=False) == pytest.approx(101e-9)
    assert crossing(t, v, 0.3, 0.0, rising=False) == pytest.approx(101.5e-9)
    assert crossing(t, v, 0.12, 150e-9) == pytest.approx(300.2e-9)
    assert crossing(t, v, 0.6, 150e-9) == pytest.approx(301e-9)


def test_crossing_of_a_high_trace_waits_for_its_next_rise():
    t, v = pulse_trace()
    assert crossing(t, v, 0.6, 0.0) == pytest.approx(301e-9)


def test_crossing_fails_without_an_edge_or_outside_the_record():
    t, v = pulse_trace()
    with pytest.raises(MeasurementError, match="no fall"):
        crossing(t, v, 0.6, 200e-9, rising=False)
    with pytest.raises(MeasurementError, match="no rise"):
        crossing(t, v, 1.5, 0.0)
    with pytest.raises(MeasurementError, match="outside"):
        crossing(t, v, 0.6, 600e-9)


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------

FREQ = 10e3
GAIN_DB = -0.26
LAG = 0.9


def tone_record():
    t = uneven_grid(420e-6, 0.2e-6, seed=7)
    vin = 0.6 + 0.3 * np.sin(2 * math.pi * FREQ * t + 0.2)
    vout = 0.61 + 0.3 * 10 ** (GAIN_DB / 20) * np.sin(2 * math.pi * FREQ * t + 0.2 - LAG)
    return t, vin, vout


def test_tone_fit_known_tone():
    t, vin, vout = tone_record()
    fit = tone_fit(t, vout, FREQ, 200e-6, 2)
    assert fit.amplitude == pytest.approx(0.3 * 10 ** (GAIN_DB / 20), rel=1e-4)
    assert fit.phase == pytest.approx(0.2 - LAG, abs=1e-3)
    assert fit.dc == pytest.approx(0.61, abs=1e-5)


def test_tone_gain_db():
    t, vin, vout = tone_record()
    assert tone_gain_db(t, vin, vout, FREQ, 200e-6, 2) == pytest.approx(GAIN_DB, abs=0.002)
    assert tone_gain_db(t, vout, vin, FREQ, 200e-6, 2) == pytest.approx(-GAIN_DB, abs=0.002)


def test_tone_window_outside_raises():
    t, vin, _ = tone_record()
    with pytest.raises(MeasurementError, match="outside"):
        tone_fit(t, vin, FREQ, 300e-6, 20)


def test_tone_too_few_points_raises():
    t = uneven_grid(400e-6, 20e-6, seed=3)
    v = 0.6 + 0.3 * np.sin(2 * math.pi * FREQ * t)
    with pytest.raises(MeasurementError, match="per period"):
        tone_fit(t, v, FREQ, 100e-6, 2)


# ------------------------------------------------------------------------------
# Record files
# ------------------------------------------------------------------------------

GOOD = (" time            v(out)          v(in)          \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-10  1.00000000e-03  1.00000000e+00 \n"
        " 2.00000000e-10  2.50000000e-03  1.00000000e+00 \n")


def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return path


def test_read_wrdata_good(tmp_path):
    record = read_wrdata(write(tmp_path, GOOD))
    assert list(record) == ["time", "v(out)", "v(in)"]
    assert record["time"][-1] == pytest.approx(2e-10)
    assert record["v(out)"][2] == pytest.approx(2.5e-3)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n\n", "empty"),
    (GOOD.splitlines(keepends=True)[0], "no data"),
    (GOOD.replace("2.50000000e-03", "2.5ee-03"), "not a number"),
    (GOOD.replace("2.50000000e-03", "nan"), "NaN"),
    (GOOD.replace("  1.00000000e+00 \n", " \n", 1), "columns"),
    (GOOD[:-20], "truncated"),
    (GOOD.replace("2.00000000e-10", "0.50000000e-10"), "does not increase"),
    (GOOD.split("\n", 1)[1], "header"),
])
def test_read_wrdata_bad(tmp_path, text, reason):
    with pytest.raises(MeasurementError, match=reason):
        read_wrdata(write(tmp_path, text))


def test_read_wrdata_keeps_the_last_row_of_a_repeated_time(tmp_path):
    text = GOOD.replace(" 2.00000000e-10  2.50000000e-03",
                        " 1.00000000e-10  1.50000000e-03", 1) + \
        " 2.00000000e-10  2.50000000e-03  1.00000000e+00 \n"
    record = read_wrdata(write(tmp_path, text))
    assert list(record["time"]) == pytest.approx([0, 1e-10, 2e-10])
    assert record["v(out)"][1] == pytest.approx(1.5e-3)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
