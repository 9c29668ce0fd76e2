* ------------------------------------------------------------------------------
* biquad.spice    Fleischer-Laker low-pass biquad, damped first integrator
* ------------------------------------------------------------------------------
* Levels above the leaf cells are included by the benches; the leaf cells
* (opamp, opamp_trim, tgate) come from their own files.

.subckt int1 vin vref vfb v1 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ cal calb hold holdb nb_in vdd vss

* ------------------------------------------------------------------------------
* Input select
* ------------------------------------------------------------------------------
* During calibration only the vin-side switch of K1 is replaced by vref; the
* summing-node switches keep running so that the filter is trimmed as it runs.
xsel_in   vin   kin   calb cal  vdd vss tgate
xsel_ref  vref  kin   cal  calb vdd vss tgate

* ------------------------------------------------------------------------------
* INT1: K1 and K6 in, damping K4, integrating C_A
* ------------------------------------------------------------------------------
* K1, 0.30 pF (14.07 um square): 0.131 of C_A, from the matched z-domain poles
xk1_in    kin   k1l   p2   p2b  vdd vss tgate
xk1_gnd   vref  k1l   p1   p1b  vdd vss tgate
xk1_rg    k1r   vref  p2e  p2eb vdd vss tgate
xk1_rs    k1r   s1    p1e  p1eb vdd vss tgate
xc1       k1r   k1l   cap_cmim w=14.07u l=14.07u

* K6, 0.30 pF: equal to K1 for a DC gain of -1
xk6_in    vfb   k6l   p2   p2b  vdd vss tgate
xk6_gnd   vref  k6l   p1   p1b  vdd vss tgate
xk6_rg    k6r   vref  p2e  p2eb vdd vss tgate
xk6_rs    k6r   s1    p1e  p1eb vdd vss tgate
xc6       k6r   k6l   cap_cmim w=14.07u l=14.07u

* K4, 0.444 pF (17.16 um square): 0.194 of C_A, pole radius 0.915 per clock
xk4_s     k4a   s1    p1e  p1eb vdd vss tgate
xk4_sg    k4a   vref  p2e  p2eb vdd vss tgate
xk4_o     k4b   v1    p1   p1b  vdd vss tgate
xk4_og    k4b   vref  p2   p2b  vdd vss tgate
xc4       k4a   k4b   cap_cmim w=17.16u l=17.16u

* C_A, 2.29 pF (38.96 um square): sets the 0.3 pF unit against kT/C noise
xca       s1    v1    cap_cmim w=38.96u l=38.96u
xhold1    s1    v1    hold holdb vdd vss tgate
xamp1     vref  s1    v1    nb_in vdd vss opamp

* wire loads, estimated for the routing of a 150 um by 100 um core
cw_s1     s1    vss   15f
cw_v1     v1    vss   20f
cw_kin    kin   vss   10f
cw_k1l    k1l   vss   5f
cw_k1r    k1r   vss   5f
cw_k6l    k6l   vss   5f
cw_k6r    k6r   vss   5f
cw_k4a    k4a   vss   5f
cw_k4b    k4b   vss   5f
.ends int1

* ------------------------------------------------------------------------------
* INT2: K5 delay-free from V1, integrating C_B, no damping
* ------------------------------------------------------------------------------
.subckt int2 v1 vref vout p1 p1b p2 p2b p1e p1eb p2e p2eb
+ hold holdb nb_out t0 t1 t2 t3 t4 t5 half vdd vss
* K5, 0.30 pF: 0.131 of C_B
xk5_in    v1    k5l   p2   p2b  vdd vss tgate
xk5_gnd   vref  k5l   p1   p1b  vdd vss tgate
xk5_rs    k5r   s2    p2e  p2eb vdd vss tgate
xk5_rg    k5r   vref  p1e  p1eb vdd vss tgate
xc5       k5r   k5l   cap_cmim w=14.07u l=14.07u

* C_B, 2.29 pF
xcb       s2    vout  cap_cmim w=38.96u l=38.96u
xhold2    s2    vout  hold holdb vdd vss tgate
xamp2     vref  s2    vout  nb_out t0 t1 t2 t3 t4 t5 half vdd vss opamp_trim

* wire loads
cw_s2     s2    vss   15f
cw_vout   vout  vss   20f
cw_k5l    k5l   vss   5f
cw_k5r    k5r   vss   5f
.ends int2

* ------------------------------------------------------------------------------
* Biquad
* ------------------------------------------------------------------------------
* The output integrator has no damping, so the DC output is set by the charge
* balance of INT1 and moves with the trim of opamp_trim.
.subckt biquad vin vref vout v1 p1 p1b p2 p2b p1e p1eb p2e p2eb
+ cal calb hold holdb nb_in nb_out t0 t1 t2 t3 t4 t5 half vdd vss
xint1 vin vref vout v1 p1 p1b p2 p2b p1e p1eb p2e p2eb cal calb hold holdb
+     nb_in vdd vss int1
xint2 v1 vref vout p1 p1b p2 p2b p1e p1eb p2e p2eb hold holdb
+     nb_out t0 t1 t2 t3 t4 t5 half vdd vss int2
.ends biquad
