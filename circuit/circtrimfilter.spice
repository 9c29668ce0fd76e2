* ------------------------------------------------------------------------------
* circtrimfilter.spice    top cell of the self-trimming SC low-pass
* ------------------------------------------------------------------------------
* Included by the benches after biquad.spice, comparator.spice and
* cal_logic.spice.

.subckt circtrimfilter vdd vss clk vin vref ibias rst_n test_en
+ test_code0 test_code1 test_code2 test_code3 test_code4 test_code5
+ vout done cmp_out

* ------------------------------------------------------------------------------
* Bias and clocks
* ------------------------------------------------------------------------------
xbias    ibias nb_in nb_out nb_cmp vdd vss bias
xclkgen  clk p1 p1b p2 p2b p1e p1eb p2e p2eb vdd vss clkgen

* ------------------------------------------------------------------------------
* Calibration logic
* ------------------------------------------------------------------------------
xlogic   clk rst_n test_en test_code0 test_code1 test_code2 test_code3
+        test_code4 test_code5 cmp
+        l_t0 l_t1 l_t2 l_t3 l_t4 l_t5 l_half l_az l_strobe l_cal l_hold_n
+        l_done l_cmp_out vdd vss cal_logic

* ------------------------------------------------------------------------------
* Logic buffers to switch gates and ports
* ------------------------------------------------------------------------------
xbuf_t0     l_t0      t0      nc_t0      vdd vss dbuf
xbuf_t1     l_t1      t1      nc_t1      vdd vss dbuf
xbuf_t2     l_t2      t2      nc_t2      vdd vss dbuf
xbuf_t3     l_t3      t3      nc_t3      vdd vss dbuf
xbuf_t4     l_t4      t4      nc_t4      vdd vss dbuf
xbuf_t5     l_t5      t5      nc_t5      vdd vss dbuf
xbuf_half   l_half    half    nc_half    vdd vss dbuf
xbuf_az     l_az      az      azb        vdd vss dbuf
xbuf_strobe l_strobe  strobe  nc_strobe  vdd vss dbuf
xbuf_cal    l_cal     cal     calb       vdd vss dbuf
* hold is the first, inverting stage of its buffer, from the logic's hold_n
xbuf_hold   l_hold_n  holdb   hold       vdd vss dbuf
xbuf_done   l_done    done    nc_done    vdd vss dbuf
xbuf_cmp    l_cmp_out cmp_out nc_cmp_out vdd vss dbuf

* ------------------------------------------------------------------------------
* Filter and comparator
* ------------------------------------------------------------------------------
xbiquad  vin vref vout v1 p1 p1b p2 p2b p1e p1eb p2e p2eb cal calb hold holdb
+        nb_in nb_out t0 t1 t2 t3 t4 t5 half vdd vss biquad
xcmp     vout vref az azb strobe cmp nb_cmp vdd vss comparator

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* routing of the phases across the core, and the pins' own input nets
cw_p1    p1    vss 30f
cw_p1b   p1b   vss 30f
cw_p2    p2    vss 30f
cw_p2b   p2b   vss 30f
cw_p1e   p1e   vss 30f
cw_p1eb  p1eb  vss 30f
cw_p2e   p2e   vss 30f
cw_p2eb  p2eb  vss 30f
cw_clk   clk   vss 20f
cw_rst   rst_n vss 20f
cw_ten   test_en vss 20f
cw_tc0   test_code0 vss 20f
cw_tc1   test_code1 vss 20f
cw_tc2   test_code2 vss 20f
cw_tc3   test_code3 vss 20f
cw_tc4   test_code4 vss 20f
cw_tc5   test_code5 vss 20f
cw_vref  vref  vss 30f
cw_nbin  nb_in vss 20f
cw_nbout nb_out vss 20f
cw_nbcmp nb_cmp vss 20f
.ends circtrimfilter
