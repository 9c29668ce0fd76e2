# ------------------------------------------------------------------------------
# offset_parts.py    block benches behind the offset model
# ------------------------------------------------------------------------------

import numpy as np

from circtrimfilter.measure import MeasurementError, read_wrdata
from circtrimfilter.model import CODES, MIDDLE_CODE, OffsetModel, capacitors
from circtrimfilter.spice import run, write_deck

PERIOD = 1e-6
RELEASE = 2.25e-6
SAMPLE = 0.45e-6          # end of p1, where vout and V1 are held

CLOCK_AND_BIAS = """
vsup     vdd     0       {vdd}
vref_src vref_s  0       {vref}
rref     vref_s  vref    50
ibias    vdd     ibias   {ibias}
vclk     clk_s   0       pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk     clk_s   clk     1k
xbias    ibias nb_in nb_out nb_cmp vdd 0 bias
xclkgen  clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clkgen
* logic buffers, as in the top cell
vhold    hold_s  0       pwl(0 {vdd} {t_rel} {vdd} {t_rel+2e-9} 0)
xbuf_h   hold_s  hold    holdb   vdd 0 dbuf
cw_p     p1 0 30f
cw_pb    p1b 0 30f
cw_q     p2 0 30f
cw_qb    p2b 0 30f
cw_pe    p1e 0 30f
cw_peb   p1eb 0 30f
cw_qe    p2e 0 30f
cw_qeb   p2eb 0 30f
"""


def held_samples(record, node, first, count):
    """Node voltage at the end of p1 of clocks first .. first + count - 1 after release."""
    time = record["time"]
    start = np.ceil(RELEASE / PERIOD) * PERIOD
    instants = start + (first + np.arange(count)) * PERIOD + SAMPLE
    if instants[-1] > time[-1]:
        raise MeasurementError(f"record ends at {time[-1]:.3g} s, before the last sample")
    return np.interp(instants, time, record[node])


# ------------------------------------------------------------------------------
# INT1 alone, both inputs at vref, settles to D1
# ------------------------------------------------------------------------------

def int1_settled(corner):
    clocks = 70
    body = CLOCK_AND_BIAS + """
vcal     cal_s   0       {vdd}
xbuf_c   cal_s   cal     calb    vdd 0 dbuf
rin      vref    vin     1k
xint1    vin vref vref v1 p1 p1b p2 p2b p1e p1eb p2e p2eb cal calb hold holdb
+        nb_in vdd 0 int1
* next stage K5, taken as its capacitor to vref
xc5load  v1 vref cap_cmim w=14.07u l=14.07u
.control
set num_threads=1
save v(v1) v(vref)
tran 5n TSTOP 0 20n
set wr_singlescale
set wr_vecnames
wrdata int1_settled.txt v(v1) v(vref)
.endc
"""
    params = {"t_rel": RELEASE}
    body = body.replace("TSTOP", f"{RELEASE + (clocks + 2) * PERIOD:.4g}")
    deck = corner.folder / "int1_settled.sp"
    write_deck(deck, corner, "INT1 alone with both inputs at vref", params, body,
               levels=("circuit/biquad.spice",), harness=False)
    run(deck, corner.folder)
    record = read_wrdata(corner.folder / "int1_settled.txt")
    v1 = held_samples(record, "v(v1)", clocks - 10, 10)
    vref = held_samples(record, "v(vref)", clocks - 10, 10)
    return float(np.mean(v1 - vref))


# ------------------------------------------------------------------------------
# INT2 alone, V1 at vref, drifts by K5 Vos2 a clock
# ------------------------------------------------------------------------------

def int2_drift(corner, code=MIDDLE_CODE):
    first, count = 5, 30
    bits = "\n".join(
        f"vt{bit} t{bit}_s 0 {corner.vdd if (code >> bit) & 1 else 0}\n"
        f"xbuf_t{bit} t{bit}_s t{bit} nc_t{bit} vdd 0 dbuf"
        for bit in range(6))
    body = CLOCK_AND_BIAS + bits + """
vhalf    half_s  0       0
xbuf_hf  half_s  half    nc_half vdd 0 dbuf
xint2    vref vref vout p1 p1b p2 p2b p1e p1eb p2e p2eb hold holdb
+        nb_out t0 t1 t2 t3 t4 t5 half vdd 0 int2
xcsar    vout 0 cap_cmim w=25.82u l=25.82u
* K6 of INT1 samples vout in p2, taken as its capacitor to vref
xc6load  vout vref cap_cmim w=14.07u l=14.07u
.control
set num_threads=1
save v(vout) v(vref)
tran 5n TSTOP 0 20n
set wr_singlescale
set wr_vecnames
wrdata int2_drift.txt v(vout) v(vref)
.endc
"""
    params = {"t_rel": RELEASE}
    body = body.replace("TSTOP", f"{RELEASE + (first + count + 2) * PERIOD:.4g}")
    deck = corner.folder / "int2_drift.sp"
    write_deck(deck, corner, "INT2 alone with V1 at vref", params, body,
               levels=("circuit/biquad.spice",), harness=False)
    run(deck, corner.folder)
    record = read_wrdata(corner.folder / "int2_drift.txt")
    vout = held_samples(record, "v(vout)", first, count)
    slope = np.polyfit(np.arange(count), vout, 1)[0]
    return float(slope)


# ------------------------------------------------------------------------------
# opamp_trim as a follower at vref, every code
# ------------------------------------------------------------------------------

def follower_offsets(corner):
    lines = [f"vt{bit} t{bit} 0 0" for bit in range(6)]
    lines += [
        "vsup     vdd     0       {vdd}",
        "vref_src vref    0       {vref}",
        "ibias    vdd     ibias   {ibias}",
        "vhalf    half    0       0",
        "xbias    ibias nb_in nb_out nb_cmp vdd 0 bias",
        "xamp     vref out out nb_out t0 t1 t2 t3 t4 t5 half vdd 0 opamp_trim",
        "xcsar    out 0 cap_cmim w=25.82u l=25.82u",
        ".control",
        "set num_threads=1",
    ]
    for code in range(CODES):
        for bit in range(6):
            level = corner.vdd if (code >> bit) & 1 else 0
            lines.append(f"alter vt{bit} dc = {level}")
        lines.append("op")
        lines.append(f'echo "follower_{code} = $&v(out)"')
    lines += [".endc"]
    deck = corner.folder / "follower.sp"
    write_deck(deck, corner, "opamp_trim follower over every code", {}, "\n".join(lines),
               levels=(), harness=False)
    text = run(deck, corner.folder)
    values = {}
    for line in text.splitlines():
        if line.startswith("follower_"):
            name, _, value = line.partition("=")
            values[int(name.split("_")[1])] = float(value)
    if sorted(values) != list(range(CODES)):
        raise MeasurementError(f"follower sweep gave {len(values)} of {CODES} codes")
    return np.array([values[code] for code in range(CODES)]) - corner.vref


def offset_model(corner):
    caps = capacitors()
    return OffsetModel(
        caps=caps,
        int1_settled=int1_settled(corner),
        int2_offset_middle=int2_drift(corner) / caps.k5,
        follower=follower_offsets(corner),
    )
