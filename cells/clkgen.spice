* ------------------------------------------------------------------------------
* clkgen.spice      non-overlapping phases and their drivers
* ------------------------------------------------------------------------------

.subckt clkgen CLK PD PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B LATCH VDD VSS

* ------------------------------------------------------------------------------
* Clock input
* ------------------------------------------------------------------------------

* PD holds the input as if CLK were high, so every phase stays in track and
* LATCH stays low while the stage is powered down.
XMN1  clkb  CLK   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ one edge of 0.5 ns in
XMN1D clkb  PD    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMP1D s1    PD    VDD   VDD   sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3   $ stack of two, so wider PMOS
XMP1  clkb  CLK   s1    VDD   sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3  
XMN2  clkd  clkb  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP2  clkd  clkb  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94 

* ------------------------------------------------------------------------------
* Phase 1
* ------------------------------------------------------------------------------

* phi1 starts only once PHI2 is low, and the delay line behind the NOR sets
* the non-overlap that follows the fall of PHI2.
XMN3A n1    clkb  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stack of two, so wider PMOS
XMN3B n1    PHI2  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP3A s3    clkb  VDD   VDD   sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3  
XMP3B n1    PHI2  s3    VDD   sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3  
XMND11 d11   n1    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel for delay
XMPD11 d11   n1    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=1.5   ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMND12 d12   d11   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1.5   ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMPD12 d12   d11   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=1.5   ad=0.2436 as=0.2436 pd=2.26  ps=2.26 

* Predrivers
XMN4  p1n   d12   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP4  p1n   d12   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94 
XMN5  p1p   p1n   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP5  p1p   p1n   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94 

* Drivers for the MDAC and comparator switches
XMN6  PHI1  p1n   VSS   VSS   sky130_fd_pr__nfet_01v8  w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ about 450 fF of gates and wire
XMP6  PHI1  p1n   VDD   VDD   sky130_fd_pr__pfet_01v8  w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMN7  PHI1B p1p   VSS   VSS   sky130_fd_pr__nfet_01v8  w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58 $ about 600 fF, mostly PMOS gates
XMP7  PHI1B p1p   VDD   VDD   sky130_fd_pr__pfet_01v8  w=15   l=0.15 ad=4.35   as=4.35   pd=30.58 ps=30.58

* ------------------------------------------------------------------------------
* Bottom-plate phase
* ------------------------------------------------------------------------------

* PHI1E falls straight from the clock input, ahead of PHI1 by the delay line,
* and rises with PHI1 because the same line enables it.
XMN8A p1en  clkd  s8    VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMN8B s8    p1p   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP8A p1en  clkd  VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP8B p1en  p1p   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMN9  p1ep  p1en  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP9  p1ep  p1en  VDD   VDD   sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94 
XMN10 PHI1E p1en  VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 0.3 ns edge into 200 fF
XMP10 PHI1E p1en  VDD   VDD   sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMN11 PHI1EB p1ep  VSS   VSS   sky130_fd_pr__nfet_01v8  w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ about 300 fF of gates and wire
XMP11 PHI1EB p1ep  VDD   VDD   sky130_fd_pr__pfet_01v8  w=7.5  l=0.15 ad=2.175  as=2.175  pd=15.58 ps=15.58

* ------------------------------------------------------------------------------
* Phase 2
* ------------------------------------------------------------------------------

XMN12A n2    clkd  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ stack of two, so wider PMOS
XMN12B n2    PHI1  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP12A s12   clkd  VDD   VDD   sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3  
XMP12B n2    PHI1  s12   VDD   sky130_fd_pr__pfet_01v8  w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3   ps=7.3  
XMND21 d21   n2    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1.45  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ long channel for delay
XMPD21 d21   n2    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=1.45  ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMND22 d22   d21   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1.45  ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMPD22 d22   d21   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=1.45  ad=0.2436 as=0.2436 pd=2.26  ps=2.26 

* Predrivers
XMN13 p2n   d22   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP13 p2n   d22   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94 
XMN14 p2p   p2n   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 
XMP14 p2p   p2n   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94 

* Drivers for the MDAC switches, 100 to 200 fF of gate each
XMN15 PHI2  p2n   VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 0.3 ns edge into 200 fF
XMP15 PHI2  p2n   VDD   VDD   sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMN16 PHI2B p2p   VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 0.3 ns edge into 200 fF
XMP16 PHI2B p2p   VDD   VDD   sky130_fd_pr__pfet_01v8  w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Comparator clock
* ------------------------------------------------------------------------------

* LATCH is taken ahead of the phase-2 delay line, so it rises shortly after
* PHI1 falls, once the comparators' held inputs have settled, and falls at
* the rise of CLK, before PHI1 returns.
XMN17 ln    n2    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=1.3  ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ long channel, held inputs settle first
XMP17 ln    n2    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1.68 l=1.3  ad=0.4872 as=0.4872 pd=3.94  ps=3.94 
XMN18 LATCH ln    VSS   VSS   sky130_fd_pr__nfet_01v8  w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ six comparator clocks and wire
XMP18 LATCH ln    VDD   VDD   sky130_fd_pr__pfet_01v8  w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58 

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CW1   clkb   VSS 2f $ wire
CW2   clkd   VSS 2f $ wire
CW3   d11    VSS 2f $ wire
CW4   d12    VSS 2f $ wire
CW5   n1     VSS 2f $ wire
CW6   p1n    VSS 2f $ wire
CW7   p1p    VSS 2f $ wire
CW8   p1en   VSS 2f $ wire
CW9   p1ep   VSS 2f $ wire
CW10  n2     VSS 2f $ wire
CW11  d21    VSS 2f $ wire
CW12  d22    VSS 2f $ wire
CW13  p2n    VSS 2f $ wire
CW14  p2p    VSS 2f $ wire
CW15  ln     VSS 2f $ wire
CW16  PHI1   VSS 10f $ wire
CW17  PHI1B  VSS 10f $ wire
CW18  PHI1E  VSS 10f $ wire
CW19  PHI1EB VSS 10f $ wire
CW20  PHI2   VSS 10f $ wire
CW21  PHI2B  VSS 10f $ wire
CW22  LATCH  VSS 10f $ wire

.ends clkgen
