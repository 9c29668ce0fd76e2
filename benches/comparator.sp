comparator bench
* ------------------------------------------------------------------------------
* comparator.sp    comparator threshold, resolution time, gain and current
* ------------------------------------------------------------------------------
.include $ROOT/circuit/comparator.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vsup   vdd  0 {vdd}
vcmp   vdd  vddc 0
vvss   vss  0 0
iin    vdd  ibias {ibias}
xbias  ibias nb_in nb_out nb_cmp vdd vss bias
cl_in  nb_in  0 60f
cl_out nb_out 0 80f

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* inp is vref + delta + preset through the 1 kOhm of a driven output, inn is
* vref through the reference's own 1 kOhm. preset sets the first decision of
* a run opposite to the second and returns to zero at 6 us.
vref   ref  0 {vref}
vdelta rd   ref 0
vpre   rs   rd pulse(0 0 6u 10n 10n 1 2)
rinp   rs   inp 1k
rinn   ref  inn 1k

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* az for 3 clocks, strobe one clock after az falls, twice per run
vaz    azs  0 pwl(0 {vdd} 3u {vdd} 3.002u 0 5u 0 5.002u {vdd} 8u {vdd} 8.002u 0)
vazb   azbs 0 pwl(0 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0 8u 0 8.002u {vdd})
vstb   stbs 0 pwl(0 0 4u 0 4.002u {vdd} 5u {vdd} 5.002u 0 9u 0 9.002u {vdd} 10u {vdd} 10.002u 0)
raz    azs  az  100
razb   azbs azb 100
rstb   stbs strobe 100

xcmp   inp inn az azb strobe out nb_cmp vddc vss comparator
cout   out  0 10f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
* bisection over +-4 mV on the first decision of a short run, 12 steps to 2 uV
* Results are kept in control variables, because destroy removes every vector
* made while a transient plot was current.
set lo = -4m
set hi = 4m
repeat 12
  let mid = ($lo + $hi) / 2
  alter vdelta dc = $&mid
  tran 5n 4.8u
  let count = length(time)
  let vhalf = v(vdd)[count - 1] / 2
  let decision = v(out)[count - 1]
  if decision gt vhalf
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy
end
let threshold = ($lo + $hi) / 2
set threshold = "$&threshold"

* ------------------------------------------------------------------------------
* Resolution at 0.25 mV overdrive
* ------------------------------------------------------------------------------
* The second decision of each run is timed from the latch's delayed strobe
* (fire) to out crossing vdd/2, by summing the time out spends on its old
* side. The delay from the strobe edge at 9.001 us to fire is printed.
* The preamp swing is read just before that strobe. Supply current is the
* mean over the second cycle, because the SR latch starts the run metastable
* and draws crowbar current until the first strobe.
let level = $threshold + 0.25m
alter vdelta dc = $&level
alter @vpre[pulse] = [ -5m 0 6u 10n 10n 1 2 ]
tran 5n 10u
let count = length(time)
let vhalf = v(vdd)[count - 1] / 2
meas tran fire_up when v(xcmp.xlatch.fire)=vhalf rise=1 from=9u > /dev/null
let strobe_time = fire_up
let dt = time[1, count - 1] - time[0, count - 2]
let inside = (time[0, count - 2] ge strobe_time) * (time[0, count - 2] le strobe_time + 0.5u)
let old = v(out)[0, count - 2] lt vhalf
let resolve_up = mean(old * inside * dt) * (count - 1) / 1n
let before = (time[0, count - 2] ge 8.9u) * (time[0, count - 2] le 8.99u)
let swing = v(xcmp.xp)[0, count - 2] - v(xcmp.xn)[0, count - 2]
let swing_up = mean(swing * before * dt) / mean(before * dt)
let cycle = (time[0, count - 2] ge 5u) * (time[0, count - 2] le 10u)
let supply_ua = mean(i(vcmp)[0, count - 2] * cycle * dt) / mean(cycle * dt) / 1u
set resolve_up = "$&resolve_up"
set swing_up = "$&swing_up"
set supply_ua = "$&supply_ua"
set fire_up = "$&fire_up"
destroy all

let level = $threshold - 0.25m
alter vdelta dc = $&level
alter @vpre[pulse] = [ 5m 0 6u 10n 10n 1 2 ]
tran 5n 10u
let count = length(time)
let vhalf = v(vdd)[count - 1] / 2
meas tran fire_down when v(xcmp.xlatch.fire)=vhalf rise=1 from=9u > /dev/null
let strobe_time = fire_down
let dt = time[1, count - 1] - time[0, count - 2]
let inside = (time[0, count - 2] ge strobe_time) * (time[0, count - 2] le strobe_time + 0.5u)
let old = v(out)[0, count - 2] gt vhalf
let resolve_down = mean(old * inside * dt) * (count - 1) / 1n
let before = (time[0, count - 2] ge 8.9u) * (time[0, count - 2] le 8.99u)
let swing = v(xcmp.xp)[0, count - 2] - v(xcmp.xn)[0, count - 2]
let swing_down = mean(swing * before * dt) / mean(before * dt)

let resolve_ns = $resolve_up
if resolve_down gt resolve_ns
  let resolve_ns = resolve_down
end
let gain = ($swing_up - swing_down) / 0.5m
let offset_mv = $threshold / 1m
let supply_ua = $supply_ua
let delay_ns = ($fire_up - 9.001u) / 1n

echo "offset_mv = $&offset_mv"
echo "resolve_ns = $&resolve_ns"
echo "supply_ua = $&supply_ua"
echo "gain = $&gain"
echo "delay_ns = $&delay_ns"
.endc
.end
