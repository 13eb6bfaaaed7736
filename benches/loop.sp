* loop.sp      hold and track loop gains of the MDAC around the amplifier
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
rcm     vcm_s   vcm     50
vrefp   vrefp_s 0       1.3
rrefp   vrefp_s vrefp   50
vrefn   vrefn_s 0       0.5
rrefn   vrefn_s vrefn   50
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
rphi1   phi1_s   phi1   100
rphi1b  phi1b_s  phi1b  100
rphi1e  phi1e_s  phi1e  100
rphi1eb phi1eb_s phi1eb 100
rphi2   phi2_s   phi2   100
rphi2b  phi2b_s  phi2b  100

* sub-DAC at zero, trim at code 32
vlow    low_s   0       0
rlow    low_s   low     100
vhigh   high_s  0       {vdd}
rhigh   high_s  high    100

* input held at VCM
rinp    vcm     vinp    100
rinn    vcm     vinn    100

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------

xmdac vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ low low low low low low high low low low low low
+ phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 mdac
xamp sumn sump outp_a outn_a vcm ibias vcmi phi1 phi1b phi2 phi2b cmfb cmgate 0 vdd 0 amp

* next-stage sampling capacitor behind its switch, as in stage_cal
xnsp outp phi2 nextp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsp outp phi2b nextp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnp nextp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xnsn outn phi2 nextn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsn outn phi2b nextn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcnn nextn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* DC paths of the floating summing nodes, in parallel with Cf. The
* sources shift them by VCMI - VCMO, so the input pair sits at VCMI as it
* does after the phi1 reset.
vsumshp sumdcp  outp    0
vsumshn sumdcn  outn    0
rdcp    sumdcp  sump    1e9
rdcn    sumdcn  sumn    1e9

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------

* Differential loop, broken between the amplifier outputs and the MDAC. The DC
* values of vtp and vtn move the amplifier outputs apart for the swing case.
vtp     outp    outp_a  dc 0 ac 0
vtn     outn    outn_a  dc 0 ac 0
itp     0       outp_a  dc 0 ac 0
itn     0       outn_a  dc 0 ac 0

* Common-mode loop, broken at the wire from the CMFB gate resistor to the M10
* gates. The amplifier brings both ends out as ports, which every other
* testbench and the stage join.
vtc     cmgate  cmfb    dc 0 ac 0
itc     0       cmfb    dc 0 ac 0

* The static switches leave the CMFB charges undefined at DC. This path holds
* the sense node where the refresh holds it in clocked operation, one
* reference-to-target difference below the output common mode. It acts below
* 10 kHz only.
rhp     outp_a  hold_avg 1e9
rhn     outn_a  hold_avg 1e9
vshift  hold_ref hold_avg 0
rhold   hold_ref xamp.cmsense 1e8

.save v(vdd) v(vcmi) v(xamp.vbn) v(xamp.vcmo) v(outp) v(outn) v(outp_a) v(outn_a)
.save v(sump) v(sumn) v(xamp.cmsense) v(cmfb) v(cmgate) i(vtp) i(vtn) i(vtc)

.control
op
let vsupply = v(vdd)
set supply = "$&vsupply"
let shift = v(xamp.vbn) - v(xamp.vcmo)
alter vshift dc = shift
let sumshift = v(vcmi) - v(xamp.vcmo)
alter vsumshp dc = sumshift
alter vsumshn dc = sumshift

* ------------------------------------------------------------------------------
* Hold phase, differential loop
* ------------------------------------------------------------------------------

alter vtp ac = 1
alter vtn ac = -1
ac dec 20 1 10g
let tv = -(v(outp_a) - v(outn_a)) / (v(outp) - v(outn))
let gain_db = db((v(outp_a) - v(outn_a)) / (v(sumn) - v(sump)))
meas ac dm_gain_db find gain_db at=1
alter vtp ac = 0
alter vtn ac = 0
alter itp ac = 1
alter itn ac = -1
ac dec 20 1 10g
let iload = -(i(vtp) - i(vtn))
let ti = -(iload - 2) / iload
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac dm_ugf_hz when tdb=0 from=1e3
meas ac dm_phase_deg find tph at=dm_ugf_hz
let pm = 180 + dm_phase_deg
let ugf = dm_ugf_hz / 1e6
set wr_singlescale
wrdata loop.dat tdb tph
alter itp ac = 0
alter itn ac = 0

* ------------------------------------------------------------------------------
* Hold phase, common-mode loop
* ------------------------------------------------------------------------------

alter vtc ac = 1
ac dec 20 1 10g
let tv = -v(cmfb) / v(cmgate)
alter vtc ac = 0
alter itc ac = 1
ac dec 20 1 10g
let iload = -i(vtc)
let ti = -(iload - 1) / iload
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac cm_hold_ugf_hz when tdb=0 from=1e3
meas ac cm_hold_phase_deg find tph at=cm_hold_ugf_hz
let cm_hold = 180 + cm_hold_phase_deg
let cm_hold_ugf = cm_hold_ugf_hz / 1e6
alter itc ac = 0

* ------------------------------------------------------------------------------
* Track phase, common-mode loop
* ------------------------------------------------------------------------------

alter vphi1 dc = $supply
alter vphi1b dc = 0
alter vphi1e dc = $supply
alter vphi1eb dc = 0
alter vphi2 dc = 0
alter vphi2b dc = $supply
alter vtc ac = 1
ac dec 20 1 10g
let tv = -v(cmfb) / v(cmgate)
alter vtc ac = 0
alter itc ac = 1
ac dec 20 1 10g
let iload = -i(vtc)
let ti = -(iload - 1) / iload
let t = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac cm_track_ugf_hz when tdb=0 from=1e3
meas ac cm_track_phase_deg find tph at=cm_track_ugf_hz
let cm_track = 180 + cm_track_phase_deg
let cm_track_ugf = cm_track_ugf_hz / 1e6
alter itc ac = 0

* ------------------------------------------------------------------------------
* Hold phase, gain with 0.4 V on each output
* ------------------------------------------------------------------------------

alter vphi1 dc = 0
alter vphi1b dc = $supply
alter vphi1e dc = 0
alter vphi1eb dc = $supply
alter vphi2 dc = $supply
alter vphi2b dc = 0
alter vtp dc = -0.4
alter vtn dc = 0.4
op
let swing = (v(outp_a) - v(outn_a)) / 2
set swing_value = "$&swing"
alter vtp ac = 1
alter vtn ac = -1
ac dec 20 1 1k
let gain_db = db((v(outp_a) - v(outn_a)) / (v(sumn) - v(sump)))
meas ac swing_gain_db find gain_db at=1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let cm_worst = min(ac4.cm_hold, ac6.cm_track)
echo "pm_deg = $&ac2.pm"
echo "ugf_mhz = $&ac2.ugf"
echo "cm_pm_hold_deg = $&ac4.cm_hold"
echo "cm_pm_track_deg = $&ac6.cm_track"
echo "cm_ugf_hold_mhz = $&ac4.cm_hold_ugf"
echo "cm_ugf_track_mhz = $&ac6.cm_track_ugf"
echo "cm_pm_deg = $&cm_worst"
echo "dc_gain_db = $&ac1.dm_gain_db"
echo "dc_gain_swing_db = $&swing_gain_db"
echo "swing_v = $swing_value"
.endc

.end
