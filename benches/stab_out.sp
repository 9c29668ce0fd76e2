stab_out    opamp_trim in the INT2 settling loop, pole spread and closed-loop Q
* ------------------------------------------------------------------------------
* stab_out.sp    opamp_trim pole spread and Q in INT2's settling loop
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}
iref  vdd   ibias  {ibias}
xbias ibias nb_in nb_out nb_cmp vdd 0 bias

* The sink gate of the op amp is this line itself. nb_shift moves it for
* the bias window of the design notes and is 0 in sign-off.
.param nb_shift = 0
vnb   nb_out nb_amp {nb_shift}

* ------------------------------------------------------------------------------
* Op amp with Middlebrook probe at inn, code 32 with half low
* ------------------------------------------------------------------------------
xamp  vref inn out nb_amp 0 0 0 0 0 vdd 0 vdd 0 opamp_trim
vprobe inn sum dc 0 ac 0
iinj   0   sum dc 0 ac 0

* DC path for the floating summing node. An inductor is used because junction
* leakage into a resistor this large would rail the output. It resonates with
* the feedback capacitor near 0.1 Hz, far below the 10 Hz start of the sweep.
ldc out sum 1e12

* ------------------------------------------------------------------------------
* INT2 in p2: C_B in feedback, K5 at the summing node, code 32, half low
* ------------------------------------------------------------------------------
xcb   sum  out  cap_cmim w=38.96u l=38.96u

* K5 carries the drive of the closed-loop run
vin   vin  vref dc 0 ac 0
xsk5a vin  k5a  vdd 0 vdd 0 tgate
xk5   k5b  k5a  cap_cmim w=14.07u l=14.07u
xsk5b k5b  sum  vdd 0 vdd 0 tgate

* SAR converter input, K6 to vref and the comparator input
xadc  out  0    cap_cmim w=25.7u l=25.7u
xsk6a out  k6a  vdd 0 vdd 0 tgate
xk6   k6a  k6b  cap_cmim w=14.07u l=14.07u
xsk6b k6b  vref vdd 0 vdd 0 tgate
xcmp  out  0    cap_cmim w=5.74u l=5.74u

.control
set num_threads=1
save v(inn) v(sum) v(out) i(vprobe) v(vin) v(nb_amp)
op
let nbias_v = v(nb_amp)
print nbias_v

* voltage injection
alter @vprobe[acmag]=1
ac dec 100 10 1g
let tv = -v(sum)/v(inn)
let amp = -v(out)/v(inn)
let a0_db = db(amp[0])

* current injection
alter @vprobe[acmag]=0
alter @iinj[acmag]=1
ac dec 100 10 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let tv = ac1.tv
let loop = (tv*ti - 1)/(tv + ti + 2)

* feedback factor, read where the network is purely capacitive
let ratio = mag(loop/ac1.amp)
meas ac beta find ratio at=100k > /dev/null

* open loop as loop gain over beta
let open = loop/beta
let opendb = db(open)
let openph = cph(open)*180/pi
let a0_db = ac1.a0_db
let level3 = opendb - a0_db + 3
meas ac p1_hz when level3=0 fall=1 > /dev/null
let turn = openph + 135
meas ac p2_hz when turn=0 fall=1 > /dev/null
meas ac funity_hz when opendb=0 fall=1 > /dev/null
let spread_ratio = p2_hz/(p1_hz*beta*10^(a0_db/20))

* closed-loop pole Q from the loop gain alone, free of the feedthrough of
* the input capacitor
let poles = loop/(1 + loop)
let polesph = cph(poles)*180/pi
let polesmag = mag(poles)
let fall90 = polesph - polesph[0] + 90
meas ac f90_loop when fall90=0 fall=1 > /dev/null
meas ac mag90_loop find polesmag at=f90_loop > /dev/null
let q = mag90_loop/polesmag[0]
print beta a0_db p1_hz p2_hz funity_hz spread_ratio q

* response driven through K5, printed only; the feedthrough of K5 lifts it
alter @iinj[acmag]=0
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
