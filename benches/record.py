# ------------------------------------------------------------------------------
# record.py    runs the block benches and records their figures
# ------------------------------------------------------------------------------
"""Run design benches with `signoff sim` and write their figures to a CSV.

Usage: python3 -m benches.record [--jobs N] [BENCH ...]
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
OUTPUT = ROOT / "runs" / "block_benches.csv"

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


def run(bench, corner):
    out = ROOT / "build" / "record" / f"{bench}.{corner}"
    done = subprocess.run(
        ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True)
    figures = {}
    status = "ok" if done.returncode == 0 else f"exit {done.returncode}"
    for line in done.stdout.splitlines():
        match = RESULT.match(line)
        if match and match.group(1) == bench:
            for item in match.group(3).split(", "):
                name, _, value = item.partition("=")
                figures[name] = value
    if not figures:
        status = "no figures" if status == "ok" else status
    return bench, corner, status, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("benches", nargs="*", default=list(BENCHES))
    args = parser.parse_args()
    unknown = [bench for bench in args.benches if bench not in BENCHES]
    if unknown:
        sys.exit(f"unknown bench: {', '.join(unknown)}")

    tasks = [(bench, corner) for bench in args.benches for corner in BENCHES[bench]]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda task: run(*task), tasks))

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    OUTPUT.parent.mkdir(exist_ok=True)
    with open(OUTPUT, "w", newline="") as handle:
        handle.write(f"# written by benches/record.py on {stamp}, one signoff sim per row\n")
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
