# ------------------------------------------------------------------------------
# plot_datasheet.py    main curves of the datasheet from a signoff run
# ------------------------------------------------------------------------------
"""Usage: python3 -m benches.plot_datasheet RUN DOC

RUN is the build/signoff folder of a signoff run of both configurations,
DOC the folder that takes frequency_response.png, offsets.png and
core_settling.png. Every figure the plots need is read from RUN, and a
missing one stops the script.
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from circtrimfilter.measure import read_wrdata  # noqa: E402
from circtrimfilter.model import (Integrator, butterworth_gain_db, capacitors,  # noqa: E402
                                  gain_real_db)
from circtrimfilter.spice import figures  # noqa: E402

CORNERS = ("typ", "slow", "slow_cold", "fast")
COLOURS = {"typ": "black", "slow": "tab:red", "slow_cold": "tab:blue", "fast": "tab:green"}
DPI = 80


def spec_values(run):
    path = run / "circtrimfilter" / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"missing {path}")
    rows = {}
    with open(path) as handle:
        for row in csv.reader(handle):
            if len(row) >= 3 and row[0] != "row":
                rows.setdefault(row[0], []).append((row[1], float(row[2])))
    return rows


def corner_of(folder):
    """Corner of a run folder, named by its corner and then its parameters
    (typ_code_32_ftone_10000.0); the longest corner name that leads wins, so
    slow_cold is not read as slow."""
    leading = [corner for corner in CORNERS
               if folder == corner or folder.startswith(corner + "_")]
    return max(leading, key=len) if leading else None


def printed(run, bench, corner):
    """Figures a command bench printed at a corner."""
    folder = run / "circtrimfilter" / "spec" / bench
    found = [path for path in sorted(folder.glob("*")) if corner_of(path.name) == corner]
    if len(found) != 1:
        sys.exit(f"{len(found)} run folders of {bench} at {corner} in {folder}, not 1")
    log = found[0] / "command.log"
    if not log.is_file():
        sys.exit(f"missing {log}")
    return figures(log.read_text())


def integrator(found, label):
    names = [f"{label}_a0_db", f"{label}_parasitic_ff", f"{label}_settling_error_ppm"]
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"gain bench printed no {', '.join(missing)}")
    return Integrator(gain=10 ** (found[names[0]] / 20), parasitic=found[names[1]] * 1e-15,
                      settling_error=found[names[2]] * 1e-6)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def frequency_response(run, rows, png):
    caps = capacitors()
    freq = np.logspace(2, math.log10(200e3), 300)
    figure, axis = plt.subplots(figsize=(6.5, 4))
    axis.plot(freq / 1e3, [butterworth_gain_db(f, 20e3) for f in freq], color="grey",
              linestyle=":", linewidth=1, label="Butterworth, 20 kHz")
    measured = dict(rows.get("gain_10k", []))
    for corner in CORNERS:
        found = printed(run, "gain", corner)
        gain = gain_real_db(freq, caps, integrator(found, "int1"), integrator(found, "int2"))
        axis.plot(freq / 1e3, gain, color=COLOURS[corner], linewidth=0.8,
                  label=f"model, {corner}")
        point = [value for key, value in measured.items() if key.split()[0] == corner]
        if not point:
            sys.exit(f"no gain_10k at {corner}")
        axis.plot([10], point, "o", color=COLOURS[corner], markersize=4)
    axis.set_xscale("log")
    axis.set_ylim(-40, 3)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Frequency response: model lines, whole-circuit dots (extracted core)", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    inset = axis.inset_axes([0.62, 0.55, 0.34, 0.38])
    for corner in CORNERS:
        found = printed(run, "gain", corner)
        near = np.linspace(8e3, 12e3, 41)
        inset.plot(near / 1e3, gain_real_db(near, caps, integrator(found, "int1"),
                                            integrator(found, "int2")),
                   color=COLOURS[corner], linewidth=0.8)
        point = [value for key, value in measured.items() if key.split()[0] == corner]
        inset.plot([10], point, "o", color=COLOURS[corner], markersize=3)
    inset.tick_params(labelsize=6)
    inset.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def offsets(rows, png):
    figure, axis = plt.subplots(figsize=(6.5, 3.5))
    for name, marker, label in (("offset_untrimmed", "x", "untrimmed"),
                                ("offset_calibrated", "o", "calibrated")):
        values = rows.get(name)
        if not values:
            sys.exit(f"no {name} in values.csv")
        for position, corner in enumerate(CORNERS):
            points = [value for key, value in values if key.split()[0] == corner]
            if len(points) != 20:
                sys.exit(f"{len(points)} seeds of {name} at {corner}, not 20")
            jitter = np.linspace(-0.25, 0.25, len(points))
            axis.plot(position + jitter, points, marker, color=COLOURS[corner],
                      markersize=3 if marker == "o" else 4, fillstyle="none",
                      label=label if corner == "typ" else None)
    axis.axhline(2, color="grey", linewidth=0.6, linestyle="--")
    axis.set_ylim(bottom=0)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("output offset, magnitude (mV)")
    axis.set_title("Output offset over 20 seeds, model from transistor benches", fontsize=9)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def core_settling(run, png):
    path = run / "opamp_trim" / "spec" / "settle_out" / "slow_cold_step_0.3" / "settle.txt"
    if not path.is_file():
        sys.exit(f"missing {path}")
    record = read_wrdata(path)
    time = record["time"]
    for name in ("v(out)", "v(out_tg)"):
        if name not in record:
            sys.exit(f"{path} holds no {name}")
    figure, axis = plt.subplots(figsize=(6.5, 3.2))
    axis.plot(time * 1e9, record["v(out)"], color="black", linewidth=0.8,
              label="charge packet from a copy of C_B")
    axis.plot(time * 1e9, record["v(out_tg)"], color="tab:blue", linewidth=0.8,
              label="charged cap_cmim through transmission gates")
    axis.legend(fontsize=7, loc="best")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("INT2 output (V)")
    axis.set_title("Extracted opamp_trim in INT2, 0.3 V steps at slow_cold", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)


def main(run, doc):
    run, doc = Path(run), Path(doc)
    rows = spec_values(run)
    frequency_response(run, rows, doc / "frequency_response.png")
    offsets(rows, doc / "offsets.png")
    core_settling(run, doc / "core_settling.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
