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
* near the mirror load's current density (0.56 against 0.62 uA per square),
* so o1 rests close to d1; 20u also keeps the pole spread under 4
xm6 out o1 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10

* Class-A stacked sink, 9 units (22.5 uA), sized for the negative slew into
* 1.4 pF. Every gate here sits on nbias, so no node is held by leakage.
xm7 out nbias s7 vss sg13_lv_nmos w=72u l=2u ng=18
xm8 s7 nbias vss vss sg13_lv_nmos w=72u l=2u ng=18

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Rz (2.4 kOhm) sits below 1/gm6; a larger one pushes the pole spread
* above 4 at ss, -20 C
xrz o1 nz vss rppd w=1u l=9u b=0
* 3.2 pF puts the pole spread of the extracted core near 2.5 beta A0 at
* typical and 2.3 to 3.3 over the corners
xcc nz out cap_cmim w=46u l=46u

* ------------------------------------------------------------------------------
* Trim ladder
* ------------------------------------------------------------------------------
* M-2M current divider with every gate on nbias, so each leg carries half
* the current of the one before at any inversion level. The division is
* exact only while all legs end at the same voltage and no device sees
* much drain voltage, so the devices are long to cut DIBL and every leg
* ends in a cascode that holds its top near inp - VGS.
* The rungs are 2.2 % wider than the leg units to offset the DIBL still
* left in the saturated top unit of each leg; one percent of rung width moves
* the MSB step by about a quarter LSB.
* Units of 11.3u by 14.8u (167 um2, four times the first cut) halve the
* current mismatch of each unit. W/L sets the LSB near 0.72 mV at typical
* and 0.57 mV at ff, -20 C, where 31 codes still cover 25.8 mV at the output.
xr1 n1 nbias vss vss sg13_lv_nmos w=11.55u l=14.8u
xr2 n2 nbias n1  vss sg13_lv_nmos w=11.55u l=14.8u
xr3 n3 nbias n2  vss sg13_lv_nmos w=11.55u l=14.8u
xr4 n4 nbias n3  vss sg13_lv_nmos w=11.55u l=14.8u
xr5 n5 nbias n4  vss sg13_lv_nmos w=11.55u l=14.8u

* legs of two units: bit 5 at vss down to bit 0 and the half cell at n5
xl5a m5 nbias vss vss sg13_lv_nmos w=11.3u l=14.8u
xl5b c5 nbias m5  vss sg13_lv_nmos w=11.3u l=14.8u
xl4a m4 nbias n1  vss sg13_lv_nmos w=11.3u l=14.8u
xl4b c4 nbias m4  vss sg13_lv_nmos w=11.3u l=14.8u
xl3a m3 nbias n2  vss sg13_lv_nmos w=11.3u l=14.8u
xl3b c3 nbias m3  vss sg13_lv_nmos w=11.3u l=14.8u
xl2a m2 nbias n3  vss sg13_lv_nmos w=11.3u l=14.8u
xl2b c2 nbias m2  vss sg13_lv_nmos w=11.3u l=14.8u
xl1a m1 nbias n4  vss sg13_lv_nmos w=11.3u l=14.8u
xl1b c1 nbias m1  vss sg13_lv_nmos w=11.3u l=14.8u
xl0a m0 nbias n5  vss sg13_lv_nmos w=11.3u l=14.8u
xl0b c0 nbias m0  vss sg13_lv_nmos w=11.3u l=14.8u
xlha mh nbias n5  vss sg13_lv_nmos w=11.3u l=14.8u
xlhb ch nbias mh  vss sg13_lv_nmos w=11.3u l=14.8u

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

.ends opamp_trim
