mdac_gain: untrimmed gain of the MDAC and amplifier, trim at code 32
* ------------------------------------------------------------------------------
* mdac_gain.sp      gain before calibration, one mismatch sample
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mdac.spice
.include ../cells/amp.spice

.param vdd=1.8
.param period=100n
.param ibias=10u
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

VDD   vdd   0 {vdd}
VCM   vcm0  0 0.9
RCM   vcm0  vcm 50
VREFP refp0 0 1.3
RREFP refp0 vrefp 25
VREFN refn0 0 0.5
RREFN refn0 vrefn 25
IBIAS vdd   ibias {ibias}

* ------------------------------------------------------------------------------
* Phases with 2 ns of non-overlap
* ------------------------------------------------------------------------------

VP1   p10  0 PULSE({vdd} 0 {period/2 - 2n}   0.2n 0.2n {period/2 + 1.6n} {period})
VP1B  p1b0 0 PULSE(0 {vdd} {period/2 - 2n}   0.2n 0.2n {period/2 + 1.6n} {period})
VP1E  e10  0 PULSE({vdd} 0 {period/2 - 3n}   0.2n 0.2n {period/2 + 2.6n} {period})
VP1EB e1b0 0 PULSE(0 {vdd} {period/2 - 3n}   0.2n 0.2n {period/2 + 2.6n} {period})
VP2   p20  0 PULSE(0 {vdd} {period/2 + 0.2n} 0.2n 0.2n {period/2 - 2.6n} {period})
VP2B  p2b0 0 PULSE({vdd} 0 {period/2 + 0.2n} 0.2n 0.2n {period/2 - 2.6n} {period})
RP1   p10  phi1   100
RP1B  p1b0 phi1b  100
RP1E  e10  phi1e  100
RP1EB e1b0 phi1eb 100
RP2   p20  phi2   100
RP2B  p2b0 phi2b  100

* ------------------------------------------------------------------------------
* Input alternating +-0.1 V, sub-DAC at zero, trim at code 32
* ------------------------------------------------------------------------------

VINP inp0 0 PULSE(0.95 0.85 {period - 1n} 1n 1n {period - 1n} {2*period})
VINN inn0 0 PULSE(0.85 0.95 {period - 1n} 1n 1n {period - 1n} {2*period})
RINP inp0 vinp 100
RINN inn0 vinn 100

VHIGH high0 0 {vdd}
RHIGH high0 high 100
VLOW  low0  0 0
RLOW  low0  low 100

XMDAC vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ low low low low low low high low low low low low
+ phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 mdac
XAMP sumn sump outp outn vcm ibias vcmi phi1 phi1b phi2 phi2b cmfb cmfb 0 vdd 0 amp

* next-stage load, sampling in phi2
XNSP outp phi2  loadp 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSP outp phi2b loadp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSN outn phi2  loadn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSN outn phi2b loadn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLP loadp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCLN loadn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* Gain from cycles 4 (+0.1 V) and 5 (-0.1 V), after the CMFB has settled
* ------------------------------------------------------------------------------

.ic v(xamp.cmsense)=0.72
.tran 0.5n {6*period}
.meas tran residue_plus  find par('v(loadp)-v(loadn)') at={5*period - 2.5n}
.meas tran residue_minus find par('v(loadp)-v(loadn)') at={6*period - 2.5n}
.meas tran input_plus    find par('v(vinp)-v(vinn)')   at={4.5*period - 3n}
.meas tran input_minus   find par('v(vinp)-v(vinn)')   at={5.5*period - 3n}
.meas tran gain_error_pct param='((residue_plus - residue_minus)/(input_plus - input_minus)/4 - 1)*100'
.end
