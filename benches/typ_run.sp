circtrimfilter whole job at typical from power-up
* ------------------------------------------------------------------------------
* typ_run.sp    power-up, calibration and a 10 kHz tone
* ------------------------------------------------------------------------------
* The supply ramps over 10 us, reset is released at 20.25 us (mid p1), and the
* tone starts 458 clocks later, after done and a window for the offset. The
* post script reads the record and the parameters of this deck.

.param vdd_start=0 t_ramp=10e-6 t_rel=20.25e-6 ten=0 code=0 amp=0.1
.param t_tone={t_rel + 458u}

.include $ROOT/circuit/cal_logic.spice
.include $ROOT/circuit/comparator.spice
.include $ROOT/circuit/biquad.spice
.include $ROOT/circuit/circtrimfilter.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1
save v(vout) v(vin_s) v(vref) v(done) v(cmp_out) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.nb_in) v(xdut.nb_out)
tran 5n 771u 0 20n
set wr_singlescale
set wr_vecnames
wrdata typ_run.txt v(vout) v(vin_s) v(vref) v(done) v(cmp_out) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.nb_in) v(xdut.nb_out)
.endc
.end
