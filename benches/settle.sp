* settle.sp      residue settling of the MDAC and amplifier at 10 MS/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mdac.spice
.include ../cells/amp.spice

.param vdd=1.8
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
ibias   vdd     ibias   10u

* ------------------------------------------------------------------------------
* Clock phases
* ------------------------------------------------------------------------------

* Four cycles of 100 ns with 0.2 ns edges and 2 ns of non-overlap. The last
* phi2 never falls, so the residue runs on to its final value.
vphi1    phi1_s 0 pwl(0n {vdd} 48n {vdd} 48.2n 0 100n 0 100.2n {vdd} 148n {vdd} 148.2n 0 200n 0 200.2n {vdd} 248n {vdd} 248.2n 0 300n 0 300.2n {vdd} 348n {vdd} 348.2n 0)
vphi1b   phi1b_s 0 pwl(0n 0 48n 0 48.2n {vdd} 100n {vdd} 100.2n 0 148n 0 148.2n {vdd} 200n {vdd} 200.2n 0 248n 0 248.2n {vdd} 300n {vdd} 300.2n 0 348n 0 348.2n {vdd})
vphi1e   phi1e_s 0 pwl(0n {vdd} 47n {vdd} 47.2n 0 100n 0 100.2n {vdd} 147n {vdd} 147.2n 0 200n 0 200.2n {vdd} 247n {vdd} 247.2n 0 300n 0 300.2n {vdd} 347n {vdd} 347.2n 0)
vphi1eb  phi1eb_s 0 pwl(0n 0 47n 0 47.2n {vdd} 100n {vdd} 100.2n 0 147n 0 147.2n {vdd} 200n {vdd} 200.2n 0 247n 0 247.2n {vdd} 300n {vdd} 300.2n 0 347n 0 347.2n {vdd})
vphi2    phi2_s 0 pwl(0n 0 50.2n 0 50.4n {vdd} 97.8n {vdd} 98n 0 150.2n 0 150.4n {vdd} 197.8n {vdd} 198n 0 250.2n 0 250.4n {vdd} 297.8n {vdd} 298n 0 350.2n 0 350.4n {vdd})
vphi2b   phi2b_s 0 pwl(0n {vdd} 50.2n {vdd} 50.4n 0 97.8n 0 98n {vdd} 150.2n {vdd} 150.4n 0 197.8n 0 198n {vdd} 250.2n {vdd} 250.4n 0 297.8n 0 298n {vdd} 350.2n {vdd} 350.4n 0)
rphi1    phi1_s phi1 100
rphi1b   phi1b_s phi1b 100
rphi1e   phi1e_s phi1e 100
rphi1eb  phi1eb_s phi1eb 100
rphi2    phi2_s phi2 100
rphi2b   phi2b_s phi2b 100

* sub-DAC at zero, trim at code 32
vlow    low_s   0       0
rlow    low_s   low     100
vhigh   high_s  0       {vdd}
rhigh   high_s  high    100

* 0.1 V differential input, so the residue is 0.4 V
vinp    vinp_s  0       0.95
rinp    vinp_s  vinp    100
vinn    vinn_s  0       0.85
rinn    vinn_s  vinn    100

* ------------------------------------------------------------------------------
* Stage and next-stage load
* ------------------------------------------------------------------------------

xmdac vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ low low low low low low high low low low low low
+ phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 mdac
xamp sumn sump outp outn vcm ibias vcmi phi1 phi1b phi2 phi2b cmfb cmfb vdd 0 amp

xnsp outp phi2 nextp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsp outp phi2b nextp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcnp nextp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xnsn outn phi2 nextn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsn outn phi2b nextn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcnn nextn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.save v(outp) v(outn)

* The CMFB sense node starts near its settled level, so that the output
* common mode is in place by the last cycle.
.ic v(xamp.cmsense)=0.72
.tran 0.2n 797.8n
.meas tran residue_sample find par('v(outp)-v(outn)') at=397.8n
.meas tran residue_final find par('v(outp)-v(outn)') at=797.8n
.meas tran error_mv param='abs(residue_sample - residue_final) * 1000'

.end
