stab_out    opamp_trim in INT2's two phases, pole spread and closed-loop Q
* ------------------------------------------------------------------------------
* stab_out.sp    opamp_trim pole spread and Q in INT2's two phases
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}

* The sink gate of each op amp is its own bias line. nb_shift moves both for
* the bias window of the design notes and is 0 in sign-off.
.param nb_shift = 0

* Each phase is a copy of the integrator with its own op amp and bias block.
* Switches are placed as in biquad.spice, the open ones included, with the
* wire loads of the summing and output nodes.

* ==============================================================================
* p2: INT2 settles, C_B in feedback, K5 at the summing node, code 32, half low
* ==============================================================================
iref  vdd   ibias  {ibias}
xbias ibias nb_in nb_out nb_cmp vdd 0 bias
vnb   nb_out nb_amp {nb_shift}

* ------------------------------------------------------------------------------
* Op amp with Middlebrook probe at inn
* ------------------------------------------------------------------------------
xamp  vref inn out nb_amp 0 0 0 0 0 vdd 0 vdd 0 opamp_trim
vprobe inn sum dc 0 ac 0
iinj   0   sum dc 0 ac 0

* DC path for the floating summing node. An inductor is used because junction
* leakage into a resistor this large would rail the output. It resonates with
* the feedback capacitor near 0.1 Hz, far below the 10 Hz start of the sweep.
ldc out sum 1e12

* ------------------------------------------------------------------------------
* Capacitors
* ------------------------------------------------------------------------------
xcb   sum  out  cap_cmim w=38.96u l=38.96u

* K5 carries the drive of the closed-loop run
vin   vin  vref dc 0 ac 0
xsk5a vin  k5a  vdd 0 vdd 0 tgate
xk5   k5b  k5a  cap_cmim w=14.07u l=14.07u
xsk5b k5b  sum  vdd 0 vdd 0 tgate

xhold sum  out  0 vdd vdd 0 tgate
cw_s2 sum  0 15f
cw_vo out  0 20f

* SAR converter input, K6 to vref and the comparator input
xadc  out  0    cap_cmim w=25.7u l=25.7u
xsk6a out  k6a  vdd 0 vdd 0 tgate
xk6   k6a  k6b  cap_cmim w=14.07u l=14.07u
xsk6b k6b  vref vdd 0 vdd 0 tgate
xcmp  out  0    cap_cmim w=5.74u l=5.74u

* ==============================================================================
* p1: INT2 holds vout with C_B alone, into the converter and comparator
* ==============================================================================
* K6 samples vout only in p2, so here only its open input switch is on vout.
iref_p1  vdd      ibias_p1  {ibias}
xbias_p1 ibias_p1 nb_in_p1 nb_out_p1 nb_cmp_p1 vdd 0 bias
vnb_p1   nb_out_p1 nb_amp_p1 {nb_shift}

* ------------------------------------------------------------------------------
* Op amp with Middlebrook probe at inn_p1
* ------------------------------------------------------------------------------
xamp_p1   vref inn_p1 out_p1 nb_amp_p1 0 0 0 0 0 vdd 0 vdd 0 opamp_trim
vprobe_p1 inn_p1 sum_p1 dc 0 ac 0
iinj_p1   0      sum_p1 dc 0 ac 0
ldc_p1    out_p1 sum_p1 1e12

* ------------------------------------------------------------------------------
* Capacitors and switches
* ------------------------------------------------------------------------------
xcb_p1    sum_p1 out_p1 cap_cmim w=38.96u l=38.96u
xhold_p1  sum_p1 out_p1 0 vdd vdd 0 tgate
cw_s2_p1  sum_p1 0 15f
cw_vo_p1  out_p1 0 20f

* K5 sits at vref, its switch to the summing node open
xk5rs_p1  vref   sum_p1 0 vdd vdd 0 tgate

xadc_p1   out_p1 0      cap_cmim w=25.7u l=25.7u
xk6in_p1  out_p1 vref   0 vdd vdd 0 tgate
xcmp_p1   out_p1 0      cap_cmim w=5.74u l=5.74u

.control
set num_threads=1
save v(inn) v(sum) v(out) i(vprobe) v(vin) v(nb_amp)
save v(inn_p1) v(sum_p1) v(out_p1) i(vprobe_p1) v(nb_amp_p1)
op
let nbias_v = v(nb_amp)
let nbias_p1_v = v(nb_amp_p1)
print nbias_v nbias_p1_v

* ------------------------------------------------------------------------------
* Loop gain of each phase, from voltage and current injection
* ------------------------------------------------------------------------------
* The phases are separate circuits, so both are injected in the same run.
alter @vprobe[acmag]=1
alter @vprobe_p1[acmag]=1
ac dec 100 10 1g
let tv = -v(sum)/v(inn)
let amp = -v(out)/v(inn)
let tv_p1 = -v(sum_p1)/v(inn_p1)
let amp_p1 = -v(out_p1)/v(inn_p1)

alter @vprobe[acmag]=0
alter @vprobe_p1[acmag]=0
alter @iinj[acmag]=1
alter @iinj_p1[acmag]=1
ac dec 100 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let ti_p1 = (1 + i(vprobe_p1))/(-i(vprobe_p1))
let loop_p2 = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_p1 = (ac1.tv_p1*ti_p1 - 1)/(ac1.tv_p1 + ti_p1 + 2)
let amp_p2 = ac1.amp
let amp_p1 = ac1.amp_p1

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
* a0_db and beta stay those of p2, the phase in which INT2 integrates.
let a0_db = a0_db_p2
let beta = beta_p2
let spread_ratio = spread_ratio_p2
let q = q_p2
if 1 - abs(spread_ratio_p1 - 3) lt 1 - abs(spread_ratio_p2 - 3)
  let spread_ratio = spread_ratio_p1
end
if 0.1035 - abs(q_p1 - 0.6035) lt 0.1035 - abs(q_p2 - 0.6035)
  let q = q_p1
end
print a0_db beta spread_ratio q

* ------------------------------------------------------------------------------
* Response driven through K5 in p2, printed only
* ------------------------------------------------------------------------------
* The feedthrough of K5 lifts it.
alter @iinj[acmag]=0
alter @iinj_p1[acmag]=0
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
