# ------------------------------------------------------------------------------
# trim_flip.py    comparator decisions either side of the model's code
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

from benches.offset_parts import offset_model
from benches.whole import PERIOD, RELEASE, level_at, whole_run
from circtrimfilter.model import CODES
from circtrimfilter.spice import SimulationError, condition, corner_from_environment


def main():
    corner = corner_from_environment()
    decide = condition("decide_clocks")

    model = offset_model(corner)
    code = model.best_code()
    if not 0 < code < CODES - 1:
        raise SimulationError(f"model code {code} leaves no bracket inside the range")

    # Whole circuit from reset, code loaded in test mode; the two runs at once
    read_at = RELEASE + decide * PERIOD
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = {trial: pool.submit(whole_run, corner, f"trim_flip_{trial}",
                                   {"ten": 1, "code": trial}, read_at + PERIOD,
                                   ["v(cmp_out)", "v(vout)"])
                for trial in (code - 1, code + 1)}
        records = {trial: run.result() for trial, run in runs.items()}
    decisions = {trial: level_at(record, "v(cmp_out)", read_at, corner.vdd)
                 for trial, record in records.items()}

    # below the code vout must read low, above it high
    opposite = int(decisions[code - 1] == 0 and decisions[code + 1] == 1)
    print(f"model_code = {code}")
    print(f"model_offset_mv = {model.output(code) * 1e3:.4f}")
    print(f"model_lsb_mv = {model.step_per_code() * 1e3:.4f}")
    print(f"decision_below = {decisions[code - 1]}")
    print(f"decision_above = {decisions[code + 1]}")
    print(f"opposite = {opposite}")


if __name__ == "__main__":
    main()
