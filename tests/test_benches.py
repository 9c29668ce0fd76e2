# ------------------------------------------------------------------------------
# test_benches.py    tests of the whole-circuit bench measurements
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.typ_run_post import deck_parameters, first_rise
from benches.whole import PERIOD, SAMPLE, held, level_at
from circtrimfilter.measure import MeasurementError, tone_fit


def staircase(values, clocks):
    """A held output: each clock's value from the clock edge to the next."""
    time = np.arange(clocks * 100) * PERIOD / 100
    index = np.minimum((time / PERIOD).astype(int), clocks - 1)
    return {"time": time, "v(vout)": np.asarray(values)[index]}


# ------------------------------------------------------------------------------
# Held samples
# ------------------------------------------------------------------------------

def test_held_reads_the_end_of_p1():
    record = staircase(np.arange(10) * 1e-3, 10)
    instants, values = held(record, "v(vout)", 3, 4)
    assert instants[0] == pytest.approx(3 * PERIOD + SAMPLE)
    assert values == pytest.approx([3e-3, 4e-3, 5e-3, 6e-3])


def test_held_refuses_samples_past_the_record():
    record = staircase(np.zeros(10), 10)
    with pytest.raises(MeasurementError):
        held(record, "v(vout)", 8, 4)


def test_tone_of_held_samples_gives_gain_and_sign():
    clocks = 260
    amplitude = 0.1
    times = np.arange(clocks) * PERIOD + SAMPLE
    inverted = 0.6 - 0.8 * amplitude * np.sin(2 * math.pi * 10e3 * times)
    record = {"time": times, "v(vout)": inverted}
    instants, values = held(record, "v(vout)", 10, 201)
    fit = tone_fit(instants, values, 10e3, instants[0], 2)
    assert fit.amplitude == pytest.approx(0.08, rel=1e-3)
    assert fit.dc == pytest.approx(0.6, abs=1e-5)
    # too few samples for two periods must fail
    with pytest.raises(MeasurementError):
        tone_fit(instants[:150], values[:150], 10e3, instants[0], 2)


# ------------------------------------------------------------------------------
# Logic levels and edges
# ------------------------------------------------------------------------------

def test_level_at_reads_both_levels_and_refuses_mid_rail():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    record = {"time": time, "v(cmp_out)": np.array([0.0, 0.0, 1.2, 1.2])}
    assert level_at(record, "v(cmp_out)", 0.5e-6, 1.2) == 0
    assert level_at(record, "v(cmp_out)", 2.5e-6, 1.2) == 1
    with pytest.raises(MeasurementError):
        level_at(record, "v(cmp_out)", 1.5e-6, 1.2)
    with pytest.raises(MeasurementError):
        level_at(record, "v(cmp_out)", 4e-6, 1.2)


def test_first_rise_interpolates_and_fails_without_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert first_rise(time, np.array([0.0, 0.0, 1.2, 1.2]), 0.6) == pytest.approx(1.5)
    assert first_rise(time, np.array([0.0, 0.3, 0.9, 1.2]), 0.6) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        first_rise(time, np.zeros(4), 0.6)


def test_deck_parameters_read_numbers_only(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.2\n.param t_rel=20.25e-6 t_tone={t_rel + 458u}\n"
                    ".param ftone=10000.0\n")
    values = deck_parameters(deck)
    assert values == {"vdd": 1.2, "t_rel": 20.25e-6, "ftone": 10000.0}
