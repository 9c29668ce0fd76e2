# ------------------------------------------------------------------------------
# reference.py    simulator settings against a converged reference
# ------------------------------------------------------------------------------
"""Error of each simulator setting of the whole circuit against a converged
reference, recorded in runs/reference.csv.

Usage: python3 -m benches.reference [--jobs 3] [--corners typ,slow_cold,fast]

Each run is the 40 us test-mode run of benches/speed.py, one signoff sim of
a private command bench at one corner. vout at the end of p1 of every clock
is compared with a run at gear and tight tolerances, which a second run at
trap must match. A setting holds the bar when, at every corner, it runs
once without a stop and each held vout is within 0.1 % of |vout - vref| or
0.05 output LSB, whichever is larger. The LSB is the offset model's mean
step per code at the corner and nominal seed.
"""

import argparse
import csv
import datetime
import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.speed import (CLOCKS, CONFIG, MINUTES, TMAX, bench_config, signoff_run,
                           signoff_sim)
from circtrimfilter.measure import MeasurementError
from circtrimfilter.spice import ROOT, SimulationError, corner_from_environment

WORK = ROOT / "build" / "reference"
OUTPUT = ROOT / "runs" / "reference.csv"
CORNERS = ("typ", "slow_cold", "fast")
MAX_JOBS = 3

RELATIVE_BAR = 1e-3       # of |vout - vref| at the held instant
LSB_BAR = 0.05            # of the corner's output LSB
AGREEMENT = 0.1           # the two references, as a share of the bar

TIGHT = "reltol=1e-5 vntol=1e-7 abstol=1e-13 chgtol=1e-16"
REFERENCE_TMAX = 1e-9
REFERENCE_MINUTES = 720

LSB_SOURCE = ("step_per_code() of benches.offset_parts.model_from_record(trim_run(corner, "
              "WEIGHT_PLAN)), the offset model's mean output step per code from the "
              "clocked trim run of the whole circuit (the run of make superposition), at "
              "the corner and nominal seed under the project's [spice] options")


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Setting:
    name: str
    options: str | None       # .options card after the header; None keeps the header's
    xtrtol: int | None = None
    tmax: float = TMAX
    minutes: int = MINUTES
    role: str = "candidate"   # reference, check, project or candidate


# Looser reltol is the one lever left that cuts points: device evaluation is
# most of the CPU, and trap at 1e-4 was well inside the bar at every corner
# when measured outside the project. KLU is not a candidate because it breaks
# the noise bench's .noise, and the [spice] options reach every bench.
SETTINGS = (
    Setting("gear_reference", f"method=gear {TIGHT}", tmax=REFERENCE_TMAX,
            minutes=REFERENCE_MINUTES, role="reference"),
    Setting("trap_reference", f"method=trap {TIGHT}", tmax=REFERENCE_TMAX,
            minutes=REFERENCE_MINUTES, role="check"),
    Setting("project", None, role="project"),
    Setting("gear_reltol_1e-4", "method=gear reltol=1e-4"),
    Setting("trap_reltol_1e-4", "method=trap reltol=1e-4"),
    Setting("trap_reltol_1e-4_xtrtol_3", "method=trap reltol=1e-4", xtrtol=3),
    Setting("trap_reltol_2e-4", "method=trap reltol=2e-4"),
)


def project_options(config=ROOT / CONFIG):
    """The [spice] options of the filter's configuration as they stand."""
    try:
        with open(config, "rb") as handle:
            options = tomllib.load(handle)["spice"]["options"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise MeasurementError(f"{config}: no [spice] options ({error})") from error
    if not isinstance(options, str) or not options.strip():
        raise MeasurementError(f"{config}: [spice] options is not a text")
    return options


# ------------------------------------------------------------------------------
# Error against the reference
# ------------------------------------------------------------------------------

HELD_KEYS = ("held_time", "held_vout", "held_vref")
COUNT_KEYS = ("accepted_points", "rejected_points", "iterations")


def check_result(result, source, clocks=CLOCKS):
    """One run's result, refused when a part is missing or not a number."""
    if not isinstance(result, dict):
        raise MeasurementError(f"{source}: not a run result")
    result = dict(result)
    for key in HELD_KEYS:
        try:
            values = np.asarray(result[key], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise MeasurementError(f"{source}: no {key} ({error})") from error
        if values.shape != (clocks,) or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{source}: {key} is not {clocks} finite values")
        result[key] = values
    if np.any(np.diff(result["held_time"]) <= 0):
        raise MeasurementError(f"{source}: held instants do not increase")

    for key in (*COUNT_KEYS, "cpu_s", "circuit_us_per_cpu_minute", "trtol", "reltol"):
        value = result.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value < 0:
            raise MeasurementError(f"{source}: {key} = {value!r}")
    if result["accepted_points"] == 0 or result["cpu_s"] == 0:
        raise MeasurementError(f"{source}: no points or no CPU time")
    if not isinstance(result.get("method"), str):
        raise MeasurementError(f"{source}: no integration method")
    return result


def load_result(path, clocks=CLOCKS):
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from error
    return check_result(result, path, clocks)


def vout_error(reference, run):
    """|vout - vout of the reference| at each held instant."""
    if not np.allclose(run["held_time"], reference["held_time"], rtol=0, atol=1e-12):
        raise MeasurementError("the runs hold vout at different instants")
    return np.abs(np.asarray(run["held_vout"]) - np.asarray(reference["held_vout"]))


def bar(reference, lsb):
    """Allowed error at each held instant: the larger of the two terms."""
    if not math.isfinite(lsb) or lsb <= 0:
        raise MeasurementError(f"output LSB {lsb!r} V is not a positive step")
    signal = np.abs(np.asarray(reference["held_vout"]) - np.asarray(reference["held_vref"]))
    return np.maximum(RELATIVE_BAR * signal, LSB_BAR * lsb)


def worst(values):
    """Index and value of the largest entry."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to take the worst of")
    index = int(np.argmax(values))
    return index, float(values[index])


@dataclass
class Judgement:
    worst_error: float        # V
    worst_error_clock: int
    bar_at_worst: float       # V
    worst_ratio: float        # error over bar
    worst_ratio_clock: int

    @property
    def holds(self):
        return self.worst_ratio <= 1


def judge(reference, run, lsb):
    """Worst error and worst error over bar of a run; clocks count from 0."""
    error = vout_error(reference, run)
    allowed = bar(reference, lsb)
    clock, value = worst(error)
    ratio_clock, ratio = worst(error / allowed)
    return Judgement(worst_error=value, worst_error_clock=clock,
                     bar_at_worst=float(allowed[clock]), worst_ratio=ratio,
                     worst_ratio_clock=ratio_clock)


CHECKED = ("reltol", "vntol", "abstol", "chgtol")


def asked(options):
    """Method and tolerances of an options text, as ngspice names them."""
    wanted = {}
    for item in options.split():
        key, equals, value = item.partition("=")
        key = key.lower()
        if not equals or not value:
            raise MeasurementError(f"option '{item}' is not key=value")
        if key == "method":
            wanted[key] = value.lower()
        elif key in CHECKED:
            try:
                wanted[key] = float(value)
            except ValueError as error:
                raise MeasurementError(f"option '{item}' is not a number") from error
    return wanted


def check_settings(run, options, xtrtol=None):
    """The method, tolerances and trtol that ngspice reported against those asked for.

    With the logic's XSPICE devices in the deck, ngspice runs at trtol 1
    unless xtrtol is set.
    """
    wanted = asked(options)
    method = wanted.pop("method", None)
    if method and not str(run.get("method", "")).startswith(method[:4]):
        raise MeasurementError(f"method ran as {run.get('method')!r}, not {method}")
    for key, value in wanted.items():
        if not isinstance(run.get(key), (int, float)) \
                or not math.isclose(run[key], value, rel_tol=1e-6):
            raise MeasurementError(f"{key} ran at {run.get(key)!r}, not {value:g}")
    trtol = float(xtrtol or 1)
    if run.get("trtol") != trtol:
        raise MeasurementError(f"trtol ran at {run.get('trtol')!r}, not {trtol:g}")


# ------------------------------------------------------------------------------
# Output LSB, inside signoff
# ------------------------------------------------------------------------------

def measure_lsb(result):
    corner = corner_from_environment()
    if corner.seed:
        raise SimulationError(f"seed {corner.seed}: the LSB is taken at the nominal seed")
    # The clocked trim run, which make superposition keeps, rather than
    # offset_model(), whose decks follow the offset bench. The two gave the same
    # step within 0.1 % at typ and fast (python3 -m benches.reference on
    # 2026-12-27, tree efda39c with uncommitted changes).
    from benches.offset_parts import WEIGHT_PLAN, model_from_record, trim_run
    model = file_state("benches/offset_parts.py")
    lsb = float(model_from_record(trim_run(corner, WEIGHT_PLAN))[0].step_per_code())
    if not math.isfinite(lsb) or lsb <= 0:
        raise MeasurementError(f"output step per code {lsb!r} V")
    Path(result).write_text(json.dumps({"corner": corner.name, "seed": corner.seed,
                                        "lsb": lsb, "model": model}))
    print(f"lsb_mv = {lsb * 1e3:.4f}")


def lsb_run(corner):
    folder = WORK / "lsb"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{corner}.json"
    result.unlink(missing_ok=True)
    config = folder / f"lsb_{corner}.toml"
    command = ["python3", "-m", "benches.reference", "--lsb", "--result", str(result)]
    config.write_text(bench_config(command, MINUTES, name="lsb"))
    code, output = signoff_sim(config, "lsb", corner, folder / corner)
    (folder / f"{corner}.log").write_text(output)
    if code != 0 or not result.is_file():
        raise SimulationError(f"LSB run at {corner}: signoff sim exit {code}, "
                              f"see {folder / corner}")
    return check_lsb(json.loads(result.read_text()), f"LSB run at {corner}")


def check_lsb(measured, source):
    """An LSB run's step and the state of the model's source."""
    lsb = measured.get("lsb") if isinstance(measured, dict) else None
    if isinstance(lsb, bool) or not isinstance(lsb, float) or not math.isfinite(lsb) \
            or lsb <= 0:
        raise MeasurementError(f"{source}: step {lsb!r}")
    if not isinstance(measured.get("model"), str):
        raise MeasurementError(f"{source}: no state of the model's source")
    return measured


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def setting_run(setting, corner):
    run = signoff_run(corner, setting.options, setting.xtrtol, setting.tmax, work=WORK,
                      minutes=setting.minutes)
    return check_result(run, f"{setting.name} at {corner}")


def attempt(task, *args):
    """A run's result, or the reason it gave none."""
    try:
        return task(*args), None
    except (SimulationError, MeasurementError, OSError) as error:
        return None, str(error)


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"git {' '.join(args)}: {done.stderr.strip()}")
    return done.stdout


def changed_files(status):
    """Paths of `git status --porcelain` lines; a rename gives its new path."""
    paths = []
    for line in status.splitlines():
        if len(line) < 4 or line[2] != " ":
            raise MeasurementError(f"git status line '{line}' is not 'XY path'")
        paths.append(line[3:].split(" -> ")[-1])
    return sorted(paths)


def tree_state():
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = changed_files(git("status", "--porcelain", "--untracked-files=no"))
    if not changed:
        return commit
    return f"{commit} with uncommitted changes ({' '.join(changed)})"


def file_state(relative):
    """A file's blob as run, and whether it is the committed one."""
    blob = git("hash-object", relative).strip()
    committed = subprocess.run(["git", "rev-parse", f"HEAD:{relative}"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
    return f"{relative} blob {blob[:10]}, " + ("as committed" if blob == committed
                                              else "not the committed one")


def simulations():
    """ngspice processes running on the machine."""
    done = subprocess.run(["ps", "-e", "-o", "comm="], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"ps: exit {done.returncode}")
    return sum(1 for name in done.stdout.split() if name == "ngspice")


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

COLUMNS = ("setting", "options", "xtrtol", "tmax_ns", "corner", "status", "method", "reltol",
           "trtol", "lsb_mv", "worst_error_uv", "worst_error_clock", "bar_at_worst_uv",
           "worst_ratio", "worst_ratio_clock", "holds", "accepted_per_clock",
           "rejected_per_clock", "iterations_per_clock", "cpu_s", "circuit_us_per_cpu_minute")


def row_of(setting, options, corner, run, reason, judgement, lsb):
    row = {"setting": setting.name, "options": options, "xtrtol": setting.xtrtol or "",
           "tmax_ns": f"{setting.tmax * 1e9:g}", "corner": corner,
           "lsb_mv": f"{lsb * 1e3:.4f}" if lsb else ""}
    if run is None:
        row.update(status=f"failed: {reason}", holds="no")
        return row
    row.update(status=reason or "ok", method=run["method"], reltol=f"{run['reltol']:g}",
               trtol=f"{run['trtol']:g}",
               accepted_per_clock=f"{run['accepted_points'] / CLOCKS:.1f}",
               rejected_per_clock=f"{run['rejected_points'] / CLOCKS:.1f}",
               iterations_per_clock=f"{run['iterations'] / CLOCKS:.1f}",
               cpu_s=f"{run['cpu_s']:.1f}",
               circuit_us_per_cpu_minute=f"{run['circuit_us_per_cpu_minute']:.2f}")
    if judgement is None:
        row["holds"] = "" if setting.role == "reference" else "no"
        return row
    row.update(worst_error_uv=f"{judgement.worst_error * 1e6:.2f}",
               worst_error_clock=judgement.worst_error_clock,
               bar_at_worst_uv=f"{judgement.bar_at_worst * 1e6:.2f}",
               worst_ratio=f"{judgement.worst_ratio:.3f}",
               worst_ratio_clock=judgement.worst_ratio_clock,
               holds="yes" if judgement.holds else "no")
    return row


def choose(rows, settings):
    """Settings that hold the bar at every corner, fewest Newton iterations first.

    Iterations rather than CPU seconds: two runs of one setting in one record
    differed by 38 % in CPU time with other simulations on the machine, and by
    nothing in iterations (python3 -m benches.reference, 2026-12-27, typ).
    """
    held = []
    for setting in settings:
        if setting.role != "candidate":
            continue
        own = [row for row in rows if row["setting"] == setting.name]
        if own and all(row["holds"] == "yes" for row in own):
            held.append((sum(float(row["iterations_per_clock"]) for row in own), setting.name))
    return [name for _, name in sorted(held)]


def write_record(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: row.get(key, "") for key in COLUMNS})


# ------------------------------------------------------------------------------
# Whole measurement
# ------------------------------------------------------------------------------

def run_all(corners, jobs):
    """Every run of every setting and the LSB at each corner, as (result, reason)."""
    # the LSB first, then the longest runs, so that the short ones fill in beside them
    first = [(setting, corner) for setting in SETTINGS if setting.role in ("reference", "check")
             for corner in corners]
    later = [(setting, corner) for setting in SETTINGS
             if setting.role not in ("reference", "check") for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {("lsb", corner): pool.submit(attempt, lsb_run, corner) for corner in corners}
        futures.update({(setting.name, corner): pool.submit(attempt, setting_run, setting,
                                                            corner)
                        for setting, corner in first + later})
    return {key: future.result() for key, future in futures.items()}


@dataclass
class Evaluation:
    rows: list
    failures: list            # what leaves the record incomplete
    agreement: dict           # corner: Judgement of the trap reference
    lsbs: dict                # corner: V or None
    models: list              # state of the offset model's source in the LSB runs
    chosen: list              # candidates that hold the bar, fewest iterations first


def evaluate(outcome, corners, options, settings=SETTINGS):
    """Rows of the record from the runs' outcomes; runs that failed become rows too."""
    rows, failures, agreement = [], [], {}
    lsbs = {corner: outcome["lsb", corner][0]["lsb"] if outcome["lsb", corner][0] else None
            for corner in corners}
    models = sorted({outcome["lsb", corner][0]["model"] for corner in corners
                     if outcome["lsb", corner][0]})
    for corner in corners:
        reference, reference_reason = outcome["gear_reference", corner]
        lsb = lsbs[corner]
        if lsb is None:
            failures.append(f"no LSB at {corner}: {outcome['lsb', corner][1]}")
        if reference is None:
            failures.append(f"no gear reference at {corner}: {reference_reason}")
        for setting in settings:
            run, reason = outcome[setting.name, corner]
            judgement = None
            effective = options if setting.options is None else f"{options} {setting.options}"
            if run is not None:
                try:
                    check_settings(run, effective, setting.xtrtol)
                except MeasurementError as error:
                    reason = f"settings: {error}"
                    if setting.role in ("reference", "check"):
                        failures.append(f"{setting.name} at {corner}: {error}")
            if run is not None and setting.role != "reference" and reason is None:
                if reference is None or lsb is None:
                    reason = "not judged: no reference or no LSB at this corner"
                else:
                    try:
                        judgement = judge(reference, run, lsb)
                    except MeasurementError as error:
                        reason = f"not judged: {error}"
            text = options if setting.options is None else setting.options
            if setting.xtrtol:
                text += f"; xtrtol={setting.xtrtol}"
            rows.append(row_of(setting, text, corner, run, reason, judgement, lsb))
            if setting.role == "check":
                if judgement is None:
                    failures.append(f"no trap reference to check against at {corner}")
                else:
                    agreement[corner] = judgement
                    if judgement.worst_ratio > AGREEMENT:
                        failures.append(
                            f"references differ by {judgement.worst_error * 1e6:.2f} uV at "
                            f"{corner}, over {AGREEMENT:g} of the bar")
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        failures.append(f"not run at {', '.join(missing)}")
    chosen = [] if failures else choose(rows, settings)
    return Evaluation(rows=rows, failures=failures, agreement=agreement, lsbs=lsbs,
                      models=models, chosen=chosen)


def record_header(evaluation, corners, options, trees, times, jobs, others=("?", "?"),
                  settings=SETTINGS):
    lsbs = evaluation.lsbs
    header = [
        "written by python3 -m benches.reference (make reference), "
        f"{len(evaluation.rows)} rows, one per setting and corner",
        f"tree at start: {trees[0]}",
        f"tree at end: {trees[1]}",
        f"started {times[0]}, ended {times[1]}; at most {jobs} ngspice runs at once; "
        f"other simulations on the machine: {others[0]} at start, {others[1]} at end",
        f"project [spice] options at run time: {options}",
        f"reference: {settings[0].options}, tran tmax {REFERENCE_TMAX * 1e9:g} ns, trtol 1 "
        "(ngspice's with the logic's XSPICE devices); check: the same at method=trap",
        f"bar: |vout error| at the end of p1 of each clock within {RELATIVE_BAR * 100:g} % of "
        f"|vout - vref| or {LSB_BAR:g} LSB, whichever is larger, at every corner, one run "
        "with no stop",
        f"LSB source: {LSB_SOURCE}: " + ", ".join(
            f"{corner} {lsbs[corner] * 1e3:.4f} mV" if lsbs[corner] else f"{corner} none"
            for corner in corners) + f" ({'; '.join(evaluation.models) or 'no model ran'})",
        "references differ by at most: " + (", ".join(
            f"{corner} {value.worst_error * 1e6:.3f} uV (clock {value.worst_error_clock})"
            for corner, value in evaluation.agreement.items()) or "not measured"),
        "clocks count from 0 at the start of the run; the logic leaves reset in clock 2",
        "the [spice] options reach every bench, so a setting at other tolerances than the "
        "project's needs the other benches' own reference checks again",
    ]
    header += summary(evaluation.rows, settings)
    header += [f"failure: {line}" for line in evaluation.failures]
    if evaluation.chosen:
        best = {setting.name: setting for setting in settings}[evaluation.chosen[0]]
        header.append(f"holds the bar at every corner: {', '.join(evaluation.chosen)}")
        header.append(f"setting to adopt (fewest Newton iterations of those): {best.name}, "
                      f"options \"{best.options}\""
                      + (f", xtrtol {best.xtrtol}" if best.xtrtol else ""))
    else:
        header.append("setting to adopt: none, " + ("the record is incomplete"
                                                     if evaluation.failures
                                                     else "no candidate holds the bar"))
    return header


def summary(rows, settings, base="gear_reltol_1e-4"):
    """One line per setting: worst error over bar, then its cost against the old setting."""
    def total(name, key):
        own = [row for row in rows if row["setting"] == name]
        if not own or any(row.get(key, "") == "" for row in own):
            return None
        return sum(float(row[key]) for row in own)

    lines = []
    for setting in settings:
        if setting.role == "reference":
            continue
        own = [row for row in rows if row["setting"] == setting.name]
        judged = [row for row in own if row.get("worst_ratio", "") != ""]
        text = f"summary of {setting.name}: "
        if judged:
            top = max(judged, key=lambda row: float(row["worst_ratio"]))
            text += (f"worst error/bar {top['worst_ratio']} at {top['corner']} clock "
                     f"{top['worst_ratio_clock']}")
        else:
            text += "not judged"
        failed = [row["corner"] for row in own if row["status"] != "ok"]
        if failed:
            text += f", no result at {', '.join(failed)}"
        for key, unit in (("iterations_per_clock", "iterations per clock"),
                          ("cpu_s", "CPU s")):
            own, old = total(setting.name, key), total(base, key)
            if own is None:
                continue
            text += f", {own:.1f} {unit} summed over the corners"
            if old and setting.name != base:
                text += f" ({old / own:.2f} times fewer than {base})"
        lines.append(text)
    return lines


def show_row(row):
    def field(key):
        value = row.get(key, "")
        return "-" if value == "" else value
    print(f"{row['setting']:<26} {row['corner']:<10} "
          f"error {field('worst_error_uv'):>7} uV (clock {field('worst_error_clock')}), "
          f"bar {field('bar_at_worst_uv'):>7} uV, "
          f"error/bar {field('worst_ratio'):>6} (clock {field('worst_ratio_clock')}), "
          f"per clock {field('accepted_per_clock'):>6} accepted "
          f"{field('rejected_per_clock'):>6} rejected "
          f"{field('iterations_per_clock'):>7} iterations, "
          f"{field('cpu_s'):>7} CPU s, holds {field('holds')}, {row['status']}")


def record_all(corners, jobs, output):
    started, tree, others = now(), tree_state(), simulations()
    options = project_options()
    print(f"project [spice] options: {options}")
    outcome = run_all(corners, jobs)
    evaluation = evaluate(outcome, corners, options)
    header = record_header(evaluation, corners, options, (tree, tree_state()),
                           (started, now()), jobs, (others, simulations()))
    write_record(output, header, evaluation.rows)
    for row in evaluation.rows:
        show_row(row)
    for line in header:
        print(line)
    return 0 if evaluation.chosen else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--lsb", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--result", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")

    if args.lsb:
        if not os.environ.get("SIGNOFF_DIR") or not args.result:
            parser.error("--lsb runs inside signoff with --result")
        measure_lsb(args.result)
        return 0
    return record_all(args.corners.split(","), args.jobs, Path(args.output))


if __name__ == "__main__":
    sys.exit(main())
