* ------------------------------------------------------------------------------
* tgate.spice    CMOS transmission gate for the switched capacitors
* ------------------------------------------------------------------------------
.subckt tgate a b en enb vdd vss

* At ss, -20 C and 1.08 V the two devices barely overlap near mid-rail, so
* both are wide. 5u/6u gives 8.6 kOhm at 0.6 V (3.8 ns on 0.444 pF) and at
* most 12.6 kOhm over 0.3 to 0.9 V.
* The width ratio also cancels most of the channel charge of the pair at
* 0.6 V, leaving under 0.5 fC on a 0.30 pF unit at any corner.
xn a en  b vss sg13_lv_nmos w=5u l=0.13u    ; minimum length for on-resistance
xp a enb b vdd sg13_lv_pmos w=6u l=0.13u    ; 1.2x the NMOS to balance injected charge
.ends tgate
