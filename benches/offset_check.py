# ------------------------------------------------------------------------------
# offset_check.py    offset model from DC curve against the clocked one
# ------------------------------------------------------------------------------
"""Compare the offset model of the DC trim curve with that of the 39-clock
trim run, on the same seeds.

Under signoff (one corner and seed) both models are measured on the same
devices and the worst difference per code is printed in LSB of the clocked
model, with both best codes and both calibrations on the same comparator
offset. Run by hand, it runs signoff sim at the four corners and records
every seed in runs/offset_check.csv, failures too, with the verdict.

With --reference it instead runs the new model's two decks at seed 1 at
typ, slow_cold and fast, at the project's setting and at a converged one,
and prints the differences in output LSB.

Usage: python3 -m benches.offset_check [--samples 5] [--jobs 3] [--corners ...]
       python3 -m benches.offset_check --reference [--jobs 3]
"""

import argparse
import csv
import datetime
import json
import os
import re
import resource
import shlex
import subprocess
import sys

import numpy as np

from benches.calibration import decision_table, logic_timing, run_logic
from benches.offset_parts import (SHIFT_CODES, SHIFT_PLAN, SHIFT_SCHEDULE, WEIGHT_PLAN, Schedule,
                                  check_same_draw, clocked_run, comparator_offset, dc_run,
                                  measure_model, model_from_record, shifted_model)
from circtrimfilter.measure import MeasurementError
from circtrimfilter.model import CODES
from circtrimfilter.spice import ROOT, SimulationError, corner_from_environment

CONFIG = "signoff/circtrimfilter.toml"
CELLS = ["bias", "clkgen", "tgate", "opamp", "opamp_trim", "preamp", "strongarm", "dbuf"]
WORK = ROOT / "build" / "offset" / "check"
OUTPUT = ROOT / "runs" / "offset_check.csv"
CORNERS = ("typ", "slow", "slow_cold", "fast")
SAMPLES = 5
JOBS = 3
MINUTES = 90

LIMIT_LSB = 0.1           # worst difference per code that lets the DC model replace the other

# The 39-clock run reads each code in the clock right after its load. A run of
# the same points that reads only the clocks after the trim has settled gives
# a third view of the same devices, against which both models are printed.
SETTLED_SCHEDULE = Schedule(clocks=3, skip=1)

# converged setting that the project's setting is judged against
REFERENCE_OPTIONS = ".options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13 chgtol=1e-16 trtol=1"
REFERENCE_TMAX = 1e-9
REFERENCE_CORNERS = ("typ", "slow_cold", "fast")
REFERENCE_SEED = "1"
REFERENCE_LIMIT_LSB = 0.05
REFERENCE_MINUTES = 600
REFERENCE_FIGURES = ("offset_code0_lsb", "offset_code63_lsb", "offset_code32_lsb",
                     "int1_settled_lsb", "output_step_lsb", "dc_worst_lsb", "model_worst_lsb",
                     "lsb_mv", "cpu_project_s", "cpu_reference_s")
REFERENCE_COMPARED = REFERENCE_FIGURES[:7]

FIGURES = ("worst_difference_lsb", "worst_code", "worst_half", "best_code_clocked",
           "best_code_dc", "final_code_clocked", "final_code_dc", "lsb_clocked_mv",
           "lsb_dc_mv", "shift_scale", "shift_offset_mv", "shift_bend_lsb", "comparator_offset_mv",
           "settled_worst_clocked_lsb", "settled_worst_dc_lsb", "cpu_clocked_trim_s",
           "cpu_settled_trim_s", "cpu_model_s", "cpu_comparator_s")


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


# ------------------------------------------------------------------------------
# Comparison of two models
# ------------------------------------------------------------------------------

def worst_difference(reference, candidate):
    """Largest difference of the candidate's output from the reference's over every
    code with the half cell off and on, in LSB of the reference, with its code
    and half."""
    lsb = reference.step_per_code()
    if not np.isfinite(lsb) or lsb == 0:
        raise MeasurementError(f"reference step per code {lsb!r} V")
    rows = [(float((candidate.output(code, half) - reference.output(code, half)) / lsb),
             code, half) for half in (0, 1) for code in range(CODES)]
    values = np.array([row[0] for row in rows])
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinite model output")
    return rows[int(np.argmax(np.abs(values)))]


def worst_against_points(model, trim):
    """Largest difference of a model's INT2 offset from a trim run's settled
    offsets, at the run's points, in output LSB of the model."""
    gain = model.caps.c4 / model.caps.c6
    lsb = model.step_per_code()
    values = [(model.int2_offset(*point) - offset) * gain / lsb
              for point, offset in trim.point_offsets().items()]
    if not values or not np.all(np.isfinite(values)):
        raise MeasurementError("no settled offsets to compare")
    return float(max(values, key=abs))


# ------------------------------------------------------------------------------
# One corner and seed, inside signoff
# ------------------------------------------------------------------------------

def one_seed():
    corner = corner_from_environment()
    timing = logic_timing(corner.folder)

    start = cpu_seconds()
    runs = measure_model(corner)
    new_cpu = cpu_seconds() - start
    comparator, _ = comparator_offset(corner, timing, runs.model, runs.draw, runs.dc.int1)
    comparator_cpu = cpu_seconds() - start - new_cpu

    trim, draw = clocked_run(corner, WEIGHT_PLAN, "trim_run")
    check_same_draw(runs.draw, draw, ("the DC deck", "the 39-clock trim run"))
    clocked, _ = model_from_record(trim)
    clocked_cpu = cpu_seconds() - start - new_cpu - comparator_cpu

    settled, draw = clocked_run(corner, WEIGHT_PLAN, "settled_run", SETTLED_SCHEDULE)
    check_same_draw(runs.draw, draw, ("the DC deck", "the settled trim run"))
    settled_cpu = cpu_seconds() - start - new_cpu - comparator_cpu - clocked_cpu

    worst, code, half = worst_difference(clocked, runs.model)
    finals = [run_logic(corner.folder, decision_table(model, comparator.offset)).final_code
              for model in (clocked, runs.model)]

    print(f"worst_difference_lsb = {worst:.4f}")
    print(f"worst_code = {code}")
    print(f"worst_half = {half}")
    print(f"best_code_clocked = {clocked.best_code()}")
    print(f"best_code_dc = {runs.model.best_code()}")
    print(f"final_code_clocked = {finals[0]}")
    print(f"final_code_dc = {finals[1]}")
    print(f"lsb_clocked_mv = {clocked.step_per_code() * 1e3:.4f}")
    print(f"lsb_dc_mv = {runs.model.step_per_code() * 1e3:.4f}")
    print(f"shift_scale = {runs.shift.scale:.5f}")
    print(f"shift_offset_mv = {runs.shift.offset * 1e3:.4f}")
    gain = runs.model.caps.c4 / runs.model.caps.c6
    print(f"shift_bend_lsb = {runs.shift.bend * gain / runs.model.step_per_code():.4f}")
    print(f"comparator_offset_mv = {comparator.offset * 1e3:.4f}")
    for name, model in (("clocked", clocked), ("dc", runs.model)):
        print(f"settled_worst_{name}_lsb = {worst_against_points(model, settled):.4f}")
    print(f"cpu_clocked_trim_s = {clocked_cpu:.1f}")
    print(f"cpu_settled_trim_s = {settled_cpu:.1f}")
    print(f"cpu_model_s = {new_cpu:.1f}")
    print(f"cpu_comparator_s = {comparator_cpu:.1f}")
    return 0


# ------------------------------------------------------------------------------
# The new decks against a converged setting, inside signoff
# ------------------------------------------------------------------------------

def one_reference():
    corner = corner_from_environment()
    if corner.seed != REFERENCE_SEED:
        print("reference_seed = 0")
        return 0
    start = cpu_seconds()
    project = measure_model(corner)
    project_cpu = cpu_seconds() - start
    dc, _ = dc_run(corner, WEIGHT_PLAN, "dc_trim_reference", REFERENCE_OPTIONS, REFERENCE_TMAX)
    trim, _ = clocked_run(corner, SHIFT_PLAN, "shift_run_reference", SHIFT_SCHEDULE,
                          REFERENCE_OPTIONS, REFERENCE_TMAX)
    reference, _, _ = shifted_model(dc, trim)
    reference_cpu = cpu_seconds() - start - project_cpu

    model = project.model
    lsb = model.step_per_code()
    gain = model.caps.c4 / model.caps.c6
    ours, theirs = project.trim.point_offsets(), trim.point_offsets()
    scale = project.shift.scale
    figures = {f"offset_code{code}_lsb": (ours[(code, half)] - theirs[(code, half)]) * gain / lsb
               for code, half in SHIFT_CODES}
    figures.update({
        "int1_settled_lsb": (project.trim.int1_settled - trim.int1_settled) * gain / lsb,
        "output_step_lsb": (project.trim.output_step - trim.output_step) / lsb,
        "dc_worst_lsb": max((a - b for a, b in zip(project.dc.offsets, dc.offsets)),
                            key=abs) * scale * gain / lsb,
        "model_worst_lsb": worst_difference(reference, model)[0],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"cpu_project_s = {project_cpu:.1f}")
    print(f"cpu_reference_s = {reference_cpu:.1f}")
    return 0


# ------------------------------------------------------------------------------
# Every corner through signoff, and the record
# ------------------------------------------------------------------------------

def seed_figures(folder):
    """Figures that one seed's command printed, by name, and its error line."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = {}
    for line in log.read_text().splitlines():
        match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
        elif line.startswith("offset_check: "):
            found["error"] = line[len("offset_check: "):].replace(str(ROOT) + "/", "")
    return found


def run_all(corners, samples, jobs, bench="offset_check", flag=None, minutes=MINUTES,
            needed="worst_difference_lsb"):
    work = WORK / bench
    work.mkdir(parents=True, exist_ok=True)
    config = work / f"{bench}.toml"
    command = shlex.join(["python3", "-m", "benches.offset_check"] + ([flag] if flag else []))
    config.write_text(
        "# written by benches/offset_check.py\n"
        f'include = "{CONFIG}"\n\n'
        "[[bench]]\n"
        f'name    = "{bench}"\n'
        f"command = {json.dumps(command)}\n"
        f"minutes = {minutes}\n"
        f"cell    = {json.dumps(CELLS)}\n")
    out = work / "run"
    done = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), bench,
         "--corner", ",".join(corners), "--samples", str(samples), "-j", str(jobs),
         "--out", str(out.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True)
    (work / "signoff.log").write_text(done.stdout + done.stderr)

    rows = []
    for corner in corners:
        for seed in range(1, samples + 1):
            folder = out / "spec" / bench / f"{corner}_sample_{seed}"
            figures = seed_figures(folder)
            if figures is None:
                status = "no run"
                figures = {}
            elif figures.get("reference_seed") == "0":
                continue
            elif needed not in figures:
                status = "failed"
            else:
                status = "ok"
            rows.append((corner, seed, status, figures))
    return done.returncode, rows


def tree_state():
    tree = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"tree {tree}{' with uncommitted changes' if dirty else ''}"


def reference_main(jobs):
    code, rows = run_all(REFERENCE_CORNERS, 2, jobs, bench="offset_reference",
                         flag="--reference-seed", minutes=REFERENCE_MINUTES,
                         needed="model_worst_lsb")
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    record = WORK / "offset_reference.csv"
    with open(record, "w", newline="") as handle:
        handle.write(f"# written by benches/offset_check.py --reference on {stamp}, "
                     f"{tree_state()}; signoff sim exit {code}; reference {REFERENCE_OPTIONS[9:]} "
                     f"tmax {REFERENCE_TMAX:g}; differences in output LSB, project minus "
                     f"reference\n")
        writer = csv.writer(handle)
        writer.writerow(("corner", "seed", "status") + REFERENCE_FIGURES)
        for corner, seed, status, figures in rows:
            writer.writerow((corner, seed, status) + tuple(figures.get(name, "")
                                                           for name in REFERENCE_FIGURES))
    worst = 0.0
    failed = [f"{corner}" for corner, _, status, _ in rows if status != "ok"]
    for corner, seed, status, figures in rows:
        if status != "ok":
            print(f"{corner:<10} seed {seed}  {status}")
            continue
        values = [float(figures[name]) for name in REFERENCE_COMPARED]
        worst = max([worst] + [abs(value) for value in values])
        print(f"{corner:<10} seed {seed}  " + "  ".join(
            f"{name[:-4]} {float(figures[name]):+.4f}" for name in REFERENCE_COMPARED))
    held = worst <= REFERENCE_LIMIT_LSB and not failed and rows
    print(f"worst {worst:.4f} LSB, {'within' if held else 'OUTSIDE'} {REFERENCE_LIMIT_LSB} LSB"
          + (f"; no result at {', '.join(failed)}" if failed else "") + f"; record {record}")
    return 0 if held else 1


def verdict(rows):
    """Whether the DC model may replace the clocked one, and why not."""
    reasons = []
    failed = [f"{corner} seed {seed}" for corner, seed, status, _ in rows if status != "ok"]
    if failed:
        reasons.append(f"no result at {', '.join(failed)}")
    worst = [abs(float(figures["worst_difference_lsb"])) for _, _, status, figures in rows
             if status == "ok"]
    if worst and max(worst) > LIMIT_LSB:
        reasons.append(f"worst difference {max(worst):.4f} LSB over {LIMIT_LSB} LSB")
    moved = [f"{corner} seed {seed}" for corner, seed, status, figures in rows
             if status == "ok" and figures["best_code_clocked"] != figures["best_code_dc"]]
    if moved:
        reasons.append(f"best code differs at {', '.join(moved)}")
    if not worst:
        reasons.append("no seed compared")
    return not reasons, reasons


def main():
    if os.environ.get("SIGNOFF_DIR"):
        try:
            return one_reference() if "--reference-seed" in sys.argv[1:] else one_seed()
        except (SimulationError, MeasurementError, ValueError) as error:
            print(f"offset_check: {error}", file=sys.stderr)
            return 1

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--reference", action="store_true",
                        help="the new decks against a converged setting instead")
    args = parser.parse_args()
    if args.jobs < 1 or args.jobs > JOBS:
        parser.error(f"--jobs from 1 to {JOBS}")
    if args.reference:
        return reference_main(args.jobs)
    if args.samples < 5:
        parser.error("the comparison needs 5 or more seeds at each corner")
    corners = args.corners.split(",")

    code, rows = run_all(corners, args.samples, args.jobs)
    passed, reasons = verdict(rows)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = ("DC model replaces the clocked one" if passed
            else "clocked model stays: " + "; ".join(reasons))
    OUTPUT.parent.mkdir(exist_ok=True)
    with open(OUTPUT, "w", newline="") as handle:
        handle.write(f"# written by benches/offset_check.py on {stamp}, {tree_state()}; "
                     f"signoff sim exit {code}\n")
        handle.write(f"# limit {LIMIT_LSB} LSB of the clocked model over every code, half "
                     f"cell off and on, and the same best code; {text}\n")
        writer = csv.writer(handle)
        writer.writerow(("corner", "seed", "status") + FIGURES + ("error",))
        for corner, seed, status, figures in rows:
            writer.writerow((corner, seed, status) + tuple(figures.get(name, "")
                                                           for name in FIGURES + ("error",)))

    for corner, seed, status, figures in rows:
        if status != "ok":
            print(f"{corner:<10} seed {seed:>2}  {status} {figures.get('error', '')}")
            continue
        print(f"{corner:<10} seed {seed:>2}  worst {float(figures['worst_difference_lsb']):+.4f} "
              f"LSB at code {figures['worst_code']} half {figures['worst_half']}  best code "
              f"{figures['best_code_clocked']} clocked, {figures['best_code_dc']} DC")
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
