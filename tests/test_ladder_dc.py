# ------------------------------------------------------------------------------
# test_ladder_dc.py    tests of the trim ladder DC bench
# ------------------------------------------------------------------------------

import re

import pytest

from benches.ladder_dc import LEGS, NETLIST, binary_steps, read_currents, with_sense
from circtrimfilter.model import BITS
from circtrimfilter.spice import SimulationError


def binary(lsb=40e-9, msb_error=0.0):
    """Leg currents of an exact binary ladder, bit 0 first, then the half cell."""
    currents = [lsb * 2 ** bit for bit in range(BITS)] + [lsb / 2]
    currents[BITS - 1] *= 1 + msb_error
    return currents


def test_sense_source_on_every_leg_of_the_schematic():
    text = with_sense(NETLIST.read_text())
    for leg in LEGS:
        assert re.search(rf"^vs{leg} x{leg} ys{leg} 0$", text, re.MULTILINE)
        assert re.search(rf"^xc{leg} ys{leg} ", text, re.MULTILINE)


def test_missing_cascode_is_refused():
    text = re.sub(r"^xc3 .*$", "", NETLIST.read_text(), flags=re.MULTILINE)
    with pytest.raises(SimulationError, match="leg 3"):
        with_sense(text)


def test_exact_binary_ladder_has_no_step_error():
    assert binary_steps(binary()) == pytest.approx([0.0] * (BITS - 1), abs=1e-12)


def test_strong_msb_leg_gives_a_wide_msb_step():
    # the MSB carries 32 LSB; 1 % more is 0.32 LSB of current, steered both
    # ways at the MSB step, against an end-point LSB that grows by 0.32/63
    steps = binary_steps(binary(msb_error=0.01))
    lsb_ratio = (63 + 0.32) / 63
    assert steps[-1] == pytest.approx((32.32 - 31) / lsb_ratio - 1, rel=1e-9)
    assert steps[0] == pytest.approx(1 / lsb_ratio - 1, rel=1e-9)


def test_currents_read_from_the_log():
    lines = [f"i(v.xamp.vs{leg}) = -{value:e}" for leg, value in zip(LEGS, binary())]
    lines += ["v(xamp.c5) = 3.963e-01", "v(xamp.c0) = 3.561e-01"]
    currents, top_msb, top_lsb = read_currents("\n".join(lines))
    assert currents == pytest.approx(binary())
    assert (top_msb, top_lsb) == pytest.approx((0.3963, 0.3561))


def test_missing_current_in_the_log_is_an_error():
    lines = [f"i(v.xamp.vs{leg}) = 1e-08" for leg in LEGS[:-1]]
    with pytest.raises(SimulationError, match="not printed"):
        read_currents("\n".join(lines))
