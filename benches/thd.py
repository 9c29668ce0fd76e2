# ------------------------------------------------------------------------------
# thd.py    THD of a tone from the model at the corner
# ------------------------------------------------------------------------------

import math

import numpy as np

from benches.integrators import INT1, INT2, measure, print_measured
from circtrimfilter.model import CLOCK_HZ, capacitors, fit_curve, run_nonlinear, thd_db
from circtrimfilter.spice import condition, corner_from_environment

SETTLE_PERIODS = 5        # 200 us at 5 kHz, 18 decay time constants
PERIODS = 20

# The fit covers the 0.3 V tone with some margin but not the op amps' limits
# near the rails, where at 1.08 V a wider fit left 0.3 mV of misfit.
FIT_SWING = 0.35


def main():
    corner = corner_from_environment()
    amplitude = condition("amplitude")
    ftone = condition("ftone")
    per_period = CLOCK_HZ / ftone
    if abs(per_period - round(per_period)) > 1e-9:
        raise ValueError(f"{ftone} Hz is no whole fraction of the clock")
    per_period = round(per_period)

    # Op amps in their integrators
    caps = capacitors()
    int1 = measure(corner, INT1, caps)
    int2 = measure(corner, INT2, caps)
    curves = []
    for part in (int1, int2):
        inside = np.abs(part.transfer_v) <= FIT_SWING
        curves.append(fit_curve(part.transfer_v[inside], part.transfer_x[inside]))
    curve1, curve2 = curves

    # Tone through the model
    count = (SETTLE_PERIODS + PERIODS) * per_period
    vin = amplitude * np.sin(2 * math.pi * np.arange(count) / per_period)
    vout = run_nonlinear(vin, caps, curve1, curve2, int1.integrator, int2.integrator)
    window = vout[SETTLE_PERIODS * per_period:]

    print(f"thd_db = {thd_db(window, PERIODS):.2f}")
    print(f"output_peak_v = {np.max(np.abs(window)):.4f}")
    print(f"int1_fit_residual_uv = {curve1.residual * 1e6:.2f}")
    print(f"int2_fit_residual_uv = {curve2.residual * 1e6:.2f}")
    print_measured("int1", int1)
    print_measured("int2", int2)


if __name__ == "__main__":
    main()
