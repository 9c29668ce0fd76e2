* ------------------------------------------------------------------------------
* comparator.spice    auto-zeroed comparator with output offset storage
* ------------------------------------------------------------------------------
* preamp:    .subckt preamp inp inn outp outn nbias vdd vss
*            outp rises with inp - inn
* strongarm: .subckt strongarm inp inn clk out nbias vdd vss
*            fires about 320 ns after the rising edge of clk, out is 1 when
*            inp is above inn
.subckt comparator inp inn az azb strobe out nbias vdd vss

* ------------------------------------------------------------------------------
* Input switches
* ------------------------------------------------------------------------------
* while az is high the preamp sees inn on both inputs
xsin   inp  pin  azb  az   vdd vss tgate
xsaz   inn  pin  az   azb  vdd vss tgate

* ------------------------------------------------------------------------------
* Preamplifier, two stages
* ------------------------------------------------------------------------------
xpre1  pin  inn  o1p  o1n  nbias vdd vss preamp
xpre2  o1p  o1n  o2p  o2n  nbias vdd vss preamp

* ------------------------------------------------------------------------------
* Output offset storage
* ------------------------------------------------------------------------------
* The top plates face the latch so that the floating nodes carry the smaller
* parasitic. The latch side is held at inn during az. A latch input common
* mode near mid-rail keeps the overdrive of its input pair low, and with it
* the share of its offset that comes from current-factor mismatch.
xcstp  xp   o2p  cap_cmim w=20u l=20u                  ; 0.6 pF
xcstn  xn   o2n  cap_cmim w=20u l=20u
xhp    inn  xp   az   azb  vdd vss tgate
xhn    inn  xn   az   azb  vdd vss tgate

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
xlatch xp   xn   strobe out nbias vdd vss strongarm

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------
cwpin  pin  vss  5f
cwo1p  o1p  vss  5f
cwo1n  o1n  vss  5f
cwo2p  o2p  vss  5f
cwo2n  o2n  vss  5f
cwxp   xp   vss  5f
cwxn   xn   vss  5f
.ends comparator
