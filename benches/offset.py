# ------------------------------------------------------------------------------
# offset.py    output offset after calibration, one corner and seed
# ------------------------------------------------------------------------------

import resource
import sys

from benches.calibration import decision_table, logic_timing, run_logic
from benches.offset_parts import WEIGHT_PLAN, clocked_run, comparator_offset, model_from_record
from circtrimfilter.measure import MeasurementError
from circtrimfilter.model import CODES, MIDDLE_CODE, linearity
from circtrimfilter.spice import SimulationError, corner_from_environment, yield_slots

# printed as the calibrated offset when the search ends on a range end, where
# the true offset may lie beyond what the trim can reach
RANGE_END_MV = 99.0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    # 80 seeds of this bench share the machine with the longer runs of gain
    # and trim_flip, which take free slots first
    yield_slots()
    try:
        corner = corner_from_environment()
        timing = logic_timing(corner.folder)
        start = cpu_seconds()
        trim, draw = clocked_run(corner, WEIGHT_PLAN, "trim_run")
        model, residual = model_from_record(trim)
        model_cpu = cpu_seconds() - start
        comparator, code = comparator_offset(corner, timing, model, draw)
        comparator_cpu = cpu_seconds() - start - model_cpu
        result = run_logic(corner.folder, decision_table(model, comparator.offset))
        dnl, inl = linearity(model.outputs())
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    lsb = model.step_per_code()
    gain = model.caps.c4 / model.caps.c6
    calibrated = abs(model.output(result.final_code)) * 1e3
    range_end = result.final_code in (0, CODES - 1)
    print(f"calibrated_mv = {RANGE_END_MV if range_end else calibrated:.4f}")
    print(f"untrimmed_mv = {abs(model.output(MIDDLE_CODE)) * 1e3:.4f}")
    print(f"final_code = {result.final_code}")
    print(f"range_end = {int(range_end)}")
    print(f"model_offset_at_final_mv = {model.output(result.final_code) * 1e3:.4f}")
    print(f"best_code = {model.best_code()}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"comparator_offset_mv = {comparator.offset * 1e3:.4f}")
    print(f"comparator_bracket_uv = {comparator.bracket * 1e6:.2f}")
    print(f"comparator_code = {code}")
    print(f"int1_settled_mv = {trim.int1_settled * 1e3:.4f}")
    print(f"int2_offset_middle_mv = {model.int2_offset(MIDDLE_CODE) * 1e3:.4f}")
    print(f"half_cell_lsb = {model.trim.half_weight * gain / lsb:.4f}")
    print(f"trim_fit_residual_lsb = {residual * gain / lsb:.4f}")
    print(f"code_spread_lsb = {trim.spread * gain / lsb:.4f}")
    print(f"calibration_clocks = {result.clocks:.2f}")
    print(f"cpu_model_s = {model_cpu:.1f}")
    print(f"cpu_comparator_s = {comparator_cpu:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
