# ------------------------------------------------------------------------------
# whole.py    whole-circuit transient runs for the command benches
# ------------------------------------------------------------------------------

import numpy as np

from circtrimfilter.measure import MeasurementError, read_wrdata
from circtrimfilter.spice import run, write_deck

PERIOD = 1e-6
RELEASE = 2.25e-6         # mid p1, away from the clock edges
SAMPLE = 0.45e-6          # end of p1, where vout is valid


def whole_run(corner, name, params, tstop, nodes):
    values = {"vdd_start": corner.vdd, "t_ramp": 1e-9, "t_rel": RELEASE,
              "ten": 0, "code": 32, "amp": 0, "ftone": 10e3, "t_tone": 0}
    values.update(params)
    saved = " ".join(nodes)
    body = f"""
.control
set num_threads=1
save {saved}
tran 5n {tstop} 0 20n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saved}
.endc
"""
    deck = corner.folder / f"{name}.sp"
    write_deck(deck, corner, f"circtrimfilter whole circuit, {name}", values, body)
    run(deck, corner.folder)
    return read_wrdata(corner.folder / f"{name}.txt")


def held(record, node, first_clock, count):
    """Node at the end of p1 of count clocks from the clock that starts at first_clock."""
    time = record["time"]
    instants = (first_clock + np.arange(count)) * PERIOD + SAMPLE
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasurementError(
            f"held samples {instants[0]:.3g} to {instants[-1]:.3g} s outside the record")
    return instants, np.interp(instants, time, record[node])


def level_at(record, node, instant, vdd):
    """Logic level of a node at an instant, refusing a level between the rails."""
    time = record["time"]
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant:.3g} s outside the record")
    value = float(np.interp(instant, time, record[node]))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise MeasurementError(f"{node} at {value:.3f} V is no logic level at {instant:.3g} s")
    return int(value > vdd / 2)
