* ------------------------------------------------------------------------------
* opamp_trim.spice    output op amp with 6-bit offset trim
* ------------------------------------------------------------------------------
.subckt opamp_trim inp inn out nbias t0 t1 t2 t3 t4 t5 half vdd vss

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* tail, 4 units of the nbias mirror (10 uA)
xtail tail nbias vss vss sg13_lv_nmos w=16u l=2u ng=4

* input pair, inn on the diode side
* 72 um2 each for an offset sigma near 0.65 mV
xm1 d1 inn tail vss sg13_lv_nmos w=24u l=3u ng=6
xm2 o1 inp tail vss sg13_lv_nmos w=24u l=3u ng=6

* mirror load, 1.5u for gain against the trim legs on o1 and d1
xm3 d1 d1 vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6
xm4 o1 d1 vdd vdd sg13_lv_pmos w=12u l=1.5u ng=6

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* weak inversion for gain, short to keep the gate load on o1 small
xm6 out o1 vdd vdd sg13_lv_pmos w=40u l=0.5u ng=20

* stacked sink, 5 units (12.5 uA) for the 1.4 pF load
xm7 out nbias s7 vss sg13_lv_nmos w=40u l=2u ng=10
xm8 s7 nbias vss vss sg13_lv_nmos w=40u l=2u ng=10

* Push-pull sink. xm9 idles at one unit with its gate held near nbias, and
* xcg couples the rise of o1 onto it, so a charge packet that lifts the
* output is pulled back without o1 running to the rail.
xm9 out g9 vss vss sg13_lv_nmos w=4u l=2u                 ; one nbias unit at rest
xcg o1 g9 cap_cmim w=14u l=14u                             ; 0.3 pF, 7x the gate of xm9
* opposed minimum diodes, several GOhm; as in opamp, leakage sets the rest
* point of g9, 48 mV below nbias at ss, -20 C
xpa nbias nbias g9 vss sg13_lv_nmos w=0.15u l=5u
xpb g9 g9 nbias vss sg13_lv_nmos w=0.15u l=5u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Rz (2.4 kOhm) sits below 1/gm6; a larger one pushes the pole spread
* above 4 at ss, -20 C
xrz o1 nz vss rppd w=1u l=9u b=0
xcc nz out cap_cmim w=44u l=44u

* ------------------------------------------------------------------------------
* Trim ladder
* ------------------------------------------------------------------------------
* M-2M current divider with every gate on nbias, so each leg carries half
* the current of the one before at any inversion level. The division is
* exact only while all legs end at the same voltage and no device sees
* much drain voltage, so the devices are 6u long to cut DIBL and every leg
* ends in a cascode that holds its top near inp - VGS.
* The rungs are 3.7 % wider than the leg units to offset the DIBL still
* left in the saturated top unit of each leg, which makes a leg stronger
* than half a rung and the MSB too strong, most of all at ff, -20 C.
* Legs of 6.7u put the LSB near 0.71 mV at typical and above 0.56 mV at
* -20 C, where gm1 is highest.
xr1 n1 nbias vss vss sg13_lv_nmos w=6.95u l=6u
xr2 n2 nbias n1  vss sg13_lv_nmos w=6.95u l=6u
xr3 n3 nbias n2  vss sg13_lv_nmos w=6.95u l=6u
xr4 n4 nbias n3  vss sg13_lv_nmos w=6.95u l=6u
xr5 n5 nbias n4  vss sg13_lv_nmos w=6.95u l=6u

* legs of two units: bit 5 at vss down to bit 0 and the half cell at n5
xl5a m5 nbias vss vss sg13_lv_nmos w=6.7u l=6u
xl5b c5 nbias m5  vss sg13_lv_nmos w=6.7u l=6u
xl4a m4 nbias n1  vss sg13_lv_nmos w=6.7u l=6u
xl4b c4 nbias m4  vss sg13_lv_nmos w=6.7u l=6u
xl3a m3 nbias n2  vss sg13_lv_nmos w=6.7u l=6u
xl3b c3 nbias m3  vss sg13_lv_nmos w=6.7u l=6u
xl2a m2 nbias n3  vss sg13_lv_nmos w=6.7u l=6u
xl2b c2 nbias m2  vss sg13_lv_nmos w=6.7u l=6u
xl1a m1 nbias n4  vss sg13_lv_nmos w=6.7u l=6u
xl1b c1 nbias m1  vss sg13_lv_nmos w=6.7u l=6u
xl0a m0 nbias n5  vss sg13_lv_nmos w=6.7u l=6u
xl0b c0 nbias m0  vss sg13_lv_nmos w=6.7u l=6u
xlha mh nbias n5  vss sg13_lv_nmos w=6.7u l=6u
xlhb ch nbias mh  vss sg13_lv_nmos w=6.7u l=6u

* leg cascodes on inp (vref), widths scaled with the leg currents so that
* every leg top sits at the same voltage
xc5 x5 inp c5 vss sg13_lv_nmos w=16u  l=2u
xc4 x4 inp c4 vss sg13_lv_nmos w=8u   l=2u
xc3 x3 inp c3 vss sg13_lv_nmos w=4u   l=2u
xc2 x2 inp c2 vss sg13_lv_nmos w=2u   l=2u
xc1 x1 inp c1 vss sg13_lv_nmos w=1u   l=2u
xc0 x0 inp c0 vss sg13_lv_nmos w=0.5u l=2u
xch xh inp ch vss sg13_lv_nmos w=0.5u l=2u

* ------------------------------------------------------------------------------
* Steering
* ------------------------------------------------------------------------------
* A high bit sinks its leg from o1 and raises the offset, a low bit sinks
* it from d1. Both switches of a leg are NMOS driven in opposite phase,
* so o1 and d1 load every leg alike in either state.
xs5p o1 t5  x5 vss sg13_lv_nmos w=1u l=0.13u
xs5n d1 t5b x5 vss sg13_lv_nmos w=1u l=0.13u
xs4p o1 t4  x4 vss sg13_lv_nmos w=1u l=0.13u
xs4n d1 t4b x4 vss sg13_lv_nmos w=1u l=0.13u
xs3p o1 t3  x3 vss sg13_lv_nmos w=1u l=0.13u
xs3n d1 t3b x3 vss sg13_lv_nmos w=1u l=0.13u
xs2p o1 t2  x2 vss sg13_lv_nmos w=1u l=0.13u
xs2n d1 t2b x2 vss sg13_lv_nmos w=1u l=0.13u
xs1p o1 t1  x1 vss sg13_lv_nmos w=1u l=0.13u
xs1n d1 t1b x1 vss sg13_lv_nmos w=1u l=0.13u
xs0p o1 t0  x0 vss sg13_lv_nmos w=1u l=0.13u
xs0n d1 t0b x0 vss sg13_lv_nmos w=1u l=0.13u

* half cell: on d1 when half is high, otherwise dumped to vdd
xshn d1  half  xh vss sg13_lv_nmos w=1u l=0.13u
xshd vdd halfb xh vss sg13_lv_nmos w=1u l=0.13u

* local complements
xi0n t0b   t0   vss vss sg13_lv_nmos w=0.5u l=0.13u
xi0p t0b   t0   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xi1n t1b   t1   vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p t1b   t1   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xi2n t2b   t2   vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2p t2b   t2   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xi3n t3b   t3   vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3p t3b   t3   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xi4n t4b   t4   vss vss sg13_lv_nmos w=0.5u l=0.13u
xi4p t4b   t4   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xi5n t5b   t5   vss vss sg13_lv_nmos w=0.5u l=0.13u
xi5p t5b   t5   vdd vdd sg13_lv_pmos w=1u   l=0.13u
xihn halfb half vss vss sg13_lv_nmos w=0.5u l=0.13u
xihp halfb half vdd vdd sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cw_tail tail vss 5f
cw_d1   d1   vss 20f
cw_o1   o1   vss 20f
cw_nz   nz   vss 5f
cw_out  out  vss 10f
cw_s7   s7   vss 5f
cw_g9   g9   vss 5f
.ends opamp_trim
