# ------------------------------------------------------------------------------
# test_reference.py    tests of the simulator settings record
# ------------------------------------------------------------------------------

import csv
from pathlib import Path

import numpy as np
import pytest

from benches.reference import (SETTINGS, Setting, bar, changed_files, check_lsb, check_result,
                               check_settings, choose, evaluate, judge, load_result,
                               project_options, record_header, vout_error, worst, write_record)
from circtrimfilter.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "reference"
LSB = 1e-3                # 0.05 LSB is 50 uV
CORNERS = ["typ", "slow_cold", "fast"]


def reference():
    # vout - vref is 10, 100 and -100 mV at the three held instants
    return load_result(CASES / "three_clocks.json", clocks=3)


def shifted(run, shifts, **changes):
    moved = dict(run)
    moved["held_vout"] = np.asarray(run["held_vout"]) + np.asarray(shifts)
    moved.update(changes)
    return moved


# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

def test_result_known_answer():
    run = reference()
    assert run["held_vout"] == pytest.approx([0.61, 0.7, 0.5])
    assert run["held_vref"] == pytest.approx([0.6, 0.6, 0.6])
    assert run["accepted_points"] == 3600 and run["method"] == "gear"


def test_result_missing_file_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        load_result(CASES / "no_such_run.json", clocks=3)


def test_result_cut_off_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        load_result(CASES / "cut_off.json", clocks=3)


def test_result_short_vector_fails():
    with pytest.raises(MeasurementError, match="held_vref"):
        load_result(CASES / "short_vref.json", clocks=3)


def test_result_of_other_length_fails():
    with pytest.raises(MeasurementError):
        load_result(CASES / "three_clocks.json", clocks=40)


@pytest.mark.parametrize("key, value", [
    ("held_vout", [0.61, float("nan"), 0.5]),
    ("held_vout", None),
    ("held_time", [4.5e-7, 4.5e-7, 2.45e-6]),
    ("accepted_points", 0),
    ("rejected_points", -1),
    ("iterations", "15000"),
    ("cpu_s", 0.0),
    ("reltol", True),
    ("method", None),
])
def test_result_garbled_part_fails(key, value):
    run = reference()
    run[key] = value
    with pytest.raises(MeasurementError):
        check_result(run, "garbled", clocks=3)


def test_result_missing_part_fails():
    run = reference()
    del run["held_vref"]
    with pytest.raises(MeasurementError, match="held_vref"):
        check_result(run, "missing", clocks=3)
    with pytest.raises(MeasurementError):
        check_result(["held_vout"], "a list", clocks=3)


# ------------------------------------------------------------------------------
# Error and bar
# ------------------------------------------------------------------------------

def test_error_known_answer_both_signs():
    base = reference()
    run = shifted(base, [-60e-6, 80e-6, -20e-6])
    assert vout_error(base, run) == pytest.approx([60e-6, 80e-6, 20e-6], abs=1e-12)


def test_error_needs_the_same_instants():
    base = reference()
    run = shifted(base, [0, 0, 0])
    run["held_time"] = np.asarray(base["held_time"]) + 5e-9
    with pytest.raises(MeasurementError, match="instants"):
        vout_error(base, run)


def test_bar_takes_the_larger_term():
    # 0.1 % of 10 mV is 10 uV, under 0.05 LSB; 0.1 % of 100 mV is 100 uV, over it
    assert bar(reference(), LSB) == pytest.approx([50e-6, 100e-6, 100e-6], rel=1e-9)
    # 0.05 LSB of 3 mV is 150 uV, over both signal terms
    assert bar(reference(), 3e-3) == pytest.approx([150e-6, 150e-6, 150e-6], rel=1e-9)


def test_bar_is_relative_to_vref_not_ground():
    run = reference()
    run["held_vref"] = np.array([0.0, 0.0, 0.0])
    assert bar(run, LSB)[0] == pytest.approx(610e-6)


@pytest.mark.parametrize("lsb", [0.0, -1e-3, float("nan"), float("inf")])
def test_bar_without_a_step_fails(lsb):
    with pytest.raises(MeasurementError):
        bar(reference(), lsb)


# ------------------------------------------------------------------------------
# Worst clock
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert worst([5.0, 2.0]) == (0, 5.0)
    assert worst([2.0, 5.0]) == (1, 5.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [[1.0, 2.0]]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasurementError):
        worst(values)


def test_judge_known_answer():
    base = reference()
    judgement = judge(base, shifted(base, [-60e-6, 80e-6, -20e-6]), LSB)
    # the largest error is inside its bar; the smaller one at 10 mV is not
    assert judgement.worst_error == pytest.approx(80e-6, abs=1e-12)
    assert judgement.worst_error_clock == 1
    assert judgement.bar_at_worst == pytest.approx(100e-6)
    assert judgement.worst_ratio == pytest.approx(1.2, rel=1e-6)
    assert judgement.worst_ratio_clock == 0
    assert not judgement.holds


def test_judge_other_order():
    base = reference()
    judgement = judge(base, shifted(base, [40e-6, -20e-6, 90e-6]), LSB)
    assert judgement.worst_error_clock == 2
    assert judgement.worst_ratio_clock == 2
    assert judgement.worst_ratio == pytest.approx(0.9, rel=1e-6)
    assert judgement.holds


# ------------------------------------------------------------------------------
# Settings that ran
# ------------------------------------------------------------------------------

TIGHT = {"reltol": 1e-5, "vntol": 1e-7, "abstol": 1e-13, "chgtol": 1e-16}


def test_settings_as_asked():
    check_settings(reference(), "method=trap reltol=1e-4 method=gear "
                   "reltol=1e-5 vntol=1e-7 abstol=1e-13 chgtol=1e-16")


@pytest.mark.parametrize("options, xtrtol", [
    ("method=trap reltol=1e-5", None),
    ("method=gear reltol=1e-4", None),
    ("method=gear vntol=1e-6", None),
    ("method=gear reltol=1e-5", 3),
    ("method=gear reltol", None),
])
def test_settings_other_than_asked_fail(options, xtrtol):
    with pytest.raises(MeasurementError):
        check_settings(reference(), options, xtrtol)


def test_trap_is_reported_as_trapezoidal():
    run = dict(reference(), method="trapezoidal", trtol=3.0)
    check_settings(run, "method=trap", xtrtol=3)


def test_project_options_read_and_missing():
    assert project_options(CASES / "trap.toml") == "method=trap reltol=1e-4"
    with pytest.raises(MeasurementError):
        project_options(CASES / "no_spice.toml")
    with pytest.raises(MeasurementError):
        project_options(CASES / "no_such.toml")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def outcomes(shifts, corners=("typ", "slow_cold", "fast"), failed=()):
    base = reference()
    tight = dict(base, **TIGHT)
    trap = dict(base, method="trapezoidal", reltol=1e-4, vntol=1e-6, abstol=1e-12,
                chgtol=1e-14)
    outcome = {}
    for corner in corners:
        outcome["lsb", corner] = ({"lsb": LSB, "model": "benches/offset_parts.py blob 0"},
                                  None)
        outcome["gear_reference", corner] = (tight, None)
        outcome["trap_reference", corner] = (shifted(tight, [0.3e-6, 0, 0],
                                                     method="trapezoidal"), None)
        for setting in SETTINGS[2:]:
            run = shifted(trap, shifts.get(setting.name, [0, 0, 0]))
            if setting.xtrtol:
                run["trtol"] = float(setting.xtrtol)
            if "gear" in setting.name:
                run["method"] = "gear"
            if "2e-4" in setting.name:
                run["reltol"] = 2e-4
            if setting.name == "trap_reltol_2e-4":
                run["iterations"] = 9000
            outcome[setting.name, corner] = ((None, "timestep too small")
                                             if (setting.name, corner) in failed
                                             else (run, None))
    return outcome


def test_record_names_the_cheapest_setting_that_holds(tmp_path):
    outcome = outcomes({"trap_reltol_2e-4": [60e-6, 0, 0]},
                       failed={("trap_reltol_1e-4_xtrtol_3", "fast")})
    evaluation = evaluate(outcome, CORNERS, "method=trap reltol=1e-4")
    assert evaluation.failures == []
    # 2e-4 is the cheapest, but is 60 uV off where the bar is 50 uV
    assert "trap_reltol_2e-4" not in evaluation.chosen
    assert "trap_reltol_1e-4_xtrtol_3" not in evaluation.chosen
    assert set(evaluation.chosen) == {"gear_reltol_1e-4", "trap_reltol_1e-4"}

    header = record_header(evaluation, CORNERS, "method=trap reltol=1e-4",
                           ("abc1234", "abc1234"), ("start", "end"), 3)
    path = tmp_path / "reference.csv"
    write_record(path, header, evaluation.rows)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# written by python3 -m benches.reference")
    assert any("LSB source" in line and "typ 1.0000 mV" in line for line in lines)
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert len(rows) == 3 * len(SETTINGS)
    failed = [row for row in rows if row["status"].startswith("failed")]
    assert [(row["setting"], row["corner"]) for row in failed] == [
        ("trap_reltol_1e-4_xtrtol_3", "fast")]
    assert failed[0]["holds"] == "no"


def test_record_without_reference_names_nothing():
    outcome = outcomes({})
    outcome["gear_reference", "fast"] = (None, "timestep too small")
    evaluation = evaluate(outcome, CORNERS, "method=trap reltol=1e-4")
    assert evaluation.chosen == []
    assert any("no gear reference at fast" in line for line in evaluation.failures)


def test_record_with_references_apart_names_nothing():
    outcome = outcomes({})
    base = outcome["gear_reference", "typ"][0]
    outcome["trap_reference", "typ"] = (shifted(base, [10e-6, 0, 0], method="trapezoidal"),
                                        None)
    evaluation = evaluate(outcome, CORNERS, "method=trap reltol=1e-4")
    assert evaluation.chosen == []
    assert any("references differ" in line for line in evaluation.failures)


def test_choose_fewest_iterations_first():
    settings = [Setting("a", "method=gear"), Setting("b", "method=trap"),
                Setting("c", None, role="project")]
    # b has fewer iterations but more CPU seconds, which other runs disturb
    rows = [{"setting": "a", "holds": "yes", "iterations_per_clock": "2800", "cpu_s": "100"},
            {"setting": "a", "holds": "yes", "iterations_per_clock": "2900", "cpu_s": "100"},
            {"setting": "b", "holds": "yes", "iterations_per_clock": "2200", "cpu_s": "150"},
            {"setting": "b", "holds": "yes", "iterations_per_clock": "2300", "cpu_s": "150"},
            {"setting": "c", "holds": "yes", "iterations_per_clock": "1", "cpu_s": "1"}]
    assert choose(rows, settings) == ["b", "a"]
    rows[0]["iterations_per_clock"], rows[2]["iterations_per_clock"] = "2200", "2800"
    rows[1]["iterations_per_clock"], rows[3]["iterations_per_clock"] = "2300", "2900"
    assert choose(rows, settings) == ["a", "b"]
    rows[3]["holds"] = "no"
    assert choose(rows, settings) == ["a"]


def test_lsb_result_known_and_garbled():
    good = {"lsb": 1.16e-3, "model": "benches/offset_parts.py blob 0"}
    assert check_lsb(good, "typ")["lsb"] == 1.16e-3
    for bad in ({"lsb": 0.0, "model": "x"}, {"lsb": -1e-3, "model": "x"},
                {"lsb": float("nan"), "model": "x"}, {"lsb": "1e-3", "model": "x"},
                {"model": "x"}, {"lsb": 1e-3}, None):
        with pytest.raises(MeasurementError):
            check_lsb(bad, "typ")


def test_changed_files_keep_their_first_letter():
    status = " M benches/power.sp\nM  .ci/run\nR  old.py -> new.py\n"
    assert changed_files(status) == [".ci/run", "benches/power.sp", "new.py"]
    with pytest.raises(MeasurementError):
        changed_files("M benches/power.sp\n")


def test_record_of_fewer_corners_names_nothing():
    outcome = outcomes({}, corners=("typ", "fast"))
    evaluation = evaluate(outcome, ["typ", "fast"], "method=trap reltol=1e-4")
    assert evaluation.chosen == []
    assert "not run at slow_cold" in evaluation.failures
