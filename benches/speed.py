# ------------------------------------------------------------------------------
# speed.py    whole-circuit simulation speed and option checks
# ------------------------------------------------------------------------------
"""Circuit time per CPU minute of a 40 us test-mode run of the whole circuit
with a 0.2 Vpp 10 kHz tone at its input.

Usage:
    python3 -m benches.speed [--corner typ] [--options TEXT] [--xtrtol N]
    python3 -m benches.speed --compare [--options TEXT] [--xtrtol N]
                             [--corners typ,slow_cold,fast] [--keep-reference]
                             [--base-xtrtol N]

Each run is one `signoff sim` of a private command bench, so the models and
the [spice] options are those of signoff/circtrimfilter.toml. --options is
added to the deck as a later .options card, which overrides the header's.
--compare runs the reference options and the given ones at typ, slow_cold
and fast, and prints how far vout at the end of p1 moves. --base-xtrtol sets
the trtol of both runs, for a corner whose operating point needs it.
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
VOUT_LIMIT = 20e-6        # vout at the end of p1 against the reference options
COMPARE_CORNERS = ("typ", "slow_cold", "fast")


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

def deck_body(options, xtrtol, tstop):
    cards = f".options {options}\n" if options else ""
    trtol = f"set xtrtol={xtrtol}\n" if xtrtol else ""
    return f"""{cards}
.control
set num_threads=1
{trtol}save v(vout)
tran 5n {tstop} 0 20n
rusage accept rejected traniter
option
set wr_singlescale
set wr_vecnames
wrdata speed.txt v(vout)
.endc
"""


def measure(args):
    corner = corner_from_environment()
    tstop = CLOCKS * PERIOD
    values = {"vdd_start": corner.vdd, "t_ramp": 1e-9, "t_rel": 2.25e-6,
              "ten": 1, "code": CODE, "amp": AMPLITUDE, "ftone": 10e3, "t_tone": 0}
    deck = corner.folder / "speed.sp"
    write_deck(deck, corner, "circtrimfilter whole circuit, simulation speed", values,
               deck_body(args.options, args.xtrtol, tstop))

    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                              stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text()
    if done.returncode != 0:
        raise SimulationError(f"ngspice exit {done.returncode}, see {log}")
    bad = FAILURE.search(text)
    if bad:
        raise SimulationError(f"'{bad.group(0).strip()}' in {log}")

    cpu = child_cpu_seconds(before, after)
    counts = parse_rusage(text)
    method, trtol = parse_settings(text)
    record = read_wrdata(corner.folder / "speed.txt")
    if record["time"][-1] < tstop * (1 - 1e-6):
        raise MeasurementError(f"record ends at {record['time'][-1]:g} s, before {tstop:g} s")
    instants, vout = held(record, "v(vout)", 0, CLOCKS)

    result = {
        "corner": corner.name,
        "options": args.options or "",
        "xtrtol": args.xtrtol,
        "method": method,
        "trtol": trtol,
        "cpu_s": cpu,
        "circuit_us_per_cpu_minute": tstop * 1e6 / (cpu / 60),
        "accepted_points": counts["accepted"],
        "rejected_points": counts["rejected"],
        "iterations": counts["iterations"],
        "points_per_clock": counts["accepted"] / CLOCKS,
        "iterations_per_clock": counts["iterations"] / CLOCKS,
        "edge_share_pct": 100 * edge_share(record["time"]),
        "held_time": instants.tolist(),
        "held_vout": vout.tolist(),
    }
    Path(args.result).write_text(json.dumps(result, indent=1))
    for key in ("circuit_us_per_cpu_minute", "cpu_s", "accepted_points", "rejected_points",
                "points_per_clock", "iterations_per_clock", "edge_share_pct", "trtol"):
        print(f"{key} = {result[key]:.6g}")


# ------------------------------------------------------------------------------
# Runs through signoff
# ------------------------------------------------------------------------------

def label_of(options, xtrtol):
    if not options and not xtrtol:
        return "reference"
    text = f"{options or ''}_xtrtol{xtrtol or 'default'}"
    return re.sub(r"[^A-Za-z0-9.]+", "_", text).strip("_")


def signoff_run(corner, options, xtrtol):
    label = label_of(options, xtrtol)
    folder = WORK / label
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / f"{corner}.json"
    result.unlink(missing_ok=True)

    command = ["python3", "-m", "benches.speed", "--measure", "--result", str(result)]
    if options:
        command += ["--options", options]
    if xtrtol:
        command += ["--xtrtol", str(xtrtol)]
    config = folder / "speed.toml"
    config.write_text(
        "# written by benches/speed.py\n"
        f'include = "{CONFIG}"\n\n'
        "[[bench]]\n"
        'name    = "speed"\n'
        f"command = {json.dumps(shlex.join(command))}\n"
        "minutes = 60\n"
        f"cell    = {json.dumps(CELLS)}\n")

    done = subprocess.run(
        ["signoff", "sim", str(config.relative_to(ROOT)), "speed", "--corner", corner,
         "-j", "1", "--out", str((folder / corner).relative_to(ROOT))],
        cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0 or not result.is_file():
        sys.stderr.write(done.stdout + done.stderr)
        raise SimulationError(f"speed run {label} at {corner} failed, see {folder / corner}")
    return json.loads(result.read_text())


def show(run):
    print(f"{run['corner']:<10} {run['method']:<12} trtol {run['trtol']:<4g} "
          f"{run['circuit_us_per_cpu_minute']:7.2f} us/CPU min  "
          f"{run['cpu_s']:7.1f} s  {run['points_per_clock']:6.1f} points/clock  "
          f"accepted {run['accepted_points']}  rejected {run['rejected_points']}  "
          f"{run['iterations_per_clock']:6.1f} iterations/clock  "
          f"{run['edge_share_pct']:4.1f} % near edges")


def compare(options, xtrtol, corners, keep_reference, base_xtrtol=None):
    if not options and not xtrtol:
        raise SystemExit("--compare needs --options or --xtrtol")
    reference_label = label_of(None, base_xtrtol)
    worst = 0.0
    failed = []
    for corner in corners:
        stored = WORK / reference_label / f"{corner}.json"
        if keep_reference and stored.is_file():
            reference = json.loads(stored.read_text())
        else:
            reference = signoff_run(corner, None, base_xtrtol)
        show(reference)
        try:
            candidate = signoff_run(corner, options, xtrtol or base_xtrtol)
        except SimulationError as error:
            print(f"{corner:<10} candidate run failed: {error}")
            failed.append(corner)
            continue
        show(candidate)
        if reference["held_time"] != candidate["held_time"]:
            raise MeasurementError("the two runs hold vout at different instants")
        difference = np.abs(np.subtract(candidate["held_vout"], reference["held_vout"]))
        clock = int(np.argmax(difference))
        ratio = reference["iterations_per_clock"] / candidate["iterations_per_clock"]
        print(f"{corner:<10} vout at end of p1: max difference {difference[clock] * 1e6:.2f} uV "
              f"(clock {clock}), mean {np.mean(difference) * 1e6:.2f} uV, "
              f"{ratio:.2f} times fewer iterations")
        worst = max(worst, float(difference[clock]))
    verdict = "within" if worst <= VOUT_LIMIT and not failed else "OUTSIDE"
    print(f"worst vout difference {worst * 1e6:.2f} uV, {verdict} {VOUT_LIMIT * 1e6:.0f} uV"
          + (f"; no result at {', '.join(failed)}" if failed else ""))
    return 0 if verdict == "within" else 1


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--options", help="extra .options card, e.g. 'method=trap'")
    parser.add_argument("--xtrtol", type=float, help="trtol with XSPICE present")
    parser.add_argument("--compare", action="store_true")
    parser.add_argument("--corners", default=",".join(COMPARE_CORNERS),
                        help="corners of --compare")
    parser.add_argument("--keep-reference", action="store_true",
                        help="reuse stored reference runs in --compare")
    parser.add_argument("--base-xtrtol", type=int,
                        help="trtol of both runs of --compare where --xtrtol is not given")
    parser.add_argument("--measure", action="store_true", help=argparse.SUPPRESS)
    parser.add_argument("--result", help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.xtrtol is not None and args.xtrtol <= 0:
        parser.error("--xtrtol must be positive")
    if args.xtrtol is not None and args.xtrtol == int(args.xtrtol):
        args.xtrtol = int(args.xtrtol)

    if args.measure:
        measure(args)
        return 0
    if args.compare:
        return compare(args.options, args.xtrtol, args.corners.split(","),
                       args.keep_reference, args.base_xtrtol)
    show(signoff_run(args.corner, args.options, args.xtrtol))
    return 0


if __name__ == "__main__":
    sys.exit(main())
