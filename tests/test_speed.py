# ------------------------------------------------------------------------------
# test_speed.py    tests of the simulation speed measurement
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from benches.speed import (TMAX, child_cpu_seconds, deck_body, edge_share, label_of,
                           parse_rusage, parse_settings, parse_tolerances, stop_reason)
from circtrimfilter.measure import MeasurementError

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Transient iterations = 120226
Accepted timepoints = 27884
Rejected timepoints = 9904
Integration method summary:
Integration Method = GEAR
MaxOrder = 2
Tolerances (absolute):
abstol      (current) = 1e-13
chgtol      (charge)  = 1e-16
vntol       (voltage) = 1e-07
pivtol      (pivot)   = 1e-13
Tolerances (relative):
reltol      (current) = 1e-05
pivrel      (pivot)   = 0.001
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


def test_tolerances_known_answer():
    assert parse_tolerances(LOG) == {"abstol": 1e-13, "chgtol": 1e-16, "vntol": 1e-7,
                                     "reltol": 1e-5}


def test_tolerances_not_taken_from_pivot_lines():
    text = LOG.replace("reltol      (current) = 1e-05\n", "")
    with pytest.raises(MeasurementError, match="reltol"):
        parse_tolerances(text)


@pytest.mark.parametrize("garbled", ["= small", "= 0", "= -1e-6", "=", "= nan"])
def test_tolerances_garbled_fail(garbled):
    text = LOG.replace("(voltage) = 1e-07", f"(voltage) {garbled}")
    assert text != LOG
    with pytest.raises(MeasurementError):
        parse_tolerances(text)


def test_tolerances_repeated_fail():
    with pytest.raises(MeasurementError):
        parse_tolerances(LOG + "reltol      (current) = 0.001\n")


# ------------------------------------------------------------------------------
# Deck and run folders
# ------------------------------------------------------------------------------

def test_deck_takes_options_trtol_and_step():
    body = deck_body("method=gear reltol=1e-5", 3, 40e-6, 1e-9)
    assert body.startswith(".options method=gear reltol=1e-5\n")
    assert "set xtrtol=3\n" in body
    assert "\ntran 5n 4e-05 0 1e-09\n" in body
    assert "wrdata speed.txt v(vout) v(vref)" in body


def test_deck_of_the_project_setting_adds_nothing():
    body = deck_body(None, None, 40e-6)
    assert ".options" not in body and "xtrtol" not in body
    assert f"\ntran 5n 4e-05 0 {TMAX:g}\n" in body


def test_labels_keep_settings_apart():
    labels = {label_of(None, None), label_of("method=trap", None), label_of("method=trap", 3),
              label_of("method=trap", None, 1e-9), label_of("method=gear", None)}
    assert len(labels) == 5
    assert label_of(None, None) == "project"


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


# ------------------------------------------------------------------------------
# Why a run stopped
# ------------------------------------------------------------------------------

def test_stop_reason_names_the_line():
    text = (LOG + "doAnalyses: TRAN:  Timestep too small; time = 2.30297e-05, "
            "timestep = 2.5e-20: cause unrecorded.\ntran simulation(s) aborted\n")
    assert stop_reason(text).startswith("doAnalyses: TRAN:  Timestep too small; time = 2.3")
    assert stop_reason(LOG) is None
