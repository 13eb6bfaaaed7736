Calibration logic smoke test through d_cosim

* ------------------------------------------------------------------------------
* cosim_smoke.sp      cal_cosim.so loaded and clocked with a fixed word
* ------------------------------------------------------------------------------

* Clock, reset, power-down and pins. PD is high for the rising edges at 1.15
* to 1.55 us, inside the settling wait, so the wait starts again from 1.65 us.
vclk  clk   0 pulse(0 1.8 50n 0.1n 0.1n 49.9n 100n)
vrst  rstn  0 pwl(0 0 230n 0 230.1n 1.8)
vpd   pd    0 pwl(0 0 1060n 0 1060.1n 1.8 1560n 1.8 1560.1n 0)
vhigh high  0 1.8
vlow  low   0 0

* The code input is held at 8192 and AVG at 1, so both words of every pair
* are equal and the search clears each trial bit. It ends at code 0, which
* raises ERR and returns TRIM to 32.
abridge [pd clk rstn low low low high high low low low low low low low low low low low low low]
+       [dpd dclk drstn davg3 davg2 davg1 davg0 dcode13 dcode12 dcode11 dcode10 dcode9 dcode8
+        dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] pin_in
.model pin_in adc_bridge in_low=0.8 in_high=1.0 rise_delay=0.1n fall_delay=0.1n

* Logic, vectors MSB first. The library path is relative, so the deck runs
* from the repository root.
acal [dpd dcode13 dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3
+     dcode2 dcode1 dcode0 davg3 davg2 davg1 davg0 drstn dclk]
+    [derr ddone dfcode5 dfcode4 dfcode3 dfcode2 dfcode1 dfcode0 dforce
+     dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] cal_logic_model
.model cal_logic_model d_cosim simulation="build/cosim/cal_cosim.so" delay=0.1n

adac [derr ddone dforce dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+    [err done force trim5 trim4 trim3 trim2 trim1 trim0] pin_out
.model pin_out dac_bridge out_low=0 out_high=1.8 t_rise=0.1n t_fall=0.1n

.control
tran 1n 9u
meas tran force_rise   when v(force)=0.9 rise=1
meas tran force_fall   when v(force)=0.9 fall=1
meas tran done_rise    when v(done)=0.9 rise=1
meas tran err_rise     when v(err)=0.9 rise=1
meas tran start5       find v(trim5) at=5.2u
meas tran start4       find v(trim4) at=5.2u
meas tran second5      find v(trim5) at=5.6u
meas tran second4      find v(trim4) at=5.6u
meas tran final5       find v(trim5) at=8.5u
meas tran final4       find v(trim4) at=8.5u
meas tran final3       find v(trim3) at=8.5u
meas tran final2       find v(trim2) at=8.5u
meas tran final1       find v(trim1) at=8.5u
meas tran final0       find v(trim0) at=8.5u
meas tran done_level   find v(done)  at=8.5u
meas tran err_level    find v(err)   at=8.5u

* Bits as 0 and 1 (gt, since > is a redirection in the control language)
let trim_start  = 32*(start5 gt 0.9) + 16*(start4 gt 0.9)
let trim_second = 32*(second5 gt 0.9) + 16*(second4 gt 0.9)
let trim_final  = 32*(final5 gt 0.9) + 16*(final4 gt 0.9) + 8*(final3 gt 0.9) + 4*(final2 gt 0.9) + 2*(final1 gt 0.9) + (final0 gt 0.9)
let done_flag   = done_level gt 0.9
let err_flag    = err_level gt 0.9
let force_on    = force_rise * 1e9
let force_off   = force_fall * 1e9
let done_at     = done_rise * 1e9
let err_at      = err_rise * 1e9

echo "trim_start = $&trim_start"
echo "trim_second = $&trim_second"
echo "trim_final = $&trim_final"
echo "done = $&done_flag"
echo "err = $&err_flag"
echo "force_on_ns = $&force_on"
echo "force_off_ns = $&force_off"
echo "done_ns = $&done_at"
echo "err_ns = $&err_at"
.endc

.end
