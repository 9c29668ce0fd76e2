# ------------------------------------------------------------------------------
# test_model.py    tests of the behavioural biquad model
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from circtrimfilter.model import (BITS, CODES, MIDDLE_CODE, Capacitors, Curve, Integrator,
                                  OffsetModel, Trim, butterworth_gain_db, capacitors,
                                  fit_curve, fit_trim, gain_db, gain_real_db, linearity,
                                  output_offset, parasitic_from_beta, poles, response,
                                  response_real, run_nonlinear, thd_db)

UNIT = 0.3e-12


def from_coefficients(k1, k4, k5, k6, ca=2.29e-12):
    return Capacitors(c1=k1 * ca, c4=k4 * ca, c5=k5 * ca, c6=k6 * ca, ca=ca, cb=ca)


# ------------------------------------------------------------------------------
# Coefficients of the netlist
# ------------------------------------------------------------------------------

def test_netlist_coefficients_match_the_z_domain_poles():
    caps = capacitors()
    assert caps.k1 == pytest.approx(0.131, abs=0.001)
    assert caps.k5 == pytest.approx(0.131, abs=0.001)
    assert caps.k6 == pytest.approx(0.131, abs=0.001)
    assert caps.k4 == pytest.approx(0.194, abs=0.001)
    radius, angle = poles(caps)
    assert radius == pytest.approx(0.915, abs=0.001)
    assert -1e-6 / math.log(radius) == pytest.approx(11.3e-6, rel=0.01)


def test_missing_capacitor_is_refused(tmp_path):
    netlist = tmp_path / "biquad.spice"
    netlist.write_text("xc1 a b cap_cmim w=14.14u l=14.14u\n")
    with pytest.raises(ValueError):
        capacitors(netlist)


# ------------------------------------------------------------------------------
# Response against the ideal Butterworth
# ------------------------------------------------------------------------------

def test_dc_gain_is_minus_one():
    value = response(1.0, capacitors())
    assert value.real == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("freq", [2e3, 5e3, 10e3, 20e3])
def test_matched_poles_follow_butterworth(freq):
    assert gain_db(freq, capacitors()) == pytest.approx(
        butterworth_gain_db(freq, 20e3), abs=0.05)


def test_small_angle_coefficients_are_caught():
    caps = from_coefficients(0.126, 0.178, 0.126, 0.126)
    assert abs(gain_db(10e3, caps) - butterworth_gain_db(10e3, 20e3)) > 0.1
    assert gain_db(5e3, caps) > 0
    radius, _ = poles(caps)
    assert -1e-6 / math.log(radius) == pytest.approx(12.2e-6, rel=0.01)


def test_ideal_butterworth_half_corner():
    assert butterworth_gain_db(10e3, 20e3) == pytest.approx(-0.2633, abs=1e-4)


# ------------------------------------------------------------------------------
# Finite gain and settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("freq", [1.0, 5e3, 10e3, 20e3])
def test_infinite_gain_gives_the_ideal_biquad(freq):
    ideal = Integrator(gain=1e12)
    assert response_real(freq, capacitors(), ideal, ideal) == pytest.approx(
        response(freq, capacitors()), rel=1e-8)


def test_infinite_gain_follows_butterworth_at_half_the_corner():
    ideal = Integrator(gain=1e12)
    assert gain_real_db(10e3, capacitors(), ideal, ideal) == pytest.approx(
        butterworth_gain_db(10e3, 20e3), abs=0.02)


def test_finite_gain_lowers_dc_gain_by_its_offset_gain():
    # At DC only INT1's damping leaks: |H| = 1 / (1 + (K4/K6) / A) to first order
    caps = capacitors()
    finite = Integrator(gain=1000, parasitic=0.3e-12)
    expected = -20 * math.log10(1 + caps.c4 / caps.c6 / 1000)
    assert expected == pytest.approx(-0.0128, abs=0.0005)
    assert gain_real_db(1.0, caps, finite, finite) == pytest.approx(expected, abs=3e-4)


def test_finite_gain_lowers_the_gain_at_ten_kilohertz():
    caps = capacitors()
    loss = (gain_real_db(10e3, caps, Integrator(gain=1000), Integrator(gain=1000))
            - gain_db(10e3, caps))
    assert -0.05 < loss < -0.01


def test_settling_error_leaves_dc_gain():
    caps = capacitors()
    slow = Integrator(gain=1e12, settling_error=1e-2)
    assert gain_real_db(1.0, caps, slow, slow) == pytest.approx(0.0, abs=1e-6)


def test_parasitic_from_feedback_factor():
    assert parasitic_from_beta(0.5, 2e-12, 1e-12) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        parasitic_from_beta(1.2, 2e-12, 1e-12)


def test_integrator_refuses_zero_gain():
    with pytest.raises(ValueError):
        Integrator(gain=0.0)


# ------------------------------------------------------------------------------
# Distortion
# ------------------------------------------------------------------------------

def test_thd_of_a_known_second_harmonic():
    n = np.arange(4000)
    samples = np.sin(2 * math.pi * 20 * n / 4000) + 0.01 * np.sin(2 * math.pi * 40 * n / 4000)
    assert thd_db(samples, 20) == pytest.approx(-40.0, abs=1e-6)


def test_linear_curves_reproduce_the_transfer_function():
    caps = capacitors()
    int1 = Integrator(gain=1000, parasitic=0.3e-12, settling_error=1e-4)
    int2 = Integrator(gain=1200, parasitic=0.28e-12, settling_error=1e-4)
    line1 = Curve(np.array([-1 / int1.gain, 0.0]), -1.0, 1.0)
    line2 = Curve(np.array([-1 / int2.gain, 0.0]), -1.0, 1.0)
    n = np.arange(25 * 200)
    vout = run_nonlinear(0.3 * np.sin(2 * math.pi * n / 200), caps, line1, line2, int1, int2)
    window = vout[5 * 200:]
    amplitude = np.abs(np.fft.rfft(window))[20] / (window.size / 2)
    assert 20 * math.log10(amplitude / 0.3) == pytest.approx(
        gain_real_db(5e3, caps, int1, int2), abs=1e-6)
    assert thd_db(window, 20) < -200


def test_bent_transfer_gives_odd_harmonics_that_grow_with_the_bend():
    caps = capacitors()
    ideal = Integrator(gain=1000)
    n = np.arange(25 * 200)
    vin = 0.3 * np.sin(2 * math.pi * n / 200)
    results = []
    for bend in (0.01, 0.04):
        curve = Curve(np.array([-bend, 0.0, -1e-3, 0.0]), -1.0, 1.0)
        vout = run_nonlinear(vin, caps, curve, curve, ideal, ideal)
        results.append(thd_db(vout[5 * 200:], 20))
    assert -120 < results[0] < results[1] < -40
    # a cube term four times larger raises the third harmonic by 12 dB
    assert results[1] - results[0] == pytest.approx(12.0, abs=0.5)


def test_fit_curve_removes_the_offset():
    output = np.linspace(-0.4, 0.4, 81)
    curve = fit_curve(output, 1e-3 - output / 1000 + 0.01 * output ** 3)
    assert curve(0.0) == 0.0
    assert curve(0.2) == pytest.approx(-0.2 / 1000 + 0.01 * 0.008, rel=1e-6)
    assert curve.residual < 1e-12


def test_output_outside_the_sweep_is_refused():
    caps = capacitors()
    ideal = Integrator(gain=1000)
    narrow = Curve(np.array([-1e-3, 0.0]), -0.1, 0.1)
    with pytest.raises(ValueError):
        run_nonlinear(np.full(50, 0.3), caps, narrow, narrow, ideal, ideal)


# ------------------------------------------------------------------------------
# DC offset
# ------------------------------------------------------------------------------

def test_offset_gains_of_the_two_op_amps():
    caps = capacitors()
    ratio = caps.c4 / caps.c6
    vos1 = 1e-3
    settled = vos1 * (caps.c1 + caps.c6 + caps.c4) / caps.c4
    # opamp alone: -(2 + K4/K6) Vos1
    assert output_offset(caps, settled, 0.0) == pytest.approx(-(2 + ratio) * vos1, rel=1e-9)
    # opamp_trim alone: +(K4/K6) Vos2
    assert output_offset(caps, 0.0, vos1) == pytest.approx(ratio * vos1, rel=1e-9)


def straight_trim(step, base):
    """A trim whose INT2 offset rises by step a code, base at the middle of the range."""
    return Trim(base=base, weights=step * 2.0 ** np.arange(BITS), half_weight=-step / 2)


def test_best_code_and_step():
    caps = capacitors()
    step = 0.68e-3
    model = OffsetModel(caps=caps, int1_settled=0.0, trim=straight_trim(step, 4.7 * step))
    assert model.int2_offset(MIDDLE_CODE) == pytest.approx(5.2 * step, rel=1e-9)
    assert model.best_code() == 27
    assert model.step_per_code() == pytest.approx(caps.c4 / caps.c6 * step, rel=1e-9)
    falling = OffsetModel(caps=caps, int1_settled=0.0, trim=straight_trim(step, -5.7 * step))
    assert falling.best_code() == 37


def test_first_op_amp_and_output_step_enter_with_their_signs():
    caps = capacitors()
    step = 0.7e-3
    plain = OffsetModel(caps=caps, int1_settled=0.0, trim=straight_trim(step, 0.0))
    shifted = OffsetModel(caps=caps, int1_settled=2e-3, trim=straight_trim(step, 0.0),
                          output_step=0.1e-3)
    ratio = caps.c4 / caps.c6
    assert shifted.output(20) - plain.output(20) == pytest.approx(-ratio * 2e-3 + 0.1e-3,
                                                                   rel=1e-9)
    # the half cell lowers the output by half a step
    assert plain.output(20, 1) - plain.output(20) == pytest.approx(-ratio * step / 2, rel=1e-9)


def test_code_outside_the_range_is_refused():
    model = OffsetModel(caps=capacitors(), int1_settled=0.0, trim=straight_trim(1e-3, 0.0))
    for code in (-1, CODES, 2.5):
        with pytest.raises(ValueError):
            model.output(code)


# ------------------------------------------------------------------------------
# Trim curve
# ------------------------------------------------------------------------------

def measured_points(trim, points):
    return [trim.offset(code, half) for code, half in points]


def test_fit_recovers_weights_and_bend():
    weights = 0.78e-3 * 2.0 ** np.arange(BITS) * (1 + np.array([0.02, -0.01, 0.03, -0.02, 0.01, -0.015]))
    truth = Trim(base=0.3e-3, weights=weights, half_weight=-0.39e-3, square=-0.2, cube=22.0)
    points = [(0, 0), (63, 0)] + [p for bit in range(BITS) for p in ((1 << bit, 0), (63 - (1 << bit), 0))]
    points += [(32, 1), (31, 1)]
    trim, residual = fit_trim(points, measured_points(truth, points))
    assert residual < 1e-9
    assert trim.weights == pytest.approx(weights, rel=1e-6)
    assert trim.half_weight == pytest.approx(-0.39e-3, rel=1e-6)
    assert trim.cube == pytest.approx(22.0, rel=1e-4)
    for code in range(CODES):
        assert trim.offset(code) == pytest.approx(truth.offset(code), abs=1e-9)


def test_fit_refuses_points_that_leave_a_weight_open():
    truth = Trim(base=0.0, weights=1e-3 * 2.0 ** np.arange(BITS), half_weight=-0.5e-3)
    points = [(code, 0) for code in (0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11)]
    with pytest.raises(ValueError):
        fit_trim(points, measured_points(truth, points))
    good = [(0, 0), (63, 0)] + [(1 << bit, 0) for bit in range(BITS)] + [(31, 1), (32, 1), (62, 0)]
    offsets = measured_points(truth, good)
    with pytest.raises(ValueError):
        fit_trim(good, offsets[:-1])
    offsets[3] = float("nan")
    with pytest.raises(ValueError):
        fit_trim(good, offsets)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def test_linearity_of_a_straight_line_is_zero():
    dnl, inl = linearity(0.8e-3 * np.arange(CODES) - 25e-3)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_takes_the_worst_step_in_either_order(sign):
    outputs = np.arange(CODES, dtype=float)
    outputs[40:] += 0.6           # one step of 1.6 LSB before the end-point fit
    outputs[10:] -= 0.3           # and one of 0.7
    outputs = sign * outputs
    lsb = (outputs[-1] - outputs[0]) / (CODES - 1)
    dnl, inl = linearity(outputs)
    steps = np.diff(outputs) / lsb - 1
    assert dnl == pytest.approx(np.max(np.abs(steps)), rel=1e-12)
    assert dnl == pytest.approx(1.6 / (1 + 0.3 / 63) - 1, rel=1e-9)
    reversed_dnl, reversed_inl = linearity(outputs[::-1])
    assert (reversed_dnl, reversed_inl) == pytest.approx((dnl, inl), rel=1e-12)


def test_linearity_refuses_garbled_outputs():
    with pytest.raises(ValueError):
        linearity([1.0, 2.0])
    with pytest.raises(ValueError):
        linearity(np.zeros(CODES))
    with pytest.raises(ValueError):
        linearity([0.0, float("nan"), 2.0, 3.0])
