# Charge injection of the next-stage switch in the back-end reading

In the same run the residue held on the next stage's 0.3 pF capacitor was 0.77 % larger than the amplifier output just before phi2 fell (0.40242 V against 0.39938 V for D = 0, and in proportion across the ramp). The stage itself was at -0.15 % of gain.

The kit CMOS switch in front of the capacitor opens with phi2 and leaves part of its channel charge on the capacitor, and that charge depends on the output level. A real next stage samples on its bottom plate, which opens first, so it does not see this error.

The back-end now reads the residue through its own track-and-hold, which opens at the fall of phi2. The kit switch and capacitor stay in place as the load of the amplifier.
