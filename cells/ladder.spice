* ------------------------------------------------------------------------------
* ladder.spice      sub-ADC threshold ladder, 16 poly segments
* ------------------------------------------------------------------------------

.subckt ladder VREFP VREFN VCM TAP5P TAP4P TAP3P TAP2P TAP1P TAP0P
+ TAP5N TAP4N TAP3N TAP2N TAP1N TAP0N PD VDD VSS

* ------------------------------------------------------------------------------
* String
* ------------------------------------------------------------------------------

* 2 kohm a segment, 32 kohm in all, about 20 uW across 0.8 V. The wide body
* holds each tap within a fraction of a millivolt over mismatch.
XR1  n0    n1    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR2  n1    n2    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR3  n2    n3    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR4  n3    n4    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR5  n4    n5    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR6  n5    n6    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR7  n6    n7    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR8  n7    n8    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR9  n8    n9    VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR10 n9    n10   VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR11 n10   n11   VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR12 n11   n12   VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR13 n12   n13   VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR14 n13   n14   VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR15 n14   n15   VSS sky130_fd_pr__res_high_po w=1.41 l=7.5
XR16 n15   n16   VSS sky130_fd_pr__res_high_po w=1.41 l=7.5

* ------------------------------------------------------------------------------
* Power-down switch
* ------------------------------------------------------------------------------

* The string opens at both ends and rests at VCM in power-down. Left at
* either reference, its taps put 1.2 to 1.3 V across the gate and drain of
* the comparators' off park switches, whose gate-induced drain leakage then
* drew about 90 nA at ss_hot.
XMPDP  n16   PD    VREFP VDD sky130_fd_pr__pfet_01v8 w=40   l=0.15 ad=11.6   as=11.6   pd=80.58 ps=80.58  $ wide, so its drop is a small share of the string
XMPDN  n0    pdb   VREFN VSS sky130_fd_pr__nfet_01v8 w=20   l=0.15 ad=5.8    as=5.8    pd=40.58 ps=40.58  $ sized with XMPDP, one at each end
XMPDM  n8    PD    VCM   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ carries no current
XMINVN pdb   PD    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 
XMINVP pdb   PD    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26 

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------

* 1.9 pF on every tap keeps it steady while the two comparator reference
* channels on it recharge from their parked level at the start of each
* track phase. With the tap's own 5 to 8 kohm it recovers in 15 ns at most.
XC3  n3  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5  n5  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7  n7  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9  n9  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 n11 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 n13 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------------
* Tap routes
* ------------------------------------------------------------------------------

* Every tap node feeds two comparators, one on each reference input, through
* its own met1 route (about 40 um, 50 ohm).
RW0P TAP0P n3  sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW0N TAP0N n13 sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW1P TAP1P n5  sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW1N TAP1N n11 sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW2P TAP2P n7  sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW2N TAP2N n9  sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW3P TAP3P n9  sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW3N TAP3N n7  sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW4P TAP4P n11 sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW4N TAP4N n5  sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW5P TAP5P n13 sky130_fd_pr__res_generic_m1 w=0.14 l=40
RW5N TAP5N n3  sky130_fd_pr__res_generic_m1 w=0.14 l=40

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CW0    n0    VSS 3f   $ wire
CW16   n16   VSS 3f   $ wire
CWPD   pdb   VSS 2f   $ wire
CW3    n3    VSS 3f   $ wire
CW5    n5    VSS 3f   $ wire
CW7    n7    VSS 3f   $ wire
CW9    n9    VSS 3f   $ wire
CW11   n11   VSS 3f   $ wire
CW13   n13   VSS 3f   $ wire
CW0P   TAP0P VSS 5f   $ wire
CW0N   TAP0N VSS 5f   $ wire
CW1P   TAP1P VSS 5f   $ wire
CW1N   TAP1N VSS 5f   $ wire
CW2P   TAP2P VSS 5f   $ wire
CW2N   TAP2N VSS 5f   $ wire
CW3P   TAP3P VSS 5f   $ wire
CW3N   TAP3N VSS 5f   $ wire
CW4P   TAP4P VSS 5f   $ wire
CW4N   TAP4N VSS 5f   $ wire
CW5P   TAP5P VSS 5f   $ wire
CW5N   TAP5N VSS 5f   $ wire

.ends ladder
