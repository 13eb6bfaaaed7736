* ------------------------------------------------------------------------------
* dac_logic.spice      phase-1 latches, force mux, sub-DAC codes
* ------------------------------------------------------------------------------

.subckt dac_logic T5 T4 T3 T2 T1 T0 FORCE FCODE5 FCODE4 FCODE3 FCODE2 FCODE1 FCODE0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PHI1 PHI2 DACP2 DACP1 DACP0 DACN2 DACN1 DACN0
+ TRIMQ5 TRIMQ4 TRIMQ3 TRIMQ2 TRIMQ1 TRIMQ0 VDD VSS

* ------------------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------------------

* The latches close about two gate delays after PHI1 falls, long before
* the calibration logic moves its outputs at the next rise of CLK.
XMN1  ph1n  PHI1  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 13 latches, two gates each
XMP1  ph1n  PHI1  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMN2  ph1p  ph1n  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 13 latches, two gates each
XMP2  ph1p  ph1n  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 

* ------------------------------------------------------------------------------
* Trim latches
* ------------------------------------------------------------------------------

* TRIM5 latch
XMNTR5I tr5m  ph1p  TRIM5 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR5I tr5m  ph1n  TRIM5 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR51 tr5mb tr5m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPTR51 tr5mb tr5m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNTR52 tr5fb tr5mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPTR52 tr5fb tr5mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNTR5F tr5m  ph1n  tr5fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR5F tr5m  ph1p  tr5fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR5O TRIMQ5 tr5mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF trim driver
XMPTR5O TRIMQ5 tr5mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 

* TRIM4 latch
XMNTR4I tr4m  ph1p  TRIM4 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR4I tr4m  ph1n  TRIM4 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR41 tr4mb tr4m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPTR41 tr4mb tr4m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNTR42 tr4fb tr4mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPTR42 tr4fb tr4mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNTR4F tr4m  ph1n  tr4fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR4F tr4m  ph1p  tr4fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR4O TRIMQ4 tr4mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF trim driver
XMPTR4O TRIMQ4 tr4mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 

* TRIM3 latch
XMNTR3I tr3m  ph1p  TRIM3 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR3I tr3m  ph1n  TRIM3 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR31 tr3mb tr3m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPTR31 tr3mb tr3m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNTR32 tr3fb tr3mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPTR32 tr3fb tr3mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNTR3F tr3m  ph1n  tr3fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR3F tr3m  ph1p  tr3fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR3O TRIMQ3 tr3mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF trim driver
XMPTR3O TRIMQ3 tr3mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 

* TRIM2 latch
XMNTR2I tr2m  ph1p  TRIM2 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR2I tr2m  ph1n  TRIM2 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR21 tr2mb tr2m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPTR21 tr2mb tr2m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNTR22 tr2fb tr2mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPTR22 tr2fb tr2mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNTR2F tr2m  ph1n  tr2fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR2F tr2m  ph1p  tr2fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR2O TRIMQ2 tr2mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF trim driver
XMPTR2O TRIMQ2 tr2mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 

* TRIM1 latch
XMNTR1I tr1m  ph1p  TRIM1 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR1I tr1m  ph1n  TRIM1 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR11 tr1mb tr1m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPTR11 tr1mb tr1m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNTR12 tr1fb tr1mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPTR12 tr1fb tr1mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNTR1F tr1m  ph1n  tr1fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR1F tr1m  ph1p  tr1fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR1O TRIMQ1 tr1mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF trim driver
XMPTR1O TRIMQ1 tr1mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 

* TRIM0 latch
XMNTR0I tr0m  ph1p  TRIM0 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR0I tr0m  ph1n  TRIM0 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR01 tr0mb tr0m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPTR01 tr0mb tr0m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNTR02 tr0fb tr0mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPTR02 tr0fb tr0mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNTR0F tr0m  ph1n  tr0fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPTR0F tr0m  ph1p  tr0fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNTR0O TRIMQ0 tr0mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF trim driver
XMPTR0O TRIMQ0 tr0mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 

* ------------------------------------------------------------------------------
* Force latches
* ------------------------------------------------------------------------------

* FORCE latch
XMNFOI fom   ph1p  FORCE VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFOI fom   ph1n  FORCE VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFO1 fomb  fom   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPFO1 fomb  fom   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNFO2 fofb  fomb  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPFO2 fofb  fomb  VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNFOF fom   ph1n  fofb  VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFOF fom   ph1p  fofb  VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFOO forceq fomb  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ two gate loads
XMPFOO forceq fomb  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

XMN3  forceqb forceq VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ six gate loads
XMP3  forceqb forceq VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

* FCODE5 latch
XMNFC5I fc5m  ph1p  FCODE5 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC5I fc5m  ph1n  FCODE5 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC51 fc5mb fc5m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPFC51 fc5mb fc5m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNFC52 fc5fb fc5mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPFC52 fc5fb fc5mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNFC5F fc5m  ph1n  fc5fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC5F fc5m  ph1p  fc5fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC5O fcodeq5 fc5mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ two gate loads
XMPFC5O fcodeq5 fc5mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

* FCODE4 latch
XMNFC4I fc4m  ph1p  FCODE4 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC4I fc4m  ph1n  FCODE4 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC41 fc4mb fc4m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPFC41 fc4mb fc4m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNFC42 fc4fb fc4mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPFC42 fc4fb fc4mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNFC4F fc4m  ph1n  fc4fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC4F fc4m  ph1p  fc4fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC4O fcodeq4 fc4mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ two gate loads
XMPFC4O fcodeq4 fc4mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

* FCODE3 latch
XMNFC3I fc3m  ph1p  FCODE3 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC3I fc3m  ph1n  FCODE3 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC31 fc3mb fc3m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPFC31 fc3mb fc3m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNFC32 fc3fb fc3mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPFC32 fc3fb fc3mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNFC3F fc3m  ph1n  fc3fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC3F fc3m  ph1p  fc3fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC3O fcodeq3 fc3mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ two gate loads
XMPFC3O fcodeq3 fc3mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

* FCODE2 latch
XMNFC2I fc2m  ph1p  FCODE2 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC2I fc2m  ph1n  FCODE2 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC21 fc2mb fc2m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPFC21 fc2mb fc2m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNFC22 fc2fb fc2mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPFC22 fc2fb fc2mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNFC2F fc2m  ph1n  fc2fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC2F fc2m  ph1p  fc2fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC2O fcodeq2 fc2mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ two gate loads
XMPFC2O fcodeq2 fc2mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

* FCODE1 latch
XMNFC1I fc1m  ph1p  FCODE1 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC1I fc1m  ph1n  FCODE1 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC11 fc1mb fc1m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPFC11 fc1mb fc1m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNFC12 fc1fb fc1mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPFC12 fc1fb fc1mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNFC1F fc1m  ph1n  fc1fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC1F fc1m  ph1p  fc1fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC1O fcodeq1 fc1mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ two gate loads
XMPFC1O fcodeq1 fc1mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

* FCODE0 latch
XMNFC0I fc0m  ph1p  FCODE0 VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC0I fc0m  ph1n  FCODE0 VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC01 fc0mb fc0m  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ 2:1 for even edges
XMPFC01 fc0mb fc0m  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNFC02 fc0fb fc0mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ feedback, clocked by its gate
XMPFC02 fc0fb fc0mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMNFC0F fc0m  ph1n  fc0fb VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ minimum pass gate
XMPFC0F fc0m  ph1p  fc0fb VDD   sky130_fd_pr__pfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58 
XMNFC0O fcodeq0 fc0mb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ two gate loads
XMPFC0O fcodeq0 fc0mb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

* ------------------------------------------------------------------------------
* Force mux
* ------------------------------------------------------------------------------

* tsel = FCODE held while FORCE is held high, else the comparator word
XMNM5FA mf5   fcodeq5 m5fs  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM5FB m5fs  forceq VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM5FA mf5   fcodeq5 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM5FB mf5   forceq VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM5TA mt5   T5    m5ts  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM5TB m5ts  forceqb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM5TA mt5   T5    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM5TB mt5   forceqb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM5SA tsel5 mf5   m5ss  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM5SB m5ss  mt5   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM5SA tsel5 mf5   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM5SB tsel5 mt5   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM4FA mf4   fcodeq4 m4fs  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM4FB m4fs  forceq VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM4FA mf4   fcodeq4 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM4FB mf4   forceq VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM4TA mt4   T4    m4ts  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM4TB m4ts  forceqb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM4TA mt4   T4    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM4TB mt4   forceqb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM4SA tsel4 mf4   m4ss  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM4SB m4ss  mt4   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM4SA tsel4 mf4   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM4SB tsel4 mt4   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM3FA mf3   fcodeq3 m3fs  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM3FB m3fs  forceq VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM3FA mf3   fcodeq3 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM3FB mf3   forceq VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM3TA mt3   T3    m3ts  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM3TB m3ts  forceqb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM3TA mt3   T3    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM3TB mt3   forceqb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM3SA tsel3 mf3   m3ss  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM3SB m3ss  mt3   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM3SA tsel3 mf3   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM3SB tsel3 mt3   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM2FA mf2   fcodeq2 m2fs  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM2FB m2fs  forceq VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM2FA mf2   fcodeq2 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM2FB mf2   forceq VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM2TA mt2   T2    m2ts  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM2TB m2ts  forceqb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM2TA mt2   T2    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM2TB mt2   forceqb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM2SA tsel2 mf2   m2ss  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM2SB m2ss  mt2   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM2SA tsel2 mf2   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM2SB tsel2 mt2   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM1FA mf1   fcodeq1 m1fs  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM1FB m1fs  forceq VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM1FA mf1   fcodeq1 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM1FB mf1   forceq VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM1TA mt1   T1    m1ts  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM1TB m1ts  forceqb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM1TA mt1   T1    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM1TB mt1   forceqb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM1SA tsel1 mf1   m1ss  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM1SB m1ss  mt1   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM1SA tsel1 mf1   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM1SB tsel1 mt1   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM0FA mf0   fcodeq0 m0fs  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM0FB m0fs  forceq VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM0FA mf0   fcodeq0 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM0FB mf0   forceq VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM0TA mt0   T0    m0ts  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM0TB m0ts  forceqb VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM0TA mt0   T0    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM0TB mt0   forceqb VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNM0SA tsel0 mf0   m0ss  VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNM0SB m0ss  mt0   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPM0SA tsel0 mf0   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPM0SB tsel0 mt0   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 

* ------------------------------------------------------------------------------
* Sub-DAC codes
* ------------------------------------------------------------------------------

* Cap k takes +VR on tsel(k+3) and -VR on a low tsel(2-k). Both codes are
* gated by PHI2, so the caps see none of them in phase 1.
XMNP2A dpn2  PHI2  p2s   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNP2B p2s   tsel5 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPP2A dpn2  PHI2  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPP2B dpn2  tsel5 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNP2 DACP2 dpn2  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF switch driver input
XMPP2 DACP2 dpn2  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMNP1A dpn1  PHI2  p1s   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNP1B p1s   tsel4 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPP1A dpn1  PHI2  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPP1B dpn1  tsel4 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNP1 DACP1 dpn1  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF switch driver input
XMPP1 DACP1 dpn1  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMNP0A dpn0  PHI2  p0s   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNP0B p0s   tsel3 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPP0A dpn0  PHI2  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPP0B dpn0  tsel3 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNP0 DACP0 dpn0  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF switch driver input
XMPP0 DACP0 dpn0  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMNS2 tselb0 tsel0 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one gate load
XMPS2 tselb0 tsel0 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNN2A dnn2  PHI2  n2s   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNN2B n2s   tselb0 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPN2A dnn2  PHI2  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPN2B dnn2  tselb0 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNN2 DACN2 dnn2  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF switch driver input
XMPN2 DACN2 dnn2  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMNS1 tselb1 tsel1 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one gate load
XMPS1 tselb1 tsel1 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNN1A dnn1  PHI2  n1s   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNN1B n1s   tselb1 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPN1A dnn1  PHI2  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPN1B dnn1  tselb1 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNN1 DACN1 dnn1  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF switch driver input
XMPN1 DACN1 dnn1  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 
XMNS0 tselb2 tsel2 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ one gate load
XMPS0 tselb2 tsel2 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNN0A dnn0  PHI2  n0s   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08  $ stack of two
XMNN0B n0s   tselb2 VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08  ps=2.08 
XMPN0A dnn0  PHI2  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMPN0B dnn0  tselb2 VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58 
XMNN0 DACN0 dnn0  VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 fF switch driver input
XMPN0 DACN0 dnn0  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58 

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CW1   ph1n     VSS 5f $ wire
CW2   ph1p     VSS 5f $ wire
CW3   tr5m     VSS 1f $ wire
CW4   TRIMQ5   VSS 3f $ wire
CW5   tr4m     VSS 1f $ wire
CW6   TRIMQ4   VSS 3f $ wire
CW7   tr3m     VSS 1f $ wire
CW8   TRIMQ3   VSS 3f $ wire
CW9   tr2m     VSS 1f $ wire
CW10  TRIMQ2   VSS 3f $ wire
CW11  tr1m     VSS 1f $ wire
CW12  TRIMQ1   VSS 3f $ wire
CW13  tr0m     VSS 1f $ wire
CW14  TRIMQ0   VSS 3f $ wire
CW15  fom      VSS 1f $ wire
CW16  forceq   VSS 5f $ wire
CW17  forceqb  VSS 5f $ wire
CW18  fc5m     VSS 1f $ wire
CW19  fcodeq5  VSS 1f $ wire
CW20  fc4m     VSS 1f $ wire
CW21  fcodeq4  VSS 1f $ wire
CW22  fc3m     VSS 1f $ wire
CW23  fcodeq3  VSS 1f $ wire
CW24  fc2m     VSS 1f $ wire
CW25  fcodeq2  VSS 1f $ wire
CW26  fc1m     VSS 1f $ wire
CW27  fcodeq1  VSS 1f $ wire
CW28  fc0m     VSS 1f $ wire
CW29  fcodeq0  VSS 1f $ wire
CW30  mf5      VSS 1f $ wire
CW31  mt5      VSS 1f $ wire
CW32  tsel5    VSS 1f $ wire
CW33  mf4      VSS 1f $ wire
CW34  mt4      VSS 1f $ wire
CW35  tsel4    VSS 1f $ wire
CW36  mf3      VSS 1f $ wire
CW37  mt3      VSS 1f $ wire
CW38  tsel3    VSS 1f $ wire
CW39  mf2      VSS 1f $ wire
CW40  mt2      VSS 1f $ wire
CW41  tsel2    VSS 1f $ wire
CW42  mf1      VSS 1f $ wire
CW43  mt1      VSS 1f $ wire
CW44  tsel1    VSS 1f $ wire
CW45  mf0      VSS 1f $ wire
CW46  mt0      VSS 1f $ wire
CW47  tsel0    VSS 1f $ wire
CW48  dpn2     VSS 1f $ wire
CW49  dpn1     VSS 1f $ wire
CW50  dpn0     VSS 1f $ wire
CW51  tselb0   VSS 1f $ wire
CW52  dnn2     VSS 1f $ wire
CW53  tselb1   VSS 1f $ wire
CW54  dnn1     VSS 1f $ wire
CW55  tselb2   VSS 1f $ wire
CW56  dnn0     VSS 1f $ wire
CW57  DACP2    VSS 3f $ wire
CW58  DACP1    VSS 3f $ wire
CW59  DACP0    VSS 3f $ wire
CW60  DACN2    VSS 3f $ wire
CW61  DACN1    VSS 3f $ wire
CW62  DACN0    VSS 3f $ wire

.ends dac_logic
