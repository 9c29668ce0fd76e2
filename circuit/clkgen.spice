* ------------------------------------------------------------------------------
* clkgen.spice    non-overlapping two-phase clock with early phases
* ------------------------------------------------------------------------------
.subckt clkgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* input inverter
* small, so the bench's 1 kOhm source sees a few fF
xclk_n  clkb  clk  vss vss sg13_lv_nmos w=0.5u l=0.13u
xclk_p  clkb  clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u

* phase requests, active low
* Each waits for the clock and for the other main phase's ramp.
xr1 r1 clk  t2 vdd vss clkgen_nand2
xr2 r2 clkb t1 vdd vss clkgen_nand2
xn1 n1 r1 vdd vss clkgen_inv
xn2 n2 r2 vdd vss clkgen_inv

* early phases
xe1d p1e  r1 vdd vss clkgen_drive_n
xe1e p1eb n1 vdd vss clkgen_drive_p
xe2d p2e  r2 vdd vss clkgen_drive_n
xe2e p2eb n2 vdd vss clkgen_drive_p

* main phases
* m is high while the main phase is on. It rises with the request and falls
* when the ramp s has climbed after the request ended (the early lead).
* 4.1u square, about 25 fF: 9.3 ns at tt, 5.9 ns at ff, 15.9 ns at ss
xs1  n1 s1 vdd vss clkgen_ramp cw=4.1u
xm1  m1 r1 s1 vdd vss clkgen_nand2
xk1  k1 m1 vdd vss clkgen_inv
xm1d p1  k1 vdd vss clkgen_drive_n
xm1e p1b m1 vdd vss clkgen_drive_p
xs2  n2 s2 vdd vss clkgen_ramp cw=4.1u
xm2  m2 r2 s2 vdd vss clkgen_nand2
xk2  k2 m2 vdd vss clkgen_inv
xm2d p2  k2 vdd vss clkgen_drive_n
xm2e p2b m2 vdd vss clkgen_drive_p

* non-overlap ramps
* t climbs after its main phase ends and releases the other request.
* 5.4u square, about 44 fF: 13.5 ns at tt, 8.5 ns at ff, 23.3 ns at ss
xt1 m1 t1 vdd vss clkgen_ramp cw=5.4u
xt2 m2 t2 vdd vss clkgen_ramp cw=5.4u

* wire load estimates
cw_r1 r1 vss 3f
cw_r2 r2 vss 3f
cw_n1 n1 vss 3f
cw_n2 n2 vss 3f
cw_m1 m1 vss 3f
cw_m2 m2 vss 3f
cw_k1 k1 vss 3f
cw_k2 k2 vss 3f
.ends clkgen

* ------------------------------------------------------------------------------
* Gates of the clock generator
* ------------------------------------------------------------------------------

.subckt clkgen_inv out in vdd vss
* near minimum, for loads of a few fF
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u
* PMOS twice as wide for equal edges
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends clkgen_inv

.subckt clkgen_nand2 out a b vdd vss
* series pair twice as wide as one inverter NMOS
xna out a   mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b   vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa out a   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb out b   vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends clkgen_nand2

.subckt clkgen_drive_n out in vdd vss
* four tgate NMOS gates and 30 fF of wire in under 0.6 ns at ss
xn out in vss vss sg13_lv_nmos w=0.6u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
.ends clkgen_drive_n

.subckt clkgen_drive_p out in vdd vss
* four tgate PMOS gates, three times the NMOS load, at the same edge
xn out in vss vss sg13_lv_nmos w=1.2u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2.4u l=0.13u
.ends clkgen_drive_p

* Ramp for a delay, read directly by the next gate. The weak PMOS charges the
* MIM capacitor while the input is low. A high input empties it within the
* phase edge that raised the input, so the reset makes no time step of its own.
.subckt clkgen_ramp in out vdd vss cw=4u
* long and narrow: near 2 uA at tt, so the capacitor sets the delay
xpw out in vdd vdd sg13_lv_pmos w=0.3u l=4u
xns out in vss vss sg13_lv_nmos w=1u   l=0.13u
* top plate on the ramp, bottom-plate parasitic to vss
xc  out vss cap_cmim w={cw} l={cw}
.ends clkgen_ramp
