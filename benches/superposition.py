# ------------------------------------------------------------------------------
# superposition.py    trim weights against a sweep of all 64 codes
# ------------------------------------------------------------------------------
"""Check that the trim codes follow from the weights of the legs.

Under signoff (one corner, nominal seed) one trim run measures the weight
points and then every code, and prints the worst difference between the
model and the measured code in output LSB. Run by hand, it calls signoff
for each corner and records the figures in runs/superposition.csv, failures
too.

Usage: python3 -m benches.superposition [--config FILE] [CORNER ...]
"""

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys

import numpy as np

from benches.offset_parts import WEIGHT_PLAN, model_from_record, trim_run
from circtrimfilter.measure import MeasurementError
from circtrimfilter.model import CODES
from circtrimfilter.spice import ROOT, SimulationError, corner_from_environment

CONFIG = "signoff/circtrimfilter.toml"
OUTPUT = ROOT / "runs" / "superposition.csv"
CORNERS = ("typ", "slow", "slow_cold", "fast")
LIMIT_LSB = 0.25          # the model's agreement that the bracket margin needs
RESULT = re.compile(r"^superposition (\S+?)(?: [^:]*)?: (.*)$")


# low and high codes in turn, so that vout swings about vref
SWEEP = [(code, 0) for pair in zip(range(CODES // 2), range(CODES - 1, CODES // 2 - 1, -1))
         for code in pair]


def differences(model, points, offsets):
    """Model minus measured INT2 offset at each point, in output LSB."""
    gain = model.caps.c4 / model.caps.c6
    lsb = model.step_per_code()
    return np.array([(model.int2_offset(code, half) - offset) * gain / lsb
                     for (code, half), offset in zip(points, offsets)])


def worst_difference(values, points):
    """Largest difference by magnitude, with its sign and point."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.size != len(points) or not np.all(np.isfinite(values)):
        raise MeasurementError("no differences to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), points[index]


def one_corner():
    try:
        corner = corner_from_environment()
        trim = trim_run(corner, WEIGHT_PLAN + SWEEP, name="superposition")
        model, residual = model_from_record(trim, len(WEIGHT_PLAN))
        count = len(WEIGHT_PLAN)
        values = differences(model, trim.points[count:], trim.offsets[count:])
        worst, (code, _) = worst_difference(values, trim.points[count:])
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"superposition: {error}", file=sys.stderr)
        return 1
    print(f"worst_difference_lsb = {worst:.4f}")
    print(f"worst_code = {code}")
    print(f"rms_difference_lsb = {float(np.sqrt(np.mean(values ** 2))):.4f}")
    print(f"fit_residual_lsb = {residual * model.caps.c4 / model.caps.c6 / model.step_per_code():.4f}")
    print(f"lsb_mv = {model.step_per_code() * 1e3:.4f}")
    print(f"vout_excursion_mv = {trim.vout_excursion * 1e3:.2f}")
    return 0


def run_corner(config, corner):
    out = ROOT / "build" / "superposition" / corner
    done = subprocess.run(["signoff", "sim", config, "superposition", "--corner", corner,
                           "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        match = RESULT.match(line)
        if match:
            for item in match.group(2).split(", "):
                name, _, value = item.partition("=")
                figures[name] = value
    if done.returncode != 0:
        status = f"exit {done.returncode}"
    elif "worst_difference_lsb" not in figures:
        status = "no figures"
    elif abs(float(figures["worst_difference_lsb"])) > LIMIT_LSB:
        status = f"over {LIMIT_LSB} LSB"
    else:
        status = "ok"
    return corner, status, figures


def main():
    if os.environ.get("SIGNOFF_DIR"):
        return one_corner()

    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    results = [run_corner(args.config, corner) for corner in args.corners]

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    names = ("worst_difference_lsb", "worst_code", "rms_difference_lsb", "fit_residual_lsb",
             "lsb_mv", "vout_excursion_mv")
    OUTPUT.parent.mkdir(exist_ok=True)
    with open(OUTPUT, "w", newline="") as handle:
        handle.write(f"# written by benches/superposition.py on {stamp}, one signoff sim "
                     f"per corner at the nominal seed; limit {LIMIT_LSB} LSB\n")
        writer = csv.writer(handle)
        writer.writerow(("corner", "status") + names)
        for corner, status, figures in results:
            writer.writerow((corner, status) + tuple(figures.get(name, "") for name in names))

    failed = [f"{corner}: {status}" for corner, status, _ in results if status != "ok"]
    print(f"{len(results) - len(failed)} corners within {LIMIT_LSB} LSB, {len(failed)} not")
    for line in failed:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
