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
.include threshold_search.spice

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

* One input pair a comparator, so that all six are searched in one run. Each
* side is the common mode and half the nominal threshold, in series with
* half the search register's offset.
VINP0 inpbase0 0        {0.9 - 0.25}
VINN0 innbase0 0        {0.9 + 0.25}
EINP0 inp0s    inpbase0 acc0 0 0.5
EINN0 inn0s    innbase0 acc0 0 -0.5
VINP1 inpbase1 0        {0.9 - 0.15}
VINN1 innbase1 0        {0.9 + 0.15}
EINP1 inp1s    inpbase1 acc1 0 0.5
EINN1 inn1s    innbase1 acc1 0 -0.5
VINP2 inpbase2 0        {0.9 - 0.05}
VINN2 innbase2 0        {0.9 + 0.05}
EINP2 inp2s    inpbase2 acc2 0 0.5
EINN2 inn2s    innbase2 acc2 0 -0.5
VINP3 inpbase3 0        {0.9 + 0.05}
VINN3 innbase3 0        {0.9 - 0.05}
EINP3 inp3s    inpbase3 acc3 0 0.5
EINN3 inn3s    innbase3 acc3 0 -0.5
VINP4 inpbase4 0        {0.9 + 0.15}
VINN4 innbase4 0        {0.9 - 0.15}
EINP4 inp4s    inpbase4 acc4 0 0.5
EINN4 inn4s    innbase4 acc4 0 -0.5
VINP5 inpbase5 0        {0.9 + 0.25}
VINN5 innbase5 0        {0.9 - 0.25}
EINP5 inp5s    inpbase5 acc5 0 0.5
EINN5 inn5s    innbase5 acc5 0 -0.5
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

* ------------------------------------------------------------------------------
* Trip point search
* ------------------------------------------------------------------------------

XS0 clk q0 acc0 edge0 threshold_search
XS1 clk q1 acc1 edge1 threshold_search
XS2 clk q2 acc2 edge2 threshold_search
XS3 clk q3 acc3 edge3 threshold_search
XS4 clk q4 acc4 edge4 threshold_search
XS5 clk q5 acc5 edge5 threshold_search

.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(acc0) v(acc1) v(acc2) v(acc3) v(acc4) v(acc5)
+ v(edge0) v(edge1) v(edge2) v(edge3) v(edge4) v(edge5)

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------

* A trip point is known within 0.25 mV, far finer than the model needs, because
* the redundancy takes 100 mV. One at either end of the search range is
* refused, not clipped.
.control
tran 0.1n $&search_stop 0 20n
let last = length(time) - 1
let nominal = vector(6) * 0.2 - 0.5
let k = 0
while k lt 6
  let outside = v(edge{$&k})[last] gt 0.5
  if outside
    echo "Error: comparator $&k trips outside the search range"
  else
    let threshold = nominal[k] + v(acc{$&k})[last]
    echo "threshold{$&k}_v = $&threshold"
  end
  let k = k + 1
end
.endc

.end
