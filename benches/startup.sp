* startup.sp      power-up of the amplifier with the MDAC, clock running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mdac.spice
.include ../cells/amp.spice

.param vdd=1.8
.param ramp=500n
.param period=100n
.param ibias=10u
.param tstop=3u
.csparam period={period}
.csparam tstop={tstop}
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, references and bias, ramped together from zero
* ------------------------------------------------------------------------------

vdd     vdd     0       pwl(0 0 {ramp} {vdd})
vcm     vcm_s   0       pwl(0 0 {ramp} 0.9)
rcm     vcm_s   vcm     50
vrefp   vrefp_s 0       pwl(0 0 {ramp} 1.3)
rrefp   vrefp_s vrefp   50
vrefn   vrefn_s 0       pwl(0 0 {ramp} 0.5)
rrefn   vrefn_s vrefn   50
ibias   vdd     ibias   pwl(0 0 {ramp} {ibias})

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

* Clock from t = 0, 0.2 ns edges, 2 ns of non-overlap. Each phase passes an
* inverter on the ramping supply, so no gate sees more than the supply.
.subckt phase_buffer IN OUT VDD VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends phase_buffer

vclk1   clk1_s   0  pulse(0 1.8 {period/2 - 2n}   0.2n 0.2n {period/2 + 1.8n} {period})
vclk1b  clk1b_s  0  pulse(1.8 0 {period/2 - 2n}   0.2n 0.2n {period/2 + 1.8n} {period})
vclk1e  clk1e_s  0  pulse(0 1.8 {period/2 - 3n}   0.2n 0.2n {period/2 + 2.8n} {period})
vclk1eb clk1eb_s 0  pulse(1.8 0 {period/2 - 3n}   0.2n 0.2n {period/2 + 2.8n} {period})
vclk2   clk2_s   0  pulse(1.8 0 {period/2 + 0.2n} 0.2n 0.2n {period/2 - 2.6n} {period})
vclk2b  clk2b_s  0  pulse(0 1.8 {period/2 + 0.2n} 0.2n 0.2n {period/2 - 2.6n} {period})
rclk1   clk1_s   clk1   100
rclk1b  clk1b_s  clk1b  100
rclk1e  clk1e_s  clk1e  100
rclk1eb clk1eb_s clk1eb 100
rclk2   clk2_s   clk2   100
rclk2b  clk2b_s  clk2b  100
xbuf1   clk1   phi1   vdd 0 phase_buffer
xbuf1b  clk1b  phi1b  vdd 0 phase_buffer
xbuf1e  clk1e  phi1e  vdd 0 phase_buffer
xbuf1eb clk1eb phi1eb vdd 0 phase_buffer
xbuf2   clk2   phi2   vdd 0 phase_buffer
xbuf2b  clk2b  phi2b  vdd 0 phase_buffer

* sub-DAC at zero, trim at code 32, input at VCM
rlow    low     0       100
rhigh   vdd     high    100
rinp    vcm     vinp    100
rinn    vcm     vinn    100

* ------------------------------------------------------------------------------
* Stage and next-stage load
* ------------------------------------------------------------------------------

xmdac vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ low low low low low low high low low low low low
+ phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 mdac
xamp sumn sump outp outn vcm ibias vcmi phi1 phi1b phi2 phi2b cmfb cmfb 0 vdd 0 amp

xnsp outp phi2  nextp 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsp outp phi2b nextp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp nextp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xnsn outn phi2  nextn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsn outn phi2b nextn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnn nextn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

* The output common mode is read 0.3 ns before the end of every phi2, where
* the next stage samples, since the phase edges kick it by more than 10 mV.
* It is compared with VCMO at the same instant, since VCMO follows the
* supply ramp. A run that never settles within 10 mV reports its last phi2.

.control
save v(outp) v(outn) v(xamp.vcmo)
tran 0.5n $&tstop
let cm_error = (v(outp) + v(outn)) / 2 - v(xamp.vcmo)
let cm = (v(outp) + v(outn)) / 2
linearize cm_error cm
let reads = floor(tstop / period + 0.5)
let settled = 0
let k = 0
while k < reads
  let index = floor(((k + 1) * period - 2.5n) / 0.5n + 0.5)
  if abs(cm_error[index]) ge 0.01
    let settled = (k + 2) * period - 2.5n
  end
  let k = k + 1
end
let time_us = settled * 1e6
let final_mv = cm_error[index] * 1000
let final_v = cm[index]
echo "time_us = $&time_us"
echo "cm_error_mv = $&final_mv"
echo "cm_final_v = $&final_v"
.endc

.end
