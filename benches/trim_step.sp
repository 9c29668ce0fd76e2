circtrimfilter output step per trim code
* ------------------------------------------------------------------------------
* trim_step.sp    whole-circuit DC output at two trim codes
* ------------------------------------------------------------------------------
* Test mode loads codes 24 and 40 in turn; the DC output is read at the end
* of p1, 76 clocks after reset release, when the poles have settled.

.param vdd_start={vdd} t_ramp=1n t_rel=2.25u ten=1 code=24 amp=0 ftone=10e3 t_tone=0

.include $ROOT/circuit/cal_logic.spice
.include $ROOT/circuit/comparator.spice
.include $ROOT/circuit/biquad.spice
.include $ROOT/circuit/circtrimfilter.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1
save v(vout) v(vref)
tran 5n 80u 0 20n
meas tran low_a find v(vout) at=78.45u > /dev/null
meas tran low_b find v(vout) at=79.45u > /dev/null
meas tran ref_low find v(vref) at=79.45u > /dev/null
let low = (low_a + low_b) / 2 - ref_low
* a variable outlives the plot of the first run
set low_v = "$&low"
alterparam code=40
reset
tran 5n 80u 0 20n
meas tran high_a find v(vout) at=78.45u > /dev/null
meas tran high_b find v(vout) at=79.45u > /dev/null
meas tran ref_high find v(vref) at=79.45u > /dev/null
let low = $low_v
let high = (high_a + high_b) / 2 - ref_high
let step_mv = (high - low) / 16 * 1e3
let dc24_mv = low * 1e3
let dc40_mv = high * 1e3
echo "dc24_mv = $&dc24_mv"
echo "dc40_mv = $&dc40_mv"
echo "step_mv = $&step_mv"
.endc
.end
