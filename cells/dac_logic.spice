* ------------------------------------------------------------------------------
* dac_logic.spice      phase-1 latches, force mux, sub-DAC codes
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt dac_logic_inv1 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends dac_logic_inv1

.subckt dac_logic_inv2 A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends dac_logic_inv2

* A drives the upper device of the NMOS stack
.subckt dac_logic_nand2 A B Y VDD VSS
XNA Y A S   VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ stack of two
XNB S B VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends dac_logic_nand2

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* Transparent while CKP is high. QB is the inverted data, and the output
* driver is placed outside because the trim and force lines differ in load.
.subckt dac_logic_latch D QB CKP CKN VDD VSS
XNI M  CKP D  VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ minimum pass gate
XPI M  CKN D  VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58
XN1 QB M   VSS VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ 2:1 for even edges
XP1 QB M   VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XN2 FB QB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback, clocked by its gate
XP2 FB QB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNF M  CKN FB VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ minimum pass gate
XPF M  CKP FB VDD sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

CM  M  VSS 1f                                                 $ wire
.ends dac_logic_latch

* ------------------------------------------------------------------------------
* Force mux
* ------------------------------------------------------------------------------

* Y = CODE while SEL is high, else T
.subckt dac_logic_mux CODE T SEL SELB Y VDD VSS
XCODE  CODE  SEL  CODEB VDD VSS dac_logic_nand2
XTRACK T     SELB TB    VDD VSS dac_logic_nand2
XOUT   CODEB TB   Y     VDD VSS dac_logic_nand2

CCODEB CODEB VSS 1f                                           $ wire
CTB    TB    VSS 1f                                           $ wire
.ends dac_logic_mux

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

* One switch code, high while both PHI2 and IN are high
.subckt dac_logic_code IN PHI2 OUT VDD VSS
XGATE  PHI2 IN   OUTB VDD VSS dac_logic_nand2
XDRIVE OUTB OUT       VDD VSS dac_logic_inv2                  $ 20 fF switch driver input

COUTB  OUTB VSS 1f                                            $ wire
.ends dac_logic_code

* Cap k takes +VR on tsel(k+3) and -VR on a low tsel(2-k). Both codes are
* gated by PHI2, so the caps see none of them in phase 1.
.subckt dac_logic_decoder TSEL5 TSEL4 TSEL3 TSEL2 TSEL1 TSEL0 PHI2
+ DACP2 DACP1 DACP0 DACN2 DACN1 DACN0 VDD VSS
XHIGH2 TSEL5  PHI2 DACP2 VDD VSS dac_logic_code
XHIGH1 TSEL4  PHI2 DACP1 VDD VSS dac_logic_code
XHIGH0 TSEL3  PHI2 DACP0 VDD VSS dac_logic_code

XINV2  TSEL0  TSELB0     VDD VSS dac_logic_inv1               $ one gate load
XLOW2  TSELB0 PHI2 DACN2 VDD VSS dac_logic_code
XINV1  TSEL1  TSELB1     VDD VSS dac_logic_inv1               $ one gate load
XLOW1  TSELB1 PHI2 DACN1 VDD VSS dac_logic_code
XINV0  TSEL2  TSELB2     VDD VSS dac_logic_inv1               $ one gate load
XLOW0  TSELB2 PHI2 DACN0 VDD VSS dac_logic_code

CTSELB0 TSELB0 VSS 1f                                         $ wire
CTSELB1 TSELB1 VSS 1f                                         $ wire
CTSELB2 TSELB2 VSS 1f                                         $ wire
.ends dac_logic_decoder

* ------------------------------------------------------------------------------
* DAC logic
* ------------------------------------------------------------------------------

.subckt dac_logic T5 T4 T3 T2 T1 T0 FORCE FCODE5 FCODE4 FCODE3 FCODE2 FCODE1 FCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI1 PHI2 DACP2 DACP1 DACP0 DACN2 DACN1 DACN0
+ TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 VDD VSS

* The latches close about two gate delays after PHI1 falls, long before
* the calibration logic moves its outputs at the next rise of CLK.
XCLOCKN PHI1 ph1n VDD VSS dac_logic_inv2                      $ 13 latches, two gates each
XCLOCKP ph1n ph1p VDD VSS dac_logic_inv2                      $ 13 latches, two gates each

* trim latches
XTRIM5     TRIM5  tr5mb   ph1p ph1n VDD VSS dac_logic_latch
XTRIMOUT5  tr5mb  TRIMQ5  VDD VSS dac_logic_inv2              $ 20 fF trim driver
XTRIM4     TRIM4  tr4mb   ph1p ph1n VDD VSS dac_logic_latch
XTRIMOUT4  tr4mb  TRIMQ4  VDD VSS dac_logic_inv2              $ 20 fF trim driver
XTRIM3     TRIM3  tr3mb   ph1p ph1n VDD VSS dac_logic_latch
XTRIMOUT3  tr3mb  TRIMQ3  VDD VSS dac_logic_inv2              $ 20 fF trim driver
XTRIM2     TRIM2  tr2mb   ph1p ph1n VDD VSS dac_logic_latch
XTRIMOUT2  tr2mb  TRIMQ2  VDD VSS dac_logic_inv2              $ 20 fF trim driver
XTRIM1     TRIM1  tr1mb   ph1p ph1n VDD VSS dac_logic_latch
XTRIMOUT1  tr1mb  TRIMQ1  VDD VSS dac_logic_inv2              $ 20 fF trim driver
XTRIM0     TRIM0  tr0mb   ph1p ph1n VDD VSS dac_logic_latch
XTRIMOUT0  tr0mb  TRIMQ0  VDD VSS dac_logic_inv2              $ 20 fF trim driver

* force latches
XFORCE     FORCE  fomb    ph1p ph1n VDD VSS dac_logic_latch
XFORCEOUT  fomb   forceq  VDD VSS dac_logic_inv1              $ two gate loads
XFORCEINV  forceq forceqb VDD VSS dac_logic_inv1              $ six gate loads
XFCODE5    FCODE5 fc5mb   ph1p ph1n VDD VSS dac_logic_latch
XFCODEOUT5 fc5mb  fcodeq5 VDD VSS dac_logic_inv1              $ two gate loads
XFCODE4    FCODE4 fc4mb   ph1p ph1n VDD VSS dac_logic_latch
XFCODEOUT4 fc4mb  fcodeq4 VDD VSS dac_logic_inv1              $ two gate loads
XFCODE3    FCODE3 fc3mb   ph1p ph1n VDD VSS dac_logic_latch
XFCODEOUT3 fc3mb  fcodeq3 VDD VSS dac_logic_inv1              $ two gate loads
XFCODE2    FCODE2 fc2mb   ph1p ph1n VDD VSS dac_logic_latch
XFCODEOUT2 fc2mb  fcodeq2 VDD VSS dac_logic_inv1              $ two gate loads
XFCODE1    FCODE1 fc1mb   ph1p ph1n VDD VSS dac_logic_latch
XFCODEOUT1 fc1mb  fcodeq1 VDD VSS dac_logic_inv1              $ two gate loads
XFCODE0    FCODE0 fc0mb   ph1p ph1n VDD VSS dac_logic_latch
XFCODEOUT0 fc0mb  fcodeq0 VDD VSS dac_logic_inv1              $ two gate loads

* tsel = FCODE held while FORCE is held high, else the comparator word
XMUX5 fcodeq5 T5 forceq forceqb tsel5 VDD VSS dac_logic_mux
XMUX4 fcodeq4 T4 forceq forceqb tsel4 VDD VSS dac_logic_mux
XMUX3 fcodeq3 T3 forceq forceqb tsel3 VDD VSS dac_logic_mux
XMUX2 fcodeq2 T2 forceq forceqb tsel2 VDD VSS dac_logic_mux
XMUX1 fcodeq1 T1 forceq forceqb tsel1 VDD VSS dac_logic_mux
XMUX0 fcodeq0 T0 forceq forceqb tsel0 VDD VSS dac_logic_mux

* sub-DAC codes
XDECODE tsel5 tsel4 tsel3 tsel2 tsel1 tsel0 PHI2
+ DACP2 DACP1 DACP0 DACN2 DACN1 DACN0 VDD VSS dac_logic_decoder

* wire loads
CPH1N    ph1n    VSS 5f                                       $ wire
CPH1P    ph1p    VSS 5f                                       $ wire
CTRIMQ5  TRIMQ5  VSS 3f                                       $ wire
CTRIMQ4  TRIMQ4  VSS 3f                                       $ wire
CTRIMQ3  TRIMQ3  VSS 3f                                       $ wire
CTRIMQ2  TRIMQ2  VSS 3f                                       $ wire
CTRIMQ1  TRIMQ1  VSS 3f                                       $ wire
CTRIMQ0  TRIMQ0  VSS 3f                                       $ wire
CFORCEQ  forceq  VSS 5f                                       $ wire
CFORCEQB forceqb VSS 5f                                       $ wire
CFCODEQ5 fcodeq5 VSS 1f                                       $ wire
CFCODEQ4 fcodeq4 VSS 1f                                       $ wire
CFCODEQ3 fcodeq3 VSS 1f                                       $ wire
CFCODEQ2 fcodeq2 VSS 1f                                       $ wire
CFCODEQ1 fcodeq1 VSS 1f                                       $ wire
CFCODEQ0 fcodeq0 VSS 1f                                       $ wire
CTSEL5   tsel5   VSS 1f                                       $ wire
CTSEL4   tsel4   VSS 1f                                       $ wire
CTSEL3   tsel3   VSS 1f                                       $ wire
CTSEL2   tsel2   VSS 1f                                       $ wire
CTSEL1   tsel1   VSS 1f                                       $ wire
CTSEL0   tsel0   VSS 1f                                       $ wire
CDACP2   DACP2   VSS 3f                                       $ wire
CDACP1   DACP1   VSS 3f                                       $ wire
CDACP0   DACP0   VSS 3f                                       $ wire
CDACN2   DACN2   VSS 3f                                       $ wire
CDACN1   DACN1   VSS 3f                                       $ wire
CDACN0   DACN0   VSS 3f                                       $ wire
.ends dac_logic
