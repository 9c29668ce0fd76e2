circtrimfilter supply power during calibration
* ------------------------------------------------------------------------------
* power.sp    supply power of the whole circuit at typical
* ------------------------------------------------------------------------------
* Calibration keeps every block running, the comparator included, so it is
* the busiest mode. The 10 uA bias input is drawn from vdd and counted.

.param vdd_start={vdd} t_ramp=1n t_rel=2.25u ten=0 code=32 amp=0 ftone=10e3 t_tone=0

.include $ROOT/circuit/cal_logic.spice
.include $ROOT/circuit/comparator.spice
.include $ROOT/circuit/biquad.spice
.include $ROOT/circuit/circtrimfilter.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1
save i(vsup) v(vdd)
tran 5n 20u 0 20n
meas tran supply_avg avg i(vsup) from=10u to=20u
let power_uw = -supply_avg * v(vdd)[length(v(vdd)) - 1] * 1e6
echo "power_uw = $&power_uw"
.endc
.end
