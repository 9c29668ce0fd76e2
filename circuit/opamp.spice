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
* weak inversion for gain, short to keep the gate load on o1 small
xm6 out o1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20

* stacked sink, 3 units (7.5 uA); the stack doubles the output resistance
xm7 out nbias s7 vss sg13_lv_nmos w=24u l=2u ng=6
xm8 s7 nbias vss vss sg13_lv_nmos w=24u l=2u ng=6

* Push-pull sink. A charge packet on the summing node lifts the output
* faster than a fixed sink can pull it back, and o1 then runs to the rail
* and the output undershoots on recovery. xm9 idles at one unit (2.5 uA)
* with its gate held near nbias, and xcg couples the rise of o1 onto it.
xm9 out g9 vss vss sg13_lv_nmos w=4u l=2u                 ; one nbias unit at rest
xcg o1 g9 cap_cmim w=14u l=14u                             ; 0.3 pF, 7x the gate of xm9
* Two opposed diodes of minimum width hold g9 near nbias through several
* GOhm, which puts the coupling corner below 100 Hz. Leakage sets the rest
* point, and at ss, -20 C g9 sits 48 mV below nbias, so xm9 idles near
* 0.5 uA there.
xpa nbias nbias g9 vss sg13_lv_nmos w=0.15u l=5u
xpb g9 g9 nbias vss sg13_lv_nmos w=0.15u l=5u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Rz (2.4 kOhm) sits below 1/gm6. A larger one moves the zero into the
* left half plane near p2 at ss, -20 C, where the pole spread jumps.
xrz o1 nz vss rppd w=1u l=9u b=0
* 2.7 pF for a pole spread near 2.6 beta A0 at typical
xcc nz out cap_cmim w=42u l=42u

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cw_tail tail vss 5f
cw_d1   d1   vss 5f
cw_o1   o1   vss 10f
cw_nz   nz   vss 5f
cw_out  out  vss 10f
cw_s7   s7   vss 5f
cw_g9   g9   vss 5f
.ends opamp
