bias bench
* ------------------------------------------------------------------------------
* bias.sp    bias line accuracy and supply current
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and input current
* ------------------------------------------------------------------------------
* the supply ramps in 2 us, so the run also shows the tree starting up
vvdd  vdd 0 pwl(0 0 2u {vdd})
vvss  vss 0 0
* the input source hangs from vdd, so i(vvdd) counts the 10 uA as well
iin   vdd ibias {ibias}

xbias ibias nb_in nb_out nb_cmp vdd vss bias

* ------------------------------------------------------------------------------
* Users
* ------------------------------------------------------------------------------
* one 4u/2u user per line with its drain at 0.15 V and one at 0.6 V
vlo   dlo 0 0.15
vhi   dhi 0 0.6
vsin_lo  dlo  sin_lo  0
vsin_hi  dhi  sin_hi  0
vsout_lo dlo  sout_lo 0
vsout_hi dhi  sout_hi 0
vscmp_lo dlo  scmp_lo 0
vscmp_hi dhi  scmp_hi 0
xuin_lo  sin_lo  nb_in  vss vss sg13_lv_nmos w=4u l=2u
xuin_hi  sin_hi  nb_in  vss vss sg13_lv_nmos w=4u l=2u
xuout_lo sout_lo nb_out vss vss sg13_lv_nmos w=4u l=2u
xuout_hi sout_hi nb_out vss vss sg13_lv_nmos w=4u l=2u
xucmp_lo scmp_lo nb_cmp vss vss sg13_lv_nmos w=4u l=2u
xucmp_hi scmp_hi nb_cmp vss vss sg13_lv_nmos w=4u l=2u

* gate load of the blocks that share each line (wire load estimate included)
cload_in  nb_in  0 60f
cload_out nb_out 0 80f
cload_cmp nb_cmp 0 30f

.control
set num_threads=1

tran 10n 10u
linearize i(vsin_lo) i(vsin_hi) i(vsout_lo) i(vsout_hi) i(vscmp_lo) i(vscmp_hi) i(vvdd)
let last = length(time) - 1
let in_lo_ua   = i(vsin_lo)[last] / 1u
let in_hi_ua   = i(vsin_hi)[last] / 1u
let out_lo_ua  = i(vsout_lo)[last] / 1u
let out_hi_ua  = i(vsout_hi)[last] / 1u
let cmp_lo_ua  = i(vscmp_lo)[last] / 1u
let cmp_hi_ua  = i(vscmp_hi)[last] / 1u
let supply_ua  = -i(vvdd)[last] / 1u
let lines = vector(6)
let lines[0] = in_lo_ua
let lines[1] = in_hi_ua
let lines[2] = out_lo_ua
let lines[3] = out_hi_ua
let lines[4] = cmp_lo_ua
let lines[5] = cmp_hi_ua
let error_pct = vecmax(abs(lines / 2.5 - 1)) * 100
echo "in_lo_ua = $&in_lo_ua"
echo "in_hi_ua = $&in_hi_ua"
echo "out_lo_ua = $&out_lo_ua"
echo "out_hi_ua = $&out_hi_ua"
echo "cmp_lo_ua = $&cmp_lo_ua"
echo "cmp_hi_ua = $&cmp_hi_ua"
echo "supply_ua = $&supply_ua"
echo "error_pct = $&error_pct"
.endc
.end
