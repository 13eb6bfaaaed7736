# Comparator latch memory

## 1 Observation

In an early comparator (input devices 4 x 0.5 um, NAND latch on the StrongARM outputs), the step run of benches/comp_offset.sp at tt failed. After a decision at 10 mV above the flip point found by the ramp, the decision at 10 mV below it stayed high, so the measure of the falling Q edge found nothing. The comparator therefore carried a hysteresis of more than 10 mV from one decision to the next. With 6 um input devices the same effect was smaller but still present, and it pulled the ramp result by about 4 mV (ramp offset -1.3 mV with the memory, -5.2 mV without it, both at tt with 0.52 pF tap capacitors).

## 2 Cause

The NAND gates of the RS latch hung directly on the regenerative nodes outa and outb. The input capacitance of a NAND gate depends on its output state and on whether its series NMOS conducts, so the node on the side of the held decision carried more capacitance than the other. That side then regenerated more slowly, which favoured a repeat of the last decision.

## 3 Fix

Each regenerative node now drives two inverters before the NAND latch. The first inverter is skewed to a low threshold, so the common-mode dip of both nodes before regeneration does not reach the latch. Its load on outa and outb no longer depends on the held state. The step run at 10 mV overdrive now passes on both edges at all four corners.

The comparator bench keeps the step run for this reason. A comparator with more than 10 mV of memory fails the decision_ns measure instead of reporting a flattering offset.
