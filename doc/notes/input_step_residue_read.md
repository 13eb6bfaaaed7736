# input_step: residue read after the load switch opened

## 1 Observation

The first reconstruction of the input_step conversions at tt missed the input by up to 3.3 mV (2.1 LSB) at +-0.8 V with the trim at code 32, where the gain error before calibration allows about 0.3 mV. The residue on the next-stage capacitors read 0.816 V for a +0.8 V input (D = +3), while the settle testbench gave 0.798 V for the same residue.

## 2 Cause

The residue was read 1 ns after phi2 fell. The load's CMOS switch (2 um and 4 um, lvt) opens at that edge and injects its channel charge into the 0.3 pF capacitors, 14 mV differential at +0.8 V because the two sides sit at different levels. The stage's residue just before the edge was 0.802 V.

## 3 Fix

The residue is read 0.1 ns before phi2 starts to fall (95 % of the supply), which is the instant at which the next stage's bottom-plate switch takes it and the instant at which stage_cal's back-end samples. The power_down testbench reads its residue the same way. Reconstruction then lies within 0.28 LSB at tt and ff_cold.
