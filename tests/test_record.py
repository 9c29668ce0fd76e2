# ------------------------------------------------------------------------------
# test_record.py    tests of the bench record's log reading
# ------------------------------------------------------------------------------

import pytest

from benches.record import parse

LOG = """\
stab_out cross_ss_cold: beta=0.80753, spread_ratio=3.0029, q=0.56015
row q_out, met on the schematic: 0.56015 (at least 0.5, at most 0.707) at cross_ss_cold
row spread_out, MISSED on the schematic: 4.6 (at least 2, at most 4) at cross_ss_cold
tgate cross_ss_cold: ron_kohm=1.0
Not a sign-off.
"""


def test_parse_reads_figures_and_verdicts_of_one_bench():
    figures = parse(LOG, "stab_out")
    assert figures["q"] == "0.56015"
    assert figures["spread_ratio"] == "3.0029"
    assert "ron_kohm" not in figures
    assert figures["row q_out"].startswith("met")
    assert figures["row spread_out"].startswith("MISSED")


def test_parse_refuses_a_garbled_figure():
    with pytest.raises(ValueError):
        parse("stab_out cross_ss_cold: beta=0.8, spread_ratio\n", "stab_out")
