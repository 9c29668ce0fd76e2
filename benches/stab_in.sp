stab_in    opamp in INT1's two phases, pole spread and closed-loop Q
* ------------------------------------------------------------------------------
* stab_in.sp    opamp pole spread and Q in INT1's two phases
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* The sink gate of each op amp is its own bias line. nb_shift moves the op
* amps under test for the bias window of the design notes and is 0 in sign-off.
.param nb_shift = 0

* Each phase is a copy of the integrator with its own op amp and bias block.
* Switches are placed as in biquad.spice, the open ones included, with the
* wire loads of the summing and output nodes.

* ==============================================================================
* p1: INT1 settles, C_A and K4 in feedback, K1 and K6 at the summing node
* ==============================================================================
iref  vdd   ibias  {ibias}
xbias ibias nb_in nb_out nb_cmp vdd 0 bias
vnb   nb_in nb_amp {nb_shift}

* ------------------------------------------------------------------------------
* Op amp with Middlebrook probe at inn
* ------------------------------------------------------------------------------
xamp  vref inn out nb_amp vdd 0 opamp
vprobe inn sum dc 0 ac 0
iinj   0   sum dc 0 ac 0

* DC path for the floating summing node. An inductor is used because junction
* leakage into a resistor this large would rail the output. It resonates with
* the feedback capacitors near 0.1 Hz, far below the 10 Hz start of the sweep.
ldc out sum 1e12

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
xca   sum  out  cap_cmim w=38.96u l=38.96u
xsk4a out  k4a  vdd 0 vdd 0 tgate
xk4   k4b  k4a  cap_cmim w=17.16u l=17.16u
xsk4b k4b  sum  vdd 0 vdd 0 tgate

* K1 carries the drive of the closed-loop run
vin   vin  vref dc 0 ac 0
xsk1a vin  k1a  vdd 0 vdd 0 tgate
xk1   k1b  k1a  cap_cmim w=14.07u l=14.07u
xsk1b k1b  sum  vdd 0 vdd 0 tgate

xsk6a vref k6a  vdd 0 vdd 0 tgate
xk6   k6b  k6a  cap_cmim w=14.07u l=14.07u
xsk6b k6b  sum  vdd 0 vdd 0 tgate

* K5 samples V1 only in p2, so here only its open input switch is on V1
xk5in out  vref 0 vdd vdd 0 tgate
xhold sum  out  0 vdd vdd 0 tgate
cw_s1 sum  0 15f
cw_v1 out  0 20f

* ==============================================================================
* p2: INT1 holds V1 with C_A alone and drives K5 into INT2's summing node
* ==============================================================================
iref_p2  vdd      ibias_p2  {ibias}
xbias_p2 ibias_p2 nb_in_p2 nb_out_p2 nb_cmp_p2 vdd 0 bias
vnb_p2   nb_in_p2 nb_amp_p2 {nb_shift}

* ------------------------------------------------------------------------------
* Op amp with Middlebrook probe at inn_p2
* ------------------------------------------------------------------------------
xamp_p2   vref inn_p2 out_p2 nb_amp_p2 vdd 0 opamp
vprobe_p2 inn_p2 sum_p2 dc 0 ac 0
iinj_p2   0      sum_p2 dc 0 ac 0
ldc_p2    out_p2 sum_p2 1e12

* ------------------------------------------------------------------------------
* Capacitors and switches
* ------------------------------------------------------------------------------
xca_p2    sum_p2 out_p2 cap_cmim w=38.96u l=38.96u
xhold_p2  sum_p2 out_p2 0 vdd vdd 0 tgate
cw_s1_p2  sum_p2 0 15f
cw_v1_p2  out_p2 0 20f

* K1, K6 and K4 sit at vref, their switches to the summing node open
xk1rs_p2  vref   sum_p2 0 vdd vdd 0 tgate
xk6rs_p2  vref   sum_p2 0 vdd vdd 0 tgate
xk4s_p2   vref   sum_p2 0 vdd vdd 0 tgate
xk4o_p2   vref   out_p2 0 vdd vdd 0 tgate

* K5 from V1 into INT2's summing node
xk5in_p2  out_p2 k5l_p2 vdd 0 vdd 0 tgate
xc5_p2    k5r_p2 k5l_p2 cap_cmim w=14.07u l=14.07u
xk5rs_p2  k5r_p2 s2_p2  vdd 0 vdd 0 tgate
cw_k5l_p2 k5l_p2 0 5f
cw_k5r_p2 k5r_p2 0 5f

* ------------------------------------------------------------------------------
* INT2 in p2 as the load, with its own bias block
* ------------------------------------------------------------------------------
iref_l   vdd     ibias_l  {ibias}
xbias_l  ibias_l nb_in_l nb_out_l nb_cmp_l vdd 0 bias
xamp_l   vref s2_p2 vout_l nb_out_l 0 0 0 0 0 vdd 0 vdd 0 opamp_trim
ldc_l    vout_l s2_p2 1e12
xcb_l    s2_p2  vout_l cap_cmim w=38.96u l=38.96u
cw_s2_l  s2_p2  0 15f
cw_vo_l  vout_l 0 20f
xadc_l   vout_l 0      cap_cmim w=25.7u l=25.7u
xsk6a_l  vout_l k6a_l  vdd 0 vdd 0 tgate
xk6_l    k6a_l  k6b_l  cap_cmim w=14.07u l=14.07u
xsk6b_l  k6b_l  vref   vdd 0 vdd 0 tgate
xcmp_l   vout_l 0      cap_cmim w=5.74u l=5.74u

.control
set num_threads=1
save v(inn) v(sum) v(out) i(vprobe) v(vin) v(nb_amp)
save v(inn_p2) v(sum_p2) v(out_p2) i(vprobe_p2) v(nb_amp_p2)
op
let nbias_v = v(nb_amp)
let nbias_p2_v = v(nb_amp_p2)
print nbias_v nbias_p2_v

* ------------------------------------------------------------------------------
* Loop gain of each phase, from voltage and current injection
* ------------------------------------------------------------------------------
* The phases are separate circuits, so both are injected in the same run.
alter @vprobe[acmag]=1
alter @vprobe_p2[acmag]=1
ac dec 100 10 1g
let tv = -v(sum)/v(inn)
let amp = -v(out)/v(inn)
let tv_p2 = -v(sum_p2)/v(inn_p2)
let amp_p2 = -v(out_p2)/v(inn_p2)

alter @vprobe[acmag]=0
alter @vprobe_p2[acmag]=0
alter @iinj[acmag]=1
alter @iinj_p2[acmag]=1
ac dec 100 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let ti_p2 = (1 + i(vprobe_p2))/(-i(vprobe_p2))
let loop_p1 = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_p2 = (ac1.tv_p2*ti_p2 - 1)/(ac1.tv_p2 + ti_p2 + 2)
let amp_p1 = ac1.amp
let amp_p2 = ac1.amp_p2

* ------------------------------------------------------------------------------
* Figures of each phase
* ------------------------------------------------------------------------------
* beta is read where the network is purely capacitive, the open loop is the
* loop gain over beta, and q is the Q of the closed-loop poles from the loop
* gain alone, free of the feedthrough of the input capacitor.
foreach phase p1 p2
  unlet f90_loop mag90_loop
  let loop = loop_$phase
  let gain = amp_$phase
  let ratio = mag(loop/gain)
  meas ac beta_$phase find ratio at=100k > /dev/null
  let a0_db_$phase = db(gain[0])
  let open = loop/beta_$phase
  let opendb = db(open)
  let openph = cph(open)*180/pi
  let level3 = opendb - a0_db_$phase + 3
  meas ac p1_hz_$phase when level3=0 fall=1 > /dev/null
  let turn = openph + 135
  meas ac p2_hz_$phase when turn=0 fall=1 > /dev/null
  meas ac funity_hz_$phase when opendb=0 fall=1 > /dev/null
  let spread_ratio_$phase = p2_hz_$phase/(p1_hz_$phase*beta_$phase*10^(a0_db_$phase/20))
  let poles = loop/(1 + loop)
  let polesph = cph(poles)*180/pi
  let polesmag = mag(poles)
  let fall90 = polesph - polesph[0] + 90
  meas ac f90_loop when fall90=0 fall=1 > /dev/null
  meas ac mag90_loop find polesmag at=f90_loop > /dev/null
  let q_$phase = mag90_loop/polesmag[0]
end
print beta_p1 a0_db_p1 p1_hz_p1 p2_hz_p1 funity_hz_p1 spread_ratio_p1 q_p1
print beta_p2 a0_db_p2 p1_hz_p2 p2_hz_p2 funity_hz_p2 spread_ratio_p2 q_p2

* ------------------------------------------------------------------------------
* Worse phase, the one nearer a limit
* ------------------------------------------------------------------------------
* a0_db and beta stay those of p1, the phase in which INT1 integrates.
let a0_db = a0_db_p1
let beta = beta_p1
let spread_ratio = spread_ratio_p1
let q = q_p1
if 1 - abs(spread_ratio_p2 - 3) lt 1 - abs(spread_ratio_p1 - 3)
  let spread_ratio = spread_ratio_p2
end
if 0.1035 - abs(q_p2 - 0.6035) lt 0.1035 - abs(q_p1 - 0.6035)
  let q = q_p2
end
print a0_db beta spread_ratio q

* ------------------------------------------------------------------------------
* Response driven through K1 in p1, printed only
* ------------------------------------------------------------------------------
* The feedthrough of K1 lifts it.
alter @iinj[acmag]=0
alter @iinj_p2[acmag]=0
alter @vin[acmag]=1
ac dec 100 10 1g
let gain = v(out)/v(vin)
let gainph = cph(gain)*180/pi
let gainmag = mag(gain)
let fall90 = gainph - gainph[9] + 90
meas ac f90_hz when fall90=0 fall=1 > /dev/null
meas ac gain90 find gainmag at=f90_hz > /dev/null
meas ac gain0 find gainmag at=100 > /dev/null
let q_driven = gain90/gain0
print f90_hz q_driven
.endc
.end
