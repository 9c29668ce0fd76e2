# ------------------------------------------------------------------------------
# test_settle_post.py    figures of the settle decks on synthetic records
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches.integrators import PHASE, phase_end_error
from benches.settle_post import edge_starts, measure
from circtrimfilter.measure import MeasurementError, read_wrdata

VREF = 0.6
VDD = 1.2
TGATE_STARTS = (623e-9, 1323e-9)   # phase edges begin
CHARGE_DELAY = 0.25e-9              # the charge moves from mid-edge
LEVELS = math.log(1e3)              # time constants to enter a 0.1 % band


def first_order(time, starts, steps, tau, kick=0.0):
    """Output from vref - step/2 with a step at each start, each preceded
    within 1 ns by a kick of the given fraction against its direction."""
    out = np.full(time.size, VREF - steps[0] / 2)
    for start, step in zip(starts, steps):
        later = time >= start
        x = time[later] - start
        out[later] += step * (1 - np.exp(-x / tau)) - kick * step * np.exp(-x / 2e-9)
    return out


def phase(time, rise):
    """A phase that is low from 600 ns to a 0.5 ns rise at `rise`."""
    low = (time > 600e-9) & (time < rise)
    edge = np.clip((time - rise) / 0.5e-9, 0, 1)
    return np.where(time < 600e-9, VDD, np.where(low, 0.0, VDD * edge))


def write_case(folder, packet_tau=30e-9, tgate_tau=35e-9, steps=(0.303, -0.303),
               tgate_steps=None, step=0.3, drop=None):
    time = np.arange(0, 2e-6 + 1e-12, 0.1e-9)
    time = np.union1d(time, [600e-9, 1300e-9, *TGATE_STARTS])
    columns = {
        "time": time,
        "v(out)": first_order(time, (600e-9, 1300e-9), steps, packet_tau),
        "v(out_tg)": first_order(time, [start + CHARGE_DELAY for start in TGATE_STARTS],
                                 tgate_steps or steps, tgate_tau, kick=0.5),
        "v(p1e)": np.where(time < 1300e-9, phase(time, 10e-6), phase(time, TGATE_STARTS[1])),
        "v(p2e)": np.where(time < 600e-9, 0.0,
                           np.where(time < 1300e-9, VDD * np.clip((time - TGATE_STARTS[0]) / 0.5e-9, 0, 1),
                                    0.0)),
    }
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(folder / "settle.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (folder / "run.sp").write_text(f"* run\n.param vdd=1.2\n.param step = {step}\n")
    return folder


# ------------------------------------------------------------------------------
# Cases and their worst
# ------------------------------------------------------------------------------

def test_tgate_steps_start_at_the_early_phases(tmp_path):
    record = read_wrdata(write_case(tmp_path) / "settle.txt")
    starts = edge_starts(record, "tgate")
    assert starts[0] == pytest.approx(TGATE_STARTS[0] + 0.05e-9, abs=0.01e-9)
    assert starts[1] == pytest.approx(TGATE_STARTS[1] + 0.05e-9, abs=0.01e-9)
    assert edge_starts(record, "packet") == [600e-9, 1300e-9]


@pytest.mark.parametrize("packet_tau, tgate_tau", [(30e-9, 35e-9), (35e-9, 30e-9)])
def test_each_case_and_the_worse(tmp_path, packet_tau, tgate_tau):
    cases, step = measure(write_case(tmp_path, packet_tau, tgate_tau))
    assert step == 0.3
    assert cases["packet"].settle_ns == pytest.approx(packet_tau * LEVELS * 1e9, rel=0.01)
    # the tgate case is timed from a tenth of its phase's rise, 0.05 ns in
    assert cases["tgate"].settle_ns == pytest.approx(tgate_tau * LEVELS * 1e9 + 0.2, rel=0.01)
    assert cases["packet"].step_v == pytest.approx(0.303, rel=1e-3)
    assert cases["tgate"].overshoot_pct == 0.0


@pytest.mark.parametrize("packet_tau, tgate_tau, slower", [(35e-9, 30e-9, "packet"),
                                                           (30e-9, 35e-9, "tgate")])
def test_post_prints_the_worse_case(tmp_path, monkeypatch, capsys, packet_tau, tgate_tau, slower):
    import benches.settle_post as post
    write_case(tmp_path, packet_tau=packet_tau, tgate_tau=tgate_tau,
               tgate_steps=(0.3015, -0.3021))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    printed = {name: float(value) for name, value in printed.items()}
    assert printed["settle_ns"] == pytest.approx(35e-9 * LEVELS * 1e9, abs=0.3)
    assert printed["settle_ns"] == printed[f"{slower}_settle_ns"]
    assert printed["step_v"] == pytest.approx(0.3015, rel=2e-4)
    assert printed["tgate_step_v"] == printed["step_v"]


# ------------------------------------------------------------------------------
# Records that cannot give the figures
# ------------------------------------------------------------------------------

def test_short_step_fails_after_printing(tmp_path, monkeypatch, capsys):
    import benches.settle_post as post
    write_case(tmp_path, steps=(0.29, -0.29))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError, match="short"):
        post.main()
    assert "step_v = 0.29" in capsys.readouterr().out


def test_swapped_edges_fail(tmp_path):
    with pytest.raises(MeasurementError, match="up then down"):
        measure(write_case(tmp_path, steps=(-0.303, 0.303)))


@pytest.mark.parametrize("column", ["v(out_tg)", "v(p2e)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(MeasurementError, match="lacks"):
        measure(write_case(tmp_path, drop=column))


def test_missing_step_parameter_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "run.sp").write_text("* run\n.param vdd=1.2\n")
    with pytest.raises(MeasurementError, match="step"):
        measure(tmp_path)


# ------------------------------------------------------------------------------
# Settling error of the model, from each case's own starts
# ------------------------------------------------------------------------------

def test_phase_end_error_from_the_tgate_starts(tmp_path):
    record = read_wrdata(write_case(tmp_path, tgate_tau=35e-9) / "settle.txt")
    starts = edge_starts(record, "tgate")
    error = phase_end_error(record["time"], record["v(out_tg)"], "test", starts)
    assert error == pytest.approx(math.exp(-(PHASE - 0.2e-9) / 35e-9), rel=0.02)
    # from the packet starts the phase would end 23 ns too early
    early = phase_end_error(record["time"], record["v(out_tg)"], "test")
    assert early == pytest.approx(math.exp(-(PHASE - 23.25e-9) / 35e-9), rel=0.02)
