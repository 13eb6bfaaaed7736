power_down: supply currents in power-down and the wake-up of the whole stage
* ------------------------------------------------------------------------------
* power_down.sp      power-down currents, wake-up and power
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stage1.spice

.param vdd=1.8
.param period=100n
.param ibias=10u
.param tdown={4*period + 5n}
.param twake={tdown + 2u}
.param tagain={twake + 16*period}
.param tstop={tagain + 2u}
.options reltol=1e-4
.options klu bypass=1

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VVDD  vdd0  0 {vdd}
RVDD  vdd0  vdd 0.5
VREFP refp0 0 1.3
RREFP refp0 vrefp 25
VREFN refn0 0 0.5
RREFN refn0 vrefn 25
VVCM  vcm0  0 0.9
RVCM  vcm0  vcm 50

* ------------------------------------------------------------------------------
* Bias generator of the chip
* ------------------------------------------------------------------------------

* A PMOS mirror on its own supply, switched off by its own power-down input
* PDM: the gate is pulled to the rail and the reference current is taken
* by the same switch. PDM follows PD in the first power-down and stays low
* in the second, where the stage must block a source that is still on.
VDDB  vddb  0 {vdd}
IREF  gate  0 {ibias}
XMPR  gate  gate vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO  ibo   gate vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS  gate  pdmb vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
VPDM  pdmb0 0 PWL(0 {vdd} {tdown} {vdd} {tdown + 1n} 0 {twake} 0 {twake + 1n} {vdd})
RPDM  pdmb0 pdmb 100
VIB   ibo   ibias 0

* ------------------------------------------------------------------------------
* Clock, input and controls
* ------------------------------------------------------------------------------

* CLK starts high, so the operating point is taken in track.
VCLK  clk0  0 PULSE({vdd} 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
RCLK  clk0  clk 50

* a constant +0.25 V, decision +1, residue +0.2 V
VINP  inp0  0 1.025
VINN  inn0  0 0.775
RINP  inp0  vinp 50
RINN  inn0  vinn 50

VPD   pd0   0 PWL(0 0 {tdown} 0 {tdown + 1n} {vdd} {twake} {vdd} {twake + 1n} 0 {tagain} 0 {tagain + 1n} {vdd})
RPD   pd0   pd 100

* trim at code 32, sub-DAC from the comparators
VLOW  low0  0 0
RLOW  low0  low 100
VHIGH high0 0 {vdd}
RHIGH high0 high 100

* ------------------------------------------------------------------------------
* Stage and next-stage load
* ------------------------------------------------------------------------------

XDUT vinp vinn vrefp vrefn vcm ibias clk pd
+ high low low low low low low low low low low low low
+ t5 t4 t3 t2 t1 t0 voutp voutn vdd 0 stage1

XNSP  voutp xdut.phi2  loadp 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSP  voutp xdut.phi2b loadp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSN  voutn xdut.phi2  loadn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSN  voutn xdut.phi2b loadn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLP  loadp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCLN  loadn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.ic v(xdut.xamp.cmsense)=0.72
.tran 0.2n {tstop} 0 2n

.control
save xdut.phi2 pd loadp loadn vdd0 refp0 refn0 vcm0 vdd ibias
+ xdut.trimq5 xdut.trimq4 xdut.trimq3 xdut.trimq2 xdut.trimq1 xdut.trimq0
+ vvdd#branch vrefp#branch vrefn#branch vvcm#branch vib#branch
run

* Power-down currents
* Each average runs over the second microsecond of a power-down, and the
* reference current adds the magnitudes at VREFP, VREFN and VCM.
meas tran tdown  when v(pd)=0.9 rise=1
meas tran tagain when v(pd)=0.9 rise=2
let off_from = tdown + 1u
let off_to   = tdown + 2u
let on_from  = tagain + 1u
let on_to    = tagain + 2u
meas tran idd_off   avg i(vvdd)  from=$&off_from to=$&off_to
meas tran irefp_off avg i(vrefp) from=$&off_from to=$&off_to
meas tran irefn_off avg i(vrefn) from=$&off_from to=$&off_to
meas tran ivcm_off  avg i(vvcm)  from=$&off_from to=$&off_to
meas tran idd_on    avg i(vvdd)  from=$&on_from  to=$&on_to
meas tran irefp_on  avg i(vrefp) from=$&on_from  to=$&on_to
meas tran irefn_on  avg i(vrefn) from=$&on_from  to=$&on_to
meas tran ivcm_on   avg i(vvcm)  from=$&on_from  to=$&on_to
meas tran vbias_on  avg v(ibias) from=$&on_from  to=$&on_to
let vdd_off_ua = abs(idd_off) * 1e6
let vdd_on_ua  = abs(idd_on) * 1e6
let ref_off_ua = (abs(irefp_off) + abs(irefn_off) + abs(ivcm_off)) * 1e6
let ref_on_ua  = (abs(irefp_on) + abs(irefn_on) + abs(ivcm_on)) * 1e6
let ref_ua     = max(ref_off_ua, ref_on_ua)
echo "vdd_off_ua = $&vdd_off_ua"
echo "vdd_on_ua = $&vdd_on_ua"
echo "ref_ua = $&ref_ua"
echo "ibias_pin_v = $&vbias_on"

* Power once awake
* The last eight conversions before the second power-down, from every pin
* the stage draws from, IBIAS at the stage's supply as in stage_cal.
let power = -(v(vdd0)*i(vvdd) + v(refp0)*i(vrefp) + v(refn0)*i(vrefn) + v(vcm0)*i(vvcm)) + v(vdd0)*i(vib)
meas tran phi2_first  when v(xdut.phi2)=0.9 rise=1
meas tran phi2_second when v(xdut.phi2)=0.9 rise=2
let run_from = tagain - 8*(phi2_second - phi2_first)
meas tran power_w avg power from=$&run_from to=$&tagain
let power_mw = power_w * 1000
echo "power_mw = $&power_mw"

let residue = v(loadp) - v(loadn)
let phi2 = v(xdut.phi2)
let pdv = v(pd)
set wr_singlescale
wrdata power_down.dat phi2 pdv residue xdut.trimq5 xdut.trimq4 xdut.trimq3 xdut.trimq2 xdut.trimq1 xdut.trimq0
.endc

.end
