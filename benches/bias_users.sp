bias_users    bias line users of three kinds against their drain voltage
* ------------------------------------------------------------------------------
* bias_users.sp    current of a bias line's user at 0.15 V and 0.6 V of drain
* ------------------------------------------------------------------------------
* The bias tree hands every line a 4u/2u diode at exactly 2.5 uA, so its
* error is set by the user's own drain voltage. 0.15 V is the op amps' tail
* drain (vref less the input pair's VGS) and 0.6 V the output sink's drain.
* Each kind of user has its own 2.5 uA diode of its own size, so only the
* kind of user differs. A recorded study, not a bench of the circuit.

vdd   vdd  0  {vdd}
vlo   dlo  0  0.15
vhi   dhi  0  0.6

* ------------------------------------------------------------------------------
* Built: 4u/2u users on a 4u/2u diode
* ------------------------------------------------------------------------------
ia    vdd  na  2.5u
xda   na   na  0   0 sg13_lv_nmos w=4u l=2u
vsa_lo dlo sa_lo 0
vsa_hi dhi sa_hi 0
xua_lo sa_lo na 0  0 sg13_lv_nmos w=4u l=2u
xua_hi sa_hi na 0  0 sg13_lv_nmos w=4u l=2u

* ------------------------------------------------------------------------------
* Longer channel: 16u/8u users on a 16u/8u diode, same current density
* ------------------------------------------------------------------------------
il    vdd  nl  2.5u
xdl   nl   nl  0   0 sg13_lv_nmos w=16u l=8u
vsl_lo dlo sl_lo 0
vsl_hi dhi sl_hi 0
xul_lo sl_lo nl 0  0 sg13_lv_nmos w=16u l=8u
xul_hi sl_hi nl 0  0 sg13_lv_nmos w=16u l=8u

* ------------------------------------------------------------------------------
* Cascoded: 4u/2u users under 4u/2u cascodes
* ------------------------------------------------------------------------------
* the cascode line is a 1u/2u diode on a 4u/2u diode, which leaves the user
* about one saturation voltage of drain
ic    vdd  nc  2.5u
xdc   nc   nc  0   0 sg13_lv_nmos w=4u l=2u
ig    vdd  ng  2.5u
xgc2  ng   ng  mg  0 sg13_lv_nmos w=1u l=2u
xgc1  mg   nc  0   0 sg13_lv_nmos w=4u l=2u
vsc_lo dlo sc_lo 0
vsc_hi dhi sc_hi 0
xcc_lo sc_lo ng mc_lo 0 sg13_lv_nmos w=4u l=2u
xuc_lo mc_lo nc 0     0 sg13_lv_nmos w=4u l=2u
xcc_hi sc_hi ng mc_hi 0 sg13_lv_nmos w=4u l=2u
xuc_hi mc_hi nc 0     0 sg13_lv_nmos w=4u l=2u

.control
set num_threads=1
op
* error of each user against the 2.5 uA line, percent
let built_lo_pct   = (i(vsa_lo) / 2.5u - 1) * 100
let built_hi_pct   = (i(vsa_hi) / 2.5u - 1) * 100
let long_lo_pct    = (i(vsl_lo) / 2.5u - 1) * 100
let long_hi_pct    = (i(vsl_hi) / 2.5u - 1) * 100
let cascode_lo_pct = (i(vsc_lo) / 2.5u - 1) * 100
let cascode_hi_pct = (i(vsc_hi) / 2.5u - 1) * 100
let cascode_user_drain_lo = v(mc_lo)
echo "built_lo_pct = $&built_lo_pct"
echo "built_hi_pct = $&built_hi_pct"
echo "long_lo_pct = $&long_lo_pct"
echo "long_hi_pct = $&long_hi_pct"
echo "cascode_lo_pct = $&cascode_lo_pct"
echo "cascode_hi_pct = $&cascode_hi_pct"
echo "cascode_user_drain_lo = $&cascode_user_drain_lo"
.endc
.end
