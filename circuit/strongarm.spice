* ------------------------------------------------------------------------------
* strongarm.spice    StrongARM latch with SR hold latch
* ------------------------------------------------------------------------------
.subckt strongarm inp inn clk out nbias vdd vss

* ------------------------------------------------------------------------------
* Strobe delay
* ------------------------------------------------------------------------------
* The logic raises the strobe on the clock edge that opens p1, before vout
* is held. The latch fires on a copy delayed by 270 to 370 ns over the
* corners, inside p1 and after vout has been held for over 200 ns, while the
* falling edge passes at once. The delay is C Vth / I with I mirrored from nbias, so it follows
* the bias current and the supply rather than the process.
xsi_n  clkb clk  vss  vss sg13_lv_nmos w=0.3u l=0.13u
xsi_p  clkb clk  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u
xdr    pg   nbias vss vss sg13_lv_nmos w=4u   l=2u           ; one nbias unit, 2.5 uA
xdp    pg   pg   vdd  vdd sg13_lv_pmos w=4u   l=2u
xrs    rs   pg   vdd  vdd sg13_lv_pmos w=1u   l=2u           ; a quarter, 0.62 uA
xrw    ramp clkb rs   vdd sg13_lv_pmos w=0.5u l=0.13u
xrd    ramp clkb vss  vss sg13_lv_nmos w=1u   l=0.13u        ; empties the ramp within the edge
xcr    ramp vss  cap_cmim w=17.9u l=17.9u                    ; 0.48 pF
* long channels limit the crowbar current on the slow ramp
xti1n  rampb ramp vss vss sg13_lv_nmos w=0.3u l=0.4u
xti1p  rampb ramp vdd vdd sg13_lv_pmos w=0.6u l=0.4u
xti2n  fire rampb vss vss sg13_lv_nmos w=1u   l=0.13u
xti2p  fire rampb vdd vdd sg13_lv_pmos w=2u   l=0.13u

* ------------------------------------------------------------------------------
* Regenerative core
* ------------------------------------------------------------------------------
xtail  s    fire  vss  vss sg13_lv_nmos w=8u   l=0.13u          ; fast turn-on at the strobe
xinp   p    inp  s    vss sg13_lv_nmos w=16u  l=0.5u  ng=4     ; large area, offset divided by preamp gain
xinn   q    inn  s    vss sg13_lv_nmos w=16u  l=0.5u  ng=4
xnp    outn outp p    vss sg13_lv_nmos w=4u   l=0.26u          ; 2x minimum length for matching
xnn    outp outn q    vss sg13_lv_nmos w=4u   l=0.26u
xpp    outn outp vdd  vdd sg13_lv_pmos w=4u   l=0.26u
xpn    outp outn vdd  vdd sg13_lv_pmos w=4u   l=0.26u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* p and q are precharged as well as the outputs, so no charge from the last
* decision is left on the input pair's drains.
xrop   outn fire  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xron   outp fire  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xrip   p    fire  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xrin   q    fire  vdd  vdd sg13_lv_pmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* The SR latch is driven through a matched inverter pair. Its own gates load
* the two sides differently in each state, which would shift the threshold
* toward the previous decision.
xbsp   set  outn vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xbsn   set  outn vss  vss sg13_lv_nmos w=0.5u l=0.13u
xbrp   rst  outp vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xbrn   rst  outp vss  vss sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* SR hold latch
* ------------------------------------------------------------------------------
* NOR pair, set when outn falls and reset when outp falls. Both inputs stay
* low in reset, so the decision holds until the next strobe.
xq1p   nq1  rst  vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xq2p   qt   qb   nq1  vdd sg13_lv_pmos w=2u   l=0.13u
xq1n   qt   rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xq2n   qt   qb   vss  vss sg13_lv_nmos w=0.5u l=0.13u
xb1p   nb1  set  vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xb2p   qb   qt   nb1  vdd sg13_lv_pmos w=2u   l=0.13u
xb1n   qb   set  vss  vss sg13_lv_nmos w=0.5u l=0.13u
xb2n   qb   qt   vss  vss sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
xop    out  qb   vdd  vdd sg13_lv_pmos w=2u   l=0.13u
xon    out  qb   vss  vss sg13_lv_nmos w=1u   l=0.13u

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cws    s    vss  3f
cwp    p    vss  2f
cwq    q    vss  2f
cwon   outn vss  3f
cwop   outp vss  3f
cwqt   qt   vss  2f
cwqb   qb   vss  2f
cwset  set  vss  2f
cwrst  rst  vss  2f
cwramp ramp vss  3f
cwfire fire vss  3f
.ends strongarm
