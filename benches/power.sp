circtrimfilter supply power during and after calibration
* ------------------------------------------------------------------------------
* power.sp    supply power of the whole circuit at typical
* ------------------------------------------------------------------------------
* The 10 uA bias input is drawn from vdd and counted.

.param vdd_start={vdd} t_ramp=1n t_rel=2.25u ten=0 code=32 amp=0 ftone=10e3 t_tone=0

.include $ROOT/circuit/cal_logic.spice
.include $ROOT/circuit/comparator.spice
.include $ROOT/circuit/biquad.spice
.include $ROOT/circuit/circtrimfilter.spice
.include $ROOT/benches/harness.inc

.control
set num_threads=1
save i(vsup) v(vdd) v(done) v(xdut.strobe) v(xdut.az)
tran 5n 470u 0 20n

* ------------------------------------------------------------------------------
* Windows from the logic's own outputs
* ------------------------------------------------------------------------------
* Two falls of strobe bound the second decision slot (64 clocks with its
* auto-zero, strobe and latch). The window after done starts one clock after
* done rises and lasts 16 clocks. A failed meas keeps the value set before it,
* so every figure starts at a value that the checks below refuse.
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let half = vdd_end / 2
let slot_start = -1
let slot_end = -1
let az_rise = -1
let done_rise = -1
let slot_avg = 1
let after_avg = 1
meas tran slot_start when v(xdut.strobe)=$&half fall=1
meas tran slot_end when v(xdut.strobe)=$&half fall=2
meas tran az_rise when v(xdut.az)=$&half rise=2
meas tran done_rise when v(done)=$&half rise=1
let after_start = done_rise + 1u
let after_end = done_rise + 17u
meas tran slot_avg avg i(vsup) from=$&slot_start to=$&slot_end
meas tran after_avg avg i(vsup) from=$&after_start to=$&after_end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let slot_us = (slot_end - slot_start) * 1e6
let done_us = done_rise * 1e6
let last = time[length(time) - 1]
let found = slot_start gt 0 and slot_end gt 0 and slot_avg lt 0
let found = found and abs(slot_us - 64) lt 0.1 and az_rise gt slot_start and az_rise lt slot_end
let found = found and done_rise gt 0 and after_end lt last and after_avg lt 0
if found
  let slot_uw = -slot_avg * vdd_end * 1e6
  let after_done_uw = -after_avg * vdd_end * 1e6
  let power_uw = slot_uw
  if after_done_uw gt slot_uw
    let power_uw = after_done_uw
  end
  echo "slot_us = $&slot_us"
  echo "done_us = $&done_us"
  echo "slot_uw = $&slot_uw"
  echo "after_done_uw = $&after_done_uw"
  echo "power_uw = $&power_uw"
else
  echo "power: no whole slot or no window after done (slot $&slot_us us, done at $&done_us us)"
end
.endc
.end
