# ------------------------------------------------------------------------------
# test_offset.py    tests of the offset bench measurements
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.calibration import decision_table, parse_logic, run_logic
from benches.offset_check import verdict
from benches.offset_check import worst_against_points as check_settled
from benches.offset_check import worst_difference as check_worst
from benches.offset_parts import (CLOCK_MARKS, COMPARATOR_CYCLES, COMPARATOR_P2,
                                  COMPARATOR_RANGE, DC_READ, DC_WINDOW, EDGE, END_P1, END_P2,
                                  FIRST_SEGMENT, PERIOD, RELEASE, SHIFT_CODES, SHIFT_PLAN,
                                  SHIFT_SCHEDULE, STROBE_MARKS, WEIGHT_PLAN, Timing, TrimRecord,
                                  check_same_draw, clock_edges, comparator_code,
                                  comparator_drive, comparator_result, dc_drive, dc_record,
                                  decision_times, draw_text, instance, marks, run_clocks,
                                  segments, settled_value, shift_between, shifted_model,
                                  subckt_ports, trim_drive, trim_record)
from benches.superposition import SWEEP, worst_difference
from circtrimfilter.measure import MeasurementError
from circtrimfilter.model import BITS, CODES, OffsetModel, Trim, capacitors
from circtrimfilter.spice import SimulationError

CASES = Path(__file__).parent / "cases" / "offset"

# ------------------------------------------------------------------------------
# Trim run records
# ------------------------------------------------------------------------------


def synthetic_trim_run(offset_of, d1=-1.3e-3, v1_start=0.4e-3, step=0.12e-3, vref=0.6):
    """The samples that the trim run's equations give, at the instants it reads."""
    caps = capacitors()
    parts = segments(WEIGHT_PLAN)
    clocks = run_clocks(parts) + 1
    ratio = 1 / (1 + caps.k4)
    first = int(np.ceil(RELEASE / PERIOD))
    v1 = np.array([v1_start if k < first else d1 + (v1_start - d1) * ratio ** (k - first)
                   for k in range(clocks)])
    code_at = np.zeros(clocks, dtype=int)
    half_at = np.zeros(clocks, dtype=int)
    held = np.zeros(clocks, dtype=bool)
    for part in parts:
        code_at[part.first_clock:] = part.code
        half_at[part.first_clock:] = part.half
        if part.hold:
            held[part.first_clock] = True

    # vout steps with INT2's offset when a code loads, and integrates in p2
    vout = np.zeros(clocks)
    for k in range(1, clocks):
        vout[k] = vout[k - 1] + caps.k5 * (offset_of(code_at[k - 1], half_at[k - 1]) - v1[k - 1])
        vout[k] += offset_of(code_at[k], half_at[k]) - offset_of(code_at[k - 1], half_at[k - 1])
        if held[k - 1]:
            vout[k] = 0.05e-3
    times, values = [], []
    for k in range(clocks):
        times += [k * PERIOD + END_P1, k * PERIOD + END_P2]
        values += [(vout[k], v1[k]), (vout[k + 1] - step if k + 1 < clocks else vout[k], v1[k])]
    values = np.array(values)
    record = {"time": np.array(times), "v(vout)": values[:, 0] + vref,
              "v(v1)": values[:, 1] + vref, "v(vref)": np.full(len(times), vref)}
    return record, parts, caps


def trim_offset(code, half):
    bits = np.array([(code >> bit) & 1 for bit in range(BITS)])
    return -24e-3 + bits @ (0.78e-3 * 2.0 ** np.arange(BITS)) - 0.39e-3 * half


def test_trim_record_gives_each_code_and_int1():
    record, parts, caps = synthetic_trim_run(trim_offset)
    trim = trim_record(record, parts, caps)
    assert trim.points == WEIGHT_PLAN
    for (code, half), value in zip(trim.points, trim.offsets):
        assert value == pytest.approx(trim_offset(code, half), abs=1e-9)
    assert trim.int1_settled == pytest.approx(-1.3e-3, abs=1e-8)
    assert trim.int1_ratio == pytest.approx(1 / (1 + caps.k4), rel=1e-4)
    assert trim.output_step == pytest.approx(0.12e-3, abs=1e-9)
    assert trim.spread == pytest.approx(0, abs=1e-9)


def test_trim_record_keeps_the_sign_of_int2():
    record, parts, caps = synthetic_trim_run(lambda code, half: -trim_offset(code, half))
    trim = trim_record(record, parts, caps)
    assert trim.offsets[0] == pytest.approx(24e-3, abs=1e-9)
    assert trim.offsets[1] == pytest.approx(-trim_offset(63, 0), abs=1e-9)


def test_trim_record_refuses_a_short_record():
    record, parts, caps = synthetic_trim_run(trim_offset)
    cut = record["time"] < (run_clocks(parts) - 3) * PERIOD
    short = {name: values[cut] for name, values in record.items()}
    with pytest.raises(MeasurementError):
        trim_record(short, parts, caps)


def test_segments_read_only_clocks_at_their_code():
    parts = segments(WEIGHT_PLAN)
    assert parts[0].first_clock == FIRST_SEGMENT
    for part in parts:
        read = part.clocks_read()
        assert read.size >= 1
        assert read[0] >= part.first_clock + (1 if part.hold else 0)
        assert read[-1] + 1 < part.first_clock + part.clocks + 1
    assert sorted(set(SWEEP)) == [(code, 0) for code in range(CODES)]


# ------------------------------------------------------------------------------
# INT1 settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", [5e-3, -5e-3])
def test_settled_value_of_a_geometric_sequence(start):
    samples = 1.2e-3 + (start - 1.2e-3) * 0.838 ** np.arange(30)
    final, ratio, residual = settled_value(samples, 0.8)
    assert final == pytest.approx(1.2e-3, abs=1e-9)
    assert ratio == pytest.approx(0.838, rel=1e-5)
    assert residual < 1e-9


def test_settled_value_refuses_garbled_samples():
    with pytest.raises(MeasurementError):
        settled_value([1e-3, 2e-3, 3e-3], 0.8)
    with pytest.raises(MeasurementError):
        settled_value([1e-3] * 5 + [float("nan")] * 5, 0.8)


# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------

def comparator_log(threshold, vdd=1.2, cycles=COMPARATOR_CYCLES, first=0.3e-3, inverted=False,
                   miss=0.0):
    """Decision lines of a bisection of the held level about a threshold; each
    level lands miss away from the one aimed at."""
    lines, low, high = [], -COMPARATOR_RANGE, COMPARATOR_RANGE
    level = first
    for index in range(cycles):
        above = level > threshold
        decision = vdd if above != inverted else 0.0
        lines.append(f"decision {index} 0.001 0.0002 {level:g} {decision:g}")
        if decision > vdd / 2:
            high = min(high, level)
        else:
            low = max(low, level)
        level = (low + high) / 2 + miss
    return "\n".join(lines)


@pytest.mark.parametrize("threshold", [0.137e-3, -0.137e-3])
def test_comparator_offset_from_its_decisions(threshold):
    result = comparator_result(comparator_log(threshold), 1.2)
    assert result.offset == pytest.approx(threshold, abs=result.bracket / 2)
    assert result.bracket < 30e-6
    assert result.decisions.count(1) + result.decisions.count(0) == COMPARATOR_CYCLES


def test_comparator_offset_uses_the_levels_measured():
    """Levels that land 5 uV above the aim still bracket the threshold."""
    result = comparator_result(comparator_log(0.2e-3, miss=5e-6), 1.2)
    high = min(level for level, decision in zip(result.levels, result.decisions) if decision)
    low = max(level for level, decision in zip(result.levels, result.decisions) if not decision)
    assert low < 0.2e-3 < high
    assert result.offset == pytest.approx((low + high) / 2)


def test_comparator_log_that_cannot_give_an_offset_fails():
    good = comparator_log(0.1e-3)
    with pytest.raises(MeasurementError):
        comparator_result("\n".join(good.splitlines()[:-1]), 1.2)
    with pytest.raises(MeasurementError):
        comparator_result(good + "\n" + good.splitlines()[0], 1.2)
    with pytest.raises(MeasurementError):
        comparator_result(good.replace(" 1.2\n", " 0.6\n", 1), 1.2)
    with pytest.raises(MeasurementError):
        comparator_result(comparator_log(1.5e-3), 1.2)
    with pytest.raises(MeasurementError):
        comparator_result(comparator_log(0.1e-3, inverted=True), 1.2)
    wide = "\n".join(f"decision {index} 0.001 0.0002 {level:g} {1.2 if level > 0 else 0:g}"
                     for index, level in enumerate([-0.3e-3, 0.3e-3, -0.1e-3, 0.1e-3, 0.2e-3,
                                                    -0.2e-3, 0.15e-3][:COMPARATOR_CYCLES]))
    with pytest.raises(MeasurementError):
        comparator_result(wide, 1.2)
    with pytest.raises(MeasurementError):
        comparator_result(good.replace("decision 3 0.001", "decision 3 x"), 1.2)
    with pytest.raises(MeasurementError):
        comparator_result("", 1.2)


def test_decisions_out_of_order_fail():
    lines = comparator_log(0.1e-3).splitlines()
    # a high decision below a low one
    lines[-1] = f"decision {COMPARATOR_CYCLES - 1} 0.001 0.0002 -0.0005 1.2"
    with pytest.raises(MeasurementError):
        comparator_result("\n".join(lines), 1.2)


def test_decision_times_follow_the_logic():
    timing = Timing(az_clocks=16, gap_clocks=1, strobe_clocks=1)
    first, second = decision_times(timing, 0), decision_times(timing, 1)
    assert second.start - first.start == pytest.approx(18 * PERIOD)
    assert first.az_fall == pytest.approx(16 * PERIOD + EDGE)
    assert first.strobe_rise - first.az_fall == pytest.approx(PERIOD)
    assert first.strobe_fall - first.strobe_rise == pytest.approx(PERIOD)
    assert first.strobe_rise < first.level < first.strobe_rise + 240e-9
    assert first.level < first.read < first.strobe_fall
    # the clock that moves vout lies inside the auto-zero, clear of its edges
    assert first.start + EDGE < first.stop < first.start + COMPARATOR_P2[0]
    assert first.start + COMPARATOR_P2[1] < first.az_fall
    assert first.pre < first.stop


def test_comparator_drive_holds_az_for_the_logic_clocks():
    timing = Timing(az_clocks=16, gap_clocks=1, strobe_clocks=1)
    drive = comparator_drive(timing, 1.2, 37, 1, 3)
    az = [float(value) for value in drive.az[4:-1].split()]
    points = list(zip(az[0::2], az[1::2]))
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v < 0.6 < w]
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if v > 0.6 > w]
    assert len(falls) == 3 and len(rises) == 2
    for rise, fall in zip(rises, falls[1:]):
        assert fall - rise == pytest.approx(16 * PERIOD)
    assert [drive.bits[bit] for bit in range(BITS)] == ["1.2", "0", "1.2", "0", "0", "1.2"]
    assert drive.half == "1.2" and drive.int1_reference == "vref1"
    with pytest.raises(MeasurementError):
        Timing(az_clocks=1, gap_clocks=1, strobe_clocks=1)


def test_comparator_code_is_nearest_vref_with_the_half_cell_on():
    model = threshold_model(20.6)
    # half cell on lowers vout by half a code, so code 21 (0.4 - 0.5) is nearest
    assert comparator_code(model) == 21
    assert comparator_code(threshold_model(20.2)) == 21


# ------------------------------------------------------------------------------
# Breakpoints through the fast events
# ------------------------------------------------------------------------------

def mark_instants(text):
    wave = text.splitlines()[0].split("pwl(")[1].rstrip(")")
    values = [float(value) for value in wave.split()]
    return values[0::2][1:]


@pytest.mark.parametrize("order", [1, -1])
def test_marks_cover_each_window_once_in_order(order):
    windows = [(1e-6, CLOCK_MARKS), (17.0005e-6, STROBE_MARKS)][::order]
    instants = mark_instants(marks(windows))
    assert instants == sorted(instants)
    first, last, spacing = CLOCK_MARKS
    clock = [t for t in instants if t < 2e-6]
    assert clock[0] == pytest.approx(1e-6 + first) and clock[-1] == pytest.approx(1e-6 + last)
    assert len(clock) == round((last - first) / spacing) + 1
    strobe = [t for t in instants if t > 2e-6]
    assert strobe[0] == pytest.approx(17.0005e-6 + STROBE_MARKS[0])
    assert np.max(np.diff(strobe)) == pytest.approx(STROBE_MARKS[2])


def test_marks_refuse_no_window():
    with pytest.raises(SimulationError):
        marks([])


def test_trim_run_auto_zeroes_at_its_operating_point_only():
    drive = trim_drive(segments(WEIGHT_PLAN), 1.2)
    values = [float(value) for value in drive.az[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 1.2)
    assert points[-1][1] == 0.0 and points[-1][0] < FIRST_SEGMENT * PERIOD


def test_every_clock_edge_of_a_trim_run_is_marked():
    parts = SHIFT_SCHEDULE.segments(SHIFT_PLAN)
    drive = trim_drive(parts, 1.2, SHIFT_SCHEDULE.release)
    instants = np.array(mark_instants(drive.extra))
    for edge in clock_edges(run_clocks(parts)):
        near = instants[(instants > edge) & (instants < edge + 50e-9)]
        assert near.size == round((CLOCK_MARKS[1] - CLOCK_MARKS[0]) / CLOCK_MARKS[2]) + 1


# ------------------------------------------------------------------------------
# Device lists
# ------------------------------------------------------------------------------

DRAW_LOG = (CASES / "draw.log").read_text()


def test_draw_text_reads_the_device_list():
    devices = draw_text(DRAW_LOG)
    assert [name for name, _ in devices] == [
        "n.xk6_rs.xp.nsg13_lv_", "n.xk6_rs.xn.nsg13_lv_", "n.xk6_rg.xp.nsg13_lv_",
        "c.xc6_load.c1", "c.xcmp.xlatch.xcr.c1"]
    assert dict(devices[1][1])["delvto"] == "0.00687143"
    assert dict(devices[3][1])["capacitance"] == "2.99237e-13"
    check_same_draw(devices, draw_text(DRAW_LOG + "\nmore output\n"), ("a", "b"))


def test_a_bench_element_is_left_out_of_the_draw_check():
    other = DRAW_LOG.replace("5e-15 ", "3e-14 ")
    check_same_draw(draw_text(DRAW_LOG), draw_text(other), ("a", "b"))


@pytest.mark.parametrize("old, new", [("0.00687143", "0.00687144"),
                                      ("4.83241e-13", "4.83242e-13")])
def test_a_different_device_fails_the_draw_check(old, new):
    with pytest.raises(MeasurementError):
        check_same_draw(draw_text(DRAW_LOG), draw_text(DRAW_LOG.replace(old, new)),
                        ("a", "b"))


@pytest.mark.parametrize("broken", [
    DRAW_LOG.replace("draw end", "draw stop"),
    DRAW_LOG.replace("delvto", "vth0"),
    DRAW_LOG.replace("2.99237e-13           4.83241e-13", "0           0"),
    DRAW_LOG.replace("2.99237e-13", "nan"),
    DRAW_LOG.replace("           1.3139e-07", ""),
    "",
])
def test_a_garbled_device_list_fails(broken):
    with pytest.raises(MeasurementError):
        draw_text(broken)


# ------------------------------------------------------------------------------
# DC trim curve and its shift
# ------------------------------------------------------------------------------

def synthetic_dc_run(offset_of, int1=-0.74e-3, vref=0.6, plan=WEIGHT_PLAN):
    """A DC record: each point settles from the one before within a window."""
    time, vout, v1 = [0.0], [offset_of(*plan[0])], [int1]
    for index, point in enumerate(plan):
        start = index * DC_WINDOW
        for share in (0.02, 0.2, 0.5, 0.9, 0.99):
            time.append(start + share * DC_WINDOW)
            before = offset_of(*plan[index - 1]) if index else offset_of(*point)
            vout.append(offset_of(*point) + (before - offset_of(*point)) * np.exp(-share * 20))
            v1.append(int1)
    return {"time": np.array(time), "v(vout)": np.array(vout) + vref,
            "v(v1)": np.array(v1) + vref, "v(vref)": np.full(len(time), vref)}


def test_dc_record_reads_each_point_settled():
    record = synthetic_dc_run(trim_offset)
    dc = dc_record(record, WEIGHT_PLAN)
    assert dc.points == WEIGHT_PLAN
    for (code, half), value in zip(dc.points, dc.offsets):
        assert value == pytest.approx(trim_offset(code, half), abs=1e-7)
    assert dc.int1 == pytest.approx(-0.74e-3)


def test_dc_record_refuses_a_short_record():
    record = synthetic_dc_run(trim_offset)
    cut = record["time"] < (len(WEIGHT_PLAN) - 1) * DC_WINDOW
    with pytest.raises(MeasurementError):
        dc_record({name: values[cut] for name, values in record.items()}, WEIGHT_PLAN)


def test_dc_drive_steps_the_plan_with_the_clock_stopped():
    drive = dc_drive(WEIGHT_PLAN, 1.2)
    assert drive.clock == "1.2" and drive.hold1 == "1.2" and drive.hold2 == "1.2"
    assert drive.az == "1.2" and drive.strobe == "0"
    # bit 5 follows the plan: 0, 63, 1, 62, ...
    values = [float(value) for value in drive.bits[5][4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    level_at = lambda instant: [v for t, v in points if t <= instant][-1]
    for index, (code, _) in enumerate(WEIGHT_PLAN):
        assert level_at((index + DC_READ) * DC_WINDOW) == pytest.approx(1.2 * (code >> 5))


FOLLOWER = {(0, 0): -23.16e-3, (63, 0): 21.73e-3, (32, 0): -0.19e-3}


def bent(value):
    return 0.16 * value ** 2 + 1.09 * value - 0.18e-3


@pytest.mark.parametrize("codes", [SHIFT_CODES, SHIFT_CODES[::-1]])
def test_shift_takes_dc_offsets_to_the_clocked_ones(codes):
    clocked = {point: bent(value) for point, value in FOLLOWER.items()}
    shift = shift_between(FOLLOWER, clocked, codes)
    assert shift.scale == pytest.approx(1.09)
    assert shift.offset == pytest.approx(-0.18e-3)
    assert shift.bend == pytest.approx(0.16 * 25e-3 ** 2)
    for value in (-20e-3, 3e-3, 17e-3):
        assert shift(value) == pytest.approx(bent(value))


def test_shift_refuses_what_cannot_place_the_curve():
    clocked = {point: bent(value) for point, value in FOLLOWER.items()}
    with pytest.raises(MeasurementError):
        shift_between(FOLLOWER, {(0, 0): -23e-3, (63, 0): 22e-3})
    with pytest.raises(MeasurementError):
        shift_between({**FOLLOWER, (32, 0): FOLLOWER[(0, 0)]}, clocked)
    with pytest.raises(MeasurementError):
        shift_between(FOLLOWER, {point: -value for point, value in clocked.items()})
    with pytest.raises(MeasurementError):
        shift_between(FOLLOWER, {point: 2 * value for point, value in clocked.items()})
    with pytest.raises(MeasurementError):
        shift_between(FOLLOWER, {point: value + 2 * value ** 2 for point, value in
                                 FOLLOWER.items()})


def test_shifted_model_follows_the_clocked_offsets():
    caps = capacitors()
    clocked = lambda code, half: bent(trim_offset(code, half))
    dc = dc_record(synthetic_dc_run(trim_offset), WEIGHT_PLAN)
    trim = TrimRecord(int1_settled=-1.3e-3, int1_ratio=0.84, int1_residual=0.0,
                      points=list(SHIFT_PLAN), offsets=[clocked(*p) for p in SHIFT_PLAN],
                      spread=0.0, output_step=0.12e-3, vout_excursion=0.0)
    model, shift, residual = shifted_model(dc, trim)
    assert shift.scale == pytest.approx(1.09, rel=1e-6)
    assert residual < 2e-6
    for code in (0, 17, 31, 32, 50, 63):
        expected = caps.c4 / caps.c6 * (clocked(code, 0) + 1.3e-3) + 0.12e-3
        assert model.output(code) == pytest.approx(expected, abs=1e-6)
    assert model.int2_offset(32, 1) == pytest.approx(clocked(32, 1), abs=1e-6)


def test_point_offsets_average_the_segments_of_a_point():
    trim = TrimRecord(int1_settled=0.0, int1_ratio=0.84, int1_residual=0.0,
                      points=[(0, 0), (63, 0), (0, 0), (63, 0)],
                      offsets=[-1e-3, 2e-3, -3e-3, 4e-3], spread=0.0, output_step=0.0,
                      vout_excursion=0.0)
    assert trim.point_offsets() == {(0, 0): pytest.approx(-2e-3), (63, 0): pytest.approx(3e-3)}


def test_shift_plan_runs_about_twenty_clocks():
    parts = SHIFT_SCHEDULE.segments(SHIFT_PLAN)
    assert 16 <= run_clocks(parts) <= 22
    assert [part.hold for part in parts] == [True] + [False] * (len(parts) - 1)
    assert SHIFT_SCHEDULE.release < parts[0].first_clock * PERIOD
    assert run_clocks(parts) - int(np.ceil(SHIFT_SCHEDULE.release / PERIOD)) >= 16
    assert {(part.code, part.half) for part in parts} == set(SHIFT_CODES)
    assert all(point in WEIGHT_PLAN for point in SHIFT_CODES)


# ------------------------------------------------------------------------------
# Two models compared
# ------------------------------------------------------------------------------

class TableModel:
    """A model given by its output per code, half cell off and on."""

    def __init__(self, outputs, lsb=1e-3):
        self.table = np.asarray(outputs, dtype=float)
        self.lsb = lsb

    def output(self, code, half=0):
        return self.table[half, code]

    def step_per_code(self):
        return self.lsb


def straight_table(lsb=1e-3):
    codes = (np.arange(CODES) - 30.3) * lsb
    return np.array([codes, codes - lsb / 2])


@pytest.mark.parametrize("code, half", [(5, 0), (58, 1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_difference_of_two_models_keeps_sign_code_and_half(code, half, sign):
    table = straight_table()
    other = table.copy()
    other[half, code] += sign * 0.08e-3
    other[1 - half, 63 - code] -= sign * 0.05e-3
    worst, at_code, at_half = check_worst(TableModel(table), TableModel(other))
    assert worst == pytest.approx(sign * 0.08)
    assert (at_code, at_half) == (code, half)
    # the other way round, in LSB of the other model
    assert check_worst(TableModel(other, 2e-3), TableModel(table))[0] == pytest.approx(-sign * 0.04)


def test_worst_difference_of_two_models_refuses_garbled_models():
    table = straight_table()
    other = table.copy()
    other[0, 7] = np.nan
    with pytest.raises(MeasurementError):
        check_worst(TableModel(table), TableModel(other))
    with pytest.raises(MeasurementError):
        check_worst(TableModel(table, 0.0), TableModel(table))


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_against_settled_points_keeps_sign_and_point(sign):
    model = threshold_model(30.3)
    caps, lsb = model.caps, model.step_per_code()
    points = [(0, 0), (63, 0), (32, 0), (32, 0)]
    offsets = [model.int2_offset(*point) for point in points]
    offsets[1] -= sign * 0.07 * lsb * caps.c6 / caps.c4
    offsets[2] += sign * 0.02 * lsb * caps.c6 / caps.c4
    offsets[3] += sign * 0.04 * lsb * caps.c6 / caps.c4
    trim = TrimRecord(int1_settled=0.0, int1_ratio=0.84, int1_residual=0.0, points=points,
                      offsets=offsets, spread=0.0, output_step=0.0, vout_excursion=0.0)
    assert check_settled(model, trim) == pytest.approx(sign * 0.07)


def test_worst_against_no_settled_points_fails():
    trim = TrimRecord(int1_settled=0.0, int1_ratio=0.84, int1_residual=0.0, points=[],
                      offsets=[], spread=0.0, output_step=0.0, vout_excursion=0.0)
    with pytest.raises(MeasurementError):
        check_settled(threshold_model(30.3), trim)


def test_verdict_needs_every_seed_within_the_limit_and_the_same_best_code():
    row = {"worst_difference_lsb": "0.05", "best_code_clocked": "30", "best_code_dc": "30"}
    rows = [("typ", seed, "ok", dict(row)) for seed in range(1, 6)]
    assert verdict(rows) == (True, [])
    rows[2][3]["worst_difference_lsb"] = "-0.11"
    passed, reasons = verdict(rows)
    assert not passed and "0.1100" in reasons[0]
    rows[2][3]["worst_difference_lsb"] = "0.02"
    rows[4][3]["best_code_dc"] = "31"
    passed, reasons = verdict(rows)
    assert not passed and "typ seed 5" in reasons[0]
    rows[4][3]["best_code_dc"] = "30"
    rows[1] = ("typ", 2, "failed", {})
    assert not verdict(rows)[0]
    assert not verdict([])[0]


# ------------------------------------------------------------------------------
# Instances by port name
# ------------------------------------------------------------------------------

def test_instance_follows_the_port_order_and_refuses_an_open_port():
    text = ".subckt cell a b\n+ c vdd\n.ends cell\n"
    assert subckt_ports(text, "cell") == ["a", "b", "c", "vdd"]
    nodes = {"a": "n1", "b": "n2", "c": "n3", "vdd": "vdd"}
    assert instance("x1", "cell", text, nodes) == "x1 n1 n2 n3 vdd cell"
    del nodes["c"]
    with pytest.raises(SimulationError):
        instance("x1", "cell", text, nodes)
    with pytest.raises(SimulationError):
        subckt_ports(text, "other")


# ------------------------------------------------------------------------------
# Logic on the model's decisions
# ------------------------------------------------------------------------------

LOGIC_OUTPUT = """\
release 1750000
trim 0 32
half 0 1
az_rise 66
az_fall 82
strobe_rise 83 32 1 0
strobe_fall 84
az_rise 130
az_fall 146
strobe_rise 147 48 1 1
strobe_fall 148
trim 84 48
trim 148 40
half 404 0
done 444 37 0 445500000
end 504 37 0 1
"""


def test_parse_logic_reads_length_code_and_timing():
    result = parse_logic(LOGIC_OUTPUT)
    assert result.clocks == pytest.approx(443.75)
    assert result.final_code == 37
    assert result.half_at_done == 0
    assert result.code_at_end == 37
    assert (result.timing.az_clocks, result.timing.gap_clocks,
            result.timing.strobe_clocks) == (16, 1, 1)


@pytest.mark.parametrize("broken", [
    LOGIC_OUTPUT.replace("done 444 37 0 445500000\n", ""),
    LOGIC_OUTPUT.replace("trim 148 40", "trim 148 x"),
    LOGIC_OUTPUT.replace("done 444 37 0 445500000", "done 444 37"),
    LOGIC_OUTPUT + "timeout 1000\n",
    "",
])
def test_parse_logic_refuses_a_run_without_a_clean_done(broken):
    with pytest.raises(MeasurementError):
        parse_logic(broken)


def threshold_model(threshold_lsb, lsb=1e-3):
    """A model whose output crosses zero threshold_lsb codes above code 0."""
    caps = capacitors()
    step = lsb * caps.c6 / caps.c4
    trim = Trim(base=(31.5 - threshold_lsb) * step, weights=step * 2.0 ** np.arange(BITS),
                half_weight=-step / 2)
    return OffsetModel(caps=caps, int1_settled=0.0, trim=trim)


def test_decision_table_reports_vout_above_vref():
    model = threshold_model(20.6)
    table = decision_table(model)
    assert table[0, 20] == 0 and table[0, 21] == 1
    assert table[1, 20] == 0 and table[1, 21] == 0 and table[1, 22] == 1
    # a comparator that trips 2 LSB high moves the boundary up
    shifted = decision_table(model, 2e-3)
    assert shifted[0, 22] == 0 and shifted[0, 23] == 1


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("threshold, code", [(37.4, 37), (37.6, 38), (5.4, 5), (57.6, 58)])
def test_logic_rounds_to_the_nearest_code(tmp_path, threshold, code):
    model = threshold_model(threshold)
    result = run_logic(tmp_path, decision_table(model))
    assert result.final_code == code
    assert result.half_at_done == 0
    assert result.code_at_end == code
    assert result.clocks <= 448
    assert abs(result.final_code - model.best_code()) <= 1


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_difference_keeps_sign_in_either_order(order):
    values = [0.05, -0.31, 0.2][::order]
    points = [(10, 0), (11, 0), (12, 0)][::order]
    assert worst_difference(values, points) == (-0.31, (11, 0))


def test_worst_difference_refuses_no_values():
    with pytest.raises(MeasurementError):
        worst_difference([], [])
    with pytest.raises(MeasurementError):
        worst_difference([0.1, float("nan")], [(1, 0), (2, 0)])
