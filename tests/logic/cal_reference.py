# ------------------------------------------------------------------------------
# cal_reference.py    reference schedule and search of cal_logic
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from circtrimfilter.model import BITS, CODES, OffsetModel, Trim, capacitors, linearity

# ------------------------------------------------------------------------------
# Schedule, in clock edges
# ------------------------------------------------------------------------------
# Edge 1 is the first rising clock edge after the input changes. rst_n,
# test_en and test_code pass through two flops, so the logic acts on edge 3.

SYNC_EDGES     = 2
SLOT_0_CLOCKS  = 16
SLOT_CLOCKS    = 64
FINAL_CLOCKS   = 40
AZ_CLOCKS      = 16
TEST_CLOCKS    = 90
FIRST_TRIAL    = 1 << (BITS - 1)

SIGNALS = ("trim", "half", "az", "strobe", "cal", "hold", "done", "cmp_out")


@dataclass(frozen=True)
class State:
    trim: int
    half: int
    az: int
    strobe: int
    cal: int
    hold: int
    done: int
    cmp_out: int


RESET = State(trim=FIRST_TRIAL, half=1, az=0, strobe=0, cal=1, hold=1, done=0, cmp_out=0)


def window(clock, decision_clock):
    """az and strobe of a decision registered decision_clock clocks into a run.

    az falls one clock before strobe, which is high for the last clock.
    """
    strobe = int(clock == decision_clock - 1)
    az = int(decision_clock - 2 - AZ_CLOCKS <= clock < decision_clock - 2)
    return az, strobe


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(decide):
    """Trial codes and decisions of the six bit slots, and the final code.

    decide(code, half) is 1 when vout sits above vref. The half cell is on
    for every trial, and a bit is kept when vout is below vref.
    """
    code, trials = 0, []
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        decision = int(decide(trial, 1))
        trials.append((trial, decision))
        if not decision:
            code = trial
    return trials, code


# ------------------------------------------------------------------------------
# Expected outputs per clock edge
# ------------------------------------------------------------------------------

def calibration(decide, hold_edge, last_edge):
    """States after each edge of a calibration whose hold clock ends at hold_edge."""
    trials, final = search(decide)
    states = {}
    for edge in range(hold_edge, last_edge + 1):
        clock = edge - hold_edge
        slot = (clock - SLOT_0_CLOCKS) // SLOT_CLOCKS
        if clock < SLOT_0_CLOCKS:
            state = State(trim=FIRST_TRIAL, half=1, az=0, strobe=0, cal=1, hold=0,
                          done=0, cmp_out=0)
        elif slot < BITS:
            start = SLOT_0_CLOCKS + slot * SLOT_CLOCKS
            code = trials[slot][0]
            decision = trials[slot - 1][1] if slot > 0 else 0
            az, strobe = window(clock - start, SLOT_CLOCKS)
            state = State(trim=code, half=1, az=az, strobe=strobe, cal=1, hold=0,
                          done=0, cmp_out=decision)
        else:
            done = int(clock >= SLOT_0_CLOCKS + BITS * SLOT_CLOCKS + FINAL_CLOCKS)
            state = State(trim=final, half=0, az=0, strobe=0, cal=1 - done, hold=0,
                          done=done, cmp_out=trials[-1][1])
        states[edge] = state
    return states


def done_edge(hold_edge):
    return hold_edge + SLOT_0_CLOCKS + BITS * SLOT_CLOCKS + FINAL_CLOCKS


def final_code_edge(hold_edge):
    return hold_edge + SLOT_0_CLOCKS + BITS * SLOT_CLOCKS


def test_mode(decide, code, load_edge, last_edge, cmp_out):
    """States in test mode from the edge that loads code. The half cell is off
    and the first decision registers TEST_CLOCKS after the load, then one
    every SLOT_CLOCKS."""
    states = {}
    for edge in range(load_edge, last_edge + 1):
        clock = edge - load_edge
        az = strobe = 0
        if clock >= TEST_CLOCKS - SLOT_CLOCKS:
            into = (clock - (TEST_CLOCKS - SLOT_CLOCKS)) % SLOT_CLOCKS
            az, strobe = window(into, SLOT_CLOCKS)
            if into == 0 and clock >= TEST_CLOCKS:
                cmp_out = int(decide(code, 0))
        states[edge] = State(trim=code, half=0, az=az, strobe=strobe, cal=0, hold=0,
                             done=0, cmp_out=cmp_out)
    return states


def restart(states, edge):
    """A falling test_en: one clock of hold with the reset outputs."""
    states[edge] = RESET
    return states


def test_decision_edges(load_edge, count):
    return [load_edge + TEST_CLOCKS + index * SLOT_CLOCKS for index in range(count)]


# ------------------------------------------------------------------------------
# Offset models
# ------------------------------------------------------------------------------

def decider(model):
    """Comparator of the bench: 1 when the model's vout is above vref."""
    return lambda code, half: int(model.output(int(code), int(half)) > 0)


def linear_model(trip, lsb=1e-3, half_lsb=0.5):
    """Ideal trim whose vout crosses vref trip codes up from code 0."""
    caps = capacitors()
    gain = caps.c4 / caps.c6
    step = lsb / gain
    middle = (CODES - 1) / 2
    trim = Trim(base=step * (middle - trip), weights=step * 2.0 ** np.arange(BITS),
                half_weight=-half_lsb * step)
    return OffsetModel(caps=caps, int1_settled=0.0, trim=trim)


# Draws at the budgets of the architecture: op-amp offsets, the LSB over
# temperature, leg mismatch held to the DNL budget, the half cell within 10 %
# of half an LSB and a bend of a few per cent over the range.
OPAMP_SIGMA        = 1.0e-3
OPAMP_TRIM_SIGMA   = 1.5e-3
SYSTEMATIC_MAX     = 8e-3
LSB_RANGE          = (0.84e-3, 1.19e-3)
UNIT_SIGMA         = 0.02
DNL_MAX            = 0.25
HALF_RANGE         = (0.45, 0.55)
BEND_MAX           = 0.05
DRAWS_PER_SEED     = 50


def seed_model(rng):
    """One mismatch draw of the offset model, with its worst DNL in LSB.

    Leg draws whose DNL exceeds the budget are drawn again, at most
    DRAWS_PER_SEED times.
    """
    caps = capacitors()
    gain = caps.c4 / caps.c6
    vos1 = rng.normal(0.0, OPAMP_SIGMA)
    vos2 = rng.normal(0.0, OPAMP_TRIM_SIGMA)
    systematic = rng.uniform(-SYSTEMATIC_MAX, SYSTEMATIC_MAX)
    step = rng.uniform(*LSB_RANGE) / gain
    half = rng.uniform(*HALF_RANGE)
    reach = step * (CODES - 1) / 2
    cube = rng.uniform(-BEND_MAX, BEND_MAX) / reach ** 2
    units = 2.0 ** np.arange(BITS)
    for _ in range(DRAWS_PER_SEED):
        weights = step * (units + rng.normal(0.0, UNIT_SIGMA, BITS) * np.sqrt(units))
        trim = Trim(base=vos2, weights=weights, half_weight=-half * step, cube=cube)
        model = OffsetModel(caps=caps, int1_settled=vos1 * (caps.c1 + caps.c6 + caps.c4) / caps.c4,
                            trim=trim, output_step=systematic)
        dnl, _ = linearity(model.outputs())
        if dnl <= DNL_MAX:
            return model, dnl
    raise ValueError(f"no leg draw within {DNL_MAX} LSB DNL in {DRAWS_PER_SEED} tries")
