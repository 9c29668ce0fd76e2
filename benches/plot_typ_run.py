# ------------------------------------------------------------------------------
# plot_typ_run.py    plots the whole job at typical for the docs
# ------------------------------------------------------------------------------
"""Usage: python3 -m benches.plot_typ_run RECORD PNG

RECORD is the typ_run.txt that the typ_run bench writes in its run folder.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from circtrimfilter.measure import read_wrdata  # noqa: E402


def main(record_path, png_path):
    record = read_wrdata(record_path)
    time_us = record["time"] * 1e6
    vref = np.median(record["v(vref)"])
    code = sum((record[f"v(xdut.t{bit})"] > 0.6).astype(int) << bit for bit in range(6))

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6), sharex=True,
                                                 height_ratios=[1, 1, 2])
    top.plot(time_us, code, color="black", linewidth=1)
    top.set_ylabel("trim code")
    middle.plot(time_us, record["v(done)"], label="done", linewidth=1)
    middle.plot(time_us, record["v(cmp_out)"], label="cmp_out", linewidth=1)
    middle.set_ylabel("V")
    middle.legend(loc="upper left", fontsize=8)
    bottom.plot(time_us, (record["v(vout)"] - vref) * 1e3, label="vout - vref", linewidth=0.6)
    bottom.plot(time_us, (record["v(vin_s)"] - vref) * 1e3, label="vin - vref", linewidth=0.6)
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-150, 150)
    bottom.legend(loc="lower left", fontsize=8)
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("circtrimfilter at typical: power-up, calibration, 10 kHz tone", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
