clkgen_check: phase timing of the clock generator under its loads
* ------------------------------------------------------------------------------
* clkgen_check.sp      non-overlap, early phase and latch gap
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/clkgen.spice
.include ../cells/comparator.spice
.include ../cells/ladder.spice

.param vdd=1.8
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

VDDG  vddg  0 {vdd}
VDDC  vddc  0 {vdd}
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
VCM   vcm   0 0.9

VCLK clk0 0 PULSE(0 {vdd} 10n 0.3n 0.3n 49.7n 100n)
RCLK clk0 clk 100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XGEN clk phi1 phi1b phi1e phi1eb phi2 phi2b latch vddg 0 clkgen

* MDAC switch gates and logic clocks
CL1  phi1   0 200f
CL2  phi1b  0 200f
CL3  phi1e  0 200f
CL4  phi1eb 0 200f
CL5  phi2   0 200f
CL6  phi2b  0 200f

* Six comparators on LATCH
XLAD vrefp vrefn t5p t4p t3p t2p t1p t0p t5n t4n t3n t2n t1n t0n 0 ladder
XC0 vcm vcm t0p t0n latch q0 qb0 vddc 0 comparator
XC1 vcm vcm t1p t1n latch q1 qb1 vddc 0 comparator
XC2 vcm vcm t2p t2n latch q2 qb2 vddc 0 comparator
XC3 vcm vcm t3p t3n latch q3 qb3 vddc 0 comparator
XC4 vcm vcm t4p t4n latch q4 qb4 vddc 0 comparator
XC5 vcm vcm t5p t5n latch q5 qb5 vddc 0 comparator

.save v(clk) v(phi1) v(phi1b) v(phi1e) v(phi1eb) v(phi2) v(phi2b) v(latch)
+ v(vddg) i(VDDG)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

* Every edge is taken at half the supply. A phase counts as on while either its
* true or its complement line is on, so a gap runs from the later of the pair
* turning off to the earlier of the next pair turning on.
.control
tran 0.01n 400n 0 0.05n
meas tran vsupply avg v(vddg) from=200n to=400n
let half = vsupply / 2

* Phase 1 ends, phase 2 begins (CLK falls at 260 ns)
meas tran p1off  when v(phi1)=$&half   fall=1 td=250n
meas tran p1boff when v(phi1b)=$&half  rise=1 td=250n
meas tran eoff   when v(phi1e)=$&half  fall=1 td=250n
meas tran eboff  when v(phi1eb)=$&half rise=1 td=250n
meas tran p2on   when v(phi2)=$&half   rise=1 td=250n
meas tran p2bon  when v(phi2b)=$&half  fall=1 td=250n
meas tran lon    when v(latch)=$&half  rise=1 td=250n

* Phase 2 ends, phase 1 begins (CLK rises at 310 ns)
meas tran p2off  when v(phi2)=$&half   fall=1 td=300n
meas tran p2boff when v(phi2b)=$&half  rise=1 td=300n
meas tran p1on   when v(phi1)=$&half   rise=1 td=300n
meas tran p1bon  when v(phi1b)=$&half  fall=1 td=300n
meas tran eon    when v(phi1e)=$&half  rise=1 td=300n
meas tran ebon   when v(phi1eb)=$&half fall=1 td=300n
meas tran loff   when v(latch)=$&half  fall=1 td=300n

meas tran idd avg i(VDDG) from=200n to=400n

let phase1_end   = max(max(p1off, p1boff), max(eoff, eboff))
let phase1_start = min(min(p1on, p1bon), min(eon, ebon))
let gap_fall = min(p2on, p2bon) - phase1_end
let gap_rise = phase1_start - max(p2off, p2boff)
let nonoverlap     = min(gap_fall, gap_rise) * 1e9
let nonoverlap_max = max(gap_fall, gap_rise) * 1e9
let early      = (min(p1off, p1boff) - max(eoff, eboff)) * 1e9
let latch_gap  = (lon - max(p1off, p1boff)) * 1e9
let latch_lead = (phase1_start - loff) * 1e9
let power      = -idd * vsupply * 1e6

echo "nonoverlap_ns = $&nonoverlap"
echo "nonoverlap_max_ns = $&nonoverlap_max"
echo "early_ns = $&early"
echo "latch_gap_ns = $&latch_gap"
echo "latch_lead_ns = $&latch_lead"
echo "power_uw = $&power"
.endc

.end
