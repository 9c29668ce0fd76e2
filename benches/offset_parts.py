# ------------------------------------------------------------------------------
# offset_parts.py    decks and records behind the offset model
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

# segments of the clocked trim runs
FIRST_SEGMENT = 3
SEGMENT_CLOCKS = 2
HOLD_EVERY = 4
HOLD_RELEASE = 0.1e-6     # INT2 hold release into the second clock of a held segment
AZ_AT_START = 0.1e-6      # comparator auto-zero after the operating point

# Every bit alone from both ends of the range, low and high codes in turn so
# that vout swings about vref, and the half cell either side of the middle.
WEIGHT_PLAN = [(0, 0), (CODES - 1, 0)]
WEIGHT_PLAN += [point for bit in range(BITS)
                for point in (((1 << bit), 0), (CODES - 1 - (1 << bit), 0))]
WEIGHT_PLAN += [(MIDDLE_CODE, 1), (MIDDLE_CODE - 1, 1)]

# The three codes whose clocked offsets place the DC trim curve, two segments
# of three clocks each, read in their last clock. The codes alternate, so vout
# swings about one level and INT2 is held in the first segment only. INT1 is
# released in the first clock, which leaves 19 samples of its settling in the
# run's 20 clocks.
SHIFT_CODES = ((0, 0), (CODES - 1, 0), (MIDDLE_CODE, 0))
SHIFT_PLAN = list(SHIFT_CODES) * 2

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

RUNNING_CLOCK = "pulse(0 {vdd} 0 2n 2n 498n 1u)"

PHASE_LOADS = "\n".join(f"cw_{port} {port} 0 30f" for port in CLOCK_PORTS[1:])


def bias_lines(text):
    return SUPPLY + instance("xbias", "bias", text, {"ibias": "ibias", "nb_in": "nb_in",
                                                     "nb_out": "nb_out", "nb_cmp": "nb_cmp",
                                                     "vdd": "vdd", "vss": "0"}) + "\n"


def clock_lines(text, wave=RUNNING_CLOCK):
    clocks = {port: port for port in CLOCK_PORTS}
    clocks.update(vdd="vdd", vss="0")
    return (f"\nvclk     clk_s   0       {wave}\nrclk     clk_s   clk     1k\n"
            f"cw_clk   clk     0       20f\n"
            + instance("xclkgen", "clkgen", text, clocks) + "\n" + PHASE_LOADS + "\n")


# ------------------------------------------------------------------------------
# Bench circuit of a seed
# ------------------------------------------------------------------------------
# INT1 and INT2 with their real neighbours: INT1's op amp drives the real K5,
# INT1's K6 input is tied to its reference, and vout drives a copy of the K6
# branch, the comparator and the converter's 1 pF. Every deck of a seed
# places these devices in this order and changes only its sources. The kit
# draws a sample for each device in the order that the netlist expands them,
# so the decks of one seed simulate the same devices (see draw_text).

@dataclass(frozen=True)
class Drive:
    clock: str                 # clock source waveform
    hold1: str
    hold2: str
    cal: str
    bits: tuple                # t0 to t5
    half: str
    az: str
    strobe: str
    int1_reference: str = "vref"   # INT1's reference and K6 input
    extra: str = ""            # more bench sources, no devices


def bench_circuit(text, drive):
    if len(drive.bits) != BITS:
        raise SimulationError(f"{len(drive.bits)} trim bit sources, not {BITS}")
    lines = [bias_lines(text), clock_lines(text, drive.clock)]

    # logic levels through the logic's buffers
    lines.append(logic_line("hold1", drive.hold1, ("hold1", "hold1b"), text))
    lines.append(logic_line("hold2", drive.hold2, ("hold2", "hold2b"), text))
    lines.append(logic_line("cal", drive.cal, ("cal", "calb"), text))
    for bit, wave in enumerate(drive.bits):
        lines.append(logic_line(f"t{bit}", wave, (f"t{bit}", f"nc_t{bit}"), text))
    lines.append(logic_line("half", drive.half, ("half", "nc_half"), text))
    lines.append(logic_line("az", drive.az, ("az", "azb"), text))
    lines.append(logic_line("strobe", drive.strobe, ("strobe", "nc_strobe"), text))

    # integrators
    phases = {port: port for port in CLOCK_PORTS}
    reference = drive.int1_reference
    nodes = dict(phases, vin="vin", vref=reference, vfb=reference, v1="v1", cal="cal",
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
    if drive.extra:
        lines.append(drive.extra)
    return "\n".join(lines)


def static_level(vdd, level):
    return f"{vdd * level:.6g}"


# ------------------------------------------------------------------------------
# Time step through the fast events
# ------------------------------------------------------------------------------
# Some 20 ns after each clock edge a ramp of the clock generator trips its
# NAND gate, and some 300 ns after the strobe edge the latch's delay ramp
# fires it. The time step grows on those slow ramps, and where a long step
# landed on the trip, Newton failed at every shorter step that followed and
# the run stopped with 'timestep too small', naming vref (design notes,
# offset model and calibration). A source that drives nothing puts
# breakpoints through those windows, which bounds the step there at every
# seed and corner.

CLOCK_MARKS = (6e-9, 36e-9, 3e-9)       # after each clock edge: first, last, spacing
STROBE_MARKS = (150e-9, 450e-9, 10e-9)  # after each strobe edge


def marks(windows):
    """Bench lines of a source with a breakpoint at every instant of the windows,
    each window given as (start, (first, last, spacing))."""
    instants = []
    for start, (first, last, spacing) in windows:
        count = int(round((last - first) / spacing)) + 1
        instants += [start + first + index * spacing for index in range(count)]
    instants = sorted(set(round(instant, 15) for instant in instants))
    if not instants or instants[0] <= 0:
        raise SimulationError("no breakpoint window after time zero")
    points = ["0 0"] + [f"{instant:.9g} {index % 2}" for index, instant in
                        enumerate(instants, start=1)]
    return f"vmark    mark    0       pwl({' '.join(points)})\nrmark    mark    0       1k"


def clock_edges(clocks):
    return [clock * PERIOD + edge for clock in range(clocks) for edge in (0.0, PERIOD / 2)]


# ------------------------------------------------------------------------------
# Mismatch draw of a deck
# ------------------------------------------------------------------------------
# Each deck lists every MOS device's threshold and current-factor samples and
# drawn size, and every capacitor's value, after its analysis (a capacitor's
# value is set up only then). The rppd samples are not listed, but they come
# from the same sequence of random numbers, so a shift in them would shift
# every device listed after them. Elements at the top level are the bench's
# own sources and wire loads and are left out of the comparison.

DRAW_BEGIN = "draw begin"
DRAW_END = "draw end"
DRAW_LIST = f"""set width=1000
echo "{DRAW_BEGIN}"
show n : delvto factuo w l
show c : capacitance
echo "{DRAW_END}"
"""
DRAW_ROWS = ("model", "delvto", "factuo", "w", "l", "capacitance")


def draw_text(log):
    """The circuit's devices that a deck listed, in order, each as its name and
    the values listed for it."""
    lines = log.splitlines()
    try:
        begin = lines.index(DRAW_BEGIN)
        end = lines.index(DRAW_END, begin)
    except ValueError as error:
        raise MeasurementError("log holds no device list") from error

    devices, names, rows = [], None, {}

    def close():
        for column, name in enumerate(names or []):
            values = tuple((row, cells[column]) for row, cells in rows.items())
            if any(len(cells) != len(names) for cells in rows.values()):
                raise MeasurementError(f"device list: a row of {name}'s block is short")
            if "." in name:
                devices.append((name, values))

    for line in lines[begin + 1:end]:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            close()
            names, rows = fields[1:], {}
        elif fields[0] in DRAW_ROWS and names is not None:
            rows[fields[0]] = fields[1:]
        elif fields[0].endswith(":"):
            close()
            names, rows = None, {}
        else:
            raise MeasurementError(f"device list: {line.strip()!r}")
    close()

    listed = {row for _, values in devices for row, _ in values}
    if not {"delvto", "factuo", "capacitance"} <= listed:
        raise MeasurementError("device list without MOS samples or capacitors")
    try:
        capacitances = [float(value) for _, values in devices for row, value in values
                        if row == "capacitance"]
    except ValueError as error:
        raise MeasurementError(f"capacitor value in the device list: {error}") from error
    if not all(np.isfinite(capacitances)) or min(capacitances) < 0 or max(capacitances) <= 0:
        raise MeasurementError("device list of capacitors without values")
    return devices


def check_same_draw(first, second, names):
    if first != second:
        count = sum(1 for a, b in zip(first, second) if a != b) + abs(len(first) - len(second))
        raise MeasurementError(f"{names[0]} and {names[1]} simulate different devices; "
                               f"{count} of {max(len(first), len(second))} listed differ")


# ------------------------------------------------------------------------------
# Clocked trim runs
# ------------------------------------------------------------------------------
# INT1's K6 input is tied to vref, so INT1 settles on its own pole (5.6 clocks)
# to D1 while its op amp drives the real K5. INT2 then integrates without
# damping: each clock vout moves by K5 (Vos2 - V1), which gives INT2's offset
# at a code in one clock.

@dataclass(frozen=True)
class Segment:
    code: int
    half: int
    first_clock: int
    clocks: int
    hold: bool
    skip: int = 0              # clocks left unread after the code is loaded

    def clocks_read(self):
        """Clocks whose p2 integrates at this code, with vout read before and after."""
        first = self.first_clock + max(1 if self.hold else 0, self.skip)
        return np.arange(first, self.first_clock + self.clocks - 1)


def segments(plan, clocks=SEGMENT_CLOCKS, hold_every=HOLD_EVERY, first=FIRST_SEGMENT, skip=0):
    """Segments of (code, half) points. A code reaches vout in the p1 where it is
    loaded, so each segment reads one clock less than it lasts. INT2 is held
    for one clock every few segments to keep vout within some 20 mV of vref,
    where the finite gain of opamp_trim does not enter."""
    parts, clock = [], first
    for index, (code, half) in enumerate(plan):
        hold = index % hold_every == 0
        length = clocks + (1 if hold else 0)
        parts.append(Segment(code, half, clock, length, hold, skip))
        clock += length
    return parts


def run_clocks(parts):
    return parts[-1].first_clock + parts[-1].clocks


@dataclass(frozen=True)
class Schedule:
    clocks: int = SEGMENT_CLOCKS
    hold_every: int = HOLD_EVERY
    first: int = FIRST_SEGMENT     # clock of the first segment
    release: float = RELEASE       # INT1 hold release, s
    skip: int = 0                  # clocks left unread after each code is loaded

    def segments(self, plan):
        return segments(plan, self.clocks, self.hold_every, self.first, self.skip)


# The trim ladder takes most of a microsecond to settle after a code step, and
# the clock that integrates right after the load reads vout in p1 before it
# has, with the error multiplied by 1/K5 (design notes, offset model and
# calibration). The short run therefore reads the last clock of each segment
# only.
SHIFT_SCHEDULE = Schedule(clocks=3, hold_every=len(SHIFT_PLAN), first=1, release=0.25e-6,
                          skip=1)

# trtol at 1, as ngspice sets it in every deck with the logic. At its default
# of 7, INT1's settled value came out 0.07 LSB (typ) and 0.12 LSB (fast) from
# a converged run (design notes, offset model and calibration).
SHIFT_OPTIONS = ".options trtol=1"


def trim_drive(parts, vdd, release=RELEASE):
    starts = [part.first_clock * PERIOD + EDGE for part in parts]
    hold2 = []
    for part, start in zip(parts, starts):
        if part.hold:
            hold2 += [(start, 1), ((part.first_clock + 1) * PERIOD + HOLD_RELEASE, 0)]
    bits = tuple(pwl([(t, (part.code >> bit) & 1) for t, part in zip(starts, parts)],
                     vdd, (parts[0].code >> bit) & 1) for bit in range(BITS))
    edges = clock_edges(run_clocks(parts) + 1)
    # az is high at the operating point only, so that no comparator node floats
    # there; at fast the converged setting found no operating point with az low
    return Drive(clock=RUNNING_CLOCK, hold1=pwl([(release, 0)], vdd, 1),
                 hold2=pwl(hold2, vdd, 1), cal=static_level(vdd, 1), bits=bits,
                 half=pwl([(t, part.half) for t, part in zip(starts, parts)], vdd,
                          parts[0].half),
                 az=pwl([(AZ_AT_START, 0)], vdd, 1), strobe="0",
                 extra=marks([(edge, CLOCK_MARKS) for edge in edges]))


def recorded_deck(corner, drive, tstop, name, title, options, tmax):
    """A deck of the bench circuit that records V1, vout and vref in name.txt
    and lists its devices."""
    body = bench_circuit(circuit_text(corner), drive)
    body += f"""
{options}
.control
set num_threads=1
save v(v1) v(vout) v(vref)
tran 5n {tstop:.4g} 0 {tmax:.4g}
{DRAW_LIST}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(v1) v(vout) v(vref)
.endc
"""
    deck = corner.folder / f"{name}.sp"
    write_deck(deck, corner, title, {}, body, levels=LEVEL_FILES, harness=False)
    return deck


def trim_deck(corner, parts, name, options="", tmax=20e-9, release=RELEASE):
    return recorded_deck(corner, trim_drive(parts, corner.vdd, release),
                         (run_clocks(parts) + 1) * PERIOD, name,
                         f"INT1 and INT2 with their loads, {len(parts)} trim codes", options, tmax)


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
    spread: float              # largest spread of the estimates of one point, V
    output_step: float         # vout at the end of p1 minus vout at the end of p2 before, V
    vout_excursion: float      # largest |vout - vref| at the end of p1, V

    def point_offsets(self):
        """Mean INT2 offset of each point, over the segments that hold it."""
        groups = {}
        for point, offset in zip(self.points, self.offsets):
            groups.setdefault(tuple(point), []).append(offset)
        return {point: float(np.mean(values)) for point, values in groups.items()}


def trim_record(record, parts, caps, release=RELEASE):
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
    by_point = {}
    for point, values in zip(points, estimates):
        by_point.setdefault(point, []).extend(values)
    spread = max(float(np.ptp(values)) for values in by_point.values())

    first = int(np.ceil(release / PERIOD))
    final, ratio, residual = settled_value(v1_p2[first:], 1 / (1 + caps.k4))
    return TrimRecord(int1_settled=final, int1_ratio=ratio, int1_residual=residual,
                      points=points, offsets=offsets, spread=spread,
                      output_step=float(np.mean(steps)),
                      vout_excursion=float(np.max(np.abs(vout_p1[parts[0].first_clock:]))))


def clocked_run(corner, plan, name, schedule=Schedule(), options="", tmax=20e-9):
    """A clocked trim run of the plan's points, and the deck's device list."""
    parts = schedule.segments(plan)
    deck = trim_deck(corner, parts, name, options, tmax, schedule.release)
    log = run(deck, corner.folder)
    record = read_wrdata(corner.folder / f"{name}.txt")
    return trim_record(record, parts, capacitors(), schedule.release), draw_text(log)


def trim_run(corner, plan, name="trim_run", clocks=SEGMENT_CLOCKS):
    return clocked_run(corner, plan, name, Schedule(clocks=clocks))[0]


def model_from_record(trim, count=None):
    """Offset model from the INT2 offsets of the first count segments of a trim run."""
    count = len(trim.points) if count is None else count
    curve, residual = fit_trim(trim.points[:count], trim.offsets[:count])
    model = OffsetModel(caps=capacitors(), int1_settled=trim.int1_settled, trim=curve,
                        output_step=trim.output_step)
    return model, residual


# ------------------------------------------------------------------------------
# DC trim curve: clock stopped in p1, both integrators held
# ------------------------------------------------------------------------------
# Each op amp follows vref with its own offset, and the trim inputs step from
# point to point in one transient, because every operating point of this
# circuit needs gmin stepping, while a code step of a running transient
# settles in a few dozen time points. The comparator sits in auto-zero, so
# that none of its nodes floats.

DC_WINDOW = 1e-6          # per point
DC_READ = 0.95            # read at this share of the window


def dc_drive(plan, vdd):
    starts = [index * DC_WINDOW + EDGE for index in range(1, len(plan))]
    first_code, first_half = plan[0]
    bits = tuple(pwl([(t, (code >> bit) & 1) for t, (code, _) in zip(starts, plan[1:])],
                     vdd, (first_code >> bit) & 1) for bit in range(BITS))
    return Drive(clock=static_level(vdd, 1), hold1=static_level(vdd, 1),
                 hold2=static_level(vdd, 1), cal=static_level(vdd, 1), bits=bits,
                 half=pwl([(t, half) for t, (_, half) in zip(starts, plan[1:])], vdd,
                          first_half),
                 az=static_level(vdd, 1), strobe="0")


def dc_deck(corner, plan, name, options="", tmax=100e-9):
    return recorded_deck(corner, dc_drive(plan, corner.vdd), len(plan) * DC_WINDOW, name,
                         f"INT1 and INT2 held, clock stopped, {len(plan)} trim codes",
                         options, tmax)


@dataclass
class DcRecord:
    points: list               # (code, half)
    offsets: list              # vout - vref, INT2 as a follower, V
    int1: float                # V1 - vref, INT1 as a follower, V


def dc_record(record, plan):
    time = record["time"]
    instants = (np.arange(len(plan)) + DC_READ) * DC_WINDOW
    if instants[-1] > time[-1]:
        raise MeasurementError(f"record ends at {time[-1]:.3g} s, before point {len(plan) - 1}")
    vref = np.interp(instants, time, record["v(vref)"])
    vout = np.interp(instants, time, record["v(vout)"]) - vref
    v1 = np.interp(instants, time, record["v(v1)"]) - vref
    return DcRecord(points=list(plan), offsets=[float(value) for value in vout],
                    int1=float(np.mean(v1)))


def dc_run(corner, plan, name="dc_trim", options="", tmax=100e-9):
    deck = dc_deck(corner, plan, name, options, tmax)
    log = run(deck, corner.folder)
    return dc_record(read_wrdata(corner.folder / f"{name}.txt"), plan), draw_text(log)


# ------------------------------------------------------------------------------
# Offset model: the DC trim curve placed on the clocked offsets
# ------------------------------------------------------------------------------
# INT2's clocked offset is 8 to 10 % larger than its follower offset, as the
# capacitance on K5's switched plate, charged to the summing node's offset in
# every p2, would make it, and the switches' injected charge shifts it. The
# two also bend apart by up to 0.06 LSB over the range (shift_scale and
# shift_bend_lsb in runs/offset_check.csv). A quadratic through the clocked
# offsets at three codes takes the DC curve onto the clocked one.

SCALE_RANGE = (0.8, 1.4)
BEND_LIMIT = 0.5e-3       # largest quadratic part over +-25 mV of follower offset, V


@dataclass(frozen=True)
class Shift:
    coefficients: tuple        # clocked offset as a quadratic in the DC one, highest first

    def __call__(self, value):
        return float(np.polyval(self.coefficients, value))

    @property
    def scale(self):
        return float(self.coefficients[1])

    @property
    def offset(self):
        return float(self.coefficients[2])

    @property
    def bend(self):
        """Quadratic part at 25 mV of follower offset, V."""
        return float(self.coefficients[0] * 25e-3 ** 2)


def shift_between(dc, clocked, codes=SHIFT_CODES):
    """The quadratic that takes the DC offsets to the clocked ones at three points."""
    missing = [point for point in codes if point not in dc or point not in clocked]
    if missing:
        raise MeasurementError(f"no DC and clocked offset at {missing}")
    x = np.array([dc[point] for point in codes])
    y = np.array([clocked[point] for point in codes])
    if len(codes) != 3 or np.min(np.abs(np.subtract.outer(x, x))[np.triu_indices(3, 1)]) <= 0:
        raise MeasurementError("three codes of different DC offset are needed")
    coefficients = np.linalg.solve(np.vander(x, 3), y)
    shift = Shift(tuple(float(value) for value in coefficients))
    if not SCALE_RANGE[0] <= shift.scale <= SCALE_RANGE[1]:
        raise MeasurementError(f"clocked over DC offset scale {shift.scale:.4f} outside "
                               f"{SCALE_RANGE[0]} to {SCALE_RANGE[1]}")
    if abs(shift.bend) > BEND_LIMIT:
        raise MeasurementError(f"clocked offset bends {shift.bend * 1e3:.3f} mV from the DC "
                               f"one over 25 mV, more than {BEND_LIMIT * 1e3:g} mV")
    return shift


def shifted_model(dc, trim):
    """Offset model from the DC curve, placed on the clocked run's offsets."""
    shift = shift_between(dict(zip(map(tuple, dc.points), dc.offsets)), trim.point_offsets())
    curve, residual = fit_trim(dc.points, [shift(value) for value in dc.offsets])
    model = OffsetModel(caps=capacitors(), int1_settled=trim.int1_settled, trim=curve,
                        output_step=trim.output_step)
    return model, shift, residual


@dataclass
class ModelRuns:
    model: OffsetModel
    shift: Shift
    residual: float            # largest misfit of the trim curve, V at INT2
    dc: DcRecord
    trim: TrimRecord           # the short clocked run
    draw: list                 # devices of both decks, as draw_text gives them


def measure_model(corner):
    """The offset model from the DC trim curve, with the runs behind it. It is
    compared with the bench's own model by benches/offset_check.py."""
    dc, dc_draw = dc_run(corner, WEIGHT_PLAN)
    trim, trim_draw = clocked_run(corner, SHIFT_PLAN, "shift_run", SHIFT_SCHEDULE, SHIFT_OPTIONS)
    check_same_draw(dc_draw, trim_draw, ("the DC deck", "the clocked run"))
    model, shift, residual = shifted_model(dc, trim)
    return ModelRuns(model=model, shift=shift, residual=residual, dc=dc, trim=trim,
                     draw=dc_draw)


def offset_model(corner):
    """Offset model of one corner and seed, as the offset bench builds it."""
    trim, _ = clocked_run(corner, WEIGHT_PLAN, "trim_run")
    return model_from_record(trim)[0]


# ------------------------------------------------------------------------------
# Comparator offset with the logic's auto-zero and strobe timing
# ------------------------------------------------------------------------------
# The seed's own circuit, behind the 50 Ohm reference of the top cell. INT2's
# op amp holds vout with C_B in p1 while the latch fires and the logic reads
# it. The clock is stopped in p1 except for one clock inside each auto-zero,
# in which INT1, held as a follower of its own reference (vref plus a step),
# drives K5 and so moves vout. That clock is kept clear of the az edges,
# because an az edge within a nanosecond of a phase edge moved vout by
# amounts that differed from one decision to the next.
#
# One transient runs every decision. It stops before each of those clocks,
# where the control block bisects the held level of vout - vref from the
# decisions so far and sets INT1's reference for the next, because each new
# transient would first spend seconds on its operating point. The level that
# a step gives is predicted from the decision before (its p2 transfer, the
# clock's edge step and the drift of the hold), and the bisection then uses
# the level measured, not the level aimed at. The first decision aims at
# vref from the model's INT2 offset and, where a DC deck has given it, INT1's
# follower offset.

COMPARATOR_RANGE = 1e-3       # bisection bounds of vout - vref, V
COMPARATOR_CYCLES = 7
COMPARATOR_BRACKET = 50e-6    # widest final bracket, V
COMPARATOR_HOLD = 0.3e-6      # INT2 hold release, first decision only
COMPARATOR_STOP = 0.4e-6      # INT1's reference set, in p1
COMPARATOR_P2 = (0.5e-6, 1.0e-6)  # the clock that moves vout

# The hold drifts with the summing node's leakage, so the level is read close
# to the latch firing, which comes 270 to 370 ns after the strobe edge.
LEVEL_AFTER_STROBE = 200e-9


@dataclass(frozen=True)
class Timing:
    az_clocks: int            # az high, in clocks
    gap_clocks: int           # az low before strobe rises
    strobe_clocks: int        # strobe high; the logic reads cmp as it falls

    def __post_init__(self):
        if self.az_clocks < 2 or self.gap_clocks < 0 or self.strobe_clocks < 1:
            raise MeasurementError(f"no auto-zero and strobe sequence in {self}")

    @property
    def cycle_clocks(self):
        return self.az_clocks + self.gap_clocks + self.strobe_clocks


@dataclass(frozen=True)
class DecisionTimes:
    start: float               # az rises, and the strobe before falls
    stop: float                # INT1's reference set
    pre: float                 # vout read before the clock that moves it
    az_fall: float
    strobe_rise: float
    strobe_fall: float
    level: float               # held vout read after the strobe, before the latch fires
    read: float                # cmp read as the logic reads it


def decision_times(timing, index):
    start = index * timing.cycle_clocks * PERIOD
    az_fall = start + timing.az_clocks * PERIOD + EDGE
    strobe_rise = az_fall + timing.gap_clocks * PERIOD
    strobe_fall = strobe_rise + timing.strobe_clocks * PERIOD
    return DecisionTimes(start=start, stop=start + COMPARATOR_STOP,
                         pre=start + COMPARATOR_STOP - 10e-9, az_fall=az_fall,
                         strobe_rise=strobe_rise, strobe_fall=strobe_fall,
                         level=strobe_rise + LEVEL_AFTER_STROBE,
                         read=strobe_fall - EDGE - 1e-9)


def comparator_drive(timing, vdd, code, half, cycles):
    clock, az, strobe, windows = [], [], [], []
    for index in range(cycles):
        times = decision_times(timing, index)
        clock += [(times.start + COMPARATOR_P2[0], 0), (times.start + COMPARATOR_P2[1], 1)]
        windows += [(times.start + edge, CLOCK_MARKS) for edge in COMPARATOR_P2]
        windows.append((times.strobe_rise, STROBE_MARKS))
        if index:
            az.append((times.start + EDGE, 1))
        az.append((times.az_fall, 0))
        strobe += [(times.strobe_rise, 1), (times.strobe_fall, 0)]
    extra = ("vref1_src vref1_s 0       {vref}\nvlevel   vref1_x vref1_s 0\n"
             "rref1    vref1_x vref1   50\ncw_vref1 vref1   0       30f\n" + marks(windows))
    # az and both holds are high at the operating point, so that no node floats there
    return Drive(clock=pwl(clock, vdd, 1, rise=2e-9), hold1=static_level(vdd, 1),
                 hold2=pwl([(COMPARATOR_HOLD, 0)], vdd, 1), cal=static_level(vdd, 1),
                 bits=tuple(static_level(vdd, (code >> bit) & 1) for bit in range(BITS)),
                 half=static_level(vdd, half), az=pwl(az, vdd, 1), strobe=pwl(strobe, vdd, 0),
                 int1_reference="vref1", extra=extra)


def comparator_control(timing, vdd, k5, cycles, first_step):
    """Control block: one transient, stopped before each decision's clock.
    first_step is INT2's clocked offset minus INT1's follower offset, V."""
    times = [decision_times(timing, index) for index in range(cycles)]
    tstop = times[-1].read + 1e-9
    stops = "\n".join(f"stop when time = {t.stop:.9g}" for t in times)
    period = timing.cycle_clocks * PERIOD
    first = times[0]
    return f"""
.control
set num_threads=1
save v(vout) v(vref) v(cmp)
let lo = -{COMPARATOR_RANGE}
let hi = {COMPARATOR_RANGE}
let x = 0
let g = 0
let k = 0
{stops}
tran 5n {tstop:.9g} 0 1u
while k < {cycles}
  let tpre = k * {period:.9g} + {first.pre:.9g}
  meas tran pre_out find v(vout) at=$&tpre
  meas tran pre_ref find v(vref) at=$&tpre
  let pre_now = pre_out - pre_ref
  if k > 0
    let tlev = (k - 1) * {period:.9g} + {first.level:.9g}
    let tread = (k - 1) * {period:.9g} + {first.read:.9g}
    meas tran lev_out find v(vout) at=$&tlev
    meas tran lev_ref find v(vref) at=$&tlev
    meas tran cmp_read find v(cmp) at=$&tread
    let level = lev_out - lev_ref
    let last = k - 1
    echo "decision $&last $&x $&pre_last $&level $&cmp_read"
    if cmp_read > {vdd / 2}
      if level < hi
        let hi = level
      end
    else
      if level > lo
        let lo = level
      end
    end
    let g = level - pre_last + {k5:.9g} * x
    let x = (pre_now + g - (lo + hi) / 2) / {k5:.9g}
  end
  if k = 0
    let x = {first_step:.9g} + pre_now / {k5:.9g}
  end
  let pre_last = pre_now
  alter vlevel dc = $&x
  let k = k + 1
  resume
end
let tlev = {cycles - 1} * {period:.9g} + {first.level:.9g}
let tread = {cycles - 1} * {period:.9g} + {first.read:.9g}
meas tran lev_out find v(vout) at=$&tlev
meas tran lev_ref find v(vref) at=$&tlev
meas tran cmp_read find v(cmp) at=$&tread
let level = lev_out - lev_ref
echo "decision {cycles - 1} $&x $&pre_last $&level $&cmp_read"
{DRAW_LIST}
.endc
"""


def comparator_deck(corner, timing, code, half, first_step, name, cycles=COMPARATOR_CYCLES):
    text = circuit_text(corner)
    body = bench_circuit(text, comparator_drive(timing, corner.vdd, code, half, cycles))
    body += comparator_control(timing, corner.vdd, capacitors().k5, cycles, first_step)
    deck = corner.folder / f"{name}.sp"
    write_deck(deck, corner, "comparator offset behind INT2 with the logic's timing", {},
               body, levels=LEVEL_FILES, harness=False)
    return deck


@dataclass
class ComparatorResult:
    offset: float              # vout - vref at which the decision turns, V
    bracket: float             # width of the final bracket, V
    levels: list               # vout - vref held at each decision, V
    decisions: list            # 1 where the comparator decided high


def comparator_result(text, vdd, cycles=COMPARATOR_CYCLES):
    """Input offset of the comparator from the decisions of its log."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "decision":
            continue
        if len(fields) != 6:
            raise MeasurementError(f"comparator log: {line!r}")
        try:
            index = int(fields[1])
            _, _, level, decision = (float(field) for field in fields[2:])
        except ValueError as error:
            raise MeasurementError(f"comparator log: {line!r}") from error
        if index in rows:
            raise MeasurementError(f"comparator log: decision {index} twice")
        rows[index] = (level, decision)
    if sorted(rows) != list(range(cycles)):
        raise MeasurementError(f"comparator log holds decisions {sorted(rows)}, "
                               f"not 0 to {cycles - 1}")

    levels, decisions = [], []
    for index in range(cycles):
        level, value = rows[index]
        if 0.2 * vdd < value < 0.8 * vdd or not np.isfinite(level):
            raise MeasurementError(f"decision {index}: output {value:.3f} V is no logic level")
        levels.append(level)
        decisions.append(int(value > vdd / 2))
    high = [level for level, decision in zip(levels, decisions) if decision]
    low = [level for level, decision in zip(levels, decisions) if not decision]
    if not high or not low:
        raise MeasurementError(
            f"comparator decided {'high' if high else 'low'} at every level: offset beyond "
            f"+-{COMPARATOR_RANGE * 1e3:g} mV or decision inverted")
    if min(high) <= max(low):
        raise MeasurementError(f"comparator decided high at {min(high) * 1e3:.4f} mV and low "
                               f"at {max(low) * 1e3:.4f} mV")
    bracket = min(high) - max(low)
    if bracket > COMPARATOR_BRACKET:
        raise MeasurementError(f"final bracket of {bracket * 1e6:.1f} uV, wider than "
                               f"{COMPARATOR_BRACKET * 1e6:g} uV")
    return ComparatorResult(offset=(min(high) + max(low)) / 2, bracket=bracket,
                            levels=levels, decisions=decisions)


def comparator_code(model):
    """The code whose output sits nearest vref with the half cell on, as in the
    last decisions of a calibration."""
    return int(np.argmin([abs(model.output(code, 1)) for code in range(CODES)]))


def comparator_offset(corner, timing, model, draw, int1_follower=0.0, name="comparator"):
    """Comparator offset of the seed whose offset model and device list are
    given; INT1's follower offset, where known, aims the first decision."""
    code = comparator_code(model)
    first_step = model.int2_offset(code, 1) - int1_follower
    deck = comparator_deck(corner, timing, code, 1, first_step, name)
    log = run(deck, corner.folder)
    check_same_draw(draw, draw_text(log), ("the trim decks", "the comparator deck"))
    return comparator_result(log, corner.vdd), code
