* ------------------------------------------------------------------------------
* amp.spice      folded-cascode residue amplifier, SC CMFB and bias
* ------------------------------------------------------------------------------

.subckt amp INP INN OUTP OUTN VCM IBIAS VCMI PHI1 PHI1B PHI2 PHI2B CMFB CMGATE PD VDD VSS

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

* input pair and its cascodes
XM1P    drainn      INP      tail        VSS  sky130_fd_pr__nfet_01v8       w=40     l=0.15  nf=8   ad=11.6    as=11.6    pd=80.58   ps=80.58  $ 1.7 mS at 100 uA, ss 85 C
XM1N    drainp      INN      tail        VSS  sky130_fd_pr__nfet_01v8       w=40     l=0.15  nf=8   ad=11.6    as=11.6    pd=80.58   ps=80.58
XM2P    foldn       vci      drainn      VSS  sky130_fd_pr__nfet_01v8       w=40     l=0.25  nf=2   ad=11.6    as=11.6    pd=80.58   ps=80.58  $ hides the pair's gds from the fold
XM2N    foldp       vci      drainp      VSS  sky130_fd_pr__nfet_01v8       w=40     l=0.25  nf=2   ad=11.6    as=11.6    pd=80.58   ps=80.58
XMT     tail        ibias_in VSS         VSS  sky130_fd_pr__nfet_01v8       w=160    l=1     nf=4   ad=46.4    as=46.4    pd=320.58  ps=320.58  $ 200 uA, 20 times MB0, low Vdsat for ff at 85 C

* Folding sources, 222 uA. A 49.9 um finger carries about 2.4 % less than
* the 17.5 um reference MP1 at equal density, and the wide NMOS fingers of
* the tail and sinks about 1 % more, so the width is 3.7 % over 22 times MP1.
* That leaves the sinks within 5 uA of 12 times MN2 at every corner.
XM3P    foldp       vbp      VDD         VDD  sky130_fd_pr__pfet_01v8       w=399.2  l=1     nf=8   ad=115.77  as=115.77  pd=798.98  ps=798.98
XM3N    foldn       vbp      VDD         VDD  sky130_fd_pr__pfet_01v8       w=399.2  l=1     nf=8   ad=115.77  as=115.77  pd=798.98  ps=798.98

* output cascodes
XM5P    OUTP        vcp      foldp       VDD  sky130_fd_pr__pfet_01v8       w=257.4  l=0.75  nf=4   ad=74.646  as=74.646  pd=515.38  ps=515.38  $ 120 uA, low Vdsat for 1.3 V out
XM5N    OUTN        vcp      foldn       VDD  sky130_fd_pr__pfet_01v8       w=257.4  l=0.75  nf=4   ad=74.646  as=74.646  pd=515.38  ps=515.38
XM7P    OUTP        vcn      sinkp       VSS  sky130_fd_pr__nfet_01v8       w=108    l=0.75  nf=2   ad=31.32   as=31.32   pd=216.58  ps=216.58  $ 120 uA, low Vdsat for 0.5 V out
XM7N    OUTN        vcn      sinkn       VSS  sky130_fd_pr__nfet_01v8       w=108    l=0.75  nf=2   ad=31.32   as=31.32   pd=216.58  ps=216.58

* Output sinks, all driven by the CMFB. The CMFB moves their gates from VBN
* by the common-mode error, so every microampere that the sinks must take
* beyond 12 times MN2 costs about 0.6 mV of error.
XM10P   sinkp       CMGATE   VSS         VSS  sky130_fd_pr__nfet_01v8       w=108    l=1.5   nf=4   ad=31.32   as=31.32   pd=216.58  ps=216.58  $ 120 uA, density of MN2
XM10N   sinkn       CMGATE   VSS         VSS  sky130_fd_pr__nfet_01v8       w=108    l=1.5   nf=4   ad=31.32   as=31.32   pd=216.58  ps=216.58

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------

* Bank A is refreshed to VBN - VCMO in phi1 and sits across the sense
* capacitors in phi2, bank B the other way round, so both phases see the
* same load and the level is renewed twice a period.

* sense capacitors
XCSP    OUTP        cmsense  sky130_fd_pr__cap_mim_m3_1 w=4 l=4  $ 34 fF, half of the CMFB load
XCSN    OUTN        cmsense  sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Gate resistor. CMFB and CMGATE are one net in use, joined outside the
* cell, so the loop testbench can break the CM loop at that wire with the
* resistor inside the loop.
XRG     cmsense     CMFB     VSS  sky130_fd_pr__res_high_po w=1.41 l=0.52  $ 390 ohm, pole above 2 GHz, drawn body 0.36 um

* Bank capacitors, 65 fF. The plate on the sense side is the top plate,
* because stray capacitance there divides the correction that reaches the
* M10 gates. The bank size also sets how fast start-up charges those gates.

* bank A
XCAP    abank_ctlp  abank_outp sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCAN    abank_ctln  abank_outn sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XSA1N   abank_outp  PHI1     vcmo        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58  $ lvt for 1.7 V at mid-rail
XSA1P   abank_outp  PHI1B    vcmo        VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA2N   abank_ctlp  PHI1     vbn         VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA2P   abank_ctlp  PHI1B    vbn         VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA3N   abank_outn  PHI1     vcmo        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA3P   abank_outn  PHI1B    vcmo        VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA4N   abank_ctln  PHI1     vbn         VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA4P   abank_ctln  PHI1B    vbn         VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA5N   abank_outp  PHI2     OUTP        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA5P   abank_outp  PHI2B    OUTP        VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA6N   abank_ctlp  PHI2     cmsense     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA6P   abank_ctlp  PHI2B    cmsense     VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA7N   abank_outn  PHI2     OUTN        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA7P   abank_outn  PHI2B    OUTN        VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA8N   abank_ctln  PHI2     cmsense     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSA8P   abank_ctln  PHI2B    cmsense     VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58

* bank B
XCBP    bbank_ctlp  bbank_outp sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XCBN    bbank_ctln  bbank_outn sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
XSB1N   bbank_outp  PHI2     vcmo        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB1P   bbank_outp  PHI2B    vcmo        VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB2N   bbank_ctlp  PHI2     vbn         VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB2P   bbank_ctlp  PHI2B    vbn         VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB3N   bbank_outn  PHI2     vcmo        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB3P   bbank_outn  PHI2B    vcmo        VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB4N   bbank_ctln  PHI2     vbn         VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB4P   bbank_ctln  PHI2B    vbn         VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB5N   bbank_outp  PHI1     OUTP        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB5P   bbank_outp  PHI1B    OUTP        VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB6N   bbank_ctlp  PHI1     cmsense     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB6P   bbank_ctlp  PHI1B    cmsense     VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB7N   bbank_outn  PHI1     OUTN        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB7P   bbank_outn  PHI1B    OUTN        VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB8N   bbank_ctln  PHI1     cmsense     VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58
XSB8P   bbank_ctln  PHI1B    cmsense     VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* IBIAS reference
XMB0    ibias_mid   ibias_in VSS         VSS  sky130_fd_pr__nfet_01v8       w=8      l=1            ad=2.32    as=2.32    pd=16.58   ps=16.58  $ 10 uA, width bin of the MT fingers
XMB0C   ibias_in    vcn      ibias_mid   VSS  sky130_fd_pr__nfet_01v8       w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58  $ same drain level as the tail

* PMOS cascode gate. MP4X runs in triode and holds the folding sources at
* about 0.22 V, MP4Y copies M5.
XMB4    vcp         ibias_in VSS         VSS  sky130_fd_pr__nfet_01v8       w=8      l=1            ad=2.32    as=2.32    pd=16.58   ps=16.58
XMP4X   vcp_mid     vcp      VDD         VDD  sky130_fd_pr__pfet_01v8       w=3      l=1            ad=0.87    as=0.87    pd=6.58    ps=6.58
XMP4Y   vcp         vcp      vcp_mid     VDD  sky130_fd_pr__pfet_01v8       w=21.45  l=0.75         ad=6.2205  as=6.2205  pd=43.48   ps=43.48

* NMOS cascode gate, fed by a copy of the stack above so that it needs
* nothing from VBP
XMP3X   vcn_high    vcp      VDD         VDD  sky130_fd_pr__pfet_01v8       w=3      l=1            ad=0.87    as=0.87    pd=6.58    ps=6.58
XMP3Y   vcn         vcp      vcn_high    VDD  sky130_fd_pr__pfet_01v8       w=21.45  l=0.75         ad=6.2205  as=6.2205  pd=43.48   ps=43.48
XMN3Y   vcn         vcn      vcn_low     VSS  sky130_fd_pr__nfet_01v8       w=9      l=0.75         ad=2.61    as=2.61    pd=18.58   ps=18.58
XMN3X   vcn_low     vcn      VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=1.5          ad=0.29    as=0.29    pd=2.58    ps=2.58  $ triode, 0.25 V on the sinks

* folding-source reference
XMB1    vbp_low     ibias_in VSS         VSS  sky130_fd_pr__nfet_01v8       w=8      l=1            ad=2.32    as=2.32    pd=16.58   ps=16.58
XMB1C   vbp         vcn      vbp_low     VSS  sky130_fd_pr__nfet_01v8       w=4      l=0.5          ad=1.16    as=1.16    pd=8.58    ps=8.58
XMP1    vbp_high    vbp      VDD         VDD  sky130_fd_pr__pfet_01v8       w=17.5   l=1            ad=5.075   as=5.075   pd=35.58   ps=35.58  $ one finger of M3
XMP1C   vbp         vcp      vbp_high    VDD  sky130_fd_pr__pfet_01v8       w=21.45  l=0.75         ad=6.2205  as=6.2205  pd=43.48   ps=43.48

* sink reference, also the CMFB refresh level
XMP2    vbn_high    vbp      VDD         VDD  sky130_fd_pr__pfet_01v8       w=17.5   l=1            ad=5.075   as=5.075   pd=35.58   ps=35.58
XMP2C   vbn         vcp      vbn_high    VDD  sky130_fd_pr__pfet_01v8       w=21.45  l=0.75         ad=6.2205  as=6.2205  pd=43.48   ps=43.48
XMN2C   vbn         vcn      vbn_low     VSS  sky130_fd_pr__nfet_01v8       w=9      l=0.75         ad=2.61    as=2.61    pd=18.58   ps=18.58
XMN2    vbn_low     vbn      VSS         VSS  sky130_fd_pr__nfet_01v8       w=9      l=1.5          ad=2.61    as=2.61    pd=18.58   ps=18.58  $ density of M10

* Summing-node level. The replica of M1 sits on 0.24 V, so the tail keeps
* about that much at every corner.
XMP5    vcmi_high   vbp      VDD         VDD  sky130_fd_pr__pfet_01v8       w=17.5   l=1            ad=5.075   as=5.075   pd=35.58   ps=35.58
XMP5C   VCMI        vcp      vcmi_high   VDD  sky130_fd_pr__pfet_01v8       w=21.45  l=0.75         ad=6.2205  as=6.2205  pd=43.48   ps=43.48
XMR1    VCMI        VCMI     vcmi_low    VSS  sky130_fd_pr__nfet_01v8       w=5      l=0.15         ad=1.45    as=1.45    pd=10.58   ps=10.58  $ one finger of M1
XRR     vcmi_low    VSS      VSS  sky130_fd_pr__res_high_po w=0.69 l=50  $ 24 kohm

* input cascode gate, 0.3 V above the tail replica
XMP6    vci_high    vbp      VDD         VDD  sky130_fd_pr__pfet_01v8       w=17.5   l=1            ad=5.075   as=5.075   pd=35.58   ps=35.58
XMP6C   vci         vcp      vci_high    VDD  sky130_fd_pr__pfet_01v8       w=21.45  l=0.75         ad=6.2205  as=6.2205  pd=43.48   ps=43.48
XMR2    vci         vci      vci_low     VSS  sky130_fd_pr__nfet_01v8       w=5      l=0.25         ad=1.45    as=1.45    pd=10.58   ps=10.58  $ one finger of M2
XRC     vci_low     VSS      VSS  sky130_fd_pr__res_high_po w=0.69 l=110  $ 52 kohm

* output common-mode target, 25 mV under VCM for the output PMOS
XRM     VCM         vcmo     VSS  sky130_fd_pr__res_high_po w=0.69 l=21  $ 10 kohm
XMB6    vcmo        ibias_in VSS         VSS  sky130_fd_pr__nfet_01v8       w=2      l=1            ad=0.58    as=0.58    pd=4.58    ps=4.58  $ 2.5 uA

* decoupling
XCDI    VCMI        VSS      sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.3 pF
XCDB    vbn         VSS      sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCDO    vcmo        VSS      sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------

* With PD high the IBIAS pin is cut off and every bias gate sits at the rail
* that turns its devices off. The outputs and the CMFB gate are held at VSS
* together, so the sense capacitors wake up 0.3 V from their charge in
* operation, and VCMI is held at VSS, the off side of its replica.

* PD complement
XMPDN   pdb         PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.15         ad=0.29    as=0.29    pd=2.58    ps=2.58  $ static load of four gates
XMPDP   pdb         PD       VDD         VDD  sky130_fd_pr__pfet_01v8       w=2      l=0.15         ad=0.58    as=0.58    pd=4.58    ps=4.58

* IBIAS switch. It sits on the pin side of the MB0 diode, so its drop moves
* the pin and none of the mirrors. With its gate at VSS it blocks with the pin
* anywhere from VSS to VDD, so a bias source left running draws nothing.
XMSW    IBIAS       pdb      ibias_in    VSS  sky130_fd_pr__nfet_01v8       w=4      l=0.15         ad=1.16    as=1.16    pd=8.58    ps=8.58  $ 13 mV at 10 uA, ss_cold

* NMOS gates, VCMI and outputs to VSS
XMK1    ibias_in    PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58  $ l=0.5 for 2 pA of leakage at ss_hot
XMK2    vcn         PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58
XMK3    vbn         PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58
XMK4    vci         PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58
XMK5    VCMI        PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58
XMK6    CMGATE      PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58
XMK7    OUTP        PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58  $ 1 fF on each output
XMK8    OUTN        PD       VSS         VSS  sky130_fd_pr__nfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58

* PMOS gates to VDD
XMK9    vbp         pdb      VDD         VDD  sky130_fd_pr__pfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58
XMK10   vcp         pdb      VDD         VDD  sky130_fd_pr__pfet_01v8       w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58

* Wake-up boosts. XMW1 lifts VCMI and the summing nodes, about 4 pF, while
* VCMI is more than a threshold below vci, and XMW2 pulls the folding-source
* gates down while vbp is more than one above vcp. Both act only in the first
* 300 ns after PD falls and leak at most 4 nA in operation.
XMW1    VDD         vci      VCMI        VSS  sky130_fd_pr__nfet_01v8_lvt   w=1      l=0.5          ad=0.29    as=0.29    pd=2.58    ps=2.58  $ 120 uA at the start, off 0.2 V below VCMI's level
XMW2    VSS         vcp      vbp         VDD  sky130_fd_pr__pfet_01v8_lvt   w=1      l=0.35         ad=0.29    as=0.29    pd=2.58    ps=2.58  $ 70 uA at the start, shortest lvt PMOS

.ends amp
