* ------------------------------------------------------------------------------
* preamp.spice    resistively loaded gain stage of the comparator
* ------------------------------------------------------------------------------
.subckt preamp inp inn outp outn nbias vdd vss

* Gain is about the load drop over n UT, so the loads drop 0.32 V at
* 1.25 uA. That gives 5.7 to 7.7 per stage over the corners and still
* leaves the pair in saturation at ss and 1.08 V.

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
xt   tail nbias vss  vss sg13_lv_nmos w=4u l=2u ng=1   ; one bias user, 2.5 uA

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
xa   outn inp   tail vss sg13_lv_nmos w=8u l=1u ng=2   ; weak inversion for gm per uA
xb   outp inn   tail vss sg13_lv_nmos w=8u l=1u ng=2

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
xrla vdd outn vss rppd w=0.5u l=500u b=0               ; 257 kOhm, 990 squares
xrlb vdd outp vss rppd w=0.5u l=500u b=0

ctail tail vss 2f                                      ; wire load estimate
.ends preamp
