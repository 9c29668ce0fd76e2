# ------------------------------------------------------------------------------
# settle_post.py    settling, overshoot and step of both settle cases
# ------------------------------------------------------------------------------
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.typ_run_post import deck_parameters  # noqa: E402
from circtrimfilter.measure import (MeasurementError, crossing, least_step,  # noqa: E402
                                    read_wrdata, step_response, worst)

# packet starts and window ends, as the settle decks schedule them
EDGES = ((600e-9, 1300e-9), (1300e-9, 2000e-9))

# In the tgate case each step starts where the early phase of the branch that
# dumps begins to rise (a tenth of its swing), p2e after the clock falls at
# 600 ns and p1e after it rises at 1300 ns. The late phase follows within a
# nanosecond and throws the charge at once, so a later instant would put
# part of the step before its start.
DUMP_PHASES = ("v(p2e)", "v(p1e)")
RISE_SHARE = 0.1
SEARCH_BEFORE = 100e-9

CASES = (("packet", "v(out)"), ("tgate", "v(out_tg)"))


@dataclass(frozen=True)
class Case:
    settle_ns: float
    overshoot_pct: float
    step_v: float


def edge_starts(record, case):
    """Start of each step of a case, in s."""
    if case == "packet":
        return [start for start, _ in EDGES]
    starts = []
    for phase, (start, _) in zip(DUMP_PHASES, EDGES):
        trace = record[phase]
        low, high = float(np.min(trace)), float(np.max(trace))
        level = low + RISE_SHARE * (high - low)
        starts.append(crossing(record["time"], trace, level, start - SEARCH_BEFORE))
    return starts


def measure_case(record, case, column):
    time = record["time"]
    results = [step_response(time, record[column], start, end)
               for start, (_, end) in zip(edge_starts(record, case), EDGES)]
    if results[0].step <= 0 or results[1].step >= 0:
        raise MeasurementError(f"{case} case: edges are not up then down")
    return Case(settle_ns=worst(r.settle_time for r in results) * 1e9,
                overshoot_pct=worst(r.overshoot_pct for r in results),
                step_v=least_step(r.step for r in results))


def measure(folder):
    """Each case's figures and the step the deck asked for."""
    params = deck_parameters(folder / "run.sp")
    if "step" not in params:
        raise MeasurementError("run.sp has no numeric .param step")
    record = read_wrdata(folder / "settle.txt")
    needed = ["time", *DUMP_PHASES, *(column for _, column in CASES)]
    missing = [name for name in needed if name not in record]
    if missing:
        raise MeasurementError("settle.txt lacks " + ", ".join(missing))
    cases = {case: measure_case(record, case, column) for case, column in CASES}
    return cases, params["step"]


def main():
    cases, step = measure(Path(os.environ["SIGNOFF_DIR"]))
    for case, figures in cases.items():
        print(f"{case}_settle_ns = {figures.settle_ns:.2f}")
        print(f"{case}_overshoot_pct = {figures.overshoot_pct:.3f}")
        print(f"{case}_step_v = {figures.step_v:.5f}")
    step_v = least_step(figures.step_v for figures in cases.values())
    print(f"settle_ns = {worst(figures.settle_ns for figures in cases.values()):.2f}")
    print(f"overshoot_pct = {worst(figures.overshoot_pct for figures in cases.values()):.3f}")
    print(f"step_v = {step_v:.5f}")
    if step_v < step:
        raise MeasurementError(f"output step {step_v:.5f} V is short of the {step:g} V asked")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        sys.exit(1)
