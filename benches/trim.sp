trim: hold-phase gain of the MDAC and amplifier at all 64 trim codes
* ------------------------------------------------------------------------------
* trim.sp      hold-phase gain against the trim code
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mdac.spice
.include ../cells/amp.spice

.param vdd=1.8
.param ibias=10u
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

* The reference sources carry the test signal, so the gain is that of one
* sub-DAC cap against the trimmed feedback, as in the calibration step.
VDD   vdd     0 {vdd}
VCM   vcm0    0 0.9
RCM   vcm0    vcm 50
VREFP refp0   0 DC 1.3 AC 0.5
RREFP refp0   vrefp 25
VREFN refn0   0 DC 0.5 AC -0.5
RREFN refn0   vrefn 25
IBIAS vdd     ibias {ibias}

* ------------------------------------------------------------------------------
* Hold phase held static, D = +1
* ------------------------------------------------------------------------------

VHIGH high0 0 {vdd}
RHIGH high0 high 100
VLOW  low0  0 0
RLOW  low0  low 100
RINP  vcm   vinp 100
RINN  vcm   vinn 100

VT5 trim5 0 0
VT4 trim4 0 0
VT3 trim3 0 0
VT2 trim2 0 0
VT1 trim1 0 0
VT0 trim0 0 0

XMDAC vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn
+ low low high low low low trim5 trim4 trim3 trim2 trim1 trim0
+ low high low high high low vdd 0 mdac
XAMP sumn sump outp outn vcm ibias vcmi low high high low cmfb cmfb 0 vdd 0 amp

* next-stage load behind its switch, closed in hold
XNSP outp high loadp 0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSP outp low  loadp vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSN outn high loadn 0    sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSN outn low  loadn vdd  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLP loadp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCLN loadn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* DC paths of the floating nodes
* ------------------------------------------------------------------------------

* In hold the summing nodes keep the charge of the VCMI reset, so at DC
* they are tied to VCMI through 1 Gohm, with 10 Gohm across the feedback to
* close the differential loop. Both are hundreds of times the 4.5 Mohm of
* Cf at the 100 kHz test frequency, and junction leakage of tens of pA at
* 85 C moves the summing nodes by tens of mV at most. With only a feedback path
* the leakage pulled them 0.45 V below VCMI at 85 C and starved the pair.
RDCP outp sump 1e10
RDCN outn sumn 1e10
RCMP sump vcmi 1e9
RCMN sumn vcmi 1e9

* The static switches leave the CMFB charge undefined, so the sense node is
* held one reference-to-target difference below the output common mode.
RHP    outp hold_avg 1e9
RHN    outn hold_avg 1e9
VSHIFT hold_ref hold_avg 0
RHOLD  hold_ref xamp.cmsense 1e8

* ------------------------------------------------------------------------------
* Gain at each code
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set appendwrite
op
let shift = v(xamp.vbn) - v(xamp.vcmo)
alter vshift dc = shift
let supply = v(vdd)
set supply = "$&supply"
destroy
setplot const
let code = 0
while code < 64
  alter vt5 dc = $supply * (floor(code/32) - 2*floor(code/64))
  alter vt4 dc = $supply * (floor(code/16) - 2*floor(code/32))
  alter vt3 dc = $supply * (floor(code/8) - 2*floor(code/16))
  alter vt2 dc = $supply * (floor(code/4) - 2*floor(code/8))
  alter vt1 dc = $supply * (floor(code/2) - 2*floor(code/4))
  alter vt0 dc = $supply * (code - 2*floor(code/2))
  ac lin 1 100k 100k
  let gain = abs(v(outp) - v(outn))
  let trimcode = const.code
  wrdata trim.dat trimcode gain
  destroy
  setplot const
  let code = code + 1
end
.endc
.end
