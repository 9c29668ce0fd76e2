* ------------------------------------------------------------------------------
* settle_int2.inc    INT2 settling phase around opamp_trim
* ------------------------------------------------------------------------------
* Shared by settle_out (schematic) and settle_out_core (drawn core). The
* including deck sets step and supplies the cells.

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
vnb   nb_out nb_amp {nb_shift}

* ------------------------------------------------------------------------------
* Op amp in INT2 during p2, code 32 with half low
* ------------------------------------------------------------------------------
xamp  vref sum out nb_amp 0 0 0 0 0 vdd 0 vdd 0 opamp_trim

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
save v(out) v(nb_amp)
tran 0.2n 2u 0 0.2n
wrdata settle.txt v(out)
meas tran nbias_v find v(nb_amp) at=50n
.endc
