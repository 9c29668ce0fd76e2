# ------------------------------------------------------------------------------
# typ_run_post.py    figures of the whole job at typical
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.whole import PERIOD, held, level_at  # noqa: E402
from circtrimfilter.measure import MeasurementError, read_wrdata, tone_fit  # noqa: E402

PARAM = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
SETTLE = 90e-6
PERIODS = 2
OFFSET_CLOCKS = 8


def deck_parameters(deck):
    """Plain numeric .param values of the deck as it ran."""
    values = {}
    for line in deck.read_text().splitlines():
        match = PARAM.match(line.strip())
        if not match:
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", match.group(1)):
            values[name.lower()] = float(value)
    return values


def first_rise(time, value, level):
    above = np.flatnonzero(value > level)
    if len(above) == 0 or above[0] == 0:
        raise MeasurementError("done never rises")
    k = above[0]
    return time[k - 1] + (level - value[k - 1]) / (value[k] - value[k - 1]) * (time[k] - time[k - 1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params = deck_parameters(folder / "run.sp")
    for name in ("vdd", "t_rel", "ftone"):
        if name not in params:
            raise MeasurementError(f"run.sp has no numeric .param {name}")
    vdd, release, ftone = params["vdd"], params["t_rel"], params["ftone"]
    t_tone = release + 458 * PERIOD
    record = read_wrdata(folder / "typ_run.txt")
    time = record["time"]

    # Calibration length
    done_at = first_rise(time, record["v(done)"], vdd / 2)
    clocks = (done_at - release) / PERIOD

    # Final code, read from the trim lines at the end of the offset window
    code = 0
    for bit in range(6):
        code += level_at(record, f"v(xdut.t{bit})", t_tone - PERIOD, vdd) << bit

    # Offset between done and the tone
    first = math.ceil(done_at / PERIOD) + 2
    if first + OFFSET_CLOCKS > t_tone / PERIOD:
        raise MeasurementError(f"done at {done_at * 1e6:.1f} us leaves no offset window")
    _, vout = held(record, "v(vout)", first, OFFSET_CLOCKS)
    _, vref = held(record, "v(vref)", first, OFFSET_CLOCKS)
    offset = float(np.mean(vout - vref))

    # First p1 after done, against the settled offset
    _, vout_first = held(record, "v(vout)", math.ceil(done_at / PERIOD), 1)
    _, vref_first = held(record, "v(vref)", math.ceil(done_at / PERIOD), 1)
    first_offset = float(vout_first[0] - vref_first[0])

    # Gain over two periods after the filter settles, where a tone is applied
    gain_db = None
    if params.get("amp", 0) > 0:
        start_clock = math.ceil((t_tone + SETTLE) / PERIOD)
        count = round(PERIODS / ftone / PERIOD) + 1
        instants, samples = held(record, "v(vout)", start_clock, count)
        fit_out = tone_fit(instants, samples, ftone, instants[0], PERIODS)
        fit_in = tone_fit(time, record["v(vin_s)"], ftone, instants[0], PERIODS)
        gain_db = 20 * math.log10(fit_out.amplitude / fit_in.amplitude)

    # Sink gates of both op amps (their bias lines) after power-up and after
    # 500 us of clocking
    for name in ("nb_in", "nb_out"):
        node = f"v(xdut.{name})"
        if node in record:
            after_ramp, late = np.interp([release, release + 500 * PERIOD], time, record[node])
            print(f"{name}_start_mv = {after_ramp * 1e3:.2f}")
            print(f"{name}_500us_mv = {late * 1e3:.2f}")

    print(f"calibration_clocks = {clocks:.2f}")
    print(f"final_code = {code}")
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"signed_offset_mv = {offset * 1e3:.4f}")
    print(f"first_p1_offset_mv = {first_offset * 1e3:.4f}")
    if gain_db is not None:
        print(f"gain_db = {gain_db:.5f}")


if __name__ == "__main__":
    main()
