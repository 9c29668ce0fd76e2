* ------------------------------------------------------------------------------
* harness.inc    bench sources and loads around the whole circuit
* ------------------------------------------------------------------------------
* The including deck sets vdd_start, t_ramp, t_rel, ten, code, amp, ftone
* and t_tone.

* ------------------------------------------------------------------------------
* Supply, reference and bias
* ------------------------------------------------------------------------------
vsup     vdd     0       pwl(0 {vdd_start} {t_ramp} {vdd})
vref_src vref_s  0       {vref}
rref     vref_s  vref    50
ibias    vdd     ibias   {ibias}

* ------------------------------------------------------------------------------
* Clock and digital inputs, 1 kOhm sources with 2 ns edges
* ------------------------------------------------------------------------------
vclk     clk_s   0       pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk     clk_s   clk     1k
vrst     rst_s   0       pwl(0 0 {t_rel} 0 {t_rel+2e-9} {vdd})
rrst     rst_s   rst_n   1k
vten     ten_s   0       {ten*vdd}
rten     ten_s   test_en 1k
vtc0     tc0_s   0       {vdd*(floor(code/1)  - 2*floor(code/2))}
vtc1     tc1_s   0       {vdd*(floor(code/2)  - 2*floor(code/4))}
vtc2     tc2_s   0       {vdd*(floor(code/4)  - 2*floor(code/8))}
vtc3     tc3_s   0       {vdd*(floor(code/8)  - 2*floor(code/16))}
vtc4     tc4_s   0       {vdd*(floor(code/16) - 2*floor(code/32))}
vtc5     tc5_s   0       {vdd*(floor(code/32) - 2*floor(code/64))}
rtc0     tc0_s   tc0     1k
rtc1     tc1_s   tc1     1k
rtc2     tc2_s   tc2     1k
rtc3     tc3_s   tc3     1k
rtc4     tc4_s   tc4     1k
rtc5     tc5_s   tc5     1k

* ------------------------------------------------------------------------------
* Signal input through 1 kOhm
* ------------------------------------------------------------------------------
vin_src  vin_s   0       sin({vref} {amp} {ftone} {t_tone})
rin      vin_s   vin     1k

* ------------------------------------------------------------------------------
* Circuit and its loads
* ------------------------------------------------------------------------------
xdut     vdd 0 clk vin vref ibias rst_n test_en tc0 tc1 tc2 tc3 tc4 tc5
+        vout done cmp_out circtrimfilter
* SAR converter input, 1 pF
xcsar    vout    0       cap_cmim w=25.82u l=25.82u
cl_done  done    0       20f
cl_cmp   cmp_out 0       20f
