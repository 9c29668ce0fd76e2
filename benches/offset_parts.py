# ------------------------------------------------------------------------------
# offset_parts.py    clocked block runs behind the offset model
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from circtrimfilter.measure import MeasurementError, read_wrdata
from circtrimfilter.model import (BITS, CODES, MIDDLE_CODE, OffsetModel, capacitors,
                                  fit_trim)
from circtrimfilter.spice import ROOT, SimulationError, run, write_deck

PERIOD = 1e-6
EDGE = 0.5e-9             # clock to output of the logic's registers
END_P1 = 0.45e-6          # vout held, comparator and converter read it
END_P2 = 0.95e-6          # V1 held, K5 samples it
RELEASE = 2.25e-6         # INT1 hold release, mid p1

# segments of the trim run
FIRST_SEGMENT = 3
SEGMENT_CLOCKS = 2
HOLD_EVERY = 4
HOLD_RELEASE = 0.1e-6     # INT2 hold release into the second clock of a held segment

# Every bit alone from both ends of the range, low and high codes in turn so
# that vout swings about vref, and the half cell either side of the middle.
WEIGHT_PLAN = [(0, 0), (CODES - 1, 0)]
WEIGHT_PLAN += [point for bit in range(BITS)
                for point in (((1 << bit), 0), (CODES - 1 - (1 << bit), 0))]
WEIGHT_PLAN += [(MIDDLE_CODE, 1), (MIDDLE_CODE - 1, 1)]

LEVEL_FILES = ("circuit/biquad.spice", "circuit/comparator.spice")
CLOCK_PORTS = ("clk", "p1", "p1b", "p2", "p2b", "p1e", "p1eb", "p2e", "p2eb")


# ------------------------------------------------------------------------------
# Instances by port name
# ------------------------------------------------------------------------------
# The blocks' files change under the benches, so every instance is built from
# the port list of the subcircuit as it stands and fails on a port it cannot
# connect.

def subckt_ports(text, name):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name:
            ports = fields[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise SimulationError(f"no subcircuit {name}")


def instance(label, name, text, nodes):
    ports = subckt_ports(text, name)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise SimulationError(f"{name}: no bench node for port {', '.join(missing)}")
    return f"{label} {' '.join(nodes[port] for port in ports)} {name}"


def circuit_text(corner):
    texts = [corner.netlist.read_text()]
    for relative in LEVEL_FILES:
        path = ROOT / relative
        if not path.is_file():
            raise SimulationError(f"missing circuit file {relative}")
        texts.append(path.read_text())
    return "\n".join(texts)


def cap_line(text, label):
    """The cap_cmim line of a biquad capacitor, for a copy of it as a load."""
    match = re.search(rf"^\s*{label}\s+\S+\s+\S+\s+cap_cmim\s+(w=\S+\s+l=\S+)", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError(f"no cap_cmim {label} in the biquad")
    return match.group(1)


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def pwl(changes, vdd, start, rise=1e-9):
    """PWL text of a logic level that starts at start and changes at the given instants."""
    points = [(0.0, start * vdd)]
    level = start
    for instant, new in changes:
        if new == level:
            continue
        points.append((instant, level * vdd))
        points.append((instant + rise, new * vdd))
        level = new
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def logic_line(name, wave, nodes, text):
    """A logic level from a source through the buffer that the logic drives."""
    out, outb = nodes
    return (f"v{name} {name}_s 0 {wave}\n"
            + instance(f"xbuf_{name}", "dbuf", text,
                       {"in": f"{name}_s", "out": out, "outb": outb, "vdd": "vdd", "vss": "0"}))


SUPPLY = """
vsup     vdd     0       {vdd}
vref_src vref_s  0       {vref}
rref     vref_s  vref    50
ibias    vdd     ibias   {ibias}
cw_vref  vref    0       30f
cw_nbin  nb_in   0       20f
cw_nbout nb_out  0       20f
cw_nbcmp nb_cmp  0       20f
"""

CLOCK = """
vclk     clk_s   0       pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk     clk_s   clk     1k
cw_clk   clk     0       20f
"""

PHASE_LOADS = "\n".join(f"cw_{port} {port} 0 30f" for port in CLOCK_PORTS[1:])


def bias_lines(text):
    return SUPPLY + instance("xbias", "bias", text, {"ibias": "ibias", "nb_in": "nb_in",
                                                     "nb_out": "nb_out", "nb_cmp": "nb_cmp",
                                                     "vdd": "vdd", "vss": "0"}) + "\n"


def clock_lines(text):
    clocks = {port: port for port in CLOCK_PORTS}
    clocks.update(vdd="vdd", vss="0")
    return CLOCK + instance("xclkgen", "clkgen", text, clocks) + "\n" + PHASE_LOADS + "\n"


# ------------------------------------------------------------------------------
# Trim run: INT1 and INT2 with their real neighbours, K6 fed from vref
# ------------------------------------------------------------------------------
# INT1's K6 input is tied to vref, so INT1 settles on its own pole (5.6 clocks)
# to D1 while its op amp drives the real K5. INT2 then integrates without
# damping: each clock vout moves by K5 (Vos2 - V1), which gives INT2's offset
# at a code in one clock. vout drives a copy of the K6 branch, the comparator
# and the converter's 1 pF.

@dataclass(frozen=True)
class Segment:
    code: int
    half: int
    first_clock: int
    clocks: int
    hold: bool

    def clocks_read(self):
        """Clocks whose p2 integrates at this code, with vout read before and after."""
        first = self.first_clock + (1 if self.hold else 0)
        return np.arange(first, self.first_clock + self.clocks - 1)


def segments(plan, clocks=SEGMENT_CLOCKS, hold_every=HOLD_EVERY):
    """Segments of (code, half) points. A code reaches vout in the p1 where it is
    loaded, so each segment reads one clock less than it lasts. INT2 is held
    for one clock every few segments to keep vout within some 20 mV of vref,
    where the finite gain of opamp_trim does not enter."""
    parts, clock = [], FIRST_SEGMENT
    for index, (code, half) in enumerate(plan):
        hold = index % hold_every == 0
        length = clocks + (1 if hold else 0)
        parts.append(Segment(code, half, clock, length, hold))
        clock += length
    return parts


def run_clocks(parts):
    return parts[-1].first_clock + parts[-1].clocks


def trim_deck(corner, parts, name):
    text = circuit_text(corner)
    vdd = corner.vdd
    clocks = run_clocks(parts)
    lines = [bias_lines(text), clock_lines(text)]

    # logic levels, changed one register delay after the clock edge
    starts = [part.first_clock * PERIOD + EDGE for part in parts]
    hold2 = []
    for part, start in zip(parts, starts):
        if part.hold:
            hold2 += [(start, 1), ((part.first_clock + 1) * PERIOD + HOLD_RELEASE, 0)]
    lines.append(logic_line("hold1", pwl([(RELEASE, 0)], vdd, 1), ("hold1", "hold1b"), text))
    lines.append(logic_line("hold2", pwl(hold2, vdd, 1), ("hold2", "hold2b"), text))
    lines.append(logic_line("cal", f"{vdd}", ("cal", "calb"), text))
    for bit in range(BITS):
        wave = pwl([(t, (part.code >> bit) & 1) for t, part in zip(starts, parts)],
                   vdd, (parts[0].code >> bit) & 1)
        lines.append(logic_line(f"t{bit}", wave, (f"t{bit}", f"nc_t{bit}"), text))
    wave = pwl([(t, part.half) for t, part in zip(starts, parts)], vdd, parts[0].half)
    lines.append(logic_line("half", wave, ("half", "nc_half"), text))
    lines.append(logic_line("az", "0", ("az", "azb"), text))
    lines.append(logic_line("strobe", "0", ("strobe", "nc_strobe"), text))

    # integrators
    phases = {port: port for port in CLOCK_PORTS}
    nodes = dict(phases, vin="vin", vref="vref", vfb="vref", v1="v1", cal="cal",
                 calb="calb", hold="hold1", holdb="hold1b", nb_in="nb_in",
                 vdd="vdd", vss="0")
    lines.append("rin vref vin 1k")
    lines.append(instance("xint1", "int1", text, nodes))
    nodes = dict(phases, v1="v1", vref="vref", vout="vout", hold="hold2",
                 holdb="hold2b", nb_out="nb_out", half="half", vdd="vdd", vss="0",
                 **{f"t{bit}": f"t{bit}" for bit in range(BITS)})
    lines.append(instance("xint2", "int2", text, nodes))

    # loads on vout: converter, comparator and a copy of the K6 branch
    lines.append("xcsar vout 0 cap_cmim w=25.82u l=25.82u")
    nodes = dict(phases, inp="vout", inn="vref", az="az", azb="azb", strobe="strobe",
                 out="cmp", nbias="nb_cmp", vdd="vdd", vss="0")
    lines.append(instance("xcmp", "comparator", text, nodes))
    lines.append("cl_cmp cmp 0 20f")
    k6 = cap_line(text, "xc6")
    for label, a, b, on, off in (("in", "vout", "k6l", "p2", "p2b"),
                                 ("gnd", "vref", "k6l", "p1", "p1b"),
                                 ("rg", "k6r", "vref", "p2e", "p2eb"),
                                 ("rs", "k6r", "vref", "p1e", "p1eb")):
        lines.append(instance(f"xk6_{label}", "tgate", text,
                              {"a": a, "b": b, "en": on, "enb": off, "vdd": "vdd",
                               "vss": "0"}))
    lines.append(f"xc6_load k6r k6l cap_cmim {k6}")
    lines.append("cw_k6l k6l 0 5f\ncw_k6r k6r 0 5f")

    tstop = (clocks + 1) * PERIOD
    lines.append(f"""
.control
set num_threads=1
save v(v1) v(vout) v(vref)
tran 5n {tstop:.4g} 0 20n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(v1) v(vout) v(vref)
.endc
""")
    deck = corner.folder / f"{name}.sp"
    write_deck(deck, corner, f"INT1 and INT2 with their loads, {len(parts)} trim codes",
               {}, "\n".join(lines), levels=LEVEL_FILES, harness=False)
    return deck


def clock_samples(record, node, clocks, instant):
    time = record["time"]
    instants = np.arange(clocks) * PERIOD + instant
    if instants[-1] > time[-1]:
        raise MeasurementError(f"record ends at {time[-1]:.3g} s, before clock {clocks - 1}")
    return np.interp(instants, time, record[node])


def settled_value(samples, ratio_guess):
    """Final value of a first-order settling sequence s[k] = final + a r^k."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 6 or not np.all(np.isfinite(samples)):
        raise MeasurementError("need six or more finite samples to fit the settling")
    index = np.arange(samples.size)
    scale = max(float(np.ptp(samples)), 1e-6)

    def residual(parameters):
        final, amplitude, ratio = parameters
        return final + amplitude * ratio ** index - samples

    start = (samples[-1], samples[0] - samples[-1], ratio_guess)
    solution = least_squares(residual, start, bounds=([-np.inf, -np.inf, 0.3], [np.inf, np.inf, 0.98]),
                             x_scale=(scale, scale, 0.1))
    if not solution.success:
        raise MeasurementError(f"settling fit failed: {solution.message}")
    final, amplitude, ratio = solution.x
    return float(final), float(ratio), float(np.max(np.abs(solution.fun)))


@dataclass
class TrimRecord:
    int1_settled: float        # V1 - vref at the end of p2, INT1 settled, V
    int1_ratio: float          # INT1 settling ratio per clock
    int1_residual: float       # largest misfit of INT1's settling, V
    points: list               # (code, half) per segment
    offsets: list              # INT2 offset per segment, V
    spread: float              # largest spread of one segment's clock estimates, V
    output_step: float         # vout at the end of p1 minus vout at the end of p2 before, V
    vout_excursion: float      # largest |vout - vref| at the end of p1, V


def trim_record(record, parts, caps):
    """INT2's offset per segment and INT1's settled output from a trim run record."""
    clocks = run_clocks(parts)
    vref_p1 = clock_samples(record, "v(vref)", clocks, END_P1)
    vref_p2 = clock_samples(record, "v(vref)", clocks, END_P2)
    vout_p1 = clock_samples(record, "v(vout)", clocks, END_P1) - vref_p1
    vout_p2 = clock_samples(record, "v(vout)", clocks, END_P2) - vref_p2
    v1_p2 = clock_samples(record, "v(v1)", clocks, END_P2) - vref_p2

    # each segment's estimate from every clock that integrates at its code
    estimates, steps = [], []
    for part in parts:
        clock = part.clocks_read()
        if clock.size == 0:
            raise MeasurementError(f"segment at clock {part.first_clock} reads no clock")
        estimates.append((vout_p1[clock + 1] - vout_p1[clock]) / caps.k5 + v1_p2[clock])
        steps.extend(vout_p1[clock + 1] - vout_p2[clock])

    points = [(part.code, part.half) for part in parts]
    offsets = [float(np.mean(values)) for values in estimates]
    spread = max(float(np.ptp(values)) for values in estimates)

    first = int(np.ceil(RELEASE / PERIOD))
    final, ratio, residual = settled_value(v1_p2[first:], 1 / (1 + caps.k4))
    return TrimRecord(int1_settled=final, int1_ratio=ratio, int1_residual=residual,
                      points=points, offsets=offsets, spread=spread,
                      output_step=float(np.mean(steps)),
                      vout_excursion=float(np.max(np.abs(vout_p1[FIRST_SEGMENT:]))))


def run_with_fallback(deck, folder):
    """Run a deck without XSPICE; after 'timestep too small' run it once more
    with trtol at 1, which xtrtol does not reach without XSPICE."""
    try:
        return run(deck, folder)
    except SimulationError:
        logs = [path.read_text().lower() for path in folder.glob(f"{deck.stem}*.log")]
        if not any("timestep too small" in text for text in logs):
            raise
    text = deck.read_text()
    fallback = deck.with_name(f"{deck.stem}_trtol1.sp")
    fallback.write_text(text.replace("\n.control\n", "\n.option trtol=1\n.control\n", 1))
    return run(fallback, folder)


def trim_run(corner, plan, name="trim_run", clocks=SEGMENT_CLOCKS):
    parts = segments(plan, clocks)
    deck = trim_deck(corner, parts, name)
    run_with_fallback(deck, corner.folder)
    record = read_wrdata(corner.folder / f"{name}.txt")
    return trim_record(record, parts, capacitors())


def model_from_record(trim, count=None):
    """Offset model from the INT2 offsets of the first count segments of a trim run."""
    count = len(trim.points) if count is None else count
    curve, residual = fit_trim(trim.points[:count], trim.offsets[:count])
    model = OffsetModel(caps=capacitors(), int1_settled=trim.int1_settled, trim=curve,
                        output_step=trim.output_step)
    return model, residual


def offset_model(corner):
    """Offset model of one corner and seed from one trim run."""
    trim = trim_run(corner, WEIGHT_PLAN)
    model, _ = model_from_record(trim)
    return model


# ------------------------------------------------------------------------------
# Comparator offset with the logic's auto-zero and strobe timing
# ------------------------------------------------------------------------------
# One decision per transient: az over the clocks that the logic gives it, then
# the gap and the strobe, with the input held at vref + level from a 1 kOhm
# source loaded by the converter's 1 pF. The input level is bisected between
# runs of one ngspice process, so every decision sees the same mismatch draw.

COMPARATOR_LIMIT = 10e-3
COMPARATOR_STEPS = 12
LEAD_CLOCKS = 2


@dataclass(frozen=True)
class Timing:
    az_clocks: int            # az high, in clocks
    gap_clocks: int           # az low before strobe rises
    strobe_clocks: int        # strobe high; the logic reads cmp as it falls

    def __post_init__(self):
        if self.az_clocks < 1 or self.gap_clocks < 0 or self.strobe_clocks < 1:
            raise MeasurementError(f"no auto-zero and strobe sequence in {self}")


def comparator_deck(corner, timing, name):
    text = circuit_text(corner)
    vdd = corner.vdd
    ports = subckt_ports(text, "comparator")
    clocked = any(port in CLOCK_PORTS for port in ports)
    # vref through the reference's own 1 kOhm, as in the comparator bench: behind
    # 50 Ohm and 30 fF alone the latch's kick stops ngspice at slow_cold with
    # 'timestep too small' at vref
    lines = [bias_lines(text).replace("rref     vref_s  vref    50", "rref     vref_s  vref    1k")]
    if clocked:
        lines.append(clock_lines(text))

    az_rise = LEAD_CLOCKS * PERIOD + EDGE
    az_fall = az_rise + timing.az_clocks * PERIOD
    strobe_rise = az_fall + timing.gap_clocks * PERIOD
    strobe_fall = strobe_rise + timing.strobe_clocks * PERIOD
    read = strobe_fall - EDGE - 1e-9
    lines.append(logic_line("az", pwl([(az_rise, 1), (az_fall, 0)], vdd, 0), ("az", "azb"),
                            text))
    lines.append(logic_line("strobe", pwl([(strobe_rise, 1), (strobe_fall, 0)], vdd, 0),
                            ("strobe", "nc_strobe"), text))
    lines.append("vcin_src vcin_s 0 {vref}\nrcin vcin_s vcin 1k")
    lines.append("xcsar vcin 0 cap_cmim w=25.82u l=25.82u")
    nodes = {port: port for port in CLOCK_PORTS}
    nodes.update(inp="vcin", inn="vref", az="az", azb="azb", strobe="strobe", out="cmp",
                 nbias="nb_cmp", vdd="vdd", vss="0")
    lines.append(instance("xcmp", "comparator", text, nodes))
    lines.append("cl_cmp cmp 0 20f")

    tstop = strobe_fall + PERIOD / 2
    half_vdd = vdd / 2
    lines.append(f"""
.control
set num_threads=1
save v(cmp)
set lo = -{COMPARATOR_LIMIT}
set hi = {COMPARATOR_LIMIT}
let level = {corner.vref} - {COMPARATOR_LIMIT}
alter vcin_src dc = $&level
tran 5n {tstop:.6g} 0 50n
meas tran low_end find v(cmp) at={read:.6g}
echo "low_end = $&low_end"
let level = {corner.vref} + {COMPARATOR_LIMIT}
alter vcin_src dc = $&level
tran 5n {tstop:.6g} 0 50n
meas tran high_end find v(cmp) at={read:.6g}
echo "high_end = $&high_end"
repeat {COMPARATOR_STEPS}
  let middle = ($lo + $hi) / 2
  let level = {corner.vref} + middle
  set middle_v = "$&middle"
  alter vcin_src dc = $&level
  tran 5n {tstop:.6g} 0 50n
  meas tran decision find v(cmp) at={read:.6g}
  echo "bisect $middle_v $&decision"
  if decision > {half_vdd}
    set hi = $middle_v
  else
    set lo = $middle_v
  end
end
echo "offset_low = $lo"
echo "offset_high = $hi"
.endc
""")
    deck = corner.folder / f"{name}.sp"
    write_deck(deck, corner, "comparator offset with the logic's timing", {},
               "\n".join(lines), levels=LEVEL_FILES, harness=False)
    return deck


def comparator_result(text, vdd):
    """Input offset of the comparator from the log of its bisection, V."""
    found = {}
    decisions = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in (
                "low_end", "high_end", "offset_low", "offset_high"):
            try:
                found[fields[0]] = float(fields[2])
            except ValueError as error:
                raise MeasurementError(f"comparator log: {line!r}") from error
        elif len(fields) == 3 and fields[0] == "bisect":
            decisions.append((float(fields[1]), float(fields[2])))
    missing = {"low_end", "high_end", "offset_low", "offset_high"} - set(found)
    if missing or len(decisions) != COMPARATOR_STEPS:
        raise MeasurementError(f"comparator log incomplete: missing {sorted(missing)}, "
                               f"{len(decisions)} of {COMPARATOR_STEPS} decisions")
    for value in [found["low_end"], found["high_end"]] + [d for _, d in decisions]:
        if 0.2 * vdd < value < 0.8 * vdd:
            raise MeasurementError(f"comparator output {value:.3f} V is no logic level")
    if not (found["low_end"] < vdd / 2 < found["high_end"]):
        raise MeasurementError(
            f"comparator offset beyond +-{COMPARATOR_LIMIT * 1e3:g} mV or decision inverted")
    return (found["offset_low"] + found["offset_high"]) / 2


def comparator_offset(corner, timing, name="comparator"):
    deck = comparator_deck(corner, timing, name)
    try:
        return comparator_result(run_with_fallback(deck, corner.folder), corner.vdd)
    except SimulationError:
        logs = [path.read_text().lower() for path in corner.folder.glob(f"{name}*.log")]
        if not any("timestep too small" in text for text in logs):
            raise

    # Two of 20 seeds at slow_cold still stopped at the latch's firing with
    # vref behind 1 kOhm, and ran through behind the top cell's own 50 Ohm,
    # where two others stop, so the other one is tried before the seed counts
    # as failed. The two decks have not been compared on a seed where both run
    # through, so such a seed's threshold is the one behind the top cell's own
    # 50 Ohm rather than the bench's 1 kOhm.
    text = deck.read_text()
    if "rref     vref_s  vref    1k" not in text:
        raise SimulationError(f"{deck.name}: no 1 kOhm reference resistor to change")
    fallback = deck.with_name(f"{name}_vref50.sp")
    fallback.write_text(text.replace("rref     vref_s  vref    1k", "rref     vref_s  vref    50", 1))
    return comparator_result(run_with_fallback(fallback, corner.folder), corner.vdd)
