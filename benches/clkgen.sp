clkgen: non-overlap, early lead and edges into switch gates
* ------------------------------------------------------------------------------
* clkgen.sp    non-overlap, early lead and edges into switch gates
* ------------------------------------------------------------------------------

.param period = 1u

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0
vref ref 0 {vref}

vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n {period/2-2n} {period})
rclk clk_src clk 1k

* ------------------------------------------------------------------------------
* Generator and its loads
* ------------------------------------------------------------------------------

xgen clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss clkgen

* four transmission gates on every phase pair, each onto a sampling capacitor
xl1a ref s1a p1 p1b vdd vss tgate
xl1b ref s1b p1 p1b vdd vss tgate
xl1c ref s1c p1 p1b vdd vss tgate
xl1d ref s1d p1 p1b vdd vss tgate
xl2a ref s2a p2 p2b vdd vss tgate
xl2b ref s2b p2 p2b vdd vss tgate
xl2c ref s2c p2 p2b vdd vss tgate
xl2d ref s2d p2 p2b vdd vss tgate
xl3a ref s3a p1e p1eb vdd vss tgate
xl3b ref s3b p1e p1eb vdd vss tgate
xl3c ref s3c p1e p1eb vdd vss tgate
xl3d ref s3d p1e p1eb vdd vss tgate
xl4a ref s4a p2e p2eb vdd vss tgate
xl4b ref s4b p2e p2eb vdd vss tgate
xl4c ref s4c p2e p2eb vdd vss tgate
xl4d ref s4d p2e p2eb vdd vss tgate
cs1a s1a vss 300f
cs1b s1b vss 300f
cs1c s1c vss 300f
cs1d s1d vss 300f
cs2a s2a vss 300f
cs2b s2b vss 300f
cs2c s2c vss 300f
cs2d s2d vss 300f
cs3a s3a vss 300f
cs3b s3b vss 300f
cs3c s3c vss 300f
cs3d s3d vss 300f
cs4a s4a vss 300f
cs4b s4b vss 300f
cs4c s4c vss 300f
cs4d s4d vss 300f

* wire load estimates, phase lines across the biquad
cw_p1   p1   vss 30f
cw_p1b  p1b  vss 30f
cw_p2   p2   vss 30f
cw_p2b  p2b  vss 30f
cw_p1e  p1e  vss 30f
cw_p1eb p1eb vss 30f
cw_p2e  p2e  vss 30f
cw_p2eb p2eb vss 30f

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Edges are taken in the third clock, after the generator has started.

.control
set num_threads=1
save clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vvdd#branch
tran 50p 3.6u

meas tran supply find v(vdd) at=1u > /dev/null
let mid = supply / 2
let low = supply * 0.1
let high = supply * 0.9
let ns = 1e-9

* non-overlap at half supply
meas tran t_p1_fall when v(p1)=mid fall=3 > /dev/null
meas tran t_p2_rise when v(p2)=mid rise=1 td=t_p1_fall > /dev/null
meas tran t_p2_fall when v(p2)=mid fall=1 td=t_p2_rise > /dev/null
meas tran t_p1_rise when v(p1)=mid rise=1 td=t_p2_fall > /dev/null
let gap_12 = (t_p2_rise - t_p1_fall) / ns
let gap_21 = (t_p1_rise - t_p2_fall) / ns
let nonoverlap_min_ns = gap_12
let nonoverlap_max_ns = gap_12
if gap_21 < gap_12
  let nonoverlap_min_ns = gap_21
else
  let nonoverlap_max_ns = gap_21
end

* early phases against their main phases
meas tran t_p1e_fall when v(p1e)=mid fall=3 > /dev/null
meas tran t_p2e_fall when v(p2e)=mid fall=1 td=t_p2_rise > /dev/null
meas tran t_p1e_rise when v(p1e)=mid rise=1 td=t_p2_fall > /dev/null
meas tran t_p2e_rise when v(p2e)=mid rise=1 td=t_p1_fall > /dev/null
let lead_1 = (t_p1_fall - t_p1e_fall) / ns
let lead_2 = (t_p2_fall - t_p2e_fall) / ns
let early_lead_min_ns = lead_1
if lead_2 < lead_1
  let early_lead_min_ns = lead_2
end
let skew_1 = abs(t_p1_rise - t_p1e_rise) / ns
let skew_2 = abs(t_p2_rise - t_p2e_rise) / ns
let early_rise_skew_max_ns = skew_1
if skew_2 > skew_1
  let early_rise_skew_max_ns = skew_2
end

* 10 to 90 % edges of every output
let edge_max_ns = 0
foreach line p1 p1b p2 p2b p1e p1eb p2e p2eb
  meas tran t_up trig v($line) val=low rise=3 targ v($line) val=high rise=3 > /dev/null
  meas tran t_down trig v($line) val=high fall=3 targ v($line) val=low fall=3 > /dev/null
  if t_up / ns > edge_max_ns
    let edge_max_ns = t_up / ns
  end
  if t_down / ns > edge_max_ns
    let edge_max_ns = t_down / ns
  end
end

* supply current over two clocks, loads included
meas tran i_supply avg i(vvdd) from=1.5u to=3.5u > /dev/null
let supply_current_ua = -i_supply / 1e-6

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_rise_skew_max_ns = $&early_rise_skew_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "supply_current_ua = $&supply_current_ua"
quit 0
.endc
.end
