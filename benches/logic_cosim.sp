logic_cosim: calibration logic alone through d_cosim
* ------------------------------------------------------------------------------
* logic_cosim.sp    calibration logic alone through d_cosim
* ------------------------------------------------------------------------------

.include $ROOT/circuit/cal_logic.spice

.param threshold = 37
.param period    = 1u

* ------------------------------------------------------------------------------
* Supplies and bench sources
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0
vthr thr 0 {threshold}

* clock, edges at whole microseconds
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clk_src clk 1k
cclk clk     0   20f

* reset released inside clock 0, which starts at 6 us
vrst rst_src 0 pwl(0 0 5.3u 0 5.302u {vdd})
rrst rst_src rst_n 1k
crst rst_n   0     20f

* test mode after calibration, left at 700.3 us
vtest test_src 0 pwl(0 0 470.3u 0 470.302u {vdd} 700.3u {vdd} 700.302u 0)
rtest test_src test_en 1k
ctest test_en  0       20f

* test codes, threshold+1 from 465 us and threshold-1 from 600.3 us
.param code_up   = {threshold + 1}
.param code_down = {threshold - 1}
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
vtc0 tc0_src 0 pwl(0 0 465u 0 465.002u {vdd * bit(code_up, 1)}
+ 600.3u {vdd * bit(code_up, 1)} 600.302u {vdd * bit(code_down, 1)})
vtc1 tc1_src 0 pwl(0 0 465u 0 465.002u {vdd * bit(code_up, 2)}
+ 600.3u {vdd * bit(code_up, 2)} 600.302u {vdd * bit(code_down, 2)})
vtc2 tc2_src 0 pwl(0 0 465u 0 465.002u {vdd * bit(code_up, 4)}
+ 600.3u {vdd * bit(code_up, 4)} 600.302u {vdd * bit(code_down, 4)})
vtc3 tc3_src 0 pwl(0 0 465u 0 465.002u {vdd * bit(code_up, 8)}
+ 600.3u {vdd * bit(code_up, 8)} 600.302u {vdd * bit(code_down, 8)})
vtc4 tc4_src 0 pwl(0 0 465u 0 465.002u {vdd * bit(code_up, 16)}
+ 600.3u {vdd * bit(code_up, 16)} 600.302u {vdd * bit(code_down, 16)})
vtc5 tc5_src 0 pwl(0 0 465u 0 465.002u {vdd * bit(code_up, 32)}
+ 600.3u {vdd * bit(code_up, 32)} 600.302u {vdd * bit(code_down, 32)})
rtc0 tc0_src tc0 1k
rtc1 tc1_src tc1 1k
rtc2 tc2_src tc2 1k
rtc3 tc3_src tc3 1k
rtc4 tc4_src tc4 1k
rtc5 tc5_src tc5 1k
ctc0 tc0 0 20f
ctc1 tc1 0 20f
ctc2 tc2 0 20f
ctc3 tc3 0 20f
ctc4 tc4 0 20f
ctc5 tc5 0 20f

* comparator stand-in
* cmp is high when the trial code on the trim outputs is above the threshold.
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3)
+ + 16*v(trim4) + 32*v(trim5)) / {vdd}
bcmp cmp_src 0 v = v(code) > {threshold + 0.5} ? {vdd} : 0
rcmp cmp_src cmp 1k
ccmp cmp     0   20f

* ------------------------------------------------------------------------------
* Logic and its loads
* ------------------------------------------------------------------------------

xlogic clk rst_n test_en tc0 tc1 tc2 tc3 tc4 tc5 cmp
+ trim0 trim1 trim2 trim3 trim4 trim5 half az strobe cal hold_n done cmp_out
+ vdd vss cal_logic

* dbuf input gates
cl_trim0  trim0  0 3f
cl_trim1  trim1  0 3f
cl_trim2  trim2  0 3f
cl_trim3  trim3  0 3f
cl_trim4  trim4  0 3f
cl_trim5  trim5  0 3f
cl_half   half   0 3f
cl_az     az     0 3f
cl_cal    cal    0 3f
cl_hold   hold_n 0 3f

* one buffer in full, onto the comparator's latch and switch gates
xb_strobe  strobe g_strobe gb_strobe vdd vss dbuf
cl_strobe  g_strobe  0 100f
clb_strobe gb_strobe 0 100f

* top-level outputs
cl_done   done    0 1p
cl_cmp    cmp_out 0 1p

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
save clk rst_n test_en done cmp_out strobe az hold_n trim0 trim1 trim2 trim3
+ trim4 trim5 vdd thr code g_strobe gb_strobe
tran 100n 1160u 0 200n

meas tran supply find v(vdd) at=1u > /dev/null
meas tran thr_code find v(thr) at=1u > /dev/null
let mid = supply / 2
let period = 1u

* calibration from reset
meas tran t_release when v(rst_n)=mid rise=1 > /dev/null
meas tran t_edge0 when v(clk)=mid rise=1 td=t_release > /dev/null
meas tran t_done when v(done)=mid rise=1 > /dev/null
let done_clock = floor((t_done - t_edge0) / period + 0.5)
meas tran t_strobe when v(strobe)=mid rise=1 > /dev/null
let first_strobe_clock = floor((t_strobe - t_edge0) / period + 0.5)
let t_read = t_done + 5u
meas tran b0 find v(trim0) at=t_read > /dev/null
meas tran b1 find v(trim1) at=t_read > /dev/null
meas tran b2 find v(trim2) at=t_read > /dev/null
meas tran b3 find v(trim3) at=t_read > /dev/null
meas tran b4 find v(trim4) at=t_read > /dev/null
meas tran b5 find v(trim5) at=t_read > /dev/null
let final_code = floor((b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5) / supply + 0.5)

* test mode: decisions after loading code threshold+1, then threshold-1
* A decision is registered on the edge that ends its strobe.
let code_above = thr_code + 0.5
let code_below = thr_code - 0.5
meas tran t_load_up when v(code)=code_above rise=1 td=t_done > /dev/null
meas tran t_decide_up when v(strobe)=mid fall=1 td=t_load_up > /dev/null
let test_load_decision_clocks = floor((t_decide_up - t_load_up) / period + 0.5)
let t_after_up = t_decide_up + 100n
meas tran cmp_up find v(cmp_out) at=t_after_up > /dev/null
let test_above_cmp_out = floor(cmp_up / supply + 0.5)
meas tran t_load_down when v(code)=code_below fall=1 td=t_decide_up > /dev/null
meas tran t_decide_down when v(strobe)=mid fall=1 td=t_load_down > /dev/null
let test_change_decision_clocks = floor((t_decide_down - t_load_down) / period + 0.5)
let t_after_down = t_decide_down + 100n
meas tran cmp_down find v(cmp_out) at=t_after_down > /dev/null
let test_below_cmp_out = floor(cmp_down / supply + 0.5)

* restart by leaving test mode
meas tran t_exit when v(test_en)=mid fall=1 > /dev/null
meas tran t_restart_edge0 when v(clk)=mid rise=1 td=t_exit > /dev/null
meas tran t_redone when v(done)=mid rise=1 td=t_exit > /dev/null
let restart_done_clock = floor((t_redone - t_restart_edge0) / period + 0.5)
let t_reread = t_redone + 5u
meas tran c0 find v(trim0) at=t_reread > /dev/null
meas tran c1 find v(trim1) at=t_reread > /dev/null
meas tran c2 find v(trim2) at=t_reread > /dev/null
meas tran c3 find v(trim3) at=t_reread > /dev/null
meas tran c4 find v(trim4) at=t_reread > /dev/null
meas tran c5 find v(trim5) at=t_reread > /dev/null
let restart_final_code = floor((c0 + 2*c1 + 4*c2 + 8*c3 + 16*c4 + 32*c5) / supply + 0.5)

* buffer edges on the strobe line, 10 to 90 %
let low = supply * 0.1
let high = supply * 0.9
meas tran t_up trig v(g_strobe) val=low rise=1 targ v(g_strobe) val=high rise=1 > /dev/null
meas tran t_down trig v(g_strobe) val=high fall=1 targ v(g_strobe) val=low fall=1 > /dev/null
meas tran tb_up trig v(gb_strobe) val=low rise=1 targ v(gb_strobe) val=high rise=1 > /dev/null
meas tran tb_down trig v(gb_strobe) val=high fall=1 targ v(gb_strobe) val=low fall=1 > /dev/null
let dbuf_edge_max_ns = t_up
if t_down > dbuf_edge_max_ns
  let dbuf_edge_max_ns = t_down
end
if tb_up > dbuf_edge_max_ns
  let dbuf_edge_max_ns = tb_up
end
if tb_down > dbuf_edge_max_ns
  let dbuf_edge_max_ns = tb_down
end
let dbuf_edge_max_ns = dbuf_edge_max_ns / 1e-9

echo "threshold_code = $&thr_code"
echo "done_clock = $&done_clock"
echo "final_code = $&final_code"
echo "first_strobe_clock = $&first_strobe_clock"
echo "test_load_decision_clocks = $&test_load_decision_clocks"
echo "test_change_decision_clocks = $&test_change_decision_clocks"
echo "test_above_cmp_out = $&test_above_cmp_out"
echo "test_below_cmp_out = $&test_below_cmp_out"
echo "restart_done_clock = $&restart_done_clock"
echo "restart_final_code = $&restart_final_code"
echo "dbuf_edge_max_ns = $&dbuf_edge_max_ns"
quit 0
.endc
.end
