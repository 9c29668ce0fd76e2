settle_out    opamp_trim settling a 0.3 V step in INT2's p2 configuration
* ------------------------------------------------------------------------------
* settle_out.sp    opamp_trim step settling in the INT2 settling phase
* ------------------------------------------------------------------------------
.param step = 0.3

.include $ROOT/benches/settle_int2.inc
.end
