input_step: sampled input after a full-scale column step at every conversion
* ------------------------------------------------------------------------------
* input_step.sp      column multiplexer steps into the stage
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

VCLK  clk0  0 PULSE(0 {vdd} 0 0.2n 0.2n {period/2 - 0.2n} {period})
RCLK  clk0  clk 50

* ------------------------------------------------------------------------------
* Column input
* ------------------------------------------------------------------------------

* A new column every conversion, switched in the first nanosecond of phi1
* as the stage_cal ramp is, through the same 50 ohm a side. The operating
* point leaves VCMI about 0.1 V low, and it takes about 0.8 us of clocking
* to settle, so the first ten conversions stay at zero and are left out.
* Then full-scale steps both ways, steps between an end and mid-scale, and
* two repeated levels whose errors are the floor of the measurement. The
* last two conversions ramp through their sample at 8 mV/ns, through mid-scale
* and through +0.4 V, which gives the tracking lag.
*
*   conversion   0-10  11    12    13    14  15    16  17    18    19    20         21
*   level (V)    0     +0.8  -0.8  +0.8  0   -0.8  0   -0.8  -0.8  +0.8  -0.4..0.4  0.8..0
VINP  inp0  0 PWL(0 0.9 1100n 0.9 1101n 1.3 1200n 1.3 1201n 0.5
+ 1300n 0.5 1301n 1.3 1400n 1.3 1401n 0.9 1500n 0.9 1501n 0.5
+ 1600n 0.5 1601n 0.9 1700n 0.9 1701n 0.5 1900n 0.5 1901n 1.3
+ 2000n 1.3 2001n 0.7 2100n 1.1 2101n 1.3 2200n 0.9)
VINN  inn0  0 PWL(0 0.9 1100n 0.9 1101n 0.5 1200n 0.5 1201n 1.3
+ 1300n 1.3 1301n 0.5 1400n 0.5 1401n 0.9 1500n 0.9 1501n 1.3
+ 1600n 1.3 1601n 0.9 1700n 0.9 1701n 1.3 1900n 1.3 1901n 0.5
+ 2000n 0.5 2001n 1.1 2100n 0.7 2101n 0.5 2200n 0.9)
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

XDUT vinp vinn vrefp vrefn vcm ibias clk 0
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

* The sample is the charge on the four equal caps of each side when phi1e
* opens the summing-node switch: the mean of their bottom plates less the
* summing node. nouvra.input_step reads it at each fall of phi1e.
.ic v(xdut.xamp.cmsense)=0.72

.control
save xdut.phi1e clk inp0 inn0 vrefp vrefn t5 t4 t3 t2 t1 t0 xdut.sump xdut.sumn
+ xdut.xmdac.xsidep.b0 xdut.xmdac.xsidep.b1 xdut.xmdac.xsidep.b2 xdut.xmdac.xsidep.bf
+ xdut.xmdac.xsiden.b0 xdut.xmdac.xsiden.b1 xdut.xmdac.xsiden.b2 xdut.xmdac.xsiden.bf
tran 0.1n 2200n 0 1n
let samplep = (v(xdut.xmdac.xsidep.b0) + v(xdut.xmdac.xsidep.b1) + v(xdut.xmdac.xsidep.b2) + v(xdut.xmdac.xsidep.bf)) / 4 - v(xdut.sump)
let samplen = (v(xdut.xmdac.xsiden.b0) + v(xdut.xmdac.xsiden.b1) + v(xdut.xmdac.xsiden.b2) + v(xdut.xmdac.xsiden.bf)) / 4 - v(xdut.sumn)
let sampled = samplep - samplen
let level = v(inp0) - v(inn0)
let phi1e = v(xdut.phi1e)
set wr_singlescale
wrdata input_step.dat phi1e clk sampled level vrefp vrefn t5 t4 t3 t2 t1 t0
.endc

.end
