input_step: column steps, moving inputs and overrange through the whole stage
* ------------------------------------------------------------------------------
* input_step.sp      tracking, sub-ADC aperture and overrange recovery
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stage1.spice

.param vdd=1.8
.param period=100n
.options reltol=1e-4
.options klu bypass=1

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------

VVDD  vdd0  0 {vdd}
RVDD  vdd0  vdd 0.5
VREFP refp0 0 1.3
RREFP refp0 vrefp 25
VREFN refn0 0 0.5
RREFN refn0 vrefn 25
VVCM  vcm0  0 0.9
RVCM  vcm0  vcm 50
IBIAS vdd0  ibias 10u

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

* CLK starts high, so the operating point is taken in track, where every
* plate and the summing nodes have a DC path, and the first sample is good.
VCLK  clk0  0 PULSE({vdd} 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
RCLK  clk0  clk 50

* ------------------------------------------------------------------------------
* Column input
* ------------------------------------------------------------------------------

* A new level lands in the first nanosecond of each track phase, through
* 50 ohm a side. Two conversions ramp through their sample at 21 mV/ns, one
* rising through mid-scale and one falling through the +0.3 V threshold.
* The overrange blocks sit at 125 % of full scale, and the first and last
* levels lie 5 mV and 20 mV beyond a threshold, where kickback counts.
*
*   conversion  0-1     2     3     4  5           6-8   9      10-12  13     14          15
*   level (V)   +0.105  +0.8  -0.8  0  -0.42..0.21 +1.0  -0.45  -1.0   +0.45  0.72..0.09  -0.28
VINP  inp0  0 PWL(0n 0.9525 201n 0.9525 202n 1.3 301n 1.3 302n 0.5 401n 0.5 402n 0.9
+ 501n 0.9 502n 0.69 531n 0.69 561n 1.005 601n 1.005 602n 1.4 901n 1.4 902n 0.675
+ 1001n 0.675 1002n 0.4 1301n 0.4 1302n 1.125 1401n 1.125 1402n 1.26 1431n 1.26
+ 1461n 0.945 1501n 0.945 1502n 0.76)
VINN  inn0  0 PWL(0n 0.8475 201n 0.8475 202n 0.5 301n 0.5 302n 1.3 401n 1.3 402n 0.9
+ 501n 0.9 502n 1.11 531n 1.11 561n 0.795 601n 0.795 602n 0.4 901n 0.4 902n 1.125
+ 1001n 1.125 1002n 1.4 1301n 1.4 1302n 0.675 1401n 0.675 1402n 0.54 1431n 0.54
+ 1461n 0.855 1501n 0.855 1502n 1.04)
RINP  inp0  vinp 50
RINN  inn0  vinn 50

* ------------------------------------------------------------------------------
* Stage, controls and next-stage load
* ------------------------------------------------------------------------------

* comparators decide, trim at code 32
VLOW  low0  0 0
RLOW  low0  low 100
VHIGH high0 0 {vdd}
RHIGH high0 high 100

XDUT vinp vinn vrefp vrefn vcm ibias clk low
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

* The MDAC's sample is the charge on the four equal caps of each side when
* phi1e opens the summing-node switch: the mean of their bottom plates less
* the summing node. Each comparator's view is its held signal and reference
* pair, its decision the split of its latch nodes, and the residue is what
* the next stage holds after phi2.
.ic v(xdut.xamp.cmsense)=0.72

.control
save xdut.phi1e xdut.phi2 xdut.latch inp0 inn0 vrefp vrefn t5 t4 t3 t2 t1 t0 xdut.sump xdut.sumn loadp loadn
+ xdut.xmdac.xsidep.b0 xdut.xmdac.xsidep.b1 xdut.xmdac.xsidep.b2 xdut.xmdac.xsidep.bf
+ xdut.xmdac.xsiden.b0 xdut.xmdac.xsiden.b1 xdut.xmdac.xsiden.b2 xdut.xmdac.xsiden.bf
+ xdut.xc0.hinp xdut.xc0.hinn xdut.xc0.hrefp xdut.xc0.hrefn xdut.tap0p xdut.tap0n xdut.xc0.outa xdut.xc0.outb
+ xdut.xc1.hinp xdut.xc1.hinn xdut.xc1.hrefp xdut.xc1.hrefn xdut.tap1p xdut.tap1n xdut.xc1.outa xdut.xc1.outb
+ xdut.xc2.hinp xdut.xc2.hinn xdut.xc2.hrefp xdut.xc2.hrefn xdut.tap2p xdut.tap2n xdut.xc2.outa xdut.xc2.outb
+ xdut.xc3.hinp xdut.xc3.hinn xdut.xc3.hrefp xdut.xc3.hrefn xdut.tap3p xdut.tap3n xdut.xc3.outa xdut.xc3.outb
+ xdut.xc4.hinp xdut.xc4.hinn xdut.xc4.hrefp xdut.xc4.hrefn xdut.tap4p xdut.tap4n xdut.xc4.outa xdut.xc4.outb
+ xdut.xc5.hinp xdut.xc5.hinn xdut.xc5.hrefp xdut.xc5.hrefn xdut.tap5p xdut.tap5n xdut.xc5.outa xdut.xc5.outb
tran 0.1n 1605n 0 1n
let samplep = (v(xdut.xmdac.xsidep.b0) + v(xdut.xmdac.xsidep.b1) + v(xdut.xmdac.xsidep.b2) + v(xdut.xmdac.xsidep.bf)) / 4 - v(xdut.sump)
let samplen = (v(xdut.xmdac.xsiden.b0) + v(xdut.xmdac.xsiden.b1) + v(xdut.xmdac.xsiden.b2) + v(xdut.xmdac.xsiden.bf)) / 4 - v(xdut.sumn)
let sampled = samplep - samplen
let level = v(inp0) - v(inn0)
let residue = v(loadp) - v(loadn)
let phi1e = v(xdut.phi1e)
let phi2 = v(xdut.phi2)
let latch = v(xdut.latch)
let in0 = v(xdut.xc0.hinp) - v(xdut.xc0.hinn)
let ref0 = v(xdut.xc0.hrefp) - v(xdut.xc0.hrefn)
let tap0 = v(xdut.tap0p) - v(xdut.tap0n)
let dec0 = v(xdut.xc0.outa) - v(xdut.xc0.outb)
let in1 = v(xdut.xc1.hinp) - v(xdut.xc1.hinn)
let ref1 = v(xdut.xc1.hrefp) - v(xdut.xc1.hrefn)
let tap1 = v(xdut.tap1p) - v(xdut.tap1n)
let dec1 = v(xdut.xc1.outa) - v(xdut.xc1.outb)
let in2 = v(xdut.xc2.hinp) - v(xdut.xc2.hinn)
let ref2 = v(xdut.xc2.hrefp) - v(xdut.xc2.hrefn)
let tap2 = v(xdut.tap2p) - v(xdut.tap2n)
let dec2 = v(xdut.xc2.outa) - v(xdut.xc2.outb)
let in3 = v(xdut.xc3.hinp) - v(xdut.xc3.hinn)
let ref3 = v(xdut.xc3.hrefp) - v(xdut.xc3.hrefn)
let tap3 = v(xdut.tap3p) - v(xdut.tap3n)
let dec3 = v(xdut.xc3.outa) - v(xdut.xc3.outb)
let in4 = v(xdut.xc4.hinp) - v(xdut.xc4.hinn)
let ref4 = v(xdut.xc4.hrefp) - v(xdut.xc4.hrefn)
let tap4 = v(xdut.tap4p) - v(xdut.tap4n)
let dec4 = v(xdut.xc4.outa) - v(xdut.xc4.outb)
let in5 = v(xdut.xc5.hinp) - v(xdut.xc5.hinn)
let ref5 = v(xdut.xc5.hrefp) - v(xdut.xc5.hrefn)
let tap5 = v(xdut.tap5p) - v(xdut.tap5n)
let dec5 = v(xdut.xc5.outa) - v(xdut.xc5.outb)
set wr_singlescale
wrdata input_step.dat phi1e phi2 latch sampled level residue vrefp vrefn t5 t4 t3 t2 t1 t0
+ in0 ref0 tap0 dec0 in1 ref1 tap1 dec1 in2 ref2 tap2 dec2 in3 ref3 tap3 dec3 in4 ref4 tap4 dec4 in5 ref5 tap5 dec5
.endc

.end
