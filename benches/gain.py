# ------------------------------------------------------------------------------
# gain.py    10 kHz gain of the whole circuit at the middle code
# ------------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.integrators import INT1, INT2, measure, print_measured
from benches.offset_parts import offset_model
from benches.whole import PERIOD, RELEASE, held, whole_run
from circtrimfilter.measure import tone_fit
from circtrimfilter.model import capacitors, gain_real_db
from circtrimfilter.spice import condition, corner_from_environment

AMPLITUDE = 0.1           # 0.2 Vpp, well inside the linear range
SETTLE = 90e-6            # eight decay time constants of the poles
PERIODS = 2


def main():
    corner = corner_from_environment()
    ftone = condition("ftone")
    code = int(condition("code"))

    # Whole circuit in test mode at the code, and the offset model beside it
    start_clock = math.ceil((RELEASE + SETTLE) / PERIOD)
    # one sample more than the window's clocks, so the last one closes it
    count = round(PERIODS / ftone / PERIOD) + 1
    tstop = (start_clock + count + 1) * PERIOD
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(whole_run, corner, "gain", {"ten": 1, "code": code,
                                                        "amp": AMPLITUDE, "ftone": ftone},
                            tstop, ["v(vout)", "v(vin_s)", "v(vref)"])
        offsets = pool.submit(offset_model, corner)

        # Model from the op amps in their integrators at this corner
        caps = capacitors()
        int1 = measure(corner, INT1, caps, transfer=False)
        int2 = measure(corner, INT2, caps, transfer=False)
        model_db = float(gain_real_db(ftone, caps, int1.integrator, int2.integrator))
        record = whole.result()
        model = offsets.result()
    t_start = start_clock * PERIOD
    instants, vout = held(record, "v(vout)", start_clock, count)
    _, vref = held(record, "v(vref)", start_clock, count)
    fit_out = tone_fit(instants, vout, ftone, instants[0], PERIODS)
    fit_in = tone_fit(record["time"], record["v(vin_s)"], ftone, instants[0], PERIODS)
    gain_db = 20 * math.log10(fit_out.amplitude / fit_in.amplitude)
    dc_output = fit_out.dc - float(np.mean(vref))

    # Offset model at the same code
    model_offset = model.output(code)
    lsb = model.step_per_code()

    print(f"gain_db = {gain_db:.5f}")
    print(f"model_gain_db = {model_db:.5f}")
    print(f"model_error_db = {abs(model_db - gain_db):.5f}")
    print_measured("int1", int1)
    print_measured("int2", int2)
    print(f"dc_output_mv = {dc_output * 1e3:.4f}")
    print(f"model_offset_mv = {model_offset * 1e3:.4f}")
    print(f"model_lsb_mv = {lsb * 1e3:.4f}")
    print(f"dc_minus_model_lsb = {(dc_output - model_offset) / lsb:.3f}")
    print(f"window_start_us = {t_start * 1e6:.1f}")


if __name__ == "__main__":
    main()
