# ------------------------------------------------------------------------------
# integrators.py    op amps measured in their integrators for the model
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.settle_post import CASES, edge_starts
from circtrimfilter.measure import MeasurementError, read_wrdata
from circtrimfilter.model import Integrator, parasitic_from_beta
from circtrimfilter.spice import ROOT, SimulationError, figures, run, write_deck

# integrating phase of the clocked circuit, early switch closing to opening
PHASE = 470e-9

# step edges of the settle decks and the end of their windows
EDGES = ((600e-9, 1300e-9), (1300e-9, 2000e-9))

# the output must be still before an edge and half-way there 100 ns after
# it, so that a deck whose steps have moved stops the bench
STILL_BEFORE = 50e-9
HALF_WAY_AFTER = 100e-9

# output swing of the DC transfer, either side of vref
SWING = 0.4


@dataclass(frozen=True)
class Part:
    name: str
    stab: str
    settle: str


INT1 = Part("int1", "benches/stab_in.sp", "benches/settle_in.sp")
INT2 = Part("int2", "benches/stab_out.sp", "benches/settle_out.sp")


@dataclass(frozen=True)
class Measured:
    integrator: Integrator
    a0_db: float
    beta: float
    transfer_v: np.ndarray       # output about vref, V
    transfer_x: np.ndarray       # summing node about vref, V


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_parts(relative):
    """Circuit and control block of a bench deck, title and .end removed.

    The deck's own includes from the project are read in, so that a control
    block kept in one of them is found.
    """
    path = ROOT / relative
    if not path.is_file():
        raise SimulationError(f"missing bench deck {relative}")
    lines = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and "$ROOT" in words[1]:
            lines += (ROOT / words[1].replace("$ROOT/", "")).read_text().splitlines()
        else:
            lines.append(line)
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    text = "\n".join(lines)
    marker = text.lower().find(".control")
    if marker < 0:
        raise SimulationError(f"{relative} has no .control block")
    return text[:marker], text[marker:]


def run_deck(corner, name, circuit, control):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    write_deck(deck, corner, f"{name}    op amp in its integrator", {},
               circuit + "\n" + control, levels=(), harness=False)
    return folder, run(deck, folder)


DC_CONTROL = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(inn) v(vref)
dc vprobe {-SWING} {SWING} 2m
wrdata transfer.txt v(out) v(inn) v(vref)
.endc
"""


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def loop_figures(corner, part):
    circuit, control = deck_parts(part.stab)
    _, text = run_deck(corner, f"{part.name}_stab", circuit, control)
    found = figures(text)
    for name in ("a0_db", "beta"):
        if name not in found:
            raise MeasurementError(f"{part.stab}: no {name} in its output")
    return found["a0_db"], found["beta"]


def dc_transfer(corner, part):
    """Summing node against output, both about vref, with the loop closed.

    The stab deck's inductor shorts the output to the summing node at DC,
    so the probe source between it and the op amp input sets the error.
    """
    circuit, _ = deck_parts(part.stab)
    folder, _ = run_deck(corner, f"{part.name}_dc", circuit, DC_CONTROL)
    record = read_wrdata(folder / "transfer.txt")
    for node in ("v(out)", "v(inn)", "v(vref)"):
        if node not in record:
            raise MeasurementError(f"transfer.txt lacks {node}")
    output = record["v(out)"] - record["v(vref)"]
    error = record["v(inn)"] - record["v(vref)"]
    order = np.argsort(output)
    output, error = output[order], error[order]
    if np.any(np.diff(output) <= 0):
        raise MeasurementError(f"{part.name}: output not monotonic over the DC sweep")
    return output, error


def settling_error(corner, part):
    """Fraction of a settle-deck step left after one integrating phase, the
    worse of the packet and tgate cases."""
    circuit, control = deck_parts(part.settle)
    folder, _ = run_deck(corner, f"{part.name}_settle", circuit, control)
    record = read_wrdata(folder / "settle.txt")
    errors = []
    for case, column in CASES:
        if "time" not in record or column not in record:
            raise MeasurementError(f"settle.txt lacks time or {column}")
        starts = edge_starts(record, case)
        errors.append(phase_end_error(record["time"], record[column],
                                      f"{part.settle} ({case})", starts))
    return max(errors)


def phase_end_error(time, out, source, starts=None):
    """Largest fraction of a step left PHASE after its start.

    Each step starts at its entry of starts (the packet starts of EDGES by
    default) and its final value is read 10 ns before its window's end.
    """
    if starts is None:
        starts = [start for start, _ in EDGES]
    worst = 0.0
    for start, (_, end) in zip(starts, EDGES):
        if end > time[-1]:
            raise MeasurementError(f"{source}: record ends before its last window")
        if not start < end - HALF_WAY_AFTER:
            raise MeasurementError(f"{source}: step at {start * 1e9:.0f} ns starts too late")
        before = float(np.interp(start, time, out))
        final = float(np.interp(end - 10e-9, time, out))
        at_phase_end = float(np.interp(start + PHASE, time, out))
        step = final - before
        earlier = float(np.interp(start - STILL_BEFORE, time, out))
        after = float(np.interp(start + HALF_WAY_AFTER, time, out))
        if (step == 0 or abs(before - earlier) > 0.01 * abs(step)
                or (after - before) / step < 0.5):
            raise MeasurementError(f"{source}: no step at {start * 1e9:.0f} ns")
        worst = max(worst, abs(at_phase_end - final) / abs(step))
    return worst


def measure(corner, part, caps, transfer=True):
    a0_db, beta = loop_figures(corner, part)
    if part is INT1:
        feedback, inputs = caps.ca + caps.c4, caps.c1 + caps.c6
    else:
        feedback, inputs = caps.cb, caps.c5
    integrator = Integrator(gain=10 ** (a0_db / 20),
                            parasitic=parasitic_from_beta(beta, feedback, inputs),
                            settling_error=settling_error(corner, part))
    if not transfer:
        return Measured(integrator, a0_db, beta, np.empty(0), np.empty(0))
    output, error = dc_transfer(corner, part)
    return Measured(integrator, a0_db, beta, output, error)


def print_measured(label, measured):
    integrator = measured.integrator
    print(f"{label}_a0_db = {measured.a0_db:.3f}")
    print(f"{label}_beta = {measured.beta:.4f}")
    print(f"{label}_parasitic_ff = {integrator.parasitic * 1e15:.2f}")
    print(f"{label}_settling_error_ppm = {integrator.settling_error * 1e6:.3f}")
