stage_cal: whole stage, start-up calibration and a 64-point ramp
* ------------------------------------------------------------------------------
* stage_cal.sp      whole stage, calibration and full-scale ramp
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/stage1.spice

.param vdd=1.8
.param period=100n
.param ibias=10u
.param rise=0.2u
.param release=0.3u
.param tramp=6u
.param vcal=0.1
.param tstop={tramp + 66*period}
.options reltol=1e-4

* KLU and device bypass cut the run time by about half on this circuit.
.options klu bypass=1

* ------------------------------------------------------------------------------
* Supplies, references and bias, ramped from zero
* ------------------------------------------------------------------------------

VVDD  vdd0  0 PWL(0 0 {rise} {vdd})
RVDD  vdd0  vdd 0.5
VREFP refp0 0 PWL(0 0 {rise} 1.3)
RREFP refp0 vrefp 25
VREFN refn0 0 PWL(0 0 {rise} 0.5)
RREFN refn0 vrefn 25
VVCM  vcm0  0 PWL(0 0 {rise} 0.9)
RVCM  vcm0  vcm 50
IBIAS vdd0  ibias PWL(0 0 {rise} {ibias})

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------

VCLK  clk0  0 PULSE(0 {vdd} 0 0.2n 0.2n {period/2 - 0.2n} {period})
RCLK  clk0  clk 50

* ------------------------------------------------------------------------------
* Input: VR/8 during calibration, then one ramp step a cycle
* ------------------------------------------------------------------------------

* The step lands in the first nanosecond of each phi1, ahead of the sample.
.param vstep={1.6/63}
.func cycle() {floor((time - tramp)/period)}
.func edge() {min(1, (time - tramp - period*cycle())/1n)}
BDIFF vdiff 0 V = time < tramp ? {vcal} :
+ (cycle() < 1 ? {vcal} - ({vcal} + 0.8)*edge() : -0.8 + vstep*min(63, cycle() - 1 + edge()))
BINP  inp0  0 V = min(1, time/rise) * (0.9 + v(vdiff)/2)
BINN  inn0  0 V = min(1, time/rise) * (0.9 - v(vdiff)/2)
RINP  inp0  vinp 50
RINN  inn0  vinn 50

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------

XDUT vinp vinn vrefp vrefn vcm ibias clk 0
+ trim5 trim4 trim3 trim2 trim1 trim0 force fcode5 fcode4 fcode3 fcode2 fcode1 fcode0
+ t5 t4 t3 t2 t1 t0 voutp voutn vdd 0 stage1

* ------------------------------------------------------------------------------
* Next stage: sampling switch and 0.3 pF per side, tracking in phi2
* ------------------------------------------------------------------------------

* The switch takes the stage's own phi2, as from a shared generator, so the
* next stage samples exactly at the fall of phi2.
XNSP  voutp xdut.phi2  loadp 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSP  voutp xdut.phi2b loadp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSN  voutn xdut.phi2  loadn 0   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSN  voutn xdut.phi2b loadn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLP  loadp vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCLN  loadn vcm sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* ------------------------------------------------------------------------------
* Back-end: track-and-hold and 14-bit quantizer over +-(VREFP - VREFN)
* ------------------------------------------------------------------------------

* The back-end samples the residue at the rise of CLK, ahead of the fall of
* phi2, as the next stage's bottom-plate switch does. Its second stage holds
* that sample through the next phi1, so the word is steady at the capture edge.
* Sampling on the fall of phi2 instead caught the MDAC switches turning off,
* and reading the kit switch's own capacitor added its charge injection.
.model track_low  sw vt={-vdd/2}   vh=0.01 ron=1 roff=1e15
.model track_high sw vt={0.75*vdd} vh=0.01 ron=1 roff=1e15
SH1P voutp hold1p 0 clk track_low
SH1N voutn hold1n 0 clk track_low
CH1P hold1p 0 1f
CH1N hold1n 0 1f
EH1P buf1p 0 hold1p 0 1
EH1N buf1n 0 hold1n 0 1
SH2P buf1p backp clk 0 track_high
SH2N buf1n backn clk 0 track_high
CH2P backp 0 1f
CH2N backn 0 1f

* reference span, held with the residue
EREF refspan 0 vrefp vrefn 1
SR1  refspan hold1r 0 clk track_low
CR1  hold1r 0 1f
ER1  buf1r 0 hold1r 0 1
SR2  buf1r backr clk 0 track_high
CR2  backr 0 1f

* The word is held at zero while FORCE is low, because the logic reads it
* only during the search. A live word toggles its low bits at every
* reference ripple, and each toggle is a bridge event and a breakpoint.
BQ qword 0 V = v(lforce) < {vdd/2} ? 0 :
+ max(0, min(16383, floor(8192*(1 + (v(backp) - v(backn))/v(backr)))))
.func bit(k) {floor(v(qword)/pwr(2, k)) - 2*floor(v(qword)/pwr(2, k + 1))}
BQ13 q13 0 V = bit(13)
BQ12 q12 0 V = bit(12)
BQ11 q11 0 V = bit(11)
BQ10 q10 0 V = bit(10)
BQ9  q9  0 V = bit(9)
BQ8  q8  0 V = bit(8)
BQ7  q7  0 V = bit(7)
BQ6  q6  0 V = bit(6)
BQ5  q5  0 V = bit(5)
BQ4  q4  0 V = bit(4)
BQ3  q3  0 V = bit(3)
BQ2  q2  0 V = bit(2)
BQ1  q1  0 V = bit(1)
BQ0  q0  0 V = bit(0)

* ------------------------------------------------------------------------------
* Calibration logic in d_cosim
* ------------------------------------------------------------------------------

VRST rst 0 PWL(0 0 {release} 0 {release + 1n} 1)
VLOW low 0 0
AIN [low q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 low low low low rst clk]
+   [dpd dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 davg3 davg2 davg1 davg0 drst dclk] qin
.model qin adc_bridge in_low=0.45 in_high=0.55 rise_delay=0.1n fall_delay=0.1n

* Bridge delays of 0.1 ns, so that a control edge racing phi2 is not hidden.
ACAL [dpd dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 davg3 davg2 davg1 davg0 drst dclk]
+    [derr ddone dfcode5 dfcode4 dfcode3 dfcode2 dfcode1 dfcode0 dforce dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] cal
.model cal d_cosim simulation="$ROOT/build/cosim/cal_cosim.so" delay=0.1n

AOUT [derr ddone dfcode5 dfcode4 dfcode3 dfcode2 dfcode1 dfcode0 dforce dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0]
+    [err done lfcode5 lfcode4 lfcode3 lfcode2 lfcode1 lfcode0 lforce ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0] qout
.model qout dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

RF5 lfcode5 fcode5 100
RF4 lfcode4 fcode4 100
RF3 lfcode3 fcode3 100
RF2 lfcode2 fcode2 100
RF1 lfcode1 fcode1 100
RF0 lfcode0 fcode0 100
RFO lforce  force  100
RT5 ltrim5  trim5  100
RT4 ltrim4  trim4  100
RT3 ltrim3  trim3  100
RT2 ltrim2  trim2  100
RT1 ltrim1  trim1  100
RT0 ltrim0  trim0  100

* ------------------------------------------------------------------------------
* Run and data for the ramp measurement
* ------------------------------------------------------------------------------

* IBIAS is drawn from vdd0, so the supply current already holds it.

.tran 0.5n {tstop} 0 5n
.control

* Any XSPICE device lowers trtol for the whole circuit from 7 to 1, which
* doubled the timepoints of the analog stage. xtrtol restores the default
* that every other testbench runs with.
set xtrtol=7
save clk vinp vinn backp backn vrefp vrefn t5 t4 t3 t2 t1 t0 trim5 trim4 trim3 trim2 trim1 trim0 done err
+ vdd0 refp0 refn0 vcm0 vvdd#branch vrefp#branch vrefn#branch vvcm#branch
run

* error flag of the search at the end of the run, 1 when raised
let flag_end = v(err)[length(v(err)) - 1]
let cal_error = flag_end gt 0.5
echo "cal_error = $&cal_error"

let power = -(v(vdd0)*i(vvdd) + v(refp0)*i(vrefp) + v(refn0)*i(vrefn) + v(vcm0)*i(vvcm))
let energy = integ(power)
linearize
set wr_singlescale
wrdata stage_cal.dat clk vinp vinn backp backn vrefp vrefn t5 t4 t3 t2 t1 t0 trim5 trim4 trim3 trim2 trim1 trim0 done energy
.endc
.end
