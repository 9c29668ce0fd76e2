settle_out    opamp_trim settling a 0.3 V step in INT2's p2 configuration
* ------------------------------------------------------------------------------
* settle_out.sp    opamp_trim step settling in the INT2 settling phase
* ------------------------------------------------------------------------------
.param step = 0.3

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}
iref  vdd   ibias  {ibias}
xbias ibias nb_in nb_out nb_cmp vdd 0 bias

* ------------------------------------------------------------------------------
* Op amp in INT2 during p2, code 32 with half low
* ------------------------------------------------------------------------------
xamp  vref sum out nb_out 0 0 0 0 0 vdd 0 vdd 0 opamp_trim

* DC path for the floating summing node. With 0.15 V across it, it drifts
* the output by 0.013 % of the step over one edge window.
rdc out sum 1e9

xcb   sum  out  cap_cmim w=38.96u l=38.96u

xsk5a vref k5a  vdd 0 vdd 0 tgate
xk5   k5b  k5a  cap_cmim w=14.07u l=14.07u
xsk5b k5b  sum  vdd 0 vdd 0 tgate

* SAR converter input, K6 to vref and the comparator input
xadc  out  0    cap_cmim w=25.7u l=25.7u
xsk6a out  k6a  vdd 0 vdd 0 tgate
xk6   k6a  k6b  cap_cmim w=14.07u l=14.07u
xsk6b k6b  vref vdd 0 vdd 0 tgate
xcmp  out  0    cap_cmim w=5.74u l=5.74u

* ------------------------------------------------------------------------------
* Charge packets
* ------------------------------------------------------------------------------
* Each packet is a 2 ns / 8 ns / 2 ns trapezoid of area C_B times the
* step: half a step down at 100 ns, then a full step up at 600 ns and down
* at 1300 ns, so both edges run between vref -/+ step/2.
.param cfb = 2.283p
.param ipk = {cfb*step/10n}
iq 0 sum pwl(0 0 100n 0 102n {ipk/2} 110n {ipk/2} 112n 0
+            600n 0 602n {-ipk} 610n {-ipk} 612n 0
+            1300n 0 1302n {ipk} 1310n {ipk} 1312n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.2n 2u 0 0.2n
wrdata settle.txt v(out)
.endc
.end
