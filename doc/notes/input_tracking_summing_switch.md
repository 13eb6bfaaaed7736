# Input tracking at the slow corners

## 1 Observation

The input_step record (`make input-step`, 2026-12-21, doc/runs/input_step.md) steps the stage's input to a new column level at the start of every track phase, through 50 ohm a side, and reads the charge on the sampling caps where phi1e starts to fall. At tt and ff_cold every step leaves less than 0.01 mV at the sample. At the slow corners the error depends on the level that the step lands on, as the following table shows (mV, sampled less the source level).

| Step | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| -0.8 V to 0 (0.8 V) | +0.000 | +0.539 | +0.215 | -0.000 |
| 0 to -0.8 V (0.8 V) | +0.003 | +0.125 | +0.111 | +0.002 |
| -0.8 V to +0.8 V (1.6 V) | -0.007 | -0.191 | -0.172 | -0.004 |
| repeated -0.8 V, no step | -0.001 | -0.004 | +0.001 | -0.000 |
| tracking lag at mid-scale, ns | 2.14 | 6.10 | 5.44 | 0.78 |

A step of 0.8 V to mid-scale at ss_cold leaves 0.55 mV, about a third of a 10-bit LSB and 0.07 % of the step. No row of the specification covers this, and the stage_cal ramp, which moves the input by 25 mV a conversion, cannot show it.

## 2 Cause

In track, the differential charge of each side's 128 units flows through the summing-node switch XSUM, a single mdac_switch (2 um NMOS, 4 um PMOS) to VCMI near 0.95 V, where both devices have the least overdrive at 1.7 V. The bottom-plate switches carry a quarter of that charge each and add the level dependence. A trial copy of the MDAC with XSUM made an mdac_switch_wide (4 um and 8 um) gave, at ss_cold, 0.0096 mV after the worst step and a lag of 3.81 ns. That copy was not kept.

## 3 Fix

None applied, since the MDAC cell is unchanged here. A wider XSUM settles the track phase about 60 times closer at ss_cold, at the cost of more charge injection at the fall of phi1e and a few fF more on the summing node, which the trim and settling benches would need to confirm. Until then the datasheet must state that a column step settles inside the stage with a time constant of up to 6.1 ns (at ss_cold, mid-scale), and that an input still moving at the fall of phi1e is sampled about that much late.
