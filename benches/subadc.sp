subadc: trip points of the six comparators on their ladder taps
* ------------------------------------------------------------------------------
* subadc.sp      sub-ADC thresholds for the stage model
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator.spice
.include ../cells/ladder.spice
.include ../cells/clkgen.spice

.param vdd=1.8
.param period=100n
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

VDD   vdd   0 {vdd}
VREFP refp0 0 1.3
VREFN refn0 0 0.5
RREFP refp0 vrefp 25
RREFN refn0 vrefn 25
VVCM  vcm0  0 0.9
RVCM  vcm0  vcm 50

* ------------------------------------------------------------------------------
* Clock and inputs
* ------------------------------------------------------------------------------

* The comparators sample at the fall of CLK and decide on LATCH, as in the
* stage, with phases from the stage's own generator on its own supply.
VDDG  vddg  0 {vdd}
VCLK clk0 0 PULSE({vdd} 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
RCLK clk0 clk 50
XGEN clk 0 phi1 phi1b phi1e phi1eb phi2 phi2b latch vddg 0 clkgen

* One input pair a comparator, so that all six ramp through their own
* thresholds in one run. The ramps are written by the control section.
VINP0 inp0s 0 0.9
VINN0 inn0s 0 0.9
VINP1 inp1s 0 0.9
VINN1 inn1s 0 0.9
VINP2 inp2s 0 0.9
VINN2 inn2s 0 0.9
VINP3 inp3s 0 0.9
VINN3 inn3s 0 0.9
VINP4 inp4s 0 0.9
VINN4 inn4s 0 0.9
VINP5 inp5s 0 0.9
VINN5 inn5s 0 0.9
RINP0 inp0s inp0 100
RINN0 inn0s inn0 100
RINP1 inp1s inp1 100
RINN1 inn1s inn1 100
RINP2 inp2s inp2 100
RINN2 inn2s inn2 100
RINP3 inp3s inp3 100
RINN3 inn3s inn3 100
RINP4 inp4s inp4 100
RINN4 inn4s inn4 100
RINP5 inp5s inp5 100
RINN5 inn5s inn5 100

* ------------------------------------------------------------------------------
* Ladder and comparators, as in the stage
* ------------------------------------------------------------------------------

XLAD vrefp vrefn vcm tap5p tap4p tap3p tap2p tap1p tap0p
+ tap5n tap4n tap3n tap2n tap1n tap0n 0 vdd 0 ladder

XC0 inp0 inn0 tap0p tap0n vcm latch phi1 phi1b phi1e phi1eb q0 qb0 vdd 0 comparator
XC1 inp1 inn1 tap1p tap1n vcm latch phi1 phi1b phi1e phi1eb q1 qb1 vdd 0 comparator
XC2 inp2 inn2 tap2p tap2n vcm latch phi1 phi1b phi1e phi1eb q2 qb2 vdd 0 comparator
XC3 inp3 inn3 tap3p tap3n vcm latch phi1 phi1b phi1e phi1eb q3 qb3 vdd 0 comparator
XC4 inp4 inn4 tap4p tap4n vcm latch phi1 phi1b phi1e phi1eb q4 qb4 vdd 0 comparator
XC5 inp5 inn5 tap5p tap5n vcm latch phi1 phi1b phi1e phi1eb q5 qb5 vdd 0 comparator

* dac_logic input load on each output
CQ0 q0 0 5f
CQ1 q1 0 5f
CQ2 q2 0 5f
CQ3 q3 0 5f
CQ4 q4 0 5f
CQ5 q5 0 5f

.save v(vdd) v(inp0) v(inn0) v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3)
+ v(inp4) v(inn4) v(inp5) v(inn5) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5)

* ------------------------------------------------------------------------------
* Ramp and trip points
* ------------------------------------------------------------------------------

* Each differential input rises 30 mV either side of its nominal threshold
* at 2 mV a clock period, so a trip point is known within 1 mV. The
* model needs no finer figure, because the redundancy takes 100 mV.
.control
let vcm    = 0.9
let span   = 0.03
let step   = 2e-3
* must equal the .param period
let period = 100e-9
let tramp  = 2 * span / step * period
let nominal = -0.5
let pa0 = vcm + (nominal - span) / 2
let pb0 = vcm + (nominal + span) / 2
let na0 = vcm - (nominal - span) / 2
let nb0 = vcm - (nominal + span) / 2
alter @vinp0[pwl] = [ 0 $&pa0 $&tramp $&pb0 ]
alter @vinn0[pwl] = [ 0 $&na0 $&tramp $&nb0 ]

let nominal = -0.3
let pa1 = vcm + (nominal - span) / 2
let pb1 = vcm + (nominal + span) / 2
let na1 = vcm - (nominal - span) / 2
let nb1 = vcm - (nominal + span) / 2
alter @vinp1[pwl] = [ 0 $&pa1 $&tramp $&pb1 ]
alter @vinn1[pwl] = [ 0 $&na1 $&tramp $&nb1 ]

let nominal = -0.1
let pa2 = vcm + (nominal - span) / 2
let pb2 = vcm + (nominal + span) / 2
let na2 = vcm - (nominal - span) / 2
let nb2 = vcm - (nominal + span) / 2
alter @vinp2[pwl] = [ 0 $&pa2 $&tramp $&pb2 ]
alter @vinn2[pwl] = [ 0 $&na2 $&tramp $&nb2 ]

let nominal = 0.1
let pa3 = vcm + (nominal - span) / 2
let pb3 = vcm + (nominal + span) / 2
let na3 = vcm - (nominal - span) / 2
let nb3 = vcm - (nominal + span) / 2
alter @vinp3[pwl] = [ 0 $&pa3 $&tramp $&pb3 ]
alter @vinn3[pwl] = [ 0 $&na3 $&tramp $&nb3 ]

let nominal = 0.3
let pa4 = vcm + (nominal - span) / 2
let pb4 = vcm + (nominal + span) / 2
let na4 = vcm - (nominal - span) / 2
let nb4 = vcm - (nominal + span) / 2
alter @vinp4[pwl] = [ 0 $&pa4 $&tramp $&pb4 ]
alter @vinn4[pwl] = [ 0 $&na4 $&tramp $&nb4 ]

let nominal = 0.5
let pa5 = vcm + (nominal - span) / 2
let pb5 = vcm + (nominal + span) / 2
let na5 = vcm - (nominal - span) / 2
let nb5 = vcm - (nominal + span) / 2
alter @vinp5[pwl] = [ 0 $&pa5 $&tramp $&pb5 ]
alter @vinn5[pwl] = [ 0 $&na5 $&tramp $&nb5 ]
tran 0.1n $&tramp 0 20n
meas tran vsupply avg v(vdd) from=100n to=$&tramp
let half = vsupply / 2

* The flip lies between the last low and the first high decision, so the
* middle of that step is taken.
meas tran p0 find v(inp0) when v(q0)=$&half rise=1 td=200n
meas tran n0 find v(inn0) when v(q0)=$&half rise=1 td=200n
meas tran p1 find v(inp1) when v(q1)=$&half rise=1 td=200n
meas tran n1 find v(inn1) when v(q1)=$&half rise=1 td=200n
meas tran p2 find v(inp2) when v(q2)=$&half rise=1 td=200n
meas tran n2 find v(inn2) when v(q2)=$&half rise=1 td=200n
meas tran p3 find v(inp3) when v(q3)=$&half rise=1 td=200n
meas tran n3 find v(inn3) when v(q3)=$&half rise=1 td=200n
meas tran p4 find v(inp4) when v(q4)=$&half rise=1 td=200n
meas tran n4 find v(inn4) when v(q4)=$&half rise=1 td=200n
meas tran p5 find v(inp5) when v(q5)=$&half rise=1 td=200n
meas tran n5 find v(inn5) when v(q5)=$&half rise=1 td=200n
let threshold0 = p0 - n0 - step / 2
let threshold1 = p1 - n1 - step / 2
let threshold2 = p2 - n2 - step / 2
let threshold3 = p3 - n3 - step / 2
let threshold4 = p4 - n4 - step / 2
let threshold5 = p5 - n5 - step / 2
echo "threshold0_v = $&threshold0"
echo "threshold1_v = $&threshold1"
echo "threshold2_v = $&threshold2"
echo "threshold3_v = $&threshold3"
echo "threshold4_v = $&threshold4"
echo "threshold5_v = $&threshold5"
.endc

.end
