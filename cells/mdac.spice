* ------------------------------------------------------------------------------
* mdac.spice      flip-around MDAC with bridged feedback trim
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Unit arrays
* ------------------------------------------------------------------------------

* Each unit is its own instance so that every plate draws its own mismatch.
* The top plate (c0) faces the summing node or X, the bottom plate the drive.
.subckt mdac_unit2 TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends mdac_unit2

.subckt mdac_unit8 TOP BOT
XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC6 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC7 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends mdac_unit8

.subckt mdac_unit32 TOP BOT
X0 TOP BOT mdac_unit8
X1 TOP BOT mdac_unit8
X2 TOP BOT mdac_unit8
X3 TOP BOT mdac_unit8
.ends mdac_unit32

* ------------------------------------------------------------------------------
* CMOS switches
* ------------------------------------------------------------------------------

* Low-threshold devices, because at ss 1.7 V -20 C a standard pair at
* mid-rail is nearly off (22 kohm for the wide switch).

* Sampling, reference and trim plates
.subckt mdac_switch A B ON ONB VDD VSS
XN A ON  B VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tau 0.1 ns on 296 fF at tt
XP A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ shortest lvt length
.ends mdac_switch

* Feedback plate to output, inside the hold loop, and input to each group
.subckt mdac_switch_wide A B ON ONB VDD VSS
XN A ON  B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1.6 kohm at ss_cold, pole above the loop
XP A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends mdac_switch_wide

* Summing node to VCMI. All 128 units of a side charge through it in track,
* at mid-rail where the pair is weakest, so it sets most of the tracking lag.
.subckt mdac_switch_sum A B ON ONB VDD VSS
XN A ON  B VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4x, lag under 3 ns at ss_cold
XP A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends mdac_switch_sum

* X reset, kept small because its junctions count in the X load
.subckt mdac_switch_small A B ON ONB VDD VSS
XN A ON  B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP A ONB B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_switch_small

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------

.subckt mdac_inv A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends mdac_inv

.subckt mdac_nor2 A B Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62  $ stacked pair, 1.5x the inverter
XPB Y B M   VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
.ends mdac_nor2

.subckt mdac_nor3 A B C Y VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XPA M1 A VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3  $ stack of three, 2x the inverter
XPB M2 B M1  VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XPC Y  C M2  VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
.ends mdac_nor3

* One sub-DAC cap: polarity, VCM enable and complements
.subckt mdac_dac_drive DACP DACN PHI2B ONP ONPB ONN ONNB ONM ONMB VDD VSS
X0 DACP ONPB VDD VSS mdac_inv
X1 ONPB ONP  VDD VSS mdac_inv
X2 DACN ONNB VDD VSS mdac_inv
X3 ONNB ONN  VDD VSS mdac_inv
X4 DACP DACN PHI2B ONM VDD VSS mdac_nor3
X5 ONM ONMB VDD VSS mdac_inv
.ends mdac_dac_drive

* One trim bit: same-side or opposite output in phi2
.subckt mdac_trim_drive TRIM PHI2B HIGH HIGHB LOW LOWB VDD VSS
X0 TRIM TRIMB VDD VSS mdac_inv
X1 PHI2B TRIMB HIGH VDD VSS mdac_nor2
X2 HIGH HIGHB VDD VSS mdac_inv
X3 PHI2B TRIM LOW VDD VSS mdac_nor2
X4 LOW LOWB VDD VSS mdac_inv
.ends mdac_trim_drive

* ------------------------------------------------------------------------------
* Trim array, one side
* ------------------------------------------------------------------------------

* Bit groups of 2^b units swing between the two outputs and reach the summing
* node through the two-unit bridge. The termination is 65 units less the
* estimated wire and switch load on X (about 12 fF), so X totals 130 units.
.subckt mdac_trim SUM X SAME OPPOSITE VCM
+ H5 H5B L5 L5B H4 H4B L4 L4B H3 H3B L3 L3B H2 H2B L2 L2B H1 H1B L1 L1B H0 H0B L0 L0B
+ PHI1 PHI1B VDD VSS
XBRIDGE SUM X mdac_unit2
XTERM0  X VCM mdac_unit32
XTERM1  X VCM mdac_unit32
XRESET  X VCM PHI1 PHI1B VDD VSS mdac_switch_small
CX      X VSS 10f                                            $ wire, 65 plates and the bridge

XB5 X G5 mdac_unit32
XB4A X G4 mdac_unit8
XB4B X G4 mdac_unit8
XB3 X G3 mdac_unit8
XB2A X G2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB2B X G2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB2C X G2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB2D X G2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB1A X G1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB1B X G1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB0  X G0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

XS5H G5 SAME     H5 H5B VDD VSS mdac_switch
XS5L G5 OPPOSITE L5 L5B VDD VSS mdac_switch
XS5R G5 VCM   PHI1 PHI1B VDD VSS mdac_switch
XS4H G4 SAME     H4 H4B VDD VSS mdac_switch
XS4L G4 OPPOSITE L4 L4B VDD VSS mdac_switch
XS4R G4 VCM   PHI1 PHI1B VDD VSS mdac_switch
XS3H G3 SAME     H3 H3B VDD VSS mdac_switch
XS3L G3 OPPOSITE L3 L3B VDD VSS mdac_switch
XS3R G3 VCM   PHI1 PHI1B VDD VSS mdac_switch
XS2H G2 SAME     H2 H2B VDD VSS mdac_switch
XS2L G2 OPPOSITE L2 L2B VDD VSS mdac_switch
XS2R G2 VCM   PHI1 PHI1B VDD VSS mdac_switch
XS1H G1 SAME     H1 H1B VDD VSS mdac_switch
XS1L G1 OPPOSITE L1 L1B VDD VSS mdac_switch
XS1R G1 VCM   PHI1 PHI1B VDD VSS mdac_switch
XS0H G0 SAME     H0 H0B VDD VSS mdac_switch
XS0L G0 OPPOSITE L0 L0B VDD VSS mdac_switch
XS0R G0 VCM   PHI1 PHI1B VDD VSS mdac_switch

CG5 G5 VSS 8f                                                $ wire
CG4 G4 VSS 5f                                                $ wire
CG3 G3 VSS 3f                                                $ wire
CG2 G2 VSS 2f                                                $ wire
CG1 G1 VSS 2f                                                $ wire
CG0 G0 VSS 2f                                                $ wire
.ends mdac_trim

* ------------------------------------------------------------------------------
* Sampling and sub-DAC, one side
* ------------------------------------------------------------------------------

* REFHI and REFLO are VREFP and VREFN on the P side, swapped on the N side.
.subckt mdac_side VIN REFHI REFLO VCM VCMI SUM OUT
+ ONP2 ONP2B ONN2 ONN2B ONM2 ONM2B ONP1 ONP1B ONN1 ONN1B ONM1 ONM1B ONP0 ONP0B ONN0 ONN0B ONM0 ONM0B
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDD VSS
XCS2 SUM B2 mdac_unit32
XCS1 SUM B1 mdac_unit32
XCS0 SUM B0 mdac_unit32
XCF  SUM BF mdac_unit32

XSUM SUM VCMI PHI1E PHI1EB VDD VSS mdac_switch_sum          $ opens first, bottom-plate sampling
XINF BF  VIN  PHI1  PHI1B  VDD VSS mdac_switch_wide
XOUT BF  OUT  PHI2  PHI2B  VDD VSS mdac_switch_wide

XIN2 B2 VIN   PHI1  PHI1B  VDD VSS mdac_switch_wide
XHI2 B2 REFHI ONP2  ONP2B  VDD VSS mdac_switch
XLO2 B2 REFLO ONN2  ONN2B  VDD VSS mdac_switch
XMD2 B2 VCM   ONM2  ONM2B  VDD VSS mdac_switch
XIN1 B1 VIN   PHI1  PHI1B  VDD VSS mdac_switch_wide
XHI1 B1 REFHI ONP1  ONP1B  VDD VSS mdac_switch
XLO1 B1 REFLO ONN1  ONN1B  VDD VSS mdac_switch
XMD1 B1 VCM   ONM1  ONM1B  VDD VSS mdac_switch
XIN0 B0 VIN   PHI1  PHI1B  VDD VSS mdac_switch_wide
XHI0 B0 REFHI ONP0  ONP0B  VDD VSS mdac_switch
XLO0 B0 REFLO ONN0  ONN0B  VDD VSS mdac_switch
XMD0 B0 VCM   ONM0  ONM0B  VDD VSS mdac_switch

CSUM SUM VSS 15f                                             $ wire to 128 top plates
CB2  B2  VSS 10f                                             $ wire
CB1  B1  VSS 10f                                             $ wire
CB0  B0  VSS 10f                                             $ wire
CBF  BF  VSS 10f                                             $ wire
.ends mdac_side

* ------------------------------------------------------------------------------
* MDAC
* ------------------------------------------------------------------------------

.subckt mdac VINP VINN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN
+ DACP2 DACP1 DACP0 DACN2 DACN1 DACN0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDD VSS

* sub-DAC drivers
XD2 DACP2 DACN2 PHI2B ONP2 ONP2B ONN2 ONN2B ONM2 ONM2B VDD VSS mdac_dac_drive
XD1 DACP1 DACN1 PHI2B ONP1 ONP1B ONN1 ONN1B ONM1 ONM1B VDD VSS mdac_dac_drive
XD0 DACP0 DACN0 PHI2B ONP0 ONP0B ONN0 ONN0B ONM0 ONM0B VDD VSS mdac_dac_drive

* trim drivers
XT5 TRIM5 PHI2B H5 H5B L5 L5B VDD VSS mdac_trim_drive
XT4 TRIM4 PHI2B H4 H4B L4 L4B VDD VSS mdac_trim_drive
XT3 TRIM3 PHI2B H3 H3B L3 L3B VDD VSS mdac_trim_drive
XT2 TRIM2 PHI2B H2 H2B L2 L2B VDD VSS mdac_trim_drive
XT1 TRIM1 PHI2B H1 H1B L1 L1B VDD VSS mdac_trim_drive
XT0 TRIM0 PHI2B H0 H0B L0 L0B VDD VSS mdac_trim_drive

* sampling and sub-DAC
XSIDEP VINP VREFP VREFN VCM VCMI SUMP OUTP
+ ONP2 ONP2B ONN2 ONN2B ONM2 ONM2B ONP1 ONP1B ONN1 ONN1B ONM1 ONM1B ONP0 ONP0B ONN0 ONN0B ONM0 ONM0B
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDD VSS mdac_side
XSIDEN VINN VREFN VREFP VCM VCMI SUMN OUTN
+ ONP2 ONP2B ONN2 ONN2B ONM2 ONM2B ONP1 ONP1B ONN1 ONN1B ONM1 ONM1B ONP0 ONP0B ONN0 ONN0B ONM0 ONM0B
+ PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B VDD VSS mdac_side

* feedback trim
XTRIMP SUMP XP OUTP OUTN VCM
+ H5 H5B L5 L5B H4 H4B L4 L4B H3 H3B L3 L3B H2 H2B L2 L2B H1 H1B L1 L1B H0 H0B L0 L0B
+ PHI1 PHI1B VDD VSS mdac_trim
XTRIMN SUMN XN OUTN OUTP VCM
+ H5 H5B L5 L5B H4 H4B L4 L4B H3 H3B L3 L3B H2 H2B L2 L2B H1 H1B L1 L1B H0 H0B L0 L0B
+ PHI1 PHI1B VDD VSS mdac_trim

* output reset in track
XSHORT OUTP OUTN PHI1 PHI1B VDD VSS mdac_switch

COUTP OUTP VSS 20f                                           $ wire to Cf, trim and next stage
COUTN OUTN VSS 20f                                           $ wire
.ends mdac
