settle: residue settling of the MDAC and amplifier for a 0.4 V step
* ------------------------------------------------------------------------------
* settle.sp      residue settling at the stage's own sample instant
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mdac.spice
.include ../cells/amp.spice
.include ../cells/clkgen.spice

.param vdd=1.8
.param period=100n
.param ibias=10u
.param vstep=0.1
.param tstop={4.5*period + 400n}
.csparam tstop={tstop}
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdd     vdd     0       {vdd}
vcm     vcm_s   0       0.9
rcm     vcm_s   vcm     50
vrefp   vrefp_s 0       1.3
rrefp   vrefp_s vrefp   50
vrefn   vrefn_s 0       0.5
rrefn   vrefn_s vrefn   50
ibias   vdd     ibias   {ibias}

* ------------------------------------------------------------------------------
* Clock and phases
* ------------------------------------------------------------------------------

* Four clock periods, phi1 while CLK is high. CLK stays low after the
* fourth fall, so the last phi2 never ends and the residue runs on to its
* final value.
vclk    clk_s   0 pwl(0 0 0.2n {vdd} {period/2 - 0.2n} {vdd} {period/2} 0
+ {period - 0.2n}   0 {period}   {vdd} {1.5*period - 0.2n} {vdd} {1.5*period} 0
+ {2*period - 0.2n} 0 {2*period} {vdd} {2.5*period - 0.2n} {vdd} {2.5*period} 0
+ {3*period - 0.2n} 0 {3*period} {vdd} {3.5*period - 0.2n} {vdd} {3.5*period} 0)
rclk    clk_s   clk     50

xgen clk 0 phi1 phi1b phi1e phi1eb phi2 phi2b latch vdd 0 clkgen

* ------------------------------------------------------------------------------
* Input and controls
* ------------------------------------------------------------------------------

* The input is at zero for three conversions and steps to vstep (0.1 V) in
* the first nanosecond of the fourth track phase, so the residue moves from 0
* to 0.4 V against a next-stage capacitor that still holds the previous
* cycle's zero.
vinp    vinp_s  0       pwl(0 0.9 {3*period} 0.9 {3*period + 1n} {0.9 + vstep/2})
rinp    vinp_s  vinp    100
vinn    vinn_s  0       pwl(0 0.9 {3*period} 0.9 {3*period + 1n} {0.9 - vstep/2})
rinn    vinn_s  vinn    100

* sub-DAC at zero, trim at code 32
vlow    low_s   0       0
rlow    low_s   low     100
vhigh   high_s  0       {vdd}
rhigh   high_s  high    100

* ------------------------------------------------------------------------------
* Stage and next-stage load
* ------------------------------------------------------------------------------

xmdac vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ low low low low low low high low low low low low
+ phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 mdac
xamp sumn sump outp outn vcm ibias vcmi phi1 phi1b phi2 phi2b cmfb cmfb 0 vdd 0 amp

* The next stage's switch takes the stage's own phi2, so it samples exactly
* at the fall of phi2.
xnsp outp phi2  nextp 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsp outp phi2b nextp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp nextp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xnsn outn phi2  nextn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsn outn phi2b nextn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnn nextn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* phase loads of the logic, as in dac_logic
xlp1n ph1n phi1 0   0   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xlp1p ph1n phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xlp2n dpn  phi2 0   0   sky130_fd_pr__nfet_01v8 w=4.5  l=0.15 ad=1.305  as=1.305  pd=9.58 ps=9.58
xlp2p dpn  phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

* The CMFB sense node starts near its settled level, so that the output
* common mode is in place by the last cycle.
.ic v(xamp.cmsense)=0.72

* The held cycle has no phi2 fall of its own. Its sample instant is its
* phi2 rise plus the phi2 width of the clocked cycle before it, each edge
* taken at half the supply. Reading on a real fall would add the charge
* that the switches inject as they open, which the held cycle lacks.
.control
save v(outp) v(outn) v(phi2) v(vdd)
tran 0.1n $&tstop 0 0.2n
let vdiff = v(outp) - v(outn)
meas tran vsupply avg v(vdd) from=0 to=$&tstop
let half = vsupply / 2
meas tran rise_clocked when v(phi2)=$&half rise=3
meas tran fall_clocked when v(phi2)=$&half fall=1 td=$&rise_clocked
meas tran rise_held    when v(phi2)=$&half rise=4
let width  = fall_clocked - rise_clocked
let sample = rise_held + width
let final  = sample + 400n
meas tran residue_sample find vdiff at=$&sample
meas tran residue_final  find vdiff at=$&final
let error = abs(residue_sample - residue_final) * 1000
let phase_ns = width * 1e9
echo "error_mv = $&error"
echo "residue_v = $&residue_final"
echo "phi2_width_ns = $&phase_ns"
set wr_singlescale
wrdata settle.dat vdiff v(phi2)
.endc

.end
