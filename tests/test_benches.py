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


# ------------------------------------------------------------------------------
# Whole job at typical, on a synthetic record
# ------------------------------------------------------------------------------

def write_typ_run(folder, gain=0.9, offset=0.8e-3, code=37, done_clock=442.3):
    vdd, vref, release, ftone, amplitude = 1.2, 0.6, 20.25e-6, 10e3, 0.1
    tone = release + 458e-6
    time = np.arange(0, 771.25e-6, 0.05e-6)
    vin = vref + np.where(time > tone, amplitude * np.sin(2 * math.pi * ftone * (time - tone)), 0)
    vout = vref + offset - gain * (vin - vref)
    done = np.where(time > release + done_clock * PERIOD, vdd, 0.0)
    columns = {"time": time, "v(vout)": vout, "v(vin_s)": vin, "v(vref)": np.full_like(time, vref),
               "v(done)": done, "v(cmp_out)": np.zeros_like(time)}
    for bit in range(6):
        columns[f"v(xdut.t{bit})"] = np.full_like(time, vdd if (code >> bit) & 1 else 0.0)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(folder / "typ_run.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "run.sp").write_text(
        "* run\n.param vdd=1.2\n.param vdd_start=0 t_ramp=10e-6 t_rel=20.25e-6 ten=0 code=0 amp=0.1\n"
        ".param t_tone={t_rel + 458u}\n.param ftone=10000.0\n")


def run_post(folder, monkeypatch, capsys):
    import benches.typ_run_post as post
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    post.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return printed


def test_typ_run_post_reads_a_known_record(tmp_path, monkeypatch, capsys):
    write_typ_run(tmp_path)
    printed = run_post(tmp_path, monkeypatch, capsys)
    assert printed["calibration_clocks"] == pytest.approx(442.3, abs=0.05)
    assert printed["final_code"] == 37
    assert printed["offset_mv"] == pytest.approx(0.8, abs=0.01)
    assert printed["signed_offset_mv"] == pytest.approx(0.8, abs=0.01)
    assert printed["gain_db"] == pytest.approx(20 * math.log10(0.9), abs=0.01)


def test_typ_run_post_signs_and_late_done(tmp_path, monkeypatch, capsys):
    write_typ_run(tmp_path, offset=-1.5e-3, code=12)
    printed = run_post(tmp_path, monkeypatch, capsys)
    assert printed["offset_mv"] == pytest.approx(1.5, abs=0.01)
    assert printed["signed_offset_mv"] == pytest.approx(-1.5, abs=0.01)
    assert printed["final_code"] == 12
    late = tmp_path / "late"
    late.mkdir()
    write_typ_run(late, done_clock=452)
    with pytest.raises(MeasurementError):
        run_post(late, monkeypatch, capsys)


def test_typ_run_post_fails_on_a_truncated_record(tmp_path, monkeypatch, capsys):
    write_typ_run(tmp_path)
    text = (tmp_path / "typ_run.txt").read_text()
    (tmp_path / "typ_run.txt").write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError):
        run_post(tmp_path, monkeypatch, capsys)


# ------------------------------------------------------------------------------
# One run a deck
# ------------------------------------------------------------------------------

def test_a_deck_without_convergence_fails_after_one_run(tmp_path, monkeypatch):
    from circtrimfilter import spice
    calls = []

    def stopped(deck, folder):
        calls.append(deck)
        return 0, "doAnalyses: TRAN:  Timestep too small; time = 4.35e-05\n", deck

    monkeypatch.setattr(spice, "run_once", stopped)
    deck = tmp_path / "whole.sp"
    deck.write_text("title\nacore [a] [b] model\n.control\nset num_threads=1\n.endc\n")
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path)
    assert calls == [deck]


def test_a_clean_run_returns_its_log(tmp_path, monkeypatch):
    from circtrimfilter import spice
    monkeypatch.setattr(spice, "run_once", lambda deck, folder: (0, "gain_db = -0.3\n", deck))
    assert spice.run(tmp_path / "x.sp", tmp_path) == "gain_db = -0.3\n"


def test_missing_logic_library_is_a_failure():
    from circtrimfilter.spice import FAILURE
    lines = ["Cannot open shared library /x/build/logic/cal_logic.so: cannot open shared "
             "object file: No such file or directory",
             "Instance: a.xdut.xlogic.acore   Message: d_cosim failed to load simulation "
             "binary /x/build/logic/cal_logic.so."]
    for line in lines:
        assert FAILURE.search("Circuit: deck\n" + line + "\nNo. of Data Rows : 10\n")
    assert not FAILURE.search("Circuit: deck\nNote: Transient op finished successfully\n")


# ------------------------------------------------------------------------------
# Pool of slots for the command benches' runs
# ------------------------------------------------------------------------------

def test_a_held_slot_is_not_given_twice(tmp_path):
    import threading
    from circtrimfilter import spice
    order = []
    with spice.slot(tmp_path, count=1) as first:
        def second():
            with spice.slot(tmp_path, count=1) as index:
                order.append(("second", index))
        worker = threading.Thread(target=second)
        worker.start()
        worker.join(timeout=1.0)
        assert worker.is_alive() and order == []
        order.append(("first", first))
    worker.join(timeout=5.0)
    assert not worker.is_alive()
    assert order == [("first", 0), ("second", 0)]


def test_slots_are_given_up_to_their_count(tmp_path):
    from circtrimfilter import spice
    with spice.slot(tmp_path, count=2) as a, spice.slot(tmp_path, count=2) as b:
        assert {a, b} == {0, 1}


def test_slot_count_from_the_environment(monkeypatch):
    from circtrimfilter import spice
    monkeypatch.setenv("CIRCTRIMFILTER_SLOTS", "3")
    assert spice.slot_count() == 3
    for text in ("0", "x", "-1"):
        monkeypatch.setenv("CIRCTRIMFILTER_SLOTS", text)
        with pytest.raises(spice.SimulationError):
            spice.slot_count()
    monkeypatch.delenv("CIRCTRIMFILTER_SLOTS")
    assert spice.slot_count() >= 1
