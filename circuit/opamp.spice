* ------------------------------------------------------------------------------
* opamp.spice    two-stage Miller op amp of the first integrator
* ------------------------------------------------------------------------------
.subckt opamp inp inn out nbias vdd vss

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* tail, 4 units of the nbias mirror (10 uA)
xtail tail nbias vss vss sg13_lv_nmos w=16u l=2u ng=4

* input pair, inn on the diode side
* 72 um2 each for an offset sigma near 0.65 mV; weak inversion keeps VGS
* low enough for the tail at ss, -20 C
xm1 d1 inn tail vss sg13_lv_nmos w=24u l=3u ng=6
xm2 o1 inp tail vss sg13_lv_nmos w=24u l=3u ng=6

* mirror load, short enough to keep o1 high at ss, -20 C
xm3 d1 d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4
xm4 o1 d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* At the mirror load's current density (0.62 uA per square),
* so o1 rests close to d1. 16u sets gm6 for a pole spread inside 2 to 4.
xm6 out o1 vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8

* Class-A stacked sink, 8 units (20 uA). It replaces a push-pull sink whose
* gate was held by leakage alone, and is sized for the negative slew after
* the charge packet of K5. The stack doubles the output resistance.
xm7 out nbias s7 vss sg13_lv_nmos w=64u l=2u ng=16
xm8 s7 nbias vss vss sg13_lv_nmos w=64u l=2u ng=16

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Rz (2.0 kOhm) sits below 1/gm6. A longer one moves the zero into the
* left half plane near p2 at ss, -20 C, where the pole spread jumps.
xrz o1 nz vss rppd w=1u l=7.5u b=0
* 2.3 pF, which centres the closed-loop Q of both phases in 0.5 to 0.707
xcc nz out cap_cmim w=39u l=39u

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cw_tail tail vss 5f
cw_d1   d1   vss 5f
cw_o1   o1   vss 10f
cw_nz   nz   vss 5f
cw_out  out  vss 10f
cw_s7   s7   vss 5f
.ends opamp
