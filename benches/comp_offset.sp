comp_offset: offset of the inner and outer comparators against their ladder taps
* ------------------------------------------------------------------------------
* comp_offset.sp      comparator offset, decision time and power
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

VDDC  vddc  0 {vdd}
VDDC5 vddc5 0 {vdd}
VDDL  vddl  0 {vdd}
VREFP refp0 0 1.3
VREFN refn0 0 0.5
RREFP refp0 vrefp 50
RREFN refn0 vrefn 50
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

* Each comparator has its own input pair. Each side is a source written by
* the control section in series with half the search register's offset. The
* step run sets the register's share to zero.
VINP  inpbase  0        PWL(0 0.9 1u 0.9)
VINN  innbase  0        PWL(0 0.9 1u 0.9)
EINP  inp0     inpbase  acc  0 0.5
EINN  inn0     innbase  acc  0 -0.5
RINP  inp0     inp      100
RINN  inn0     inn      100
VINP5 inpbase5 0        PWL(0 0.9 1u 0.9)
VINN5 innbase5 0        PWL(0 0.9 1u 0.9)
EINP5 inp50    inpbase5 acc5 0 0.5
EINN5 inn50    innbase5 acc5 0 -0.5
RINP5 inp50    inp5     100
RINN5 inn50    inn5     100

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------

XLAD vrefp vrefn vcm tap5p tap4p tap3p tap2p tap1p tap0p
+ tap5n tap4n tap3n tap2n tap1n tap0n 0 vddc 0 ladder

* The +0.1 V comparator has all four input devices conducting. At the
* +0.5 V taps (1.15 V and 0.65 V) one device on each side is nearly off,
* which makes that comparator's offset the larger of the two.
XCMP  inp  inn  tap3p tap3n vcm latch phi1 phi1b phi1e phi1eb q  qb  vddc  0 comparator
XCMP5 inp5 inn5 tap5p tap5n vcm latch phi1 phi1b phi1e phi1eb q5 qb5 vddc5 0 comparator

* Logic inputs of the next stage
.subckt logic_load Q QB VDD VSS
XLP  ql  Q  VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XLN  ql  Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLPB qbl QB VDD VDD sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XLNB qbl QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
CQ   Q  VSS 5f
CQB  QB VSS 5f
.ends logic_load

XLOAD  q  qb  vddl 0 logic_load
XLOAD5 q5 qb5 vddl 0 logic_load

* ------------------------------------------------------------------------------
* Trip point search
* ------------------------------------------------------------------------------

XSRCH  clk q  acc  edge  threshold_search
XSRCH5 clk q5 acc5 edge5 threshold_search

.save v(inp) v(inn) v(inp5) v(inn5) v(latch) v(q) v(q5) v(vddc) i(VDDC) i(VDDC5)
+ v(acc) v(acc5) v(edge) v(edge5)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
let vcm  = 0.9
let vth  = 0.1
let vth5 = 0.5

* Search run
* Each input starts at its nominal threshold, and the search register moves
* it at every conversion of the search.
let pc  = vcm + vth / 2
let nc  = vcm - vth / 2
let pc5 = vcm + vth5 / 2
let nc5 = vcm - vth5 / 2
alter @vinp[pwl]  = [ 0 $&pc  1u $&pc  ]
alter @vinn[pwl]  = [ 0 $&nc  1u $&nc  ]
alter @vinp5[pwl] = [ 0 $&pc5 1u $&pc5 ]
alter @vinn5[pwl] = [ 0 $&nc5 1u $&nc5 ]
tran 0.1n $&search_stop 0 20n
meas tran vsupply avg v(vddc) from=100n to=$&search_end
let half     = vsupply / 2
let last     = length(time) - 1
let flip     = vth + v(acc)[last]
let flip5    = vth5 + v(acc5)[last]
let offset   = v(acc)[last] * 1000
let offset5  = v(acc5)[last] * 1000
let outside  = v(edge)[last] gt 0.5
let outside5 = v(edge5)[last] gt 0.5

* Step run
* Three decisions 10 mV below the flip settle each latch, then Q rises at
* the edge of 350 ns and falls at the edge of 450 ns. A comparator that
* remembers its last decision by more than 10 mV misses one of these edges
* and fails.
let od  = 0.01
let pl  = vcm + (flip - od) / 2
let ph  = vcm + (flip + od) / 2
let nl  = vcm - (flip - od) / 2
let nh  = vcm - (flip + od) / 2
let pl5 = vcm + (flip5 - od) / 2
let ph5 = vcm + (flip5 + od) / 2
let nl5 = vcm - (flip5 - od) / 2
let nh5 = vcm - (flip5 + od) / 2
alter @vinp[pwl]  = [ 0 $&pl  320n $&pl  321n $&ph  420n $&ph  421n $&pl  ]
alter @vinn[pwl]  = [ 0 $&nl  320n $&nl  321n $&nh  420n $&nh  421n $&nl  ]
alter @vinp5[pwl] = [ 0 $&pl5 320n $&pl5 321n $&ph5 420n $&ph5 421n $&pl5 ]
alter @vinn5[pwl] = [ 0 $&nl5 320n $&nl5 321n $&nh5 420n $&nh5 421n $&nl5 ]
alter einp  gain = 0
alter einn  gain = 0
alter einp5 gain = 0
alter einn5 gain = 0
set vsupply  = $&vsupply
set half     = $&half
set outside  = $&outside
set outside5 = $&outside5
set offset   = $&offset
set offset5  = $&offset5
tran 0.01n 500n 0 0.2n
meas tran tclkr when v(latch)=$half rise=4
meas tran tclkf when v(latch)=$half rise=5
meas tran tqr   when v(q)=$half   rise=1 td=340n
meas tran tqf   when v(q)=$half   fall=1 td=440n
meas tran tqr5  when v(q5)=$half  rise=1 td=340n
meas tran tqf5  when v(q5)=$half  fall=1 td=440n
let decision  = max(tqr - tclkr, tqf - tclkf) * 1e9
let decision5 = max(tqr5 - tclkr, tqf5 - tclkf) * 1e9

* Power is taken over the two steady low decisions. The search toggles Q at
* many of its conversions, and each toggle charges the logic load.
meas tran idd  avg i(vddc)  from=100n to=300n
meas tran idd5 avg i(vddc5) from=100n to=300n
let power  = -idd * $vsupply * 1e6
let power5 = -idd5 * $vsupply * 1e6

* An offset at either end of the search range is refused, not clipped.
* offset_mv is the outer comparator, whose sigma over mismatch is the larger
if $outside5
  echo "Error: the outer comparator trips outside the search range"
else
  echo "offset_mv = $offset5"
end
if $outside
  echo "Error: the inner comparator trips outside the search range"
else
  echo "offset_inner_mv = $offset"
end
echo "decision_ns = $&decision5"
echo "decision_inner_ns = $&decision"
echo "power_uw = $&power5"
echo "power_inner_uw = $&power"
.endc

.end
