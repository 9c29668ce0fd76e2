# ------------------------------------------------------------------------------
# record.py    runs benches outside CI and records their figures
# ------------------------------------------------------------------------------
"""Run benches with `signoff sim` and write their figures to a CSV.

Usage: python3 -m benches.record [--jobs N] [--config C --corners A,B --output F] [BENCH ...]
"""

import argparse
import csv
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/circtrimfilter.toml"
OUTPUT = "runs/block_benches.csv"

ALL_CORNERS = ("typ", "slow", "slow_cold", "fast")
BENCHES = {
    "tgate": ALL_CORNERS,
    "bias": ALL_CORNERS,
    "clkgen": ALL_CORNERS,
    "comparator": ALL_CORNERS,
    "trim_dac": ALL_CORNERS,
    "logic_cosim": ("typ",),
    "trim_step": ("typ",),
}
RESULT = re.compile(r"^(\S+) (\S+?)(?: [^:]*)?: (.*)$")
ROW = re.compile(r"^row (\w+), (.*?): ")


def parse(text, bench):
    """Figures of one bench and the verdicts of its rows in a signoff sim log."""
    figures = {}
    for line in text.splitlines():
        row = ROW.match(line)
        if row:
            figures[f"row {row.group(1)}"] = row.group(2)
            continue
        match = RESULT.match(line)
        if match and match.group(1) == bench:
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                if not value:
                    raise ValueError(f"unparsed figure '{item}' in: {line}")
                figures[name] = value
    return figures


def run(config, bench, corner):
    out = ROOT / "build" / "record" / f"{Path(config).stem}.{bench}.{corner}"
    done = subprocess.run(
        ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True)
    status = "ok" if done.returncode == 0 else f"exit {done.returncode}"
    try:
        figures = parse(done.stdout, bench)
    except ValueError as error:
        return bench, corner, f"unparsed: {error}", {}
    if not [name for name in figures if not name.startswith("row ")]:
        status = "no figures" if status == "ok" else status
    missed = [name for name, value in figures.items()
              if name.startswith("row ") and not value.startswith("met")]
    if missed and status == "ok":
        status = "missed " + " ".join(name[4:] for name in missed)
    return bench, corner, status, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", help="corners for every bench, with commas")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args()
    if args.corners:
        corners = {bench: tuple(args.corners.split(",")) for bench in args.benches}
    else:
        unknown = [bench for bench in args.benches if bench not in BENCHES]
        if unknown:
            sys.exit(f"unknown bench: {', '.join(unknown)}")
        corners = BENCHES

    tasks = [(bench, corner) for bench in args.benches for corner in corners[bench]]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda task: run(args.config, *task), tasks))

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    output = ROOT / args.output
    output.parent.mkdir(exist_ok=True)
    with open(output, "w", newline="") as handle:
        handle.write(f"# written by benches/record.py on {stamp} from {args.config}, "
                     "one signoff sim per bench and corner\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "status", "figure", "value"])
        for bench, corner, status, figures in results:
            if not figures:
                writer.writerow([bench, corner, status, "", ""])
            for name, value in figures.items():
                writer.writerow([bench, corner, status, name, value])

    failed = [f"{bench} {corner}: {status}" for bench, corner, status, _ in results
              if status != "ok"]
    print(f"{len(results) - len(failed)} passed, {len(failed)} failed")
    for line in failed:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
