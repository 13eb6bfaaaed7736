threshold_search: binary search around two ideal comparators
* ------------------------------------------------------------------------------
* threshold_search.sp      search register on ideal comparators
* ------------------------------------------------------------------------------

.param vdd=1.8
.param period=100n
.param offset_a=7.3m
.param offset_b=-12.1m
.options reltol=1e-4
.include ../../benches/threshold_search.spice

* ------------------------------------------------------------------------------
* Ideal comparator
* ------------------------------------------------------------------------------

* The difference is held at the fall of CLK and decided at once. Q takes the
* decision while CLK is low and keeps it through the next high phase, as the
* RS latch of the real comparator does.
.model ideal_low  sw vt={-vdd/2}   vh=0.01 ron=1 roff=1e15
.model ideal_high sw vt={0.75*vdd} vh=0.01 ron=1 roff=1e15

.subckt ideal_comparator INP INN CLK Q params: threshold=0
EDIFF  diff   0 INP INN 1
STRACK diff   held CLK 0 ideal_high
CHELD  held   0 1f
BDEC   decide 0 V = v(held) > {threshold} ? {vdd} : 0
SQ     decide qhold 0 CLK ideal_low
CQ     qhold  0 1f
EQ     Q      0 qhold 0 1
.ends ideal_comparator

* ------------------------------------------------------------------------------
* Clock, inputs and comparators
* ------------------------------------------------------------------------------

VCLK clk0 0 PULSE({vdd} 0 {period/2} 0.2n 0.2n {period/2 - 0.2n} {period})
RCLK clk0 clk 50

* Nominal thresholds of +0.1 V and -0.5 V, as two of the sub-ADC's
VINPA inpa0 0 {0.9 + 0.1/2}
VINNA inna0 0 {0.9 - 0.1/2}
EINPA inpa  inpa0 acca 0 0.5
EINNA inna  inna0 acca 0 -0.5
VINPB inpb0 0 {0.9 - 0.5/2}
VINNB innb0 0 {0.9 + 0.5/2}
EINPB inpb  inpb0 accb 0 0.5
EINNB innb  innb0 accb 0 -0.5

XCMPA inpa inna clk qa ideal_comparator threshold={0.1 + offset_a}
XCMPB inpb innb clk qb ideal_comparator threshold={-0.5 + offset_b}

XSA clk qa acca edgea threshold_search
XSB clk qb accb edgeb threshold_search

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------

.control
tran 0.1n $&search_stop 0 20n
let last = length(time) - 1
let threshold_a = 0.1 + v(acca)[last]
let threshold_b = -0.5 + v(accb)[last]
let conversions = search_end / 100n
echo "conversions = $&conversions"
let outside_a = v(edgea)[last] gt 0.5
let outside_b = v(edgeb)[last] gt 0.5
if outside_a
  echo "Error: the search of comparator a ended at the edge of its range"
else
  echo "threshold_a_v = $&threshold_a"
end
if outside_b
  echo "Error: the search of comparator b ended at the edge of its range"
else
  echo "threshold_b_v = $&threshold_b"
end
.endc

.end
