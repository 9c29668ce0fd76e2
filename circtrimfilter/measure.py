# ------------------------------------------------------------------------------
# measure.py    figures from ngspice transient records
# ------------------------------------------------------------------------------
"""Extraction of settling, overshoot and tone gain from ngspice records.

ngspice steps time unevenly, so every figure here interpolates the record
rather than trusting sample positions.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record that cannot give the figure asked for."""


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_wrdata(path) -> dict[str, np.ndarray]:
    """Read a wrdata file written after wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error

    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path}: empty record")

    # ngspice ends every row with a newline, so a missing one marks a file
    # cut off while it was being written.
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}: truncated (no newline after the last row)")

    names = lines[0].split()
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header of vector names")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector name in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: not a number ({error})") from error
    if not rows:
        raise MeasurementError(f"{path}: header but no data")

    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")

    # ngspice can write two rows at the same instant at a breakpoint or an
    # event of the logic, so a repeated time keeps its last row; time running
    # backwards is a garbled record.
    if "time" in names:
        time = table[:, names.index("time")]
        if len(time) < 2 or np.any(np.diff(time) < 0):
            raise MeasurementError(f"{path}: time does not increase")
        table = table[np.append(np.diff(time) > 0, True)]
        if len(table) < 2:
            raise MeasurementError(f"{path}: time does not increase")

    return {name: table[:, column] for column, name in enumerate(names)}


def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("NaN or infinite value in the record")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, v


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class StepResult:
    settle_time: float
    overshoot_pct: float
    initial: float
    final: float
    step: float


def step_response(t, v, t_step, t_end, band=1e-3, final_window=0.0,
                  guard=0.1, min_step=1e-6) -> StepResult:
    """Settling time and overshoot of a step that starts at t_step.

    initial is the last sample at or before t_step. final is the record at
    t_end, or its mean over final_window ending there.
    The record must be inside the band over the last guard fraction of the
    window, otherwise it is still moving and MeasurementError is raised.
    """
    t, v = _check_trace(t, v)
    if not t[0] <= t_step < t_end <= t[-1]:
        raise MeasurementError(
            f"window {t_step:g} to {t_end:g} s outside the record {t[0]:g} to {t[-1]:g} s")
    if not 0 < band < 1:
        raise MeasurementError(f"band {band:g} must lie between 0 and 1")

    inside = (t > t_step) & (t < t_end)
    times = np.concatenate(([t_step], t[inside], [t_end]))
    values = np.interp(times, t, v)

    initial = float(v[np.searchsorted(t, t_step, side="right") - 1])
    if final_window > 0:
        start = t_end - final_window
        if start <= t_step:
            raise MeasurementError("final_window reaches back past t_step")
        grid = np.linspace(start, t_end, 201)
        final = float(np.mean(np.interp(grid, t, v)))
    else:
        final = float(values[-1])

    step = final - initial
    if abs(step) < min_step:
        raise MeasurementError(f"step of {step:g} V too small to judge")

    tolerance = band * abs(step)
    error = values - final
    outside = np.flatnonzero(np.abs(error) > tolerance)
    last = outside[-1]

    # Interpolate the entry into the band between the last sample outside
    # it and the next one.
    if last + 1 < len(times):
        edge = math.copysign(tolerance, error[last])
        fraction = (error[last] - edge) / (error[last] - error[last + 1])
        settled_at = times[last] + fraction * (times[last + 1] - times[last])
    else:
        settled_at = times[last]

    if settled_at > t_end - guard * (t_end - t_step):
        raise MeasurementError(
            f"not settled: outside the band until {settled_at:g} s, window ends {t_end:g} s")

    direction = math.copysign(1.0, step)
    excursion = float(np.max(direction * error))
    overshoot = max(0.0, excursion) / abs(step) * 100.0

    return StepResult(settle_time=float(settled_at - t_step), overshoot_pct=overshoot,
                      initial=initial, final=final, step=step)


# ------------------------------------------------------------------------------
# Edges of a logic-level trace
# ------------------------------------------------------------------------------

def crossing(t, v, level, after, rising=True) -> float:
    """First time after `after` at which v passes level, in the given direction.

    The instant is interpolated between the two samples either side of the
    level. A trace that is already past the level at `after` must first come
    back, so a phase that is high at the start gives its next rise.
    """
    t, v = _check_trace(t, v)
    if not t[0] <= after < t[-1]:
        raise MeasurementError(f"time {after:g} s outside the record {t[0]:g} to {t[-1]:g} s")
    sign = 1.0 if rising else -1.0
    above = sign * (v - level) > 0
    start = np.searchsorted(t, after, side="right")
    passes = np.flatnonzero(~above[start - 1:-1] & above[start:]) + start
    if len(passes) == 0:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"no {direction} through {level:g} after {after:g} s")
    k = passes[0]
    return float(t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]))


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------

def worst(values) -> float:
    """Largest of the values, refusing an empty list or a NaN."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to take the worst of")
    if any(math.isnan(value) for value in values):
        raise MeasurementError("NaN among the values")
    return max(values)


def least_step(values) -> float:
    """Smallest magnitude among the steps, refusing an empty list or a NaN."""
    values = [abs(float(value)) for value in values]
    if not values:
        raise MeasurementError("no steps to take the least of")
    if any(math.isnan(value) for value in values):
        raise MeasurementError("NaN among the steps")
    return min(values)


# ------------------------------------------------------------------------------
# Tone fit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ToneResult:
    amplitude: float
    phase: float
    dc: float


def tone_fit(t, v, freq, t_start, periods, samples_per_period=256,
             min_points_per_period=16) -> ToneResult:
    """Least-squares fit of dc + A sin(2 pi freq t + phase) over whole periods.

    t is absolute time, so phases of two records over the same window compare
    directly. phase is in radians.
    """
    t, v = _check_trace(t, v)
    if freq <= 0:
        raise MeasurementError(f"frequency {freq:g} Hz must be positive")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number of one or more, not {periods}")
    periods = int(periods)
    t_stop = t_start + periods / freq
    # a window that ends on the last sample may miss it by a rounding error
    slack = 1e-9 / freq
    if not (t[0] - slack <= t_start < t_stop <= t[-1] + slack):
        raise MeasurementError(
            f"window {t_start:g} to {t_stop:g} s outside the record {t[0]:g} to {t[-1]:g} s")
    t_start = max(t_start, t[0])
    t_stop = min(t_stop, t[-1])

    native = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if native < min_points_per_period * periods:
        raise MeasurementError(
            f"{native} points over {periods} periods, fewer than "
            f"{min_points_per_period} per period")

    count = samples_per_period * periods
    grid = t_start + np.arange(count) / (samples_per_period * freq)
    samples = np.interp(grid, t, v)

    angle = 2 * math.pi * freq * grid
    basis = np.column_stack((np.ones(count), np.sin(angle), np.cos(angle)))
    (dc, a, b), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return ToneResult(amplitude=float(math.hypot(a, b)), phase=float(math.atan2(b, a)),
                      dc=float(dc))


def tone_gain_db(t, vin, vout, freq, t_start, periods) -> float:
    """Gain in dB from vin to vout at freq, from fitted amplitudes."""
    fit_in = tone_fit(t, vin, freq, t_start, periods)
    fit_out = tone_fit(t, vout, freq, t_start, periods)
    if fit_in.amplitude <= 0 or fit_out.amplitude <= 0:
        raise MeasurementError("zero fitted amplitude")
    return 20 * math.log10(fit_out.amplitude / fit_in.amplitude)
