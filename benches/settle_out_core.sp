settle_out    drawn opamp_trim settling a 0.3 V step in INT2's p2 configuration
* ------------------------------------------------------------------------------
* settle_out_core.sp    drawn opamp_trim step settling in INT2
* ------------------------------------------------------------------------------
* Only opamp_trim is a cell of this configuration, so the bias tree, the
* switches and the clock generator come in as schematics here.
.param step = 0.3

.include $ROOT/circuit/bias.spice
.include $ROOT/circuit/tgate.spice
.include $ROOT/circuit/clkgen.spice
.include $ROOT/benches/settle_int2.inc
.end
