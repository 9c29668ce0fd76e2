# ------------------------------------------------------------------------------
# speed.py    whole-circuit simulation speed at one setting
# ------------------------------------------------------------------------------
"""Circuit time per CPU minute of a 40 us test-mode run of the whole circuit
with a 0.2 Vpp 10 kHz tone at its input.

Usage:
    python3 -m benches.speed [--corner typ] [--options TEXT] [--xtrtol N]

Each run is one `signoff sim` of a private command bench, so the models and
the [spice] options are those of signoff/circtrimfilter.toml. --options is
added to the deck as a later .options card, which overrides the header's.
How far a setting is from a converged reference is judged by
benches/reference.py.
"""

import argparse
import json
import math
import re
import resource
import shlex
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.whole import PERIOD, held
from circtrimfilter.measure import MeasurementError, read_wrdata
from circtrimfilter.spice import (FAILURE, ROOT, SimulationError,
                                  corner_from_environment, write_deck)

CONFIG = "signoff/circtrimfilter.toml"
CELLS = ["bias", "clkgen", "tgate", "opamp", "opamp_trim", "preamp", "strongarm", "dbuf"]
WORK = ROOT / "build" / "speed"

CLOCKS = 40
CODE = 32
AMPLITUDE = 0.1           # the gain bench's tone, so that vout moves every clock
EDGE_WINDOW = 40e-9       # a burst after a clock edge
TMAX = 20e-9              # largest time step of the tran line
MINUTES = 60              # signoff's time-out of one run


# ------------------------------------------------------------------------------
# Log and CPU time
# ------------------------------------------------------------------------------

RUSAGE_LINES = {
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
}


def parse_rusage(text):
    """Accepted and rejected timepoints and transient iterations from a log."""
    counts = {}
    for key, label in RUSAGE_LINES.items():
        pattern = re.compile(rf"^\s*{label}\s*=\s*(\S+)\s*$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise MeasurementError(f"'{label}' appears {len(found)} times in the log, not once")
        try:
            value = int(found[0])
        except ValueError as error:
            raise MeasurementError(f"'{label} = {found[0]}' is not a count") from error
        if value < 0:
            raise MeasurementError(f"'{label} = {value}' is negative")
        counts[key] = value
    if counts["accepted"] == 0:
        raise MeasurementError("no accepted timepoints")
    return counts


def parse_settings(text):
    """Integration method and trtol that ngspice reports with `option`."""
    method = re.findall(r"^\s*Integration Method\s*=\s*(\w+)\s*$", text, re.MULTILINE)
    trtol = re.findall(r"^\s*trtol\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(method) != 1 or len(trtol) != 1:
        raise MeasurementError("log does not report the integration method and trtol once")
    try:
        value = float(trtol[0])
    except ValueError as error:
        raise MeasurementError(f"trtol '{trtol[0]}' is not a number") from error
    return method[0].lower(), value


TOLERANCE_LINES = {
    "abstol": r"abstol\s+\(current\)",
    "chgtol": r"chgtol\s+\(charge\)",
    "vntol": r"vntol\s+\(voltage\)",
    "reltol": r"reltol\s+\(current\)",
}


def parse_tolerances(text):
    """abstol, chgtol, vntol and reltol that ngspice reports with `option`."""
    values = {}
    for key, label in TOLERANCE_LINES.items():
        found = re.findall(rf"^\s*{label}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"log reports {key} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{key} '{found[0]}' is not a number") from error
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{key} = {value!r} is not a positive tolerance")
        values[key] = value
    return values


def child_cpu_seconds(before, after):
    """User plus system time of the children that ended between two getrusage reads."""
    try:
        spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    except AttributeError as error:
        raise MeasurementError(f"not a resource usage record ({error})") from error
    if not math.isfinite(spent) or spent <= 0:
        raise MeasurementError(f"child CPU time {spent!r} s is not positive")
    return spent


def edge_share(time, period=PERIOD, window=EDGE_WINDOW):
    """Fraction of the timepoints that fall within window after a clock edge."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasurementError("no time vector")
    phase = np.mod(time, period / 2)
    return float(np.mean(phase < window))


# ------------------------------------------------------------------------------
# One run, inside signoff
# ------------------------------------------------------------------------------

def deck_body(options, xtrtol, tstop, tmax=TMAX):
    cards = f".options {options}\n" if options else ""
    trtol = f"set xtrtol={xtrtol}\n" if xtrtol else ""
    return f"""{cards}
.control
set num_threads=1
{trtol}save v(vout) v(vref)
tran 5n {tstop} 0 {tmax:g}
rusage accept rejected traniter
option
set wr_singlescale
set wr_vecnames
wrdata speed.txt v(vout) v(vref)
.endc
"""


def stop_reason(text):
    """The line of an ngspice log that says why the run stopped, if any."""
    found = FAILURE.search(text)
    if not found:
        return None
    start = text.rfind("\n", 0, found.start()) + 1
    end = text.find("\n", found.end())
    return text[start:end if end >= 0 else len(text)].strip()


def measure(args):
    corner = corner_from_environment()
    tstop = CLOCKS * PERIOD
    values = {"vdd_start": corner.vdd, "t_ramp": 1e-9, "t_rel": 2.25e-6,
              "ten": 1, "code": CODE, "amp": AMPLITUDE, "ftone": 10e3, "t_tone": 0}
    deck = corner.folder / "speed.sp"
    write_deck(deck, corner, "circtrimfilter whole circuit, simulation speed", values,
               deck_body(args.options, args.xtrtol, tstop, args.tmax))

    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                              stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text()
    reason = stop_reason(text)
    if done.returncode != 0 or reason:
        raise SimulationError(f"ngspice exit {done.returncode}, '{reason}' in {log}")

    cpu = child_cpu_seconds(before, after)
    counts = parse_rusage(text)
    method, trtol = parse_settings(text)
    tolerances = parse_tolerances(text)
    record = read_wrdata(corner.folder / "speed.txt")
    if record["time"][-1] < tstop * (1 - 1e-6):
        raise MeasurementError(f"record ends at {record['time'][-1]:g} s, before {tstop:g} s")
    instants, vout = held(record, "v(vout)", 0, CLOCKS)
    _, vref = held(record, "v(vref)", 0, CLOCKS)

    result = {
        "corner": corner.name,
        "options": args.options or "",
        "xtrtol": args.xtrtol,
        "tmax": args.tmax,
        "method": method,
        "trtol": trtol,
        **tolerances,
        "cpu_s": cpu,
        "circuit_us_per_cpu_minute": tstop * 1e6 / (cpu / 60),
        "accepted_points": counts["accepted"],
        "rejected_points": counts["rejected"],
        "iterations": counts["iterations"],
        "points_per_clock": counts["accepted"] / CLOCKS,
        "rejected_per_clock": counts["rejected"] / CLOCKS,
        "iterations_per_clock": counts["iterations"] / CLOCKS,
        "edge_share_pct": 100 * edge_share(record["time"]),
        "held_time": instants.tolist(),
        "held_vout": vout.tolist(),
        "held_vref": vref.tolist(),
    }
    Path(args.result).write_text(json.dumps(result, indent=1))
    for key in ("circuit_us_per_cpu_minute", "cpu_s", "accepted_points", "rejected_points",
                "points_per_clock", "rejected_per_clock", "iterations_per_clock",
                "edge_share_pct", "trtol", "reltol"):
        print(f"{key} = {result[key]:.6g}")


# ------------------------------------------------------------------------------
# Runs through signoff
# ------------------------------------------------------------------------------

def label_of(options, xtrtol, tmax=TMAX):
    if not options and not xtrtol and tmax == TMAX:
        return "project"
    text = f"{options or ''}_xtrtol{xtrtol or 'default'}"
    if tmax != TMAX:
        text += f"_tmax{tmax:g}"
    return re.sub(r"[^A-Za-z0-9.]+", "_", text).strip("_")


def bench_config(command, minutes=MINUTES, name="speed"):
    """A private configuration: the project's, with one command bench."""
    return ("# written by benches/speed.py\n"
            f'include = "{CONFIG}"\n\n'
            "[[bench]]\n"
            f'name    = "{name}"\n'
            f"command = {json.dumps(shlex.join(command))}\n"
            f"minutes = {minutes}\n"
            f"cell    = {json.dumps(CELLS)}\n")


def signoff_sim(config, bench, corner, out):
    """One signoff sim of a private bench; returns its exit code and output."""
    done = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner,
         "-j", "1", "--out", str(out.relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def signoff_run(corner, options, xtrtol, tmax=TMAX, work=WORK, minutes=MINUTES):
    label = label_of(options, xtrtol, tmax)
    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{corner}.json"
    result.unlink(missing_ok=True)

    command = ["python3", "-m", "benches.speed", "--measure", "--result", str(result)]
    if options:
        command += ["--options", options]
    if xtrtol:
        command += ["--xtrtol", str(xtrtol)]
    if tmax != TMAX:
        command += ["--tmax", f"{tmax:g}"]
    # one file per corner, so that runs of one setting can go at once
    config = folder / f"speed_{corner}.toml"
    config.write_text(bench_config(command, minutes))

    code, output = signoff_sim(config, "speed", corner, folder / corner)
    (folder / f"{corner}.log").write_text(output)
    if code != 0 or not result.is_file():
        log = folder / corner / "spec" / "speed" / corner / "speed.log"
        reason = stop_reason(log.read_text()) if log.is_file() else None
        raise SimulationError(f"speed run {label} at {corner}: signoff sim exit {code}"
                              + (f", '{reason}'" if reason else "")
                              + f", see {log if log.is_file() else folder / corner}")
    return json.loads(result.read_text())


def show(run):
    print(f"{run['corner']:<10} {run['method']:<12} reltol {run['reltol']:<6g} "
          f"trtol {run['trtol']:<4g} "
          f"{run['circuit_us_per_cpu_minute']:7.2f} us/CPU min  "
          f"{run['cpu_s']:7.1f} s  {run['points_per_clock']:6.1f} points/clock  "
          f"{run['rejected_per_clock']:6.1f} rejected/clock  "
          f"{run['iterations_per_clock']:6.1f} iterations/clock  "
          f"{run['edge_share_pct']:4.1f} % near edges")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--options", help="extra .options card, e.g. 'method=trap'")
    parser.add_argument("--xtrtol", type=float, help="trtol with XSPICE present")
    parser.add_argument("--tmax", type=float, default=TMAX, help="largest time step, s")
    parser.add_argument("--measure", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--result", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.xtrtol is not None and args.xtrtol <= 0:
        parser.error("--xtrtol must be positive")
    if args.xtrtol is not None and args.xtrtol == int(args.xtrtol):
        args.xtrtol = int(args.xtrtol)
    if not 0 < args.tmax <= TMAX:
        parser.error(f"--tmax must be positive and at most {TMAX:g} s")

    if args.measure:
        measure(args)
        return 0
    show(signoff_run(args.corner, args.options, args.xtrtol, args.tmax))
    return 0


if __name__ == "__main__":
    sys.exit(main())
