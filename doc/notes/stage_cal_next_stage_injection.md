# Where the back-end samples the residue

In the first complete run at tt, the residue held on the next stage's 0.3 pF capacitor was 0.77 % larger than the amplifier output just before phi2 fell (0.40242 V against 0.39938 V for D = 0, and in proportion across the ramp). The stage itself was at -0.15 % of gain. The kit CMOS switch in front of the capacitor opens with phi2 and leaves part of its channel charge on the capacitor, and that charge depends on the output level.

A back-end track-and-hold that opened at the fall of phi2 removed the 0.77 %, but the next run still showed +0.115 % of gain error and 6 mV of peak residue error at tt, growing with the output level toward the ends of full scale. At that instant the MDAC's own phi2 switches are turning off, and the NMOS of the feedback switch turns off first at the high output, so the sample caught a level-dependent disturbance.

A real next stage samples on its own bottom-plate phase, ahead of the fall of phi2. The back-end now samples at the rise of CLK, which precedes the fall of phi2 by the clock generator's delay, and a second hold stage keeps that sample through the next phi1. The kit switch and capacitor stay in place as the load of the amplifier.

The same run also read the residue error against the nominal 0.8 V. The ladder draws 25 uA through the 25 ohm of each reference, so VR at the stage pins is 0.79875 V, which the DAC and the back-end both use. The ramp measurement now takes VR from the pins.

With both changes, single-corner runs of 2026-12-20 (`signoff sim signoff/stage1.toml stage_cal --corner tt`, and the same at ff_cold) read a gain error of +0.047 % at tt (trim code 30) and -0.052 % at ff_cold (code 31), with peak residue errors of 0.50 mV and 0.81 mV and no ramp faults. The first whole sign-off run had shown 4 ramp faults at ff_cold with the earlier back-end. They were not traced before that run's data was removed, and the ff_cold run above shows none.
