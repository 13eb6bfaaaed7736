* ------------------------------------------------------------------------------
* comparator.spice      sampled four-input StrongARM with NAND RS latch
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Input sampler channels
* ------------------------------------------------------------------------------

* A scaled replica of one MDAC side's track network, 25 of its 128 units:
* the bottom plate follows IN through a copy of a sampling switch scaled to
* its units, and the top plate is held at VCM through a fifth of the
* summing-node switch, which opens at the fall of phi1e as the MDAC's does.
* Once phi1 falls the bottom plate is parked at VCM, so HOLD carries
* VCM - a (IN - VCM), inverted and scaled by the share a of the hold cap
* against the gate load.
.subckt comparator_track IN VCM HOLD PHI1 PHI1B PHI1E PHI1EB VDD VSS
XCH   HOLD  bot   sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                              $ 25 units, kickback under 5 mV
XINN  IN    PHI1   bot  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ 0.75 of a sampling switch
XINP  IN    PHI1B  bot  VDD sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
XTOPN HOLD  PHI1E  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78 ps=3.78  $ a fifth of the summing-node switch
XTOPP HOLD  PHI1EB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=3.2  l=0.35 ad=0.928  as=0.928  pd=7.18 ps=7.18
XPRKN bot   PHI1B  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ CMOS, mid-rail at 1.7 V
XPRKP bot   PHI1   VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
CW1   bot   VSS 2f $ wire
CW2   HOLD  VSS 2f $ wire
.ends comparator_track

* The references are still, so their input switches are the smallest that
* settle in track. The cap, the top switch and the park switch match the
* signal channel, because they set the scale a and when it is reached.
.subckt comparator_track_ref IN VCM HOLD PHI1 PHI1B PHI1E PHI1EB VDD VSS
XCH   HOLD  bot   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XINN  IN    PHI1   bot  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINP  IN    PHI1B  bot  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTOPN HOLD  PHI1E  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=1.6  l=0.15 ad=0.464  as=0.464  pd=3.78 ps=3.78
XTOPP HOLD  PHI1EB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=3.2  l=0.35 ad=0.928  as=0.928  pd=7.18 ps=7.18
XPRKN bot   PHI1B  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
XPRKP bot   PHI1   VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35 ad=1.74   as=1.74   pd=12.58 ps=12.58
CW1   bot   VSS 2f $ wire
CW2   HOLD  VSS 2f $ wire
.ends comparator_track_ref

.subckt comparator INP INN REFP REFN VCM CLK PHI1 PHI1B PHI1E PHI1EB Q QB VDD VSS

* ------------------------------------------------------------------------------
* Sampler
* ------------------------------------------------------------------------------

* The references take the same channel as the signal, so all four gates see
* the same scale and the threshold stays at REFP - REFN.
XTINP INP  VCM hinp  PHI1 PHI1B PHI1E PHI1EB VDD VSS comparator_track
XTINN INN  VCM hinn  PHI1 PHI1B PHI1E PHI1EB VDD VSS comparator_track
XTRFP REFP VCM hrefp PHI1 PHI1B PHI1E PHI1EB VDD VSS comparator_track_ref
XTRFN REFN VCM hrefn PHI1 PHI1B PHI1E PHI1EB VDD VSS comparator_track_ref

* ------------------------------------------------------------------------------
* Input pairs
* ------------------------------------------------------------------------------

* The held levels are inverted, so side A takes the held INN and REFP and
* side B the held INP and REFN. Side A then wins and Q rises when
* INP - INN > REFP - REFN. The four devices set the offset.
XM1   xa    hinn  tail  VSS   sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ offset against kickback on the holds
XM2   xb    hinp  tail  VSS   sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ matched to XM1
XM3   xb    hrefn tail  VSS   sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ matched to XM1
XM4   xa    hrefp tail  VSS   sky130_fd_pr__nfet_01v8  w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  $ matched to XM1

* The narrow tail spreads the input devices' turn-on over about a
* nanosecond, so their channel charge leaves the hold capacitors slowly.
XM5   tail  CLK   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ slow turn-on, decision under 1.8 ns

* ------------------------------------------------------------------------------
* Regenerative latch
* ------------------------------------------------------------------------------

XM6   outa  outb  xa    VSS   sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ latch offset against speed
XM7   outb  outa  xb    VSS   sky130_fd_pr__nfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matched to XM6
XM8   outa  outb  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ latch offset against speed
XM9   outb  outa  VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ matched to XM8

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

* The drain nodes are reset too, so no charge from the last decision is left
* to bias the next one.
XM10  outa  CLK   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ reset within 2 ns
XM11  outb  CLK   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ reset within 2 ns
XM12  xa    CLK   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ reset within 2 ns
XM13  xb    CLK   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ reset within 2 ns

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

* The NAND inputs load outa and outb by an amount that follows the held
* state, which gave the latch a memory of over 10 mV. Two inverters a side
* keep that load off the regenerative nodes. The first one trips late, so the
* common-mode dip of both nodes before regeneration does not reach the latch.
XM14  sa    outa  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ low threshold
XM15  sa    outa  VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ low threshold
XM16  sb    outb  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ matched to XM14
XM17  sb    outb  VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ matched to XM15
XM18  ra    sa    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ drives one NAND input
XM19  ra    sa    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives one NAND input
XM20  rb    sb    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58  $ matched to XM18
XM21  rb    sb    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ matched to XM19

* ------------------------------------------------------------------------------
* RS latch
* ------------------------------------------------------------------------------

* ra and rb rest high in reset, so the NAND pair holds Q while CLK is low.
XM22  Q     ra    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives the logic input
XM23  Q     QB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ drives the logic input
XM24  Q     ra    qs    VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stack of two
XM25  qs    QB    VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ stack of two
XM26  QB    rb    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror of XM22
XM27  QB    Q     VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror of XM23
XM28  QB    rb    qbs   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror of XM24
XM29  qbs   Q     VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ mirror of XM25

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CW1   tail  VSS 2f $ wire
CW2   xa    VSS 2f $ wire
CW3   xb    VSS 2f $ wire
CW4   outa  VSS 3f $ wire
CW5   outb  VSS 3f $ wire
CW6   sa    VSS 1f $ wire
CW7   sb    VSS 1f $ wire
CW8   ra    VSS 1f $ wire
CW9   rb    VSS 1f $ wire
CW10  Q     VSS 3f $ wire
CW11  QB    VSS 3f $ wire

.ends comparator
