* ------------------------------------------------------------------------------
* dbuf.spice    logic output buffer onto switch gates
* ------------------------------------------------------------------------------
.subckt dbuf in out outb vdd vss

* complement first, so that out is the second stage
* about 1 ns into 100 fF at ss, 1.08 V
xn1 outb in   vss vss sg13_lv_nmos w=0.6u l=0.13u
xp1 outb in   vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 out  outb vss vss sg13_lv_nmos w=0.6u l=0.13u
xp2 out  outb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* wire load estimate
cw_outb outb vss 2f
.ends dbuf
