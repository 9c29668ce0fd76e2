* ------------------------------------------------------------------------------
* cal_logic.spice    calibration logic through d_cosim and bridges
* ------------------------------------------------------------------------------
.subckt cal_logic clk rst_n test_en tc0 tc1 tc2 tc3 tc4 tc5 cmp
+ trim0 trim1 trim2 trim3 trim4 trim5 half az strobe cal hold_n done cmp_out
+ vdd vss

* input bridges
* Both thresholds sit at mid supply. The two-state logic ignores an unknown
* input, so a band between them would move the switching point to its edge.
ain [%vd(clk vss) %vd(rst_n vss) %vd(test_en vss)
+    %vd(tc5 vss) %vd(tc4 vss) %vd(tc3 vss) %vd(tc2 vss) %vd(tc1 vss) %vd(tc0 vss)
+    %vd(cmp vss)]
+   [d_clk d_rst_n d_test_en d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp]
+   cal_logic_in
.model cal_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* logic
* Element 0 of each list is the most significant bit of the wrapper's vector.
* The delay stands for clock to output of the registers. Use one instance per
* simulation, because the vlnggen shim keeps its output history in static
* storage that a second instance of the same library would share.
* Verilator sees no falling edge on an rst_n that is low from time 0, so reset
* takes effect at the first rising clk, and every output is low until then.
acore [d_clk d_rst_n d_test_en d_tc5 d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_cmp]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+  d_half d_az d_strobe d_cal d_hold_n d_done d_cmp_out] cal_logic_core
.model cal_logic_core d_cosim simulation="$ROOT/build/logic/cal_logic.so"
+ delay=500p

* output bridges
* dac_bridge drives its outputs against node 0, so vss must be the ground.
aout [d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5
+     d_half d_az d_strobe d_cal d_hold_n d_done d_cmp_out]
+    [trim0 trim1 trim2 trim3 trim4 trim5 half az strobe cal hold_n done cmp_out]
+    cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n
.ends cal_logic
