* noise.sp      hold-phase noise of the amplifier and MDAC, kT/C of the track phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mdac.spice
.include ../cells/amp.spice

.param vdd=1.8
.param ibias=10u
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

vdd     vdd     0       {vdd}
vcm     vcm_s   0       0.9
rcm     vcm_s   vcm     50 noisy=0
vrefp   vrefp_s 0       1.3
rrefp   vrefp_s vrefp   50 noisy=0
vrefn   vrefn_s 0       0.5
rrefn   vrefn_s vrefn   50 noisy=0
ibias   vdd     ibias   {ibias}

* ------------------------------------------------------------------------------
* Static phases, hold by default
* ------------------------------------------------------------------------------

vphi1   phi1_s   0  0
vphi1b  phi1b_s  0  {vdd}
vphi1e  phi1e_s  0  0
vphi1eb phi1eb_s 0  {vdd}
vphi2   phi2_s   0  {vdd}
vphi2b  phi2b_s  0  0
rphi1   phi1_s   phi1   100 noisy=0
rphi1b  phi1b_s  phi1b  100 noisy=0
rphi1e  phi1e_s  phi1e  100 noisy=0
rphi1eb phi1eb_s phi1eb 100 noisy=0
rphi2   phi2_s   phi2   100 noisy=0
rphi2b  phi2b_s  phi2b  100 noisy=0

* sub-DAC at zero, trim at code 32
vlow    low_s   0       0
rlow    low_s   low     100 noisy=0
vhigh   high_s  0       {vdd}
rhigh   high_s  high    100 noisy=0

* input held at VCM
vinp    vinp_s  0       dc 0.9 ac 0
rinp    vinp_s  vinp    100 noisy=0
rinn    vcm     vinn    100 noisy=0

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------

xmdac vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ low low low low low low high low low low low low
+ phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 mdac
xamp sumn sump outp outn vcm ibias vcmi phi1 phi1b phi2 phi2b cmfb cmfb 0 vdd 0 amp

* next-stage sampling capacitor behind its switch
xnsp outp phi2  nextp 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsp outp phi2b nextp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp nextp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xnsn outn phi2  nextn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsn outn phi2b nextn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnn nextn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* DC paths of the floating summing nodes, in parallel with Cf, noiseless. The
* sources shift them by VCMI - VCMO, so the input pair sits at VCMI as it
* does after the phi1 reset.
vsumshp sumdcp  outp    0
vsumshn sumdcn  outn    0
rdcp    sumdcp  sump    1e9 noisy=0
rdcn    sumdcn  sumn    1e9 noisy=0

* The static switches leave the CMFB charges undefined at DC. This path holds
* the sense node where the refresh holds it in clocked operation, one
* reference-to-target difference below the output common mode.
rhp     outp    hold_avg 1e9 noisy=0
rhn     outn    hold_avg 1e9 noisy=0
vshift  hold_ref hold_avg 0
rhold   hold_ref xamp.cmsense 1e8 noisy=0

* ------------------------------------------------------------------------------
* Noise estimate
* ------------------------------------------------------------------------------

* ngspice has no periodic noise analysis, so the figure is an estimate: the
* .noise output of the static hold-phase network (amplifier, CMFB and the
* MDAC switches that conduct in phi2) over 1 kHz to 10 GHz, divided by the
* stage gain of four, plus kT/C of both sampling arrays at the capacitance
* measured in the track phase. nouvra.noise integrates the density and sums
* the terms. The default solver is kept, since KLU breaks .noise.

.control
op
let vsupply = v(vdd)
set supply = "$&vsupply"
let shift = v(xamp.vbn) - v(xamp.vcmo)
alter vshift dc = shift
let sumshift = v(vcmi) - v(xamp.vcmo)
alter vsumshp dc = sumshift
alter vsumshn dc = sumshift

* hold phase, output density for the integration
noise v(outp, outn) vinp dec 20 1k 10g
setplot noise1
set wr_singlescale
wrdata noise.dat onoise_spectrum
setplot noise2
let onoise_uv = onoise_total * 1e6

* sampling capacitance of one side in track
alter vphi1 dc = $supply
alter vphi1b dc = 0
alter vphi1e dc = $supply
alter vphi1eb dc = 0
alter vphi2 dc = 0
alter vphi2b dc = $supply
alter vinp ac = 1
save v(vinp) i(vinp)
ac lin 1 10k 10k
let csample = imag(-i(vinp) / v(vinp)) / (2 * pi * 10k)
let csample_pf = csample * 1e12
echo "onoise_uv = $&noise2.onoise_uv"
echo "csample_pf = $&csample_pf"
.endc

.end
