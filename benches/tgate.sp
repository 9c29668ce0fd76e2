tgate bench
* ------------------------------------------------------------------------------
* tgate.sp    transmission gate on-resistance and charge injection
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and gate drive
* ------------------------------------------------------------------------------
vvdd  vdd 0 {vdd}
vvss  vss 0 0
ven   en  0 {vdd}
venb  enb 0 0

* ------------------------------------------------------------------------------
* On-resistance
* ------------------------------------------------------------------------------
* 1 mV across the closed gate, common level swept from 0.3 to 0.9 V
vlevel a    0 0.6
vdrop  a    b_dc 1m
vsense b_dc b 0
xron   a b en enb vdd vss tgate

* ------------------------------------------------------------------------------
* Charge injection
* ------------------------------------------------------------------------------
* a 0.30 pF unit held at vref through 1 kOhm, opened by a 1 ns edge
vsrc   src  0 {vref}
rsrc   src  qa 1k
vqen   qen  0 pwl(0 {vdd} 20n {vdd} 21n 0)
vqenb  qenb 0 pwl(0 0 20n 0 21n {vdd})
xqinj  qa qb qen qenb vdd vss tgate
cunit  qb  0 0.30p

.control
set num_threads=1

dc vlevel 0.3 0.9 0.01
let ron = abs(1m / i(vsense))
let ron_kohm = ron[30] / 1k
let ron_max_kohm = vecmax(ron) / 1k
let rc_ns = ron[30] * 0.444p / 1n
echo "ron_kohm = $&ron_kohm"
echo "ron_max_kohm = $&ron_max_kohm"
echo "rc_ns = $&rc_ns"

* uniform 0.1 ns grid, so samples 190 and 550 fall at 19 ns and 55 ns
tran 0.1n 60n
linearize v(qb)
let qinj_fc = (v(qb)[550] - v(qb)[190]) * 0.30p / 1f
echo "qinj_fc = $&qinj_fc"
.endc
.end
