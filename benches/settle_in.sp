settle_in    opamp settling a 0.3 V step in INT1's p1 configuration
* ------------------------------------------------------------------------------
* settle_in.sp    opamp step settling in the INT1 settling phase
* ------------------------------------------------------------------------------
.param step = 0.3

* Both cases size their charge 1 % over C step, so that the loop's finite gain
* and the switches' charge injection still leave a full step at the output.
.param excess = 0.01

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* The sink gate of each op amp is its own bias line. nb_shift moves both for
* the bias window of the design notes and is 0 in sign-off.
.param nb_shift = 0

* ==============================================================================
* Packet case
* ==============================================================================
iref  vdd   ibias  {ibias}
xbias ibias nb_in nb_out nb_cmp vdd 0 bias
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

* K5 samples V1 only in p2, so here only its open input switch is on V1
xk5in out  vref 0 vdd vdd 0 tgate

* ------------------------------------------------------------------------------
* Charge packets
* ------------------------------------------------------------------------------
* A copy of C_A and K4 driven by a ramped source takes exactly the corner's
* C_A + K4 times the ramp, and its current is copied into the summing node.
* Each packet is a 10 ns ramp: half a step down at 100 ns, then a full step
* up at 600 ns and down at 1300 ns. Both edges run step/2 either side of the
* DC level that rdc leaves, which lies off vref (datasheet, section 4).
.param half = {step*(1 + excess)/2}
vpk   pk   0    dc 0 ac 1 pwl(0 0 100n 0 110n {half} 600n {half} 610n {-half}
+                             1300n {-half} 1310n {half})
xpka  pk   pks  cap_cmim w=38.96u l=38.96u
xpkb  pk   pks  cap_cmim w=17.16u l=17.16u
vpks  pks  0    0
fpk   0    sum  vpks 1

* ==============================================================================
* Transmission-gate case
* ==============================================================================
* The same charge reaches the summing node through tgates of the product's
* size from a charged cap_cmim (cs), in place of K1. Branch a samples in p1
* and dumps in p2, branch b the reverse, so the clock's fall at 600 ns steps
* the output up and its rise at 1300 ns steps it down, with one branch on the
* summing node at a time. Each left plate is at hi in p1 and at lo in p2;
* hi and lo lie level_v either side of vref, set from the measured cs.
* cs is the smallest that holds the charge with hi 30 mV below a 1.08 V
* supply (level_v near 0.45 V). At 0.92 pF against K1's 0.30 pF it
* still lowers the loop's feedback factor below the product's, so this case
* errs slow.
iref_tg  vdd      ibias_tg  {ibias}
xbias_tg ibias_tg nb_in_tg nb_out_tg nb_cmp_tg vdd 0 bias
vnb_tg   nb_in_tg nb_amp_tg {nb_shift}

* ------------------------------------------------------------------------------
* Op amp in INT1 during p1
* ------------------------------------------------------------------------------
xamp_tg  vref sum_tg out_tg nb_amp_tg vdd 0 opamp
rdc_tg   out_tg sum_tg 1e9

xca_tg   sum_tg out_tg cap_cmim w=38.96u l=38.96u
xsk4a_tg out_tg k4a_tg vdd 0 vdd 0 tgate
xk4_tg   k4b_tg k4a_tg cap_cmim w=17.16u l=17.16u
xsk4b_tg k4b_tg sum_tg vdd 0 vdd 0 tgate

xsk6a_tg vref   k6a_tg vdd 0 vdd 0 tgate
xk6_tg   k6b_tg k6a_tg cap_cmim w=14.07u l=14.07u
xsk6b_tg k6b_tg sum_tg vdd 0 vdd 0 tgate

xk5in_tg out_tg vref   0 vdd vdd 0 tgate

* ------------------------------------------------------------------------------
* Charged capacitors and their switches
* ------------------------------------------------------------------------------
vhi   hi_s vref 0
rhi   hi_s hi   50
vlo   lo_s vref 0
rlo   lo_s lo   50

xsa_h  hi   kla    p1  p1b  vdd 0 tgate
xsa_l  lo   kla    p2  p2b  vdd 0 tgate
xsa_r  kra  vref   p1e p1eb vdd 0 tgate
xsa_s  kra  sum_tg p2e p2eb vdd 0 tgate
xcsa   kra  kla    cap_cmim w=24.7u l=24.7u

xsb_h  hi   klb    p1  p1b  vdd 0 tgate
xsb_l  lo   klb    p2  p2b  vdd 0 tgate
xsb_r  krb  vref   p2e p2eb vdd 0 tgate
xsb_s  krb  sum_tg p1e p1eb vdd 0 tgate
xcsb   krb  klb    cap_cmim w=24.7u l=24.7u

* copy of cs for its measured value, and half the packet's ramp as an AC level
vhv   hv   0    dc 0 ac {half}
vcsd  csd  0    dc 0 ac 1
xcsm  csd  css  cap_cmim w=24.7u l=24.7u
vcss  css  0    0

* ------------------------------------------------------------------------------
* Clock through 1 kOhm with 2 ns edges, and the phases' loads
* ------------------------------------------------------------------------------
* Every phase drives four tgates and 30 fF of wire, as in the filter.
vclk  clk_s 0   pwl(0 {vdd} 599n {vdd} 601n 0 1299n 0 1301n {vdd})
rclk  clk_s clk 1k
cw_clk clk  0   20f
xclkgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd 0 clkgen

xdp1a  vref vref p1  p1b  vdd 0 tgate
xdp1b  vref vref p1  p1b  vdd 0 tgate
xdp2a  vref vref p2  p2b  vdd 0 tgate
xdp2b  vref vref p2  p2b  vdd 0 tgate
xdp1ea vref vref p1e p1eb vdd 0 tgate
xdp1eb vref vref p1e p1eb vdd 0 tgate
xdp2ea vref vref p2e p2eb vdd 0 tgate
xdp2eb vref vref p2e p2eb vdd 0 tgate
cw_p1   p1   0 30f
cw_p1b  p1b  0 30f
cw_p2   p2   0 30f
cw_p2b  p2b  0 30f
cw_p1e  p1e  0 30f
cw_p1eb p1eb 0 30f
cw_p2e  p2e  0 30f
cw_p2eb p2eb 0 30f

* preset half a step down at 100 ns, as in the packet case
vpp   pp   0    pwl(0 0 100n 0 110n {half})
xppa  pp   pps  cap_cmim w=38.96u l=38.96u
xppb  pp   pps  cap_cmim w=17.16u l=17.16u
vpps  pps  0    0
fpp   0    sum_tg vpps 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(out_tg) v(p1e) v(p2e) v(nb_amp) v(nb_amp_tg) i(vpks) i(vcss) v(hv)

* corner's capacitance and the level that gives cs the packet's charge
ac lin 1 1meg 1meg
let cfb_pf = mag(i(vpks)) / (2*pi*1e6) * 1e12
let cs_pf = mag(i(vcss)) / (2*pi*1e6) * 1e12
let level_v = mag(v(hv)) * cfb_pf / cs_pf
print cfb_pf cs_pf level_v
alter vhi = level_v
alter vlo = -level_v

tran 0.2n 2u 0 0.2n
wrdata settle.txt v(out) v(out_tg) v(p1e) v(p2e)
meas tran nbias_v find v(nb_amp) at=50n
meas tran nbias_tg_v find v(nb_amp_tg) at=50n
.endc
.end
