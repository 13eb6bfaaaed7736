clkgen_check: phase timing of the clock generator under its loads
* ------------------------------------------------------------------------------
* clkgen_check.sp      non-overlap, early phase and latch gap
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/clkgen.spice
.include ../cells/comparator.spice
.include ../cells/ladder.spice
.include ../cells/mdac.spice

.param vdd=1.8
.options reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

VDDG  vddg  0 {vdd}
VDDC  vddc  0 {vdd}
VDDL  vddl  0 {vdd}
VREFP vrefp 0 1.3
VREFN vrefn 0 0.5
VCM   vcm   0 0.9

VCLK clk0 0 PULSE(0 {vdd} 10n 0.3n 0.3n 49.7n 100n)
RCLK clk0 clk 100

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

XGEN clk 0 phi1 phi1b phi1e phi1eb phi2 phi2b latch vddg 0 clkgen

* ------------------------------------------------------------------------------
* Phase loads of the stage
* ------------------------------------------------------------------------------

* Every gate that cells/stage1.spice hangs on a phase, with the switch
* channels at VCM and the controls at D = 0 and trim code 32. The loads have
* their own supply, so the power figure stays that of the generator.
*
*   PHI1, PHI1B    8 mdac_switch_wide, 13 mdac_switch, 2 mdac_switch_small,
*                  8 CMFB switches, 1 inverter, and in the comparators 24
*                  input and 24 bottom-plate park switches
*   PHI1E, PHI1EB  2 mdac_switch_sum, 24 comparator top-plate switches
*   PHI2, PHI2B    2 mdac_switch_wide, 8 CMFB switches, 6 NAND inputs,
*                  3 mdac_dac_drive and 6 mdac_trim_drive on PHI2B
*   LATCH          6 comparators

* Sampling, trim reset and X reset switches of one MDAC side
.subckt side_track_load PHI1 PHI1B CH VDD VSS
XIN0  CH CH PHI1 PHI1B VDD VSS mdac_switch_wide
XIN1  CH CH PHI1 PHI1B VDD VSS mdac_switch_wide
XIN2  CH CH PHI1 PHI1B VDD VSS mdac_switch_wide
XINF  CH CH PHI1 PHI1B VDD VSS mdac_switch_wide
XR0   CH CH PHI1 PHI1B VDD VSS mdac_switch
XR1   CH CH PHI1 PHI1B VDD VSS mdac_switch
XR2   CH CH PHI1 PHI1B VDD VSS mdac_switch
XR3   CH CH PHI1 PHI1B VDD VSS mdac_switch
XR4   CH CH PHI1 PHI1B VDD VSS mdac_switch
XR5   CH CH PHI1 PHI1B VDD VSS mdac_switch
XRX   CH CH PHI1 PHI1B VDD VSS mdac_switch_small
.ends side_track_load

* Eight switches of the two CMFB banks on one phase pair
.subckt cmfb_load ON ONB CH VDD VSS
XN1 CH ON  CH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 CH ONB CH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 CH ON  CH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 CH ONB CH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3 CH ON  CH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP3 CH ONB CH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN4 CH ON  CH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP4 CH ONB CH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN5 CH ON  CH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP5 CH ONB CH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN6 CH ON  CH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP6 CH ONB CH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN7 CH ON  CH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP7 CH ONB CH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN8 CH ON  CH VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8 CH ONB CH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb_load

* PHI2 input of one sub-DAC code gate in dac_logic
.subckt code_gate_load PHI2 SEL VDD VSS
XNA y PHI2 s   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XNB s SEL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPA y PHI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPB y SEL  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends code_gate_load

* track phase
XTP   phi1 phi1b vcm vddl 0 side_track_load
XTN   phi1 phi1b vcm vddl 0 side_track_load
XSHORT vcm vcm phi1 phi1b vddl 0 mdac_switch
XCM1  phi1 phi1b vcm vddl 0 cmfb_load
XL1N  ph1n phi1 0    0    sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1P  ph1n phi1 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CL1   ph1n 0 5f

* bottom-plate phase
XSUMP vcm vcm phi1e phi1eb vddl 0 mdac_switch_sum
XSUMN vcm vcm phi1e phi1eb vddl 0 mdac_switch_sum

* amplify phase
XOUTP vcm vcm phi2 phi2b vddl 0 mdac_switch_wide
XOUTN vcm vcm phi2 phi2b vddl 0 mdac_switch_wide
XCM2  phi2 phi2b vcm vddl 0 cmfb_load
XG0   phi2 0 vddl 0 code_gate_load
XG1   phi2 0 vddl 0 code_gate_load
XG2   phi2 0 vddl 0 code_gate_load
XG3   phi2 0 vddl 0 code_gate_load
XG4   phi2 0 vddl 0 code_gate_load
XG5   phi2 0 vddl 0 code_gate_load
XD0   0 0 phi2b onp0 onpb0 onn0 onnb0 onm0 onmb0 vddl 0 mdac_dac_drive
XD1   0 0 phi2b onp1 onpb1 onn1 onnb1 onm1 onmb1 vddl 0 mdac_dac_drive
XD2   0 0 phi2b onp2 onpb2 onn2 onnb2 onm2 onmb2 vddl 0 mdac_dac_drive
XT0   0    phi2b h0 hb0 l0 lb0 vddl 0 mdac_trim_drive
XT1   0    phi2b h1 hb1 l1 lb1 vddl 0 mdac_trim_drive
XT2   0    phi2b h2 hb2 l2 lb2 vddl 0 mdac_trim_drive
XT3   0    phi2b h3 hb3 l3 lb3 vddl 0 mdac_trim_drive
XT4   0    phi2b h4 hb4 l4 lb4 vddl 0 mdac_trim_drive
XT5   vddl phi2b h5 hb5 l5 lb5 vddl 0 mdac_trim_drive

* Six comparators on LATCH
XLAD vrefp vrefn vcm t5p t4p t3p t2p t1p t0p t5n t4n t3n t2n t1n t0n 0 vddl 0 ladder
XC0 vcm vcm t0p t0n vcm latch phi1 phi1b phi1e phi1eb q0 qb0 vddc 0 comparator
XC1 vcm vcm t1p t1n vcm latch phi1 phi1b phi1e phi1eb q1 qb1 vddc 0 comparator
XC2 vcm vcm t2p t2n vcm latch phi1 phi1b phi1e phi1eb q2 qb2 vddc 0 comparator
XC3 vcm vcm t3p t3n vcm latch phi1 phi1b phi1e phi1eb q3 qb3 vddc 0 comparator
XC4 vcm vcm t4p t4n vcm latch phi1 phi1b phi1e phi1eb q4 qb4 vddc 0 comparator
XC5 vcm vcm t5p t5n vcm latch phi1 phi1b phi1e phi1eb q5 qb5 vddc 0 comparator

* Wiring across the drawn MDAC and the comparator column, about 300 um of
* metal 2 on each phase line
CWP1  phi1   0 60f
CWP1B phi1b  0 60f
CWP1E phi1e  0 60f
CWPEB phi1eb 0 60f
CWP2  phi2   0 60f
CWP2B phi2b  0 60f
CWL   latch  0 30f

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
