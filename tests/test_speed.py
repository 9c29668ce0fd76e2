# ------------------------------------------------------------------------------
# test_speed.py    tests of the simulation speed measurement
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from benches.speed import child_cpu_seconds, edge_share, parse_rusage, parse_settings
from circtrimfilter.measure import MeasurementError

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Transient iterations = 120226
Accepted timepoints = 27884
Rejected timepoints = 9904
Integration method summary:
Integration Method = GEAR
MaxOrder = 2
Truncation error correction:
trtol = 1.000000
"""


# ------------------------------------------------------------------------------
# rusage lines
# ------------------------------------------------------------------------------

def test_rusage_counts_known_answer():
    counts = parse_rusage(LOG)
    assert counts == {"accepted": 27884, "rejected": 9904, "iterations": 120226}


def test_rusage_does_not_swap_accepted_and_rejected():
    swapped = LOG.replace("Accepted timepoints = 27884", "Accepted timepoints = 9904")
    swapped = swapped.replace("Rejected timepoints = 9904", "Rejected timepoints = 27884")
    counts = parse_rusage(swapped)
    assert counts["accepted"] == 9904
    assert counts["rejected"] == 27884


@pytest.mark.parametrize("line", ["Accepted timepoints", "Rejected timepoints",
                                  "Transient iterations"])
def test_rusage_missing_line_fails(line):
    text = "\n".join(row for row in LOG.splitlines() if not row.startswith(line))
    with pytest.raises(MeasurementError):
        parse_rusage(text)


@pytest.mark.parametrize("garbled", ["Accepted timepoints = 27,884",
                                     "Accepted timepoints = 2.7e4",
                                     "Accepted timepoints = -3",
                                     "Accepted timepoints = 0",
                                     "Accepted timepoints ="])
def test_rusage_garbled_count_fails(garbled):
    with pytest.raises(MeasurementError):
        parse_rusage(LOG.replace("Accepted timepoints = 27884", garbled))


def test_rusage_repeated_line_fails():
    with pytest.raises(MeasurementError):
        parse_rusage(LOG + "Accepted timepoints = 12\n")


def test_rusage_empty_log_fails():
    with pytest.raises(MeasurementError):
        parse_rusage("")


# ------------------------------------------------------------------------------
# Reported settings
# ------------------------------------------------------------------------------

def test_settings_known_answer():
    assert parse_settings(LOG) == ("gear", 1.0)
    trap = LOG.replace("GEAR", "TRAPEZOIDAL").replace("1.000000", "3.000000")
    assert parse_settings(trap) == ("trapezoidal", 3.0)


def test_settings_missing_or_garbled_fail():
    with pytest.raises(MeasurementError):
        parse_settings(LOG.replace("trtol = 1.000000\n", ""))
    with pytest.raises(MeasurementError):
        parse_settings(LOG.replace("trtol = 1.000000", "trtol = one"))
    with pytest.raises(MeasurementError):
        parse_settings(LOG.replace("Integration Method = GEAR\n", ""))


# ------------------------------------------------------------------------------
# Child CPU time
# ------------------------------------------------------------------------------

def usage(user, system):
    return SimpleNamespace(ru_utime=user, ru_stime=system)


def test_child_cpu_known_answer():
    assert child_cpu_seconds(usage(1.5, 0.25), usage(151.5, 0.75)) == pytest.approx(150.5)


def test_child_cpu_reads_in_order():
    # reads given after-first give a negative time, which must fail
    with pytest.raises(MeasurementError):
        child_cpu_seconds(usage(151.5, 0.75), usage(1.5, 0.25))


def test_child_cpu_no_child_fails():
    with pytest.raises(MeasurementError):
        child_cpu_seconds(usage(2.0, 0.5), usage(2.0, 0.5))


def test_child_cpu_missing_record_fails():
    with pytest.raises(MeasurementError):
        child_cpu_seconds(None, usage(2.0, 0.5))
    with pytest.raises(MeasurementError):
        child_cpu_seconds(usage(1.0, 0.0), SimpleNamespace(ru_utime=3.0))
    with pytest.raises(MeasurementError):
        child_cpu_seconds(usage(1.0, 0.0), usage(float("nan"), 0.0))


# ------------------------------------------------------------------------------
# Share of timepoints near clock edges
# ------------------------------------------------------------------------------

def test_edge_share_known_answer():
    period = 1e-6
    # per half period: three points within 40 ns of the edge, two far from it
    offsets = [1e-9, 10e-9, 39e-9, 200e-9, 300e-9]
    times = sorted(clock * period + half + offset
                   for clock in range(4) for half in (0, period / 2) for offset in offsets)
    assert edge_share(np.array(times), period, 40e-9) == pytest.approx(24 / 40)
    # a window of 5 ns keeps only the first point of each half period
    assert edge_share(np.array(times), period, 5e-9) == pytest.approx(8 / 40)


def test_edge_share_missing_record_fails():
    with pytest.raises(MeasurementError):
        edge_share(np.array([1e-9]))
