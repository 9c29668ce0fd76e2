settle_in    opamp settling a 0.3 V step in INT1's p1 configuration
* ------------------------------------------------------------------------------
* settle_in.sp    opamp step settling in the INT1 settling phase
* ------------------------------------------------------------------------------
.param step = 0.3

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}
iref  vdd   ibias  {ibias}
xbias ibias nb_in nb_out nb_cmp vdd 0 bias

* The sink gate of the op amp is this line itself. nb_shift moves it for
* the bias window of the design notes and is 0 in sign-off.
.param nb_shift = 0
vnb   nb_in nb_amp {nb_shift}

* ------------------------------------------------------------------------------
* Op amp in INT1 during p1
* ------------------------------------------------------------------------------
xamp  vref sum out nb_amp vdd 0 opamp

* DC path for the floating summing node. With 0.15 V across it, it drifts
* the output by 0.013 % of the step over one edge window.
rdc out sum 1e9

xca   sum  out  cap_cmim w=38.96u l=38.96u
xsk4a out  k4a  vdd 0 vdd 0 tgate
xk4   k4b  k4a  cap_cmim w=17.16u l=17.16u
xsk4b k4b  sum  vdd 0 vdd 0 tgate

xsk1a vref k1a  vdd 0 vdd 0 tgate
xk1   k1b  k1a  cap_cmim w=14.07u l=14.07u
xsk1b k1b  sum  vdd 0 vdd 0 tgate

xsk6a vref k6a  vdd 0 vdd 0 tgate
xk6   k6b  k6a  cap_cmim w=14.07u l=14.07u
xsk6b k6b  sum  vdd 0 vdd 0 tgate

xsk5a out  k5a  vdd 0 vdd 0 tgate
xk5   k5a  k5b  cap_cmim w=14.07u l=14.07u
xsk5b k5b  vref vdd 0 vdd 0 tgate

* ------------------------------------------------------------------------------
* Charge packets
* ------------------------------------------------------------------------------
* Each packet is a 2 ns / 8 ns / 2 ns trapezoid of area C_A + K4 times the
* step: half a step down at 100 ns, then a full step up at 600 ns and down
* at 1300 ns, so both edges run between vref -/+ step/2.
.param cfb = 2.727p
.param ipk = {cfb*step/10n}
iq 0 sum pwl(0 0 100n 0 102n {ipk/2} 110n {ipk/2} 112n 0
+            600n 0 602n {-ipk} 610n {-ipk} 612n 0
+            1300n 0 1302n {ipk} 1310n {ipk} 1312n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(nb_amp)
tran 0.2n 2u 0 0.2n
wrdata settle.txt v(out)
meas tran nbias_v find v(nb_amp) at=50n
.endc
.end
