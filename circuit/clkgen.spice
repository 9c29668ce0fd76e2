* ------------------------------------------------------------------------------
* clkgen.spice    non-overlapping two-phase clock with early phases
* ------------------------------------------------------------------------------
.subckt clkgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss

* input buffer
* small, so the bench's 1 kOhm source sees a few fF
xclk_n  clkb  clk  vss vss sg13_lv_nmos w=0.5u l=0.13u
xclk_p  clkb  clk  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xclk2_n clkbf clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xclk2_p clkbf clkb vdd vdd sg13_lv_pmos w=1u   l=0.13u

* phase requests
* Each waits for clk and for the other main phase to have fallen.
xreq1 n1 clkb  fb2 vdd vss clkgen_nor2
xreq2 n2 clkbf fb1 vdd vss clkgen_nor2

* early phases
xe1a a1   n1 vdd vss clkgen_inv
xe1d p1e  a1 vdd vss clkgen_drive_n
xe1b b1   a1 vdd vss clkgen_inv
xe1e p1eb b1 vdd vss clkgen_drive_p
xe2a a2   n2 vdd vss clkgen_inv
xe2d p2e  a2 vdd vss clkgen_drive_n
xe2b b2   a2 vdd vss clkgen_inv
xe2e p2eb b2 vdd vss clkgen_drive_p

* main phases
* They rise with the request and fall one early delay after it.
* 8.2u square, about 100 fF: 6.5 ns at tt, 4.0 ns at ff, 11 ns at ss
xd1  n1 d1 vdd vss clkgen_delay cw=8.2u
xo1  o1 n1 d1 vdd vss clkgen_nor2
xm1d p1  o1 vdd vss clkgen_drive_n
xm1u u1  o1 vdd vss clkgen_inv
xm1e p1b u1 vdd vss clkgen_drive_p
xd2  n2 d2 vdd vss clkgen_delay cw=8.2u
xo2  o2 n2 d2 vdd vss clkgen_nor2
xm2d p2  o2 vdd vss clkgen_drive_n
xm2u u2  o2 vdd vss clkgen_inv
xm2e p2b u2 vdd vss clkgen_drive_p

* non-overlap delays
* 10.8u square, about 175 fF: 11 ns at tt, 6.9 ns at ff, 20 ns at ss
xf1 u1 fb1 vdd vss clkgen_delay cw=10.8u
xf2 u2 fb2 vdd vss clkgen_delay cw=10.8u

* wire load estimates
cw_n1  n1  vss 3f
cw_n2  n2  vss 3f
cw_o1  o1  vss 3f
cw_o2  o2  vss 3f
cw_u1  u1  vss 3f
cw_u2  u2  vss 3f
cw_fb1 fb1 vss 3f
cw_fb2 fb2 vss 3f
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

.subckt clkgen_nor2 out a b vdd vss
* near minimum, for loads of a few fF
xna out a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb out b vss vss sg13_lv_nmos w=0.3u l=0.13u
* series pair four times as wide as one NMOS, for equal edges
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb out b mid vdd sg13_lv_pmos w=1.2u l=0.13u
.ends clkgen_nor2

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

* Delays a falling edge only. The weak PMOS charges the MIM capacitor until the
* output inverter trips, while a rising edge discharges it at once.
.subckt clkgen_delay in out vdd vss cw=8u
* long and narrow: near 10 uA at tt, so the capacitor sets the delay
xpw slow in vdd vdd sg13_lv_pmos w=0.3u l=1u
* wide enough to empty the capacitor within a few ns
xns slow in vss vss sg13_lv_nmos w=1u   l=0.13u
* top plate on the slow node, bottom-plate parasitic to vss
xc  slow vss cap_cmim w={cw} l={cw}
* long channels limit the crowbar current on the slow ramp
xon out slow vss vss sg13_lv_nmos w=0.3u l=0.4u
xop out slow vdd vdd sg13_lv_pmos w=0.6u l=0.4u
.ends clkgen_delay
