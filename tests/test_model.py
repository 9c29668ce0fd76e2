# ------------------------------------------------------------------------------
# test_model.py    tests of the behavioural biquad model
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from circtrimfilter.model import (Capacitors, OffsetModel, butterworth_gain_db, capacitors,
                                  gain_db, output_offset, poles, response)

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


def test_best_code_and_step():
    caps = capacitors()
    step = 0.68e-3
    follower = (np.arange(64) - 32) * step
    model = OffsetModel(caps=caps, int1_settled=0.0, int2_offset_middle=-5.2 * step,
                        follower=follower)
    assert model.best_code() == 37
    assert model.step_per_code() == pytest.approx(caps.c4 / caps.c6 * step, rel=1e-9)
    rising = OffsetModel(caps=caps, int1_settled=0.0, int2_offset_middle=5.2 * step,
                         follower=follower)
    assert rising.best_code() == 27
