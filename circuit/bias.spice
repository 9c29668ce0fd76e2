* ------------------------------------------------------------------------------
* bias.spice    bias mirror tree from the 10 uA input
* ------------------------------------------------------------------------------
.subckt bias ibias nb_in nb_out nb_cmp vdd vss

* The input current is split four ways by identical stacks of two diodes, so
* every line diode is a 4u/2u user at exactly 2.5 uA and the tree draws
* nothing beyond the 10 uA input. A mirror ratio is avoided because narrow
* and wide devices differ by up to 50 % in current density in weak inversion.
* The upper diodes isolate the lines from each other: a kick on one line
* reaches ibias only through one upper device.

* ------------------------------------------------------------------------------
* Line stacks
* ------------------------------------------------------------------------------
xc_in  ibias  ibias  nb_in  vss sg13_lv_nmos w=4u l=2u   ; same stack in every branch
xd_in  nb_in  nb_in  vss    vss sg13_lv_nmos w=4u l=2u   ; the user device itself
xc_out ibias  ibias  nb_out vss sg13_lv_nmos w=4u l=2u
xd_out nb_out nb_out vss    vss sg13_lv_nmos w=4u l=2u
xc_cmp ibias  ibias  nb_cmp vss sg13_lv_nmos w=4u l=2u
xd_cmp nb_cmp nb_cmp vss    vss sg13_lv_nmos w=4u l=2u

* ------------------------------------------------------------------------------
* Balance branch
* ------------------------------------------------------------------------------
* takes the fourth 2.5 uA so the three lines split 10 uA evenly
xc_bal ibias  ibias  nbal   vss sg13_lv_nmos w=4u l=2u
xd_bal nbal   nbal   vss    vss sg13_lv_nmos w=4u l=2u
.ends bias
