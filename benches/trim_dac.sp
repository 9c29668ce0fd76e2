trim_dac    opamp_trim follower offset over the 64 trim codes
* ------------------------------------------------------------------------------
* trim_dac.sp    opamp_trim offset against trim code and half cell
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}
iref  vdd   ibias  {ibias}
xbias ibias nb_in nb_out nb_cmp vdd 0 bias

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
* vcode is swept over the integers; each bit is decoded at full logic level
vcode code  0 0
vhalf half  0 0
bt0 t0 0 v = {vdd}*(floor(v(code)/1+1e-3)  - 2*floor(v(code)/2+1e-3))
bt1 t1 0 v = {vdd}*(floor(v(code)/2+1e-3)  - 2*floor(v(code)/4+1e-3))
bt2 t2 0 v = {vdd}*(floor(v(code)/4+1e-3)  - 2*floor(v(code)/8+1e-3))
bt3 t3 0 v = {vdd}*(floor(v(code)/8+1e-3)  - 2*floor(v(code)/16+1e-3))
bt4 t4 0 v = {vdd}*(floor(v(code)/16+1e-3) - 2*floor(v(code)/32+1e-3))
bt5 t5 0 v = {vdd}*(floor(v(code)/32+1e-3) - 2*floor(v(code)/64+1e-3))

* ------------------------------------------------------------------------------
* Follower with its load in the filter
* ------------------------------------------------------------------------------
xamp  vref out out nb_out t0 t1 t2 t3 t4 t5 half vdd 0 opamp_trim
xadc  out  0    cap_cmim w=25.7u l=25.7u
xsk6a out  k6a  vdd 0 vdd 0 tgate
xk6   k6a  k6b  cap_cmim w=14.07u l=14.07u
xsk6b k6b  vref vdd 0 vdd 0 tgate
* comparator input
xcmp  out  0    cap_cmim w=5.74u l=5.74u

.control
set num_threads=1
save v(out) v(vref) v(vdd)

dc vcode 0 63 1
let offset = (v(out) - v(vref))*1e3
let level = v(vdd)[0]
let steps = offset[1,63] - offset[0,62]
let lsb_mv = (offset[63] - offset[0])/63
let dnl_lsb = vecmax(abs(steps/lsb_mv - 1))
let range_low_mv = offset[0] - offset[32]
let range_high_mv = offset[63] - offset[32]
let offset32_mv = offset[32]

alter vhalf dc = $&level
alter vcode dc = 32
op
let half_mv = (v(out) - v(vref))*1e3 - dc1.offset32_mv
let lsb_mv = dc1.lsb_mv
let dnl_lsb = dc1.dnl_lsb
let range_low_mv = dc1.range_low_mv
let range_high_mv = dc1.range_high_mv
let offset32_mv = dc1.offset32_mv
print lsb_mv dnl_lsb range_low_mv range_high_mv half_mv offset32_mv
.endc
.end
