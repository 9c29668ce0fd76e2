# ------------------------------------------------------------------------------
# noise.py    output noise estimate from .noise and sampled kT/C
# ------------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

import numpy as np

from benches.offset_parts import cap_line, circuit_text, instance
from circtrimfilter.measure import MeasurementError
from circtrimfilter.model import (Capacitors, OpampNoise, capacitors, kelvin, output_noise,
                                  sampled_variance, tail_variance)
from circtrimfilter.spice import SimulationError, condition, corner_from_environment, run, write_deck

SWEEP_START = 10.0
SWEEP_STOP = 10e9
POINTS_PER_DECADE = 20
CAP_PROBE_HZ = 1e6

# the sample variance must have converged well inside the sweep
TOP_DECADE_SHARE = 0.1

# a biquad capacitor at the corner must stay near its typical value
CAP_CORNER_SPREAD = 0.3

CAPACITORS = ("c1", "c4", "c5", "c6", "ca", "cb")


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

# vnoise is the input that .noise asks for; it drives nothing
SUPPLY = """
vdd    vdd    0      {vdd}
vref   vref   0      {vref}
vnoise vnoise 0      dc 0 ac 1
"""


def switch(label, a, b, text):
    """A transmission gate held on, as in the stab benches."""
    return instance(label, "tgate", text, {"a": a, "b": b, "en": "vdd", "enb": "0",
                                           "vdd": "vdd", "vss": "0"})


def capacitor(label, a, b, text, name):
    return f"{label} {a} {b} cap_cmim {cap_line(text, name)}"


def branch(prefix, name, cap, left, right, text):
    """Switched capacitor cap between nodes left and right, each side through an on switch."""
    return "\n".join([
        switch(f"xs{name}l_{prefix}", left, f"{prefix}_{name}l", text),
        capacitor(f"x{name}_{prefix}", f"{prefix}_{name}r", f"{prefix}_{name}l", text, cap),
        switch(f"xs{name}r_{prefix}", f"{prefix}_{name}r", right, text),
        f"cw_{name}l_{prefix} {prefix}_{name}l 0 5f",
        f"cw_{name}r_{prefix} {prefix}_{name}r 0 5f",
    ])


def opamp_lines(prefix, cell, text):
    """Op amp with its own bias and feedback capacitor, summing node {prefix}_s, output {prefix}_v.

    Every copy has a bias block of its own: a shared nbias line couples the
    noise of one copy into the other.
    """
    line = "nb_in" if cell == "opamp" else "nb_out"
    bias = {"ibias": f"ibias_{prefix}", "nb_in": f"nb_in_{prefix}", "nb_out": f"nb_out_{prefix}",
            "nb_cmp": f"nb_cmp_{prefix}", "vdd": "vdd", "vss": "0"}
    nodes = {"inp": "vref", "inn": f"{prefix}_s", "out": f"{prefix}_v",
             "nbias": f"{line}_{prefix}", "vdd": "vdd", "vss": "0"}
    if cell == "opamp_trim":
        # code 32 with the half cell off, as in stab_out
        nodes.update({f"t{bit}": "0" for bit in range(5)}, t5="vdd", half="0")
    feedback = "xca" if cell == "opamp" else "xcb"
    return "\n".join([
        f"iref_{prefix} vdd ibias_{prefix} {{ibias}}",
        instance(f"xbias_{prefix}", "bias", text, bias),
        instance(f"xamp_{prefix}", cell, text, nodes),
        # DC path of the floating summing node; it resonates with the feedback
        # capacitor near 0.1 Hz, below the sweep
        f"ldc_{prefix} {prefix}_v {prefix}_s 1e12",
        capacitor(f"{feedback}_{prefix}", f"{prefix}_s", f"{prefix}_v", text, feedback),
        f"cw_s_{prefix} {prefix}_s 0 15f",
        f"cw_v_{prefix} {prefix}_v 0 20f",
    ])


def output_loads(prefix, node):
    """The SAR converter's 1 pF and the comparator input on vout."""
    return (f"xcsar_{prefix} {node} 0 cap_cmim w=25.82u l=25.82u\n"
            f"xccmp_{prefix} {node} 0 cap_cmim w=5.74u l=5.74u")


# ------------------------------------------------------------------------------
# Integrator phases
# ------------------------------------------------------------------------------
# INT1 integrates in p1 with K1, K6 and K4 on its summing node, and holds in
# p2 while V1 drives K5 into INT2's virtual ground (vref here). INT2
# integrates in p2 with K5 on its summing node while vout drives K6, and
# holds in p1 while vout is read. Each run reads the voltage that the phase
# end freezes: across K1 (the same as across K6) at the end of INT1's p1,
# across K5 at the ends of INT1's and INT2's p2, and vout in INT2's p1. The
# switches' own noise is left to kT/C, so only the op amp and its bias count.

@dataclass(frozen=True)
class Phase:
    label: str                   # run and file name
    copy: str                    # instance suffix of the op amp and its bias
    output: str                  # ngspice noise output


INT1_PHASES = (Phase("int1_p1", "a", "v(a_k1r,a_k1l)"), Phase("int1_p2", "b", "v(b_k5l,b_k5r)"))
INT2_PHASES = (Phase("int2_p2", "c", "v(c_k5r,c_k5l)"), Phase("int2_p1", "d", "v(d_v)"))


def int1_circuit(text):
    return "\n".join([
        "* INT1 in p1",
        opamp_lines("a", "opamp", text),
        branch("a", "k1", "xc1", "vref", "a_s", text),
        branch("a", "k6", "xc6", "vref", "a_s", text),
        branch("a", "k4", "xc4", "a_v", "a_s", text),
        "",
        "* INT1 in p2",
        opamp_lines("b", "opamp", text),
        branch("b", "k5", "xc5", "b_v", "vref", text),
    ])


def int2_circuit(text):
    return "\n".join([
        "* INT2 in p2",
        opamp_lines("c", "opamp_trim", text),
        branch("c", "k5", "xc5", "vref", "c_s", text),
        branch("c", "k6", "xc6", "c_v", "vref", text),
        output_loads("c", "c_v"),
        "",
        "* INT2 in p1",
        opamp_lines("d", "opamp_trim", text),
        output_loads("d", "d_v"),
    ])


def capacitor_probes(text):
    """Each biquad capacitor alone on an AC source, to read its value at the corner."""
    lines = []
    for name in CAPACITORS:
        lines.append(f"vprobe_{name} probe_{name} 0 dc 0 ac 1")
        lines.append(capacitor(f"xprobe_{name}", f"probe_{name}", "0", text, f"x{name}"))
    return "\n".join(lines)


def noise_control(phases, probes):
    """One .noise per phase, each writing its spectra per device as an ASCII raw file."""
    lines = [".control", "set num_threads=1", "set filetype=ascii", "op"]
    if probes:
        lines.append(f"ac lin 1 {CAP_PROBE_HZ:g} {CAP_PROBE_HZ:g}")
        for name in CAPACITORS:
            lines.append(f"let cap_{name} = -imag(i(vprobe_{name}))/(2*pi*{CAP_PROBE_HZ:g})")
            lines.append(f'echo "cap_{name} = $&cap_{name}"')

    # each noise run makes two plots, the spectra first
    for index, phase in enumerate(phases):
        lines.append(f"noise {phase.output} vnoise dec {POINTS_PER_DECADE} {SWEEP_START:g} "
                     f"{SWEEP_STOP:g} 1")
        lines.append(f"setplot noise{2 * index + 1}")
        lines.append(f"write {phase.label}.raw")
    lines.append(".endc")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a real ASCII raw file written by ngspice, by name (first of repeats)."""
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path.name}: cannot read ({error})") from error
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path.name}: not an ASCII raw file") from error
    if header.get("Flags") != "real":
        raise MeasurementError(f"{path.name}: flags {header.get('Flags')!r}, not real")

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 4 or not fields[1].strip().isdigit():
            raise MeasurementError(f"{path.name}: garbled variable line {line!r}")
        names.append(fields[2])

    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError as error:
                raise MeasurementError(f"{path.name}: garbled value {line!r}") from error
    if len(numbers) != count * points:
        raise MeasurementError(f"{path.name}: {len(numbers)} values, not {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, table[:, index])
    return vectors


def device_spectra(vectors):
    """Total output noise density per device: names that extend no other by '_'."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    prefixes = set(names)
    devices = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in prefixes for cut in range(1, len(parts))):
            continue
        devices[name] = vectors[name]
    return devices


def owner(device):
    """Top-level instance of a device noise vector such as onoise_n.xamp_a.xm1.nsg13_lv_nmos."""
    fields = device.split(".")
    return fields[1] if len(fields) > 2 else ""


def rppd_instances(text, cell):
    """Instance names of the rppd resistors inside a cell."""
    lines = text.splitlines()
    names, inside = [], False
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if inside and head.startswith("x"):
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                fields += more[1:].split()
            if "rppd" in (field.lower() for field in fields):
                names.append(head)
    return names


def rppd_variance(devices, freq, amp, resistors, label):
    """Noise of the op amp's rppd at the run's output over the sweep, V^2; fails on a silent one."""
    if not resistors:
        raise MeasurementError(f"{label}: the op amp has no rppd to check")
    total = 0.0
    for name in resistors:
        found = [density for device, density in devices.items()
                 if device.split(".")[1:3] == [amp, name]]
        if not found:
            raise MeasurementError(f"{label}: no noise contribution listed for rppd {amp}.{name}")
        variance = sum(sampled_variance(freq, density) for density in found)
        if not math.isfinite(variance) or variance <= 0:
            raise MeasurementError(f"{label}: rppd {amp}.{name} makes no noise in .noise, "
                                   "so its model is silent")
        total += variance
    return total


@dataclass
class PhaseNoise:
    freq: np.ndarray
    density: np.ndarray          # op amp and its bias, V/sqrt(Hz)
    variance: float              # of the settled sample, V^2
    rppd_variance: float         # part of the variance from the rppd, V^2


def phase_noise(folder, phase, resistors):
    vectors = read_raw(folder / f"{phase.label}.raw")
    for key in ("frequency", "onoise_spectrum"):
        if key not in vectors:
            raise MeasurementError(f"{phase.label}.raw has no {key}")
    freq = vectors["frequency"]
    devices = device_spectra(vectors)
    amp, bias = f"xamp_{phase.copy}", f"xbias_{phase.copy}"
    own = [density for device, density in devices.items() if owner(device) in (amp, bias)]
    if not own:
        raise MeasurementError(f"{phase.label}: no device of {amp} or {bias} makes noise")

    # the devices must add up to ngspice's own total
    power = sum(density ** 2 for density in devices.values())
    total = vectors["onoise_spectrum"] ** 2
    if not np.allclose(power, total, rtol=1e-3, atol=0):
        raise MeasurementError(f"{phase.label}: device spectra do not add up to onoise_spectrum")

    density = np.sqrt(sum(density ** 2 for density in own))
    top = freq >= SWEEP_STOP / 10
    variance = sampled_variance(freq, density) + tail_variance(freq[top], density[top])
    share = sampled_variance(freq[top], density[top]) / variance
    if share > TOP_DECADE_SHARE:
        raise MeasurementError(f"{phase.label}: {share:.1%} of the sample variance lies in "
                               "the top decade of the sweep")
    return PhaseNoise(freq, density, variance,
                      rppd_variance(devices, freq, amp, resistors, phase.label))


def corner_capacitors(log):
    """Capacitors at the corner from the probe lines of the INT1 run."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0].startswith("cap_"):
            found[fields[0][4:]] = float(fields[2])
    missing = set(CAPACITORS) - set(found)
    if missing:
        raise MeasurementError(f"no capacitance read for {sorted(missing)}")
    caps = Capacitors(**{name: found[name] for name in CAPACITORS})
    typical = capacitors()
    for name in CAPACITORS:
        ratio = getattr(caps, name) / getattr(typical, name)
        if not abs(ratio - 1) < CAP_CORNER_SPREAD:
            raise MeasurementError(f"{name} reads {getattr(caps, name):.4g} F, "
                                   f"{ratio:.2f} of its typical value")
    return caps


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def opamp_run(corner, text, cell, name, circuit, phases, probes):
    for phase in phases:
        (corner.folder / f"{phase.label}.raw").unlink(missing_ok=True)
    body = "\n".join([SUPPLY, circuit, capacitor_probes(text) if probes else "",
                      noise_control(phases, probes)])
    deck = corner.folder / f"{name}.sp"
    write_deck(deck, corner, f"{cell} noise in its integrator's two phases", {}, body,
               levels=(), harness=False)
    log = run(deck, corner.folder)
    resistors = rppd_instances(text, cell)
    return log, [phase_noise(corner.folder, phase, resistors) for phase in phases]


def main():
    corner = corner_from_environment()
    f_low = condition("f_low")
    f_high = condition("f_high")
    text = circuit_text(corner)

    # opamp: across K1 at the end of p1, across K5 at the end of p2
    log, (int1_p1, int1_p2) = opamp_run(corner, text, "opamp", "noise_in", int1_circuit(text),
                                        INT1_PHASES, probes=True)
    caps = corner_capacitors(log)

    # opamp_trim: across K5 at the end of p2, vout at the end of p1
    _, (int2_p2, int2_p1) = opamp_run(corner, text, "opamp_trim", "noise_out",
                                      int2_circuit(text), INT2_PHASES, probes=False)

    # The direct path takes the larger density of the two phases at each
    # frequency. Below 1 kHz the holding phase is the larger: the gate current
    # noise of the input device integrates on the feedback capacitor, which
    # the inductor of the .noise run leaves unbounded where the filter loop
    # would hold it.
    opamp = OpampNoise(first_variance=int1_p1.variance, second_variance=int1_p2.variance,
                       freq=int1_p1.freq, density=np.maximum(int1_p1.density, int1_p2.density))
    opamp_trim = OpampNoise(first_variance=int2_p2.variance, second_variance=int2_p1.variance,
                            freq=int2_p2.freq,
                            density=np.maximum(int2_p2.density, int2_p1.density))
    estimate = output_noise(caps, kelvin(corner.temp), opamp, opamp_trim, f_low, f_high)
    parts = {"ktc": estimate.ktc, "opamp": estimate.opamp, "opamp_trim": estimate.opamp_trim}
    if not all(np.isfinite(value) and value > 0 for value in parts.values()):
        raise MeasurementError(f"a noise part is not a positive number: {parts}")

    def micro(variance):
        return math.sqrt(variance) * 1e6

    print("# estimate: .noise of each op amp in its integrator plus sampled kT/C, "
          "folded and shaped by the model; ngspice has no periodic noise analysis")
    print(f"output_uvrms = {micro(estimate.total):.2f}")
    for key, value in parts.items():
        print(f"{key}_uvrms = {micro(value):.2f}")
    for label, phase in (("opamp_p1", int1_p1), ("opamp_p2", int1_p2),
                         ("opamp_trim_p2", int2_p2), ("opamp_trim_p1", int2_p1)):
        print(f"{label}_sample_uvrms = {micro(phase.variance):.2f}")
        print(f"{label}_rppd_uvrms = {micro(phase.rppd_variance):.3f}")
    print(f"opamp_1khz_nv = {np.interp(1e3, int1_p1.freq, int1_p1.density) * 1e9:.2f}")
    print(f"opamp_trim_1khz_nv = {np.interp(1e3, int2_p2.freq, int2_p2.density) * 1e9:.2f}")
    print(f"ca_pf = {caps.ca * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
