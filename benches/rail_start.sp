circtrimfilter calibration from integrators at the rails
* ------------------------------------------------------------------------------
* rail_start.sp    calibration with both integrators started at a rail
* ------------------------------------------------------------------------------
* V1 starts at vdd and vout at ground. Reset is released at 2.25 us, so the
* hold switches act for two clocks only before the search starts. No tone is
* applied; the run ends after the offset window that follows done.

.param vdd_start={vdd} t_ramp=1n t_rel=2.25e-6 ten=0 code=0 amp=0 ftone=10e3
.param t_tone={t_rel + 458u}

.include $ROOT/circuit/cal_logic.spice
.include $ROOT/circuit/comparator.spice
.include $ROOT/circuit/biquad.spice
.include $ROOT/circuit/circtrimfilter.spice
.include $ROOT/benches/harness.inc

.ic v(xdut.v1)={vdd} v(vout)=0

.control
set num_threads=1
save v(vout) v(vin_s) v(vref) v(done) v(cmp_out) v(xdut.v1) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
tran 5n 460u 0 20n
set wr_singlescale
set wr_vecnames
wrdata typ_run.txt v(vout) v(vin_s) v(vref) v(done) v(cmp_out) v(xdut.v1) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
.endc
.end
