# ------------------------------------------------------------------------------
# test_offset.py    tests of the offset bench measurements
# ------------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from benches.calibration import decision_table, parse_logic, run_logic
from benches.offset_parts import (END_P1, END_P2, FIRST_SEGMENT, PERIOD, RELEASE, WEIGHT_PLAN,
                                  comparator_result, instance, run_clocks, segments,
                                  settled_value, subckt_ports, trim_record)
from benches.superposition import SWEEP, worst_difference
from circtrimfilter.measure import MeasurementError
from circtrimfilter.model import BITS, CODES, OffsetModel, Trim, capacitors
from circtrimfilter.spice import SimulationError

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
# Comparator bisection log
# ------------------------------------------------------------------------------

def comparator_log(offset, vdd=1.2, steps=12, low_end=0.0, high_end=1.2):
    lines = [f"low_end = {low_end}", f"high_end = {high_end}"]
    low, high = -10e-3, 10e-3
    for _ in range(steps):
        middle = (low + high) / 2
        decision = vdd if middle > offset else 0.0
        lines.append(f"bisect {middle:g} {decision:g}")
        if decision > vdd / 2:
            high = middle
        else:
            low = middle
    lines += [f"offset_low = {low:g}", f"offset_high = {high:g}"]
    return "\n".join(lines)


@pytest.mark.parametrize("offset", [0.37e-3, -0.37e-3])
def test_comparator_offset_from_its_bisection(offset):
    assert comparator_result(comparator_log(offset), 1.2) == pytest.approx(offset, abs=5e-6)


def test_comparator_log_that_cannot_give_an_offset_fails():
    with pytest.raises(MeasurementError):
        comparator_result(comparator_log(0.0, steps=11), 1.2)
    with pytest.raises(MeasurementError):
        comparator_result(comparator_log(0.0, low_end=1.2, high_end=0.0), 1.2)
    with pytest.raises(MeasurementError):
        comparator_result(comparator_log(0.0, high_end=0.6), 1.2)
    with pytest.raises(MeasurementError):
        comparator_result("", 1.2)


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
