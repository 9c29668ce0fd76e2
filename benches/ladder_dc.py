# ------------------------------------------------------------------------------
# ladder_dc.py    trim ladder linearity from its DC leg currents
# ------------------------------------------------------------------------------
"""DNL of the trim ladder from the DC currents of its legs, one corner and seed.

The legs of opamp_trim are steered between o1 and d1 and never switched off,
so the step that each code adds follows from the leg currents alone. This
bench takes opamp_trim from its schematic (circuit/opamp_trim.spice, or the
file named by LADDER_NETLIST), puts a 0 V source in series with the top of
each leg, and reads the leg currents at the operating point of the op amp in
unity feedback at code 32 with its own bias block. It prints the DNL of each
binary step (code 2^k - 1 to 2^k), the worst DNL and INL over the 64 codes,
and the voltage at the top of the MSB leg and of the LSB leg.

It runs in seconds where a clocked trim run takes minutes, and it leaves out
the first stage, whose curve the offset bench fits. Run under signoff:
    signoff sim benches/records.toml ladder_dc [--corner C]
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.offset_parts import instance
from circtrimfilter.model import BITS, CODES, code_bits, linearity
from circtrimfilter.spice import ROOT, SimulationError, corner_from_environment, run

NETLIST = ROOT / "circuit" / "opamp_trim.spice"
LEGS = [str(bit) for bit in range(BITS)] + ["h"]     # bit 0 first, then the half cell
CODE = 32

# a leg cascode: name xc<leg>, drain on the steering node x<leg>
CASCODE = re.compile(r"^(xc([0-9h]))\s+(\S+)\s", re.IGNORECASE | re.MULTILINE)


def with_sense(text):
    """opamp_trim with a 0 V source vs<leg> between each leg cascode's drain
    and its steering switches; every leg must be found once."""
    found = {}

    def sense(match):
        label, leg, drain = match.group(1), match.group(2).lower(), match.group(3)
        found[leg] = found.get(leg, 0) + 1
        return f"vs{leg} {drain} ys{leg} 0\n{label} ys{leg} "

    changed = CASCODE.sub(sense, text)
    missing = [leg for leg in LEGS if found.get(leg) != 1]
    if missing:
        raise SimulationError(f"leg cascode not found once for leg {', '.join(missing)}")
    return changed


def steered(currents, code, half=0):
    """Current steered to o1 minus that to d1 for a code, A."""
    legs = np.asarray(currents[:BITS], dtype=float)
    return float((2 * code_bits(code) - 1) @ legs) + half * currents[BITS]


def binary_steps(currents):
    """DNL in LSB of each binary step, code 2^k - 1 to 2^k, k = 1 to BITS - 1."""
    outputs = np.array([steered(currents, code) for code in range(CODES)])
    lsb = (outputs[-1] - outputs[0]) / (CODES - 1)
    return [float((outputs[1 << k] - outputs[(1 << k) - 1]) / lsb - 1) for k in range(1, BITS)]


def deck_text(corner, subckt):
    nodes = {"inp": "vref", "inn": "out", "out": "out", "nbias": "nb_out",
             "half": "0", "vdd": "vdd", "vss": "0",
             # a cascode gate line of its own, from the bias block's input node
             "cg": "ibias"}
    for bit, value in enumerate(code_bits(CODE)):
        nodes[f"t{bit}"] = "vdd" if value else "0"
    prints = " ".join(f"i(v.xamp.vs{leg})" for leg in LEGS)
    return f"""opamp_trim leg currents at code {CODE}
.include {corner.header}
.include {corner.netlist}
{subckt}
vdd  vdd  0 {corner.vdd}
vref vref 0 {corner.vref}
iref vdd ibias {corner.ibias}
xbias ibias nb_in nb_out nb_cmp vdd 0 bias
{instance("xamp", "opamp_trim", subckt, nodes)}
.control
set num_threads=1
op
print {prints}
print v(xamp.c{BITS - 1}) v(xamp.c0)
.endc
.end
"""


def read_currents(text):
    """Leg currents (bit 0 first, half cell last) and the MSB and LSB leg tops."""
    names = [f"i(v.xamp.vs{leg})" for leg in LEGS]
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(i\(v\.xamp\.vs[0-9h]\)|v\(xamp\.c\d\))\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names + [f"v(xamp.c{BITS - 1})", "v(xamp.c0)"] if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return ([abs(found[name]) for name in names],
            found[f"v(xamp.c{BITS - 1})"], found["v(xamp.c0)"])


def main():
    try:
        corner = corner_from_environment()
        netlist = Path(os.environ.get("LADDER_NETLIST", NETLIST))
        subckt = with_sense(netlist.read_text())
        deck = corner.folder / "ladder_dc.sp"
        deck.write_text(deck_text(corner, subckt))
        currents, top_msb, top_lsb = read_currents(run(deck, corner.folder))
        steps = binary_steps(currents)
        dnl, inl = linearity([steered(currents, code) for code in range(CODES)])
    except (SimulationError, OSError, ValueError) as error:
        print(f"ladder_dc: {error}", file=sys.stderr)
        return 1
    for k, value in enumerate(steps, start=1):
        print(f"step{k}_dnl_lsb = {value:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"top_msb_mv = {top_msb * 1e3:.1f}")
    print(f"top_lsb_mv = {top_lsb * 1e3:.1f}")
    print(f"lsb_leg_na = {currents[0] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
